* Model slew, 0.3 V steps into 32 pF
vsupply vdd 0 {vdd}
rhold hold 0 1k

* step the input as buffer_slew does
vstep step 0 pwl(0 0.75 0.5u 0.75 0.502u 1.05 3.5u 1.05 3.502u 0.75)
rstep step vin 1k

xdut vdd 0 vin out ib_amp ib_vb hold qfg_buffer
cload out 0 32p

.control
tran 1n 6.5u
let input = v(vin)
let out = v(out)
write model_slew.raw input out
.endc
.end
