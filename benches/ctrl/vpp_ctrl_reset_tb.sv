// ==============================================================================
// vpp_ctrl_reset_tb.sv             Known outputs through reset, any inputs
// ==============================================================================

`timescale 1ns/1ps

module vpp_ctrl_reset_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  SEED      = 20260;

  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic en    = 1'bx;
  logic up    = 1'bx;
  wire  ready, fault;

  always #(PERIOD_NS / 2.0) clk = !clk;

  vpp_ctrl dut (.CLK(clk), .RST_N(rst_n), .EN(en), .UP(up), .READY(ready), .FAULT(fault));

  // ----------------------------------------------------------------------------
  // Unknown outputs, counted at every rising and falling edge
  // ----------------------------------------------------------------------------
  bit     watch    = 1'b0;
  integer unknowns = 0;
  integer samples  = 0;
  integer readies  = 0;
  integer faults   = 0;
  integer seed     = SEED;

  always @(clk) if (watch) begin
    #1 samples = samples + 1;
    readies = readies + (ready === 1'b1);
    faults  = faults + (fault === 1'b1);
    if ($isunknown(ready) || $isunknown(fault)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("unknown output at %.1f ns: READY %b FAULT %b (RST_N %b EN %b UP %b)",
                 $realtime, ready, fault, rst_n, en, up);
    end
  end

  // ----------------------------------------------------------------------------
  // Stimulus steps
  // ----------------------------------------------------------------------------
  // Inputs change 3 ns after a falling edge.
  task automatic random_inputs(input int periods);
    repeat (periods) begin
      @(negedge clk);
      #3;
      en = $random(seed);
      up = $random(seed);
    end
  endtask

  task automatic unknown_inputs(input int periods);
    repeat (periods) begin
      @(negedge clk);
      #3;
      en = 1'bx;
      up = 1'bx;
    end
  endtask

  // EN is held high for a stretch so that READY and FAULT both get to move.
  task automatic enabled_inputs(input int periods, input int skip_percent);
    repeat (periods) begin
      @(negedge clk);
      #3;
      en = 1'b1;
      up = ($urandom(seed) % 100) >= skip_percent;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    // Reset from power-up with unknown, then random inputs
    #2 rst_n = 1'b0;
    #1 watch = 1'b1;
    unknown_inputs(8);
    random_inputs(8);

    // Release and run
    @(negedge clk) rst_n = 1'b1;
    random_inputs(200);
    enabled_inputs(200, 20);
    enabled_inputs(1100, 0);

    // Reset in the middle of a run, with unknown inputs again
    #4 rst_n = 1'b0;
    unknown_inputs(8);
    random_inputs(8);
    @(negedge clk) rst_n = 1'b1;
    random_inputs(200);

    $display("reset: %0d output samples, READY high in %0d, FAULT high in %0d", samples, readies, faults);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
