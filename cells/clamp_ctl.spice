* ==============================================================================
* clamp_ctl.spice            Clamp release and start-up comparator clock gate
* ==============================================================================
*
* The clamp is released only while EN is high and the start-up comparator
* reports VPP above 0.80 V. Below that the VPP-side reset controls cannot turn
* on the sg13_hv switches, so the pump would not start from a power-up with EN
* high. Above it the pump starts as it does from standby.
*
* The start-up comparator is clocked only while UP asks for pump events, and
* is held in reset with its latch unchanged while events are skipped, so it
* draws no clock power between refreshes.

.subckt clamp_ctl EN LOW UP CMPCK ENC CKOK VDD VSS

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XPI  ENB EN  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNI  ENB EN  VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* Release NOR
* ------------------------------------------------------------------------------
XP1  mid ENB VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.136p ps=2.28u pd=1.14u $ series pair, twice the inverter PMOS
XP2  ENC LOW mid VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.136p ad=0.272p ps=1.14u pd=2.28u
XN1  ENC ENB VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XN2  ENC LOW VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* ------------------------------------------------------------------------------
* Comparator clock gate
* ------------------------------------------------------------------------------
XPG1 CKN CMPCK VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPG2 CKN UP    VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNG1 CKN CMPCK nck VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u
XNG2 nck UP    VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.102p ad=0.204p ps=0.94u pd=1.88u
XPGO CKOK CKN  VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ comparator tail and four reset gates, about 8 fF
XNGO CKOK CKN  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwENB ENB  VSS 1f
CwMID mid  VSS 0.5f
CwENC ENC  VSS 2f
CwCKN CKN  VSS 1f
CwNCK nck  VSS 0.5f
CwCKO CKOK VSS 3f

.ends clamp_ctl
