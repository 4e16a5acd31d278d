* ==============================================================================
* cmp_sa.spice                            StrongARM comparator with SR latch
* ==============================================================================

.subckt cmp_sa CK VFB VREF UP VDD VSS

* ------------------------------------------------------------------------------
* Reference hold
* ------------------------------------------------------------------------------
Xcref VREF VSS cap_cmim w=54.72u l=54.72u    $ 4.5 pF, equal to the divider tap so kickback is common

* ------------------------------------------------------------------------------
* Gate isolation
* ------------------------------------------------------------------------------
* The input gates sit behind 1.16 kohm each, equal on both sides so the
* kickback stays common.
Xrgf  VFB  gf   VSS rppd w=0.5u l=2u b=0
Xrgr  VREF gr   VSS rppd w=0.5u l=2u b=0

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* The tail is a current limit, not a switch, so the pair integrates near
* VGS = 0.42 V at slow with gm/ID about 20, against 8 at VGS = 0.6 V.
Xtail tail CK   VSS  VSS sg13_lv_nmos w=0.7u l=1u    ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u   $ tail node near 0.18 V while integrating
Xinf  df   gf   tail VSS sg13_lv_nmos w=12u  l=0.75u ng=6 as=2.88p  ad=2.28p  ps=18.9u  pd=14.3u   $ 9 um2, 1.84 mV sigma pair offset
Xinr  dr   gr   tail VSS sg13_lv_nmos w=12u  l=0.75u ng=6 as=2.88p  ad=2.28p  ps=18.9u  pd=14.3u   $ W/L 16 keeps moderate inversion

* ------------------------------------------------------------------------------
* Regenerative pair
* ------------------------------------------------------------------------------
* The NMOS offset reaches the input divided by about 5 at slow. The PMOS pair
* turns on only after the decision is set, and its offset moves the trip by
* under 0.2 mV at VPP, so it stays small to keep of and or light.
Xlnf  of   or   df   VSS sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 0.6 um2, 5.0 mV sigma each
Xlnr  or   of   dr   VSS sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ longer L regenerated slower at slow
Xlpf  of   or   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
Xlpr  or   of   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
Xrof  of   CK   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ precharge in 10 ns half period
Xror  or   CK   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xrdf  df   CK   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xrdr  dr   CK   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* Both outputs see the same load in either latch state. A NAND latch driven
* straight from of and or gave 2 mV of hysteresis at the input.
Xsfp  sf   of   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xsfn  sf   of   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xsrp  sr   or   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xsrn  sr   or   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Each latch node is set by one device gated straight from the StrongARM and
* cleared by one gated from the buffers, with weak keepers holding it.
Xqp   q    or   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ overrides the keeper at slow
Xqn   q    sf   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
Xbp   qb   of   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
Xbn   qb   sr   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
Xkqp  q    qb   VDD  VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.057p ad=0.057p ps=1.06u pd=1.06u
Xkqn  q    qb   VSS  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.057p ad=0.057p ps=1.06u pd=1.06u
Xkbp  qb   q    VDD  VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 as=0.057p ad=0.057p ps=1.06u pd=1.06u
Xkbn  qb   q    VSS  VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.057p ad=0.057p ps=1.06u pd=1.06u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
Xop   UP   qb   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ drives the clock generator gate
Xon   UP   qb   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_gf   gf   VSS 1f
Cw_gr   gr   VSS 1f
Cw_tail tail VSS 2f
Cw_df   df   VSS 2f
Cw_dr   dr   VSS 2f
Cw_of   of   VSS 2f
Cw_or   or   VSS 2f
Cw_sf   sf   VSS 1f
Cw_sr   sr   VSS 1f
Cw_q    q    VSS 1f
Cw_qb   qb   VSS 1f

* ------------------------------------------------------------------------------
* Latch start
* ------------------------------------------------------------------------------
* Start with UP high, because VPP starts below the trip. Without this the
* symmetric latch leaves the operating point at mid-rail. The first
* decision overrides it.
.nodeset v(q)=0.9 v(qb)=0

.ends cmp_sa
