wake: enable with VPP at VDD to band entry at 50 uA
* ==============================================================================
* wake.sp                         Wake from VPP at VDD, gate peak and refill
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

* ==============================================================================
* Supplies, clock, enable and reference
* ==============================================================================
* VDD rises over 100 ns with EN low and the load on, so the clamp sets VPP in
* the transient. EN rises at 0.6 us, after the wait that the clamp needs at
* 50 uA (at most 0.37 us after VDD settles, at slow).
VDD  vdd     0 pwl(0 0 100n {vdd})
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
ECLK clk_rail 0 vol='v(clk_in)*v(vdd)/{vdd}'
RCLK clk_rail clk 1k
VEN  en_in   0 pwl(0 0 0.6u 0 0.60005u {vdd})
REN  en_in   en 1k
VREF vref_in 0 {vref}
RREF vref_in vref 1k
VSEL sel_in  0 0
RSEL sel_in  wlsel 1k
ILOAD vpp 0 pwl(0 0 100n 50u)

* ==============================================================================
* Generator
* ==============================================================================
* The blocks are wired as in lilvpp, with a 0 V probe between the pump and VPP
* that reads the pump's net output, its VPP-side drivers included.
XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XPUMP pa pb oa ob ra rb ia ib ja jb enh vdd vppc 0 fa fb goa gob gia gib pump
VIPP  vppc vpp 0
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
* Row wordline: 64 access gates and the wire, as the row bench's wordline
XCWL  wl 0 cap_cmim w=4.5u l=4.5u

* ==============================================================================
* Analysis
* ==============================================================================
* The flying nodes and switch gates are the pump's probe ports. The returned
* charge needs the switches' channel currents, which the extracted pump does
* not name, so the charge bench reads it on the schematic.
.save v(vpp) i(VIPP) v(fa) v(fb) v(xpump.dpa) v(xpump.dpb) v(goa) v(gob) v(gia) v(gib)
.tran 0.1n 3.9u

* The figure is a band entry time, so the run uses the system bench's reltol
* of 1e-3, which takes half the time of 1e-4 and moves the wake time by less
* than one nanosecond.
.option reltol=1e-3

* The run stops 0.3 us after VPP first passes 1.19 V, which leaves the band
* entry, a run of skipped events and the refills after them in the record. A
* run that never gets there ends at 3.9 us and prints no wake time.
* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
stop when time > 0.6u when v(vpp) > 1.19
run
if time[length(time)-1] < 3.89u
  let tend = time[length(time)-1] + 300n
  delete all
  stop when time > $&tend
  resume
end
wrdata wake.txt v(vpp) i(VIPP) v(fa) v(fb) v(xpump.dpa) v(xpump.dpb) v(goa) v(gob) v(gia) v(gib)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
