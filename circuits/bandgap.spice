* Banba bandgap
.subckt bandgap vdd vss ib_ota hold trim3 trim2 trim1 trim0 vbg ready

* mirror the core current, 1.5 uA a unit and 6 uA a branch
* 6/12 units run at low gm/Id for matching. The core branch's drain sits 0.2 to 0.37 V nearer
* the supply than the other two, and at W/L of 0.5 its unit stays far enough into saturation at
* 1.62 V that vbg moves by only 0.45 to 0.82 mV over the supply range.
xma0 na gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma1 na gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma2 na gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma3 na gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb0 nb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb1 nb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb2 nb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb3 nb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc0 core gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc1 core gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc2 core gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc3 core gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* set the gate line with a diode of two units, 3 uA
* The line is referenced to vdd by the diode, so it follows a supply move with the mirror's
* source-gate voltage held, and the OTA only sets the diode's current.
xmd0 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd1 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* place the pnp pair, 1:8 in a 3x3 common centroid
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_0 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40

* build R0 from 4 units of 5.08 kOhm
* Every core resistor is the same 3/45.6 unit, so the heads track and the ratios hold over temperature.
* R1/R0 = 39/4 puts the flat point of vbg near 35 C.
xr0_0 nb r0_1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr0_1 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr0_2 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr0_3 r0_3 ne vss sky130_fd_pr__res_high_po w=3 l=45.6

* split R1 on the diode side, 14 units over 25
* The tap sits at 25/39 = 0.64 of VBE, which keeps the OTA pair in its range from ss_cold to ff_hot.
xra_top0 na ra_top1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top1 ra_top1 ra_top2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top2 ra_top2 ra_top3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top3 ra_top3 ra_top4 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top4 ra_top4 ra_top5 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top5 ra_top5 ra_top6 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top6 ra_top6 ra_top7 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top7 ra_top7 ra_top8 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top8 ra_top8 ra_top9 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top9 ra_top9 ra_top10 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top10 ra_top10 ra_top11 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top11 ra_top11 ra_top12 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top12 ra_top12 ra_top13 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_top13 ra_top13 ta vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot0 ta ra_bot1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot1 ra_bot1 ra_bot2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot2 ra_bot2 ra_bot3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot3 ra_bot3 ra_bot4 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot4 ra_bot4 ra_bot5 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot5 ra_bot5 ra_bot6 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot6 ra_bot6 ra_bot7 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot7 ra_bot7 ra_bot8 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot8 ra_bot8 ra_bot9 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot9 ra_bot9 ra_bot10 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot10 ra_bot10 ra_bot11 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot11 ra_bot11 ra_bot12 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot12 ra_bot12 ra_bot13 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot13 ra_bot13 ra_bot14 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot14 ra_bot14 ra_bot15 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot15 ra_bot15 ra_bot16 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot16 ra_bot16 ra_bot17 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot17 ra_bot17 ra_bot18 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot18 ra_bot18 ra_bot19 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot19 ra_bot19 ra_bot20 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot20 ra_bot20 ra_bot21 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot21 ra_bot21 ra_bot22 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot22 ra_bot22 ra_bot23 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot23 ra_bot23 ra_bot24 vss sky130_fd_pr__res_high_po w=3 l=45.6
xra_bot24 ra_bot24 vss vss sky130_fd_pr__res_high_po w=3 l=45.6

* split R1 on the R0 side, 14 units over 25
xrb_top0 nb rb_top1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top1 rb_top1 rb_top2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top2 rb_top2 rb_top3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top3 rb_top3 rb_top4 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top4 rb_top4 rb_top5 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top5 rb_top5 rb_top6 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top6 rb_top6 rb_top7 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top7 rb_top7 rb_top8 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top8 rb_top8 rb_top9 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top9 rb_top9 rb_top10 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top10 rb_top10 rb_top11 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top11 rb_top11 rb_top12 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top12 rb_top12 rb_top13 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_top13 rb_top13 tb vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot0 tb rb_bot1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot1 rb_bot1 rb_bot2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot2 rb_bot2 rb_bot3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot3 rb_bot3 rb_bot4 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot4 rb_bot4 rb_bot5 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot5 rb_bot5 rb_bot6 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot6 rb_bot6 rb_bot7 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot7 rb_bot7 rb_bot8 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot8 rb_bot8 rb_bot9 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot9 rb_bot9 rb_bot10 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot10 rb_bot10 rb_bot11 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot11 rb_bot11 rb_bot12 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot12 rb_bot12 rb_bot13 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot13 rb_bot13 rb_bot14 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot14 rb_bot14 rb_bot15 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot15 rb_bot15 rb_bot16 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot16 rb_bot16 rb_bot17 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot17 rb_bot17 rb_bot18 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot18 rb_bot18 rb_bot19 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot19 rb_bot19 rb_bot20 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot20 rb_bot20 rb_bot21 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot21 rb_bot21 rb_bot22 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot22 rb_bot22 rb_bot23 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot23 rb_bot23 rb_bot24 vss sky130_fd_pr__res_high_po w=3 l=45.6
xrb_bot24 rb_bot24 vss vss sky130_fd_pr__res_high_po w=3 l=45.6

* hold the taps equal
xota vdd vss tb ta ota_out ib_ota pre preb bandgap_ota
* 1.3 kOhm gate strap
* It carries the line diode's 3 uA, a 4 mV drop, and the loop testbench drives its injection
* source across it.
xrg ota_out gate vss sky130_fd_pr__res_high_po w=1 l=3

* build R2 from 27 units and a fill piece
* The fill piece sets vbg to 0.9 V at code 1000, and its odd length costs under 1 ppm/C.
xr2_0 core r2_1 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_24 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_25 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_26 r2_26 r2_fill vss sky130_fd_pr__res_high_po w=3 l=45.6
xr2_fill r2_fill t3 vss sky130_fd_pr__res_high_po w=3 l=6.42

* trim segments at the ground end of R2, binary from parallel units
* A trim pin at logic 1 is vdd. It turns its switch off and adds the segment, so a higher code
* always gives a higher vbg, and the trim search relies on that. The segment units are 5/4 of a
* core unit, so one LSB is about 4.4 mV and the top code reaches 3.1 sigma of vbg's mismatch
* spread at ss_cold. The fill piece gave up the same length, so R2 at code 1000 is unchanged.
xrt3_0 t3 t2 vss sky130_fd_pr__res_high_po w=3 l=57
xrt2_0 t2 t1 vss sky130_fd_pr__res_high_po w=3 l=57
xrt2_1 t2 t1 vss sky130_fd_pr__res_high_po w=3 l=57
xrt1_0 t1 t0 vss sky130_fd_pr__res_high_po w=3 l=57
xrt1_1 t1 t0 vss sky130_fd_pr__res_high_po w=3 l=57
xrt1_2 t1 t0 vss sky130_fd_pr__res_high_po w=3 l=57
xrt1_3 t1 t0 vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_0 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_1 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_2 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_3 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_4 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_5 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_6 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57
xrt0_7 t0 vss vss sky130_fd_pr__res_high_po w=3 l=57

* short the segments whose trim bit is 0
* 10/0.15 keeps each switch near 50 Ohm, under a tenth of one LSB
xms3 t3 trimb3 t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2 t2 trimb2 t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms1 t1 trimb1 t0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms0 t0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* invert the trim pins
xmtp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detect the core above 0.65 V
* The long pfet and the standard-threshold nfet trip between 0.61 and 0.74 V over the corners,
* above the diodes-off state (0.47 V at -40 C). Once started, the pair draws 0.3 uA at most.
xmdp det core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn det core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer the detector onto ready
xmrp ready det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn ready det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detect the core above about 0.3 to 0.46 V while ready is low
* pre holds the OTA's x on its replica until the core is on its way, and ready gates the pull-up,
* so the pair draws nothing once the core has started.
xmpp0 pre_1 ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpp1 pre ready pre_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpn0 pre core vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn1 pre core vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbp preb pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpbn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inject into the diode side while ready is low
* Current into na alone makes the OTA raise the core current itself, so the loop stays in control
* and the core does not overshoot into the zero-current state. Pulling the gate node did.
* Two 0.42/20 units in series keep the injection weak, because while it flows the loop settles
* on a higher core current, and a 0.42/4 injector left the core 25 mV high at ff_hot.
xmi0 inject_1 ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1 na ready inject_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter the output, 790 kOhm and 14 pF
* During hold the capacitor sits on the core node, where it and R2 set the core's settling.
* 20 pF left the pin about 9 mV short at hold release at ss_hot. With R2 in series the corner
* stays where 500 kOhm and 20 pF put it, so the noise estimate does not rise.
xrf core vbg vss sky130_fd_pr__res_high_po w=0.35 l=791
* bottom plate on vss, so its substrate capacitance is shorted
xcf vbg vss sky130_fd_pr__cap_mim_m3_1 w=83.7 l=83.7

* bypass the filter while hold is high
xmhn core hold vbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp core holdb vbg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_gate gate vss 30f
* estimated wire load
cw_na na vss 20f
* estimated wire load
cw_nb nb vss 20f
* estimated wire load
cw_ta ta vss 10f
* estimated wire load
cw_tb tb vss 10f
* estimated wire load
cw_core core vss 20f
* estimated wire load
cw_det det vss 5f
* estimated wire load
cw_pre pre vss 5f
.ends bandgap
