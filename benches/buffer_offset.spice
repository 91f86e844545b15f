* Buffer offset at 0.9 V
.include benches/load.spice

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

.control
save v(vin) v(out)
tran 10n 2u

* average the last 0.5 us
let error = v(out) - v(vin)
meas tran offset_v avg error from=1.5u to=2u
let offset = offset_v * 1000
echo "offset_mv = $&offset"
.endc
.end
