* klorefbuffer kicks after a supply step
.include circuits/klorefbuffer.spice
.include benches/load.spice
.include benches/kick_load.spice

* ramp to 1.1 vdd, step down to 0.9 vdd after hold is released
vsupply supply_src 0 pwl(0 0 10u {1.1*vdd} 60u {1.1*vdd} 70u {0.9*vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

* kicks from 100 us
xkick vref vdd 0 kick_load tstart=100u

.control
save v(vref) v(xkick.phi2) i(vsupply)
tran 2n 105.5u 0 5n
meas tran supply_ua_before avg i(vsupply) from=50u to=59u
meas tran supply_ua_after avg i(vsupply) from=90u to=99u
let out = v(vref)
let phase = v(xkick.phi2)
write supply_step.raw out phase
.endc
.end
