* klorefbuffer second power-up after 1 ms off
.include circuits/klorefbuffer.spice
.include benches/load.spice

* ramp, 60 us on, 1 ms off, ramp again at 1.1 ms
vsupply supply_src 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 0 1.1m 0 1.11m {vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

.control
save v(vref) v(vdd) v(xdut.xtimer.ramp) v(xdut.hold) v(xdut.ready)
tran 50n 1.22m
meas tran ramp_at_restart find v(xdut.xtimer.ramp) at=1.1m

* hold release after the second ramp, at half the final supply
let half = v(vdd)[length(time) - 1] / 2
meas tran hold_fall when v(xdut.hold)=$&half fall=last
let release = (hold_fall - 1.1e-3) * 1e6
echo "hold_release_us = $&release"
* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let signal = v(vref)
write restart.raw signal
.endc
.end
