* ==============================================================================
* vpp_det.spice                  VPP-low detector for the standby clamp
* ==============================================================================

.subckt vpp_det EN ENK VDD VPP VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XRB VDD NB VSS rhigh w=0.5u l=1100u $ 3.0 Mohm, 0.15 uA at tt
XNB NB  NB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* ------------------------------------------------------------------------------
* Comparator of VPP against VDD
* ------------------------------------------------------------------------------
* A common-gate pair in weak inversion. XPS is three times XPR, so NS rises
* to VPP once VPP is within 39 mV (slow), 61 mV (tt) or 83 mV (fast) of VDD.
XPR NR  NR VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XNR NR  NB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPS NS  NR VPP VPP sg13_lv_pmos w=3u l=2u ng=1 as=1.0p ad=1.0p ps=7u pd=7u
XNS NS  NB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* ------------------------------------------------------------------------------
* Enable of the pump, low while VPP is low
* ------------------------------------------------------------------------------
XP1 OK1 NS  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the slow edge of NS draws little
XN1 OK1 NS  VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 OK  OK1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2 OK  OK1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA ENKN EN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB ENKN OK  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA ENKN EN  M   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNC M    OK  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP3 ENK ENKN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN3 ENK ENKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

CwNS NS VSS 2f
.ends vpp_det
