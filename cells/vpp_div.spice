* ==============================================================================
* vpp_div.spice                      Compensated rhigh divider for VPP sensing
* ==============================================================================

.subckt vpp_div VPP FB VSS

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* Six equal segments a side. The top segments are 29/30 of the bottom length,
* so FB = VPP x 0.6/1.18 with the head resistance of every segment matched.
Xtop1 VPP  t1   VSS rhigh w=2u l=116u b=0     $ 80.5 kohm, 1.2 uA at trip keeps VDD share near 2.4 uA
Xtop2 t1   t2   VSS rhigh w=2u l=116u b=0     $ 1390 um2 a side for matching
Xtop3 t2   t3   VSS rhigh w=2u l=116u b=0
Xtop4 t3   t4   VSS rhigh w=2u l=116u b=0
Xtop5 t4   t5   VSS rhigh w=2u l=116u b=0
Xtop6 t5   FB   VSS rhigh w=2u l=116u b=0
Xbot1 FB   b1   VSS rhigh w=2u l=120u b=0     $ 83.3 kohm
Xbot2 b1   b2   VSS rhigh w=2u l=120u b=0
Xbot3 b2   b3   VSS rhigh w=2u l=120u b=0
Xbot4 b3   b4   VSS rhigh w=2u l=120u b=0
Xbot5 b4   b5   VSS rhigh w=2u l=120u b=0
Xbot6 b5   VSS  VSS rhigh w=2u l=120u b=0

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* C_top/C_bot = R_bot/R_top. The 4.5 pF total at FB matches the VREF cap in
* the comparator, so both inputs take the same kickback.
Xctop VPP  FB   cap_cmim w=39.00u l=39.00u    $ 2.29 pF
Xcbot FB   VSS  cap_cmim w=38.35u l=38.35u    $ 2.21 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_fb FB   VSS  5f                            $ tap route to the comparator
.ends vpp_div
