* Buffer kicks after a fast supply step soon after power-up
.include benches/load.spice
.include benches/kick_load.spice

* ramp the supply to 1.98 V in 10 us, then step it to 1.62 V in 1 us at 38 us
* The supply is the top of the range at every corner, whatever the corner's own vdd.
vsupply vdd 0 pwl(0 0 10u 1.98 38u 1.98 39u 1.62)

* release hold at 28 us, 18 us after the ramp, as the timer does at tt
vhold hold_src 0 pwl(0 0 10u 1.98 28u 1.98 28.01u 0)
rhold hold_src hold 1k

* bias the buffer
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xota_diode ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the input
vref ref 0 0.9
rref ref vin 1k

* load the buffer
xdut vdd 0 vin out ib_amp ib_vb hold qfg_buffer
xload out 0 mim_load cval=30e-12

* kick twelve times from 1 us after the step
xkick out vdd 0 kick_load tstart=40u

.control
save v(out) v(xkick.phi2) v(xdut.y) v(ib_vb) v(xdut.det)
tran 2n 52u 0 2n

* read Y against VB before the kicks
let y_vb = v(xdut.y) - v(ib_vb)
meas tran y_after find y_vb at=39.95u
let y_after_mv = y_after * 1e3
echo "y_after_mv = $&y_after_mv"

* time the supply-move detector from the start of the step
let det_high = v(xdut.det) gt 0.8
meas tran det_time integ det_high from=37u to=52u
let det_high_us = det_time * 1e6
echo "det_high_us = $&det_high_us"

let out = v(out)
let phase = v(xkick.phi2)
write supply_powerup_step.raw out phase
.endc
.end
