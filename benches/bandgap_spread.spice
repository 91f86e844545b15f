* Bandgap untrimmed spread against the trim range

vsupply vdd 0 {vdd}

* bias, unused outputs into their own diodes
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xamp_diode ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb_diode ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim pins through 1 kOhm, mid code 1000 first
vtrim3 trim3_src 0 {vdd}
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rhold 0 hold 1k

xdut vdd 0 ib_ota hold trim3 trim2 trim1 trim0 vbg ready bandgap

.control
save v(vbg) v(vdd)

* read vbg at mid code
op
let vbg_mid = v(vbg)
echo "vbg_v = $&vbg_mid"
let supply = v(vdd)
set supply = $&supply

* read both ends of the code
alter vtrim3 dc = 0
op
alter vtrim3 dc = $supply
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
op
let vbg_bottom = op2.v(vbg)
let vbg_top = op3.v(vbg)
echo "vbg_bottom_v = $&vbg_bottom"
echo "vbg_top_v = $&vbg_top"

* keep the margin of the nearer end from 0.9 V
let margin_mv = (vbg_top - 0.9) * 1e3
if (0.9 - vbg_bottom) * 1e3 < margin_mv
  let margin_mv = (0.9 - vbg_bottom) * 1e3
end
echo "trim_margin_mv = $&margin_mv"
.endc
.end
