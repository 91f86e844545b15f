Design review
=============

The plan was reviewed before any design work by reading and hand calculation against the specification, the kit's models and *Design of Two-Stage Class AB CMOS Buffers: A Systematic Approach* (ETRI Journal, 2011). Each finding below was worked through a concrete case, the plan was changed, and the last column names the bench or run that now covers it. A second review of the plan added the cases S1 to S4. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Junction leakage and ngspice's gmin pull the quasi-floating node Y away from VB over milliseconds, which starves Mn at ss_cold and collapses the phase margin. Supply-ramp transients never show it.
     - serious
     - The hold nfet sits in an isolated p-well tied to VB, so its junctions on Y face VB at zero bias. Block benches start from the operating point with hold low. Since S1, a current-limited pair also holds Y on VB, and its drains on Y leak about 20 pA at ff_hot, which moves Y by under 0.1 mV.
     - buffer_loop prints y_offset_mv and y_gmin_shift_mv (the move of Y when gmin drops from 1e-12 to 1e-15 S) at every corner.
   * - R2
     - pfet_01v8 needs about 1.13 V of source-gate voltage at ss_cold, so a pfet_01v8 mirror load drives the input device into triode at 1.05 V input, and a beta multiplier with a pfet_01v8 diode needs 1.75 V.
     - serious
     - Every pfet mirror, load and current source is pfet_01v8_lvt. pfet_01v8 remains only as Rlarge.
     - buffer_slew at ss_cold, both ends of the step. bias_startup at ss_cold.
   * - R3
     - The 0.3 V step is bandwidth-limited at 10 uA, 2 pF and 3 MHz, giving at most 2.4 V/us at ss_hot, and the tail drops to 30 to 80 mV at 0.75 V input and ss_cold.
     - serious
     - Weak-inversion beta multiplier, 12 uA tail, 2.5 pF CC, pair at gm/Id 10 to 14, unity-gain frequency of 3 MHz or more at every corner. As built, CC is 2.0 pF and the pair runs near gm/Id 20 without degeneration, because the bias falls to 0.73 of nominal at ss_cold and 2.5 pF left only 2.64 V/us there. The unity-gain frequency is 6.3 MHz or more.
     - buffer_slew prints tail_vds_mv at the 80% points at every corner.
   * - R4
     - fp2 is gm_out CC / (2 pi (CX CL + CC CL + CX CC)), not gm_out / (2 pi CL). With CX of 0.65 pF the phase margin into 32 pF at ff_hot is about 49 degrees.
     - serious
     - fp2 is budgeted with CX at ff_hot, the nulling zero sits on fp2, the output stage runs 64 uA and alpha is 0.9 or more.
     - buffer_loop, pm_32p_deg at ff_hot.
   * - R5
     - The bandgap OTA's pfet_01v8_lvt pair has no headroom at ss_cold, where VBE is 0.86 V. An input error of 1 mV at -40 C is worth 52 ppm/C at vbg.
     - serious
     - Each R1 is split and the OTA holds the taps equal at about 0.65 of VBE.
     - bandgap_tc at every corner prints the OTA tail and pair drain voltages at both temperature ends.
   * - R6
     - At -40 C the core can rest in its diodes-off state near 0.47 V, where the restoring signal is under 1 mV and the OTA's offset can hold it.
     - serious
     - The start-up injects until the core output passes 0.65 V.
     - bandgap_startup_mismatch, a row of the project's own: bandgap_startup at ss_cold over mismatch samples.
   * - R7
     - A 32 pF cap_mim_m3_1 load is 28.5 pF at ff_hot and 35.7 pF at the ss corners, so rows would be proven into other loads than the specification's.
     - moderate
     - Bench loads are sized from sw_cap_mim_ca, so each equals its nominal value at every corner.
     - Every load-bearing bench prints its load capacitance.
   * - R8
     - The bandgap core's white noise alone uses up the 100 uVrms stretch row.
     - moderate
     - An RC low-pass (about 500 kOhm and 20 pF) feeds vbg and is bypassed by hold during start-up.
     - noise bench, and startup with the filter in place.
   * - R9
     - About 118 runs of 3 minutes each do not fit a 30-minute CI on 8 cores.
     - moderate
     - Each run has a CPU budget: 3 minutes for the two whole-circuit benches, 30 s for block benches, 10 s a mismatch sample, 2 minutes for the model.
     - CI prints the run time of every bench and corner.
   * - S1
     - With hold released, Cbat fixes V(X) - V(Y), so a supply move from 1.98 to 1.62 V takes gate drive from both output devices, and only Rlarge restores Y. Held at tt in `signoff sim` runs of supply_step and supply_step_up before the fix: the step down starved the stage to 110 uW of supply power, and the step up drew 601 uW.
     - serious
     - A pfet pair on a 0.1 uA tail compares Y with VB and drives Y, restoring it with a time constant near 10 us. Its current limit moves almost no charge during a slew or a kick, so the class AB boost stays. Rlarge is unchanged.
     - supply_step and supply_step_up at tt, rows supply_step_hold, supply_step_current, supply_step_up_hold and supply_step_up_power of the project's own.
   * - S2
     - The timer capacitor keeps its charge through a short supply dip, so a second power-up gets a short hold or none.
     - serious
     - The bandgap's ready output holds the timer capacitor at ground until the core has passed 0.65 V, so every power-up gets the whole hold time.
     - restart at every corner, row restart of the project's own. It prints the hold release after the second ramp, 28 us at ss_cold in a `signoff sim` run of restart, as on the first ramp.
   * - S3
     - The direction of the trim code was undefined, and a search that assumes the opposite direction ends at the wrong extreme.
     - moderate
     - A trim pin at 1 adds its segment of R2, so a higher code gives a higher vbg. The 16-code table is in the README. The trim search keeps a bit when the comparator finds vbg below its target and clears it when vbg is above.
     - logic, row logic_bench at tt. Its testbench runs 68 searches against the simulated table, with targets beyond both ends of the range, and fails any that ends more than one step from the nearest code.
   * - S4
     - A trim search clocked at 1 MHz decides each bit long before the 10 us output filter has settled.
     - moderate
     - Each trial waits 128 cycles of the 1 MHz clock, and its decision is sampled 126 us after the code moves. With R2 in series, the filter's time constant was simulated at 13.2 us at tt and 17.3 us at ss_hot, so the 50 us first planned would not have been enough.
     - logic, row logic_bench at tt, which fails any decision sampled less than five of the slowest time constants after the code moved. The planted fault short_trial_wait (56 cycles) is caught by it.

Review of the built circuit
---------------------------

The circuits as built were reviewed again by reading, because the restoring pair on Y and the bandgap's ready output into the timer had changed the architecture. Each case was then run with `signoff sim` on single benches. The before figures are schematic figures from those runs. The rows that cover each case run in CI at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With hold released, a supply step from 1.98 to 1.62 V in 1 us leaves Y 85 to 107 mV below VB, and a step up leaves it 75 to 87 mV above, because the restoring pair moves only 0.1 uA. The pin error 600 ns after the kicks that follow reached 4.53 mV at ss_cold and 5.37 mV at ff_hot on the way down, and 1.76 mV at ff_hot on the way up.
     - serious
     - A detector senses the slope of vdd alone and closes a second switch from Y to VB while the supply moves, so the buffer rides the move as the class A follower it is at start-up and Cbat takes the new supply. Kicks and slews cannot fire it. The first detector fired above 0.04 to 0.07 V/us and had the faults U1 to U3. The detector now in the design is described under U1 to U3.
     - supply_fast_step and supply_fast_step_up, rows supply_fast_step_hold and supply_fast_step_up_hold of the project's own at every corner, with the steps between 1.62 and 1.98 V whatever the corner's supply.
   * - T2
     - The bandgap rejected supply ripple poorly above about 100 Hz: 17.2 dB at 10 kHz at vbg at tt, against the 45 dB stretch row at the pin.
     - moderate
     - Mended with U4. The core mirror's gate line is now set by a diode from vdd, so it follows the supply. In `signoff sim` runs of psrr on commit 52ca9dc the rejection at 10 kHz was 46.5 to 53.1 dB over the corners.
     - psrr, which prints the rejection at the pin and at vbg at 1 Hz, 1 kHz and 10 kHz. In the CI run of commit b7f35e5 the pin's rejection was 45.1 to 61.7 dB at 1 Hz and 46.5 to 53.2 dB at 10 kHz, and vbg's 46.1 to 73.7 dB at 1 Hz and 47.1 to 69.7 dB at 10 kHz, lowest at ss_hot at low frequency. Stretch row psrr, met at every corner.
   * - T3
     - The core and the pin overshot on every start, by 126 to 170 mV, and decayed with a time constant near 4 us. After a dip of vdd to 1.1 V for 5 us the pin peaked 229 to 733 mV above its final value. While the core is off the OTA drives the mirror gate line to ground, its 2 uA pull-up rises barely faster than the ramp, and its second stage carried 5.4 pF of gate on the first stage's output, so it took about 1 us to turn round.
     - serious
     - First mended with supply feed-forward into the OTA's mirror, a boosted pull-up and a smaller second stage, which the review's case U4 then broke. The OTA of U4 replaced them. A replica of the load presets the first stage's output until the core has started, and the start-up injector is weaker, so the start shows no overshoot at any corner.
     - startup prints overshoot_mv, row startup_overshoot of the project's own at every corner, at most 18 mV. dip (vdd to 1.1 to 1.5 V for 5 us with 1 us edges), rows dip_overshoot (at most 18 mV) and dip_recovery (at most 40 us from the supply's return). The planted fault replica_four_units is caught by startup_overshoot.
   * - T4
     - A trim search after hold release waits behind the output filter, so four trials end about 200 us after hold release, far beyond the 40 us start-up.
     - moderate
     - The 40 us start-up holds at a static code. The trim search is a power-up mode with its own time to a trimmed pin, whose wait a trial comes from the measured settling of the path it uses. As built, done rises 512 us after start, and the pin is trimmed 578 us after start at tt and 599 us at ss_hot.
     - The datasheet, section Trim search, states the mode and its times. The time constants come from scripts/trim_table.py, and logic checks the wait against the slowest of them.
   * - T5
     - It could not be settled by reading whether a dip that stops the bias core without discharging its start-up latch leaves the chip dead.
     - none
     - None needed. Dips to 0.3, 0.5, 0.7 and 0.9 V for 5 us at tt and ss_cold, run by hand on the dip bench with the T3 fix of commit 68bc49d, all restarted, with the pin within 0.5% 8.0 to 12.4 us after the supply returned.
     - dip at 1.1 to 1.5 V in CI. The lower levels were run outside CI (`signoff sim ... dip --at dip_level=...`).

The fixes for T1 and T3 changed the architecture, so a reviewer who had no part in them read the specification, the plan and every netlist, worked cases by hand and ran them with `signoff sim` on scratch copies. The cases U1 to U6 are that review's. Its runs were schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - After every power-up the first detector could not see a supply fall for 34 to 63 us after hold release, because the ramp had dragged its fall-sense node up through its capacitor. A fall 10 us after hold release left Y 85 to 108 mV below VB, and the pin error reached 1.36 (tt), 4.47 (ss_cold), 2.19 (ss_hot) and 5.42 mV (ff_hot).
     - serious
     - The detector was redesigned. One sense node on 2 pF is driven back to rest from both sides, by a pfet diode from vdd and by a common-gate pfet into an nfet diode, so a move leaves no memory. Both sense currents reach one comparator node, which fires at about 0.005 to 0.008 V/us. After a full-range step in 1 us it holds Y on VB for 17 to 31 us.
     - supply_powerup_step, row supply_powerup_step_hold of the project's own at every corner.
   * - U2
     - A move in one direction blinded the first detector to the other for about 14 us. A rise followed 2 us later by a 0.28 V fall left the pin error at 1.09 to 3.69 mV, and the mirror case at 1.28 to 1.75 mV.
     - serious
     - As U1.
     - supply_two_edge, row supply_two_edge_hold of the project's own at every corner, both orders.
   * - U3
     - Between the restoring pair (about 0.05 V/us) and the first detector's threshold lay a dead band of full-range ramps of about 7 to 20 us, with pin errors up to 2.69 mV (8 us fall, ff_hot).
     - serious
     - As U1. The threshold is now below the slope that the restoring pair can follow.
     - supply_fast_step and supply_fast_step_up with ramp_time of 1, 8, 14, 20, 30 and 40 us, rows supply_ramp_hold and supply_ramp_up_hold of the project's own at every corner.
   * - U4
     - On the chip, a supply fall from 1.98 to 1.62 V in 1 us pulled the bandgap's core below its ready threshold at every corner. hold closed again and the pin error after the kicks was 89 to 383 mV. The mirror gate line sat on the Miller OTA's output and followed only about 0.73 of the fall.
     - serious
     - The gate line is set by a diode of two mirror units from vdd and driven by an nfet sink from the OTA's first stage, whose output has 9.8 pF to vss. A small lift cancels the line's capacitance to ground. ready now stays high through the move both ways at every corner. The pin error after the move is still 1.50 mV after the fall and 1.04 mV after the rise at ss_cold, where vbg itself moves by about 2 mV. Three attempts on the bandgap's own share are recorded in the design failures, and the row stays listed in signoff/pending.
     - supply_fall on the whole circuit, rows supply_fall_ready, supply_fall_hold, supply_rise_ready and supply_rise_hold of the project's own at every corner.
   * - U5
     - The dip row at 1.1 V passed, but dips to 1.2 to 1.5 V overshot by 21 to 123 mV at tt and up to 66 mV elsewhere, because the core restarted while the supply was still low.
     - serious
     - With the OTA of U4 the core rides every dip, and the buffer's detector holds Y on the supply's return. That left 18.8 mV at tt and 1.2 V, where the first stage must charge Cbat while X follows a 0.6 V/us return. Gate capacitors from vdd onto the buffer's tail bias now raise the tail during the return, and the overshoot at tt is at most 15.7 mV (1.3 V, ``signoff sim`` of dip on commit 743a920).
     - dip with dip_level of 1.1, 1.2, 1.3, 1.4 and 1.5 V, rows dip_overshoot and dip_recovery at every corner.
   * - U6
     - The pending list and the README still gave the rejection figure and the filter values of the first bandgap.
     - minor
     - The documents were brought up to date from the CI run that the README names.
     - none

The redesigned detector and OTA changed the architecture again, and a second reviewer who had no part in them worked cases on them in the same way. Its runs were on commit 0cc0761, schematic unless marked extracted. The cases V1 to V5 are that review's. It found the OTA's loop margins (58.2 to 67.1 degrees and at least 12.8 dB of gain margin over the corners, two crossings and 10 mismatch samples at ff_hot), its headroom at 1.62 V, its preset's hand-over and the detector's behaviour under supply ripple sound. Ripple of up to 40 mV from 100 kHz to 1 MHz fired no detector over 60 mismatch samples at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The detector's rest margin against mismatch was under 3 sigma at -40 C and 1.98 V (2.66 to 2.89 sigma at tt, ss and ff). One of 400 dice at ss, -40 C and 1.98 V rested with det at 0.67 V, which keeps the buffer class A for good.
     - moderate
     - The sensor pfets went from 1/8 to 2/16 and the comparator's mirror nfets from 1/2 to 2/2, which keeps every ratio and the firing threshold. On commit 20b3a38, detector_rest at 1.98 V gives the margin's spread over its mean as 0.16 (tt), 0.19 (ss_cold), 0.14 (ss_hot) and 0.13 (ff_hot) over 100 samples, 5.4 to 7.6 standard deviations. The same bench gave 0.28 to 0.35 at ss_cold with the old sizes. A 1 us full-range step down now fires the detector 0.1 to 0.19 us later, and the switch holds Y for up to 32.2 us after the step (31.1 us before). The causes and the rejected sizes are in the design failures.
     - detector_rest, rows detector_rest_margin (spread over mean at most 0.25 over 100 samples at tt and ss_cold, vdd 1.98 V) and detector_rest_off (det under 100 mV in every sample) of the project's own.
   * - V2
     - A 40 us full-range ramp closes the detector's switch only nominally at ff_hot. Over 60 mismatch samples, 24 never fired on the rise and 6 never on the fall.
     - minor
     - None needed for the rows. With the switch disabled, supply_fast_step_up at ff_hot gave 0.73, 0.48 and 0.32 mV for ramps of 20, 30 and 40 us, because the restoring pair follows such ramps. The claim in the design failures was corrected.
     - supply_ramp_hold and supply_ramp_up_hold at 40 us.
   * - V3
     - While the detector holds Y after a supply move, the buffer is class A and both slews fall under 2.5 V/us: 2.29 V/us rising and 2.07 V/us falling at ss_cold on the extracted buffer, with a move 6 to 9 us before the steps.
     - minor
     - Stated in the datasheet, section Supply moves, as an operating mode of 18.5 to 32.2 us after a full-range move, with the detector resized for V1. Kicks settle more slowly there, within the buffer's fast move rows.
     - A datasheet note. No row.
   * - V4
     - The design failures said that vbg's mismatch spread grew with the new OTA. A linear estimate gives 10.25 mV sigma at ss_cold for both OTAs, mostly from the core mirror, and 40 Monte Carlo samples gave 9.63 mV (old) and 9.83 mV (new). About 0.5% of dice at ss_cold would sit more than the code's 26 mV reach below 0.9 V.
     - minor
     - The note was corrected. The trim segments were then lengthened to 5/4 of a core unit, so one step is about 4.4 mV and the code reaches 32.8 mV above and 38.6 mV below mid code at tt, with R2 at mid code unchanged. In `signoff sim` runs of bandgap_spread with 100 mismatch samples on commit b01b138, vbg's spread was 7.96 mV sigma at tt and 9.27 mV at ss_cold, and the nearer end of the code was at least 13.0 mV (tt) and 3.3 mV (ss_cold) beyond 0.9 V in every sample.
     - bandgap_spread, row trim_reach of the project's own at tt and ss_cold over 100 mismatch samples each. logic checks that a target beyond the range ends the search at 0000 or 1111.
   * - V5
     - The README and this table still described the first detector.
     - minor
     - Both were brought up to date.
     - none

A redesigned bias generator, whose outputs hold within 0.25% over the supply range, was tried for the supply move rows and was not adopted (design failures, Bandgap). Because it changed a self-biased block's start-up, a reviewer who had no part in it read the specification, the plan and every netlist, worked cases by hand and ran them on scratch copies of the schematics. The cases are W1 to W3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - On a slow supply ramp the redesigned generator never started at ss and 125 C. The start-up latch is armed by the supply's slew through a 100 fF capacitor, which a slow ramp does not give, and with no core current the new cascode line sat about 0.2 V below vp and held every pfet cascode off. Ramps of 85 us to 1 ms at 1.62 V left ib_ota at 2 to 5 nA, and the whole circuit after a 300 us ramp had vbg at 0.4 mV. The generator in the design, whose cascode gates sit on vn, started from leakage in the same cases.
     - serious
     - The redesign was dropped for its other faults. For the generator in the design, runs of a 1 ms and a 10 ms ramp on the bias generator alone (scratch copies, netlists of commit b7f35e5) settled ib_ota at its final value at every corner, and a slow ramp on the whole circuit is now a row.
     - slow_ramp, row slow_ramp of the project's own at every corner: the pin within 0.5% of final at most 40 us after a 1 ms ramp ends.
   * - W2
     - Six ib_ota units were carried into no document and checked on supply_fall alone. vbg at mid code moved by 0.8 to 1.9 mV against the old generator.
     - minor
     - The redesign was not adopted, so the documents stand.
     - none
   * - W3
     - The redesign's comment said every mirror unit works at one source-drain voltage, but at ff, 1.62 V and 125 C the diode leg's cascode is in triode.
     - minor
     - The redesign was not adopted.
     - none
