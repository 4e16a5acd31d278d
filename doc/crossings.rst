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

Each block's shortest bench was run once at every crossing with no mismatch. The TCAM row and the cell ran on the schematic with ``signoff sim benches/crossings/crossings.toml row wmargin --samples 0`` on commit 884ea8a, and the comparator and divider (trip) with ``signoff sim benches/crossings/crossings.toml trip --samples 0`` on commit 5551d99. The clock generator with the pump (timing) and the whole generator from 0 V (startup) ran with the drawn pump's extracted netlist, in ``signoff sim benches/crossings/crossings.toml row wmargin trip timing startup --samples 0`` on commit 80f9f64, whose cells and benches are those of 0bd8f8f. The results are listed in the following table.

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
   * - timing: smallest gap at the switch gates, the plate gap apart
     - 0.686 ns
     - 0.469 ns
     - 0.621 ns
     - 0.488 ns
   * - timing: input-gate reset on to plate rise
     - -0.503 ns
     - -0.835 ns
     - -9.28 ns
     - -0.014 ns
   * - timing: transfer window
     - 5.64 ns
     - 6.84 ns
     - 5.13 ns
     - 6.68 ns
   * - startup: power-up from 0 V to band entry
     - 0.159 us
     - 0.418 us
     - 0.532 us
     - 0.087 us

Every block keeps working at the crossings, and start-up is inside its 3 us everywhere. The timing and start-up figures are from the drawn pump's extracted netlist (``signoff sim benches/crossings/crossings.toml row wmargin trip timing startup --samples 0`` on commit 80f9f64); the row, cell and trip figures, whose blocks did not change, were the same in that run as in the first run of these crossings on the schematic. On the extracted pump the input kick rises less than 0.5 ns after the input reset is released at ff_lv_hot (0.469 ns) and ff_rc_slow (0.488 ns). The input-gate reset comes on after the plate starts to rise at every crossing, while the input kick has already fallen, so the input switch is off; at ss_rc_fast the plate-rise measure also catches the bump of the plate node during refill and reads -9.28 ns. These stay listed in the pending list with the sign-off corners' timing, and none was mended.
