* Bandgap start-up on a 10 us supply ramp
.include benches/load.spice

* supply ramp
vsupply supply_src 0 pwl(0 0 10u {vdd})
rsupply supply_src vdd 1

* bias, unused outputs into their own diodes
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xamp_diode ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb_diode ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* hold from the start-up timer, reset by ready
xdut vdd 0 ib_ota hold trim3 trim2 trim1 trim0 vbg ready bandgap
xtimer vdd 0 ib_tmr ready hold startup_timer

* buffer input, estimated
xload vbg 0 mim_load cval=50e-15

.control
save v(vbg) v(ready) v(hold)

* print the load from the device
op
let load_ff = @c.xload.xc.c1[c] * 1e15
echo "load_ff = $&load_ff"

echo "bandgap_startup: ramping the supply"
tran 20n 100u

* time ready and the hold release, at 0.8 V because the supply parameter is not a vector here
meas tran ready_s when v(ready)=0.8 rise=last
meas tran hold_s when v(hold)=0.8 fall=last
let ready_us = ready_s * 1e6
let hold_release_us = hold_s * 1e6
echo "ready_us = $&ready_us"
echo "hold_release_us = $&hold_release_us"

* keep vbg for the post script
let signal = v(vbg)
write bandgap_startup.raw signal
.endc
.end
