Crossing corners
================

The sign-off corners pair slow devices with low supply and fast devices with high supply and high temperature. The crossings below are the combinations that the specification's ranges allow and those corners leave out. `make crossings` runs the shortest bench of each block at each of them, outside CI, by rewriting the corner lines of the deck that `signoff sim` writes at tt (scripts/crossings.py). The timer has no bench of its own and is covered by bandgap_startup, which contains it. The buffer's supply-move detector is covered by the two fast supply step benches, run with `python3 scripts/crossings.py BENCH`. Those benches step the supply between 1.62 and 1.98 V whatever the crossing's own supply, so only process, temperature and passives change there.

The figures below come from one run of `make crossings` and of the two fast supply step benches (1 us steps) on 2026-12-25, on the circuits of commit 829a8b9, with the buffer extracted from its layout and the other blocks as schematics. Every one meets the limit of its row, so no crossing is kept as a row of its own. An overshoot printed as 0.00 mV was under 0.0001 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - bias_startup startup_us
     - bandgap_tc tc_ppm_c
     - bandgap_startup startup_us
     - bandgap_startup overshoot_mv
     - buffer_kick settle_ns
     - supply_fast_step hold_error_mv
     - supply_fast_step_up hold_error_mv
   * - ff_1v62_hot
     - ff
     - 1.62 V
     - 125 C
     - low
     - 10.02
     - 27.3
     - 16.98
     - 0.00
     - 98.0
     - 0.33
     - 0.33
   * - ff_1v98_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - 10.03
     - 30.2
     - 17.07
     - 0.00
     - 89.5
     - 0.18
     - 0.18
   * - tt_passives_low
     - tt
     - 1.80 V
     - 27 C
     - low
     - 10.00
     - 27.5
     - 17.74
     - 0.00
     - 93.6
     - 0.18
     - 0.20
   * - tt_passives_high
     - tt
     - 1.80 V
     - 27 C
     - high
     - 10.04
     - 25.6
     - 24.22
     - 0.00
     - 145.5
     - 0.14
     - 0.34
   * - ss_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - 10.02
     - 25.8
     - 22.76
     - 0.00
     - 97.3
     - 0.21
     - 0.17

The limits are those of the specification and of the project's own rows: 40 us for both start-up figures, 18 mV of overshoot, 60 ppm/C, 600 ns and 1 mV.
