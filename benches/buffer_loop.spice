* Buffer loop gain at 10 pF and 32 pF
.include benches/load.spice

vsupply vdd 0 {vdd}

* drive both inputs
vref ref 0 0.9

* release hold
rhold hold 0 1k

* build the 10 pF copy
xbias_10 vdd 0 ib_ota_10 ib_amp_10 ib_vb_10 ib_tmr_10 bias_gen
xota_diode_10 ib_ota_10 ib_ota_10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode_10 ib_tmr_10 ib_tmr_10 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rin_10 ref vin_10 1k
xdut_10 vdd 0 vin_10 out_10 ib_amp_10 ib_vb_10 hold qfg_buffer
xload_10 out_10 0 mim_load cval=10e-12

* build the 32 pF copy
xbias_32 vdd 0 ib_ota_32 ib_amp_32 ib_vb_32 ib_tmr_32 bias_gen
xota_diode_32 ib_ota_32 ib_ota_32 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode_32 ib_tmr_32 ib_tmr_32 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rin_32 ref vin_32 1k
xdut_32 vdd 0 vin_32 out_32 ib_amp_32 ib_vb_32 hold qfg_buffer
xload_32 out_32 0 mim_load cval=32e-12

* inject at the feedback link
* A current source across the link resistor is the Norton form of a voltage
* source in series with it, so Tian's voltage injection needs no break in the
* loop. ivolt_* carries the voltage injection and icurr_* the current injection.
ivolt_10 out_10 xdut_10.fb dc 0 ac 1
icurr_10 0 out_10 dc 0 ac 0
ivolt_32 out_32 xdut_32.fb dc 0 ac 1
icurr_32 0 out_32 dc 0 ac 0

* inject into Y
* A third run drives Y alone, so that the admittances from Y to X and from Y
* to the fixed nodes can be told apart by node voltages, after extraction too.
iy_32 0 xdut_32.y dc 0 ac 0

.control
op
let load_10_pf = @c.xload_10.xc.c1[c] * 1e12
let load_32_pf = @c.xload_32.xc.c1[c] * 1e12
echo "load_10_pf = $&load_10_pf"
echo "load_32_pf = $&load_32_pf"
let y_offset = (v(xdut_32.y) - v(ib_vb_32)) * 1000
echo "y_offset_mv = $&y_offset"

* inject voltage, then current, then into Y
ac dec 40 10 1g
alter ivolt_10 acmag=0
alter ivolt_32 acmag=0
alter icurr_10 acmag=1
alter icurr_32 acmag=1
ac dec 40 10 1g
alter icurr_10 acmag=0
alter icurr_32 acmag=0
alter iy_32 acmag=1
ac dec 40 10 1g

* read the link resistance
* At 10 Hz the gate draws no current, so the whole injected ampere returns
* through the link.
let r_10 = real(ac1.v(xdut_10.fb)[0] - ac1.v(out_10)[0])
let r_32 = real(ac1.v(xdut_32.fb)[0] - ac1.v(out_32)[0])

* combine the injections
let tv_10 = -ac1.v(out_10) / (ac1.v(out_10) + r_10)
let ib_10 = (ac2.v(out_10) - ac2.v(xdut_10.fb)) / r_10
let ti_10 = (1 - ib_10) / ib_10
let t_10 = (tv_10 * ti_10 - 1) / (tv_10 + ti_10 + 2)
let tv_32 = -ac1.v(out_32) / (ac1.v(out_32) + r_32)
let ib_32 = (ac2.v(out_32) - ac2.v(xdut_32.fb)) / r_32
let ti_32 = (1 - ib_32) / ib_32
let t_32 = (tv_32 * ti_32 - 1) / (tv_32 + ti_32 + 2)

* find the phase margins
let mag_10 = db(t_10)
let phase_10 = 180 / pi * cph(t_10)
let mag_32 = db(t_32)
let phase_32 = 180 / pi * cph(t_32)
meas ac ugf_10p_hz when mag_10=0
meas ac ugf_32p_hz when mag_32=0
meas ac phase_10p_deg find phase_10 at=ugf_10p_hz
meas ac phase_32p_deg find phase_32 at=ugf_32p_hz
let pm_10 = 180 + phase_10p_deg
let pm_32 = 180 + phase_32p_deg
let ugf = ugf_32p_hz / 1e6
echo "pm_10p_deg = $&pm_10"
echo "pm_32p_deg = $&pm_32"
echo "ugf_mhz = $&ugf"

* measure Cbat coupling
let coupling = abs(ac1.v(xdut_32.y) / ac1.v(xdut_32.x))
meas ac coupling_1meg find coupling at=1meg
echo "alpha = $&coupling_1meg"

* solve for the capacitance on Y
* With no current into Y, Ycbat (vy1 - vx1) + Yy vy1 = 0, and with 1 A into Y,
* Ycbat (vy3 - vx3) + Yy vy3 = 1. Yy holds every capacitance from Y to the
* nodes that stay still.
let vx1 = ac1.v(xdut_32.x)
let vy1 = ac1.v(xdut_32.y)
let vx3 = ac3.v(xdut_32.x)
let vy3 = ac3.v(xdut_32.y)
let ycbat = 1 / ((vy3 - vx3) + vy3 * (vx1 - vy1) / vy1)
let yy = ycbat * (vx1 - vy1) / vy1
let cy = imag(yy) / (2 * pi * frequency) * 1e15
let cbat = imag(ycbat) / (2 * pi * frequency) * 1e15
meas ac cy_1meg find cy at=1meg
meas ac cbat_1meg find cbat at=1meg
echo "cy_ff = $&cy_1meg"
echo "cbat_ff = $&cbat_1meg"

* lower gmin
option gmin=1e-15
op
let y_shift = abs(v(xdut_32.y) - op1.v(xdut_32.y)) * 1000
echo "y_gmin_shift_mv = $&y_shift"
.endc
.end
