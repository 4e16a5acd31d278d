stress measure case: two levels of cells, one device of each class
* ==============================================================================
* deck.sp                      Netlist case of the stress measure tests
* ==============================================================================

.include cells.spice

VDD vdd 0 1
XTOP a b vdd 0 top
XOUT a 0 out
.end
