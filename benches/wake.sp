wake: enable with VPP at VDD to band entry at 50 uA
* ==============================================================================
* wake.sp                         Wake from VPP at VDD, gate peak and refill
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/vpp_res.spice
.include ../cells/vpp_div.spice
.include ../cells/cmp_sa.spice
.include ../cells/lvl_shift.spice
.include ../cells/wl_drv.spice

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

* ==============================================================================
* Generator
* ==============================================================================
* The blocks are wired as in lilvpp, with a 0 V probe between the pump and VPP
* so that the charge each event returns from VPP can be read.
XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XDRV  pa pb oa ob ra rb ia ib ja jb dpa dpb koa kob roa rob kia kib ria rib
+     vdd vpp 0 pump_drv
XCORE dpa dpb koa kob roa rob kia kib ria rib enh vdd vppc 0 pump_core
VIPP  vppc vpp 0
XRES  vpp 0 vpp_res
XDIV  vpp vfb 0 vpp_div
XCMP  cmpck vfb vref up vdd 0 cmp_sa
XLSEN en enh enhb vdd vpp 0 lvl_shift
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
.save v(vpp) i(VIPP) v(xcore.xa.f) v(xcore.xb.f) v(dpa) v(dpb) v(xcore.xa.go) v(xcore.xb.go)
.tran 0.1n 2u

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass. rusage prints the CPU time
* that CI reports, which batch mode prints only at its own end.
.control
run
wrdata wake.txt v(vpp) i(VIPP) v(xcore.xa.f) v(xcore.xb.f) v(dpa) v(dpb) v(xcore.xa.go) v(xcore.xb.go)
rusage time totiter
quit
.endc

.end
