* klorefbuffer supply rejection
.include circuits/klorefbuffer.spice
.include benches/load.spice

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
save v(vref) v(vdd) v(xdut.vbg) v(xdut.hold)
op
let hold_v = v(xdut.hold)
let vref_v = v(vref)
echo "hold_v = $&hold_v"
echo "vref_v = $&vref_v"
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"
ac dec 20 1 10meg
write psrr.raw v(vref) v(vdd) v(xdut.vbg)
let rejection = -db(v(vref) / v(vdd))
meas ac psrr_1_db find rejection at=1
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k

* split the rejection between the bandgap and the buffer
let core_rejection = -db(v(xdut.vbg) / v(vdd))
meas ac vbg_psrr_1_db find core_rejection at=1
meas ac vbg_psrr_1k_db find core_rejection at=1k
meas ac vbg_psrr_10k_db find core_rejection at=10k
.endc
.end
