model loop: divider and comparator trip referred to VPP, decision delay, reservoir
* ==============================================================================
* loop.sp                         Trip, decision delay and reservoir of VPP
* ==============================================================================

.include ../../cells/vpp_res.spice
.include ../../cells/vpp_div.spice
.include ../../cells/cmp_sa.spice

* ==============================================================================
* Supplies and reference
* ==============================================================================
Vdd     vdd      0       {vdd}
Vddcmp  vdd      vddcmp  0
Vref    vref_src 0       {vref}
Rref    vref_src vref    1k

* ==============================================================================
* VPP ramp
* ==============================================================================
* 50 mV/us through 1 kohm into the reservoir, so VPP moves 0.5 mV between
* decisions and lags the source by 10 mV. The probe VRES reads what the reservoir and the divider take, for
* their capacitance in the small-signal run and the divider current.
Vpp     vpp_src  0       PWL(0 1.16 0.1u 1.16 0.9u 1.20) AC 1
Rpp     vpp_src  vppr    1k
VRES    vppr     vpp     0
Xres    vpp      0       vpp_res
Vdiv    vpp      vppdiv  0

* ==============================================================================
* Comparator clock
* ==============================================================================
* One decision each half period of CLK, high over about the kick window
Vck     ck_src   0       PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rck     ck_src   ck      1k

* ==============================================================================
* Device under test
* ==============================================================================
Xdiv    vppdiv   fb      0 vpp_div
Xcmp    ck fb vref up vddcmp 0 cmp_sa

* gating input of the clock generator
Xlp     upb up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xln     upb up 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cw_up   up       0       2f

* ==============================================================================
* Analysis
* ==============================================================================
* chgtol as in the trip bench, where the default hid the latch's charges from
* the truncation check and Newton diverged.
.option chgtol=1e-16
.save v(vdd) v(vpp) v(up) v(fb) v(vref) i(Vddcmp) i(Vdiv) i(VRES)

* The divider's resistance and ratio and the reservoir's capacitance come
* from the operating point at 1.16 V and a small-signal run at 10 MHz, where the reservoir's
* admittance is 1.3 kS/F and the divider's conductance 1 uS.
.control
op
let r_div = v(vpp)/i(Vdiv)
let k_div = v(fb)/v(vpp)
let v_ref = v(vref)
print r_div k_div v_ref
ac lin 1 10meg 10meg
let c_res = imag(i(VRES)/v(vpp))/(2*pi*10e6)
print c_res
tran 1n 1u
let half = 0.5*v(vdd)[0]
let tenth = 0.1*v(vdd)[0]
meas tran v_trip find v(vpp) when v(up)=half fall=1
meas tran up_fall when v(up)=tenth fall=1
let t_decide = up_fall - 5.025n - 10n*floor((up_fall - 5n)/10n)
print t_decide
meas tran i_static avg i(Vddcmp) from=0.2u to=0.9u
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
