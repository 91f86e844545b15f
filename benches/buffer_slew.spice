* Buffer slew, 0.3 V steps into 32 pF
.include benches/load.spice

vsupply vdd 0 {vdd}

* bias the buffer
xbias vdd 0 ib_ota ib_amp_source ib_vb ib_tmr bias_gen
xota_diode ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vamp_sense ib_amp_source ib_amp 0

* step the input
vstep step 0 pwl(0 0.75 0.5u 0.75 0.502u 1.05 3.5u 1.05 3.502u 0.75)
rstep step vin 1k

* release hold
rhold hold 0 1k

* load the buffer
vbuffer_sense vdd vdd_buffer 0
xdut vdd_buffer 0 vin out ib_amp ib_vb hold qfg_buffer
xload out 0 mim_load cval=32e-12

.control
save v(vin) v(out) v(xdut.tail) i(vbuffer_sense) i(vamp_sense) v(xdut.det)
op
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

* find the sink limit
* The tail carries twice ib_amp and Mp carries the rest of the buffer's
* supply current, which at rest equals the sink current of Mn.
let sink_ua = (i(vbuffer_sense) - 2 * i(vamp_sense)) * 1e6
let sink_limit = sink_ua / load_pf
echo "sink_limit_v_us = $&sink_limit"

tran 1n 6.5u

* check that the slews leave the supply-move detector quiet
meas tran det_slew max v(xdut.det)
let det_slew_mv = det_slew * 1e3
echo "det_slew_mv = $&det_slew_mv"

let input = v(vin)
let out = v(out)
let tail = v(xdut.tail)
write buffer_slew.raw input out tail
.endc
.end
