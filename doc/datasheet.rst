klorefbuffer datasheet
======================

klorefbuffer is a 0.9 V buffered reference for SKY130 on 1.8 V devices. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, drives 30 pF plus a 2 pF charge-sharing load on its pin, and draws 234 uW at the typical corner.

Every figure here is tagged with its source. All of them are *schematic* figures: the circuits are simulated as transistors with junction areas and estimated wire loads, and no block is drawn yet. No figure comes from a model or from an extracted layout. Unless a row says otherwise, the figures come from one CI run (`bash .ci/run` on a fresh clone, 2026-12-25, commit 7b53e34), whose `signoff run signoff/klorefbuffer.toml` took every bench at the four sign-off corners. The curves were drawn from that run's raw files by scripts/plot_datasheet.py.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Worst
     - At
     - Best
     - Limit
     - Source
   * - Rising slew
     - 0.75 to 1.05 V step, 32 pF, 20% to 80%
     - 3.02 V/us
     - ss_cold
     - 5.79 V/us
     - at least 2.5 V/us
     - schematic
   * - Falling slew
     - 1.05 to 0.75 V step, 32 pF, 20% to 80%
     - 3.32 V/us
     - ss_cold
     - 7.57 V/us
     - at least 2.5 V/us
     - schematic
   * - Settling after a 2 pF kick
     - to within 1 mV, worst of five kicks
     - 146 ns
     - ss_hot
     - 90 ns
     - at most 600 ns
     - schematic
   * - Phase margin
     - 10 pF
     - 79.1 deg
     - ff_hot
     - 95.2 deg
     - at least 55 deg
     - schematic
   * - Phase margin
     - 32 pF
     - 63.4 deg
     - ff_hot
     - 74.8 deg
     - at least 55 deg
     - schematic
   * - Unity-gain frequency
     - 32 pF
     - 6.28 MHz
     - ss_hot
     - 8.88 MHz
     - 
     - schematic
   * - Offset, 3 sigma
     - 30 mismatch samples, tt
     - 3.68 mV
     - tt
     - 
     - at most 12 mV
     - schematic
   * - Temperature coefficient
     - box method, -40 to 125 C, mid code, untrimmed
     - 28.9 ppm/C
     - ss
     - 22.6 ppm/C
     - at most 60 ppm/C
     - schematic
   * - Start-up
     - 10 us supply ramp, pin within 0.5%
     - 27.6 us
     - ff_hot
     - 21.4 us
     - at most 40 us
     - schematic
   * - Quiescent power
     - 100 to 120 us after the ramp
     - 233.9 uW
     - tt
     - 
     - at most 300 uW
     - schematic
   * - Pin error 600 ns after each kick
     - whole circuit, kicks from 60 us
     - 0.105 mV
     - ff_hot
     - 0.083 mV
     - at most 1 mV
     - schematic
   * - Supply rejection
     - 10 kHz
     - 15.2 dB
     - ss_cold
     - 20.0 dB
     - at least 45 dB (stretch, missed)
     - schematic
   * - Output noise
     - 10 Hz to 100 kHz, estimate from .noise
     - 188 uVrms
     - ff_hot
     - 158 uVrms
     - at most 100 uVrms (stretch, missed)
     - schematic

The ss_cold and ss_hot bandgap figures are one sweep, because both corners share process and supply and the sweep covers the whole temperature range.

.. image:: img/bandgap_tc.png

Falling slew against the quiescent sink
---------------------------------------

A class A output stage could fall no faster than its quiescent sink current into the load allows. The table compares the measured falling slew with that limit, I(Mn) / 32 pF, which buffer_slew prints from its operating point (sink_limit_v_us).

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling slew
     - Quiescent sink limit
     - Ratio
     - Source
   * - tt
     - 5.14 V/us
     - 2.05 V/us
     - 2.5
     - schematic
   * - ss_cold
     - 3.32 V/us
     - 1.48 V/us
     - 2.2
     - schematic
   * - ss_hot
     - 4.49 V/us
     - 2.11 V/us
     - 2.1
     - schematic
   * - ff_hot
     - 7.57 V/us
     - 3.03 V/us
     - 2.5
     - schematic

At every corner the quiescent sink alone would miss the 2.5 V/us limit or barely meet it. The QFG coupling through Cbat lifts the sink's gate during the edge, so the fall is then set by the first stage's tail current into CC and by the loop's bandwidth, and not by the sink.

.. image:: img/buffer_slew.png

.. image:: img/buffer_kick.png

Design notes
------------

Headroom at 1.62 V
   Every pfet mirror, load and current source is pfet_01v8_lvt, because pfet_01v8 needs about 1.13 V of source-gate voltage at ss and -40 C. At ss_cold the buffer's tail keeps 208 mV across it at the 80% point of the falling step (247 mV at tt), against the 120 mV it needs. In the bandgap the OTA holds the R1 taps at about 0.65 of VBE, which leaves the OTA's input pair 1.27 V at its common source at -40 C and ss_cold, so the tail current source keeps 0.35 V. In a DC sweep outside CI, the bias generator's outputs held their current within 1% up to 1.32 V at ss_cold, while the consumers' diodes sit at 0.4 to 0.8 V.

Rlarge leakage when hot
   Rlarge is a minimum pfet_01v8 diode in cutoff. One-device runs on the kit's models, made when the plan was reviewed, put its conductance near zero bias at about 3e-15 S at ss_cold and 8e-8 S at ff_hot, far too little to hold Y against a supply move. Y is held on VB by a pfet pair on a 0.1 uA tail, which also restores Y after a supply step with a time constant near 10 us. The hold switch sits in its own p-well on VB, so its junctions on Y face VB at zero bias. In a run outside CI, the drains of the restoring pair on Y leaked about 20 pA at ff_hot, which moves Y by under 0.1 mV. The buffer_loop bench prints Y - VB at the operating point, between -0.09 and 0.15 mV over the four corners, and the move of Y when gmin is lowered from 1e-12 to 1e-15 S, at most 0.0004 mV.

Cbat bottom-plate loading
   Cbat's top plate is on Y and its bottom plate on X, so the bottom plate's capacitance to substrate (estimated at 0.2 pF in the schematic) loads the first stage's output, where it adds to CX and is counted in the second pole, and not Y, where it would divide the coupling. The coupling alpha = Cbat / (Cbat + CY), read as the ratio of Y to X at 1 MHz in buffer_loop, is 0.907 at ff_hot and 0.921 to 0.932 elsewhere.

Trim code
---------

A trim pin at logic 1 (vdd) adds its segment of R2, so a higher code gives a higher output. The table was read at tt from the bandgap's operating point, one run a code, outside CI, with an ideal 5 uA source in place of bias_gen. With bias_gen the mid-code value agrees within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - vbg (V)
     - Code
     - vbg (V)
     - Code
     - vbg (V)
     - Code
     - vbg (V)
   * - 0000
     - 0.8692
     - 0100
     - 0.8844
     - 1000
     - 0.9000
     - 1100
     - 0.9152
   * - 0001
     - 0.8727
     - 0101
     - 0.8879
     - 1001
     - 0.9035
     - 1101
     - 0.9187
   * - 0010
     - 0.8766
     - 0110
     - 0.8918
     - 1010
     - 0.9074
     - 1110
     - 0.9226
   * - 0011
     - 0.8801
     - 0111
     - 0.8953
     - 1011
     - 0.9109
     - 1111
     - 0.9261

One step is about 3.5 mV. Over 30 mismatch samples at tt, in operating-point runs outside CI, the untrimmed output had a sigma of 7.3 mV, within the code's range of -31 to +26 mV about mid code.
