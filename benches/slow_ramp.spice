* klorefbuffer power-up on a slow supply ramp
.include circuits/klorefbuffer.spice
.include benches/load.spice

* ramp over 1 ms, then hold for 100 us
vsupply supply_src 0 pwl(0 0 1m {vdd})
rsupply supply_src vdd 1

* mid code 1000
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vref klorefbuffer
xload vref 0 mim_load cval=30e-12

.control
save v(vref) v(xdut.hold) v(xdut.ready)
echo "slow_ramp: 1 ms supply ramp, 100 us at full supply"
tran 50n 1.1m

* check that the timer released hold
meas tran hold_end_v find v(xdut.hold) at=1.1m
meas tran ready_end_v find v(xdut.ready) at=1.1m
echo "hold_end_v = $&hold_end_v"
echo "ready_end_v = $&ready_end_v"
let load_pf = @c.xload.xc.c1[c] * 1e12
echo "load_pf = $&load_pf"

let signal = v(vref)
write slow_ramp.raw signal
.endc
.end
