timing: event order and gaps at the switch gates of branch A
* ==============================================================================
* timing.sp                      Event gaps at the pump's switch gates
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/pump.spice
.include ../cells/vpp_res.spice

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* Every event fires, and VPP is held at 1.20 V, the regulated level, through
* 100 ohm, which takes the pump's net current with a drop of about 15 mV. The
* run starts from 0 V, as an operating point with VPP set above VDD did not
* converge at sf and slow: VDD and the VPP source rise over 2 ns and EN rises
* at 10 ns, so clk4ph starts from its reset state.
VDD  vdd     0 pwl(0 0 2n {vdd})
VSET vset    0 pwl(0 0 2n 1.2)
RSET vset    vpp 100
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
RCLK clk_in  clk 1k
VEN  en_in   0 pwl(0 0 10n 0 10.05n {vdd})
REN  en_in   en 1k
RUP  vdd     up 10k
RENH vpp     enh 10k

XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XPUMP pa pb oa ob ra rb ia ib ja jb enh vdd vpp 0 fa fb goa gob gia gib pump
XRES  vpp 0 vpp_res
CCMP  cmpck 0 20f $ comparator clock gates
ILOAD vpp 0 50u

* ==============================================================================
* Analysis
* ==============================================================================
* The event of A after the CLK rise at 82 ns, from the fall of its refill kick
* to the next refill kick. Gate levels are 10 % and 90 % of each swing, and
* half of VPP for the reset controls. Every edge is looked for only within the
* half period that holds it, so that an edge missing from this event fails the
* run instead of being taken from the next one. The input-gate reset comes on
* as late as 11 ns after the CLK rise at slow, and is looked for until 97 ns,
* before the plate falls. Note that ngspice still prints a number for a min()
* over a failed measure, and only signoff's check of failed measures that
* others rest on stops such a figure.
* The plate's start and end are taken at 0.3 V. While the plate is low, the
* refill current through its driver's pull-down lifts it by up to 0.21 V
* (fast; 0.13 V at slow), and a threshold at 0.1 V took that lift for the
* plate edge.
.save v(xpump.kia) v(xpump.ria) v(xpump.dpa) v(xpump.roa) v(xpump.koa)
.tran 0.1n 110n

.meas tran kick_in_fall  when v(xpump.kia)=0.2  fall=1 from=82n to=92n
.meas tran reset_in_on   when v(xpump.ria)=0.6  rise=1 from=82n to=97n
.meas tran plate_rise    when v(xpump.dpa)=0.3  rise=1 from=82n to=92n
.meas tran plate_top     when v(xpump.dpa)=0.8  rise=1 from=82n to=92n
.meas tran reset_out_off when v(xpump.roa)=0.6  fall=1 from=82n to=92n
.meas tran kick_rise     when v(xpump.koa)=0.12 rise=1 from=82n to=92n
.meas tran kick_top      when v(xpump.koa)=1.08 rise=1 from=82n to=92n
.meas tran kick_drop     when v(xpump.koa)=1.08 fall=1 from=92n to=102n
.meas tran kick_fall     when v(xpump.koa)=0.12 fall=1 from=92n to=102n
.meas tran reset_out_on  when v(xpump.roa)=0.6  rise=1 from=92n to=102n
.meas tran plate_drop    when v(xpump.dpa)=0.8  fall=1 from=92n to=102n
.meas tran plate_fall    when v(xpump.dpa)=0.3  fall=1 from=92n to=102n
.meas tran reset_in_off  when v(xpump.ria)=0.6  fall=1 from=92n to=102n
.meas tran kick_in_rise  when v(xpump.kia)=0.2  rise=1 from=92n to=102n

.meas tran gap_reset_in_ns  param='(reset_in_on - kick_in_fall)*1e9'
.meas tran gap_plate_ns     param='(plate_rise - reset_in_on)*1e9'
.meas tran gap_release_ns   param='(reset_out_off - plate_top)*1e9'
.meas tran gap_kick_ns      param='(kick_rise - reset_out_off)*1e9'
.meas tran window_ns        param='(kick_drop - kick_top)*1e9'
.meas tran gap_reset_out_ns param='(reset_out_on - kick_fall)*1e9'
.meas tran gap_drop_ns      param='(plate_drop - reset_out_on)*1e9'
.meas tran gap_refill_ns    param='(reset_in_off - plate_fall)*1e9'
.meas tran gap_kick_in_ns   param='(kick_in_rise - reset_in_off)*1e9'
.meas tran gap_min_ns       param='min(min(min(gap_reset_in_ns, gap_plate_ns), min(gap_release_ns, gap_kick_ns)), min(min(gap_reset_out_ns, gap_drop_ns), min(gap_refill_ns, gap_kick_in_ns)))'

* Output switch sequence alone, from the plate top to the plate drop
.meas tran gap_output_min_ns param='min(min(gap_release_ns, gap_kick_ns), min(gap_reset_out_ns, gap_drop_ns))'

* quit ends the run here. Without it ngspice -b runs the analysis a second
* time, and every param measure fails on that pass.
* rusage prints the analysis's elapsed time, which batch mode prints only at
* its own end. The shell line prints this ngspice process's CPU time, read
* from /proc (ngspice's own cputime is elapsed time in this build); CI sums
* both for each bench.
.control
run
rusage time totiter
shell python3 -c "print('ngspice CPU time (seconds)', chr(61), '%.2f' % next((int(f[13]) + int(f[14])) / __import__('os').sysconf('SC_CLK_TCK') for f in [open('/proc/%d/stat' % __import__('os').getppid()).read().split()] for f in [f, open('/proc/%s/stat' % f[3]).read().split()] if f[1] in ['(ngspice)']))"
quit
.endc

.end
