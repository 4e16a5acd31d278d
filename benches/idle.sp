idle: VDD current with no load over whole refresh cycles
* ==============================================================================
* idle.sp                                      No-load VDD current in regulation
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
* Enabled at 2 ns with VPP near the trip at tt, so that the run spends its
* time on refresh cycles and not on the wake. The first burst refills both
* flying nodes for the first time and overshoots, so the figure is taken over
* the whole cycles that start with the next refresh. With the drawn pump a
* cycle lasts about 1.74 us at tt, and 9.4 us holds two whole cycles, so the
* supply measure prints the drift from the first to the second beside the
* figure. The operating point of the extracted pump did not converge with EN
* already high.
VEN  en_in   0 pwl(0 0 2n 0 2.05n {vdd})
REN  en_in   en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
ILOAD vpp 0 0

XGEN vdd 0 clk en vref wlsel wl vpp lilvpp
XCWL wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
.save v(vpp) i(VDD) v(xgen.xpump.dpa) v(xgen.xpump.dpb)
.ic v(vpp)=1.1785
.tran 0.1n 9.4u

* Over 5.0 us the run was the longest of CI: 1265 s at tt on commit f7e0d08,
* with three other runs beside it. The system bench's reltol of 1e-3 took it to
* 551 s beside as many and moved the figure from 31.68 to 31.76 uA, with the
* cycle 1.86 against 1.88 us.
.option reltol=1e-3

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
run
wrdata idle.txt v(vpp) i(VDD) v(xgen.xpump.dpa) v(xgen.xpump.dpb)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
