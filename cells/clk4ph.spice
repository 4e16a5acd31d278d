* ==============================================================================
* clk4ph.spice                  NOR-based four-phase generator with gating
* ==============================================================================

.subckt clk4ph CLK EN UP CMPCK PA PB OA OB RA RB IA IB JA JB VDD VSS

* ------------------------------------------------------------------------------
* Gated clock
* ------------------------------------------------------------------------------
XG0  C0N CLK EN VDD VSS clk4ph_nand2x4
XI0  C0  C0N VDD VSS clk4ph_invx4

* ------------------------------------------------------------------------------
* Non-overlapping pair
* ------------------------------------------------------------------------------
* SA and SB are the event windows of branches A and B. Each NOR waits for
* the other side's window, delayed by two elements, to fall, so the windows
* are apart by two elements plus a NOR. With EN low both windows are low, so
* no event starts before the first clock edge after EN.
* DAH and DBH are taps about half an element after each window edge. They
* release the other branch's input-gate reset early, because its 2VDD kick,
* started from D2, reaches the gate as fast as the reset path and came only
* 0.35 ns after the release at fast with D1.
XNA  SA  C0N DB2 VDD VSS clk4ph_nor2
XNB  SB  C0  DA2 ENN VDD VSS clk4ph_nor3
XEN  ENN EN  VDD VSS clk4ph_inv
XDA1 DA1 DAH SA  VDD VSS clk4ph_delay_tap
XDA2 DA2 DA1 VDD VSS clk4ph_delay
XDB1 DB1 DBH SB  VDD VSS clk4ph_delay_tap
XDB2 DB2 DB1 VDD VSS clk4ph_delay

* ------------------------------------------------------------------------------
* Nested phases
* ------------------------------------------------------------------------------
* Inside a window S with delayed copies D1 and D2: the plate is S or D2, the
* output-gate reset is released over D1 and the kick is S and D2, so every
* edge is one element from its neighbour. The second element is the shorter,
* because the kick and the plate fall that it times keep more margin at fast
* than the resets that D1 times, and each element counts twice against the
* transfer window at slow.
XWA  PWA SA  DA2 VDD VSS clk4ph_or2
XKA  KWA SA  DA2 VDD VSS clk4ph_and2
XWB  PWB SB  DB2 VDD VSS clk4ph_or2
XKB  KWB SB  DB2 VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* GA takes UP at the rise of CLK for the event of A, and GAR passes it on at
* the fall, so the refill of A in B's window follows A's own event. B is the
* mirror.
XUE  UPE UP  EN  VDD VSS clk4ph_and2
XFA  GA  UPE C0  VDD VSS clk4ph_dff
XFB  GB  UPE C0N VDD VSS clk4ph_dff
XFAR GAR GA  C0N VDD VSS clk4ph_dff
XFBR GBR GB  C0  VDD VSS clk4ph_dff
XEA  GAE  GA  EN VDD VSS clk4ph_and2
XEB  GBE  GB  EN VDD VSS clk4ph_and2
XEAR GARE GAR EN VDD VSS clk4ph_and2
XEBR GBRE GBR EN VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Branch A phases
* ------------------------------------------------------------------------------
XPA  PA  GAE  PWA VDD VSS clk4ph_and2
XRA  RA  GAE  DA1 VDD VSS clk4ph_and2
XOA  OA  GAE  KWA VDD VSS clk4ph_and2
XJA  JA  GARE DBH VDD VSS clk4ph_and2
XIA  IA  GARE KWB VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Branch B phases
* ------------------------------------------------------------------------------
XPB  PB  GBE  PWB VDD VSS clk4ph_and2
XRB  RB  GBE  DB1 VDD VSS clk4ph_and2
XOB  OB  GBE  KWB VDD VSS clk4ph_and2
XJB  JB  GBRE DAH VDD VSS clk4ph_and2
XIB  IB  GBRE KWA VDD VSS clk4ph_and2

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------
* High over each kick window, ungated, so a decision is taken in every half
* period and held by the comparator's latch through the edge that samples it.
XCK  CMPCK KWA KWB VDD VSS clk4ph_or2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwC0  C0  VSS 5f $ fans out across the block
CwC0N C0N VSS 5f
CwUP  UPE VSS 2f

.ends clk4ph

* ==============================================================================
* Gates of clk4ph
* ==============================================================================

.subckt clk4ph_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clk4ph_inv

.subckt clk4ph_invx4 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u $ C0 and C0N each drive about 30 fF
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
.ends clk4ph_invx4

.subckt clk4ph_nand2x4 Y A B VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XPB Y B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XNA Y A M   VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
XNB M B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u
.ends clk4ph_nand2x4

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

.subckt clk4ph_nor3 Y A B C VDD VSS
XPA M1 A VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.3u pd=4.3u $ three in series
XPB M2 B M1  VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.3u pd=4.3u
XPC Y  C M2  VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.3u pd=4.3u
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clk4ph_nor3

.subckt clk4ph_and2 Y A B VDD VSS
XG YN A B VDD VSS clk4ph_nand2
XI Y YN VDD VSS clk4ph_inv
.ends clk4ph_and2

.subckt clk4ph_or2 Y A B VDD VSS
XG YN A B VDD VSS clk4ph_nor2
XI Y YN VDD VSS clk4ph_inv
.ends clk4ph_or2

* Two inverters with an rppd and cap_cmim RC between. The RC sets most of the
* delay, so it moves 2.4 times from the fast to the slow corner where a
* starved inverter moved 3.5 times.
.subckt clk4ph_delay Y A VDD VSS
XP  S A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u $ 4x the gate inverter, so its own resistance stays small against R
XN  S A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XR  S R VSS rppd w=0.5u l=50u $ 26 kohm, plate drop 0.5 ns after the output-gate reset at fast, window 4.03 ns at slow
XC  R VSS cap_cmim w=3u l=3u $ 14 fF
XPO Y R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the NOR and two gates
XNO Y R VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clk4ph_delay

* The first element, with a second RC and output inverter on its driven node
* as a tap at about half the delay, so the windows SA and SB carry no more
* load than before.
.subckt clk4ph_delay_tap Y H A VDD VSS
XP  S A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.41p ps=4.0u pd=4.0u $ 4x the gate inverter, so its own resistance stays small against R
XN  S A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.1u pd=3.1u
XR  S R VSS rppd w=0.5u l=61u $ 32 kohm, output-gate reset 0.55 ns after the kick falls at fast
XC  R VSS cap_cmim w=3u l=3u $ 14 fF
XPO Y R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the next element and one gate
XNO Y R VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRH S T VSS rppd w=0.5u l=26u $ 13.5 kohm, input-gate release 0.8 ns after the plate falls at fast
XCH T VSS cap_cmim w=3u l=3u $ 14 fF, as the main RC
XPH H T VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as the main output, into one gate
XNH H T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clk4ph_delay_tap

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
