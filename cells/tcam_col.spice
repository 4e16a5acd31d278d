* ==============================================================================
* tcam_col.spice                 One tcam16t column with drivers and array load
* ==============================================================================
*
* Bitlines idle high and are driven complementary only while WE is high.
* The other 63 rows of the array are lumped on each line as one cap_cmim.
* Per row, a bitline carries 0.29 fF of access-device junction and a search
* line 0.83 fF of compare-device gate (charge drawn by one tcam16t pin over a
* 0 to 1 V step at tt), and each line about 0.25 fF of wire over the 3 um
* cell pitch. That gives 63 x 0.54 fF = 34 fF per bitline and 63 x 1.08 fF =
* 68 fF per search line, at 1.5 fF/um2 plus 0.04 fF/um of edge.

.subckt tcam_col WL D1 D0 KEY WE SE ML VDD VSS

XCELL WL BL1 BLB1 BL0 BLB0 SL SLB ML VDD VSS tcam16t

* ------------------------------------------------------------------------------
* Write drivers
* ------------------------------------------------------------------------------
XPI1  D1N D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI1  D1N D1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPI0  D0N D0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI0  D0N D0 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* BL1 = nand(WE, not D1)
XPA1  BL1  WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restores the 36 fF bitline between writes
XPB1  BL1  D1N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA1  BL1  WE  NA1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ stack of two beats the cell pull-up through the access device
XNB1  NA1  D1N VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* BLB1 = nand(WE, D1)
XPC1  BLB1 WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPD1  BLB1 D1  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNC1  BLB1 WE  NC1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XND1  NC1  D1  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* BL0 = nand(WE, not D0)
XPA0  BL0  WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB0  BL0  D0N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA0  BL0  WE  NA0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XNB0  NA0  D0N VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* BLB0 = nand(WE, D0)
XPC0  BLB0 WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPD0  BLB0 D0  VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNC0  BLB0 WE  NC0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XND0  NC0  D0  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Search-line drivers
* ------------------------------------------------------------------------------
XPK   KEYN KEY VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNK   KEYN KEY VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* SL = and(KEY, SE), SLB = and(not KEY, SE)
XPSA  SLN  KEY  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPSB  SLN  SE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNSA  SLN  KEY  NS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNSB  NS   SE   VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPSL  SL   SLN  VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 75 fF search line to half VDD in about 0.1 ns at tt
XNSL  SL   SLN  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XPTA  SLBN KEYN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPTB  SLBN SE   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNTA  SLBN KEYN NT  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNTB  NT   SE   VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPSLB SLB  SLBN VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNSLB SLB  SLBN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Other 63 rows
* ------------------------------------------------------------------------------
XCBL1  BL1  VSS cap_cmim w=4.70u l=4.70u $ 34 fF
XCBLB1 BLB1 VSS cap_cmim w=4.70u l=4.70u
XCBL0  BL0  VSS cap_cmim w=4.70u l=4.70u
XCBLB0 BLB0 VSS cap_cmim w=4.70u l=4.70u
XCSL   SL   VSS cap_cmim w=6.68u l=6.68u $ 68 fF
XCSLB  SLB  VSS cap_cmim w=6.68u l=6.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwBL1  BL1  VSS 2f $ driver to array
CwBLB1 BLB1 VSS 2f
CwBL0  BL0  VSS 2f
CwBLB0 BLB0 VSS 2f
CwSL   SL   VSS 2f
CwSLB  SLB  VSS 2f
CwSLN  SLN  VSS 1f
CwSLBN SLBN VSS 1f
CwWL   WL   VSS 0.6f $ one cell pitch of wordline
CwML   ML   VSS 0.6f $ one cell pitch of matchline

.ends tcam_col
