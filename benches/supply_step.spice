* klorefbuffer kicks after a supply step down
.include circuits/klorefbuffer.spice
.include benches/load.spice
.include benches/kick_load.spice

* ramp to 1.1 vdd, step to 0.9 vdd over 10 us once hold is released
vsupply supply_src 0 pwl(0 0 10u {1.1*vdd} 60u {1.1*vdd} 70u {0.9*vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

* kicks from 150 us, 80 us after the step
xkick vref vdd 0 kick_load tstart=150u

.control
save v(vref) v(xkick.phi2) v(supply_src) i(vsupply)
tran 5n 155.05u 0 5n

* supply power before the step and just before the kicks
let supply_power = -v(supply_src) * i(vsupply)
meas tran power_before avg supply_power from=50u to=59u
meas tran power_after avg supply_power from=140u to=149u
let before_uw = power_before * 1e6
let after_uw = power_after * 1e6
echo "power_before_uw = $&before_uw"
echo "power_after_uw = $&after_uw"

* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let out = v(vref)
let phase = v(xkick.phi2)
write supply_step.raw out phase
.endc
.end
