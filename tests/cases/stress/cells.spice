* ==============================================================================
* cells.spice                  Cells of the stress measure case
* ==============================================================================

.subckt top A B VDD VSS
XN1  A B VSS VSS sg13_lv_nmos w=1u l=0.13u $ lv NMOS, drain A
XLEAF B A VDD VSS leaf
.ends top

.subckt leaf P Q VDD VSS
XP1  P Q W W sg13_lv_pmos w=1u
+    l=0.13u
XH1  Q P VSS VSS sg13_hv_nmos w=1u l=0.45u
XH2  P VSS Q W sg13_hv_pmos w=1u l=0.5u
.ends leaf

.subckt out A VSS
XN9 A A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends out
