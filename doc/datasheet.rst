klorefbuffer datasheet
======================

klorefbuffer is a 0.9 V buffered reference for SKY130 on 1.8 V devices. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, drives 30 pF plus a 2 pF charge-sharing load on its pin, and draws 234 uW at the typical corner.

Every figure here is tagged with its source. An *extracted buffer* figure comes from a bench that simulates the buffer's extraction from its drawn layout, with the bias generator, bandgap and timer as schematics. A *schematic* figure comes from a bench of the undrawn blocks alone. No figure comes from a model. Unless a row says otherwise, the figures come from one CI run (`bash .ci/run` on a fresh clone, 2026-12-25, commit d7d7a4b), whose `signoff run signoff/klorefbuffer.toml` took every bench at the four sign-off corners. The curves were drawn from that run's raw files by scripts/plot_datasheet.py.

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
     - 2.94 V/us
     - ss_cold
     - 5.68 V/us
     - at least 2.5 V/us
     - extracted buffer
   * - Falling slew
     - 1.05 to 0.75 V step, 32 pF, 20% to 80%
     - 3.08 V/us
     - ss_cold
     - 7.00 V/us
     - at least 2.5 V/us
     - extracted buffer
   * - Settling after a 2 pF kick
     - to within 1 mV, worst of five kicks
     - 151 ns
     - ss_hot
     - 94 ns
     - at most 600 ns
     - extracted buffer
   * - Phase margin
     - 10 pF
     - 85.3 deg
     - ff_hot
     - 100.1 deg
     - at least 55 deg
     - extracted buffer
   * - Phase margin
     - 32 pF
     - 66.6 deg
     - ff_hot
     - 77.6 deg
     - at least 55 deg
     - extracted buffer
   * - Unity-gain frequency
     - 32 pF
     - 6.16 MHz
     - ss_hot
     - 8.75 MHz
     -
     - extracted buffer
   * - Offset, 3 sigma
     - 30 mismatch samples, tt
     - 5.90 mV
     - tt
     -
     - at most 12 mV
     - extracted buffer
   * - Temperature coefficient
     - box method, -40 to 125 C, mid code, untrimmed
     - 30.3 ppm/C
     - ff_hot
     - 24.3 ppm/C
     - at most 60 ppm/C
     - schematic
   * - Start-up
     - 10 us supply ramp, pin within 0.5%
     - 30.9 us
     - ss_cold
     - 15.7 us
     - at most 40 us
     - extracted buffer
   * - Start-up overshoot
     - 10 us supply ramp, pin above its final value
     - 0.15 mV
     - tt
     - 0 mV
     - at most 18 mV
     - extracted buffer
   * - Quiescent power
     - 100 to 120 us after the ramp
     - 234.1 uW
     - tt
     -
     - at most 300 uW
     - extracted buffer
   * - Pin error 600 ns after each kick
     - whole circuit, kicks from 60 us
     - 0.044 mV
     - ss_hot
     - 0.007 mV
     - at most 1 mV
     - extracted buffer
   * - Supply rejection
     - 10 kHz
     - 46.5 dB
     - ff_hot
     - 53.2 dB
     - at least 45 dB (stretch)
     - extracted buffer
   * - Output noise
     - 10 Hz to 100 kHz, estimate from .noise
     - 228 uVrms
     - ff_hot
     - 191 uVrms
     - at most 100 uVrms (stretch, missed)
     - extracted buffer

The ss_cold and ss_hot bandgap figures are one sweep, because both corners share process and supply and the sweep covers the whole temperature range.

.. image:: img/bandgap_tc.png

Supply moves
------------

The buffer rows run on the buffer and the bias generator with hold released, and the whole-circuit rows on the complete reference. Every fast move runs between 1.62 and 1.98 V at every corner, whatever the corner's own supply. A pin error is the worst over the kicks, 600 ns after each, and the limits are the project's own.

.. list-table::
   :header-rows: 1

   * - Case
     - Condition
     - Worst
     - At
     - Best
     - Limit
     - Source
   * - Slow step down
     - 1.98 to 1.62 V, tt, kicks 80 us later
     - 0.021 mV
     - tt
     -
     - at most 1 mV
     - extracted buffer
   * - Slow step up
     - 1.62 to 1.98 V, tt, kicks 80 us later
     - 0.019 mV
     - tt
     -
     - at most 1 mV
     - extracted buffer
   * - Fast fall, buffer
     - 1.98 to 1.62 V in 1 to 40 us, kicks 1 us after
     - 0.37 mV
     - ff_hot, 1 us
     - 0.03 mV
     - at most 1 mV
     - extracted buffer
   * - Fast rise, buffer
     - 1.62 to 1.98 V in 1 to 40 us, kicks 1 us after
     - 0.47 mV
     - ss_hot, 40 us
     - 0.23 mV
     - at most 1 mV
     - extracted buffer
   * - Two opposite moves, buffer
     - 0.36 V in 1 us, 0.28 V back 2 us later
     - 0.43 mV
     - ss_hot
     - 0.09 mV
     - at most 1 mV
     - extracted buffer
   * - Fast fall, whole circuit
     - 1.98 to 1.62 V in 1 us, kicks 1 us after
     - 1.50 mV
     - ss_cold
     - 0.37 mV
     - at most 1 mV (missed)
     - extracted buffer
   * - Fast rise, whole circuit
     - 1.62 to 1.98 V in 1 us, kicks 1 us after
     - 1.04 mV
     - ss_cold
     - 0.38 mV
     - at most 1 mV (missed)
     - extracted buffer
   * - Dip overshoot
     - 5 us at 1.1 to 1.5 V, 1 us edges
     - 15.7 mV
     - tt, 1.3 V
     - 5.3 mV
     - at most 18 mV
     - extracted buffer
   * - Dip recovery
     - pin within 0.5%, from the supply's return
     - 35.7 us
     - ss_cold, 1.1 V
     - 1.1 us
     - at most 40 us
     - extracted buffer

The whole-circuit rows miss at ss_cold only. There the bandgap's own output moves by up to 2 mV after the fall, because the bias generator's currents follow the supply by about 9% over the range, and the bandgap OTA's tail and lift follow them.

A fast move closes the buffer's second switch from Y to VB for 18.5 to 32.2 us after a full-range move in 1 us (copies of the fast supply benches with an 80 us record, extracted buffer, commit 20b3a38). In that window the buffer is a class A follower. At ss_cold its slews fall to 2.29 V/us rising and 2.07 V/us falling, under the 2.5 V/us of the slew rows, with a move 6 to 9 us before the steps (design review, case V3, extracted buffer, commit 0cc0761). Kick settling is unchanged, so you can keep sampling through a supply move, but a large step on the pin within about 30 us of a fast supply move will slew more slowly.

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
     - 4.73 V/us
     - 2.05 V/us
     - 2.3
     - extracted buffer
   * - ss_cold
     - 3.08 V/us
     - 1.48 V/us
     - 2.1
     - extracted buffer
   * - ss_hot
     - 4.12 V/us
     - 2.11 V/us
     - 2.0
     - extracted buffer
   * - ff_hot
     - 7.00 V/us
     - 3.03 V/us
     - 2.3
     - extracted buffer

At every corner the quiescent sink alone would miss the 2.5 V/us limit or barely meet it. The QFG coupling through Cbat lifts the sink's gate during the edge, so the fall is then set by the first stage's tail current into CC and by the loop's bandwidth, and not by the sink.

.. image:: img/buffer_slew.png

.. image:: img/buffer_kick.png

Coupling onto Y
---------------

The QFG stage boosts the sink by the share alpha = Cbat / (Cbat + CY) of each move of X, so every femtofarad from Y to a fixed node costs boost. buffer_loop reads alpha as the ratio of Y to X at 1 MHz and CY from a current into Y. The schematic column is a `signoff sim` run at tt with the estimated wire loads that the schematic carried before the buffer was drawn, and the other columns are the extracted buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - alpha
     - 0.921
     - 0.912
     - 0.923
     - 0.919
     - 0.896
   * - Capacitance on Y
     - 169 fF
     - 200.6 fF
     - 192.6 fF
     - 205.8 fF
     - 211.3 fF

The extraction adds about 30 fF on Y and lowers alpha by about 0.01 at tt. Magic's extraction counts the met4 plate over each MIM capacitor a second time, as met4 to met3 overlap, which adds 88 fF across Cbat and raises alpha a little. With those capacitors taken out of the extracted netlist by hand, alpha at ff_hot was 0.891 against 0.896 (a run outside CI).

Design notes
------------

Headroom at 1.62 V
   Every pfet mirror, load and current source is pfet_01v8_lvt, because pfet_01v8 needs about 1.13 V of source-gate voltage at ss and -40 C. In the bandgap the OTA holds the R1 taps at about 0.65 of VBE, which puts the OTA pair's common source at 1.24 V at -40 C at ss_cold and leaves its tail 0.38 V (bandgap_tc). In a DC sweep outside CI, the bias generator's outputs held their current within 1% up to 1.32 V at ss_cold, while the consumers' diodes sit at 0.4 to 0.8 V.

Rlarge leakage when hot
   Rlarge is a minimum pfet_01v8 diode in cutoff. One-device runs on the kit's models, made when the plan was reviewed, put its conductance near zero bias at about 3e-15 S at ss_cold and 8e-8 S at ff_hot, far too little to hold Y against a supply move. Y is held on VB by a pfet pair on a 0.1 uA tail, which also restores Y after a slow supply move with a time constant near 10 us. The hold switch sits in its own p-well on VB, so its junctions on Y face VB at zero bias. buffer_loop prints Y - VB at the operating point, between -0.09 and 0.15 mV over the four corners.

Cbat bottom plate
   Cbat's top plate is on Y and its bottom plate on X, so the bottom plate's capacitance to substrate loads the first stage's output, where it adds to CX and is counted in the second pole, and not Y, where it would divide the coupling. A planted layout fault that ties the bottom plate to the mirror node instead of X drops the falling slew at ss_hot to 0.39 V/us, which the slew_fall row of the buffer's own sign-off catches.

Supply-move detector at rest
   The detector's comparator rests on a surplus of a few nanoamperes from devices in weak inversion, so threshold mismatch decides whether a die rests with its switch closed. At 1.98 V the margin's spread over its mean is 0.17 at tt and 0.19 at ss_cold over 100 samples each, a margin of 5.2 to 6.0 standard deviations, and det stays under 0.16 mV in every sample.

Trim code
---------

A trim pin at logic 1 (vdd) adds its segment of R2, so a higher code gives a higher output. The table was read at tt from the bandgap's operating point with the bias generator, one run a code, in copies of the CI run's bandgap_tc deck at tt (commit d7d7a4b) with the trim pins tied to each code.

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
     - 0.8695
     - 0100
     - 0.8847
     - 1000
     - 0.9004
     - 1100
     - 0.9156
   * - 0001
     - 0.8730
     - 0101
     - 0.8882
     - 1001
     - 0.9039
     - 1101
     - 0.9191
   * - 0010
     - 0.8769
     - 0110
     - 0.8921
     - 1010
     - 0.9078
     - 1110
     - 0.9230
   * - 0011
     - 0.8804
     - 0111
     - 0.8956
     - 1011
     - 0.9113
     - 1111
     - 0.9265

One step is about 3.5 mV, and the code reaches 30.9 mV below and 26.1 mV above mid code. vbg's mismatch spread is about 10 mV sigma at ss_cold (40 operating-point samples, design review, case V4), so about 0.5% of dice at ss_cold would sit beyond the top code.
