# klorefbuffer

klorefbuffer is a 0.9 V buffered voltage reference for a power-management chip, built in SKY130 from 1.8 V devices. It runs from a single 1.62 to 1.98 V supply over -40 to 125 C. A beta-multiplier bias generator feeds a Banba current-mode bandgap, and a quasi-floating-gate (QFG) class AB unity-gain buffer copies the bandgap's output to the reference pin. The pin drives 30 pF and a 2 pF sampling load that is discharged and dumped onto it once a microsecond. The pin is back within 1 mV of its quiet value 600 ns after each dump, on about 234 uW at the typical corner.

The buffer's output stage is what sets the design apart. A class A Miller buffer can sink no more than its quiescent current, which is 64 uA here and gives only 2 V/us into 32 pF. In the QFG stage the gate of the nfet sink (node Y) is coupled to the first stage's output through the MIM capacitor Cbat, so the sink is boosted on large signals, while a minimum pfet_01v8 diode in cutoff (Rlarge) and a mirror from the bias generator set its quiescent current. The technique is from *Design of Two-Stage Class AB CMOS Buffers: A Systematic Approach* (López-Martín et al., ETRI Journal, 2011), section II.2.

```
            ib_ota                      ib_amp, ib_vb
   +----------+----------------------------+----------+
   |          v                            v          |
 bias_gen   bandgap --vbg 0.9 V--> qfg_buffer --vref--+--> pin: 30 pF + kick load
   |        (OTA, RC filter)  ^            ^ hold
   +--ib_tmr--> startup_timer-+---hold-----+
                 ^ ready        trim[3:0] --> bandgap
                 +------------ bandgap
```

## Results

The figures come from one CI run (`bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25, commit b72f670), whose `signoff run signoff/klorefbuffer.toml` ended in SIGNOFF OPEN, with only the two whole-circuit supply move rows of signoff/pending failing, and whose `signoff run signoff/qfg_buffer.toml` ended in SIGNOFF PASS. Each is the worst over the four corners (tt, ss_cold, ss_hot and ff_hot, listed in doc/datasheet.rst) unless the row names fewer. Every bench that holds the buffer simulates its extraction from the drawn layout (Source "extracted buffer"), and the bias generator, bandgap and timer are always schematics. signoff's own table calls such a run "met on the schematic", because not every block is drawn.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Rising slew, 0.3 V step into 32 pF | at least 2.5 V/us | 2.94 V/us | ss_cold | extracted buffer |
| Falling slew, 0.3 V step into 32 pF | at least 2.5 V/us | 3.08 V/us | ss_cold | extracted buffer |
| Settling after the 2 pF kick, to 1 mV | at most 600 ns | 151 ns | ss_hot | extracted buffer |
| Phase margin, 10 pF | at least 55 deg | 85.3 deg | ff_hot | extracted buffer |
| Phase margin, 32 pF | at least 55 deg | 66.6 deg | ff_hot | extracted buffer |
| Temperature coefficient, mid code, untrimmed | at most 60 ppm/C | 30.3 ppm/C | ff_hot | schematic |
| Offset, 3 sigma of 30 samples | at most 12 mV | 5.90 mV | tt | extracted buffer |
| Start-up, 10 us ramp, pin within 0.5% | at most 40 us | 30.9 us | ss_cold | extracted buffer |
| Quiescent power | at most 300 uW | 234.1 uW | tt | extracted buffer |
| Whole circuit, pin error 600 ns after each kick, tt alone | at most 1 mV | 0.012 mV | tt | extracted buffer |
| Whole circuit, pin error 600 ns after each kick | at most 1 mV | 0.044 mV | ss_hot | extracted buffer |
| Bandgap OTA loop phase margin | at least 55 deg | 58.8 deg | ff_hot | schematic |
| Bias generator start-up, within 1% | at most 40 us | 10.0 us | ff_hot | schematic |
| Bandgap start-up, within 0.5% | at most 40 us | 30.8 us | ss_cold | schematic |
| Model against the extracted buffer, kick settling error | at most 15% | 8.7% | ff_hot | model |
| Trim-search testbench failures, 68 searches | at most 0 | 0 | tt | model (RTL against a bandgap model) |
| Trim search, unknown output bits after reset | at most 0 | 0 | tt | model (RTL) |
| Trim search, routing and antenna violations | at most 0 | 0 | tt | extracted (routed sky130hd) |
| Trim search, setup slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate | at least 0 ns | 796.1 ns | ss_100C_1v60 | extracted (routed sky130hd) |
| Trim search, hold slack, same corners | at least 0 ns | 0.196 ns | ff_n40C_1v95 | extracted (routed sky130hd) |
| Supply rejection at 10 kHz (stretch) | at least 45 dB | 46.5 dB | ff_hot | extracted buffer |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uVrms | 228 uVrms, missed | ff_hot | extracted buffer |

The project adds rows of its own for cases found when the plan and the built circuit were reviewed (doc/design_review.rst). The supply moves run between 1.62 and 1.98 V at every corner, whatever the corner's own supply.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Bandgap start-up over 10 mismatch samples | at most 40 us | 33.2 us | ss_cold | schematic |
| Second power-up after 1 ms off | at most 40 us | 28.3 us | ss_cold | extracted buffer |
| Pin within 0.5% after a 1 ms supply ramp ends | at most 40 us | 0 us, inside the band as the ramp ends | every corner | extracted buffer |
| Pin overshoot after the 10 us power-up ramp | at most 18 mV | 0.15 mV | tt | extracted buffer |
| Pin overshoot after a 5 us dip to 1.1 to 1.5 V | at most 18 mV | 15.7 mV | tt, 1.3 V | extracted buffer |
| Recovery after that dip, pin within 0.5% | at most 40 us | 35.7 us | ss_cold, 1.1 V | extracted buffer |
| Pin error after a slow step from 1.98 to 1.62 V, tt | at most 1 mV | 0.021 mV | tt | extracted buffer |
| Supply power after that step | at least 165 uW | 206.3 uW | tt | extracted buffer |
| Pin error after a slow step from 1.62 to 1.98 V, tt | at most 1 mV | 0.019 mV | tt | extracted buffer |
| Supply power after that step | at most 300 uW | 263.2 uW | tt | extracted buffer |
| Pin error after a 1 to 40 us fall from 1.98 to 1.62 V, buffer and bias generator | at most 1 mV | 0.37 mV | ff_hot, 1 us | extracted buffer |
| Pin error after a 1 to 40 us rise from 1.62 to 1.98 V, buffer and bias generator | at most 1 mV | 0.47 mV | ss_hot, 40 us | extracted buffer |
| Pin error after a 1 us fall 10 us after hold release, buffer and bias generator | at most 1 mV | 0.21 mV | ss_hot | extracted buffer |
| Pin error after two opposite 1 us moves 2 us apart, buffer and bias generator | at most 1 mV | 0.43 mV | ss_hot | extracted buffer |
| Bandgap ready held through a 1 us fall and a 1 us rise | held | held | every corner | extracted buffer |
| Pin error after a 1 us fall, whole circuit | at most 1 mV | 1.50 mV, missed | ss_cold | extracted buffer |
| Pin error after a 1 us rise, whole circuit | at most 1 mV | 1.04 mV, missed | ss_cold | extracted buffer |
| Detector's rest margin, spread over mean, 100 samples at 1.98 V | at most 0.25 | 0.19 | ss_cold | extracted buffer |
| Detector's output at rest, every one of 100 samples at 1.98 V | at most 100 mV | 0.15 mV | tt | extracted buffer |
| Nearer end of the trim code beyond 0.9 V, every one of 100 samples | at least 0 mV | 3.35 mV | ss_cold | schematic |

The two whole-circuit supply move rows miss at ss_cold only, where the bandgap's own output departs by up to 2 mV from its settled value after the move. Both are listed in signoff/pending with the four attempts made on them, which the design failures record under Bandgap.

The noise stretch row is missed, as the table shows. Most of it is channel noise of the bandgap OTA's nfet mirror load, which the loop carries to vbg below the output filter's corner near 14 kHz, and signoff/pending gives the breakdown.

Five faults are planted as patches that signoff applies to a copy (two in circuits, one in the logic and two in the layout), and the CI run caught each: circuit_model (the bias generator's ib_amp mirror with four units instead of six, caught by the rising slew and moving the model's fitted current limit), replica_four_units (caught by the start-up overshoot), short_trial_wait (the trim search waiting 56 cycles a trial, caught by its testbench), and in the buffer's own sign-off cbat_on_vb (caught by LVS) and cbat_plate_on_mirror (caught by the falling slew).

## Buffer model

model/qfg_buffer.va is a Verilog-A model of the buffer (offset, first-stage current limits for each slew direction, Miller pole with its zero, class AB output stage), compiled by OpenVAF (`make model`). The model bench fits it at each corner with scipy.optimize from buffer_slew, buffer_loop and buffer_offset on the extracted buffer, and compares its kick settling with the transistors'. `make model-kicks` runs a train of 1,000 kicks on the fitted model at each corner, a record too long for CI. The datasheet and the Buffer model document give its figures.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | single supply |
| vss | ground | 0 V | substrate and ground |
| trim3 to trim0 | input | CMOS, static | bandgap trim code, mid code 1000 gives 0.9 V |
| vref | output | 0.9 V | buffered reference pin |

A trim pin at logic 1 (vdd) adds its segment of R2, so a higher code gives a higher output, 4.4 to 5.7 mV a step. The datasheet (doc/datasheet.rst) has the table of all 16 codes.

## Trim search

logic/trim_search.sv is a successive-approximation state machine that sets trim3 to trim0 from a comparator's decision on the chip's 1 MHz clock. Each of its four trials waits 128 us, over seven time constants of vbg behind the output filter at the slowest corner, so done rises 512 us after start. It is not part of the analog netlist. The datasheet describes its ports and timing, its Icarus testbench and reset test, and its routed sky130hd layout from the stock OpenROAD flow, whose figures are in the results table above.

## Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device. circuits/klorefbuffer.spice wires them together.

| Block | Contents | Supply current at tt |
|---|---|---|
| bias_gen | weak-inversion beta multiplier on res_high_po, latch start-up with no static current, cascoded pfet_01v8_lvt output mirrors (ib_ota 5 uA, ib_amp 6 uA, ib_vb 4 uA, ib_tmr 0.5 uA) | 25.5 uA |
| bandgap_ota | pfet_01v8_lvt input pair on a 1 uA tail with an nfet_01v8 mirror load, an nfet sink that drives the core's gate line through a diode from vdd, 9.8 pF from x to vss, a lift for the line's own capacitance, and a replica of the load that presets x until the core starts | counted in the bandgap's figure |
| bandgap | Banba core with pnp_05v5 at 1:8 and 6/12 mirror units, split R1 with the OTA on the taps, start-up with a ready output, four trim switches, 790 kOhm and 14 pF output filter that hold bypasses | 24.2 uA with its OTA, beside ib_ota |
| qfg_buffer | nfet_01v8_lvt pair with pfet_01v8_lvt mirror load, pfet_01v8_lvt source over 16 nfet sink units, Cbat, Rlarge, a 0.1 uA restoring pair on Y, hold switch, supply-move detector with its own switch on Y, tail lift from vdd, 2 pF Miller capacitor with nulling resistor | 79.8 uA |
| startup_timer | 0.1 uA into a 1.7 pF MIM capacitor, cleared while the bandgap is not ready, inverter chain | 0.5 uA |

The supply currents are averages from 100 to 120 us of a copy of the CI run's startup deck at tt (commit d7d7a4b), with each block on its own 0 V source. They add up to 130.0 uA, the 234.1 uW of the results table.

At power-up the timer holds Y on VB and bypasses the bandgap's filter, so the buffer starts as a class A follower of the unfiltered output. The bandgap's ready output keeps the timer cleared until its core has passed 0.65 V, so that every power-up, including one after a short supply dip, gets its whole hold time. The timer then releases hold about 13 us later at tt. The OTA's gate line sits on a diode from vdd, so the core follows a supply move within a few millivolts and ready stays high through every dip down to 1.1 V.

Once hold is released, Cbat holds the voltage between X and Y, so a supply move would take gate drive from both output devices. A pfet pair on a 0.1 uA tail compares Y with VB and drives Y back with a time constant near 10 us. Its current is too small to move Y noticeably during a slew or a kick, so the class AB boost is kept. A faster move is caught by the supply-move detector, which closes a second switch from Y to VB while vdd moves faster than about 0.005 to 0.008 V/us. It senses vdd alone, on a 2 pF node held from vdd by a pfet diode and from below by a common-gate pfet, and a comparator adds both sense currents against three rest currents, so kicks and slews never fire it. After a full-range move in 1 us it holds Y for 18.5 to 32.2 us (80 us copies of the two fast supply step benches, extracted buffer, commit 20b3a38). In that window the buffer is the class A follower it is at start-up, and its slews at ss_cold fall to 2.29 V/us rising and 2.07 V/us falling, under the 2.5 V/us of the slew rows, and its kicks settle more slowly (design review, case V3, extracted buffer, commit 0cc0761). Three pfet gates from vdd onto the tail's bias diode raise the tail by about 2.4 uA while the supply rises, which keeps the input error small while the first stage charges Cbat and CC on the supply's return from a dip.

## Layout

The buffer is the only drawn block. layout/qfg_buffer.py has Magic's device generators write each unit device into build/gds/units, then places the units with klayout.db and joins them with straight met1 columns and met2 tracks into build/gds/qfg_buffer.gds. `make layout` builds it, and `make all` includes that step. `make layout-plot` redraws doc/img/qfg_buffer_layout.png from the GDS.

![Buffer layout](doc/img/qfg_buffer_layout.png)

The block is 55.9 um wide and 104.9 um tall. CC and Cbat fill the lower 46.6 um, CC below Cbat, and each is two 22.28 um MIM units side by side with joined plates. Under CC lie the tail mirror and the first row of the input pair. Under Cbat lie the second input row, the mirror load and Mp. Both capacitors face the devices with their bottom plates, so the wiring under them loads X and vout rather than Y and comp. The sink row sits just above Cbat, with the Y track along its gates and the Cbat top-plate contact on that track. Rlarge sits on the same track at the right end of the row, and the hold switch and the detector's switch share one isolated p-well beyond it, where the track ends on the detector switch's drain. The restoring circuit is above the row. The supply-move detector takes the upper half of the block. Its nfet mirrors sit above the restoring pair, its pfets form an array of four rows of three above them, and its bias sink is stacked above the array at the left. The tail lift units sit beside the bias sink at the top right, in an n-well joined to the array's, and ib_amp reaches them in met2 up the right edge. The detector's two capacitors cover the mirrors and most of the array with their bottom plates on vss. Its inverter sits just above the switch well, with the pfet outside the 4.5 um n-well keep-out around the deep n-well, so det drops straight onto the switch gate and never runs beside Y. The bias, input and ground nets enter in met1 columns on the left, vdd and vout on the right, and hold in met2 on the right edge.

| Group | Arrangement |
|---|---|
| Input pair | two rows of four 8/2 units in a common centroid (dummy, P, N, dummy over dummy, N, P, dummy), dummies tied to vss |
| Tail mirror | tail and ib_amp diode units as T B T T B T, with a dummy at each end |
| Mirror load | diode and output units as D X D X X D X D, with a dummy at each end, in one n-well with Mp |
| Mn and VB | one row of 17 units with the VB unit in the middle |
| Y switches | hold switch and detector switch side by side in one p-well on ib_vb, in a deep n-well whose ring is on vdd |
| Restoring pair | its own n-well on restore_tail |
| Detector mirrors | ten 2/2 nfet units in two rows of five, the rise mirror below and the fall diodes above, each row ending in its two quiet outputs under the risers to the array |
| Detector pfets | quiet references and rise copy, common-gate pfet, rise diode and a dummy, three bias diodes, three bias gates, one row each, in one n-well on vdd |
| Detector capacitors | two 22 um MIM units with the top-plate island in the gap between them on the sense track |
| Tail lift | three 10.5/8 pfet units in one row, gates on ib_amp |
| Feedback link | res_generic_po w = 0.5 um, l = 1 um, between vout and fb |
| Cbat, CC | Cbat's bottom plate on X and top plate on Y, CC's bottom plate on vout and top plate on comp |

Every port and the inner nets x, y, fb, tail, mirror, comp and det are labelled in the top cell. Magic's rules and the kit's KLayout deck find no violation, netgen matches 87 devices and 7 ports, and the falling slew of the extracted buffer is 3.08 V/us at worst (ss_cold), all from `signoff run signoff/qfg_buffer.toml` in the CI run of commit d7d7a4b, which ended in SIGNOFF PASS. The same run's klorefbuffer configuration gave these figures of the extracted buffer in buffer_loop and buffer_slew.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Unity-gain frequency, 32 pF | 7.49 MHz | 6.34 MHz | 6.16 MHz | 8.75 MHz |
| alpha | 0.912 | 0.923 | 0.919 | 0.896 |
| Capacitance on Y | 200.6 fF | 192.6 fF | 205.8 fF | 211.3 fF |
| Y - VB at the operating point | -0.02 mV | -0.09 mV | -0.08 mV | 0.15 mV |

A `signoff sim` run of the same loop bench on the schematic, before the buffer's own estimated wire loads were removed, gave alpha of 0.921 and 169 fF on Y at tt.

Magic's extraction counts the met4 plate over each MIM capacitor a second time, as met4 to met3 overlap, which adds about 0.09 fF/um2 across the capacitor: 88 fF across Cbat, 88 fF across CC and about 43 fF across each detector capacitor. The same count appears on a lone MIM unit from Magic's generator. With those capacitors taken out of the extracted netlist by hand, buffer_loop at ff_hot gave 64.8 deg at 32 pF against 66.6 deg and alpha of 0.891 against 0.896, buffer_slew at ss_cold 3.00 and 3.19 V/us, and supply_fast_step_up at ss_hot 0.41 mV, so every row holds either way (single-corner runs outside CI, before the detector was resized). The figures above keep Magic's count.

The offset bench gives 5.90 mV (3 sigma of 30 samples at tt) on the extraction, against 3.68 mV on the schematic with the same seed before the buffer was drawn. Seeds 2 and 3 gave 5.1 to 6.1 mV on both, so the gap comes from the draw rather than the layout.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| signoff | the project's tested sign-off command; `signoff help` describes it |
| ngspice 45 | every bench |
| Python 3 with numpy, scipy, pytest and matplotlib | measurement scripts, the model's fit, tests and plots (requirements.txt) |
| SKY130 PDK under $PDK_ROOT | device models, Magic's device generators and rule decks |
| Magic, netgen and KLayout with its Python module ($PYTHON_EXE) | the buffer's layout, its DRC, LVS and extraction |
| Icarus Verilog (iverilog, vvp) | the trim search's testbench and reset test |
| Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME | the trim search's synthesis, layout and timing |
| OpenVAF | compiles the buffer's Verilog-A model for ngspice |

signoff runs every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Running it

On a fresh machine, this runs the whole circuit in transistors at the typical corner and plots the pin around the first kick as build/kick_tt.png:

    python3 -m pip install -r requirements.txt && make kick-plot

This runs the tests, which are pytest on the measurement scripts and then `signoff run` on every configuration in signoff/:

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does the same from nothing, installing its own packages first. To run one bench at one corner while you work, use `signoff sim signoff/klorefbuffer.toml BENCH --corner tt`. `make model-kicks` fits the buffer's model at each corner and runs it through 1000 kicks, a record far too long for the transistors in CI. `make crossings` runs the shortest bench of each block at the crossing corners that the sign-off corners leave out (ff at 1.62 V and 125 C, ff at 1.98 V and -40 C, tt with low and with high passives, ss with low passives).

## Benches

Every analog bench is a plain ngspice deck in benches/. Loads are MIM capacitors sized from the corner's MIM density (benches/load.spice), so each equals its nominal value at every corner. The kick load (benches/kick_load.spice) is a 2 pF MIM capacitor with two transmission gates on their own non-overlapping 1 MHz phases. Waveform figures are computed from the raw file by the scripts in measure/, which have their own tests in tests/.

| Bench | What it runs | Figures |
|---|---|---|
| buffer_slew | buffer, 0.75 to 1.05 V steps into 32 pF | slew_rise_v_us, slew_fall_v_us, sink_limit_v_us |
| buffer_kick | buffer, 30 pF and the kick load, five kicks | settle_ns |
| buffer_loop | buffer loop gain at 10 pF and 32 pF, and a current into Y | pm_10p_deg, pm_32p_deg, ugf_mhz, alpha, cy_ff, cbat_ff, y_offset_mv, y_gmin_shift_mv |
| buffer_offset | buffer over 30 mismatch samples | offset_mv |
| bandgap_tc | bandgap over -40 to 125 C at mid code | tc_ppm_c, vbg_v, OTA headroom at both ends |
| bandgap_loop | bandgap OTA loop gain | pm_deg |
| bias_startup, bandgap_startup | 10 us supply ramp | startup_us, and overshoot_mv of the bandgap |
| startup | whole circuit, 10 us ramp, 120 us | startup_us, overshoot_mv, power_uw |
| top_kick | whole circuit, kicks from 60 us | hold_error_mv |
| restart | whole circuit, second ramp after 1 ms off | startup_us |
| slow_ramp | whole circuit, 1 ms supply ramp, counted from its end | startup_us, hold_end_v, ready_end_v |
| dip | whole circuit, 5 us dip to dip_level with 1 us edges | overshoot_mv, startup_us from the supply's return, ready_held |
| supply_step, supply_step_up | whole circuit, supply moved slowly across its range after start-up, then kicks | hold_error_mv, power_before_uw, power_after_uw |
| supply_fall | whole circuit, 1 us fall from 1.98 to 1.62 V or rise back with hold released, then kicks | hold_error_mv, ready_held, vbg_above_mv, vbg_below_mv |
| supply_fast_step, supply_fast_step_up | buffer and bias generator, full-range fall or rise in ramp_time with hold released, then kicks | hold_error_mv, y_after_mv, idd_after_ua, det_high_us, det_release_us |
| supply_powerup_step | buffer and bias generator, 1 us fall 10 us after hold release | hold_error_mv, det_high_us |
| supply_two_edge | buffer and bias generator, two opposite 1 us moves 2 us apart | hold_error_mv, det_second_us |
| detector_rest | buffer at 1.98 V over mismatch, operating points only | det_rest_mv, rest_margin_na (current out of the detector's comparator node that lifts det to half the supply) |
| psrr, noise | whole circuit, .ac and .noise | psrr_10k_db, noise_uvrms |
| logic | trim search RTL in Icarus against a model of the bandgap and comparator (scripts/logic_bench.sh) | failures, unknown_outputs |
| flow | trim search through the OpenROAD flow, then OpenSTA at each Liberty corner (scripts/flow.sh) | route_violations, setup_slack_ns, hold_slack_ns |
| model | command: buffer_slew, buffer_loop and buffer_offset on the buffer, fit of the Verilog-A model, buffer_kick on the model and on the buffer | settle_error_pct, the fitted parameters (model_gm_us, model_rise_ua, model_fall_ua and others) |

logic and flow are command benches that no analog corner bears on, and their rows are judged at tt alone. The bandgap model in logic reads tests/cases/trim_table.txt, which `make trim-table` remakes from the transistors and which is committed. `make logic` and `make flow` run the two benches outside sign-off. Every hold_error_mv is the worst pin error 600 ns after a kick. The buffer's fast supply benches take it from the pin's quiet value before the supply moves, supply_fall from the pin's settled value after the last kick, and the others from the quiet value before the first kick.

## Documents

- doc/datasheet.rst: characteristics over the corners, behaviour through supply moves, the falling slew against the quiescent sink limit, the coupling onto Y, the design notes, the trim table and the trim search.
- doc/crossings.rst: the crossing corners and their figures.
- doc/design_review.rst: the faults found in the plan and in the built circuit, their fixes and what covers them.
- doc/model.rst: the buffer's Verilog-A model, its fit, its agreement with the transistors and its long kick train.
- doc/failures.rst: design failures met in simulation, with cause and fix.
