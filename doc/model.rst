Buffer model
============

model/qfg_buffer.va is a behavioural model of qfg_buffer in Verilog-A, compiled by OpenVAF into build/model/qfg_buffer.osdi (``make model``, part of ``make all``). It has the buffer's ports, so you can swap it into a deck in place of the subcircuit. Its parameters are fitted at each corner from the transistor benches of the extracted buffer, and the model bench checks the fitted model against the transistors on the kick that the settling row is about.

Structure
---------

The model is a two-stage Miller amplifier in unity-gain feedback. The first stage takes vin plus an offset minus vout and drives an internal node x with a transconductance gm. Its current is limited by a tanh on each side, to rise_current while vout rises and to fall_current while it falls, so that the two limits set the two slew rates. x carries first_capacitance to vss and the Miller capacitor with its nulling resistor to vout, which set the dominant pole and the zero.

The output stage drives the pin with a square-law source and an exponential sink, which both carry the measured quiescent current at rest. Their transconductances add up to the output gm that, with the load, sets the second pole. Either device can give up no more than its quiescent current, so the pin's recovery from a 50 mV kick is slower than the small-signal response, while a large step turns the other device on without limit. The transistors behave the same way, because the sink's gate follows X through Cbat and the sink runs near weak inversion.

x rests at vss, where both output devices carry the quiescent current, so the model has no finite DC gain and its pin rests at exactly vin plus the offset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Set by
   * - offset
     - V
     - input offset, added to vin
     - buffer_offset at the corner, without mismatch
   * - gm
     - S
     - first-stage transconductance
     - loop fit
   * - rise_current, fall_current
     - A
     - first-stage current limits while vout rises and falls
     - step fit
   * - first_capacitance
     - F
     - x to vss
     - loop fit
   * - miller_capacitance
     - F
     - x to vout, 2 pF
     - fixed, because it only scales the other small-signal parameters
   * - zero_resistance
     - Ohm
     - in series with the Miller capacitor
     - loop fit
   * - quiescent_current
     - A
     - current of each output device at rest
     - buffer_slew's sink limit times its load
   * - source_gm, sink_gm
     - S
     - output devices' transconductance at rest
     - their sum from the loop fit, their split from the step fit
   * - bias_resistance, hold_resistance
     - Ohm
     - loads on ib_amp, ib_vb and hold
     - fixed at 100 kOhm and 1 GOhm

The model draws no supply current, takes no bias from ib_amp or ib_vb, and ignores hold. It has no node Y, so it shows neither the class A behaviour while hold or the supply-move detector closes Y onto VB, nor the slow drift of Y over long kick trains. It makes no noise.

Fit
---

The model bench (``signoff sim signoff/klorefbuffer.toml model --corner C``) runs scripts/model_bench.py, which builds each deck from the project's own bench deck and signoff's header and netlist, so every transistor figure comes from the extracted buffer with the bias generator's schematic. Every simulation is one ngspice process on one thread, run in sequence in the run folder. The steps are:

1. buffer_slew, buffer_loop and buffer_offset on the transistors. buffer_loop also writes its loop gain and its closed-loop output impedance (the current injection of Tian's method) at 10 pF and 32 pF.
2. gm, first_capacitance, zero_resistance and the output gm fitted with scipy.optimize.least_squares to the log of both curves at both loads from 100 kHz to 100 MHz. Each trial simulates the model's own loop deck (model/loop.spice).
3. rise_current, fall_current and the sink's share of the output gm fitted the same way to the pin of buffer_slew over 1 us after each step, with the model in model/slew.spice.
4. The fitted model in model/kick.spice, which has buffer_kick's 30 pF, kick load and five kicks, and buffer_kick itself on the transistors. measure/settle.py's measurement gives both settling times.

The bench prints settle_error_pct, which is abs(model - transistors) / transistors in percent and is held to 15% by the model_settling row, and the fitted parameters as figures. A failed simulation, a missing figure or raw file, or a fit that does not converge ends the bench with a non-zero exit. The fitted model is left in the run folder as model_parameters.spice, a subcircuit named qfg_buffer with its .model card, which a deck can include in place of the buffer's netlist. The run folder's start-up file loads the compiled model.

Results
-------

These figures come from ``make model-kicks``, which runs ``signoff sim signoff/klorefbuffer.toml model --corner C`` at each corner in turn, on commit f13b668.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Settling, transistors
     - 118.3 ns
     - 147.6 ns
     - 150.7 ns
     - 94.3 ns
   * - Settling, model
     - 123.8 ns
     - 156.1 ns
     - 156.4 ns
     - 102.5 ns
   * - settle_error_pct (at most 15)
     - 4.7
     - 5.8
     - 3.7
     - 8.7
   * - offset
     - -0.040 mV
     - -0.167 mV
     - -0.330 mV
     - -0.100 mV
   * - gm
     - 96.4 uS
     - 75.8 uS
     - 74.3 uS
     - 120.2 uS
   * - rise_current
     - 11.44 uA
     - 7.24 uA
     - 10.73 uA
     - 19.86 uA
   * - fall_current
     - 9.29 uA
     - 6.09 uA
     - 8.53 uA
     - 13.84 uA
   * - first_capacitance
     - 669 fF
     - 564 fF
     - 604 fF
     - 686 fF
   * - zero_resistance
     - 11.0 kOhm
     - 13.4 kOhm
     - 14.1 kOhm
     - 10.1 kOhm
   * - source_gm
     - 479 uS
     - 458 uS
     - 405 uS
     - 461 uS
   * - sink_gm
     - 1188 uS
     - 1068 uS
     - 1029 uS
     - 1215 uS
   * - quiescent_current
     - 65.7 uA
     - 47.4 uA
     - 67.4 uA
     - 96.9 uA
   * - Loop fit, rms log error
     - 19.9%
     - 18.8%
     - 17.1%
     - 26.3%
   * - Step fit, rms error
     - 1.43 mV
     - 1.41 mV
     - 1.47 mV
     - 1.55 mV
   * - Rising slew, model and transistors
     - 4.14, 4.06 V/us
     - 3.01, 2.94 V/us
     - 3.75, 3.70 V/us
     - 5.71, 5.68 V/us
   * - Falling slew, model and transistors
     - 4.32, 4.73 V/us
     - 2.87, 3.08 V/us
     - 3.71, 4.12 V/us
     - 6.57, 7.00 V/us

The bench takes 61 to 72 ngspice runs and 15 to 17 s of CPU time a corner (``/usr/bin/time`` around the same ``signoff sim`` runs), well within the 2 minute budget. The offsets are systematic only, because the bench runs no mismatch samples.

Long kick train
---------------

``make model-kicks`` runs the fitted model through 1000 kicks at each corner (model/kick_train.spice, 1 ms of simulated time, about 20 s a corner), which would take the transistors far longer than a CI run allows. scripts/model_kicks.py measures every kick as buffer_kick does and counts the kicks that settle later than 600 ns or leave more than 1 mV 600 ns after the dump. On commit f13b668 no kick failed at any corner. The worst settling was that of the short bench (123.8, 156.1, 156.4 and 102.5 ns at tt, ss_cold, ss_hot and ff_hot), the pin error 600 ns after each dump stayed under 0.02 uV, and the pin's value before each kick moved by at most 2.5 uV over the train. The model holds no slow state, so this record shows only that the loop itself keeps no memory from kick to kick. The drift of Y over a long train, which the restoring pair limits in the circuit, is outside the model.

Planted fault
-------------

The fault circuit_model (tests/faults/amp_mirror_four_units.patch) leaves the bias generator's ib_amp output with four mirror units instead of six. ib_amp and the buffer's tail fall to two thirds. Both pairs of figures below are from ``signoff sim`` at ss_cold on commit f13b668, the faulted ones on a copy of the tree with the patch applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - Faulted
   * - buffer_slew.slew_rise_v_us (row slew_rise, at least 2.5 V/us)
     - 2.94 V/us
     - 2.08 V/us, missed
   * - model.model_rise_ua
     - 7.24 uA
     - 4.90 uA
   * - model.model_gm_us
     - 75.8 uS
     - 54.0 uS
   * - model.settle_error_pct
     - 5.8
     - 4.7

The signoff fault check reruns slew_rise, whose bench is one of the shortest, at every corner.
