// ==============================================================================
// rec_load.sv                      Model record at one constant load
// ==============================================================================

`timescale 1ns/1ps

module rec_load;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic up;

  lilvpp_model dut (.clk(clk), .en(en), .up(up));

  // 50 MHz bench clock
  always #10 clk = ~clk;

  real   load_ua, enable_us, settle_us, window_us, step_ns;
  string out;
  integer fd, count;

  initial begin
    if (!$value$plusargs("load_ua=%f", load_ua))     $fatal(1, "rec_load: no +load_ua=");
    if (!$value$plusargs("out=%s", out))             $fatal(1, "rec_load: no +out=");
    if (!$value$plusargs("enable_us=%f", enable_us)) enable_us = 1.0;
    if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 100.0;
    if (!$value$plusargs("window_us=%f", window_us)) window_us = 200.0;
    if (!$value$plusargs("step_ns=%f", step_ns))     step_ns   = 1.0;

    // Load on in standby, as in the wake bench. The model's own
    // initial values are taken first.
    #1;
    dut.i_load = load_ua * 1e-6;

    #(enable_us * 1000.0 - 1.0);
    en = 1'b1;

    // Samples between clock edges, so no sample falls on an event
    #(settle_us * 1000.0 + step_ns / 2.0);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "rec_load: cannot write %s", out);
    $fwrite(fd, "# time_ns vpp_v i_load_a q_supply_c fired skipped\n");
    count = $rtoi(window_us * 1000.0 / step_ns) + 1;
    repeat (count) begin
      $fwrite(fd, "%.4f %.7f %.6e %.9e %0d %0d\n", $realtime, dut.vpp, dut.i_load, dut.q_supply,
              dut.fired, dut.skipped);
      #(step_ns);
    end
    $fwrite(fd, "# end\n");
    $fclose(fd);
    $finish;
  end

endmodule
