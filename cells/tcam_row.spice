* ==============================================================================
* tcam_row.spice                    16-cell ternary CAM row with its periphery
* ==============================================================================
*
* Column i stores (D1_i, D0_i) as tcam16t encodes it: 1 = (1, 0), 0 = (0, 1),
* X = (0, 0). KEY_i is a binary search key. MATCH is high while SENSE is high
* and no column mismatches. SE must stay low while PREB is low.

.subckt tcam_row WL D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10
+ D1_11 D1_12 D1_13 D1_14 D1_15 D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8
+ D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 KEY_0 KEY_1 KEY_2 KEY_3 KEY_4 KEY_5
+ KEY_6 KEY_7 KEY_8 KEY_9 KEY_10 KEY_11 KEY_12 KEY_13 KEY_14 KEY_15 WE PREB SE
+ SENSE MATCH VDD VSS

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
XCOL0  WL D1_0  D0_0  KEY_0  WEI SEI ML VDD VSS tcam_col
XCOL1  WL D1_1  D0_1  KEY_1  WEI SEI ML VDD VSS tcam_col
XCOL2  WL D1_2  D0_2  KEY_2  WEI SEI ML VDD VSS tcam_col
XCOL3  WL D1_3  D0_3  KEY_3  WEI SEI ML VDD VSS tcam_col
XCOL4  WL D1_4  D0_4  KEY_4  WEI SEI ML VDD VSS tcam_col
XCOL5  WL D1_5  D0_5  KEY_5  WEI SEI ML VDD VSS tcam_col
XCOL6  WL D1_6  D0_6  KEY_6  WEI SEI ML VDD VSS tcam_col
XCOL7  WL D1_7  D0_7  KEY_7  WEI SEI ML VDD VSS tcam_col
XCOL8  WL D1_8  D0_8  KEY_8  WEI SEI ML VDD VSS tcam_col
XCOL9  WL D1_9  D0_9  KEY_9  WEI SEI ML VDD VSS tcam_col
XCOL10 WL D1_10 D0_10 KEY_10 WEI SEI ML VDD VSS tcam_col
XCOL11 WL D1_11 D0_11 KEY_11 WEI SEI ML VDD VSS tcam_col
XCOL12 WL D1_12 D0_12 KEY_12 WEI SEI ML VDD VSS tcam_col
XCOL13 WL D1_13 D0_13 KEY_13 WEI SEI ML VDD VSS tcam_col
XCOL14 WL D1_14 D0_14 KEY_14 WEI SEI ML VDD VSS tcam_col
XCOL15 WL D1_15 D0_15 KEY_15 WEI SEI ML VDD VSS tcam_col

* ------------------------------------------------------------------------------
* Write enable buffer
* ------------------------------------------------------------------------------
XPW1  WE1    WE     VDD  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fanout of three at each stage
XNW1  WE1    WE     VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPW2  WE2    WE1    VDD  VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNW2  WE2    WE1    VSS  VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPW3  WE3    WE2    VDD  VDD sg13_lv_pmos w=6.00u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XNW3  WE3    WE2    VSS  VSS sg13_lv_nmos w=3.00u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPW4  WEI    WE3    VDD  VDD sg13_lv_pmos w=18.00u l=0.13u ng=6 as=4.32p ad=3.42p ps=26.9u pd=20.3u $ 64 NAND inputs and wire, about 250 fF
XNW4  WEI    WE3    VSS  VSS sg13_lv_nmos w=9.00u l=0.13u ng=4 as=2.39p ad=1.71p ps=15.6u pd=10.5u

* ------------------------------------------------------------------------------
* Search enable buffer
* ------------------------------------------------------------------------------
XPS1  SE1    SE     VDD  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fanout of three at each stage
XNS1  SE1    SE     VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPS2  SE2    SE1    VDD  VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNS2  SE2    SE1    VSS  VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPS3  SE3    SE2    VDD  VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNS3  SE3    SE2    VSS  VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XPS4  SEI    SE3    VDD  VDD sg13_lv_pmos w=10.00u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u $ 32 NAND inputs and wire, about 100 fF
XNS4  SEI    SE3    VSS  VSS sg13_lv_nmos w=5.00u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u

* ------------------------------------------------------------------------------
* Matchline precharge and keeper
* ------------------------------------------------------------------------------
XPPRE ML  PREB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 30 fF matchline in about 0.3 ns
XPKP  ML  MLB  VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ outlasts hot leakage, loses to one mismatch path

* ------------------------------------------------------------------------------
* Matchline sense
* ------------------------------------------------------------------------------
XPML  MLB ML   VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ trips high, so a mismatch is seen early
XNML  MLB ML   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPSN  SENSEB SENSE  VDD  VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNSN  SENSEB SENSE  VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* MATCH = nor(MLB, SENSEB)
XPM1  PM     MLB    VDD  VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ series pair drives the next gate in 0.1 ns at ss
XPM2  MATCH  SENSEB PM   VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XNM1  MATCH  MLB    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNM2  MATCH  SENSEB VSS  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwWL     WL     VSS 2f  $ driver to first cell
CwWEI    WEI    VSS 10f $ across 16 columns
CwSEI    SEI    VSS 10f $ across 16 columns
CwML     ML     VSS 2f
CwMLB    MLB    VSS 2f
CwSENSEB SENSEB VSS 2f
CwWE1    WE1    VSS 1f
CwWE2    WE2    VSS 2f
CwWE3    WE3    VSS 2f
CwSE1    SE1    VSS 1f
CwSE2    SE2    VSS 2f
CwSE3    SE3    VSS 2f

.ends tcam_row
