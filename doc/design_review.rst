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
     - A trim pin at 1 adds its segment of R2, so a higher code gives a higher vbg. The 16-code table is in the README. The trim search is not built yet, and its rule is kept with it in signoff/pending.
     - Not built yet.
   * - S4
     - A trim search clocked at 1 MHz decides each bit long before the 10 us output filter has settled.
     - moderate
     - Each trial must wait at least 50 us. The trim search is not built yet, and its rule is kept with it in signoff/pending.
     - Not built yet.

Review of the built circuit
---------------------------

The circuits as built were reviewed again by reading, because the restoring pair on Y and the bandgap's ready output into the timer had changed the architecture. Each case was then run with `signoff sim` on single benches, and the cases T1 and T3 were mended. The before figures are schematic figures from those runs. The rows that cover each case run in CI at every corner unless the row says otherwise.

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
     - A detector senses the slope of vdd alone, through 1 pF MIM capacitors into nA mirrors, and closes a second switch from Y to VB while vdd moves faster than 0.04 to 0.07 V/us and for about 1 us after. The buffer rides the step as the class A follower it is at start-up, and Cbat takes the new supply. Kicks and slews cannot fire it. It adds about 0.2 uA. While Y is held the pin moves 16 to 22 mV during a 1 us step, and it is back within 1 mV 0.3 to 0.7 us after the step ends.
     - supply_fast_step and supply_fast_step_up, rows supply_fast_step_hold and supply_fast_step_up_hold of the project's own at every corner, with the steps between 1.62 and 1.98 V whatever the corner's supply. The benches also print the detector's peak during kicks and slews.
   * - T2
     - The bandgap rejected supply ripple poorly above about 100 Hz: 17.2 dB at 10 kHz at vbg at tt, against the 45 dB stretch row at the pin.
     - moderate
     - Not mended at its cause yet. The start-up fix of T3 feeds the supply forward into the OTA's mirror, which raised the rejection at 10 kHz to 40 to 45 dB over the corners. The row is still missed at its worst corner and stays listed in signoff/pending.
     - psrr, which prints the rejection at the pin and at vbg. Stretch row psrr.
   * - T3
     - The core and the pin overshot on every start, by 126 to 170 mV, and decayed with a time constant near 4 us. After a dip of vdd to 1.1 V for 5 us the pin peaked 229 to 733 mV above its final value. While the core is off the OTA drives the mirror gate line to ground, its 2 uA pull-up rises barely faster than the ramp, and its second stage carried 5.4 pF of gate on the first stage's output, so it took about 1 us to turn round.
     - serious
     - A 4.2 pF capacitor from vdd into the OTA's mirror diode moves the gate line with the supply, a 5 pF capacitor on the pull-up's bias boosts the pull-up on supply rises while the tail's gate is filtered from that boost, the second-stage units shrank from 8/20 to 2.8/5, and the output filter moved from 500 kOhm and 20 pF to 790 kOhm and 14 pF. No static current was added. Overshoot is now 0 mV on the ramp at every corner and at most 7.1 mV after the dip (ff_hot), where it comes from the buffer during the dip's falling edge.
     - startup prints overshoot_mv, row startup_overshoot of the project's own at every corner, at most 18 mV. dip (vdd to 1.1 V for 5 us with 1 us edges), rows dip_overshoot (at most 18 mV) and dip_recovery (at most 40 us from the supply's return). The planted fault feedforward_on_x is caught by startup_overshoot.
   * - T4
     - A trim search after hold release waits behind the output filter, so four trials end about 200 us after hold release, far beyond the 40 us start-up.
     - moderate
     - The 40 us start-up holds at a static code. The trim search is a power-up mode with its own time to a trimmed pin, whose wait a trial comes from the measured settling of the path it uses. The trim search is not built yet, and its rule is kept with it in signoff/pending.
     - Not built yet.
   * - T5
     - It could not be settled by reading whether a dip that stops the bias core without discharging its start-up latch leaves the chip dead.
     - none
     - None needed. Dips to 0.3, 0.5, 0.7 and 0.9 V for 5 us at tt and ss_cold, run by hand on the dip bench after the T3 fix, all restarted, with the pin within 0.5% 8.0 to 12.4 us after the supply returned and within 0.022 mV of its value before the dip.
     - dip at 1.1 V in CI. The lower levels were run outside CI (`signoff sim ... dip --at dip_level=...`).
