VPP trip point of the divider and comparator
* ==============================================================================
* trip.sp                             Trip point of divider and comparator
* ==============================================================================

.include ../cells/vpp_div.spice
.include ../cells/cmp_sa.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd      0       {vdd}
Vddcmp  vdd      vddcmp  0
Vref    vref_src 0       {vref}
Rref    vref_src vref    1k

* ------------------------------------------------------------------------------
* VPP ramp
* ------------------------------------------------------------------------------
* 20 mV/us, so VPP moves 0.4 mV between decisions
Vpp     vpp_src  0       PWL(0 1.15 0.1u 1.15 3.1u 1.21)
Rpp     vpp_src  vpp     1k
Xres    vpp      0       cap_cmim w=365u l=365u      $ 200 pF reservoir
Vdiv    vpp      vppdiv  0

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
Vck     ck_src   0       PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Rck     ck_src   ck      1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdiv    vppdiv   fb      0 vpp_div
Xcmp    ck fb vref up vddcmp 0 cmp_sa

* gating input of the clock generator
Xlp     upb up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xln     upb up 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cw_up   up       0       2f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vpp) v(up) v(ck) v(fb) v(vref) i(Vddcmp) i(Vdiv)

* 1 Tohm on every node, as in the sign-off options
.option rshunt=1e12

* The default chgtol of 10 fC hides the femtocoulomb charges of the latch from
* the truncation check, so a slow decision took steps near its regeneration
* time and Newton diverged. Set here and not for every bench, because it made
* the wake bench 2.4 times slower.
.option chgtol=1e-16
.tran 5n 3.2u

* trip and its decision time
.meas tran vpp_trip_v find v(vpp) when v(up)={0.5*vdd} fall=1
.meas tran up_fall    when v(up)={0.1*vdd} fall=1
.meas tran tdec_ns    param='(up_fall - 5.025n - 20n*floor((up_fall - 5n)/20n))*1e9'

* The divider draws from VPP, which the doubler delivers at twice the current
* from VDD.
.meas tran icmp_avg   avg i(Vddcmp) from=1u to=2u
.meas tran idiv_avg   avg i(Vdiv)   from=1u to=2u
.meas tran icmp_ua    param='icmp_avg*1e6'
.meas tran idiv_ua    param='idiv_avg*1e6'
.meas tran idiv_vdd_ua param='2*idiv_avg*1e6'

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass. The shell line prints this
* ngspice process's CPU time, read from /proc, so that CI charges each sample
* its CPU time rather than its elapsed time.
.control
run
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
