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
save v(vref) v(vdd) i(vsupply) v(xdut.hold)
tran 20n 120u
meas tran supply_ua avg i(vsupply) from=100u to=120u
let power = -supply_ua * {vdd} * 1e6
echo "power_uw = $&power"
meas tran hold_release_us when v(xdut.hold)={vdd/2} fall=last
let release = hold_release_us * 1e6
echo "hold_release_us = $&release"
print @c.xload.xc.c1[c]
let signal = v(vref)
write startup.raw signal
.endc
.end
