* ==============================================================================
* pump_core.spice               Gate-boosted two-branch doubler and clamp
* ==============================================================================

.subckt pump_core DPA DPB KOA KOB ROA ROB KIA KIB RIA RIB ENH VDD VPP VSS
+ FA FB GOA GOB GIA GIB
* FA to GIB, the flying nodes and switch gates, are ports only so that the
* benches can read them by one name in the schematic and the extracted pump.
XA DPA KOA ROA KIA RIA VDD VPP VSS FA GOA GIA pump_core_branch
XB DPB KOB ROB KIB RIB VDD VPP VSS FB GOB GIB pump_core_branch

* ------------------------------------------------------------------------------
* Standby clamp
* ------------------------------------------------------------------------------
* Two PMOS in series with one n-well on the middle node CM. Every p+ of the
* pair then lies on CM or on a rail that CM follows: CM trails VDD by the
* drop of XMCD while the clamp charges VPP at power-up, and once the clamp is
* off it is charged above VPP by the gate edge and held there. With XMCD's
* well on VDD, CM sat 0.49 V above it in regulation at slow. The gate swings
* between VSS and VPP, and VPP is at most 1.26 V in regulation, so lv devices
* stay inside 1.5 V.
XMCD CM  ENH VDD CM  sg13_lv_pmos w=30u l=0.13u ng=6 as=5.1p ad=4.5p ps=37u pd=32u $ 13 mV for the pair at 50 uA at slow, DC
XMCP VPP ENH CM  CM  sg13_lv_pmos w=30u l=0.13u ng=6 as=5.1p ad=4.5p ps=37u pd=32u
.ends pump_core

.subckt pump_core_branch DP KO RO KI RI VDD VPP VSS F GO GI

* ------------------------------------------------------------------------------
* Flying capacitor
* ------------------------------------------------------------------------------
XCF F DP cap_cmim w=57.7u l=57.7u $ 5.0 pF, open loop 26 mV higher than 4 pF on the drawn pump at slow

* ------------------------------------------------------------------------------
* Input switch
* ------------------------------------------------------------------------------
* The gate rests at VDD and is kicked by 2VDD only to refill. Its reset is
* built as the output gate's below, with the n-well on the gate node.
XMI  VDD GI F   VSS sg13_hv_nmos w=60u l=0.6u ng=12 as=6.0p ad=5.2p ps=74u pd=64u $ 80 ohm late in refill at ss, in series with 170 ohm of plate pull-down
XCBI GI  KI     cap_cmim w=24u l=24u $ 0.86 pF, kick ratio about 0.8
XMRI VDD RCI GI GI  sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPRI RCI RI  GI GI  sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u $ RCI follows GI down as the kick falls, fast
XNRI RCI RI  VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.92p ad=0.92p ps=6.1u pd=6.1u $ W/L of the former 2 um at 0.45 um

* ------------------------------------------------------------------------------
* Output switch
* ------------------------------------------------------------------------------
* The gate is tied to the flying node until just before its kick and again
* from just after it, so it starts each kick from the flying-node peak and
* rests at the lower node. The reset PMOS is driven from an inverter supplied
* by the gate node itself, so it stays off while the gate rides above F.
XMO  F   GO VPP VSS sg13_hv_nmos w=40u l=0.6u ng=8 as=4.0p ad=3.5p ps=49u pd=43u $ 0.4 V overdrive at 1.40 V, ss
XCBO GO  KO     cap_cmim w=21u l=21u $ 0.66 pF, kick ratio about 0.83
XMRO F   RC GO  GO  sg13_hv_pmos w=6u l=0.6u ng=2 as=1.0p ad=1.0p ps=8.7u pd=8.7u $ GO follows the plate edge within 1 ns
XPRC RC  RO GO  GO  sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u $ weak, loses to XNRC with RO at VPP
XNRC RC  RO VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.92p ad=0.92p ps=6.1u pd=6.1u $ W/L of the former 2 um at 0.45 um
* The PMOS alone is too weak to follow F down when the plate falls, and the
* switch then returned VPP's charge. This NMOS pulls GO down to F. Its gate
* sits on VPP: while the plate is up, F is at or above VPP and the NMOS is
* off by itself, so it needs no switched gate, whose charge came from VPP.
XMND GO  VPP F  VSS sg13_hv_nmos w=80u l=0.6u ng=16 as=13p ad=12p ps=100u pd=84u $ W/L of the former 60 um at 0.45 um, 20 um was too weak at tt
.ends pump_core_branch
