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
   One mismatch sample stopped with "timestep too small" at VREF. A 1 Tohm shunt on every node (``rshunt``) cleared it and moved that sample's trip by under 0.1 mV. Three of fifty runs with VREF through 0 ohm still stopped this way.
