stress: terminal voltages and junction bias of every pump device
* ==============================================================================
* stress.sp                   Device stress over power-up, wake and EN fall
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/vpp_res.spice
.include ../cells/vpp_div.spice
.include ../cells/cmp_sa.spice
.include ../cells/lvl_shift.spice
.include ../cells/wl_drv.spice
.include ../cells/vpp_det.spice

* ==============================================================================
* Supplies, clock, enable and reference
* ==============================================================================
* VDD rises from 0 V over 100 ns with EN low and the load on, EN rises at
* 0.3 us, the generator wakes into the band and regulates, and EN falls at
* 0.9 us so that the clamp takes VPP back to VDD. At slow VPP enters the band
* 0.42 us after EN, so about nine regulated cycles come before the fall.
VDD  vdd     0 pwl(0 0 100n {vdd})
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
ECLK clk_rail 0 vol='v(clk_in)*v(vdd)/{vdd}'
RCLK clk_rail clk 1k
VEN  en_in   0 pwl(0 0 0.3u 0 0.30005u {vdd} 0.9u {vdd} 0.90005u 0)
REN  en_in   en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
ILOAD vpp 0 pwl(0 0 100n 50u)

* ==============================================================================
* Generator
* ==============================================================================
* The blocks are wired as in lilvpp, with the pump as its two schematic
* halves so that every device keeps its name.
XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XDRV  pa pb oa ob ra rb ia ib ja jb dpa dpb koa kob roa rob kia kib ria rib
+     vdd vpp 0 pump_drv
XCORE dpa dpb koa kob roa rob kia kib ria rib enh vdd vpp 0 fa fb goa gob gia gib
+     pump_core
XRES  vpp 0 vpp_res
XDIV  vpp vfb 0 vpp_div
XCMP  cmpck vfb vref up vdd 0 cmp_sa
XDET  en enk vdd vpp 0 vpp_det
XLSEN enk enh enhb vdd vpp 0 lvl_shift
XLSWL wlsel wlselh wlselhb vdd vpp 0 lvl_shift
XWLD  wlselhb wl vpp 0 wl_drv

CwUP    up      0 5f
CwCMPCK cmpck   0 10f
CwVFB   vfb     0 5f
CwENH   enh     0 20f
CwWLSHB wlselhb 0 2f
CwVPP   vpp     0 50f
XCWL  wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
* Every node is saved, so no .save line. The stress measure reads the devices
* of XDRV and XCORE from run.sp and their node voltages from stress.raw.
* reltol 1e-3, as in the system bench, keeps five corners inside CI's budget.
.option reltol=1e-3
.tran 0.1n 1.05u

.meas tran vpp_en_fall_v find v(vpp) at=0.9u
.meas tran vpp_end_v     find v(vpp) at=1.05u

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time. The shell line prints this ngspice process's CPU time, read from
* /proc (ngspice's own cputime is elapsed time in this build).
.control
run
write stress.raw
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
