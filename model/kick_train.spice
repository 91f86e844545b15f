* Model pin through a long train of charge kicks
.include benches/load.spice
.include benches/kick_load.spice

vsupply vdd 0 {vdd}
rhold hold 0 1k

* drive the input
vref ref 0 0.9
rref ref vin 1k

* load the model as buffer_kick loads the buffer
xdut vdd 0 vin out ib_amp ib_vb hold qfg_buffer
xload out 0 mim_load cval=30e-12

* kick a thousand times
xkick out vdd 0 kick_load tstart=1u count=1000

.control
save v(out) v(xkick.phi2)
tran 1n 1.001m 0 2n
let out = v(out)
let phase = v(xkick.phi2)
write model_kick_train.raw out phase
.endc
.end
