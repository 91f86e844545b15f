* Bias generator start-up

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})

* device under test
xbias vdd 0 ota_pin amp_pin vb_pin tmr_pin bias_gen

* current sense
vota ota_pin ota 0
vamp amp_pin amp 0
vvb vb_pin vb 0
vtmr tmr_pin tmr 0

* consumer diodes
xdiode_ota ota ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_amp amp amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vb vb vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_tmr tmr tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vota) i(vamp) i(vvb) i(vtmr) i(vsup)
tran 20n 60u

* final currents
meas tran ota_final avg i(vota) from=55u to=60u
meas tran amp_final avg i(vamp) from=55u to=60u
meas tran vb_final avg i(vvb) from=55u to=60u
meas tran tmr_final avg i(vtmr) from=55u to=60u
meas tran supply_final avg i(vsup) from=55u to=60u
let ib_ota_ua = ota_final*1e6
let ib_amp_ua = amp_final*1e6
let ib_vb_ua = vb_final*1e6
let ib_tmr_ua = tmr_final*1e6
let supply_ua = -supply_final*1e6
print ib_ota_ua ib_amp_ua ib_vb_ua ib_tmr_ua supply_ua

* waveform for the post script
let signal = i(vamp)
write bias_startup.raw signal
.endc

.end
