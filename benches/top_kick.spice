* klorefbuffer pin error after charge kicks
.include circuits/klorefbuffer.spice
.include benches/load.spice
.include benches/kick_load.spice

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

* kicks from 60 us, after start-up
xkick vref vdd 0 kick_load tstart=60u

.control
save v(vref) v(xkick.phi2)
tran 2n 65.05u 0 5n
* print the load from the device
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let out = v(vref)
let phase = v(xkick.phi2)
write top_kick.raw out phase
.endc
.end
