* klorefbuffer supply dip to 1.1 V
.include circuits/klorefbuffer.spice
.include benches/load.spice

* ramp, then a 5 us dip from 80 us with 1 us edges
.param dip_level = 1.1
vsupply supply_src 0 pwl(0 0 10u {vdd} 80u {vdd} 81u {dip_level} 86u {dip_level} 87u {vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

.control
save v(vref) v(vdd) v(xdut.hold) v(xdut.ready)
echo "dip: ramp, then the dip at 80 us"
tran 20n 200u

* time the first hold release, which must come before the dip
let half = v(vdd)[length(time) - 1] / 2
meas tran hold_first when v(xdut.hold)=$&half fall=1
let first_release_us = hold_first * 1e6
echo "first_release_us = $&first_release_us"

* compare the pin before the dip with its end value
meas tran pin_before find v(vref) at=79u
meas tran pin_end find v(vref) at=199u
let pin_shift_mv = (pin_end - pin_before) * 1e3
echo "pin_shift_mv = $&pin_shift_mv"

* find whether ready fell below half the supply inside the dip
meas tran supply_low min v(vdd) from=80u to=88u
meas tran ready_low min v(xdut.ready) from=80u to=200u
let low_half = supply_low / 2
let ready_held = ready_low gt low_half
echo "ready_held = $&ready_held"

* time ready and hold after the dip, when ready fell
if ready_held = 0
  meas tran ready_drop when v(xdut.ready)=$&low_half fall=last
  meas tran hold_fall when v(xdut.hold)=$&half fall=last
  let ready_drop_us = ready_drop * 1e6
  let hold_release_us = (hold_fall - 86e-6) * 1e6
  echo "ready_drop_us = $&ready_drop_us"
  echo "hold_release_us = $&hold_release_us"
end

* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let signal = v(vref)
write dip.raw signal
.endc
.end
