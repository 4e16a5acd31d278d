.. ============================================================================
.. failures.rst                  Design failures met and how they were fixed
.. ============================================================================

Design failures
===============

Each failure below was met in simulation on the schematic. The cause and the fix are given for each, so that the same mistake is not made again.

1 TCAM row
----------

1.1 Search lines too slow at tt
   The first search-line drivers were NOR gates with series PMOS, and one inverter of SE drove all 32 NOR inputs. The matchline had not fallen by the sense edge, so the one-bit mismatch read as a match. The drivers became a NAND followed by a 3 um PMOS inverter, with a buffered SE.

1.2 Matchline discharge too weak
   With 0.3 um compare devices the matchline fell too slowly, and the sense margin was estimated from a wrong drive strength. The simulated drive is 227 uA/um (NMOS) and 121 uA/um (PMOS) at tt, and 105 and 59 uA/um at the slow corner. The compare devices were widened to 0.5 um, the sense inverter was set to trip high, and SENSE was moved to 2.5 ns after SE.

1.3 Enable buffers too slow at the slow corner
   The two-stage WE buffer took about 1 ns into 250 fF of NAND inputs, and the MATCH gate had not settled when it was sampled (cam_errors = 1). WE and SE now have four-stage buffers with a fanout of about three, and the MATCH gate and SENSE inverter were made larger.

1.4 Bench mistakes
   The first match key mismatched column 14, and ngspice does not accept a measure name after ``at=``. The deck generator now asserts that the match key matches the pattern and that the mismatch key does not, and the measures use ``find ... when``.

2 Comparator and divider
------------------------

2.1 Metastable latch at start
   The symmetric SR latch came out of the operating point at mid-rail (UP at 0.85 V at the slow corner). Skewed sizes were unreliable and started it in the wrong state at tt. A ``.nodeset`` inside the cell gives it a defined start, and the first decision overrides it.

2.2 Hysteresis from latch loading
   A NAND latch driven straight from the StrongARM outputs loaded them differently in each latch state. This gave about 2 mV of hysteresis at the input and moved the trip 4 mV high at VPP. Buffer inverters on both outputs removed it, and the trip at the slow corner moved from 1.1841 to 1.1799 V.

2.3 Slow latch path
   A NOR latch with series PMOS took about 1.1 ns after the decision at the slow corner. Each latch node is now set by one device gated straight from the StrongARM, with a weak keeper, which takes about 0.5 ns.

2.4 Slow regeneration at the slow corner
   Both outputs stalled near 0.5 V, close to the threshold, and wider or shorter regenerative devices made it worse. The regenerative pair now uses L = 0.3 um and the input pair a W/L of 20.

2.5 Trip bench CPU time
   A ``.tran`` step of 20 ps forced 20 ps steps, and one mismatch sample took 185 s. With a 5 ns step the clock edges set the time step.

2.6 Time step too small near a balanced decision
   About one slow mismatch run in a hundred stopped with "timestep too small" at VREF during a slow decision, and neither a 1 Tohm shunt on every node (``rshunt``), gate resistors, a series-pair SR latch nor either plate of the VREF capacitor on VREF changed the rate. VREF was not the cause: it is the first node of the deck that no source holds, and with the sources listed last the same run named VPP. While both latch outputs sat near 0.4 V, the time step grew to 0.6 ns, close to the latch's regeneration time of 0.6 ns, so each step tripled the difference of the outputs. The next, longer trial step met the point where Gear integration of that growing mode is singular, Newton diverged (the rppd models warned of more than 1e10 V on their gates), and smaller steps did not recover, down to 6e-21 s; more Newton iterations (``itl4=50``) did not help either. The truncation check had let the step grow because the default ``chgtol`` of 1e-14 C exceeds every charge on the latch nodes, which carry 0.1 to 1 fC. With ``chgtol=1e-16`` the same decision takes steps of at most 0.35 ns, and both stopped runs finish with the trip that a 50 ps step limit gives, within 4 uV. The option took the wake bench at tt from 4.9 to 11.8 min when set for every bench, so it is set in the trip decks alone, which take three times as long.

2.7 Tail that limits current starves the latch
   A 0.5 um by 2 um tail cut the regenerative pair's share of the trip offset from 0.58 to 0.23 V/V at VPP, but the same tail starved the latch, and a decision took 5.9 ns at the slow corner. The tail became 0.7 um by 1 um with a 2 um by 0.3 um regenerative NMOS.

2.8 Longer regenerative devices
   Regenerative NMOS of 2 um by 1 um and PMOS of 1.5 um by 0.5 um raised the offset sensitivity to 0.89 V/V, because the longer devices have a lower threshold and a higher gm/ID, and the decision took 5.7 ns at slow with 37 % more current. Not taken.

2.9 Double-tail and self-timed comparators
   A double-tail comparator with its latch tail on the inverted clock decided in 2.6 ns but drew 6.0 uA at slow in crowbar current. With the latch tail gated from the preamplifier outputs it decided the wrong way, because the falling reset gates coupled more than their release. A tail switched on from the integrating nodes decided in 3.9 to 4.6 ns but drew 6.9 to 7.8 uA at tt. None was taken.

3 Pump, drivers and clock generator
-----------------------------------

3.1 Boost drivers of sg13_hv on VPP too slow at wake
   With the kick drivers, level shifters and reset controls built of sg13_hv and supplied from VPP, every VPP-side edge took 3 to 5 ns at tt while VPP was near VDD (sg13_hv threshold 0.64 V at tt and 0.74 V at the slow corner). Each event delivered too little, VPP fell below VDD, the drivers slowed further and VPP collapsed at tt and at the slow corner. The VPP-side stages are now sg13_lv, which is inside its 1.5 V rating while VPP is regulated. The open-loop bench, which is not regulated, then places sg13_lv devices on VPP, and this is listed as open.

3.2 Inverting delay tap
   The first delay cell had a starved inverter and two restoring inverters, so each tap inverted the clock and every phase came out wrong. The tap is now the starved inverter and one restoring inverter.

3.3 Delay taps too long
   A starved inverter with L = 1 um into 30 fF gave 1.8 to 3.6 ns at tt, so the output kick never fitted into its half period. The tap is now L = 0.5 um with the PMOS 3.5 times the NMOS into 15 fF: 0.6 ns at tt, 0.45 ns at the fast corner, about 1.6 ns at the slow corner.

3.4 Five taps left no refill window at the slow corner
   With five taps the refill kick lasted about 1.5 ns at the slow corner and the flying node was refilled to only 0.23 V. The sequence now uses three taps: plate at tap 1, reset release at tap 2, output kick at tap 3, and the mirror of this at the CLK edge that ends the event.

3.5 Input-gate reset left the gate below VDD
   An NMOS reset from VDD to the input gate, turned on by the flying node, left the gate at the flying node less a threshold (about 0.6 V), so the refill kick reached only 1.6 V and the flying node was not refilled. The input gate now has the same bootstrapped PMOS reset as the output gate, driven from its own reset phase.

3.6 Output gate left high as the plate fell
   The bootstrapped PMOS reset alone could not pull the output gate down as fast as the flying node fell with the plate, so the output switch returned charge from VPP (3.7 % of the delivered charge at tt). An sg13_hv NMOS from the gate to the flying node, driven by the reset control, now pulls the gate down with it, and the plate falls in 0.7 ns instead of 0.2 ns.

3.7 Operating point without a DC path
   The boosted gates and flying nodes have no DC path, and the operating point did not converge. The configuration sets ``rshunt=1e12`` for every run.

3.8 Delay element slower in the circuit than alone
   The first RC delay element of the NOR-based clk4ph gave 0.75 ns at the fast corner in the circuit against 0.5 ns alone, because its output inverter was too small for its load. It now has a 1.2 um by 0.6 um output inverter, with the rppd length set again.

3.9 Non-overlapping pair fed one element behind the clock
   Feeding the NOR pair from a delayed copy of the clock cut the refill kick at the slow corner to about 2 ns, and the flying node reached only 0.79 V. The pair now takes the gated clock directly.

3.10 Slow fall of the 2VDD kick
   A minimum NOR gate drove 60 fF of pull-down gate, and the input-gate kick fell in 4.7 ns at slow. It is buffered, and the pull-down is driven from the phase three gates after it falls.

3.11 Gated clock from minimum gates
   About 30 fF of fan-out on the gated clock gave 1 ns of lag at slow. The gated clock now has gates four times the minimum size.

3.12 Wider output-gate reset lost the kick
   An output-gate reset PMOS (XMRO) of 24 um could not be turned off by its weak gate pull-up, the output kick was lost and VPP stuck at 0.92 V. It went back to 6 um.

3.13 Channel-current figure read zero
   The kit's model gives the output switch's channel current as a magnitude, so the returned-charge split read 0 %. The sign is now taken from the flying node against VPP.

3.14 Clamp of 20 um a device
   With two 20 um devices in series VPP was still 39 mV under VDD 0.5 us after VDD settled at slow. They are 30 um each, and the wake bench enables at 1 us.

3.15 Slower plate fall
   Slowing the plate fall to help the output gate follow the flying node cut the gap from plate fall to reset release to 0.29 ns at fast. It was put back.

3.16 First VPP-low detector
   The first detector tripped 57 to 119 mV under VDD and drew 2 uA. A 3:1 pair with a 3 Mohm rhigh bias trips 39 to 83 mV under VDD and draws under 1 uA.

3.17 Recover bench stopped in its operating point at sf
   The recover bench started with VPP set to 1.20 V and EN high, and its operating point did not converge at sf. It now ramps VDD from 0 V with the clock stopped, which reaches the same state, and recovers at sf in 0.41 us after the pause and 0.40 us after the load pulse.

3.18 Extracted pump without its input kick
   The drawn pump settled at 0.585 V open loop at slow where the schematic gave 1.434 V. The precharge chain of the 2VDD kick driver, minimum inverters into the 40 fF lift capacitor and 13 to 16 fF of drawn wiring, switched late, so the precharge PMOS was still on while the boost plate rose and dumped the boost into VDD. The input-gate kick then peaked at 0.47 V instead of 1.74 V. Four-times inverters in the chain raised the extracted figure to 1.3485 V, still short of 1.40 V.

3.19 Extracted pump short of its open-loop row
   The drawn pump settled about 110 mV below its schematic at slow (1.344 V against 1.4585 V, limits of the window averages from 1.35 V). Every stage supplied from VPP takes its switched charge from the pump's own output each event, so drawn wiring on those nets acts as extra load. Halving the extracted capacitance of the output kick, the output gate and the two reset controls raised the level by 50 mV, and halving every extracted capacitance by 80 mV. Drawing the output kick stage beside the core cut its net from 43 fF to 19 fF and gave 7 mV. Also drawing the reset and input-reset shifters beside the core lost 27 mV, because the input-reset release JX and the shifters' own nets grew longer, so that move was put back.

3.20 Reset NMOS of the output gate switched from VPP
   The 60 um NMOS that pulls the output gate down to the flying node had its gate on the reset control, so about 0.15 pF was charged from VPP every event. While the plate is up the flying node is at or above VPP, so the NMOS is off with its gate on VPP as well. With the gate tied to VPP the extracted open loop rose by 27 mV, and with the flying capacitors at 5 pF instead of 4 pF by another 36 mV.

3.21 Returned charge against open loop
   At slow the output gate is left about 0.5 V above the flying node after the kick falls, because the reset control RO rises about 1.2 ns after the kick and RC then takes about 1 ns to fall, as XNRC is driven from RO near 0.9 V at wake. When the plate falls the gate is still 1.1 V above the flying node, and the switch conducts up to 641 uA back from VPP for about 3 ns. The worst events are the first after enable, where VPP is near VDD and the flying node droops most. Five resizings of the reset were tried on the schematic with the output-gate pull-down still on RO, and none was kept (scratch runs of the wake and open-loop decks at slow on commit a799f10):

   - XMRO 24 um, XPRC 2 um by 1 um and XNRC 8 um brought the return in regulation to about 0.1 %, but the first events after enable still returned 16.9 %, and open loop fell to 1.4049 V, as the larger RC node takes charge every event.
   - XNRC 24 to 64 um with a stronger reset control gave 0.06 to 1.3 % at slow, but RC then lagged the gate during the kick at VPP = 1.45 V, XMRO conducted, and open loop fell to 1.30 to 1.37 V.
   - A stronger XPRC kept more of the kick at wake, and the deeper droop of the flying node raised the return to 6 to 8 %.
   - XMRO 48 um with XPRC 4 um by 1 um did not pull RC up to the gate before the kick, and the gate peak in regulation fell from 2.61 to 2.47 V.
   - XMND 30 um raised the return at wake from 0.9 to 2.7 %.

   A fix needs a reset that pulls the gate to the flying node without fixed capacitance on RC, or a gate drive above VPP for the pull-down. With the pull-down's gate on VPP (section 3.20) the return at slow is lower (charge bench) but still above 1 %.

3.22 Refill limited by the plate pull-down
   The refill current, up to 1.3 mA at slow, flows through the plate driver's pull-down, so the plate node rises by about 0.25 V, and late in the refill the path is about 80 ohm of the input switch in series with about 170 ohm of that pull-down. An input switch of 60 um with a 0.86 pF boost capacitor refilled later events within 32.0 mV at slow (53.3 mV before) and 38.6 mV at fs (wake bench, schematic, on commit a799f10 with only those two devices changed, a trial that was not merged), still short of 30 mV. Widening the switch further to 72 or 84 um gained about 1.5 mV per 12 um. With the 5 pF flying capacitors of section 3.20 and the 30 um switch later events at slow were 89.4 mV short, so the 60 um switch and its 0.86 pF boost capacitor were taken into the drawn pump: 57.2 mV short at slow, 36.3 mV at fs and 29.9 mV at tt (charge bench, schematic, commit 20d1d63). The drawn pump's open loop rose to 1.4342 V at slow.

3.23 Output PMOS of the 2VDD kick over its rating
   The sg13_lv output PMOS XMU of the input-gate kick driver had its gate on VDD and began to pass ST only once ST was 0.4 V above VDD, while XMD still held K low. K therefore sat near 0 V as the boost plate lifted ST, and XMU saw 1.74 V at fast. An sg13_hv PMOS with its gate on VDD does not turn on at slow (threshold about 0.9 V), so XMU became an sg13_hv PMOS gated from MG, and with XMD it forms an inverter supplied from ST that switches one gate ahead of the boost plate at both edges.

3.24 K and PG left above ST as the boost plate fell
   ST fell with the boost plate in about 0.1 ns at fast, and K and PG could follow only through XMU and a 2 um XPG, so their drains were forward-biased into the ST well by 0.50 and 0.70 V. XMD now pulls K down with XMU nearly off one gate before the plate falls, the plate's pull-down XN4 is 1 um so that the plate falls more slowly, and XPG is 8 um.

3.25 Level-shifter node under VSS
   When A fell, YN floated at 0 V and was pulled to -0.33 V at slow through XN1's gate-drain capacitance and the channel forming in XP1 as Y fell, which put 1.56 V on XP1 and XP2. An sg13_lv NMOS (XNU) gated by AN now lifts YN as soon as A falls. With its drain on VDD it forward-biased XP1's drain by 0.34 V while VPP lagged VDD at power-up, so its drain is on VPP.

3.26 KL coupled past its rails
   With XKP and XKN at their rated lengths and a faster K edge, KL was coupled 0.33 V below VSS at fast and 0.30 V above VDD at slow. A 15 fF cap_cmim on KL holds it, and KL now rises about 1 ns later at slow.

3.27 Input kick close behind the input-gate release
   The input-gate reset release (first delay element) and the 2VDD kick (second element) pass through drivers of about equal delay, so the kick rose 0.343 ns after the release at fast and 0.493 ns at fs. The release is now taken from a tap at about half the first element, which gives 0.633 ns at fast. A separate half element on SA and SB slowed their edges and cost window at slow (3.998 ns), so the tap hangs on the first element's driven node, with the first element's rppd at 61 um and the second's at 51 um.

3.28 Input-gate reset after the plate rise
   pump_drv holds the input-gate reset released until the 2VDD kick is down and then one delay element longer, so the reset comes on 1.09 ns (fast) to 4.30 ns (slow) after the kick falls, after the plate has risen at every corner. At slow the path is 1.5 ns for KL, 1.4 ns in the delay element, 0.7 ns in the NAND and 1.16 ns in the VPP level shifter and inverter, while the plate rises 1.20 ns after the kick falls. The input switch is already off by then, as its gate has come down with the kick. Three changes of clk4ph were tried and none was kept (timing bench, extracted pump, fast and slow): ending the refill kick straight from the gated clock gave +0.007 and -2.053 ns with a window of 4.013 ns at slow; the plate one element later gave 0.460 and -1.263 ns but a window of 2.479 ns at slow; both together gave 0.747 and -0.259 ns with a window of 2.460 ns. A fix needs the reset path in pump_drv to come on within about 0.6 ns of the kick's fall at slow.

3.29 Output-gate reset PMOS forward into its well (three attempts)
   XMRO ties the output gate GO to the flying node F with its n-well on GO. At the plate rise F steps about 1.06 V above a GO that follows only through XMRO's channel (about 2 kohm into 0.9 pF), so XMRO's p+ drain at F is forward-biased into the well by 1.02 V at fast and 1.00 V at slow on every event. At the kick GO rises 0.75 to 1.0 V above F within about 0.3 ns, so a well of its own must hold GO's peak between events. Three such wells were tried on the schematic (scratch copies of the charge bench with every branch node saved, fast) and none was kept:

   - A cross-coupled well pair between F and GO with 0.2 pF from the plate: each PMOS discharges the well once its gate is a threshold below it, so the well followed the higher node only when F and GO differed by a threshold and floated otherwise. In standby the well sat 0.48 V under F, and at the kick GO was 0.38 V above it in regulation and 0.83 V in the first events.
   - A peak holder charged from GO during the kick through a 1 um PMOS gated by the inverse of RC, with an NMOS from VDD for the first charge, 0.2 pF from the plate and 60 fF from the kick: each kick fall and plate fall coupled the well down while the PMOS still conducted into GO, and F and GO rose 0.25 and 0.39 V above it in regulation, 0.71 and 0.82 V in the first events.
   - The same with a 2 um charging PMOS, a skewed inverter and 100 fF from the kick: the inverter output was coupled below VSS at the kick fall and the well emptied into GO, 0.55 and 0.63 V forward.

   GO's lag on the plate rise also keeps the open-loop gate peak at fast at 3.13 V, so a tie fast enough to remove it would push GO towards F plus 0.83 VPP, about 3.4 V in open loop at fast, past the 3.3 V rating. The fault stays open. The charge that GO takes from F on each plate rise, about 0.9 pC, has to cross XMRO's channel, and the drop across that channel is the forward bias of its p+ at F. Holding it under 0.3 V with the 0.6 ns plate edge needs a tie of about 200 ohm, a device near 60 um whose gate the inverter supplied from GO can't drive, or an edge about three times slower, for which the 4 ns window at slow has no room. A well node held at the higher of F and GO must follow GO's kick as well, and its capacitance then comes off the kick's ratio.

3.30 Clamp well on a rail
   With XMCD's n-well on VDD, the gate edge at enable charged the clamp's middle node CM above VPP and nothing discharged it at -40 C, so CM sat 0.49 V above VDD in regulation at slow with XMCD's drain forward-biased, and XMCP's source junction reached 0.65 V during the VDD ramp with its well on VPP. Both devices now share one n-well on CM, so no p+ area sits above its well in regulation. During the VDD ramp at slow XMCD's source is 0.29 V above the well.

3.31 sg13_hv NMOS lengthened at the same W/L
   XMND, XNRC and XNRI went from 0.45 to 0.6 um, the length for which the kit states its 3.3 V rating, with their widths scaled for the same W/L. The longer devices have a higher threshold, and XMND at 80 um by 0.6 um gives 43 to 78 % of the former current near threshold, so the output gate follows the flying node down more slowly and the returned charge at slow rose from 21.3 to 26.0 % (charge bench on the schematic). Matching the drive near threshold would take 110 to 160 um, whose capacitance on GO is taken from VPP at every kick, so it was not tried.

3.32 Precharge source of the 2VDD kick forward during the VDD ramp (three attempts)
   At slow nothing in the kick driver's chain works until the plate logic settles near 0.63 V of VDD, and until then ST follows the boost plate at 0.38 of VDD, so the VDD source of the precharge PMOS XMP is 0.62 V forward into its n-well on ST (0.29 V at fast). Holding PG at VSS from the start (a scratch circuit with an ideal pull-down) still left 0.27 V, and diode-connected lv devices from VDD to ST left 0.51 to 0.54 V, so a PG pull-down alone cannot mend it. Three attempts gave XMP an n-well of its own (WP) on a 200 kohm rhigh to VDD with an sg13_hv PMOS from ST to WP (stress bench, schematic, slow and fast). All three kept the ramp within 0.1 V, but WP fell behind ST on the 3 V/ns plate edge: 0.34 and 0.35 V with a 2 um PMOS gated by PQ, 0.33 and 0.34 V gated by MG, and 0.42 and 0.41 V with an 8 um PMOS, whose gate-to-body capacitance pulled WP down with MG. None was kept. A plate that rests at a defined level while VDD ramps may remove the cause.

3.33 Input-gate reset path in pump_drv (two attempts, not kept)
   After the three clk4ph changes of section 3.28, the reset path itself was changed on the schematic (timing bench with ``--schematic`` at every corner). KL's pull-up became an lv PMOS gated by A2, so that KL rises as K passes the threshold of the hv NMOS that holds it low, instead of through an hv PMOS gated by K that barely turns on at slow, and the delay element and the J inverter took long NMOS. The input-gate reset then came on before the plate rose at every corner, but by 0.526 ns (slow), 0.592 ns (sf), 0.463 ns (tt), 0.304 ns (fs) and 0.345 ns (fast), and XPRI's drain junction at wake rose from 0.293 V to 0.322 V at slow. The 2VDD kick falls only 0.86 ns (fast), 1.03 ns (fs) and 1.18 ns (tt) before the plate rises, so two gaps of 0.5 ns leave no room for the 0.2 ns by which any delay stage spreads from fast to fs and tt. A faster kick fall on top (XMD 162 um driven by six inverters, XPG 16 um) met every gap at every corner (0.505 ns at fast), but the sharper MG edge coupled K 0.36 V below VSS through XMD's gate-drain capacitance, which put XBJA's lv PMOS at 1.57 V and three junctions above 0.3 V at fast. Neither was kept. The gap needs about 0.3 ns more between the kick's fall and the plate's rise at fast, fs and tt from clk4ph, without taking it from the window at slow.

6 Layout
--------

6.1 Buried layer slivers (NBL.a)
   The ntap1 PCell draws its own nBuLay, which partly overlapped the one the deck derives from wide n-wells and left slivers under 1 um. The n-well now reaches 1.3 um past every ntap1.

6.2 P+ too far from an n-well tie (LU.a)
   Long PMOS well groups had one ntap at an end. Ntaps are now placed inside long groups.

6.3 Via4 arrays past their metal
   Via4 arrays spilled past the Metal5 risers and track ends, and 2 um rails gave 4 by 4 arrays. Risers now cover the track, tracks run 0.7 um past their last riser, and arrays are at most 1.2 um square.

6.4 Thick-oxide boxes too close
   With the device gap cut to 1 um, neighbouring ThickGateOx boxes were 0.05 um apart. One ThickGateOx now covers neighbouring sg13_hv devices, with 0.4 um before each.

6.5 Bent rppd longer than drawn
   LVS counts 1.18 um for each bend of an rppd, so a bent 26 um resistor read 26.9 um. Segment lengths are now (l - 1.18 bends)/(bends + 1).

6.6 Ideal wire loads in a drawn schematic
   LVS refuses ideal capacitors, so the estimated wire loads of pump_core and pump_drv were taken out once the pump was drawn.

4 Benches
---------

4.1 System bench over its time limit
   The first system bench simulated 2.2 us with the row's 760 devices beside the generator and did not finish in 30 minutes at tt. The timeline was cut to 1.41 us (wake, a load step to zero and back, then the memory cycle) and the deck sets ``reltol=1e-3``, which halved the time of a 100 ns trial run.

4.2 Expression in a measure's crossing value
   ngspice does not take an expression such as ``0.5*v(vpp)`` as the value of a ``when`` measure, and the run stopped. The system bench measures the wordline edge at a fixed 0.6 V.

4.3 Measures of unsaved expressions
   The system bench saves only the nodes that it measures, and a ``find par(...)`` measure reads an internal vector that ``.save`` had left out, so every stored-bit measure failed after a 17-minute run. Each stored node is now found on its own and the difference is taken in a ``param`` measure.

4.4 Analysis run twice
   In batch mode ngspice runs a deck's analysis once for the ``run`` in its ``.control`` block and again after the block. On the second pass every ``param`` measure fails with "insertnumber: fails", so the system bench's stored-bit figures were lost a second time, although the first pass had printed them (no wrong bit at tt). Every ``.control`` block now ends with ``quit``, which also halves the CPU time of the benches that have one.

4.5 Operating point of the extracted pump with EN high
   The idle bench started with EN high and VPP set to 1.1785 V, and with the extracted pump its operating point did not converge (gmin and source stepping failed at tt). EN now rises at 2 ns, and the operating point is found with EN low.

4.6 Idle cycle longer than the run
   With 5 pF flying capacitors one refresh event lifts VPP by about 14 mV, so at no load a refresh cycle lasts about 1.9 us at tt, and the 3.5 us run held only the first burst after enable, whose events meet flying nodes never refilled. The bench now runs for 5.0 us and averages the whole cycle that starts with the next refresh.

4.7 Idle figure from a single burst
   Two trials of a shorter idle bench (2.6 us) preset both flying nodes to VDD, with VPP set to 1.1785 V and to 1.181 V. Each fired three events at enable, whatever VPP, and VPP rose to 1.20 V, so no refresh followed within the run. In the first, the supply measure took each event of the burst as a cycle start and printed 671 uA over 20 ns. At no load the measure now needs a pause between two bursts, and the second trial failed on it as it should. Neither trial was kept, and the idle bench runs for 5.0 us.

4.8 Recovery step starved by a lower priority
   To shorten CI, the drawn pump's run and the recovery step ran at nice 10 beside the generator's run. The generator's benches then ended about ten minutes earlier and the whole run took 3148 s (commit db0b469), but the five recovery runs got too little of the cores while the generator's run was busy, passed the 30-minute time-out of ``signoff sim`` and failed. The arrangement was taken out, and the runs go side by side at one priority again.

4.9 CI over its 45 minutes with the extracted pump
   ``.ci/run`` on commit 0bd8f8f took 3511 s. Its log and run folders showed why: the analysis times, which ngspice prints as elapsed time, added up to 24975 s, so on average only seven runs went at once, and the wake bench at tt took 798 s there against 320 s with three other runs beside it (``signoff sim`` on f7e0d08). Five recovery runs started beside the generator's eight and the drawn pump's run, fourteen runs on eight cores, so the generator's first pass ended late, and signoff started its idle bench, the longest run (1265 s at tt with three other runs beside it), only after 1706 s; the planted fault's open loop (529 s) followed it alone. A KLU solver (113 s against 124 s for the start-up bench at tt) and a largest time step of 0.5 ns in place of 0.1 ns (93 s against 124 s; at 1 ns the wake and recovery benches stopped with "timestep too small" at the clock input) did not help enough. The idle bench now takes the system bench's reltol of 1e-3 (551 s; 31.76 against 31.68 uA), and the recovery runs wait until the generator's run has started its idle bench. The open-loop bench keeps 1e-4: at 1e-3 it took 241 s against 577 s but settled 4.6 mV lower, at 1.4296 V. The wake bench keeps 1e-4 as well: at 1e-3 it took half the time, with the same wake times within 1 ns but 2.4 % less pump current at VPP = VDD at slow. Each deck with a ``.control`` block now also prints its ngspice process's CPU time, read from /proc, since ngspice's own figure is elapsed time. ``.ci/run`` on a clean clone of commit 6266b80 then took 2229 s, with the idle bench started after 1043 s, and the same figures as on 0bd8f8f except the idle current. The idle bench was then lengthened to 6.9 us, two whole cycles, so that it prints the drift of its figure (716 s at tt alone), and ``.ci/run`` on commit abdc6a3 took 2296 s.

4.10 Plate-rise measure on the refill lift
   The refill current lifts the plate node by up to 0.21 V through its driver's pull-down, and the timing bench's 0.1 V threshold took that lift for the plate edge, printing -8.24 ns at slow. The plate edges are now taken at 0.3 V, and each edge only within its own half period, so that a missing edge fails the run. With EN high from the start, the bench's operating point did not converge at tt on the extracted pump, so EN rises at 2 ns.

4.11 Recovery bench past its time-out under load
   With ten ngspice runs on eight cores, the recovery bench at tt did not finish within the 30 minutes that ``signoff sim`` allows (commit 4f40bb4). After the clock pause the pump regulated for 2.4 us before the load pulse, and the largest time step of 0.1 ns forces ten points a nanosecond even where nothing switches. The pulse now comes at 3.6 us, 0.57 us after band entry at slow, and the run ends at most at 7 us. The clock pause and everything before the pulse are unchanged, so the clock figure is too.

4.12 Timing bench without an operating point at sf and slow
   With the redrawn pump, the timing bench's operating point with VPP set to 1.20 V above VDD did not converge at sf, and with more gmin and source steps not at slow either. Starting from the initial conditions alone (``uic``) left the VPP-side level shifters in a state from which no kick followed, and with VDD ramped as well ngspice saved no data. The bench now starts from 0 V, and VDD and a 1.20 V source behind 100 ohm on VPP rise over 2 ns, so the operating point is trivial and VPP stays within about 15 mV of 1.20 V while every event fires.

4.13 System bench without an operating point at sf
   With the redrawn pump, the system bench's operating point with VDD up and EN low did not converge at sf (``.ci/run`` on commit b73cf05; ngspice named the clock input), and its figures at sf were lost. The generator's VDD now rises from 0 V over 20 ns with EN low, and EN rises at 0.3 us. The row keeps a VDD of its own that is up from the start, so every cell holds the state it is given. The memory cycle moved to 0.95 us, after band entry at slow, and the run ends at 1.2 us. The divider is still settling 0.3 us after power-up, so the loop regulates about 20 mV higher in this bench than after a start from a settled operating point.

4.14 Larger time steps stopped at the clock input
   The print step of 0.1 ns also caps every time step at 0.1 ns, so a bench steps ten times a nanosecond through a clock pause or a standby where nothing switches. With the cap raised to 1 ns, the recovery bench at tt stopped at 3.11 us with "timestep too small" at the CLK node, which a behavioural source drives as the product of the clock and the pause signal (scratch copy of the bench on commit d631302). With trapezoidal integration and a 0.5 ns cap it stopped the same way at slow at 3.05 us. Gear integration with a 0.5 ns cap ran the recovery bench through at tt, slow and fast, took its run at tt from 1149 s to 819 s of CPU time and moved its figures by 1.4 ns and 0.4 ns, and ran the wake, start-up and system benches through at slow. It then stopped the wake bench at fast at 0.80 us and the system bench at sf at 19.6 ns, both at the CLK node, and trial versions of pump_drv (section 3.33) stopped the wake bench at slow and the stress bench at fast the same way. No bench keeps the larger cap. The recovery bench's pause and the wake bench's wait before EN were shortened instead.

4.15 Open loop started under its level
   To shorten the open-loop run, VPP was started at 1.43 V, near the settled 1.428 V at slow, instead of 1.45 V. The first events charged the flying nodes from their standby state and pulled VPP down to 1.415 V, and the record then rose towards its level with the same time constant as before, so the last windows still drifted by 9.3 mV/us (``signoff sim`` at slow on the extracted pump). The run starts at 1.45 V again and ends at 0.9 us with 0.25 us windows, and the first 0.9 us of the earlier run gave 1.4274 V against 1.4278 V over 1.5 us.

4.16 Transfer window under its limit at reltol 1e-3
   At the system bench's reltol of 1e-3, the timing bench moved the output kick's window at slow from 4.0332 ns to 3.9445 ns, under its 4 ns limit, and its other figures by up to 54 ps (``.ci/run`` on a clean clone of commit 3731ddb, extracted pump). It saved about 15 s a run, so the bench is back at the sign-off options' reltol of 1e-4. The pump's schematic gives 3.939 ns at slow at 1e-4 (``signoff sim`` with ``--schematic`` on commit d631302), so the window at slow is met by 33 ps on the extracted pump only.

4.17 Fewer simulations at once charged more
   To keep more simulations than cores from inflating each run's CPU time, ``.ci/run`` gave the drawn pump's run two cores and the generator's run six. On a clean clone of commit 3731ddb the generator's run then took 5252 s and the whole of CI 5399 s, against 3582 s on commit 461f6fc, and the unchanged system and start-up benches were charged 6957 s and 2166 s against 4577 s and 1672 s on commit 461f6fc. The per-iteration cost of a run follows the load on the whole machine, which the limit did not lower, so both runs again use every core.

5 Start-up from 0 V
--------------------------

5.1 No start with a load at power-up
   With VDD ramped from 0 and EN high, VPP stayed at 0.36 V under a 50 uA current load and at 0.43 V under a 24 kohm load at tt. The clamp is off because EN is high, so VPP reaches only VDD less the clamp threshold, and below about 0.7 V the sg13_hv devices that the VPP-level reset controls drive do not turn on. Two attempts did not fix it and were taken out again: a diode-connected PMOS from VDD to VPP (VPP stayed at 0.53 V), and releasing the clamp 100 ns after EN through an RC delay (0.44 V), which let go while VDD was still ramping.

5.2 Third attempt: start-up comparator on the regulation divider
   A second cmp_sa compared a tap of vpp_div (VPP x 0.754) with VREF and held the clamp on until VPP was above 0.80 V, a NOR gate released the clamp, and the start-up comparator was clocked only while UP was high. The 10 um clamp was too weak to charge the reservoir against the load (15 uA at VPP = 0.8 V at the slow corner, against the 33 uA that the 24 kohm load draws there), so it was widened to 40 um. Start-up then entered the band at every corner, in 0.41 us (fast) to 2.23 us (slow), and wake, the system bench and the idle current (26.7 uA) still met their rows (``.ci/run`` on commit eca275f). The trip row failed in the same run. Straight on VREF, the start-up comparator's kickback moved the trip mean 3.2 mV up, and one of the 50 slow runs stopped with a time step too small at VREF. Through 107 kohm to VREF the shift was 1.3 mV and one run still stopped. Without a cap at the tap, the start-up comparator's kickback swung the tap by 0.4 V. The attempt was taken out, and the row stays open.

   The next attempt had to leave the regulation divider, VREF and the trip bench untouched: a divider and reference of its own for the start-up comparator, each with the 4 pF that the plan asks for on a comparator input, and compensated, so that the reference does not lag VDD at power-up.

5.3 Trip spread depends on the sample set
   Adding two capacitors to vpp_div changes which random values each of the 50 fixed seeds gives to the comparator, although the capacitors carry no current in the trip bench. With that one change and no start-up comparator, the trip sigma at the slow corner came out at 9.7 mV and mean plus and minus 3 sigma at 1.148 to 1.207 V, outside the 1.155 to 1.205 V row, against 7.2 mV on the sample set of the committed design. The row is met on its fixed samples, but its margin is smaller than the 50-sample figure suggests. The outliers decided in 2.4 to 3.4 ns, so they are offsets and not slow decisions.

6 Model and logic
-----------------

6.1 READY on a stale decision at a new wake
   The comparator's latch keeps its last decision while EN is low, because its clock runs only inside the kick windows. In the first vpp_ctrl, READY rose at the first skip seen after EN rose, and after EN had been toggled in regulation it rose three periods into the new wake with VPP at 1.02 V, on the skip left from the last regulation. The ctrl bench counted two failures (wake_abort_low and ready_band). vpp_ctrl now counts skips only after the synchronised EN has been high for two periods, by which time the UP synchroniser holds a decision taken after EN rose, and the bench counts none.

6.2 Model VPP below ground in an overload
   With 2 mA drawn from the model, VPP fell to -4.75 V while the ctrl bench waited for FAULT, as the load is an ideal current and a fired event's charge stays finite. A real load draws nothing below ground, so the model's VPP now stops at 0 V. The bench's overload check then read FAULT 1026 periods after the last skip with VPP at 0.03 V.


6.3 Model ripple at light load
   The model decides on VPP at the comparator clock, which comes before the event in progress has landed, so a refresh is two events and the ripple about 25 mV at every load at tt. On transistors it is two events at 50 uA (VPP 1.1800 to 1.2091 V in the efficiency bench) but one event of 12.8 mV at no load (idle bench), as near the trip the comparator resolves slowly enough to see the event in progress. A trial copy that sampled VPP after each slot's transfer gave 12.8 mV at no load but also at 50 uA (``python3 -m lilvpp.records load --loads 0,50`` on a scratch copy of the model). It was not kept. A decision time that depends on the overdrive would serve both ends.
