.. ============================================================================
.. crossings.rst                 Block benches at the corner crossings
.. ============================================================================

Corner crossings
================

1 Crossings
-----------

The five sign-off corners pair slow transistors with the low supply and cold, and fast ones with the high supply and hot. The crossings below take the other combinations that the specification's ranges allow. They are defined in ``benches/crossings/crossings.toml``, which adds them as corners to the sign-off configuration, and are run outside CI by ``make crossings``.

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD
     - Temperature
     - rhigh, rppd and cap_cmim
   * - ss_hv_cold
     - ss
     - 1.1 V
     - -40 C
     - wcs
   * - ff_lv_hot
     - ff
     - 0.9 V
     - 85 C
     - bcs
   * - ss_rc_fast
     - ss
     - 0.9 V
     - -40 C
     - bcs
   * - ff_rc_slow
     - ff
     - 1.1 V
     - 85 C
     - wcs

2 Results
---------

Each block's shortest bench was run once at every crossing, all on the schematic with no mismatch. The TCAM row and the cell ran with ``signoff sim benches/crossings/crossings.toml row wmargin --samples 0`` on commit 884ea8a, whose row, cell, level shifter and wordline driver are unchanged since. The comparator and divider (trip), the clock generator with the pump (timing) and the whole generator from 0 V (startup) ran with ``signoff sim benches/crossings/crossings.toml trip timing startup --samples 0`` on commit 5551d99. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_rc_fast
     - ff_rc_slow
   * - row: wrong bits and search results
     - 0
     - 0
     - 0
     - 0
   * - row: write time after the wordline's half rise
     - 148 ps
     - 81 ps
     - 422 ps
     - 76 ps
   * - row: matchline sense margin
     - 1.10 V
     - 0.90 V
     - 0.64 V
     - 1.10 V
   * - wmargin: write margin at a 1.14 V wordline
     - 0.300 V
     - 0.486 V
     - 0.408 V
     - 0.386 V
   * - trip: trip referred to VPP
     - 1.1793 V
     - 1.1755 V
     - 1.1776 V
     - 1.1778 V
   * - trip: decision time
     - 2.37 ns
     - 2.41 ns
     - 5.36 ns
     - 1.66 ns
   * - trip: comparator current
     - 4.55 uA
     - 6.10 uA
     - 4.07 uA
     - 6.75 uA
   * - timing: smallest gap at the switch gates
     - 0.865 ns
     - 0.455 ns
     - -0.219 ns
     - 0.563 ns
   * - timing: transfer window
     - 5.56 ns
     - 6.78 ns
     - 4.98 ns
     - 6.63 ns
   * - startup: power-up from 0 V to band entry
     - 0.188 us
     - 0.529 us
     - 0.630 us
     - 0.106 us

Every block keeps working at the crossings, and start-up is inside its 3 us everywhere. Two timing figures miss the 0.5 ns gap that the timing goals ask at the sign-off corners. At ff_lv_hot the gap from the input-gate reset to the plate rise is 0.455 ns, because fast transistors at 0.9 V leave the RC elements a larger share of the delay than at 1.1 V. At ss_rc_fast the same gap reads -0.219 ns, where the plate-rise measure catches a glitch of the plate node, as it does at the slow corner. Both stay listed in the pending list with the slow-corner timing, and neither was mended.
