* klorefbuffer top level
.subckt klorefbuffer vdd vss trim3 trim2 trim1 trim0 vref
xbias vdd vss ib_ota ib_amp ib_vb ib_tmr bias_gen
xbandgap vdd vss ib_ota hold trim3 trim2 trim1 trim0 vbg ready bandgap
xbuffer vdd vss vbg vref ib_amp ib_vb hold qfg_buffer
xtimer vdd vss ib_tmr ready hold startup_timer

* estimated wire loads
cw_vbg vbg vss 30f
cw_hold hold vss 15f
cw_ready ready vss 10f
cw_vref vref vss 50f
.ends klorefbuffer
