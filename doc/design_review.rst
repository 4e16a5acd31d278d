.. ============================================================================
.. design_review.rst             Review findings and the runs that cover them
.. ============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design by reviewers who had no part in it, working from the requirements and the plan alone. A second review of the plan added R9. R10 records a start-up failure found in simulation, and the change to the plan that it needs. R25 to R28 come from the review of the third stage (the model, vpp_ctrl and its flow) and from its first simulations. Each finding is listed in the table below with its failing case, its severity, the fix taken, the bench or test that covers it and its result so far. Results name the run that made them and are from the schematic at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - Output switch limited by its threshold at the slow corner: a gate kicked by a VDD driver peaks near 2.6 V and VPP settles near 1.35 to 1.41 V at 50 uA.
     - Blocks open_loop
     - Boost drivers supplied from VPP, so the output gate peaks near the flying node plus 0.83 VPP. The drivers are sg13_lv, not sg13_hv as planned (Design failures, section 3.1).
     - openloop bench at slow; gate peak in the wake bench
     - Met on the schematic, open on the extracted pump. The settled open-loop VPP is 1.4214 V at slow (``signoff sim`` on commit dfe0ffd) and 1.4581 V with the four-times precharge chain (commit 5cbb399), but 1.3485 V on the extracted pump (commit 5cbb399, Design failures, section 3.18). The output-gate peak is 2.48 to 2.65 V over the five corners in the wake bench and 2.74 V open loop at slow, inside 3.3 V.
   * - R2
     - A gate left high after its kick returns charge from VPP when the plate falls, and VPP is held near VDD.
     - Blocks vpp_low and wake
     - Every gate rests at the lower of its nodes, with reset phases from clk4ph. The output gate also has an NMOS pull-down to the flying node (Design failures, section 3.6).
     - wake bench: returned charge under 1 % of the delivered charge
     - Open. Through the switch channels 8.4 % (fast) to 41.3 % (slow) of the delivered charge returns in the worst fired event (``signoff sim`` on commit dfe0ffd). See R13.
   * - R3
     - Trip allocation over its own limit: 26.2 mV of 3 sigma at the plan's values.
     - Blocks trip_spread
     - Comparator offset at most 2.8 mV sigma at its input, kickback at most 3 mV.
     - trip bench, 50 samples at slow (row trip_spread)
     - Met. See R15 for the figures of the redesigned comparator. Referred to the comparator input by the divider ratio 0.6/1.18, the 200-sample sigma of 4.55 mV is 2.3 mV, inside the 2.8 mV allocated.
   * - R4
     - Kickback unequal on the two comparator inputs moves the trip mean 18 mV.
     - Blocks trip_spread and vpp_low
     - 4.5 pF cap_cmim on the divider tap and on VREF inside the comparator.
     - trip bench through 1 kohm, trip_vref0 bench through 0 ohm
     - Met. Means 1.17863 V through 1 kohm (50 of 50 samples) and 1.17870 V through 0 ohm (49 of 50 samples finished), 0.07 mV apart, at slow (``signoff sim`` of the trip and trip_vref0 benches on commit 0499669, before the trip decks set their chgtol).
   * - R5
     - Input boosts without their own gating cost 50 uA, or leave a branch unrefilled after a skipped slot.
     - Blocks idle_current
     - Each branch's refill is gated by its own last decision, held into the next half period.
     - idle bench at tt; flying-node level before each fired event in the wake bench
     - Idle current met: 30.29 uA at tt over one refresh cycle (``signoff sim`` on commit dfe0ffd). Refill is open (see R12).
   * - R6
     - Write-margin target with no room for its 50-sample estimate.
     - Blocks write_margin
     - Cell with a weak pull-up and a 0.3 um access device.
     - wmargin bench, 50 samples at slow
     - Met (``.ci/run`` on commit b705722): mean 0.400 V, sigma 14.7 mV, sigma over mean 0.0367 (mean over sigma 27.2).
   * - R7
     - CPU budget without mismatch samples and fault reruns.
     - CI time
     - System bench kept to about 2.2 us simulated, mismatch only on the trip and write-margin rows.
     - .ci/run prints each bench's CPU time and the wall time
     - Met. ``.ci/run`` on a clean clone of commit 6266b80 took 2229 s of wall time on 8 cores, with 13426 s of ngspice CPU time and 776 s of elapsed time in the samples that print no CPU line; the system bench took 708 s of CPU time at tt. On commit abdc6a3, with the idle bench lengthened to two whole cycles, it took 2296 s, and the system bench 663 s of CPU time at tt. Before, on commit 0bd8f8f, it took 3511 s: the recovery step ran beside the generator's first pass from the start, the generator's idle bench began after 1706 s and took 1252 s, and its planted fault's open loop (532 s) came last. The idle bench now runs at reltol 1e-3 and the recovery runs wait for the generator's idle bench (Design failures, section 4.9). A run with the drawn pump's run and the recovery step at a lower priority (commit db0b469) took 3148 s but failed, as the starved recovery runs passed signoff's 30-minute time-out (Design failures, section 4.8).
   * - R8
     - Efficiency stretch row out of reach with the plan's allocations.
     - Minor
     - None yet. The row is expected to stay unmet.
     - efficiency bench at tt
     - Unmet as expected: 31.4 % at tt (``.ci/run`` on commit b705722).
   * - R9
     - Nothing in the plan brings the output-switch gate to the flying-node peak before its kick. At wake from 0.9 V the gate would start at VPP and get only 0.75 V of drive against a 1.03 V threshold, so VPP would not rise.
     - Blocks wake and open_loop
     - The output-gate reset is an sg13_hv PMOS from the flying node to the gate, driven by an inverter supplied from the gate node. It holds the gate at the flying node from the plate rise to just before the kick, and follows the gate through the kick without a source-gate voltage, so it stays off up to 3.3 V.
     - wake bench from VPP = VDD at every corner
     - Met for wake at every corner: 0.055 us (fast) to 1.021 us (slow), 0.227 us at tt, against 3 us, from VPP = VDD at 50 uA (``.ci/run`` on commit b705722). Start-up from 0 V is still open (R10).
   * - R10
     - Power-up from 0 V with EN high. The clamp is off, VPP reaches only VDD less the clamp threshold (0.43 V at tt with a 24 kohm load), and the VPP-side reset controls cannot turn on the sg13_hv switches, so the pump does not start at 0.9 and 1.0 V (Design failures, section 5.1).
     - Blocks startup
     - Hold the clamp on until VPP is near VDD, with a start-up comparator that has a divider and reference of its own, and a clamp wide enough to carry the load at the slow corner. A version that shared the regulation divider and VREF met start-up at every corner but moved the trip, and was taken out (Design failures, section 5.2).
     - startup bench at every corner; trip bench unchanged
     - Met with the VPP-low detector of R14: 0.095 us (fast) to 0.692 us (slow), 0.269 us at tt (``signoff sim`` on commit dfe0ffd).

2 Review of the first cut
-------------------------

The first cut was measured at every corner on its own benches and on altered copies of them, and its netlists were read by a reviewer with no part in the design. The findings R11 to R18 and what was done about them are listed in the following table. Figures are from the schematic unless they say extracted, and each names its run. The change of plan that these findings led to, and its own review, are in *Architecture changes*.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R11
     - The open-loop bench averaged VPP 1.4 to 1.5 us after a start at VDD, while the pump takes several microseconds to settle. Run for 5 us at slow it reached 1.4018 V, not the 1.2535 V reported.
     - Wrong figure for open_loop
     - The bench starts VPP at 1.45 V, runs 1.5 us, and prints the level that the averages of its last three 0.4 us windows tend to, with the last window's average and the drift beside it. It simulates the drawn pump's extracted netlist in both configurations.
     - openloop bench at slow (rows open_loop of the generator and of the drawn pump)
     - Met on the extracted pump after the changes of *Architecture changes*, section 1.8: 1.4342 V, drift 0.2 mV/us (``signoff sim signoff/pump.toml openloop --corner slow`` on commit 20d1d63). With the 30 um input switch the same bench gave 1.4145 V, the same figure as a run of 2.0 us with 0.5 us windows, and 1.5218 V on the schematic (commit 4cede89), which keeps the 0.10 V for extraction. Before those changes the extracted pump settled at 1.3293 V and the schematic at 1.4581 V.
   * - R12
     - The input-switch gate reached only 2VDD at wake, so the flying node was refilled 468 mV short of VDD at slow.
     - Blocks wake margin and open_loop
     - Bootstrapped 2VDD kick of the input gate supplied from VDD, with a PMOS precharge of its storage capacitor (*Architecture changes*, section 1.1).
     - wake bench: input-gate peak and flying-node level before each fired event
     - Input-gate peak 2.40 V (sf) to 2.87 V (fs), 2.44 V at slow against 2.03 V needed. Leaving out the first event of each branch after enable, whose flying node was never refilled (0.50 to 0.67 V short), the flying node is within 18.4 mV (sf), 24.7 mV (fast) and 29.9 mV (tt) of VDD but 36.3 mV short at fs and 57.2 mV at slow (charge bench, ``signoff sim`` on commit 20d1d63), with 5 pF flying capacitors and a 60 um input switch (Design failures, section 3.22). Open (refill_level).
   * - R13
     - 18.7 to 27.9 % of each event's charge returned from VPP.
     - Blocks vpp_low margin
     - The wake bench splits the returned charge into conduction through the output switches' channels and coupling through their gate capacitance. The output-gate pull-down to the flying node was widened to 60 um.
     - charge bench on the schematic, returned_pct at every corner (make charge, outside CI)
     - Open. Channel conduction returns 3.41 % (fast) to 21.33 % (slow) of the delivered charge, 7.93 % at tt; gate coupling adds 2.1 to 3.0 % that nets to under 0.6 % (charge bench, ``signoff sim`` on commit 20d1d63). It was 8.4 to 41.3 % before the pull-down's gate moved to VPP (commit dfe0ffd). After a kick the output gate stays about 0.5 V above the flying node, because its reset PMOS has a slow gate, so the plate fall leaves the gate 1.1 V above the flying node for about 2 ns. Five resizings of the reset lowered the open loop or raised the return (Design failures, section 3.21).
   * - R14
     - Below about 0.7 V the VPP-supplied drivers cannot drive the switches, so the pump never restarted after power-up with EN high, a load pulse or a stopped clock.
     - Blocks startup
     - vpp_det, a PMOS current comparator of VPP against VDD with its own 3 Mohm bias, holds the clamp on while VPP is 39 to 83 mV under VDD (slow to fast) with EN high. It draws 0.47 uA from VDD and 0.33 uA from VPP at tt.
     - startup bench at every corner (row startup); recover bench (clock pause of 2.5 us, then 500 uA for 0.5 us), held to 3 us at every corner by ``.ci/run``, because signoff runs no bench without a row
     - Start-up met at every corner on the extracted pump: 0.0686 us (fast) to 0.6321 us (slow). Recovery met at every corner: 0.079 to 0.433 us after the clock pause and 0.066 to 0.441 us after the load pulse, with VPP at its lowest 0.77 V at slow after the clock restarts (``.ci/run`` on a clean clone of commit 0bd8f8f). The recover bench starts from a VDD ramp (Design failures, section 3.17).
   * - R15
     - Trip sigma 7.8 mV on 200 samples at slow, about 1 mV of margin, and 2 of 200 runs stopped with a time step too small.
     - Blocks trip_spread margin
     - Current-limiting tail (0.7 um by 1 um) for gm/ID near 20 in the input pair, input pair 12 um by 0.75 um, regenerative NMOS 2 um by 0.3 um. The trip decks set chgtol to 0.1 fC (Design failures, section 2.6).
     - trip bench, 50 samples at slow (row trip_spread); ``make trip200`` outside CI
     - Met. On 200 samples at slow no run failed, the mean is 1.17930 V and sigma 4.55 mV, so 1.1656 to 1.1930 V (``make trip200`` on commit 5551d99). The row's own 50 samples give 1.17866 V and 4.70 mV (``signoff sim`` with chgtol of 0.1 fC on commit 0e9a464). The decision takes up to 7.5 ns at slow, against 3 ns before.
   * - R16
     - clk4ph was a line of starved delay taps, which took 4.8 ns of each 10 ns half at slow.
     - Blocks open_loop margin
     - Two cross-coupled NOR gates with two RC delay elements (rppd and cap_cmim, 2.4 times slower at slow than at fast) in each feedback path, phases nested one element apart, per-branch gating kept.
     - timing bench at fast, fs and slow against 0.5 ns for the smallest gap and 4 ns for the transfer window, outside the sign-off run (timing_rows in the pending list)
     - On the extracted pump the output-gate reset comes on 0.507 ns after the kick falls at fast, but the input kick rises 0.329 ns (fast) and 0.473 ns (fs) after the input reset is released, and the transfer window at slow is 3.997 ns against 4 ns (``signoff sim`` on commit ba4d318). Open (timing_rows).
   * - R17
     - system.vpp_min_v is the band-entry level itself.
     - Minor
     - The system bench also prints the lowest VPP from the first skipped event to the end (vpp_reg_min_v).
     - system bench at every corner
     - 1.1748 V (fast) to 1.1814 V (sf), 1.1778 V at tt (``.ci/run`` on a clean clone of commit 0bd8f8f, extracted pump).
   * - R18
     - The 10 um clamp held VPP at 0.678 V at slow with a 24 kohm load, and its n-well was forward-biased whenever VPP was under VDD.
     - Blocks wake from standby and startup
     - Two sg13_lv PMOS of 30 um in series, each with its n-well on its own rail. The wake bench ramps VDD with EN low and the load on, and enables at 1 us.
     - wake bench, standby deficit and wait
     - VPP is 6.5 mV (fast) to 12.6 mV (slow) under VDD when EN rises, and reaches 30 mV of VDD 0.09 to 0.33 us after VDD settles (``signoff sim`` on commit dfe0ffd).

3 Review of the drawn pump
--------------------------

The landed design with the drawn pump was run at every corner and on altered copies of its benches, and its netlists were read by a reviewer with no part in the design, who measured every device's terminal voltages over a wake into regulation on the pump's schematic at fast and slow. The findings R19 to R24 and what was done about them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R19
     - In the 2VDD input-kick driver, the sg13_lv output PMOS XMU saw 1.74 V drain to source at fast (1.58 V at slow) for about 100 ps on every refill kick while it carried about 0.7 mA, because the boost plate lifted ST before K had left 0 V.
     - Device rating on every event
     - XMU became an sg13_hv PMOS gated from MG, so that with XMD it forms an inverter supplied from ST that switches one gate ahead of the boost plate at both edges (Design failures, section 3.23). Every sg13_hv device of the pump is drawn at its rated length, 0.6 um for NMOS and 0.5 um for PMOS.
     - stress bench at every corner (rows lv_vgs, lv_vgd, lv_vds, hv_vgs, hv_vgd, hv_vds, hv_length)
     - Met at every corner. The largest sg13_lv terminal difference is 1.444 V (fast, the drain-source voltage of the input-reset inverter's PMOS XBJA.XP), and 1.33 to 1.42 V at the other corners; the largest sg13_hv one is 2.877 V (fs, XNRI), and no sg13_hv device is shorter than its rated length (stress bench in ``.ci/run`` on a clean clone of commit 461f6fc, pump schematic).
   * - R20
     - The drain of the output-gate reset PMOS XMRO at the flying node was forward-biased into its n-well on the gate by 1.02 V at fast on every plate rise, about 41 fC a rise: substrate injection beside the n+ switches. The gate also lagged the flying node on the plate fall, so the output switch returned charge from VPP.
     - Latch-up trigger on every event
     - None found. Three wells of XMRO's own, held at or above both the flying node and the gate, failed on the schematic, because the well must hold the gate's peak between events without losing a threshold (Design failures, section 3.29). The gate's charge on each plate rise crosses XMRO's channel, so a tie with under 0.3 V of drop needs about 200 ohm or a plate edge three times slower than the window at slow allows (same section). The sg13_hv pull-down XMND at its rated length raised the returned charge at slow from 21.3 to 26.0 % (section 3.31).
     - stress bench at every corner (row junction); charge bench (make charge)
     - Open. XMRO's drain is 0.96 V (tt) to 1.23 V (slow) forward into its well on every plate rise (same run). The returned charge at slow is 26.0 % (charge bench, schematic, working tree of commit efecc52).
   * - R21
     - XPG and XMU drains 0.70 and 0.50 V forward into the ST well when the boost plate fell; an undershoot of the level shifter's YN to -0.33 V put 1.56 V on its keepers at slow; the clamp's middle node floated 0.46 V above VPP in regulation, and XMCP's source junction reached 0.65 V during the VDD ramp.
     - Device rating and junctions
     - XMD pulls K down with XMU nearly off before the boost plate falls, the plate falls more slowly and XPG is 8 um (section 3.24). An sg13_lv NMOS from VPP gated by AN lifts the level shifter's YN as A falls (section 3.25). Both clamp devices share one n-well on CM (section 3.30). The precharge PMOS XMP is still 0.62 V forward during the VDD ramp at slow, and three attempts are recorded (section 3.32).
     - stress bench at every corner (rows junction, lv_vds)
     - Mended for XPG, XMU, the level shifter and the clamp: the level shifters' PMOS see at most 1.37 V (slow) with VPP at its regulated level. Open for XMP, 0.62 V (slow) to 0.29 V (fast) during the VDD ramp, and for the input-gate reset PMOS XMRI, which has no path to VDD until the reset control on VPP works (same run).
   * - R22
     - The recovery and timing benches were kept out of the sign-off run under a 'tool:' reason, but signoff runs and judges a project's own rows at every corner. Recovery was held by a stand-in script in ``.ci/run``, and timing by nothing.
     - Checks missing from the sign-off
     - Own rows recover_clock, recover_load, timing_gap and timing_window in the generator's configuration, judged at every corner. The stand-in script and its test were removed. The timing bench's plate-rise measure no longer takes the refill bump on the plate node. The input kick's release comes from a tap at half of clk4ph's first delay element, and the output-gate reset control's pull-up is 0.8 um (sections 3.27 and 4.10). The input-gate reset still comes on after the plate rises at every corner (section 3.28). Two changes of pump_drv's reset path brought it before the plate rise at every corner on the schematic, but by less than 0.5 ns at tt, fs and fast, as the kick falls only 0.86 ns before the plate rises at fast, and the faster kick fall that met every gap put an lv PMOS at 1.57 V (section 3.33). Neither was kept, so the row of all gaps stays open, and a row of the output switch's own gaps (timing_output_gap) holds the sequence that the planted clk4ph fault breaks.
     - signoff run of the generator's configuration
     - Recovery met at every corner: 0.0871 to 0.4620 us after the clock pause and 0.0487 to 0.4316 us after the load pulse (commit 461f6fc), and 0.0863 to 0.4315 us after the shorter 1.0 us pause and 0.0766 to 0.4317 us after the pulse on commit 3731ddb. Timing: the output switch's smallest gap is 0.5133 ns (fast) and the window 4.0332 ns (slow), met; the smallest gap of all is -5.3150 ns (slow) to -0.7252 ns (fast), the input-gate reset after the plate rise, open with three attempts (``.ci/run`` on a clean clone of commit 461f6fc, extracted pump).
   * - R23
     - ``make`` on a fresh clone stopped in the layout script, as the kit's Python had no gdstk, and every simulation target rewrote the committed layout picture.
     - Set-up
     - ``make setup``, which every target that needs Python depends on, installs the packages of ``requirements.txt`` and gdstk in the kit's Python. The layout picture has a target of its own, ``make picture``.
     - ``make`` and ``make test`` on a fresh clone with an empty HOME
     - Met. On a fresh clone of commit 68b6618 with an empty HOME, ``make`` installed the packages, drew the layout, ran the system bench at tt (no error) and drew the plots, ending with exit 0, and ``make test`` ended with 94 passed and LOCK PASS. On the clone of commit 461f6fc before it, ``make`` stopped in the plot script, which read four columns where the system bench writes five, and the script was mended.
   * - R24
     - CI used 12834 s of ngspice CPU time on 8 cores before the model, logic and flow benches, and a machine may have 2 cores within the 120-minute limit.
     - CI time
     - The wake bench runs at reltol 1e-3 (0.4317 us against 0.4307 us at slow), the recovery bench's load pulse comes 0.57 us after band entry at slow instead of 2 us, the system bench writes and searches before its load steps and ends at 0.95 us instead of 1.41 us, and the planted clk4ph fault is aimed at the short timing bench instead of the open loop. The new stress bench runs at reltol 1e-3. Then the recovery bench's clock pause became 1.0 us instead of 2.5 us and its load pulse comes 0.6 us after the restart, the wake bench raises EN at 0.6 us instead of 1 us and stops 0.3 us after band entry instead of 0.6 us, the stress bench drops EN at 0.9 us, the efficiency bench averages from 0.5 us and ends at 1.3 us, the open loop runs 0.9 us with 0.25 us windows, and each trip sample prints its CPU time. A larger time-step cap, trapezoidal integration, reltol 1e-3 on the timing bench and fewer simulations at once were tried and not kept (Design failures, sections 4.14, 4.16 and 4.17).
     - ``.ci/run`` prints each bench's CPU time and the charged total against a budget of 9000 s
     - Open. ``.ci/run`` on a clean clone of commit 461f6fc took 3582 s of wall time and was charged 23397 s without the idle run, against 9000 s. On a clean clone of commit 3731ddb, with at most eight simulations at once, it took 5399 s and was charged 29079 s with the idle run (2714 s), as the same decks cost more CPU time in that run: the system bench 6957 s against 4577 s, the start-up bench 2166 s against 1672 s. The shortened benches took less where their runs were comparable: the two open loops 1289 s and 1380 s over 0.9 us, against about 1450 s each over 1.5 us, and the recovery bench 5965 s against 6297 s. On a clean clone of commit bc9f77a, with the model, logic and flow benches and the idle bench over two refresh cycles (9.4 us), it took 5421 s and was charged 28545 s, the model bench 519 s of it. The CPU time of a run depends on what shares the machine with it, so the budget stays open in ``signoff/pending``.
   * - R25
     - The comparator's latch holds its last decision while EN is low. After EN is toggled in regulation, the first decision that vpp_ctrl sees in the new wake is the skip of the last regulation, so READY rises with VPP near VDD.
     - Wrong READY
     - vpp_ctrl counts skips only after the synchronised EN has been high for two periods (Design failures, section 6.1).
     - ctrl bench: EN toggled in regulation and during a wake, VPP in the band whenever READY is high
     - Met. ``ctrl.failures`` is 0, and READY rises 11 to 12 periods after EN with VPP at 1.196 V (model at its tt parameters, ``signoff sim signoff/lilvpp.toml ctrl`` on commit a31c0e2 with the 50 uA step held 1500 periods). The first version counted 2 failures.
   * - R26
     - vpp_ctrl samples UP once a period, at the rising edge, so it sees branch A's decisions only. A load that takes one event a period can lock into A firing and B skipping, and FAULT then sets after 1024 periods with VPP in the band.
     - False FAULT
     - None. One event lifts VPP by 12.6 mV at tt and 6.4 mV at slow at 1.20 V (the model bench's fitted charge over its fitted reservoir), so the lock needs 127 uA at tt and 71 uA at slow, beyond the 50 uA of the specification. At 50 uA the pump fires about one slot in five at tt and one in three at slow, so branch A's slots see skips. Above those loads FAULT reports an overload, which is its purpose.
     - ctrl bench: 50 uA held for 1500 periods, longer than the FAULT count
     - Met at the model's tt parameters: READY stays high and FAULT low (``signoff sim signoff/lilvpp.toml ctrl`` on commit a31c0e2). The lock itself was not run in the model.
   * - R27
     - The plan takes the loop latency as one event. The model bench's block runs give 7.26 ns from a CLK edge to the comparator clock and 5.19 ns more to the latched decision at slow, 12.45 ns in all, so the decision misses the next edge and the latency there is two events.
     - VPP highest budget
     - None. The highest VPP allocation assumed one event of 20 mV at fast, where the delay is 4.60 ns and the latency one event. At slow an event is 6.4 mV, so two events stay inside the same allocation.
     - system bench, vpp_max at every corner; model bench delays at each corner
     - Met. vpp_high is 1.2270 V at slow and 1.2464 V at fs (``.ci/run`` on a clean clone of commit 3731ddb, extracted pump). The delays come from ``signoff sim`` of the model bench at slow and fast on the working tree of commit 1f56885.
   * - R28
     - The model's load is an ideal current, so an overload beyond the pump takes the model's VPP below ground while the ctrl bench waits for FAULT.
     - Model range
     - The model's VPP stops at 0 V, where a real load stops drawing (Design failures, section 6.2).
     - ctrl bench, 2 mA overload
     - Met. FAULT sets 1026 periods after the last skip with VPP at 0.03 V (commit a31c0e2 with the floor).
   * - R29
     - README and datasheet listed RST_N, READY and FAULT as lilvpp ports; its netlist has none, and UP is internal.
     - Documents
     - Separate vpp_ctrl port table; vpp_ctrl stated unconnected.
     - README and datasheet, sections 1 to 3
     - Met; no circuit change.
