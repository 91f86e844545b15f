* Model loop gain and output impedance at 10 pF and 32 pF
vsupply vdd 0 {vdd}
rhold hold 0 1k

* drive both copies from one input
vin vin 0 dc 0.9 ac 1

* build the 10 pF copy
xdut_10 vdd 0 vin out_10 ib_amp_10 ib_vb_10 hold qfg_buffer
cload_10 out_10 0 10p
icurr_10 0 out_10 dc 0 ac 0

* build the 32 pF copy
xdut_32 vdd 0 vin out_32 ib_amp_32 ib_vb_32 hold qfg_buffer
cload_32 out_32 0 32p
icurr_32 0 out_32 dc 0 ac 0

.control
* drive the input, then the output
ac dec 40 10 1g
alter vin acmag=0
alter icurr_10 acmag=1
alter icurr_32 acmag=1
ac dec 40 10 1g

* recover the loop gain
* The model's input stage sees vin - vout exactly, so the follower's gain H
* gives the loop gain as H / (1 - H).
let t_10 = ac1.v(out_10) / (1 - ac1.v(out_10))
let t_32 = ac1.v(out_32) / (1 - ac1.v(out_32))
let z_10 = v(out_10)
let z_32 = v(out_32)
write model_loop.raw t_10 t_32 z_10 z_32
.endc
.end
