.. ============================================================================
.. architecture.rst              Changes to the pump, clocks and start-up
.. ============================================================================

Architecture changes
====================

The first cut met function and wake at every corner, but the review of the landed design (R11 to R18 in the design review) showed a pump that refills only part way at the slow corner, returns charge from VPP, cannot restart once VPP is below about 0.7 V, and a clock generator of delay taps rather than the NOR-based one. The changes below were written before the pump, the clock generator or the comparator were changed, and were then reviewed (section 3).

1 Changes
---------

1.1 Input-switch gate kicked with twice VDD
   The input-switch gate rests at VDD and is kicked through its boost capacitor by a high-voltage clock of about 2VDD amplitude, the bootstrapped driver of *New Four-Phase Generation Circuits for Low-Voltage Charge Pumps* (section 3), supplied from VDD and not from VPP. With a kick ratio of 0.75 to 0.8 the gate reaches 2.25 to 2.35 V at 0.9 V, against the 2.03 V that refill to within 30 mV of VDD needs at the slow corner, and at most 2.9 V at 1.1 V. The refill no longer depends on VPP, so it works at wake and after any fall of VPP. Resting the gate at the other branch's flying node was the alternative; it gives no boost when the other branch skips, and was kept only as a fallback.

1.2 Backward conduction of the output switch
   The charge returned from VPP is traced in the wake bench's waveforms to the step that causes it (kick fall, reset, plate fall, or gate-source coupling of the switch), and fixed there. Returned charge is measured as the negative part of the output switch's channel current, with the displacement current of the switch's own gate capacitance reported apart, so that coupling that nets to zero over an event is not counted as loss. The limit is 2 % of the delivered charge at every corner.

1.3 Recovery from any VPP below VDD
   A VPP-low detector, a PMOS current comparator of VPP against VDD with its own bias and no connection to the regulation divider or VREF, turns the standby clamp on while VPP is more than about 60 mV under VDD with EN high. The clamp then charges the reservoir to near VDD, where the VPP-supplied kick drivers work, and lets go, and the pump takes over as at wake. The detector draws at most 2 uA. Power-up with EN high, a load pulse far beyond 50 uA and a clock pause all end this way, at every corner.

1.4 Standby clamp and its well
   The clamp holds VPP within 30 mV of VDD at 50 uA at the slow corner. Its n-well, and every other n-well that sees both VDD and VPP, sits on the higher of VDD and VPP, taken by a pair of cross-coupled PMOS well switches. The wake bench applies its load during standby and starts from the state the clamp gives in a transient. The wait from VDD settled to EN high is stated in the README.

1.5 NOR-based four-phase clock generator
   clk4ph becomes two cross-coupled NOR gates per phase pair with delay elements in their feedback, as in *New Four-Phase Generation Circuits for Low-Voltage Charge Pumps* (section 3): one pair gives the non-overlapping plate phases of branches A and B from CLK, and a second pair, fed from the first, gives the kick phases nested inside them, with the gate resets as the gaps between. Gaps are set for 0.5 ns at the fast corner, so the transfer window at the slow corner is no longer eaten by taps sized there. Each branch stays gated by its own decision, taken at the edge before its event and held through its refill.

1.6 Comparator offset
   The regenerative pair and the input pair of cmp_sa are enlarged until the trip sigma at the slow corner is at most 6 mV over 200 samples, with no failed run. The trip bench stays as it is, with VREF through 1 kohm.

1.7 Open-loop figure
   The open-loop bench starts VPP near its settled level, runs until the level has settled, and prints the drift over its last window beside the figure. The target on the schematic is 1.50 V at slow, which keeps 0.10 V for extraction.

2 Budgets that change
---------------------

The changed allocations are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Allocation
   * - Input-gate peak, slow, wake
     - 0.9 + 0.78 x 1.8 = 2.30 V, against 2.03 V needed
   * - Input-gate peak, fast, regulated
     - 1.1 + 0.78 x 2.2 = 2.82 V, inside 3.3 V
   * - Output-gate peak, fast, regulated
     - 2.2 + 0.83 x 1.26 = 3.25 V, inside 3.3 V
   * - Idle current, typical
     - 26.6 uA measured, plus 2 uA for the VPP-low detector and about 2 uA for the 2VDD kick clocks: about 31 uA against 35 uA
   * - Clamp, slow
     - 50 uA at 30 mV, so at most 600 ohm on
