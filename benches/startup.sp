startup: power-up from 0 V with enable high to band entry
* ==============================================================================
* startup.sp                          Power-up from 0 V with enable high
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
* VDD ramps from 0 over 200 ns and settles at 300 ns. EN and CLK follow VDD.
VDD  vdd     0 pwl(0 0 100n 0 300n {vdd})
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
ECLK clk_rail 0 vol='v(clk_in)*v(vdd)/{vdd}'
RCLK clk_rail clk 1k
REN  vdd     en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
* 50 uA at 1.2 V as a resistor, so the load falls with VPP during power-up
RLOAD vpp 0 24k

XGEN vdd 0 clk en vref wlsel wl vpp lilvpp
XCWL wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
.save v(vpp) v(vdd)
.tran 0.1n 3.5u

* The run stops 0.3 us after VPP first passes 1.19 V. A run that never gets
* there ends at 3.5 us, 3.2 us after VDD settles, and prints no settling time.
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
stop when v(vpp) > 1.19
run
if time[length(time)-1] < 3.49u
  let tend = time[length(time)-1] + 300n
  delete all
  stop when time > $&tend
  resume
end
wrdata startup.txt v(vpp)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
