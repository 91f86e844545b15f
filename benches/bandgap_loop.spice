* Bandgap OTA loop gain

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

* inject at the gate strap, Middlebrook double injection
* The voltage source sits across the strap resistor, which carries no DC current, so the
* operating point is untouched and the strap only loads the source.
vinject xdut.gate xdut.ota_out dc 0 ac 0
iinject 0 xdut.ota_out dc 0 ac 0

.control
set units=degrees
save v(xdut.gate) v(xdut.ota_out) i(vinject)

* run the voltage injection
echo "bandgap_loop: voltage injection"
alter vinject ac = 1
ac dec 20 10 100meg
let gain_v = -v(xdut.ota_out) / v(xdut.gate)

* run the current injection
echo "bandgap_loop: current injection"
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 10 100meg
let into_load = -i(vinject)
let from_driver = into_load - 1
let gain_i = -from_driver / into_load

* combine the two
let loop = (ac1.gain_v * gain_i - 1) / (ac1.gain_v + gain_i + 2)
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm = 180 + phase_ugf
let ugf_khz = ugf_hz / 1e3
let dc_db = loop_db[0]
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "loop_dc_db = $&dc_db"
.endc
.end
