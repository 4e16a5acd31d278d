openloop: pump with gating held on at 50 uA
* ==============================================================================
* openloop.sp                         Open-loop VPP of the pump at 50 uA
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/pump.spice
.include ../cells/vpp_res.spice

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* Every event fires (UP held high) and the clamp gate is on VPP, as the level
* shifter holds it with EN high. VPP starts at 1.45 V, just above its settled
* level at the slow corner, and the figure is the level that the averages of
* the last three 0.25 us windows tend to, with the last window and drift
* beside it. Over 1.5 us with 0.4 us windows the extracted pump of commit
* d631302 gave 1.4278 V at slow (drift -1.3 mV/us), and over the first 0.9 us
* of the same run 1.4274 V (drift -3.3 mV/us). From 1.43 V the flying nodes'
* first charge pulled VPP down to 1.415 V, and the record then rose towards
* its level from below.
VDD  vdd     0 {vdd}
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
RCLK clk_in  clk 1k
VEN  en_in   0 pwl(0 0 20n 0 20.05n {vdd})
REN  en_in   en 1k
RUP  vdd     up 10k
RENH vpp     enh 10k

* ==============================================================================
* Pump
* ==============================================================================
XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XPUMP pa pb oa ob ra rb ia ib ja jb enh vdd vpp 0 fa fb goa gob gia gib pump
XRES  vpp 0 vpp_res
CCMP  cmpck 0 20f $ comparator clock gates
ILOAD vpp 0 pwl(0 0 20n 0 20.1n 50u)

* ==============================================================================
* Analysis
* ==============================================================================
.save v(vpp) v(goa) v(gob) i(VDD)
.ic v(vpp)=1.45
.tran 0.1n 0.9u

.meas tran gate_peak_a max v(goa) from=0.5u to=0.9u
.meas tran gate_peak_b max v(gob) from=0.5u to=0.9u
.meas tran gate_peak_v param='max(gate_peak_a, gate_peak_b)'
.meas tran idd_avg     avg i(VDD)         from=0.5u to=0.9u
.meas tran idd_ua      param='-idd_avg*1e6'

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
run
wrdata openloop.txt v(vpp)
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
