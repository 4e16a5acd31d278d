* ==============================================================================
* cmp_sa.spice                            StrongARM comparator with SR latch
* ==============================================================================

.subckt cmp_sa CK VFB VREF UP VDD VSS

* ------------------------------------------------------------------------------
* Reference hold
* ------------------------------------------------------------------------------
Xcref VREF VSS cap_cmim w=54.72u l=54.72u    $ 4.5 pF, equal to the divider tap so kickback is common

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
Xtail tail CK   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.68p  ad=0.38p  ps=4.68u  pd=2.38u  $ tail under 0.1 V 0.3 ns after CK, slow
Xinf  df   VFB  tail VSS sg13_lv_nmos w=12u  l=0.6u  ng=6 as=2.9p   ad=2.28p  ps=20.1u  pd=14.3u  $ 7.2 um2, 2.1 mV sigma pair offset
Xinr  dr   VREF tail VSS sg13_lv_nmos w=12u  l=0.6u  ng=6 as=2.9p   ad=2.28p  ps=20.1u  pd=14.3u  $ W/L 20 for weak inversion at 0.6 V, slow

* ------------------------------------------------------------------------------
* Regenerative pair
* ------------------------------------------------------------------------------
* L of 0.3 um slows the common-mode fall of of and or, so the input pair
* integrates longer. Wider or shorter devices settled later at slow.
Xlnf  of   or   df   VSS sg13_lv_nmos w=1u   l=0.3u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
Xlnr  or   of   dr   VSS sg13_lv_nmos w=1u   l=0.3u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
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
