* ==============================================================================
* tcam16t.spice                          16-transistor NOR ternary CAM cell
* ==============================================================================
*
* Encoding of the stored pair (D1, D0): 1 = (1, 0), 0 = (0, 1), X = (0, 0).
* (1, 1) mismatches every key and is never written.
* The search lines are SL = key and SLB = not key during a search, both low
* otherwise, so a stored 1 with key 0 or a stored 0 with key 1 pulls ML low.

.subckt tcam16t WL BL1 BLB1 BL0 BLB0 SL SLB ML VDD VSS

* ------------------------------------------------------------------------------
* Half 1 (D1 on Q1)
* ------------------------------------------------------------------------------
XP1  Q1  QB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the flip comes at WL 0.74 V at ss, 0.9 V, -40 C
XN1  Q1  QB1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold only, the cell has no read port
XPB1 QB1 Q1  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNB1 QB1 Q1  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA1  BL1  WL Q1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice the pull-up, 0.40 V write margin at ss
XAB1 BLB1 WL QB1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Half 0 (D0 on Q0)
* ------------------------------------------------------------------------------
XP0  Q0  QB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN0  Q0  QB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPB0 QB0 Q0  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNB0 QB0 Q0  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA0  BL0  WL Q0  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAB0 BLB0 WL QB0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Compare stack
* ------------------------------------------------------------------------------
* Data devices sit next to ML, so a path whose search device turns on with its
* data device off shares no charge with ML.
XC1  ML  Q1  M1  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one path pulls ML to 0.27 V within 2.5 ns at ss
XS1  M1  SLB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0  ML  Q0  M0  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0  M0  SL  VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwQ1  Q1  VSS 0.3f $ inside the cell
CwQB1 QB1 VSS 0.3f
CwQ0  Q0  VSS 0.3f
CwQB0 QB0 VSS 0.3f

.ends tcam16t
