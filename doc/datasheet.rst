klorefbuffer datasheet
======================

klorefbuffer is a 0.9 V buffered reference for SKY130 on 1.8 V devices. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, drives 30 pF plus a 2 pF charge-sharing load on its pin, and draws 234 uW at the typical corner.

Every figure here is tagged with its source. An *extracted buffer* figure comes from a bench that simulates the buffer's extraction from its drawn layout, with the bias generator, bandgap and timer as schematics. A *schematic* figure comes from a bench of the undrawn blocks alone. A *model* figure comes from the buffer's Verilog-A model, fitted at the same corner. Unless a row says otherwise, the figures come from one CI run (`bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25, commit b72f670), whose `signoff run signoff/klorefbuffer.toml` took every bench at the four sign-off corners and ended SIGNOFF OPEN, with only the two supply move rows of signoff/pending failing, and whose `signoff run signoff/qfg_buffer.toml` ended SIGNOFF PASS. The curves were drawn from that run's raw files by scripts/plot_datasheet.py.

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
   * - Model settling error
     - kick, model against the extracted buffer
     - 8.68%
     - ff_hot
     - 3.74%
     - at most 15%
     - model
   * - Trim reach beyond 0.9 V
     - nearer end of the code, 100 mismatch samples
     - 3.35 mV
     - ss_cold
     - 13.0 mV (tt)
     - at least 0 mV
     - schematic

The ss_cold and ss_hot bandgap figures are one sweep, because both corners share process and supply and the sweep covers the whole temperature range.

.. image:: img/bandgap_tc.png

Supply rejection
----------------

psrr drives vdd with a small signal and reads the pin and the bandgap's output vbg. The figures are in dB below the supply ripple.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin, 1 Hz
     - Pin, 1 kHz
     - Pin, 10 kHz
     - vbg, 1 Hz
     - vbg, 1 kHz
     - vbg, 10 kHz
     - Source
   * - tt
     - 53.3
     - 53.3
     - 53.2
     - 55.2
     - 55.2
     - 54.9
     - extracted buffer
   * - ss_cold
     - 52.3
     - 52.2
     - 50.7
     - 54.3
     - 53.9
     - 47.1
     - extracted buffer
   * - ss_hot
     - 45.1
     - 45.1
     - 46.7
     - 46.1
     - 46.1
     - 49.1
     - extracted buffer
   * - ff_hot
     - 61.7
     - 60.2
     - 46.5
     - 73.7
     - 73.7
     - 69.7
     - extracted buffer

.. image:: img/supply_rejection.png

Up to 10 kHz the bandgap sets the rejection, except at ff_hot, where the buffer's loop gain has fallen enough by 10 kHz to set it. The core mirror's gate line is set by a diode from vdd, so it follows the supply above the OTA loop's crossover (design review, case T2). At low frequency the rejection is set by the output conductance of the core branch that feeds R2, which is lowest at ss_hot. In .ac runs of the bandgap alone on its schematic (bias generator and bandgap, hold low, on the netlists of commit b7f35e5 at tt and b1ea1b9 at the other corners, which share R2 at mid code, scratch decks not kept), the diode-side node that the OTA regulates rejected the supply by 82 dB at tt and 84 dB at ss_hot at 1 Hz, while the core node that feeds R2 rejected it by 55 dB and 46 dB. Feeding the bias generator from a quiet supply raised the rejection at vbg by only 1 to 3 dB at tt and the slow corners, so the bias generator's share is small. A cascode on the core branch would raise the low-frequency figure, but it was not tried, because the core branch has under 0.75 V of headroom at 1.62 V. The stretch row of 45 dB at 10 kHz at the pin is met at every corner.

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
   * - Slow ramp
     - 0 to the corner's supply in 1 ms, pin within 0.5%, from the ramp's end
     - 0 us
     - every corner
     - 0 us
     - at most 40 us
     - extracted buffer

The whole-circuit rows miss at ss_cold only. There the bandgap's own output departs by up to 2 mV from its settled value after the fall. The departure depends on the level of the OTA's bias, which is about 3.8 uA of ib_ota at ss_cold against 5 uA at tt, more than on the bias generator's supply dependence, and no change tried so far has brought both rows under 1 mV at every corner.

A fast move closes the buffer's second switch from Y to VB for 18.5 to 32.2 us after a full-range move in 1 us (copies of the fast supply benches with an 80 us record, extracted buffer, commit 20b3a38). In that window the buffer is a class A follower. A power-up ramp fires the detector too, so after start-up the buffer stays class A until the detector releases Y, and at the slow corners that is later than the start-up time. At ss_cold its slews fall to 2.29 V/us rising and 2.07 V/us falling, under the 2.5 V/us of the slew rows, with a move 6 to 9 us before the steps (design review, case V3, extracted buffer, commit 0cc0761). Kicks settle more slowly in that window, but the buffer's fast move rows above kick through it and hold, so you can keep sampling through a supply move. A large step on the pin within about 30 us of a fast supply move will slew more slowly.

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

The upper plot shows the whole excursion of the pin after the first dump of buffer_kick. The 2 pF capacitor pulls the pin 41.3 mV (ss_cold) to 52.5 mV (ff_hot) below its quiet value, the loop then overshoots by 11.8 to 16.1 mV, and the pin is back within 1 mV 94 to 151 ns after the dump starts. The lower plot is the same record around the 1 mV band.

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

Layout
------

.. image:: img/qfg_buffer_layout.png

Only the buffer is drawn, by layout/qfg_buffer.py with klayout.db, on 5857.8 um2. The input pair is a common centroid with dummies at the ends of each row, the mirror load and the sink and VB units are interdigitated, the hold switch sits in its deep n-well with its p-well on VB, and Cbat and CC are MIM capacitors over the devices. In the CI run, `signoff run signoff/qfg_buffer.toml` found no DRC violation in Magic, matched 87 devices and 7 ports in netgen's LVS, extracted the capacitances that every buffer bench above simulates, and held the falling slew of the extracted buffer to 3.08 V/us at ss_cold. Antenna and density rules were not run.

Buffer model
------------

model/qfg_buffer.va is a Verilog-A model of the buffer with an input offset, a first stage whose current limits differ for a rising and a falling pin, a dominant pole from the Miller capacitor with its nulling resistor, and a class AB output stage whose gm sets the second pole with the load. At each corner the model bench runs buffer_slew, buffer_loop and buffer_offset on the extracted buffer, fits the model with scipy.optimize.least_squares, and runs buffer_kick on the model and on the transistors. The model's offset is the nominal offset at the corner, because the bench runs no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Settling after the kick, transistors
     - 118.3 ns
     - 147.6 ns
     - 150.7 ns
     - 94.3 ns
     - extracted buffer
   * - Settling after the kick, model
     - 123.8 ns
     - 156.1 ns
     - 156.4 ns
     - 102.5 ns
     - model
   * - Error, at most 15%
     - 4.7%
     - 5.8%
     - 3.7%
     - 8.7%
     - model
   * - gm
     - 96.4 uS
     - 75.8 uS
     - 74.3 uS
     - 120.2 uS
     - model
   * - Rising and falling current limits
     - 11.4 and 9.3 uA
     - 7.2 and 6.1 uA
     - 10.7 and 8.5 uA
     - 19.9 and 13.8 uA
     - model
   * - Output stage gm, source and sink
     - 479 and 1188 uS
     - 458 and 1068 uS
     - 405 and 1029 uS
     - 461 and 1215 uS
     - model
   * - Rising and falling slew, model
     - 4.14 and 4.32 V/us
     - 3.01 and 2.87 V/us
     - 3.75 and 3.71 V/us
     - 5.71 and 6.57 V/us
     - model

.. image:: img/model_kick.png

The model has no node Y, draws no supply current and ignores hold, so it cannot show the class A behaviour while hold or the supply-move detector ties Y to VB. Its falling slew is 6 to 9% under the transistors', because the fit matches the pin's waveform and not the 20% to 80% figure.

The planted fault circuit_model gives the bias generator's ib_amp output four mirror units instead of six, which lowers the buffer's tail current by a third. At ss_cold the rising slew falls from 2.94 to 2.08 V/us (the CI run's faults check, row slew_rise), and in `signoff sim` runs of the model bench at ss_cold on commit f13b668, clean and patched, the fitted rising current limit fell from 7.24 to 4.90 uA and gm from 75.8 to 54.0 uS.

A train of 1,000 kicks (1 ms) on the fitted model at each of the four corners (`make model-kicks`, commit f13b668, 2 min 25 s in all) gave no failure. Every kick settled within 1 mV in 102.5 ns (ff_hot) to 156.4 ns (ss_hot), as in the five-kick bench, and the pin error 600 ns after each dump stayed under 0.02 uV. The pin's value before each kick moved by at most 2.5 uV over the train. The model holds no slow state, so the record shows only that the loop keeps no memory from kick to kick. A run of 100 kicks on the transistors at tt, ss_hot and ss_cold, made on the circuit as first built when it was reviewed, moved Y by 1.4 to 1.5 mV and left the settling time unchanged.

Design notes
------------

Headroom at 1.62 V
   Every pfet mirror, load and current source is pfet_01v8_lvt, because pfet_01v8 needs about 1.13 V of source-gate voltage at ss and -40 C. In the bandgap the OTA holds the R1 taps at about 0.65 of VBE, which puts the OTA pair's common source at 1.24 V at -40 C at ss_cold and leaves its tail 0.38 V (bandgap_tc, schematic). In the buffer, the input pair's tail keeps 209 mV at the 80% point of the step at ss_cold, and 248 to 285 mV at the other corners (buffer_slew's tail_vds_mv, extracted buffer), against the 120 mV that the pair needs to stay switched. In a DC sweep outside CI, the bias generator's outputs held their current within 1% up to 1.32 V at ss_cold, while the consumers' diodes sit at 0.4 to 0.8 V.

Rlarge leakage when hot
   Rlarge is a minimum pfet_01v8 diode in cutoff. One-device runs on the kit's models, made when the plan was reviewed, put its conductance near zero bias at about 3e-15 S at ss_cold and 8e-8 S at ff_hot, far too little to hold Y against a supply move. Y is held on VB by a pfet pair on a 0.1 uA tail, which also restores Y after a slow supply move with a time constant near 10 us. The hold switch sits in its own p-well on VB, so its junctions on Y face VB at zero bias. buffer_loop prints Y - VB at the operating point, between -0.09 and 0.15 mV over the four corners, and lowering gmin from 1e-12 to 1e-15 S moves Y by at most 0.41 uV, at ff_hot (extracted buffer). Rlarge and gmin therefore set no part of Y's operating point.

Cbat bottom plate
   Cbat's top plate is on Y and its bottom plate on X, so the bottom plate's capacitance to substrate loads the first stage's output, where it adds to CX and is counted in the second pole, and not Y, where it would divide the coupling. A planted layout fault that ties the bottom plate to the mirror node instead of X drops the falling slew at ss_hot to 0.39 V/us, which the slew_fall row of the buffer's own sign-off catches. In the extracted buffer Y carries 192.6 to 211.3 fF to fixed nodes against Cbat's 1.86 to 2.35 pF, so alpha is 0.896 (ff_hot) to 0.923 (ss_cold), as the section Coupling onto Y shows.

Supply-move detector at rest
   The detector's comparator rests on a surplus of a few nanoamperes from devices in weak inversion, so threshold mismatch decides whether a die rests with its switch closed. At 1.98 V the margin's spread over its mean is 0.17 at tt and 0.19 at ss_cold over 100 samples each, a margin of 5.2 to 6.0 standard deviations, and det stays under 0.16 mV in every sample.

Trim code
---------

A trim pin at logic 1 (vdd) adds its segment of R2, so a higher code gives a higher output. The table is vbg at tt from the operating point of the bias generator and bandgap schematics, one run a code, written by `python3 scripts/trim_table.py` into tests/cases/trim_table.txt on the circuits of commit b01b138, schematic.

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
     - 0.8619
     - 0100
     - 0.8809
     - 1000
     - 0.9004
     - 1100
     - 0.9195
   * - 0001
     - 0.8663
     - 0101
     - 0.8854
     - 1001
     - 0.9049
     - 1101
     - 0.9239
   * - 0010
     - 0.8712
     - 0110
     - 0.8902
     - 1010
     - 0.9097
     - 1110
     - 0.9288
   * - 0011
     - 0.8756
     - 0111
     - 0.8947
     - 1011
     - 0.9142
     - 1111
     - 0.9332

The steps lie between 4.4 and 5.7 mV, 4.75 mV on average, and the largest is where trim3 changes, because the closed switches' resistance then changes by two switches. The code reaches 32.8 mV above and 38.6 mV below mid code.

Untrimmed spread
~~~~~~~~~~~~~~~~

bandgap_spread reads vbg at mid code and at both ends of the code from the operating point, and prints the margin by which the nearer end lies beyond 0.9 V. In `signoff sim` runs of it with 100 mismatch samples on commit b26872f, vbg at mid code spread as the table shows, and every sample could be trimmed to 0.9 V. The row trim_reach holds that margin above zero at tt and ss_cold in sign-off, and the CI run gave the same smallest margins.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbg at mid code, lowest to highest
     - Sigma
     - Smallest margin of the nearer end beyond 0.9 V
     - Source
   * - tt
     - 0.8809 to 0.9262 V
     - 7.96 mV
     - 13.0 mV
     - schematic
   * - ss_cold
     - 0.8715 to 0.9277 V
     - 9.27 mV
     - 3.3 mV
     - schematic

At ss_cold vbg's mean sits 3 mV low, and code 1111 lies 29.7 mV above 0.9 V for a die at the mean. That is 3.1 sigma of the top code's own spread (9.6 mV), so about one die in 1,000 at ss_cold would stay below 0.9 V at code 1111.

Trim search
-----------

The trim search in logic/trim_search.sv sets the four trim pins by successive approximation. It runs on the chip's 1 MHz clock and reads a comparator that compares vbg with its target. Neither the comparator nor the target is part of klorefbuffer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clock
     - input
     - 1 MHz clock
   * - reset_n
     - input
     - reset, active low, asserted at any time and released in step with the clock
   * - start
     - input
     - a rising edge starts a search, and is ignored while one runs
   * - above
     - input
     - comparator decision, 1 when vbg is above its target, asynchronous
   * - trim[3:0]
     - output
     - trim code for trim3 to trim0
   * - done
     - output
     - high from the end of a search until the next start or reset

Reset sets the code to mid code 1000 and done low. A search starts from 1000 and decides one bit a trial, most significant first. Each trial sets its bit, waits 128 clock cycles, and clears the bit again if vbg is above the target. The decision passes two flip-flops, because the comparator is not clocked, so it is sampled 126 us after the code moved. After the fourth trial done rises, and the code is held until the next start or reset. The result is the highest code whose vbg lies below the target. That is within one step of the code nearest the target as long as the comparator's offset is under half the smallest step (2.2 mV). A target beyond either end of the range gives 0000 or 1111.

Start the search after the timer has released hold, because its wait is sized for vbg behind the output filter. The 40 us start-up of the specification holds at a static code, and a search is a power-up mode of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Clock
     - 1 MHz
   * - Wait a trial
     - 128 cycles, 128 us
   * - Decision sampled after each code change
     - 126 us
   * - Start to done
     - 512 us
   * - Start to a trimmed pin, tt
     - 578 us
   * - Start to a trimmed pin, ss_hot
     - 599 us

The time to a trimmed pin adds five time constants of the output filter to the 512 us search, so that the last code change has settled. The time constants below are the 1 - 1/e points of vbg after the code steps from 0000 to 1111, with hold low, from `python3 scripts/trim_table.py` (the output now committed was made on the circuits of commit b01b138). R2 lies in series with the filter's 790 kOhm, so the time constant is longer than the filter's own 11 us. The wait of 126 us is 7.3 time constants at ss_hot, the slowest corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time constant
     - vbg within 0.1 step after the full-range step
   * - tt
     - 13.2 us
     - 66.2 us
   * - ss_cold
     - 15.9 us
     - 79.4 us
   * - ss_hot
     - 17.4 us
     - 86.5 us
   * - ff_hot
     - 11.0 us
     - 54.7 us

Trim search verification
~~~~~~~~~~~~~~~~~~~~~~~~

The testbench (logic/trim_search_tb.sv) models vbg as the table of tests/cases/trim_table.txt, approached to first order with the slowest time constant in that file. Its comparator is sampled every 100 ns with a fixed offset from a list of seven between -1.5 and 1.5 mV. It runs 68 searches with targets from 8 mV below code 0000 to 8 mV above code 1111 in 1.3 mV steps. A search fails when its code is more than one step from the code nearest the target, when it takes other than four decisions, or when the code or done moves before the next start, also while start stays high. It also fails when a decision was sampled less than five time constants after the code moved, or with vbg more than 0.1 of the smallest step (4.4 mV) from its final value. Some searches hold start high throughout and some see a second start pulse mid-search. The reset test (logic/trim_search_reset_tb.sv) asserts reset with no clock, clocks it in reset, idles with the comparator unknown, runs a search, and resets inside a second search off the clock edge. It counts every output bit that is x or z at 1110 checks.

The logic bench runs both in Icarus (`make logic`, or bench logic in sign-off). The planted fault short_trial_wait sizes the wait from the 11 us first estimated, 56 cycles, and gave 427 failures in the CI run's faults check, because its decisions are sampled 54 us after each code change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Failures over 68 searches
     - 0
   * - Unknown output bits after reset
     - 0
   * - Longest search, start to done
     - 512.0 us
   * - Shortest wait before a decision
     - 126.0 us, 7.26 time constants

These are from the logic bench of the CI run, and are model figures, because the RTL runs against a model of the bandgap. The fault's figure is from the same bench script on a patched copy of the files of commit bc265f4, with the table of one-unit segments, and the CI run's faults check found the fault caught.

Trim search layout
~~~~~~~~~~~~~~~~~~

scripts/flow.sh (`make flow`, or bench flow in sign-off) takes logic/trim_search.sv through the stock OpenROAD flow on sky130hd, with the settings of flow/config.mk and the constraints of flow/constraint.sdc. The flow repairs the design at ss_100C_1v60 and ff_n40C_1v95 with a hold margin of 0.2 ns, because the kit has no 125 C Liberty. OpenSTA then times the routed design with the flow's extracted parasitics at each of these corners alone, with a 5% derate on every delay. The clock is constrained at its 1 MHz, so the setup slack is large and hold is the figure that binds.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_100C_1v60
     - ff_n40C_1v95
   * - Setup slack
     - 796.14 ns
     - 798.57 ns
   * - Hold slack
     - 1.134 ns
     - 0.196 ns

The routed design has 19 flip-flops, 52 gates and 37 buffers added by timing repair, beside 30 tap cells and a clock tree of 4 buffers, on a 3044 um2 die. The detailed router and the antenna checker find no violation. The slacks are those of the CI run's flow bench, extracted figures of the routed layout. The cell counts are from `signoff sim signoff/klorefbuffer.toml flow --corner tt` at commit bc265f4 in a fresh clone with HOME empty, which took 84 s and gave the same slacks. The flow's own LVS step is not run, and the GDS is not checked beyond the router's own rules.
