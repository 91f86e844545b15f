* Buffer kicks after a fast supply step up
.include benches/load.spice
.include benches/kick_load.spice

* step the supply from 1.62 to 1.98 V in ramp_time, 1 us unless a row sets it
* The step spans the whole supply range at every corner, whatever the corner's own vdd.
.param ramp_time=1u
.csparam ramp_end={2u + ramp_time}
.csparam stop_time={23u + ramp_time}
vsupply vdd 0 pwl(0 1.62 2u 1.62 {2u + ramp_time} 1.98)

* bias the buffer
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xota_diode ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the input
vref ref 0 0.9
rref ref vin 1k

* release hold
rhold hold 0 1k

* load the buffer
vbuffer_sense vdd vdd_buffer 0
xdut vdd_buffer 0 vin out ib_amp ib_vb hold qfg_buffer
xload out 0 mim_load cval=30e-12

* kick twenty times from 1 us after the step
xkick out vdd 0 kick_load tstart={3u + ramp_time}

.control
save v(out) v(xkick.phi2) v(xdut.y) v(ib_vb) i(vbuffer_sense) v(xdut.det)
op
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

tran 1n $&stop_time 0 2n

* read Y against VB and the buffer current before the step and before the kicks
let y_vb = v(xdut.y) - v(ib_vb)
meas tran y_before find y_vb at=1.9u
let kick_start = ramp_end + 1u
let before_kicks = kick_start - 50n
let late_start = kick_start - 500n
meas tran y_after find y_vb at=$&before_kicks
meas tran idd_before avg i(vbuffer_sense) from=1u to=2u
meas tran idd_after avg i(vbuffer_sense) from=$&late_start to=$&before_kicks
let y_before_mv = y_before * 1e3
let y_after_mv = y_after * 1e3
let idd_before_ua = idd_before * 1e6
let idd_after_ua = idd_after * 1e6
echo "y_before_mv = $&y_before_mv"
echo "y_after_mv = $&y_after_mv"
echo "idd_before_ua = $&idd_before_ua"
echo "idd_after_ua = $&idd_after_ua"

* time the supply-move detector, and its release after the step
let det_high = v(xdut.det) gt 0.8
meas tran det_time integ det_high from=2u to=$&stop_time
let det_high_us = det_time * 1e6
let det_release_us = vecmax(det_high * (time - ramp_end)) * 1e6
echo "det_high_us = $&det_high_us"
echo "det_release_us = $&det_release_us"

let out = v(out)
let phase = v(xkick.phi2)
write supply_fast_step_up.raw out phase
.endc
.end
