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
