.. ============================================================================
.. architecture.rst              Changes to the pump, clocks and start-up
.. ============================================================================

Architecture changes
====================

The first cut met function and wake at every corner, but the review of the landed design (R11 to R18 in the design review) showed a pump that refills only part way at the slow corner, returns charge from VPP, cannot restart once VPP is below about 0.7 V, and a clock generator of delay taps rather than the NOR-based one. The changes below were written before the pump, the clock generator or the comparator were changed, and were then reviewed (section 3).

1 Changes
---------

1.1 Input-switch gate kicked with twice VDD
   The input-switch gate rests at VDD and is kicked through its boost capacitor by a high-voltage clock of about 2VDD amplitude, the bootstrapped driver of *New Four-Phase Generation Circuits for Low-Voltage Charge Pumps* (section 3), supplied from VDD and not from VPP. Its storage capacitor is at least eight times its load (about 1 pF) and is precharged to VDD through a PMOS driven from an inverter supplied by the storage node itself, because an NMOS precharge stops a threshold short at the slow corner. With a kick ratio of 0.8 the gate reaches 2.2 to 2.3 V at 0.9 V, against the 2.03 V that refill to within 30 mV of VDD needs at the slow corner, and at most 3.0 V at 1.1 V. The wake bench prints the input-gate peak. The refill no longer depends on VPP, so it works at wake and after any fall of VPP. Resting the gate at the other branch's flying node was the alternative; it gives no boost when the other branch skips, and was kept only as a fallback.

1.2 Backward conduction of the output switch
   The charge returned from VPP is traced in the wake bench's waveforms to the step that causes it (kick fall, reset, plate fall, or gate-source coupling of the switch), and fixed there. Returned charge is measured as the negative part of the output switch's channel current, with the displacement current of the switch's own gate capacitance reported apart, so that coupling that nets to zero over an event is not counted as loss. The limit stays at 1 % of the delivered charge at every corner, and the figure of the earlier definition is printed beside it.

1.3 Recovery from any VPP below VDD
   A VPP-low detector, a PMOS current comparator of VPP against VDD with its own bias and no connection to the regulation divider or VREF, turns the standby clamp on while VPP is more than about 60 mV under VDD with EN high. The clamp then charges the reservoir to near VDD, where the VPP-supplied kick drivers work, and lets go, and the pump takes over as at wake. The detector draws at most 2 uA. Power-up with EN high, a load pulse far beyond 50 uA and a clock pause all end this way, at every corner.

1.4 Standby clamp and its well
   The clamp holds VPP within 30 mV of VDD at 50 uA at the slow corner. It is two PMOS in series, each twice the width of a single clamp, with one n-well on their middle node CM. A well on each device's own rail left CM charged above VPP by the gate edge at enable, with XMCD's drain forward-biased by 0.49 V in regulation at slow, and XMCP's source forward by 0.65 V during the VDD ramp (Design failures, section 3.30). Cross-coupled well switches would conduct only when VPP and VDD differ by a PMOS threshold, which they never do in operation. The wake bench applies its load during standby and starts from the state the clamp gives in a transient. The wait from VDD settled to EN high is stated in the README.

1.5 NOR-based four-phase clock generator
   clk4ph becomes two cross-coupled NOR gates per phase pair with delay elements in their feedback, as in *New Four-Phase Generation Circuits for Low-Voltage Charge Pumps* (section 3): one pair gives the non-overlapping plate phases of branches A and B from CLK, and a second pair, fed from the first, gives the kick phases nested inside them, with the gate resets as the gaps between. Gaps are set for 0.5 ns at the fast corner by delay elements whose delay is an RC of a kit resistor and cap_cmim, which varies about half as much over the corners as a starved inverter, so the transfer window at the slow corner is no longer eaten by taps sized there. Gaps are measured at the switch gates, driver delays included, at fast, fs and slow, and the input-gate reset is timed from the kick driver's falling output. Each branch stays gated by its own decision, taken at the edge before its event and held through its refill.

1.6 Comparator offset
   The regenerative pair and the input pair of cmp_sa are enlarged until the trip sigma at the slow corner is at most 6 mV over 200 samples, with no failed run. The trip bench stays as it is, with VREF through 1 kohm.

1.7 Open-loop figure
   The open-loop bench starts VPP near its settled level, runs until the level has settled, and prints the drift over its last window beside the figure. The target on the schematic is 1.50 V at slow, which keeps 0.10 V for extraction.

1.8 Charge taken from VPP by the pump's own stages
   Every stage supplied from VPP (output kick, reset controls, their level shifters) takes its switched charge from the pump's output each event, and the drawn wiring of those nets adds to it, so the drawn pump settled about 110 mV below its schematic in open loop (Design failures, sections 3.19 and 3.20). The pull-down of the output gate to the flying node therefore has its gate on VPP instead of the reset control, since the flying node is at or above VPP whenever that pull-down must be off. The flying capacitors are 5 pF instead of 4 pF, the input switch is 60 um with a 0.86 pF boost capacitor, so that it refills the larger capacitor, and the output kick stage is drawn beside the core. On the drawn pump the open loop at slow is 1.4342 V, and on the schematic about 1.52 V, which keeps the 0.10 V for extraction.

1.9 Probe ports of the pump
   The flying nodes and both switch gates of each branch are ports of the pump cell (FA, FB, GOA, GOB, GIA, GIB). They connect to nothing outside it, and let one bench read them in the schematic and the extracted netlist alike.

1.10 Reset input of vpp_ctrl
   vpp_ctrl has a reset input, RST_N, that the port list of the plan does not have. It is asserted at once and released on a CLK edge through two flops, so READY and FAULT are defined from power-up before CLK runs, and the reset test has a state to check. EN and UP each enter through a two-flop synchroniser, and skips count only once EN has been seen high for two periods (design review, R25).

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
     - 26.6 uA measured, plus 2 uA for the VPP-low detector (4 uA if it draws from VPP, which the doubler supplies at twice the current), about 2 uA for the gated 2VDD kick clocks and about 1 uA for the larger comparator: about 33 uA against 35 uA. clk4ph and cmp_sa are measured alone at tt after the change.
   * - Clamp, slow
     - 50 uA at 30 mV, so at most 600 ohm on

3 Review of the change
----------------------

The change above was reviewed by a reviewer with no part in it, working from the specification, the original plan, this change, the circuits and the device tables, by hand calculation and one scratch simulation of an sg13_hv inverter at the slow corner. The findings and what was done are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Finding
     - Failing case
     - Action
   * - 2VDD kick short at slow
     - A storage node precharged through an NMOS stops near 0.5 V at the slow corner, so the kick steps 1.23 V and the input gate peaks at 1.92 to 1.99 V, under the 2.03 V needed. Ungated, the two kick drivers would cost 15 to 30 uA at idle.
     - PMOS precharge bootstrapped from the storage node, storage capacitor at least eight times its load, drivers gated with their branch, input-gate peak printed by the wake bench (section 1.1).
   * - Transfer window at slow
     - With five or six gaps of 0.5 ns at fast in one 10 ns half, a starved-inverter element (3.5 times slower at slow) leaves 0.75 ns of transfer window at slow, and an rhigh and cap_cmim element leaves 3.5 ns. An sg13_hv driver at the slow corner adds 1.2 to 3 ns of skew.
     - RC delay elements, gaps measured at the switch gates at fast, fs and slow by a timing bench, input-gate reset timed from the driver's output (section 1.5). signoff cannot hold a bench without a locked row, so the timing figures are listed in the pending list rather than gated.
   * - Returned-charge limit eased
     - The change set 2 % where the plan's R2 sets 1 %.
     - The limit stays at 1 % under the new definition, with the old figure printed beside it (section 1.2).
   * - Well switches never conduct
     - Cross-coupled well switches conduct only above 0.42 to 0.75 V of difference between VPP and VDD, which operation never reaches, so the clamp's well floats a diode drop below the higher rail.
     - The clamp is two series PMOS, each with its well on its own rail (section 1.4).
   * - Idle budget incomplete
     - The budget left out the larger comparator, the detector's share drawn from VPP at twice its value, and the new clock generator, so about 33 of 35 uA with one block unmeasured.
     - Budget recounted (section 2), clk4ph and cmp_sa measured alone at tt after the change.

The reviewer found no fault in the VPP-low detector (its threshold moves from about 47 mV at -40 C to 72 mV at 85 C, and tripping early at wake is harmless), in the clamp width (110 to 130 um of sg13_hv PMOS at L = 0.45 um for 600 ohm at the slow corner), or in start-up at slow (about 2.1 to 2.3 us by hand).
