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

The figures come from one CI run (`bash .ci/run` on a fresh clone, 2026-12-25, commit 7b53e34), whose `signoff run signoff/klorefbuffer.toml` ended in SIGNOFF OPEN. Each is the worst over the four corners (tt, ss_cold, ss_hot and ff_hot, listed in doc/datasheet.rst) unless the row names fewer. That run predates the buffer's layout, so every figure in it is a schematic figure.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Rising slew, 0.3 V step into 32 pF | at least 2.5 V/us | 3.02 V/us | ss_cold | schematic |
| Falling slew, 0.3 V step into 32 pF | at least 2.5 V/us | 3.32 V/us | ss_cold | schematic |
| Settling after the 2 pF kick, to 1 mV | at most 600 ns | 146 ns | ss_hot | schematic |
| Phase margin, 10 pF | at least 55 deg | 79.1 deg | ff_hot | schematic |
| Phase margin, 32 pF | at least 55 deg | 63.4 deg | ff_hot | schematic |
| Temperature coefficient, mid code, untrimmed | at most 60 ppm/C | 28.9 ppm/C | ss | schematic |
| Offset, 3 sigma of 30 samples | at most 12 mV | 3.68 mV | tt | schematic |
| Start-up, 10 us ramp, pin within 0.5% | at most 40 us | 27.6 us | ff_hot | schematic |
| Quiescent power | at most 300 uW | 233.9 uW | tt | schematic |
| Whole circuit, pin error 600 ns after each kick, tt alone | at most 1 mV | 0.088 mV | tt | schematic |
| Whole circuit, pin error 600 ns after each kick | at most 1 mV | 0.105 mV | ff_hot | schematic |
| Bandgap OTA loop phase margin | at least 55 deg | 61.8 deg | ff_hot | schematic |
| Bias generator start-up, within 1% | at most 40 us | 10.0 us | ff_hot | schematic |
| Bandgap start-up, within 0.5% | at most 40 us | 27.7 us | ff_hot | schematic |
| Supply rejection at 10 kHz (stretch) | at least 45 dB | 15.2 dB, missed | ss_cold | schematic |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uVrms | 188 uVrms, missed | ff_hot | schematic |

The project adds rows of its own for cases found when the plan was reviewed (doc/design_review.rst).

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Bandgap start-up over 10 mismatch samples | at most 40 us | 38.4 us | ss_cold | schematic |
| Second power-up after 1 ms off | at most 40 us | 27.6 us | ff_hot | schematic |
| Pin error after a step from 1.98 to 1.62 V | at most 1 mV | 0.016 mV | tt | schematic |
| Supply power after that step | at least 165 uW | 205.8 uW | tt | schematic |
| Pin error after a step from 1.62 to 1.98 V | at most 1 mV | 0.053 mV | tt | schematic |
| Supply power after that step | at most 300 uW | 263.4 uW | tt | schematic |

Not built yet, and listed in signoff/pending: the Verilog-A model and its agreement row, the trim-search logic with its bench, reset test and OpenROAD flow, the planted circuit fault that moves a figure of the model, and the planted logic fault. The stretch rows for supply rejection and noise are missed, as the tables show.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | single supply |
| vss | ground | 0 V | substrate and ground |
| trim3 to trim0 | input | CMOS, static | bandgap trim code, mid code 1000 gives 0.9 V |
| vref | output | 0.9 V | buffered reference pin |

A trim pin at logic 1 (vdd) adds its segment of R2, so a higher code gives a higher output, about 3.5 mV a step. The datasheet (doc/datasheet.rst) has the table of all 16 codes.

## Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device. circuits/klorefbuffer.spice wires them together.

| Block | Contents | Supply current at tt |
|---|---|---|
| bias_gen | weak-inversion beta multiplier on res_high_po, latch start-up with no static current, cascoded pfet_01v8_lvt output mirrors (ib_ota 5 uA, ib_amp 6 uA, ib_vb 4 uA, ib_tmr 0.5 uA) | 25.5 uA |
| bandgap_ota | two-stage Miller OTA, pfet_01v8_lvt input pair, nulling resistor | about 10 uA, counted in the bandgap's figure |
| bandgap | Banba core with pnp_05v5 at 1:8, split R1 with the OTA on the taps, start-up with a ready output, four trim switches, 500 kOhm and 20 pF output filter that hold bypasses | 29.1 uA with its OTA, beside ib_ota |
| qfg_buffer | nfet_01v8_lvt pair with pfet_01v8_lvt mirror load, pfet_01v8_lvt source over 16 nfet sink units, Cbat, Rlarge, a 0.1 uA restoring pair on Y, hold switch, 2 pF Miller capacitor with nulling resistor | 77.7 uA |
| startup_timer | 0.1 uA into a 1.7 pF MIM capacitor, cleared while the bandgap is not ready, inverter chain | 1 uA |

The supply currents were read from single-bench runs at tt while each block was designed, not from the CI run. The whole circuit's 233.9 uW at tt is the CI figure in the results table.

At power-up the timer holds Y on VB and bypasses the bandgap's filter, so the buffer starts as a class A follower of the unfiltered output. The bandgap's ready output keeps the timer cleared until its core has passed 0.65 V, so that every power-up, including one after a short supply dip, gets its whole hold time. The timer then releases hold about 13 us later at tt.

Once hold is released, Cbat holds the voltage between X and Y, so a slow supply move would take gate drive from both output devices. A pfet pair on a 0.1 uA tail compares Y with VB and drives Y back with a time constant near 10 us. Its current is too small to move Y noticeably during a slew or a kick, so the class AB boost is kept.

## Layout

The buffer is the only drawn block. layout/qfg_buffer.py has Magic's device generators write each unit device into build/gds/units, then places the units with klayout.db and joins them with straight met1 columns and met2 tracks into build/gds/qfg_buffer.gds. `make layout` builds it, and `make all` includes that step. `make layout-plot` redraws doc/img/qfg_buffer_layout.png from the GDS.

![Buffer layout](doc/img/qfg_buffer_layout.png)

The block is 52.8 um wide and 90.5 um tall. CC and Cbat fill the lower 46.6 um, CC below Cbat, and each is two 22.28 um MIM units side by side with joined plates. Under CC lie the tail mirror and the first row of the input pair. Under Cbat lie the second input row, the mirror load and Mp. Both capacitors face the devices with their bottom plates, so the wiring under them loads X and vout rather than Y and comp. The sink row sits just above Cbat, with the Y track along its gates and the Cbat top-plate contact on that track. Rlarge sits on the same track at the right end of the row, and the hold switch and the detector's switch share one isolated p-well beyond it, where the track ends on the detector switch's drain. The restoring circuit is above the row. The supply-move detector takes the top of the block. Its seven 0.42/20 sinks are stacked above the restoring pair, its sense diodes and their copies lie in a row beside them with the fall sensor's common-gate device above, and its two 1 pF capacitors cover all of it with their bottom plates on vss and vdd. The detector's two inverters sit just above the switch well, with their pfets outside the 4.5 um n-well keep-out around the deep n-well, so det drops straight onto the switch gate and never runs beside Y. The bias, input and ground nets enter in met1 columns on the left, vdd and vout on the right, and hold in met2 on the right edge.

| Group | Arrangement |
|---|---|
| Input pair | two rows of four 8/2 units in a common centroid (dummy, P, N, dummy over dummy, N, P, dummy), dummies tied to vss |
| Tail mirror | tail and ib_amp diode units as T B T T B T, with a dummy at each end |
| Mirror load | diode and output units as D X D X X D X D, with a dummy at each end, in one n-well with Mp |
| Mn and VB | one row of 17 units with the VB unit in the middle |
| Y switches | hold switch and detector switch side by side in one p-well on ib_vb, in a deep n-well whose ring is on vdd |
| Restoring pair | its own n-well on restore_tail |
| Detector sinks | one column of three comparator sinks and the two series pairs of the sensors, all gated by ib_vb |
| Detector diodes | rise copy, rise diode, rise copy, fall copy, fall diode, fall copy in one n-well on vdd, joined to the restoring tail's n-well |
| Detector capacitors | rise capacitor over the sinks with its bottom plate on vss, fall capacitor over the diodes with its bottom plate on vdd |
| Feedback link | res_generic_po w = 0.5 um, l = 1 um, between vout and fb |
| Cbat, CC | Cbat's bottom plate on X and top plate on Y, CC's bottom plate on vout and top plate on comp |

Every port and the inner nets x, y, fb, tail, mirror, comp and det are labelled in the top cell. Magic's rules and the kit's KLayout deck find no violation, netgen matches 76 devices and 7 ports, and the falling slew of the extracted buffer is 3.07 V/us at worst (ss_cold), all from `signoff run signoff/qfg_buffer.toml` on commit 7e172cd, which ended in SIGNOFF PASS. The extracted buffer gave these figures in `signoff sim signoff/klorefbuffer.toml BENCH --corner CORNER` runs on the same commit, outside CI.

| Figure | tt | ss_cold |
|---|---|---|
| Rising slew | 4.05 V/us | 2.92 V/us |
| Falling slew | 4.71 V/us | 3.07 V/us |
| Settling after the kick | 118 ns | 148 ns |
| Phase margin, 10 pF | 92.0 deg | 100.1 deg |
| Phase margin, 32 pF | 71.8 deg | 77.6 deg |
| Unity-gain frequency, 32 pF | 7.50 MHz | 6.34 MHz |
| alpha | 0.912 | 0.923 |
| Capacitance on Y | 201 fF | 193 fF |
| Pin error after the fast step down | 0.20 mV | 0.21 mV |
| Pin error after the fast step up | 0.17 mV | 0.20 mV |

The worst corners of the fast steps are ff_hot for the step down (0.32 mV) and ss_hot for the step up (0.44 mV). Before the detector was drawn, the extracted buffer gave alpha of 0.912 (0.9122) and 199.2 fF on Y at tt (commit 3525e5f). The detector switch and its end of the Y track add 1.4 fF and lower alpha by 0.0005. A `signoff sim` run of the same loop bench on the schematic, before the buffer's own estimated wire loads were removed, gave alpha of 0.921 and 169 fF on Y at tt.

Magic's extraction counts the met4 plate over each MIM capacitor a second time, as met4 to met3 overlap, which adds 88 fF across Cbat and 88 fF across CC. In the figures above this raises alpha a little and adds about 4% to CC. It adds about 45 fF to each 1 pF detector capacitor in the same way. The fire node carries 12.8 fF of wiring, mostly to vdd, against the 3 fF of the schematic's former estimate. In the fast-step benches the extracted detector holds its switch 0.15 to 0.4 us longer than the schematic, most likely because of that load (1.54 to 2.13 us for the step down and 2.04 to 2.79 us for the step up), and every pin error stays under half the limit.

The offset bench gives 6.17 mV (3 sigma of 30 samples at tt) on the extraction and 3.68 mV on the schematic with the default seed. Seeds 2 and 3 give 5.1 to 6.1 mV on both, so the gap comes from the draw rather than the layout.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| signoff | the project's tested sign-off command; `signoff help` describes it |
| ngspice 45 | every bench |
| Python 3 with numpy, pytest and matplotlib | measurement scripts, tests and plots (requirements.txt) |
| SKY130 PDK under $PDK_ROOT | device models, Magic's device generators and rule decks |
| Magic, netgen and KLayout with its Python module ($PYTHON_EXE) | the buffer's layout, its DRC, LVS and extraction |

signoff runs every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Running it

On a fresh machine, this runs the whole circuit in transistors at the typical corner and plots the pin around the first kick as build/kick_tt.png:

    python3 -m pip install -r requirements.txt && make kick-plot

This runs the tests, which are pytest on the measurement scripts and then `signoff run` on every configuration in signoff/:

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does the same from nothing, installing its own packages first. To run one bench at one corner while you work, use `signoff sim signoff/klorefbuffer.toml BENCH --corner tt`. `make crossings` runs the shortest bench of each block at the crossing corners that the sign-off corners leave out (ff at 1.62 V and 125 C, ff at 1.98 V and -40 C, tt with low and with high passives, ss with low passives).

## Benches

Every bench is a plain ngspice deck in benches/. Loads are MIM capacitors sized from the corner's MIM density (benches/load.spice), so each equals its nominal value at every corner. The kick load (benches/kick_load.spice) is a 2 pF MIM capacitor with two transmission gates on their own non-overlapping 1 MHz phases. Waveform figures are computed from the raw file by the scripts in measure/, which have their own tests in tests/.

| Bench | What it runs | Figures |
|---|---|---|
| buffer_slew | buffer, 0.75 to 1.05 V steps into 32 pF | slew_rise_v_us, slew_fall_v_us, sink_limit_v_us, tail_vds_mv |
| buffer_kick | buffer, 30 pF and the kick load, five kicks | settle_ns |
| buffer_loop | buffer loop gain at 10 pF and 32 pF, and a current into Y | pm_10p_deg, pm_32p_deg, ugf_mhz, alpha, cy_ff, cbat_ff, y_offset_mv, y_gmin_shift_mv |
| buffer_offset | buffer over 30 mismatch samples | offset_mv |
| bandgap_tc | bandgap over -40 to 125 C at mid code | tc_ppm_c, vbg_v, OTA headroom at both ends |
| bandgap_loop | bandgap OTA loop gain | pm_deg |
| bias_startup, bandgap_startup | 10 us supply ramp | startup_us |
| startup | whole circuit, 10 us ramp, 120 us | startup_us, power_uw |
| top_kick | whole circuit, kicks from 60 us | hold_error_mv |
| restart | whole circuit, second ramp after 1 ms off | startup_us |
| supply_step, supply_step_up | whole circuit, supply moved across its range after start-up, then kicks | hold_error_mv, power_before_uw, power_after_uw |
| psrr, noise | whole circuit, .ac and .noise | psrr_10k_db, noise_uvrms |

## Documents

- doc/datasheet.rst: characteristics over the corners, the falling slew against the quiescent sink limit, the design notes and the trim table.
- doc/crossings.rst: the crossing corners and their figures.
- doc/design_review.rst: the faults found in the plan, their fixes and what covers them.
- doc/failures.rst: design failures met in simulation, with cause and fix.
