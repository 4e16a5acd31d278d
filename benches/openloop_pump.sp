openloop: pump with gating held on at 50 uA
* ==============================================================================
* openloop_pump.sp              Open-loop VPP of the drawn pump at 50 uA
* ==============================================================================

.include ../cells/clk4ph.spice
.include ../cells/pump_drv.spice
.include ../cells/pump_core.spice
.include ../cells/pump.spice
.include ../cells/vpp_res.spice

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* Every event fires (UP held high) and the clamp is held off from 20 ns.
VDD  vdd     0 {vdd}
VCLK clk_in  0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
RCLK clk_in  clk 1k
VEN  en_in   0 pwl(0 0 20n 0 20.05n {vdd})
REN  en_in   en 1k
RUP  vdd     up 10k
VENH enh_in  0 pwl(0 0 20n 0 21n 1.8)
RENH enh_in  enh 10k

* ==============================================================================
* Pump
* ==============================================================================
XCLK  clk en up cmpck pa pb oa ob ra rb ia ib ja jb vdd 0 clk4ph
XPUMP pa pb oa ob ra rb ia ib ja jb enh vdd vpp 0 pump
XRES  vpp 0 vpp_res
CCMP  cmpck 0 20f $ comparator clock gates
ILOAD vpp 0 pwl(0 0 20n 0 20.1n 50u)

* ==============================================================================
* Analysis
* ==============================================================================
.save v(vpp) v(xpump.xcore.xa.go) v(xpump.xcore.xb.go) i(VDD)
.tran 0.1n 1.5u

.meas tran vpp_open_v  avg v(vpp)         from=1.4u to=1.5u
.meas tran vpp_mid_v   avg v(vpp)         from=0.9u to=1.0u
.meas tran gate_peak_a max v(xpump.xcore.xa.go) from=1.4u to=1.5u
.meas tran gate_peak_b max v(xpump.xcore.xb.go) from=1.4u to=1.5u
.meas tran gate_peak_v param='max(gate_peak_a, gate_peak_b)'
.meas tran idd_avg     avg i(VDD)         from=1.4u to=1.5u
.meas tran idd_ua      param='-idd_avg*1e6'

.end
