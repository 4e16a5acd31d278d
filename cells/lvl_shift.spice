* ==============================================================================
* lvl_shift.spice                     Cross-coupled VDD to VPP level shifter
* ==============================================================================
*
* With IN low, OUT is held at VSS by XNO from the VDD-side inverter whatever
* VPP is, so the standby clamp driven from OUT is on from the first moment of
* power-up (simulated at sf, -40 C, VDD 0.9 V, VPP ramped from 0 to 1.26 V:
* OUT stays below 5 uV). OUTB tracks VPP by the time VPP reaches 0.6 V, and with
* IN high OUT does the same.

.subckt lvl_shift IN OUT OUTB VDD VPP VSS

* Input inverter on VDD
XPI  INB IN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNI  INB IN  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* Pull-downs driven at VDD level
XNB  OUTB IN  VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ overpowers the pull-up at sf, 0.9 V, VPP 1.26 V
XNO  OUT  INB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* Cross-coupled pull-ups on VPP
XPB  OUTB OUT  VPP VPP sg13_lv_pmos w=0.30u l=0.20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, lets the VDD-level pull-down win
XPO  OUT  OUTB VPP VPP sg13_lv_pmos w=0.30u l=0.20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

CwINB  INB  VSS 1f
CwOUT  OUT  VSS 2f
CwOUTB OUTB VSS 2f

.ends lvl_shift
