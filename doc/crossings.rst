Crossing corners
================

The sign-off corners pair slow devices with low supply and fast devices with high supply and high temperature. The crossings below are the combinations that the specification's ranges allow and those corners leave out. `make crossings` runs the shortest bench of each block at each of them, outside CI, by rewriting the corner lines of the deck that `signoff sim` writes at tt (scripts/crossings.py). The timer has no bench of its own and is covered by bandgap_startup, which contains it.

The figures below come from one run of `make crossings` on 2026-12-25, on the circuits of commit 221aedf. They are schematic figures. Every one meets the limit of its row, so no crossing is kept as a row of its own.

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
     - buffer_kick settle_ns
   * - ff_1v62_hot
     - ff
     - 1.62 V
     - 125 C
     - low
     - 10.02
     - 31.6
     - 10.47
     - 94.4
   * - ff_1v98_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - 10.03
     - 23.8
     - 20.27
     - 85.8
   * - tt_passives_low
     - tt
     - 1.80 V
     - 27 C
     - low
     - 10.00
     - 21.9
     - 20.45
     - 90.5
   * - tt_passives_high
     - tt
     - 1.80 V
     - 27 C
     - high
     - 10.04
     - 22.9
     - 24.43
     - 140.8
   * - ss_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - 10.02
     - 31.0
     - 23.75
     - 94.3

The limits are those of the specification: 40 us for both start-up figures, 60 ppm/C and 600 ns.
