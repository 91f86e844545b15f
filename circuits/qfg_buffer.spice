* QFG class AB buffer
.subckt qfg_buffer vdd vss vin vout ib_amp ib_vb hold

* mirror ib_amp into the tail
* 3 uA a unit, deep enough in weak inversion to stay saturated at 0.12 V
xbias_0 ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_1 ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 uA tail, 2:1 off ib_amp
xtail_0 tail ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_1 tail ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_2 tail ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_3 tail ib_amp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lift the tail while the supply rises
* About 2 pF of pfet gate from vdd pushes 1.2 uA into ib_amp on a 0.6 V/us
* rise, so the tail carries about 2.4 uA more while the detector holds Y and
* the pair must charge Cbat and CC as X follows the supply. The larger gm
* cuts the input error that shows at the pin as the supply returns from a
* dip. A fall takes the same share off for its duration, and at rest the
* gates carry nothing.
xtail_lift_0 vdd ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=8 ad=3.045 as=3.045 pd=21.58 ps=21.58
xtail_lift_1 vdd ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=8 ad=3.045 as=3.045 pd=21.58 ps=21.58
xtail_lift_2 vdd ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=8 ad=3.045 as=3.045 pd=21.58 ps=21.58

* sense the input
* gm/Id of about 20 keeps VGS near 0.58 V at ss_cold, and 0.15 V of input
* switches the pair fully. Two units a side (32 um2) hold the offset down.
xin_p0 x vin tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_p1 x vin tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n0 mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n1 mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feed the output back
* One square of gate poly. The loop testbench injects its test signal across
* this resistor, so the layout must draw it as this device.
xlink vout fb sky130_fd_pr__res_generic_po w=0.5 l=1

* load the pair
* 1.5 uA a unit in strong inversion, so the load's gm stays near half the
* pair's and adds little offset
xload_d0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_d1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_d2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_d3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x0 x mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x1 x mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x2 x mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x3 x mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source the output (Mp)
* 64 uA at the load diode's VSG, so X rests on the mirror voltage.
* The 0.5 um length keeps Cgs on X near 35 fF.
xmp_0 vout x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmp_1 vout x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmp_2 vout x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmp_3 vout x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18

* set VB
* one unit at ib_vb (4 uA)
xvb ib_vb ib_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink the output (Mn)
* 16 units of the VB unit, 64 uA at rest, about 75 fF of gate on Y
xmn_0 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_1 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_2 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_3 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_4 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_5 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_6 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_7 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_8 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_9 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_10 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_11 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_12 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_13 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_14 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_15 vout y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* couple X to Y (Cbat)
* 2 pF with its top plate on Y, for alpha of about 0.95
xcbat y x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* tie Y to VB (Rlarge)
* minimum pfet_01v8 diode with its n-well on VB, in cutoff at zero bias
xrlarge ib_vb ib_vb y ib_vb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold Y on VB
* The switch sits in its own p-well, tied to VB, inside a deep n-well on vdd,
* so its junctions on Y face VB at zero bias.
xhold y hold ib_vb ib_vb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restore Y to VB
* Rlarge alone would leave the output stage off its 64 uA for 30 ms (tt) to
* minutes (ss_cold) after a supply step with hold released. This pair compares
* Y with VB and drives Y with at most 0.1 uA, which settles Y with a time
* constant near 10 us. A kick still moves Y by 70 mV, and a long train of kicks
* shifts Y by only 1.4 mV, so the class AB boost is kept.

* bias the restoring pair
* 53 nA at tt, a long, narrow copy of the VB unit
xrestore_sink restore_bias ib_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrestore_bias restore_bias restore_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 uA tail, 2:1 off the bias diode
xrestore_tail_0 restore_tail restore_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore_tail_1 restore_tail restore_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare Y with VB
* The pair sits in its own n-well on restore_tail, which leaves the tail
* device 0.27 V at ss_cold. 64 um2 a side keeps the offset on Y near 2 mV
* sigma, at a cost of alpha falling by about 0.03.
xrestore_ref restore_mirror ib_vb restore_tail restore_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestore_y y y restore_tail restore_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror into Y
* Two units in series put the diode within 20 mV of Y at every corner, so
* both pair drains sit at one voltage and the systematic offset stays under
* 0.2 mV. The drains on Y leak about 20 pA at ff_hot, which moves Y by under
* 0.1 mV.
xrestore_diode_0 restore_mirror restore_mirror restore_diode vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrestore_diode_1 restore_diode restore_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrestore_out_0 y restore_mirror restore_out vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrestore_out_1 restore_out restore_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold Y on VB through a supply move
* Cbat carries a supply move onto Y, and the restoring pair keeps Y within
* 25 mV of VB only while vdd moves slower than about 0.012 V/us (ff_hot).
* While vdd moves faster, and until the sensor has settled after the move,
* this detector closes a second switch from Y to VB, so the buffer rides the
* move as the class A follower it is at start-up and Cbat takes the new
* supply. It senses vdd alone, so kicks and slews cannot fire it.

* bias the sensor
* Three 0.42/20 nfets in series off VB sink 13 to 21 nA over the corners
* through two diodes of three units each, which sets fall_bias two unit VSG
* below vdd. Each single unit of the sensor then carries a third of the sink
* at rest, 4.3 to 7.2 nA, the rest current below. The 2/16 pfets keep VSG
* above 0.16 V at ff_hot, where a 2/2 lvt pfet sits at 50 mV, out of
* saturation and far from its copies.
xdet_bias_diode_0 sense_bias sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_diode_1 sense_bias sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_diode_2 sense_bias sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_gate_0 fall_bias fall_bias sense_bias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_gate_1 fall_bias fall_bias sense_bias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_gate_2 fall_bias fall_bias sense_bias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_bias_sink_0 fall_bias ib_vb bias_tail_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet_bias_sink_1 bias_tail_0 ib_vb bias_tail_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet_bias_sink_2 bias_tail_1 ib_vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense a move both ways
* The 2 pF holds sense while vdd moves. A rise drives the pfet diode above it
* and a fall the common-gate pfet below it, while the other device turns off,
* so sense is held from both sides and keeps no memory of an earlier move.
* Regular nfets keep the fall diode saturated at a few nA at ff_hot.
xdet_rise_diode sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_fall_gate fall_sense fall_bias sense vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_fall_diode_0 fall_sense fall_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_fall_diode_1 fall_sense fall_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_fall_diode_2 fall_sense fall_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_cap_0 sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdet_cap_1 sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* carry the rise current to the vss side
xdet_rise_copy sense_mirror sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_rise_mirror_0 sense_mirror sense_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_rise_mirror_1 sense_mirror sense_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_rise_mirror_2 sense_mirror sense_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compare the sum of both currents with three rest currents
* Each side reaches quiet through a 3:2 mirror, against two bias units. At
* rest the mirrors sink 1.3 rest currents against 2. A move turns one side
* off, so quiet falls once the other carries about 2.6 rest currents, at a
* slope of 2.2 rest currents per 2 pF (0.005 V/us at ss_cold to 0.008 V/us at
* ff_hot). 20 mV of 1 MHz ripple lifts the sum to at most 2.45 rest currents
* (ss_cold). Afterwards quiet recharges on the surplus of 0.7 rest currents,
* which holds det across a reversal of the supply while sense still lags the
* first move.
* That surplus is a few nanoamperes in weak inversion, so threshold mismatch
* decides whether a die rests with det high. The sensor pfets are 2/16, four
* times the area of 1/8 units, and the mirror nfets 2/2, twice that of 1/2
* units. The smaller units left the margin near 3 sigma at -40 C and 1.98 V,
* and these hold it near 5 sigma. Larger nfets would narrow it further, but
* their gates load fall_sense and sense_mirror and delay the firing in a fast
* step.
xdet_quiet_rise_0 quiet sense_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_quiet_rise_1 quiet sense_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_quiet_fall_0 quiet fall_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_quiet_fall_1 quiet fall_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_quiet_ref_0 quiet sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_quiet_ref_1 quiet sense_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the switch
* The pfet is off at rest, and 1 um keeps its leakage at ff_hot to 9 nA.
xdet_inv_p det quiet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet_inv_n det quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold Y on VB while det is high
* a copy of the hold switch, in the same p-well on VB
xdet_hold y det ib_vb ib_vb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compensate
* 2 pF gives I/CC of 6 V/us, which keeps the slew above 3 V/us at ss_cold,
* where the bias falls to 0.73 of nominal. About 11 kOhm puts the zero on fp2
* at 32 pF, and its pole with CX (about 0.35 pF) sits near 40 MHz. The bottom
* plate faces vout.
xrz x comp vss sky130_fd_pr__res_high_po_0p35 l=10
xcc comp vout sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends qfg_buffer
