recover: return into the band after a clock pause and a load pulse
* ==============================================================================
* recover.sp                     Recovery after a clock pause and a load pulse
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/pump.spice
.include ../cells/vpp_res.spice
.include ../cells/vpp_div.spice
.include ../cells/cmp_sa.spice
.include ../cells/lvl_shift.spice
.include ../cells/wl_drv.spice
.include ../cells/vpp_det.spice
.include ../cells/lilvpp.spice

* ==============================================================================
* Supplies, clock, enable and reference
* ==============================================================================
* EN stays high. VDD rises from 0.1 to 0.3 us with CLK stopped low until
* 1.1 us, so VPP sits where the 50 uA load and the VPP-low detector leave it
* without a clock (the clamp needs at most 0.37 us after VDD settles, at slow),
* and the load steps to 500 uA from 1.7 to 2.2 us, which takes VPP far under
* VDD. VPP is back in the band 0.46 us after the clock restarts at slow, and
* the pulse pulls it to the clamp's level from wherever it finds it. Starting
* from 0 V also avoids an operating point with VPP above VDD, which did not
* converge at sf.
VDD  vdd     0 pwl(0 0 100n 0 300n {vdd})
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
VRUN run     0 pwl(0 1 100n 1 100.05n 0 1.1u 0 1.10005u 1)
ECLK clk_rail 0 vol='v(clk_in)*v(run)'
RCLK clk_rail clk 1k
REN  vdd     en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
ILOAD vpp 0 pwl(0 50u 1.7u 50u 1.71u 500u 2.2u 500u 2.21u 50u)

XGEN vdd 0 clk en vref wlsel wl vpp lilvpp
XCWL wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
.save v(vpp)
.tran 0.1n 5.4u

* The run stops 0.3 us after VPP passes 1.19 V following the load pulse. A run
* that never gets there ends at 5.4 us, 3.2 us after the pulse, and prints no
* recovery time.
* The figure is a band entry time, so the run uses the system bench's
* reltol of 1e-3.
.option reltol=1e-3

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
stop when time > 2.3u when v(vpp) > 1.19
run
if time[length(time)-1] < 5.39u
  let tend = time[length(time)-1] + 300n
  delete all
  stop when time > $&tend
  resume
end
wrdata recover.txt v(vpp)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
