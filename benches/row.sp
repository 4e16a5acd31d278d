row: ternary write, match and one-bit mismatch on tcam_row
* ==============================================================================
* row.sp                               Ternary write and search of one TCAM row
* ==============================================================================

.include ../cells/tcam16t.spice
.include ../cells/tcam_col.spice
.include ../cells/tcam_row.spice
.include ../cells/lvl_shift.spice
.include ../cells/wl_drv.spice

* ==============================================================================
* Supplies
* ==============================================================================
* Stands in for the 200 pF reservoir; the system bench uses its own VPP.
.param vpp_bench=1.20
VDD  vdd    0 {vdd}
VSS  vss    0 0
VVPP vpp_in 0 {vpp_bench}
RVPP vpp_in vpp 2

* ==============================================================================
* Control stimulus
* ==============================================================================
* Write 1.0 to 4.0 ns with the wordline 1.5 to 3.5 ns. Each search
* releases PREB, raises SE 0.2 ns later and SENSE 2.5 ns after SE, which
* leaves room for the slow corner: the match search from 5.0 ns, the
* mismatch search from 9.2 ns.
.param tchk=4.5n tsense1=7.7n tsample1=8.2n tsense2=11.9n tsample2=12.4n
VWLSEL wlsel_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0)
VWE    we_in    0 pwl(0 0 1.0n 0 1.05n {vdd} 4.0n {vdd} 4.05n 0)
VPREB  preb_in  0 pwl(0 0 5.0n 0 5.05n {vdd} 8.6n {vdd} 8.65n 0 9.2n 0 9.25n {vdd} 12.8n {vdd} 12.85n 0)
VSE    se_in    0 pwl(0 0 5.2n 0 5.25n {vdd} 8.4n {vdd} 8.45n 0 9.4n 0 9.45n {vdd} 12.6n {vdd} 12.65n 0)
VSENSE sense_in 0 pwl(0 0 7.7n 0 7.75n {vdd} 8.4n {vdd} 8.45n 0 11.9n 0 11.95n {vdd} 12.6n {vdd} 12.65n 0)
RWLSEL wlsel_in wlsel 1k
RWE    we_in    we    1k
RPREB  preb_in  preb  1k
RSE    se_in    se    1k
RSENSE sense_in sense 1k

* ==============================================================================
* Data and key stimulus
* ==============================================================================
* Pattern 10X110X01X01001X (column 0 first), match key 1011100010010010,
* mismatch key 1011100010011010. Every input has its own 1 kohm from a shared
* high or low source; column key lines that change have their own source.
VHIGH high_in 0 pwl(0 0 0.2n 0 0.25n {vdd})
VLOW  low_in  0 0
RD1_0  high_in d1_0 1k
RD0_0  low_in  d0_0 1k
RD1_1  low_in  d1_1 1k
RD0_1  high_in d0_1 1k
RD1_2  low_in  d1_2 1k
RD0_2  low_in  d0_2 1k
RD1_3  high_in d1_3 1k
RD0_3  low_in  d0_3 1k
RD1_4  high_in d1_4 1k
RD0_4  low_in  d0_4 1k
RD1_5  low_in  d1_5 1k
RD0_5  high_in d0_5 1k
RD1_6  low_in  d1_6 1k
RD0_6  low_in  d0_6 1k
RD1_7  low_in  d1_7 1k
RD0_7  high_in d0_7 1k
RD1_8  high_in d1_8 1k
RD0_8  low_in  d0_8 1k
RD1_9  low_in  d1_9 1k
RD0_9  low_in  d0_9 1k
RD1_10 low_in  d1_10 1k
RD0_10 high_in d0_10 1k
RD1_11 high_in d1_11 1k
RD0_11 low_in  d0_11 1k
RD1_12 low_in  d1_12 1k
RD0_12 high_in d0_12 1k
RD1_13 low_in  d1_13 1k
RD0_13 high_in d0_13 1k
RD1_14 high_in d1_14 1k
RD0_14 low_in  d0_14 1k
RD1_15 low_in  d1_15 1k
RD0_15 low_in  d0_15 1k
RKEY_0  high_in key_0 1k
RKEY_1  low_in  key_1 1k
RKEY_2  high_in key_2 1k
RKEY_3  high_in key_3 1k
RKEY_4  high_in key_4 1k
RKEY_5  low_in  key_5 1k
RKEY_6  low_in  key_6 1k
RKEY_7  low_in  key_7 1k
RKEY_8  high_in key_8 1k
RKEY_9  low_in  key_9 1k
RKEY_10 low_in  key_10 1k
RKEY_11 high_in key_11 1k
VKEY_12 key_12_in 0 pwl(0 0 0.2n 0 0.25n 0 8.8n 0 8.85n {vdd})
RKEY_12 key_12_in key_12 1k
RKEY_13 low_in  key_13 1k
RKEY_14 high_in key_14 1k
RKEY_15 low_in  key_15 1k

* ==============================================================================
* Wordline path and row
* ==============================================================================
XLS  wlsel wlsel_hv wlsel_hvb vdd vpp vss lvl_shift
XWLD wlsel_hvb wl vpp vss wl_drv
CwWLSEL wlsel_hvb vss 2f $ level shifter to driver
XROW wl d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12
+ d1_13 d1_14 d1_15 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 d0_10
+ d0_11 d0_12 d0_13 d0_14 d0_15 key_0 key_1 key_2 key_3 key_4 key_5 key_6 key_7
+ key_8 key_9 key_10 key_11 key_12 key_13 key_14 key_15 we preb se sense match
+ vdd vss tcam_row
* Next stage of MATCH
XPLD matchb match vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNLD matchb match vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
CwMATCH match vss 2f

* ==============================================================================
* Initial state, every stored bit opposite to the pattern
* ==============================================================================
.ic v(xrow.xcol0.xcell.q1)=0 v(xrow.xcol0.xcell.qb1)={vdd} v(xrow.xcol0.xcell.q0)={vdd} v(xrow.xcol0.xcell.qb0)=0
.ic v(xrow.xcol1.xcell.q1)={vdd} v(xrow.xcol1.xcell.qb1)=0 v(xrow.xcol1.xcell.q0)=0 v(xrow.xcol1.xcell.qb0)={vdd}
.ic v(xrow.xcol2.xcell.q1)={vdd} v(xrow.xcol2.xcell.qb1)=0 v(xrow.xcol2.xcell.q0)={vdd} v(xrow.xcol2.xcell.qb0)=0
.ic v(xrow.xcol3.xcell.q1)=0 v(xrow.xcol3.xcell.qb1)={vdd} v(xrow.xcol3.xcell.q0)={vdd} v(xrow.xcol3.xcell.qb0)=0
.ic v(xrow.xcol4.xcell.q1)=0 v(xrow.xcol4.xcell.qb1)={vdd} v(xrow.xcol4.xcell.q0)={vdd} v(xrow.xcol4.xcell.qb0)=0
.ic v(xrow.xcol5.xcell.q1)={vdd} v(xrow.xcol5.xcell.qb1)=0 v(xrow.xcol5.xcell.q0)=0 v(xrow.xcol5.xcell.qb0)={vdd}
.ic v(xrow.xcol6.xcell.q1)={vdd} v(xrow.xcol6.xcell.qb1)=0 v(xrow.xcol6.xcell.q0)={vdd} v(xrow.xcol6.xcell.qb0)=0
.ic v(xrow.xcol7.xcell.q1)={vdd} v(xrow.xcol7.xcell.qb1)=0 v(xrow.xcol7.xcell.q0)=0 v(xrow.xcol7.xcell.qb0)={vdd}
.ic v(xrow.xcol8.xcell.q1)=0 v(xrow.xcol8.xcell.qb1)={vdd} v(xrow.xcol8.xcell.q0)={vdd} v(xrow.xcol8.xcell.qb0)=0
.ic v(xrow.xcol9.xcell.q1)={vdd} v(xrow.xcol9.xcell.qb1)=0 v(xrow.xcol9.xcell.q0)={vdd} v(xrow.xcol9.xcell.qb0)=0
.ic v(xrow.xcol10.xcell.q1)={vdd} v(xrow.xcol10.xcell.qb1)=0 v(xrow.xcol10.xcell.q0)=0 v(xrow.xcol10.xcell.qb0)={vdd}
.ic v(xrow.xcol11.xcell.q1)=0 v(xrow.xcol11.xcell.qb1)={vdd} v(xrow.xcol11.xcell.q0)={vdd} v(xrow.xcol11.xcell.qb0)=0
.ic v(xrow.xcol12.xcell.q1)={vdd} v(xrow.xcol12.xcell.qb1)=0 v(xrow.xcol12.xcell.q0)=0 v(xrow.xcol12.xcell.qb0)={vdd}
.ic v(xrow.xcol13.xcell.q1)={vdd} v(xrow.xcol13.xcell.qb1)=0 v(xrow.xcol13.xcell.q0)=0 v(xrow.xcol13.xcell.qb0)={vdd}
.ic v(xrow.xcol14.xcell.q1)=0 v(xrow.xcol14.xcell.qb1)={vdd} v(xrow.xcol14.xcell.q0)={vdd} v(xrow.xcol14.xcell.qb0)=0
.ic v(xrow.xcol15.xcell.q1)={vdd} v(xrow.xcol15.xcell.qb1)=0 v(xrow.xcol15.xcell.q0)={vdd} v(xrow.xcol15.xcell.qb0)=0

* ==============================================================================
* Analysis
* ==============================================================================
.save v(wl) v(match) v(xrow.ml) i(VVPP)
.save v(xrow.xcol0.xcell.q1) v(xrow.xcol0.xcell.qb1) v(xrow.xcol0.xcell.q0) v(xrow.xcol0.xcell.qb0)
.save v(xrow.xcol1.xcell.q1) v(xrow.xcol1.xcell.qb1) v(xrow.xcol1.xcell.q0) v(xrow.xcol1.xcell.qb0)
.save v(xrow.xcol2.xcell.q1) v(xrow.xcol2.xcell.qb1) v(xrow.xcol2.xcell.q0) v(xrow.xcol2.xcell.qb0)
.save v(xrow.xcol3.xcell.q1) v(xrow.xcol3.xcell.qb1) v(xrow.xcol3.xcell.q0) v(xrow.xcol3.xcell.qb0)
.save v(xrow.xcol4.xcell.q1) v(xrow.xcol4.xcell.qb1) v(xrow.xcol4.xcell.q0) v(xrow.xcol4.xcell.qb0)
.save v(xrow.xcol5.xcell.q1) v(xrow.xcol5.xcell.qb1) v(xrow.xcol5.xcell.q0) v(xrow.xcol5.xcell.qb0)
.save v(xrow.xcol6.xcell.q1) v(xrow.xcol6.xcell.qb1) v(xrow.xcol6.xcell.q0) v(xrow.xcol6.xcell.qb0)
.save v(xrow.xcol7.xcell.q1) v(xrow.xcol7.xcell.qb1) v(xrow.xcol7.xcell.q0) v(xrow.xcol7.xcell.qb0)
.save v(xrow.xcol8.xcell.q1) v(xrow.xcol8.xcell.qb1) v(xrow.xcol8.xcell.q0) v(xrow.xcol8.xcell.qb0)
.save v(xrow.xcol9.xcell.q1) v(xrow.xcol9.xcell.qb1) v(xrow.xcol9.xcell.q0) v(xrow.xcol9.xcell.qb0)
.save v(xrow.xcol10.xcell.q1) v(xrow.xcol10.xcell.qb1) v(xrow.xcol10.xcell.q0) v(xrow.xcol10.xcell.qb0)
.save v(xrow.xcol11.xcell.q1) v(xrow.xcol11.xcell.qb1) v(xrow.xcol11.xcell.q0) v(xrow.xcol11.xcell.qb0)
.save v(xrow.xcol12.xcell.q1) v(xrow.xcol12.xcell.qb1) v(xrow.xcol12.xcell.q0) v(xrow.xcol12.xcell.qb0)
.save v(xrow.xcol13.xcell.q1) v(xrow.xcol13.xcell.qb1) v(xrow.xcol13.xcell.q0) v(xrow.xcol13.xcell.qb0)
.save v(xrow.xcol14.xcell.q1) v(xrow.xcol14.xcell.qb1) v(xrow.xcol14.xcell.q0) v(xrow.xcol14.xcell.qb0)
.save v(xrow.xcol15.xcell.q1) v(xrow.xcol15.xcell.qb1) v(xrow.xcol15.xcell.q0) v(xrow.xcol15.xcell.qb0)
.tran 5p 12.9n

* ==============================================================================
* Stored bits, one error per wrong bit
* ==============================================================================
.meas tran s1_0 find par('v(xrow.xcol0.xcell.q1)-v(xrow.xcol0.xcell.qb1)') at=tchk
.meas tran s0_0 find par('v(xrow.xcol0.xcell.q0)-v(xrow.xcol0.xcell.qb0)') at=tchk
.meas tran bit_errors_0 param='0.5*abs(sgn(s1_0)-(1))+0.5*abs(sgn(s0_0)-(-1))'
.meas tran s1_1 find par('v(xrow.xcol1.xcell.q1)-v(xrow.xcol1.xcell.qb1)') at=tchk
.meas tran s0_1 find par('v(xrow.xcol1.xcell.q0)-v(xrow.xcol1.xcell.qb0)') at=tchk
.meas tran bit_errors_1 param='0.5*abs(sgn(s1_1)-(-1))+0.5*abs(sgn(s0_1)-(1))'
.meas tran s1_2 find par('v(xrow.xcol2.xcell.q1)-v(xrow.xcol2.xcell.qb1)') at=tchk
.meas tran s0_2 find par('v(xrow.xcol2.xcell.q0)-v(xrow.xcol2.xcell.qb0)') at=tchk
.meas tran bit_errors_2 param='0.5*abs(sgn(s1_2)-(-1))+0.5*abs(sgn(s0_2)-(-1))'
.meas tran s1_3 find par('v(xrow.xcol3.xcell.q1)-v(xrow.xcol3.xcell.qb1)') at=tchk
.meas tran s0_3 find par('v(xrow.xcol3.xcell.q0)-v(xrow.xcol3.xcell.qb0)') at=tchk
.meas tran bit_errors_3 param='0.5*abs(sgn(s1_3)-(1))+0.5*abs(sgn(s0_3)-(-1))'
.meas tran s1_4 find par('v(xrow.xcol4.xcell.q1)-v(xrow.xcol4.xcell.qb1)') at=tchk
.meas tran s0_4 find par('v(xrow.xcol4.xcell.q0)-v(xrow.xcol4.xcell.qb0)') at=tchk
.meas tran bit_errors_4 param='0.5*abs(sgn(s1_4)-(1))+0.5*abs(sgn(s0_4)-(-1))'
.meas tran s1_5 find par('v(xrow.xcol5.xcell.q1)-v(xrow.xcol5.xcell.qb1)') at=tchk
.meas tran s0_5 find par('v(xrow.xcol5.xcell.q0)-v(xrow.xcol5.xcell.qb0)') at=tchk
.meas tran bit_errors_5 param='0.5*abs(sgn(s1_5)-(-1))+0.5*abs(sgn(s0_5)-(1))'
.meas tran s1_6 find par('v(xrow.xcol6.xcell.q1)-v(xrow.xcol6.xcell.qb1)') at=tchk
.meas tran s0_6 find par('v(xrow.xcol6.xcell.q0)-v(xrow.xcol6.xcell.qb0)') at=tchk
.meas tran bit_errors_6 param='0.5*abs(sgn(s1_6)-(-1))+0.5*abs(sgn(s0_6)-(-1))'
.meas tran s1_7 find par('v(xrow.xcol7.xcell.q1)-v(xrow.xcol7.xcell.qb1)') at=tchk
.meas tran s0_7 find par('v(xrow.xcol7.xcell.q0)-v(xrow.xcol7.xcell.qb0)') at=tchk
.meas tran bit_errors_7 param='0.5*abs(sgn(s1_7)-(-1))+0.5*abs(sgn(s0_7)-(1))'
.meas tran s1_8 find par('v(xrow.xcol8.xcell.q1)-v(xrow.xcol8.xcell.qb1)') at=tchk
.meas tran s0_8 find par('v(xrow.xcol8.xcell.q0)-v(xrow.xcol8.xcell.qb0)') at=tchk
.meas tran bit_errors_8 param='0.5*abs(sgn(s1_8)-(1))+0.5*abs(sgn(s0_8)-(-1))'
.meas tran s1_9 find par('v(xrow.xcol9.xcell.q1)-v(xrow.xcol9.xcell.qb1)') at=tchk
.meas tran s0_9 find par('v(xrow.xcol9.xcell.q0)-v(xrow.xcol9.xcell.qb0)') at=tchk
.meas tran bit_errors_9 param='0.5*abs(sgn(s1_9)-(-1))+0.5*abs(sgn(s0_9)-(-1))'
.meas tran s1_10 find par('v(xrow.xcol10.xcell.q1)-v(xrow.xcol10.xcell.qb1)') at=tchk
.meas tran s0_10 find par('v(xrow.xcol10.xcell.q0)-v(xrow.xcol10.xcell.qb0)') at=tchk
.meas tran bit_errors_10 param='0.5*abs(sgn(s1_10)-(-1))+0.5*abs(sgn(s0_10)-(1))'
.meas tran s1_11 find par('v(xrow.xcol11.xcell.q1)-v(xrow.xcol11.xcell.qb1)') at=tchk
.meas tran s0_11 find par('v(xrow.xcol11.xcell.q0)-v(xrow.xcol11.xcell.qb0)') at=tchk
.meas tran bit_errors_11 param='0.5*abs(sgn(s1_11)-(1))+0.5*abs(sgn(s0_11)-(-1))'
.meas tran s1_12 find par('v(xrow.xcol12.xcell.q1)-v(xrow.xcol12.xcell.qb1)') at=tchk
.meas tran s0_12 find par('v(xrow.xcol12.xcell.q0)-v(xrow.xcol12.xcell.qb0)') at=tchk
.meas tran bit_errors_12 param='0.5*abs(sgn(s1_12)-(-1))+0.5*abs(sgn(s0_12)-(1))'
.meas tran s1_13 find par('v(xrow.xcol13.xcell.q1)-v(xrow.xcol13.xcell.qb1)') at=tchk
.meas tran s0_13 find par('v(xrow.xcol13.xcell.q0)-v(xrow.xcol13.xcell.qb0)') at=tchk
.meas tran bit_errors_13 param='0.5*abs(sgn(s1_13)-(-1))+0.5*abs(sgn(s0_13)-(1))'
.meas tran s1_14 find par('v(xrow.xcol14.xcell.q1)-v(xrow.xcol14.xcell.qb1)') at=tchk
.meas tran s0_14 find par('v(xrow.xcol14.xcell.q0)-v(xrow.xcol14.xcell.qb0)') at=tchk
.meas tran bit_errors_14 param='0.5*abs(sgn(s1_14)-(1))+0.5*abs(sgn(s0_14)-(-1))'
.meas tran s1_15 find par('v(xrow.xcol15.xcell.q1)-v(xrow.xcol15.xcell.qb1)') at=tchk
.meas tran s0_15 find par('v(xrow.xcol15.xcell.q0)-v(xrow.xcol15.xcell.qb0)') at=tchk
.meas tran bit_errors_15 param='0.5*abs(sgn(s1_15)-(-1))+0.5*abs(sgn(s0_15)-(-1))'

* ==============================================================================
* Search results
* ==============================================================================
.meas tran match_v    find v(match) at=tsample1
.meas tran mismatch_v find v(match) at=tsample2
.meas tran search_errors param='0.5-0.5*sgn(match_v-0.5*vdd)+0.5+0.5*sgn(mismatch_v-0.5*vdd)'

* ==============================================================================
* Figures
* ==============================================================================
.meas tran cam_errors param='bit_errors_0+bit_errors_1+bit_errors_2+bit_errors_3+bit_errors_4+bit_errors_5+bit_errors_6+bit_errors_7+bit_errors_8+bit_errors_9+bit_errors_10+bit_errors_11+bit_errors_12+bit_errors_13+bit_errors_14+bit_errors_15+search_errors'

* Write time, wordline at half VPP to the last stored node crossing
.meas tran t_wl when v(wl)='0.5*vpp_bench' rise=1
.meas tran t1_0 when v(xrow.xcol0.xcell.q1)=v(xrow.xcol0.xcell.qb1) cross=1
.meas tran t0_0 when v(xrow.xcol0.xcell.q0)=v(xrow.xcol0.xcell.qb0) cross=1
.meas tran t1_1 when v(xrow.xcol1.xcell.q1)=v(xrow.xcol1.xcell.qb1) cross=1
.meas tran t0_1 when v(xrow.xcol1.xcell.q0)=v(xrow.xcol1.xcell.qb0) cross=1
.meas tran t1_2 when v(xrow.xcol2.xcell.q1)=v(xrow.xcol2.xcell.qb1) cross=1
.meas tran t0_2 when v(xrow.xcol2.xcell.q0)=v(xrow.xcol2.xcell.qb0) cross=1
.meas tran t1_3 when v(xrow.xcol3.xcell.q1)=v(xrow.xcol3.xcell.qb1) cross=1
.meas tran t0_3 when v(xrow.xcol3.xcell.q0)=v(xrow.xcol3.xcell.qb0) cross=1
.meas tran t1_4 when v(xrow.xcol4.xcell.q1)=v(xrow.xcol4.xcell.qb1) cross=1
.meas tran t0_4 when v(xrow.xcol4.xcell.q0)=v(xrow.xcol4.xcell.qb0) cross=1
.meas tran t1_5 when v(xrow.xcol5.xcell.q1)=v(xrow.xcol5.xcell.qb1) cross=1
.meas tran t0_5 when v(xrow.xcol5.xcell.q0)=v(xrow.xcol5.xcell.qb0) cross=1
.meas tran t1_6 when v(xrow.xcol6.xcell.q1)=v(xrow.xcol6.xcell.qb1) cross=1
.meas tran t0_6 when v(xrow.xcol6.xcell.q0)=v(xrow.xcol6.xcell.qb0) cross=1
.meas tran t1_7 when v(xrow.xcol7.xcell.q1)=v(xrow.xcol7.xcell.qb1) cross=1
.meas tran t0_7 when v(xrow.xcol7.xcell.q0)=v(xrow.xcol7.xcell.qb0) cross=1
.meas tran t1_8 when v(xrow.xcol8.xcell.q1)=v(xrow.xcol8.xcell.qb1) cross=1
.meas tran t0_8 when v(xrow.xcol8.xcell.q0)=v(xrow.xcol8.xcell.qb0) cross=1
.meas tran t1_9 when v(xrow.xcol9.xcell.q1)=v(xrow.xcol9.xcell.qb1) cross=1
.meas tran t0_9 when v(xrow.xcol9.xcell.q0)=v(xrow.xcol9.xcell.qb0) cross=1
.meas tran t1_10 when v(xrow.xcol10.xcell.q1)=v(xrow.xcol10.xcell.qb1) cross=1
.meas tran t0_10 when v(xrow.xcol10.xcell.q0)=v(xrow.xcol10.xcell.qb0) cross=1
.meas tran t1_11 when v(xrow.xcol11.xcell.q1)=v(xrow.xcol11.xcell.qb1) cross=1
.meas tran t0_11 when v(xrow.xcol11.xcell.q0)=v(xrow.xcol11.xcell.qb0) cross=1
.meas tran t1_12 when v(xrow.xcol12.xcell.q1)=v(xrow.xcol12.xcell.qb1) cross=1
.meas tran t0_12 when v(xrow.xcol12.xcell.q0)=v(xrow.xcol12.xcell.qb0) cross=1
.meas tran t1_13 when v(xrow.xcol13.xcell.q1)=v(xrow.xcol13.xcell.qb1) cross=1
.meas tran t0_13 when v(xrow.xcol13.xcell.q0)=v(xrow.xcol13.xcell.qb0) cross=1
.meas tran t1_14 when v(xrow.xcol14.xcell.q1)=v(xrow.xcol14.xcell.qb1) cross=1
.meas tran t0_14 when v(xrow.xcol14.xcell.q0)=v(xrow.xcol14.xcell.qb0) cross=1
.meas tran t1_15 when v(xrow.xcol15.xcell.q1)=v(xrow.xcol15.xcell.qb1) cross=1
.meas tran t0_15 when v(xrow.xcol15.xcell.q0)=v(xrow.xcol15.xcell.qb0) cross=1
.meas tran write_ps param='1e12*(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(0,max(t1_0,t0_0)),max(t1_1,t0_1)),max(t1_2,t0_2)),max(t1_3,t0_3)),max(t1_4,t0_4)),max(t1_5,t0_5)),max(t1_6,t0_6)),max(t1_7,t0_7)),max(t1_8,t0_8)),max(t1_9,t0_9)),max(t1_10,t0_10)),max(t1_11,t0_11)),max(t1_12,t0_12)),max(t1_13,t0_13)),max(t1_14,t0_14)),max(t1_15,t0_15))-t_wl)'

* Matchline at the sense edge, match less mismatch
.meas tran ml_match_v    find v(xrow.ml) at=tsense1
.meas tran ml_mismatch_v find v(xrow.ml) at=tsense2
.meas tran sense_margin_v param='ml_match_v-ml_mismatch_v'

* VPP charge over the write, wordline path and row together
.meas tran q_vpp integ i(VVPP) from=1.4n to=4.4n
.meas tran vpp_write_fc param='-1e15*q_vpp'

.end
