// ==============================================================================
// rec_steps.sv                     Model record with the load stepping
// ==============================================================================

`timescale 1ns/1ps

module rec_steps;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic up;

  lilvpp_model dut (.clk(clk), .en(en), .up(up));

  // 50 MHz bench clock
  always #10 clk = ~clk;

  real   high_ua, low_ua, period_us, enable_us, run_us, step_ns;
  string out;
  integer fd, count, half;

  initial begin
    if (!$value$plusargs("out=%s", out))             $fatal(1, "rec_steps: no +out=");
    if (!$value$plusargs("high_ua=%f", high_ua))     high_ua   = 50.0;
    if (!$value$plusargs("low_ua=%f", low_ua))       low_ua    = 0.0;
    if (!$value$plusargs("period_us=%f", period_us)) period_us = 100.0;
    if (!$value$plusargs("enable_us=%f", enable_us)) enable_us = 1.0;
    if (!$value$plusargs("run_us=%f", run_us))       run_us    = 1000.0;
    if (!$value$plusargs("step_ns=%f", step_ns))     step_ns   = 1.0;

    fork
      // Full load in standby and for the first step after EN
      begin
        #1;
        dut.i_load = high_ua * 1e-6;
        #(enable_us * 1000.0 - 1.0);
        en = 1'b1;
        half = $rtoi(run_us / period_us);
        repeat (half) begin
          #(period_us * 1000.0);
          dut.i_load = (dut.i_load > 0.5 * (high_ua + low_ua) * 1e-6) ? low_ua * 1e-6 : high_ua * 1e-6;
        end
      end

      // Record from time 0 to the end of the run, between clock edges
      begin
        #(step_ns / 2.0);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "rec_steps: cannot write %s", out);
        $fwrite(fd, "# time_ns vpp_v i_load_a q_supply_c fired skipped\n");
        $fwrite(fd, "# enable_ns %.1f\n", enable_us * 1000.0);
        count = $rtoi((enable_us + run_us) * 1000.0 / step_ns);
        repeat (count) begin
          $fwrite(fd, "%.4f %.7f %.6e %.9e %0d %0d\n", $realtime, dut.vpp, dut.i_load, dut.q_supply,
                  dut.fired, dut.skipped);
          #(step_ns);
        end
        $fwrite(fd, "# end\n");
        $fclose(fd);
        $finish;
      end
    join
  end

endmodule
