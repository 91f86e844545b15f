* klorefbuffer start-up and quiescent power
.include circuits/klorefbuffer.spice
.include benches/load.spice

* supply ramp, 10 us
vsupply supply_src 0 pwl(0 0 10u {vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

.control
save v(vref) v(vdd) v(supply_src) i(vsupply) v(xdut.hold)
tran 20n 120u
let supply_power = -v(supply_src) * i(vsupply)
meas tran power_w avg supply_power from=100u to=120u
let power = power_w * 1e6
echo "power_uw = $&power"

* hold release at half the final supply
let half = v(vdd)[length(time) - 1] / 2
meas tran hold_fall when v(xdut.hold)=$&half fall=last
let release = hold_fall * 1e6
echo "hold_release_us = $&release"

* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"
let signal = v(vref)
write startup.raw signal
.endc
.end
