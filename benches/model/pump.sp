model pump: charge per event at fixed VPP, fired and skipped slots, standby clamp
* ==============================================================================
* pump.sp                         Charge per event of the pump at fixed VPP
* ==============================================================================

.include ../../cells/clk4ph.spice
.include ../../cells/pump_drv.spice
.include ../../cells/pump_core.spice
.include ../../cells/pump.spice

* ==============================================================================
* Shared inputs
* ==============================================================================
* VDD rises over 100 ns as in the wake bench and EN at 0.3 us, so the first
* slot is branch A's at the CLK rise at 302 ns. CLK starts at 282 ns, because
* with EN low it goes no further than clk4ph's input gate, and a CLK edge
* during the VDD ramp stopped a run with too small a time step. Each generator
* has its own VDD and VPP source, whose currents are the charge that it draws
* and delivers. UP is held high for 10 slots and falls before the slot at
* 402 ns. That slot holds the refill of B and the next one the end of it, so
* the slots at 422 and 432 ns are skipped slots alone.
VCLK clk_in 0 pulse(0 {vdd} 282n 50p 50p 9.95n 20n)
RCLK clk_in clk 1k
VEN  en_in  0 pwl(0 0 0.3u 0 0.30005u {vdd})
REN  en_in  en 1k

* ==============================================================================
* Generator at VPP = VDD
* ==============================================================================
* Before EN the clamp is on (ENH low) and VPP is held 20 mV below VDD, so the
* current that the clamp passes gives its resistance.
VDD1  vdd1 0 pwl(0 0 100n {vdd})
VPP1  vpp1 0 pwl(0 0 100n {vdd - 0.02} 0.25u {vdd - 0.02} 0.28u {vdd})
VUP1  up1s 0 pwl(0 0 100n {vdd} 0.395u {vdd} 0.3951u 0)
RUP1  up1s up1 10k
VEN1  enh1s 0 pwl(0 0 0.26u 0 0.27u {vdd})
RENH1 enh1s enh1 10k
XCLK1 clk en up1 cmpck1 pa1 pb1 oa1 ob1 ra1 rb1 ia1 ib1 ja1 jb1 vdd1 0 clk4ph
XPMP1 pa1 pb1 oa1 ob1 ra1 rb1 ia1 ib1 ja1 jb1 enh1 vdd1 vpp1 0 fa1 fb1 goa1 gob1 gia1 gib1 pump
CCK1  cmpck1 0 20f $ comparator clock gates

* ==============================================================================
* Generator at VPP = 1.2 V
* ==============================================================================
VDD2  vdd2 0 pwl(0 0 100n {vdd})
VPP2  vpp2 0 pwl(0 0 100n {vdd} 0.25u {vdd} 0.28u 1.2)
VUP2  up2s 0 pwl(0 0 100n {vdd} 0.395u {vdd} 0.3951u 0)
RUP2  up2s up2 10k
RENH2 vpp2 enh2 10k
XCLK2 clk en up2 cmpck2 pa2 pb2 oa2 ob2 ra2 rb2 ia2 ib2 ja2 jb2 vdd2 0 clk4ph
XPMP2 pa2 pb2 oa2 ob2 ra2 rb2 ia2 ib2 ja2 jb2 enh2 vdd2 vpp2 0 fa2 fb2 goa2 gob2 gia2 gib2 pump
CCK2  cmpck2 0 20f

* ==============================================================================
* Analysis
* ==============================================================================
* reltol 1e-3 as in the wake bench, because the figures are charges summed
* over whole slots. The largest step is 0.5 ns, against the 0.1 ns that the
* print step would set, because the run is mostly a wait.
.option reltol=1e-3
.save v(clk) v(cmpck1) i(VPP1) i(VDD1) i(VPP2) i(VDD2)
.tran 0.5n 443n

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time. The shell line prints this ngspice process's CPU time, read from
* /proc (ngspice's own cputime is elapsed time in this build).
.control
run
wrdata pump.txt v(clk) v(cmpck1) i(VPP1) i(VDD1) i(VPP2) i(VDD2)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
