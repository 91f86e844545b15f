* klorefbuffer kicks after a fast supply move
.include circuits/klorefbuffer.spice
.include benches/load.spice
.include benches/kick_load.spice

* ramp to step_from, then move to step_to in 1 us at 60 us, once hold is released
* The move spans the whole supply range at every corner, whatever the corner's own vdd.
.param step_from = 1.98
.param step_to = 1.62
vsupply supply_src 0 pwl(0 0 10u {step_from} 60u {step_from} 61u {step_to})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

* kick twenty times from 1 us after the move, then leave the pin quiet to settle
xkick vref vdd 0 kick_load tstart=62u count=20

.control
save v(vref) v(xkick.phi2) v(vdd) v(xdut.ready) v(xdut.hold) v(xdut.vbg)
echo "supply_fall: ramp, move at 60 us, kicks from 62 to 82 us, quiet to 100 us"
tran 5n 100u 0 5n

* check that ready stays above half the supply from the move on
let ready_margin = v(xdut.ready) - v(vdd) / 2
meas tran ready_margin_min min ready_margin from=60u to=100u
meas tran ready_min_v min v(xdut.ready) from=60u to=100u
meas tran hold_max_v max v(xdut.hold) from=60u to=100u
let ready_held = ready_margin_min gt 0
echo "ready_min_v = $&ready_min_v"
echo "hold_max_v = $&hold_max_v"
echo "ready_held = $&ready_held"

* compare the pin before the move with its settled value
meas tran pin_before find v(vref) at=59u
meas tran pin_after avg v(vref) from=95u to=99.9u
let pin_shift_mv = (pin_after - pin_before) * 1e3
echo "pin_shift_mv = $&pin_shift_mv"

* split off the bandgap's share, as vbg's widest departure from its settled value over the kicks
meas tran vbg_after avg v(xdut.vbg) from=95u to=99.9u
meas tran vbg_high max v(xdut.vbg) from=62.7u to=82u
meas tran vbg_low min v(xdut.vbg) from=62.7u to=82u
let vbg_above_mv = (vbg_high - vbg_after) * 1e3
let vbg_below_mv = (vbg_after - vbg_low) * 1e3
echo "vbg_above_mv = $&vbg_above_mv"
echo "vbg_below_mv = $&vbg_below_mv"

* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let out = v(vref)
let phase = v(xkick.phi2)
write supply_fall.raw out phase
.endc
.end
