* Bandgap temperature coefficient at mid code

vsupply vdd 0 {vdd}

* bias, unused outputs into their own diodes
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xamp_diode ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb_diode ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid code 1000, hold low
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rhold 0 hold 1k

xdut vdd 0 ib_ota hold trim3 trim2 trim1 trim0 vbg ready bandgap

.control
save v(vbg) v(xdut.xota.tail) v(xdut.xota.x) v(xdut.xota.xd)

* take vbg at 27 C
dc temp 27 27 1
let vbg_27 = v(vbg)
echo "vbg_v = $&vbg_27"

* sweep the whole range
echo "bandgap_tc: sweeping -40 to 125 C"
dc temp -40 125 5
let vbg_max = maximum(v(vbg))
let vbg_min = minimum(v(vbg))
let vbg_mean = mean(v(vbg))
let tc = (vbg_max - vbg_min) / (vbg_mean * 165) * 1e6
echo "tc_ppm_c = $&tc"
let spread_mv = (vbg_max - vbg_min) * 1e3
echo "vbg_spread_mv = $&spread_mv"

* report OTA headroom at both ends
let last = length(v(vbg)) - 1
let tail_cold = v(xdut.xota.tail)[0]
let tail_hot = v(xdut.xota.tail)[last]
let drain_cold = v(xdut.xota.x)[0]
let drain_hot = v(xdut.xota.x)[last]
let diode_cold = v(xdut.xota.xd)[0]
let diode_hot = v(xdut.xota.xd)[last]
echo "ota_tail_v_cold = $&tail_cold"
echo "ota_tail_v_hot = $&tail_hot"
echo "ota_drain_v_cold = $&drain_cold"
echo "ota_drain_v_hot = $&drain_hot"
echo "ota_diode_v_cold = $&diode_cold"
echo "ota_diode_v_hot = $&diode_hot"

* keep the curve for the datasheet
write bandgap_tc.raw v(vbg)
.endc
.end
