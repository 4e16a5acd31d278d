* ==============================================================================
* pump_drv.spice                 Plate drivers and gate boost drivers
* ==============================================================================

.subckt pump_drv PA PB OA OB RA RB IA IB JA JB DPA DPB KOA KOB ROA ROB KIA KIB
+ RIA RIB VDD VPP VSS

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------
XDPA DPA PA VDD VSS pump_drv_plate
XDPB DPB PB VDD VSS pump_drv_plate

* ------------------------------------------------------------------------------
* Output-gate kicks, VPP amplitude
* ------------------------------------------------------------------------------
XLOA OA  LOA LOAN VDD VPP VSS pump_drv_shift
XKOA KOA LOA VPP VSS pump_drv_kick
XLOB OB  LOB LOBN VDD VPP VSS pump_drv_shift
XKOB KOB LOB VPP VSS pump_drv_kick

* ------------------------------------------------------------------------------
* Input-gate kicks, twice VDD
* ------------------------------------------------------------------------------
* JXA and JXB hold the input-gate reset released until the kick is down, so
* the reset never meets a falling kick.
XHA KIA JXA IA JA VDD VSS pump_drv_hvc
XHB KIB JXB IB JB VDD VSS pump_drv_hvc

* ------------------------------------------------------------------------------
* Gate-reset controls at VPP, high while the reset holds
* ------------------------------------------------------------------------------
XLRA RA  LRA LRAN VDD VPP VSS pump_drv_shift
XBRA ROA LRA VPP VSS pump_drv_rst
XLRB RB  LRB LRBN VDD VPP VSS pump_drv_shift
XBRB ROB LRB VPP VSS pump_drv_rst
XLJA JXA LJA LJAN VDD VPP VSS pump_drv_shift
XBJA RIA LJA VPP VSS pump_drv_inv
XLJB JXB LJB LJBN VDD VPP VSS pump_drv_shift
XBJB RIB LJB VPP VSS pump_drv_inv

.ends pump_drv

* ==============================================================================
* Stages of pump_drv
* ==============================================================================
* The VPP-side stages are sg13_lv. sg13_hv at VPP = VDD (0.64 V threshold at
* tt, 0.74 V at slow) gave 3 to 5 ns edges and the pump never started. VPP is
* regulated to at most 1.26 V, inside the 1.5 V rating.

* Four lv stages with a taper of four into the 5 pF flying-capacitor plate
.subckt pump_drv_plate Y A VDD VSS
XP1 Y1 A  VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u
XN1 Y1 A  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
XP2 Y2 Y1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.1p ad=0.6p ps=8.6u pd=4.4u
XN2 Y2 Y1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.55p ad=0.3p ps=4.6u pd=2.4u
XP3 Y3 Y2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.1p ad=3.6p ps=32u pd=28u
XN3 Y3 Y2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.2p ad=1.6p ps=17u pd=13u
XP4 Y  Y3 VDD VDD sg13_lv_pmos w=88u l=0.13u ng=22 as=13p ad=12p ps=110u pd=105u $ 100 ohm into 5 pF, 0.6 ns edge at tt
XN4 Y  Y3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.2p ad=1.6p ps=17u pd=13u $ 0.7 ns fall, so the output gate can follow F down
.ends pump_drv_plate

* Cross-coupled shifter, VDD logic in, VPP out
.subckt pump_drv_shift A Y YN VDD VPP VSS
XPI AN A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNI AN A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 YN A  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the keeper at VPP 1.26 V, sf
XN2 Y  AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 YN Y  VPP VPP sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 Y  YN VPP VPP sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XNU lifts YN as soon as A falls. Without it YN floated below VSS while Y
* fell, coupled down through XN1 and XP1, and XP1 and XP2 saw more than 1.5 V.
* Its drain is on VPP, so YN never passes VPP while VPP lags VDD at power-up.
XNU VPP AN YN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ YN above VSS before Y falls, slow
.ends pump_drv_shift

* Two stages on VPP into a boost capacitor of about 0.5 pF
.subckt pump_drv_kick Y A VPP VSS
XP1 Y1 A  VPP VPP sg13_lv_pmos w=4u l=0.13u ng=2 as=0.75p ad=0.4p ps=6.4u pd=3.2u
XN1 Y1 A  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XP2 Y  Y1 VPP VPP sg13_lv_pmos w=16u l=0.13u ng=4 as=2.7p ad=2.2p ps=22u pd=18u $ 0.5 ns edge into 0.5 pF at VPP = VDD, ss
XN2 Y  Y1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.4p ad=1.0p ps=11u pd=9u
.ends pump_drv_kick

.subckt pump_drv_inv Y A VPP VSS
XP Y A VPP VPP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pump_drv_inv

* Bootstrapped kick of twice VDD, supplied from VDD. The storage node ST is
* precharged to VDD through an lv PMOS whose gate is lifted with the kick
* phase and then follows ST. The output stage is an sg13_hv inverter supplied
* from ST, so its PMOS may hold the whole of ST against a low K. It switches
* one gate ahead of the boost plate at both edges. K is released before ST
* rises, and is pulled down with the PMOS nearly off before ST falls, so the
* PMOS drain stays within 0.3 V of its well.
.subckt pump_drv_hvc K JK A J VDD VSS

* boost plate, four stages so the precharge is off before it rises
XP1 A1 A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 A1 A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 A2 A1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u $ into XP3, XN3 and the two MG inverters
XN2 A2 A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XP3 A3 A2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XN3 A3 A2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XP4 BS A3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.0p ps=11u pd=9u $ 0.4 ns edge into ST and K at slow
XN4 BS A3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slow fall, so PG and K can follow ST down
XCS ST BS cap_cmim w=36.5u l=36.5u $ 2.0 pF, ten times the 0.2 pF that K and ST carry

* precharge, on only while both the phase and the boost plate are low
XQ  PQ0 A  BS VDD VSS pump_drv_nor2
XQ1 PQN PQ0 VDD VSS pump_drv_inv4 $ into CG's 40 fF and 16 fF of wiring
XQ2 PQ  PQN VDD VSS pump_drv_inv4 $ into the PG pair and 13 fF of wiring
XMP ST  PG VDD ST sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.2p ps=10u pd=8.4u $ refills a kick in 3 ns at slow, and holds ST 0.3 V under the VDD ramp at fast
XCG PG  PQN cap_cmim w=5.2u l=5.2u $ 40 fF, lifts PG to 0.7 VDD before the plate rises
XPG PG  PQ ST ST  sg13_hv_pmos w=8u l=0.5u ng=2 as=1.4p ad=1.2p ps=10u pd=8.4u $ PG within 0.3 V of ST as the plate falls, fast
XNG PG  PQ VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ PG under 0.25 V 1 ns after the plate falls, slow

* output
XQ3 MG  A2 VDD VSS pump_drv_inv4 $ two in parallel into 130 fF of XMU and XMD
XQ4 MG  A2 VDD VSS pump_drv_inv4
XMU K   MG ST ST  sg13_hv_pmos w=16u l=0.5u ng=4 as=2.7p ad=2.4p ps=20u pd=17u $ K to 1.5 V 1.2 ns after MG falls, slow
XMD K   MG VSS VSS sg13_hv_nmos w=54u l=0.6u ng=9 as=9.2p ad=8.1p ps=68u pd=57u $ K from 1.7 to 0.25 V in 1.5 ns, slow

* reset release held while K is up, and one delay element after it
XKP KL  K  VDD VDD sg13_hv_pmos w=9u l=0.5u ng=2 as=1.6p ad=1.4p ps=12u pd=11u $ drive of the earlier 8 um at 0.45 um, KL up 1.7 ns after K, slow
XKN KL  K  VSS VSS sg13_hv_nmos w=1.35u l=0.6u ng=1 as=0.46p ad=0.46p ps=3.4u pd=3.4u $ drive of the earlier 1 um at 0.45 um
XCK KL  VSS cap_cmim w=3.2u l=3.2u $ 15 fF, holds KL within 0.3 V of its rails as K swings 2 V
XKD KLD KL VDD VSS pump_drv_delay
XJI JN  J  VDD VSS pump_drv_inv
XJK JK  JN KLD VDD VSS pump_drv_nand2

.ends pump_drv_hvc

.subckt pump_drv_nor2 Y A B VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPB Y B M   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pump_drv_nor2

.subckt pump_drv_nand2 Y A B VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA Y A M   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB M B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pump_drv_nand2

.subckt pump_drv_inv4 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.75p ad=0.4p ps=6.4u pd=3.2u $ into the 60 fF of XMD
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends pump_drv_inv4

* The delay element of clk4ph with a shorter resistor, 0.3 ns at the fast corner
.subckt pump_drv_delay Y A VDD VSS
XP  S A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XN  S A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XR  S R VSS rppd w=0.5u l=26u
XC  R VSS cap_cmim w=3u l=3u
XPO Y R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNO Y R VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pump_drv_delay

* Output-gate reset control, into XPRC, XNRC and about 25 fF of wiring. The
* pull-up is the weak side, so the reset comes on 0.5 ns after the kick falls
* and 0.5 ns before the plate drops at fast.
.subckt pump_drv_rst Y A VPP VSS
XP Y A VPP VPP sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
.ends pump_drv_rst
