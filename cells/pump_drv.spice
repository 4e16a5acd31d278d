* ==============================================================================
* pump_drv.spice                 Plate drivers and VPP-supplied boost drivers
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
* Input-gate kicks, VPP amplitude
* ------------------------------------------------------------------------------
XLIA IA  LIA LIAN VDD VPP VSS pump_drv_shift
XKIA KIA LIA VPP VSS pump_drv_kick
XLIB IB  LIB LIBN VDD VPP VSS pump_drv_shift
XKIB KIB LIB VPP VSS pump_drv_kick

* ------------------------------------------------------------------------------
* Gate-reset controls at VPP, high while the reset holds
* ------------------------------------------------------------------------------
XLRA RA  LRA LRAN VDD VPP VSS pump_drv_shift
XBRA ROA LRA VPP VSS pump_drv_inv
XLRB RB  LRB LRBN VDD VPP VSS pump_drv_shift
XBRB ROB LRB VPP VSS pump_drv_inv
XLJA JA  LJA LJAN VDD VPP VSS pump_drv_shift
XBJA RIA LJA VPP VSS pump_drv_inv
XLJB JB  LJB LJBN VDD VPP VSS pump_drv_shift
XBJB RIB LJB VPP VSS pump_drv_inv

.ends pump_drv

* ==============================================================================
* Stages of pump_drv
* ==============================================================================
* The VPP-side stages are sg13_lv. sg13_hv at VPP = VDD (0.64 V threshold at
* tt, 0.74 V at slow) gave 3 to 5 ns edges and the pump never started. VPP is
* regulated to at most 1.26 V, inside the 1.5 V rating.

* Four lv stages with a taper of four into the 4 pF flying-capacitor plate
.subckt pump_drv_plate Y A VDD VSS
XP1 Y1 A  VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u
XN1 Y1 A  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u
XP2 Y2 Y1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.1p ad=0.6p ps=8.6u pd=4.4u
XN2 Y2 Y1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.55p ad=0.3p ps=4.6u pd=2.4u
XP3 Y3 Y2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.1p ad=3.6p ps=32u pd=28u
XN3 Y3 Y2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=2.2p ad=1.6p ps=17u pd=13u
XP4 Y  Y3 VDD VDD sg13_lv_pmos w=88u l=0.13u ng=22 as=13p ad=12p ps=110u pd=105u $ 100 ohm into 4 pF, 0.5 ns edge at tt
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
