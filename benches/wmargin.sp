wmargin: wordline write flip point of one tcam16t cell
* ==============================================================================
* wmargin.sp                              Write margin of one tcam16t cell
* ==============================================================================

.include ../cells/tcam16t.spice

* ==============================================================================
* Supplies
* ==============================================================================
VDD vdd 0 {vdd}
VSS vss 0 0

* ==============================================================================
* Bitlines, writing a stored 0 to a stored 1
* ==============================================================================
VBL1  bl1_in  0 {vdd}
VBLB1 blb1_in 0 0
VBL0  bl0_in  0 0
VBLB0 blb0_in 0 {vdd}
RBL1  bl1_in  bl1  1k
RBLB1 blb1_in blb1 1k
RBL0  bl0_in  bl0  1k
RBLB0 blb0_in blb0 1k

* ==============================================================================
* Wordline ramp
* ==============================================================================
* 12.6 mV/ns is slow against the cell's own flip, so the crossing is static.
VWL wl_in 0 pwl(0 0 1n 0 101n 1.26)
RWL wl_in wl 1k

XCELL wl bl1 blb1 bl0 blb0 vss vss ml vdd vss tcam16t
CwML ml vss 2f $ matchline stub

.ic v(xcell.q1)=0 v(xcell.qb1)={vdd} v(xcell.q0)={vdd} v(xcell.qb0)=0

.save v(wl) v(xcell.q1) v(xcell.qb1) v(xcell.q0) v(xcell.qb0)
.tran 50p 102n

* ==============================================================================
* Figures
* ==============================================================================
* The cell is written once both halves have flipped.
.meas tran v_flip1 find v(wl) when v(xcell.q1)=v(xcell.qb1) cross=1
.meas tran v_flip0 find v(wl) when v(xcell.q0)=v(xcell.qb0) cross=1
.meas tran margin_v param='1.14-max(v_flip1,v_flip0)'

.end
