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
* phase and then follows ST, and the output PMOS, gated by VDD, passes ST to
* K once the boost plate has lifted it. No lv device sees more than VDD
* between its terminals because ST stays within VDD of both VDD and K.
.subckt pump_drv_hvc K JK A J VDD VSS

* boost plate, four stages so the precharge is off before it rises
XP1 A1 A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 A1 A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 A2 A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN2 A2 A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP3 A3 A2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XN3 A3 A2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XP4 BS A3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.4p ad=1.0p ps=11u pd=9u $ 0.4 ns edge into ST and K at slow
XN4 BS A3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=9u pd=9u
XCS ST BS cap_cmim w=36.5u l=36.5u $ 2.0 pF, 13 times the 0.15 pF that K and ST carry
XQ3 MG  A2 VDD VSS pump_drv_inv4

* precharge, on only while both the phase and the boost plate are low
XQ  PQ0 A  BS VDD VSS pump_drv_nor2
XQ1 PQN PQ0 VDD VSS pump_drv_inv4 $ into CG's 40 fF and 16 fF of wiring
XQ2 PQ  PQN VDD VSS pump_drv_inv4 $ into the PG pair and 13 fF of wiring
XMP ST  PG VDD ST sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=9u pd=9u $ refills 0.2 pC a kick within 5 ns at slow
XCG PG  PQN cap_cmim w=5.2u l=5.2u $ 40 fF, lifts PG to 0.7 VDD before the plate rises
XPG PG  PQ ST ST  sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u $ PG follows ST up
XNG PG  PQ VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* output
XMU K   VDD ST ST sg13_lv_pmos w=12u l=0.13u ng=2 as=2.0p ad=2.0p ps=16u pd=16u $ on once ST is 0.4 V above VDD
* XMD turns on three gates after the phase falls and one before BS falls, which
* costs a little of ST's charge and saves 0.5 ns of the kick's fall at slow.
XMD K   MG VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 as=6.8p ad=6.0p ps=50u pd=42u $ 9 uA/um at 0.9 V, slow: K from 1.3 to 0.2 V in 0.6 ns

* reset release held while K is up, and one delay element after it
XKP KL  K  VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=1.4p ad=1.4p ps=11u pd=11u $ KL rises once K is under 0.4 V, 0.6 ns at slow
XKN KL  K  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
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
* at fast.
.subckt pump_drv_rst Y A VPP VSS
XP Y A VPP VPP sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
.ends pump_drv_rst
