# ==============================================================================
# vpp_ctrl.sdc                     Constraints of the READY and FAULT logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates, early and late, on cells and nets
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set asynchronous [get_ports {RST_N EN UP}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $asynchronous
set_load 0.010 $outputs

set_input_delay  -max 2.0 -clock clk $asynchronous
set_input_delay  -min 0.0 -clock clk $asynchronous
set_output_delay -max 2.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# RST_N, EN and UP are asynchronous to CLK and enter through two flops each.
# Their path to the first flop keeps a bound of half a period and no hold
# check, because no hold relation to CLK exists.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
