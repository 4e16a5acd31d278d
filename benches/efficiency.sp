efficiency: VPP output power over all VDD power at 50 uA
* ==============================================================================
* efficiency.sp                                               Efficiency at 50 uA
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
VDD  vdd     0 {vdd}
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
RCLK clk_in  clk 1k
VEN  en_in   0 pwl(0 0 100n 0 100.05n {vdd})
REN  en_in   en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
ILOAD vpp 0 pwl(0 0 100n 0 100.1n 50u)

XGEN vdd 0 clk en vref wlsel wl vpp lilvpp
XCWL wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
* VPP is in the band 0.15 us after EN at tt, and the average runs over the
* whole cycles from 0.5 us.
.save v(vpp) i(VDD) v(xgen.xpump.dpa) v(xgen.xpump.dpb)
.tran 0.1n 1.3u

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
run
wrdata efficiency.txt v(vpp) i(VDD) v(xgen.xpump.dpa) v(xgen.xpump.dpb)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
