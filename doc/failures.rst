Design failures
===============

Each entry is a failure seen in simulation while the blocks were designed, with its cause and the fix that is now in the design. They are kept so that the same trap is recognised when a block is changed. The figures in these notes come from the scratch simulations made while each block was designed, which are not kept, and not from the CI run.

Bias generator
--------------

Start-up never armed at ss_cold
   The first start-up used an nfet injector on vp and a pfet detector that pulled a latch node up. That node rose with vdd through the detector's drain junction and gate capacitance, so the core stayed at 0.3 nA. The polarity was reversed: a keeper and a MIM capacitor to vdd hold the sense node high, an nfet copy of the core pulls it low, and the injector drives vn.

Cascode bias made a second low-current state
   The cascode gates were first fed by a pfet diode from an nfet copy of vn. At ss_cold that branch held the core at 27 pA, because the cascodes cut the core branches off. The cascode gates now sit on vn, so there is no bias branch to stall.

Plain mirrors read high
   Without cascodes the outputs were 8% high and held their current only up to about 0.56 V. Each output unit now has its own cascode.

Bandgap
-------

Start-up relaxation oscillation
   The first injector pulled the current-source gates low, so the core overshot, the OTA slewed the gates to the rail into the zero-current state, and the 20 pF on the core delayed the next detection. The core oscillated near 0.7 V. The injector now feeds the diode-side node only, gated by ready, so the OTA raises the current itself.

Trim bit order reversed
   The first netlist gave trim0 the largest segment. The segments were renumbered so that trim3 is the most significant bit.

Trim segments cost TC
   Short segments that were not built from the R2 unit were mostly contact head, which has no temperature coefficient, and cost about 5 ppm/C. Every segment is now made of parallel R2 units.

Mismatch of 37 mV at vbg
   The pfet_01v8_lvt threshold mismatch (10.9 mV um) times an offset gain of 13 at vbg gave 37 mV sigma. A larger pair, an nfet_01v8 mirror load, wider resistor units and core mirrors at lower gm/Id bring it to 7.3 mV sigma at tt.

No model bin for a 30 um nfet_01v8
   ngspice reported only "incomplete or empty netlist". The longest nfet_01v8 bin is 20.2 um, so the load uses 20 um devices.

OTA pair in triode at 125 C
   A 2/20 mirror load put the OTA's first-stage output at 0.84 V, which drove the pair into triode and gave 208 ppm/C. The load is now two 8/20 units a side.

Right-half-plane zero in the OTA
   After the pair and core grew, the 40 kOhm nulling resistor was below 1/gm of the second stage, and the phase margin fell to 37 to 42 degrees. The OTA now uses 98 kOhm with 4.2 pF.

Overshoot and ringing on every start
   Single-corner runs of the startup bench showed the pin 141 mV above its final value at tt and 169 mV at ff_hot, and the dip bench (vdd to 1.1 V for 5 us) showed 626 mV at tt and 733 mV at ff_hot, on the circuit as first built. Probing the gate line showed three causes. During the 10 us ramp the line, which the Miller stage holds to ground, fell behind vdd because its 2 uA pull-up barely outran the ramp, so the mirror ran at up to three times its current and 20 pF on the core node took the excess. After any saturation the OTA needed about 1 us to turn round, because x carried 5 pF of second-stage gate, and meanwhile the line kept falling. On the supply's return from a dip the line sat at its floor and rose at the pull-up's slew rate while vdd rose 0.7 V in 1 us. The fixes are in the next five entries, and with all of them the startup and dip benches show no overshoot at any corner except 7 mV at ff_hot during the dip's falling edge, which comes from the buffer.

Gate line lagged the supply ramp
   A 4.2 pF capacitor, equal to CC, now feeds vdd into the OTA's mirror diode, so the Miller integrator moves the gate line with vdd. Without it the startup deck overshot by 177 mV at ff_hot and 89 mV at tt.

Second stage too slow to turn round
   The 8/20 second-stage units were replaced by 2.8/5 units, which set x within 10 mV of xd over temperature with an eleventh of the gate area. With 8/20 units and every other fix in place the dip deck overshot by 280 mV at ff_hot and 115 mV at tt.

Pull-up too weak for the supply's return
   A 5 pF capacitor on the pull-up's bias diode adds 10 pF times dvdd/dt to the pull-up current. With 2.3 pF, the value that only carries CC and the wiring, the dip deck overshot by 315 mV at tt, because the output stage is still in triode at the floor when the supply returns. Without it the overshoot was 602 mV.

Tail current boosted on supply rises
   The tail first shared the boosted bias diode, and a rise then steered extra current into x and wound it up. The tail gate now follows the bias diode through 500 kOhm with 0.8 pF to vdd. Without the filter the dip deck showed 20.4 mV at ff_hot. With 1 MOhm the tail stayed off for about 2 us after a dip to 0.3 V, and the dip deck with dip_level 0.3 showed 21 mV at tt.

Filter capacitor slowed the core during hold
   While hold is high the output filter's capacitor sits on the core node, so R2 and that capacitor set the core's settling. Once the start no longer overshot, 20 pF left the pin about 9 mV short at hold release, and the startup deck took 38.7 us at ss_hot. The filter is now about 790 kOhm and 14 pF. A first try at 714 kOhm kept R_f C_f at 10 us but moved the corner up once R2 is counted, and the noise bench gave 176.4 uVrms at tt instead of 172.3 uVrms.

The figures with one fix taken out come from scratch copies of the startup, dip and noise decks, run to 160 us where a transient, which are not kept. The 21 mV figure is from the dip bench itself with dip_level set to 0.3 V.

Gate line could not follow a fast supply fall
   With hold released, a supply fall from 1.98 to 1.62 V in 1 us cleared ready at every corner, so hold closed again. 600 ns after the kicks that followed, the pin was 281.6 mV (tt), 382.1 mV (ss_cold), 179.6 mV (ss_hot) and 86.9 mV (ff_hot) from its settled value. The rise from 1.62 to 1.98 V kept ready high but left 5.2 to 6.1 mV. The line sat on the Miller OTA's output, which moves only as fast as CC takes its charge from x. The feed-forward capacitor into xd had 1 uA to give against the 1.5 uA that CC needs at 0.36 V/us, and the boost capacitor held pbias while vdd fell, so the tail, which followed pbias through 500 kOhm, lost its current for 3 to 4 us. The line then followed vdd only through the mirror's gate capacitance, by about 0.73 of the fall, and the core passed below the ready threshold 0.8 us into it (a probe of the same deck at ss_cold).

   The gate line is now set by a diode of two mirror units from vdd, and the OTA's second stage is an nfet sink into that diode, so the line follows the supply with the mirror's source-gate voltage held. x, now the only high-impedance node, has 9.8 pF to vss, and the tail has its own bias diode with no capacitor. The feed-forward capacitor into xd, the boost capacitor and the tail filter are gone. The tail is 1 uA, half the old one, to pay for the diode, and the noise estimate rose from 157 to 187 uVrms over the corners to 191 to 228 uVrms (208.6 uVrms at tt, and 174.5 uVrms in a scratch copy with a 2 uA tail). The rejection at 10 kHz rose from 40.1 to 44.9 dB over the corners to 46.5 to 53.1 dB. With the fixes in the next three entries, ready stays high through the fall and the rise at every corner. The pin error is 0.48 to 0.93 mV after the rise, and 0.97 mV (tt), 2.58 mV (ss_cold), 2.14 mV (ss_hot) and 0.70 mV (ff_hot) after the fall, where the buffer contributes most of it (see the entry on the buffer's detector below). vbg's own widest departure from its settled value over the kicks is 0.44 to 1.96 mV.

Core branch's output conductance moved vbg with the supply
   With 3/12 mirror units, vbg moved by 1.4 mV (tt), 0.5 mV (ss_cold), 2.2 mV (ss_hot) and 2.5 mV (ff_hot) between 1.62 and 1.98 V, and by up to 3.6 mV once the OTA of the previous entry was in. The core branch's drain sits 0.2 to 0.37 V nearer vdd than the other two, and at 1.62 V and ss_hot its unit had 3.5 times their output conductance (45.6 nS against 13.2 nS). Behind the 11 us output filter, a shift of that size is still most of the pin's error at the first kicks after a fast supply move. The units are now 6/12, which keeps the same current mismatch at 0.7 times the overdrive, and the shift is 0.45 to 0.82 mV.

Gate line lagged by its own ground capacitance
   With the diode alone, the line's source-gate voltage moved by 7.5 mV during a 0.36 V/us rise at tt, because its 0.4 pF to vss is charged through the diode, and the core moved by 38 mV. A 0.2 pF capacitor on a 0.25 uA pfet diode, mirrored twice into the line, now supplies that charge on a rise and withholds it on a fall. The core then moves by at most 9 to 24 mV over the corners. A capacitor of about 30 fF from x to vdd balances the common-mode kick that the pair's n-wells give xd, which the mirror passes to x late. Its best value differs by corner (none at ss_cold, 30 fF at tt and the hot corners). About 20 fF gave a lower worst case on the bandgap alone (1.37 mV against 1.68 mV), but errors of 1.0 to 1.4 mV after the rise at tt, ss_hot and ff_hot, where 30 fF gives 0.6 to 1.0 mV.

New OTA started late and overshot
   From 0 V, x charges on the 1 uA tail into about 13 pF, so ready came 11 to 24 us into the ramp, and once the sink turned on the loop overshot. The core went 150 to 350 mV above its final value. x is now held on a replica of the load, eight 8/20 units on 2 uA from pbias, until the core passes a detector that trips at 0.27 V (ff_hot) to 0.46 V (ss_cold) while ready is low. The replica sets the line's current between about 0.6 and 1.9 times its final value from ss_cold to ff_hot, so holding x until ready instead left the core 36 to 57 mV high at ff_hot. While the 0.42/4 injector flowed, the loop settled on a higher core current and left 25 mV at ff_hot. The injector is now two 0.42/20 units in series. The startup deck shows no overshoot at any corner and 15.7 to 30.9 us to within 0.5%, and bandgap_startup over 10 mismatch samples at ss_cold gives 29.7 to 33.2 us.

Supply dips now ridden through, with the buffer exposed
   With the gate line on a diode, ready stays high through every dip from 1.1 to 1.5 V at every corner, so hold no longer closes and the buffer rides the dip as a class AB buffer. On the supply's return, its supply-move detector closes the Y switch only after Y has moved (118 mV above VB at tt for a dip to 1.1 V, 94 mV at ff_hot for 1.3 V). At the pin's peak, the pin stood 85 mV above vbg at tt and 67 mV at ff_hot, while vbg was 20 mV and 7 mV below its final value. The dip deck gives overshoots of 47 to 81 mV at tt, 20 to 35 mV at ss_hot from 1.1 to 1.4 V, 27 to 60 mV at ff_hot and at most 14.3 mV at ss_cold. Recovery takes at most 35.7 us (ss_cold, 1.1 V). Before the change, the bandgap collapsed on dips to 1.5 V and lower at tt and restarted, with overshoots of 21 to 124 mV from 1.2 to 1.5 V, and 0 mV at 1.1 V at every corner because hold then held Y. This is not mended in the bandgap.

Buffer's detector missed the fall in the whole circuit
   In the supply fall deck at ss_cold and ss_hot, the buffer's det stays at 0 V through the fall from 1.98 to 1.62 V, Y sits 107 to 117 mV below VB afterwards and the restoring pair takes about 10 us to bring it back. The pin then stands 2.3 to 4.2 mV from vbg at the first kicks. The buffer's own supply_fast_step deck, which starts from the operating point, holds the switch for 1.81 us at ss_cold. The bandgap's share at those corners is 1.96 mV (ss_cold) and 0.44 mV (ss_hot).

Whole circuit after the detector was redrawn
   The two entries above were run with the buffer's first supply-move detector. With the class AB sensor described under Buffer, ``signoff sim`` runs of supply_fall and dip on commit 0cc0761 gave these figures. After the fall the pin error is 0.92 mV (tt), 1.50 mV (ss_cold), 0.38 mV (ss_hot) and 0.60 mV (ff_hot), and after the rise 0.39, 1.04, 0.46 and 0.83 mV, so ss_cold still misses the 1 mV row both ways. There vbg itself sits 2.0 mV below its settled value after the fall, which is the bandgap's share of the next entry. The dip overshoot is 5.6 to 18.8 mV over every level and corner, and misses the 18 mV row only at tt and 1.2 V (18.8 mV). A probe of that run shows the peak 0.7 us into the supply's return, while the detector holds Y within 17 mV of VB. With Y held, the first stage must also charge Cbat as X follows a 0.6 V/us rise, and the input error that this current needs appears at the pin. The dip recovery is at most 35.7 us (ss_cold, 1.1 V).

Bandgap's share of the pin error after a fast supply move
   On the bandgap alone, vbg's error from its settled value 600 ns after each kick instant of the supply fall deck is at most 0.85 mV (tt), 1.68 mV (ss_cold), 0.77 mV (ss_hot) and 1.03 mV (ff_hot) over the fall and the rise. No change below brought the worst case under 1.29 mV. Without the feed-forward capacitor on x it was 1.81 mV, with 20 fF 1.37 mV, with 8/16 mirror units 1.81 mV and with 6.1 pF in place of 9.8 pF at x 1.82 mV. A pull-down on the line that balances the lift's standing current gave 2.02 mV, a lift at half its current 1.65 mV, and an RC filter of 1 MOhm and 5 pF on the OTA's bias input 1.36 mV, or 1.29 mV with 20 fF on x. With an ideal 5 uA in place of ib_ota, the worst case at ss_cold fell from 1.68 mV to 0.91 mV and the fall alone to 0.48 mV. The bias generator's output moves by about 9% between 1.62 and 1.98 V, and the OTA's tail and lift follow it, so most of what remains at ss_cold comes from outside the bandgap. A mirror cascoded from an ideal bias halved the DC shift but left 1.52 mV.

A supply-flat bias generator left the pin error where it was
   The bias generator's outputs rose by 5.2% (tt), 5.8% (ss_cold) and 4.3% (ff_hot) from 1.62 to 1.98 V, and most of it came from the eight-unit nfet, whose drain sat on vp and followed vdd. With that drain held on vn by an ideal source the rise fell to 0.9% at tt and ff_hot and 0.1% at ss_cold. The rest came from the diode leg's pfet units, which worked a fixed voltage below vdd while the other legs' units followed their cascodes on vn. A redesigned generator, on a branch that was not kept, put a cascode over the eight-unit nfet, biased by eight diode units stacked on the nfet diode, and moved the pfet cascode gates to a follower below vp, with a clamp that held that line at vss while the start-up latch is armed. Its outputs moved by 0.15% (tt), 0.21% (ss_cold), 0.15% (ss_hot) and 0.23% (ff_hot) over the range, and bias_startup settled in 6.4 to 7.9 us with under 1% overshoot.

   The pin error did not follow. After the fall and the rise, supply_fall gives 1.53 and 1.17 mV at ss_cold, 1.04 and 0.62 mV at tt, 0.33 and 0.28 mV at ss_hot, and 0.90 and 0.53 mV at ff_hot. The old generator gave 1.51 and 1.04 mV at ss_cold and 0.94 and 0.38 mV at tt in runs of the same bench, so the change is worse at both corners and the fall at tt now misses too. vbg's departure after the fall at ss_cold moved only from 2.03 to 1.95 mV.

   The level of ib_ota at ss_cold, not its supply dependence, sets the bandgap's share. At ss_cold ib_ota is about 3.8 uA, against 5 uA at tt. An ideal ib_ota in the whole circuit at ss_cold gave 1.44 and 1.19 mV at 3.82 uA, 0.92 and 0.64 mV at 4.4 uA, and 0.45 and 0.64 mV at 5 uA, so the ideal 5 uA of the previous entry most likely helped because it was larger. With seven ib_ota units on the old generator, which follow the supply, the fall at ss_cold gave 0.64 mV but the rise 1.05 mV. With six units on the supply-flat generator (6 uA at tt), the fall and the rise gave 0.58 and 0.93 mV at tt, 0.85 and 0.44 mV at ss_cold, 0.75 and 0.74 mV at ss_hot, and 0.74 and 0.64 mV at ff_hot. That variant has been run on supply_fall alone, and no other bench has been run on it.

   The supply_fall figures are from ``signoff sim signoff/klorefbuffer.toml supply_fall --corner C`` runs on that branch and on commit 1b380df. The sweeps (a 10 mV/us fall from 1.98 V after the 10 us ramp, into the nfet diodes of the bias_startup deck), the held drain, the ideal sources and the changed unit counts are scratch copies, which are not kept.

   The six-unit variant was then taken through a whole ``signoff run signoff/klorefbuffer.toml``, which failed 11 of 42 rows. At ss_cold the buffer's supply-move detector rested with det at 1.62 V, so the buffer stayed class A and its slews fell to 2.40 and 2.18 V/us, and the TC at ss_cold read 779.6 ppm/C. trim_reach found 14 of 200 mismatch samples with the core far from 0.9 V, and the start-up overshoot (35.3 mV at ff_hot), the dip overshoot (167.3 mV at ss_cold) and the two-edge supply move (360.6 mV at ss_hot) missed too. The supply-flat generator was not adopted. Seven ib_ota units on that generator gave 1.16 mV after the fall at ss_hot and 1.50 mV after the rise at tt, and six units on the old generator gave 0.91 mV after the fall at ss_hot and 1.12 mV after the rise at tt (``signoff sim ... supply_fall`` at every corner, scratch copies). The pin error does not fall steadily with the OTA's bias, so a bias level alone is no fix, and the two rows stay listed.

   A reading review of the redesign then found that it never started on slow supply ramps at ss and 125 C (design review, case W1). The generator in the design starts on them, and the slow_ramp row now holds the whole circuit to a 1 ms ramp at every corner.

vbg's mismatch spread was blamed on the new OTA
   Over 30 mismatch samples of bandgap_startup at ss_cold, vbg's standard deviation read 6.9 mV before the OTA change and 9.8 mV after it, and the change was first taken as the cause. A linear estimate of vbg's sensitivity to every gate's threshold, weighted by the kit's mismatch coefficients, gives 10.25 mV at ss_cold for both OTAs, mostly from the core mirror (6.45 mV from the R0 branch's units alone), and 40 operating-point samples gave 9.63 mV (old) and 9.83 mV (new), in scratch runs of the second review of the built circuit on commit 0cc0761. The 6.9 mV was a low draw. Three times the spread is about the 28 mV half-span of the trim code, so about 0.5% of dice at ss_cold sit beyond the top code's reach. Larger core mirror units would narrow it at the cost of the gate line's capacitance. Nothing has been changed for it yet.

The supply fall, dip, startup, mismatch, noise and psrr figures in these entries are from ``signoff sim signoff/klorefbuffer.toml BENCH`` runs at each corner on commit 52ca9dc, and the figures before it from the same benches on the circuits of commit 3f4355b. The shifts, the lag, the line voltages and the detector's trip points come from probes of scratch copies of the decks on the bandgap alone, which are not kept.

Buffer
------

Output stage off its current after a supply step
   With hold released, a supply step from 1.98 to 1.62 V at tt left the whole circuit at 110 uW instead of 206 uW, and the step up drew 601 uW, because Cbat fixed V(X) - V(Y) and Rlarge restores Y only over 30 ms. A pfet pair on a 0.1 uA tail now compares Y with VB and drives Y.

Restoring pair with an nfet input left Y high
   An nfet pair with a pfet mirror left Y 2 to 8 mV above VB, because the two drains sat at different voltages and a weak-inversion device's gain is only about 150. The pair is now pfet with an nfet mirror whose diode sits near VB.

Restoring mirror in triode at ff_hot
   A stack of four mirror units put the pair's reference side in triode at ff_hot (0.06 V across it), with Y 9.7 mV high. Two 0.84/20 units in series keep both drains within 20 mV of Y.

Output stage starved again by a fast supply step
   With hold released, a supply step from 1.98 to 1.62 V in 1 us left Y 85 to 107 mV below VB and the buffer at 12 to 43 uA instead of 61 to 117 uA. The step up left Y 75 to 87 mV above VB and the buffer at 213 to 253 uA. With kicks from 1 us after the step, the pin error 600 ns after a kick, taken from the pin's value before the step, was 1.21 mV at tt, 4.53 mV at ss_cold, 2.15 mV at ss_hot and 5.37 mV at ff_hot for the step down, and 1.47, 1.46, 1.63 and 1.76 mV for the step up (``signoff sim`` runs of supply_fast_step and supply_fast_step_up before the fix). Cbat carries the whole step onto Y, and the restoring pair moves Y by at most 0.1 uA into 2 pF, about 0.05 V/us, so Y took about 10 us to return. A pair strong enough to follow the step would have cost the class AB boost.

   A detector on vdd now closes a second switch from Y to VB while the supply moves faster than about 0.05 V/us (0.043 V/us at the slow corners to 0.067 V/us at ff_hot) and for 0.7 to 1.8 us after. The same benches now give pin errors of 0.19 to 0.32 mV for the step down and 0.12 to 0.41 mV for the step up. The detector senses vdd alone, so kicks and slews do not fire it. While the switch is closed the buffer is the class A follower it is at start-up, so during the 1 us step itself the pin moves by 16 to 22 mV (1.5 to 5 mV before the fix) and is back within 1 mV 0.3 to 0.7 us after the step ends (a copy of the benches without kicks). A full-range ramp of up to 6 us fires the detector at every corner. A slower one may not, and Y is then restored by the pair alone as before (in a copy of supply_fast_step with an 8 us ramp, 2.7 mV at ff_hot, as before the fix).

Supply-move detector fired at rest at ff_hot
   With its diodes and copies as 4/1 pfets, the detector held the Y switch closed at rest at ff_hot in supply_fast_step, most likely because each diode sat near 0.2 V while its copies had the whole supply across them, and drain-induced barrier lowering gave the copies far more than the diode's current. The diodes and copies are now 2/2, which keeps the copies within the comparator's margin at every corner.

Supply-move detector released into the kicks
   The first detector compared copies a third the size of its diodes against one unit sink. The comparator node then discharged on a few nanoamperes, and the switch stayed closed until 1.2 to 3.2 us after the step, into the first kicks (supply_fast_step and supply_fast_step_up, ss_hot worst). A release during a dump left Y about 5 mV off VB. Two full-size copies of each diode against three single sinks now release the switch 0.7 to 1.8 us after the step. In a copy of supply_fast_step and supply_fast_step_up with the first kick moved from the end of the step to 1.4 us after it, the pin error stayed under 0.71 mV at every corner.

Supply-move detector blind after power-up
   The 10 us supply ramp dragged the fall sensor's source up through its 1 pF to 1.7 to 1.9 V, against 0.23 V at rest, and only the unit sink pulled it back, at 20 to 37 mV/us. For 34 to 63 us after hold release the detector could not see a fall. A step from 1.98 to 1.62 V in 1 us, 10 us after hold release, left Y 86 to 108 mV below VB, and the pin error after the kicks was 1.24 mV at tt, 4.21 mV at ss_cold, 2.28 mV at ss_hot and 5.56 mV at ff_hot (supply_powerup_step on the extracted buffer of commit 3f4355b). Each sensor node had an active device on one side only, so it kept the memory of any move that pushed it the other way.

   Both directions are now sensed on one node, held by a pfet diode from vdd above and a common-gate pfet to an nfet diode below, over 2 pF to vss. A move turns one device on and the other off, and the node is driven back from whichever side it left, so it keeps no memory of an earlier move. The same bench gives 0.004 to 0.21 mV.

A move in one direction blinded the detector to the next
   After a rise, the fall sensor's source sat 0.33 V above rest, and after a fall the rise sensor lagged vdd by as much, and each recovered at one unit per pF, about 14 us. A rise of 0.36 V in 1 us followed 2 us later by a fall of 0.28 V gave pin errors of 1.38, 1.40, 1.74 and 3.76 mV (tt, ss_cold, ss_hot, ff_hot), and the mirror case 1.33, 1.28, 1.49 and 1.75 mV (supply_two_edge on the extracted buffer of commit 3f4355b). The class AB sense node above removes that memory, and the summing comparator described below holds the switch through the reversal. The same bench now gives 0.07 to 0.42 mV on the extracted buffer.

Dead band between the restoring pair and the detector
   The restoring pair moves Y at no more than about 0.05 V/us, and holds it within 25 mV of VB only below about 0.012 V/us at ff_hot, while the detector fired only above 0.043 to 0.067 V/us. Full-range ramps of 8 to 20 us fired neither. The worst pin errors were 2.82 mV (ff_hot, 8 us down), 1.29 mV (ff_hot, 8 us up), 1.25 mV (ss_hot, 14 us down) and 1.06 mV (tt, 8 us up), from supply_fast_step and supply_fast_step_up with ramp_time swept, on the extracted buffer of commit 3f4355b. Without the detector switch, ramps of 30 us still gave 0.70 mV at ff_hot and 45 us gave 0.37 mV (schematic, scratch copy of the same bench).

   The comparator now adds the two sense currents and fires when their sum reaches three rest currents, at 2.2 rest currents per 2 pF (0.005 to 0.008 V/us), so a full-range ramp of 40 us closes the switch at every corner with nominal devices. Over 60 mismatch samples at ff_hot, 24 never fired on such a rise and 6 never on the fall, but the restoring pair follows ramps that slow, and with the switch disabled a 40 us rise at ff_hot left 0.32 mV. The same benches give at most 0.31 mV down and 0.50 mV up over ramp times of 1 to 40 us on the extracted buffer.

   Because the rest current is small against the capacitor, the sensor settles with a time constant of several microseconds, and after a full-range step of 1 us the switch stays closed for 17 to 31 us (ss_hot longest), through the kicks. That was taken from copies of supply_fast_step and supply_fast_step_up run for 60 kicks on the extracted buffer, which gave at most 0.48 mV. An earlier copy of supply_fast_step on the schematic, with the switch forced open 1.2 to 6.4 us after the step, gave 0.18 to 0.47 mV at every corner, so the moment of release costs nothing. The lower threshold still leaves room for ripple: 20 mV at 1 MHz lifts the summed current to at most 2.45 rest currents (ss_cold, schematic), and det stays under 0.5 mV at every corner on the extracted buffer. The old detector had reached 49.2 nA against its 49.1 nA threshold in the same case at ss_cold.

Detector thresholds drifted with the sense pfets out of saturation
   The first class AB sensor used 2/2 lvt pfets. At ff_hot these carried their few nanoamperes at a VSG of 50 to 60 mV, so the diodes were out of saturation and far from their copies, the bias loop gave 0.43 instead of a third of the sink, and a 20 us ramp (0.018 V/us) went unseen with 1.18 mV at the pin (schematic, scratch ramp bench). Regular pfets raised VSG so far that fall_bias fell to 9 mV at ss_cold and starved the bias sink. Lvt pfets of 1/8 sit above 0.14 V at ff_hot and leave the bias sink 0.23 V at ss_cold.

Sense node lagged a fast step for microseconds
   With the 1/8 pfets and a comparator for each direction, a rise of 0.36 V in 1 us left the sense node 0.2 V below its new rest 2 us later, because the diode carries only about 150 nA at 0.45 V. The following fall first had to make up that lag, the rise comparator released in the middle of it, and the pin error was 1.41 mV at ff_hot (supply_two_edge, schematic). A single comparator on the sum of both currents now keeps quiet low through the reversal, and quiet recharges on a surplus of only 0.7 rest currents, which holds the switch until the node has settled.

Well diode stalled the transient
   The hold switch's p-well to deep n-well junction was first modelled with the kit's pw2dn parasitic diode. ngspice warned "IKR too small" and took 5 minutes for 0.3 us of the slew run. The junction is reverse-biased and carries nothing, so it is described in a comment and not simulated.

Supply-move detector could rest with det high
   At rest, quiet holds a surplus of only a few nanoamperes. The two 3:2 mirrors sink about 1.3 rest currents against the two reference units, and about 1.5 at 1.98 V with quiet held at half the supply. Every current in that balance comes from a device in weak or moderate inversion, so threshold mismatch decides whether a die rests with det high, which keeps the buffer class A for good. With 1/8 lvt pfets and 1/2 nfet mirror units, a linear estimate from the kit's threshold mismatch coefficients put the margin at 2.7 standard deviations at ss_cold and 1.98 V, 3.2 at tt, 3.8 at ss_hot and 4.0 at ff_hot. The two reference pfets gave 29% of its variance, the rise copy 14%, the common-gate pfet 12%, the four mirror outputs on quiet 22% and the six mirror diodes 15%. The rise diode cancels, because it sets both the sense node and its copy's gate. The pfets work near moderate inversion, but their mismatch coefficient (10.9 mV um) is three times that of the nfets (3.4 mV um). detector_rest, run on the circuits and layout of commit c978573 in three draws of 100 samples at ss_cold, gave a spread over mean of 0.28, 0.35 and 0.34 (3.1 standard deviations over the 300 dice), and one die rested with det high, at a margin of -0.18 nA.

   The sensor pfets are now 2/16 and the mirror nfets 2/2. Every ratio, the rest current and the firing threshold (5.3 to 8.3 mV/us at 1.98 V, from the rest and firing currents of the estimate) stay as they were, and the estimate gives 4.8 standard deviations at ss_cold, 5.8 at tt, 6.9 at ss_hot and 7.3 at ff_hot. detector_rest on commit 20b3a38 gives 0.19, 0.18 and 0.18 at ss_cold in the same three draws (5.5 standard deviations over the 300 dice, least margin 1.45 nA), and 0.16 at tt, 0.14 at ss_hot and 0.13 at ff_hot with the row's own draw. The pfets alone at 2/16 would reach 3.7 standard deviations. 1/8 nfets would also have trimmed the mirror outputs' drain-voltage gain, but the firing current rises with the rest margin, and at ff_hot the threshold reached 9.1 mV/us, above the 9 mV/us of a 40 us full-range ramp. 4/2 nfets (commit c9f42b9) gave 5.7 standard deviations, but their gates on fall_sense and sense_mirror delayed det in a 1 us full-range step down by 0.2 to 0.34 us.

   The larger gates still slow the detector a little. In a 1 us step down, det now rises 0.85 to 1.15 us after the step starts, against 0.74 to 0.98 us before, and after a 1 us step either way it holds Y for 18.5 to 32.2 us after the step ends, against 16.9 to 31.1 us (ss_hot longest). Every ramp of 1 to 40 us in supply_fast_step and supply_fast_step_up still fires it at every corner. Their pin errors are at most 0.38 mV down (ff_hot, 1 us) and 0.47 mV up (ss_hot, 40 us), against 0.31 and 0.50 mV before at those corners. The quiescent current and both slews of buffer_slew are unchanged.

   The estimate shifts a 1 mV source in series with each detector gate in turn, with quiet held at half the supply, on the schematic. The firing and hold times come from copies of supply_fast_step and supply_fast_step_up with an 80 us record, on the extracted buffer of each commit. Neither kind of scratch deck is kept. The other figures are from ``signoff sim`` runs of each bench at each corner.

Input error on the supply's return from a dip
   The dip deck overshot by 18.8 mV at tt for a dip to 1.2 V, against the 18 mV row, and by 18.0 mV for 1.3 V. A probe of a scratch copy of the deck puts the peak 0.69 us into the supply's return. vbg is then 9.4 mV below its final value, so the buffer's own error is 28.2 mV. The detector holds Y within 21 mV of VB through the return. X follows the supply at about 0.7 V/us, so the first stage must charge Cbat with 1.5 uA, which the switch passes from Y into VB, and CC with another 1.5 uA. The input error that steers these 3 uA of the 12 uA tail into X appears at the pin. A dip to 1.1 V returns faster and leaves the pin 30.9 mV above vbg, but vbg is then 21.7 mV low and the peak is 9.2 mV. At 1.3 V the buffer's error is 21.6 mV and vbg is 3.7 mV low. vbg sags less after a shallower dip, while the buffer's error falls only with the slope of the return, so 1.2 and 1.3 V are the worst levels.

   A 300 kOhm resistor in series with the detector's switch lets Y follow part of X's rise, so Mn pulls the pin down during the return. It overshot by 23.2 mV at ff_hot and 1.1 V, and it left Y 47 to 66 mV from VB 1 us after a full-range step, so supply_fast_step and supply_fast_step_up gave up to 1.86 and 1.89 mV (ss_cold). With 100 kOhm, supply_fast_step_up gave 2.76 mV at ss_hot.

   A 1.5 pF capacitor through 100 kOhm from the mirror node to vss makes the load diode carry the capacitor's current while the supply moves, and the load copies it into X. It met the dip row, but it slows the mirror on a large step, so the slew at ss_cold fell from 2.92 to 2.69 V/us rising and from 3.07 to 2.88 V/us falling, a cut in the class AB boost. With 2 pF and 50 kOhm the rising slew fell to 2.57 V/us, and ff_hot at 1.1 V overshot by 17.2 mV because the capacitor also pulls X down during the fall, before the detector closes. Switched in by det, it overshot by 33.9 mV at ss_cold and 1.1 V, from the charge that its floating plate took before det rose. A separate pfet diode on its own 1 pF, copied three times into X against matched sinks, overshot by at most 14.8 mV, but after a fall its node lagged and the copies withheld their standing current of about 0.3 uA from X, and supply_fast_step gave 3.45 mV at ss_cold.

   The design now lifts the tail while the supply rises. Three pfet gates of 10.5/8 um from vdd onto ib_amp, about 2 pF, push about 1.2 uA into the bias diode on a 0.6 V/us rise, and the tail rises from 11.7 to 14.1 uA during the return at tt. At 1.2 V the buffer's error falls to 24.8 mV and the peak to 15.3 mV. The capacitors carry nothing at rest, and a fall takes the same share off the tail only while it lasts. A 2 pF MIM capacitor in their place gave figures within 0.8 mV of theirs. A rectified form, a 1 pF sense node mirrored 20:1 into the tail, overshot by at most 11.0 mV, but it added about 2 uA of standing tail current that every fall withheld, and supply_fall at tt rose from 0.92 to 1.10 mV. The capacitors are drawn above the detector's pfet array, beside its bias sink and in an n-well joined to the array's, and ib_amp reaches them in met2 along the block's right edge. The block grows from 5555 to 5858 um2 (signoff run of signoff/qfg_buffer.toml).

   .. list-table:: Dip overshoot in mV, from dip_level 1.1 to 1.5 V
      :header-rows: 1

      * - Corner
        - Circuit
        - 1.1
        - 1.2
        - 1.3
        - 1.4
        - 1.5
      * - tt
        - before
        - 9.2
        - 18.8
        - 18.0
        - 14.6
        - 11.1
      * - tt
        - 300 kOhm in the hold path
        - 11.8
        - 2.3
        - 1.7
        - 2.7
        - 2.5
      * - tt
        - mirror node capacitor
        - 12.4
        - 11.1
        - 11.6
        - 9.4
        - 7.2
      * - tt
        - tail lift
        - 6.1
        - 15.3
        - 15.7
        - 13.2
        - 10.4
      * - ss_cold
        - before
        - 8.7
        - 5.6
        - 11.2
        - 11.5
        - 5.7
      * - ss_cold
        - 300 kOhm in the hold path
        - 9.0
        - 6.0
        - 1.9
        - 0.9
        - 1.0
      * - ss_cold
        - mirror node capacitor
        - 11.0
        - 8.0
        - 6.2
        - 8.0
        - 3.8
      * - ss_cold
        - tail lift
        - 9.1
        - 6.0
        - 9.8
        - 10.7
        - 5.5
      * - ss_hot
        - before
        - 9.8
        - 16.5
        - 14.6
        - 10.3
        - 5.6
      * - ss_hot
        - 300 kOhm in the hold path
        - 7.8
        - 0.1
        - 0.3
        - 1.5
        - 0.9
      * - ss_hot
        - mirror node capacitor
        - 6.1
        - 9.6
        - 9.3
        - 6.6
        - 3.6
      * - ss_hot
        - tail lift
        - 6.8
        - 14.4
        - 13.5
        - 9.8
        - 5.5
      * - ff_hot
        - before
        - 5.8
        - 6.3
        - 13.7
        - 15.6
        - 14.1
      * - ff_hot
        - 300 kOhm in the hold path
        - 23.2
        - 17.2
        - 12.0
        - 7.6
        - 4.6
      * - ff_hot
        - mirror node capacitor
        - 14.1
        - 13.3
        - 12.2
        - 10.9
        - 9.6
      * - ff_hot
        - tail lift
        - 1.4
        - 3.7
        - 12.1
        - 14.5
        - 13.4

   The figures before the change are from ``signoff sim signoff/klorefbuffer.toml`` runs of the extracted buffer on commit c978573, whose circuits are those of commit 5d2509d. The resistor, the mirror node capacitor, their variants and the other forms of the lift ran in scratch copies of the decks on that commit's extracted buffer, with the new devices added to the netlist, which are not kept. The tail lift's figures are from ``signoff sim`` runs of its own layout on commit f34926f. There the dip recovery is at most 35.7 us (ss_cold, 1.1 V) as before, the quiescent power at tt is 234.06 uW as before, and buffer_slew, buffer_kick, buffer_loop, supply_fast_step, supply_fast_step_up, supply_two_edge, supply_powerup_step and supply_fall moved by under 0.03 mV, 0.04 V/us, 0.2 ns and 0.1 degree at every corner. supply_fall still misses its rows at ss_cold (1.50 mV after the fall, 1.04 mV after the rise), as it did before.

   With the lift and the resized detector together, the CI run of commit d7d7a4b gives dip overshoots of 5.3 to 15.7 mV, the worst at tt and 1.3 V, and a recovery of at most 35.7 us (ss_cold, 1.1 V).

Buffer layout
-------------

MIM top-plate contact too close to the bottom plate
   The first layout brought each top plate down through a met3 island 0.4 um beyond the bottom plate. The kit's KLayout deck asks for 1.2 um between a bottom plate and any other met3 (capm.2b). The Cbat island now sits on the Y track above the sink row, and the CC island 1.5 um right of CC.

Bottom-plate vias under the capacitor
   Magic's full rules refuse a via2 within 0.1 um of capm (capm.8), which the KLayout deck does not check. The via2s that tie X to Cbat and vout to CC now sit in the 1.2 um gap between the two units of each capacitor, where no capm lies.

Guard rings of different generators shared
   The link resistor first shared a guard-ring side with the input pair. The two generators space their ring contacts differently, and the overlapped side failed licon.2. The resistor now has its own ring 0.8 um away.

Off-grid vias
   Vias centred on the middle of a strip or an overlap fell between the 5 nm grid points. Every coordinate is now snapped to 5 nm before it is drawn.

Notch between a diode strap and a via pad
   On the 0.84 um strips of the restoring mirror, the met1 that joins the gate pad to the drain left a 0.06 um notch under the via pad (m1.2). The strap is now only as high as the gate pad beside the strip.

Small gate pads under the minimum area
   The unused gate pad of each 0.42/0.15 device (Rlarge, both Y switches and the nfet of the detector's first inverter) is 0.067 um2 of met1, under the 0.083 um2 that m1.6 asks. Each such pad is grown by 0.1 um. The inverter's pad was missed at first, because its gate is reached from the pfet above it.

Wiring on Y lowered alpha
   The first cut had two Y tracks along the sink row, gate contacts on both ends of every device on Y, and ib_vb on the track next to Y. Extraction then gave 206 fF on Y at tt against 169 fF in the schematic, and alpha fell from 0.921 to 0.910. One Y track, gate contacts on one side and vout beside Y give 199 fF and alpha of 0.912. All four pairs of figures are from ``signoff sim`` runs of buffer_loop at tt.

Bottom-plate via2 on a square met2 pad
   The first vss and vdd contacts to the detector capacitors' bottom plates put each via2 on a 0.32 um met2 square, which encloses it by 0.06 um on every side. Both decks ask for 0.085 um on two opposite sides (via2.4a in Magic, via2.5 in the kit's KLayout deck, whose message names m3 although the rule measures met2). Each pad is now 0.6 um long.

Contacts on a missing ring line
   The detector's pfet array has an empty place in its second row. The vdd strap along the array's right edge put contacts where no unit drew a ring, and both decks flagged mcon without li (ct.4 in the KLayout deck, li.3 and li.6 in Magic). The place now holds a dummy tied to its ring.

Unconnected drain split a parallel pair
   The second fall copy's drain was left off the quiet net, so netgen found 9 nfet_01v8 in the layout against 8 in the schematic. A short track in the upper row of the nfet loads now joins both drains.

Via pad too close to the next track
   The via on the common-gate pfet's source sat 0.135 um from the fall_sense track above it (met2.2 in Magic, m2.2 in the KLayout deck). The track moved up by 20 nm.

Schematic fault no longer caught
   Once klorefbuffer.toml gives the buffer its layout, every bench simulates the extraction, and the Cbat fault planted in the schematic left every figure unchanged. That fault now belongs to qfg_buffer.toml, where LVS compares the schematic with the layout.

Tail lift well beside the pfet array
   The tail lift row was first placed 1.6 um above the detector's pfet array with an n-well of its own. The generators' units extend their n-well below the row, so the two wells came within 1.27 um of each other, and both Magic and the KLayout deck reported nwell.2a. Both wells are on vdd, so the lift's n-well now runs down to the array's top and the two merge. A met1 column on the right edge joins the lift's vdd ring line to the array's.

Benches
-------

Parameters inside .control
   A measurement written as ``when v(hold)={vdd/2}`` fails inside a .control block, because vdd is a netlist parameter and not a vector there. The benches now take the threshold from the last point of the supply vector, or use a fixed level.

Record ended inside a dump
   The first top_kick run stopped 0.4 us into a sixth dump, and the hold error script refused the record. The run now stops after the fifth dump has ended.

Noise source without an AC value
   ngspice aborts .noise when the named input source has no AC value. The supply source in the noise bench now has ``ac 1``.

Plot names shift with the number of analyses
   buffer_loop read its gmin operating point as op2. A third .ac run renamed that plot op3, and the figure vanished. The bench now reads the current plot.

Dip bench voided when ready held
   The dip deck timed ready's last fall at 0.55 V. Where ready never fell, as at ss_hot for dips to 1.3 V and above, the measure found nothing and the run was voided, and at ss_cold it found the fall during the start-up ramp. The deck now prints ready_held against half the lowest supply in the dip and times ready and hold only when ready fell.

Quiet window at the record's end
   A quiet window ending at the last sample of a 100 us record was refused as outside it whenever the time step rounded under 100 us. The supply fall deck takes its settled value from 95 to 99.9 us.

Trim search
-----------

Trial wait sized from the estimated filter
   The wait of each trial was planned as five filter time constants of about 11 us, or 55 us. Before the state machine was written, a code step run on the bias generator and bandgap gave 13.2 us at tt and 17.3 us at ss_hot, because R2 and the trim segments lie in series with the filter's 790 kOhm, and the high resistor corner and heat lengthen it further. A 56-cycle wait, tried on a patched copy, samples each decision 54 us after the code moves, and the testbench found 362 failures. The wait is now 128 cycles, 7.3 time constants at ss_hot. The 56-cycle wait is planted as the fault short_trial_wait.

A held start read as a second search
   The testbench dropped a held start to pulse it again during a search, then raised it after done to check that a held start gives one search. The design rightly took that rising edge as a new start, and the bench counted the moved code as 50 failures. A held start is no longer pulsed mid-search.

The figures are from the logic bench and from scripts/trim_table.py at commit bc265f4.

Trim reach short of the spread
   With segments of one core unit the code reached 26.1 mV above mid code, and vbg's mismatch spread is about 10 mV sigma at ss_cold, so about 0.5% of dice at ss_cold could not be trimmed up to 0.9 V. The trim segments are now 5/4 of a core unit (l = 57 um) and the fill piece of R2 gave up the same length, so R2 at mid code and the TC are unchanged. The code now reaches 32.8 mV above mid code, and 100 mismatch samples of bandgap_spread at ss_cold left the nearer end at least 3.3 mV beyond 0.9 V (`signoff sim` at commit b26872f).

Buffer model
------------

The three attempts below ran the model bench's steps at tt on the extracted buffer of commit 8bcad56, in scratch scripts that are not kept. The transistors settled in 118.3 ns.

Loop gain alone left the output impedance free
   The first model had a linear output stage with an output resistance, and its small-signal parameters were fitted to the loop gain alone. The fit matched the unity-gain frequency and phase margin at 32 pF within 13%, but put the output gm at 5.2 mS, so the model settled from the kick in 62 ns (48% error). The fit now takes the closed-loop output impedance from buffer_loop's current injection as well, which the kick drives directly.

Linear output stage too fast on a kick
   With both curves fitted, the linear model settled in 95.8 ns (19% error), and its current limits made no difference. A kick of 0.2 pF on the transistors, a tenth of the real one, overshot at the same time (40 ns) and to the same height as a tenth of the linear model's response, so the gap was large-signal. On the 50 mV kick Y falls by about 69 mV and the sink's current falls to about a fifth. The sink can give up no more than its quiescent current, so the pin recovers more slowly than the small-signal gm predicts.

Class AB output stage
   The output stage is now a square-law source and an exponential sink that share the quiescent current measured by buffer_slew, with their split fitted to the step response. The model settles in 123.8 ns (4.7% error) at tt, and within 8.7% at every corner (Buffer model, Results).
