* Buffer kicks after two fast supply moves in opposite directions
.include benches/load.spice
.include benches/kick_load.spice

* move the supply by first_move in 1 us, then 2 us later back by 0.28 V in 1 us
* A first_move of 0.36 goes from 1.62 to 1.98 V and back to 1.70 V, and -0.36
* from 1.98 to 1.62 V and back to 1.90 V, whatever the corner's own vdd.
.param first_move=0.36
vsupply vdd 0 pwl(0 {1.8 - first_move / 2} 2u {1.8 - first_move / 2} 3u {1.8 + first_move / 2}
+ 5u {1.8 + first_move / 2} 6u {1.8 + first_move / 2 - 0.28 * first_move / 0.36})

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
xdut vdd 0 vin out ib_amp ib_vb hold qfg_buffer
xload out 0 mim_load cval=30e-12

* kick fifteen times from 1 us after the second move
xkick out vdd 0 kick_load tstart=7u

.control
save v(out) v(xkick.phi2) v(xdut.y) v(ib_vb) v(xdut.det)
tran 1n 22u 0 2n

* read Y against VB between the moves and before the kicks
let y_vb = v(xdut.y) - v(ib_vb)
meas tran y_between find y_vb at=4.95u
meas tran y_after find y_vb at=6.95u
let y_between_mv = y_between * 1e3
let y_after_mv = y_after * 1e3
echo "y_between_mv = $&y_between_mv"
echo "y_after_mv = $&y_after_mv"

* time the supply-move detector from the second move on
let det_high = v(xdut.det) gt 0.8
meas tran det_time integ det_high from=5u to=22u
let det_second_us = det_time * 1e6
echo "det_second_us = $&det_second_us"

let out = v(out)
let phase = v(xkick.phi2)
write supply_two_edge.raw out phase
.endc
.end
