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
