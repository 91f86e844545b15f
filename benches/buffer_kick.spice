* Buffer settling after charge kicks
.include benches/load.spice
.include benches/kick_load.spice

vsupply vdd 0 {vdd}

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

* kick five times
* The run starts settled at the operating point, so 1 us of quiet output
* precedes the first dump.
xkick out vdd 0 kick_load tstart=1u

.control
save v(out) v(xkick.phi2) v(xdut.det)
op
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

tran 1n 6u 0 2n

* check that the kicks leave the supply-move detector quiet
meas tran det_kick max v(xdut.det)
let det_kick_mv = det_kick * 1e3
echo "det_kick_mv = $&det_kick_mv"

let out = v(out)
let phase = v(xkick.phi2)
write buffer_kick.raw out phase
.endc
.end
