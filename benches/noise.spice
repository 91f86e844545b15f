* klorefbuffer output noise estimate
.include circuits/klorefbuffer.spice
.include benches/load.spice
.options sparse

vsupply supply_src 0 dc {vdd} ac 1
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

.control

* print the load from the device
op
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

noise v(vref) vsupply dec 20 10 100k 1
setplot noise2
let total = onoise_total * 1e6
echo "noise_uvrms = $&total"
.endc
.end
