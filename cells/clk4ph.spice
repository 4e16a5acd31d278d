* ==============================================================================
* clk4ph.spice                  Four-phase non-overlap generator with gating
* ==============================================================================

.subckt clk4ph CLK EN UP CMPCK PA PB OA OB RA RB IA IB JA JB VDD VSS

* ------------------------------------------------------------------------------
* Gated clock
* ------------------------------------------------------------------------------
XG0  C0N CLK EN VDD VSS clk4ph_nand2
XI0  C0  C0N VDD VSS clk4ph_inv
XI0B C0B C0  VDD VSS clk4ph_inv

* ------------------------------------------------------------------------------
* Delay taps
* ------------------------------------------------------------------------------
* Each tap is one step of the event: about 0.65 ns at tt, 0.45 ns at the fast
* corner and 1.6 ns at the slow one. Taps follow both edges, so branch B uses
* them inverted.
XD1  C1  C0  VDD VSS clk4ph_delay
XD2  C2  C1  VDD VSS clk4ph_delay
XD3  C3  C2  VDD VSS clk4ph_delay
XI1B C1B C1  VDD VSS clk4ph_inv
XI2B C2B C2  VDD VSS clk4ph_inv
XI3B C3B C3  VDD VSS clk4ph_inv

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* GA takes UP at the rise of CLK for branch A, GB at the fall for branch B.
* Each is held for its own event and the refill half after it.
XUE  UPE UP  EN  VDD VSS clk4ph_and2
XFA  GA  UPE C0  VDD VSS clk4ph_dff
XFB  GB  UPE C0B VDD VSS clk4ph_dff
XEA  GAE GA  EN  VDD VSS clk4ph_and2
XEB  GBE GB  EN  VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Branch A phases
* ------------------------------------------------------------------------------
* plate, tap 1 rise to tap 2 fall
XPA1 C12  C1  C2  VDD VSS clk4ph_or2
XPA  PA   GAE C12 VDD VSS clk4ph_and2
* output-gate reset released, tap 2 rise to tap 1 fall
XRA1 C21  C1  C2  VDD VSS clk4ph_and2
XRA  RA   GAE C21 VDD VSS clk4ph_and2
* output kick, tap 3 rise to the CLK fall
XOA1 C30  C0  C3  VDD VSS clk4ph_and2
XOA  OA   GAE C30 VDD VSS clk4ph_and2
* input-gate reset released from tap 2 fall, refill kick from tap 3 fall,
* both to the next CLK rise
XJA1 C20B C0B C2B VDD VSS clk4ph_and2
XJA  JA   GAE C20B VDD VSS clk4ph_and2
XIA1 C30B C0B C3B VDD VSS clk4ph_and2
XIA  IA   GAE C30B VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Branch B phases
* ------------------------------------------------------------------------------
XPB1 C12B C1B C2B VDD VSS clk4ph_or2
XPB  PB   GBE C12B VDD VSS clk4ph_and2
XRB1 C21B C1B C2B VDD VSS clk4ph_and2
XRB  RB   GBE C21B VDD VSS clk4ph_and2
XOB  OB   GBE C30B VDD VSS clk4ph_and2
XJB1 C20  C0  C2  VDD VSS clk4ph_and2
XJB  JB   GBE C20 VDD VSS clk4ph_and2
XIB  IB   GBE C30 VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------
* High from the output kick to the next CLK edge, so each decision sees VPP
* after the transfer has started and is held at the edge that samples it.
XCK1 CKN  C30 C30B VDD VSS clk4ph_nor2
XCK2 CMPCK CKN VDD VSS clk4ph_inv

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwC0  C0  VSS 5f $ fans out across the block
CwC3  C3  VSS 3f
CwUP  UPE VSS 2f

.ends clk4ph

* ==============================================================================
* Gates of clk4ph
* ==============================================================================

.subckt clk4ph_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clk4ph_inv

.subckt clk4ph_nand2 Y A B VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNA Y A M   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
XNB M B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clk4ph_nand2

.subckt clk4ph_nor2 Y A B VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
XPB Y B M   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clk4ph_nor2

.subckt clk4ph_and2 Y A B VDD VSS
XG YN A B VDD VSS clk4ph_nand2
XI Y YN VDD VSS clk4ph_inv
.ends clk4ph_and2

.subckt clk4ph_or2 Y A B VDD VSS
XG YN A B VDD VSS clk4ph_nor2
XI Y YN VDD VSS clk4ph_inv
.ends clk4ph_or2

* Long-channel first stage into a MIM load, restored by a plain inverter
.subckt clk4ph_delay Y A VDD VSS
XP  S A VDD VDD sg13_lv_pmos w=0.52u l=0.5u ng=1 as=0.177p ad=0.177p ps=1.72u pd=1.72u $ 3.5 times the NMOS for equal edges
XN  S A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.65 ns at tt, 0.45 at fast, 1.25 at slow
XC  S VSS cap_cmim w=3.2u l=3.2u $ 15 fF
XI  Y S VDD VSS clk4ph_inv
.ends clk4ph_delay

* Master-slave transmission-gate flip-flop, rising edge
.subckt clk4ph_dff Q D CK VDD VSS
XIC  CKN CK VDD VSS clk4ph_inv
XT1P D  CK  M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ master open while CK low
XT1N D  CKN M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1  M2 M1 VDD VSS clk4ph_inv
XF1P M1 CKN M3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF1N M1 CK  M3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2  M3 M2 VDD VSS clk4ph_inv
XT2P M2 CKN S1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slave open while CK high
XT2N M2 CK  S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3  Q  S1 VDD VSS clk4ph_inv
XF2P S1 CK  S3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2N S1 CKN S3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4  S3 Q  VDD VSS clk4ph_inv
.ends clk4ph_dff
