* Bandgap OTA
.subckt bandgap_ota vdd vss inp inn out ibias

* take the bias current, 1 uA a unit
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA into the pfet bias diode
xmbp pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror to the pfet side
* W/L of 2 keeps the tail 0.15 V out of triode at ss_cold
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost the pull-up on supply rises
* 5 pF on the bias diode adds C dvdd/dt to its current, and the two pull-up units double it. That
* carries CC and the wiring up with vdd, with margin for an output stage that is still in triode
* when the supply comes back. A fast fall turns the diode off instead, so the line follows vdd
* down. Bottom plate on vss.
xcrise pbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* filter the tail gate towards vdd
* The tail must not share that boost, or a supply rise would wind x up. The time constant is
* about 0.5 us. With 1 MOhm the tail stayed off for about 2 us after a dip below 0.5 V.
xrtail pbias tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=500
* bottom plate on vdd
xctail tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* feed the pair, 2 uA tail
xmt0 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense the taps, 1600 um2 a side
* An input offset reaches vbg multiplied by about 13, so each side is 16 units of 10/10.
xmin0 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin1 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin3 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin4 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin5 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin6 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin7 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin8 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin9 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin10 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin11 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin12 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin13 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin14 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin15 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip0 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip1 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip2 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip3 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip4 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip5 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip6 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip7 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip8 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip9 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip10 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip11 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip12 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip13 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip14 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmip15 xd inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load the pair with a mirror, two 8/20 units a side
* Standard-threshold nfets have the lowest Vt mismatch in the kit. Two long units a side keep
* x near 0.56 V at ff and 125 C, so the pair stays saturated down to a 1.62 V supply.
xml0 xd xd vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml1 xd xd vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2 x xd vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml3 x xd vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive the gate line, 2 uA
* Short units keep x light. With 8/20 units x carried 5 pF, and after a start or a supply dip
* the OTA took about 1 us to turn round while these devices went on pulling the gate line down,
* so the core overshot. 2.8/5 sets x within 3 mV of xd at -40 C and 10 mV at 125 C (tt), as the
* 8/20 units did within 2 mV, so vbg and its TC stay where they were.
xms0 out x vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5 ad=0.81 as=0.81 pd=6.18 ps=6.18
xms1 out x vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5 ad=0.81 as=0.81 pd=6.18 ps=6.18
xms2 out x vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5 ad=0.81 as=0.81 pd=6.18 ps=6.18
xms3 out x vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5 ad=0.81 as=0.81 pd=6.18 ps=6.18
xmo0 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensate
* 98 kOhm, above 1/gm of the second stage, so the zero lands in the left half-plane
xrz x zc vss sky130_fd_pr__res_high_po w=1 l=300
* 4.2 pF, bottom plate on out
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* feed the supply forward into the mirror diode
* Equal to CC, it pulls C dvdd/dt out of x through the load mirror, so the Miller integrator
* moves the gate line with vdd and the core mirror keeps its source-gate voltage. Bottom plate on vdd.
xcff xd vdd sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* estimated wire load
cw_out out vss 420f
* estimated wire load
cw_x x vss 10f
* estimated wire load
cw_tail_gate tail_gate vss 5f
* estimated wire load, bottom plates on vdd
cw_bottom vdd vss 500f
.ends bandgap_ota
