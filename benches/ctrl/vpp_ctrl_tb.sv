// ==============================================================================
// vpp_ctrl_tb.sv                   READY and FAULT around the generator model
// ==============================================================================

`timescale 1ns/1ps

module vpp_ctrl_tb;

  // ----------------------------------------------------------------------------
  // Limits
  // ----------------------------------------------------------------------------
  localparam real PERIOD_NS     = 20.0;
  localparam real BAND_LOW      = 1.14;
  localparam real BAND_HIGH     = 1.26;
  localparam int  FAULT_PERIODS = 1024;
  localparam int  SYNC_PERIODS  = 2;

  // The wake limit of 3 us plus the synchronisers and the skip that marks entry
  localparam int  WAKE_PERIODS  = 150 + SYNC_PERIODS + 2;

  // READY and FAULT follow a fall of EN after both synchroniser stages
  localparam int  CLEAR_PERIODS = SYNC_PERIODS + 2;

  // ----------------------------------------------------------------------------
  // Generator model and logic
  // ----------------------------------------------------------------------------
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  wire  up, up_late, ready, fault;

  always #(PERIOD_NS / 2.0) clk = !clk;

  lilvpp_model model (.clk(clk), .en(en), .up(up));

  // The decision reaches the logic 1 ns after the edge that latched it, so the
  // model and the first synchroniser stage do not race on one edge.
  assign #1 up_late = up;

  vpp_ctrl dut (.CLK(clk), .RST_N(rst_n), .EN(en), .UP(up_late), .READY(ready), .FAULT(fault));

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  integer failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Monitors, sampled at every rising edge
  // ----------------------------------------------------------------------------
  bit     band_watch  = 1'b0;
  bit     hold_watch  = 1'b0;
  integer band_misses = 0;
  integer ready_drops = 0;
  integer fault_sets  = 0;
  integer both_high   = 0;
  integer edge_count  = 0;
  integer last_skip   = 0;
  real    band_worst  = 1.20;

  always @(posedge clk) begin
    edge_count = edge_count + 1;
    if (en && up_late === 1'b0)
      last_skip = edge_count;

    if (band_watch && ready === 1'b1 && (model.vpp < BAND_LOW || model.vpp > BAND_HIGH)) begin
      band_misses = band_misses + 1;
      band_worst  = model.vpp;
    end
    if (hold_watch && ready !== 1'b1)
      ready_drops = ready_drops + 1;
    if (hold_watch && fault !== 1'b0)
      fault_sets = fault_sets + 1;
    if (ready === 1'b1 && fault === 1'b1)
      both_high = both_high + 1;
  end

  // ----------------------------------------------------------------------------
  // Stimulus steps
  // ----------------------------------------------------------------------------
  // Inputs change 3 ns after a falling edge, well away from the sampling edge.
  task automatic set_enable(input logic value);
    @(negedge clk);
    #3 en = value;
  endtask

  task automatic wait_ready(input string name);
    int periods;
    periods = 0;
    while (ready !== 1'b1 && periods < WAKE_PERIODS) begin
      @(posedge clk);
      #1 periods = periods + 1;
    end
    check(name, ready === 1'b1,
          $sformatf("READY not high %0d periods after EN (VPP %.4f V)", periods, model.vpp));
    if (ready === 1'b1)
      $display("%s: READY after %0d periods, VPP %.4f V", name, periods, model.vpp);
  endtask

  task automatic wait_clear(input string name);
    repeat (CLEAR_PERIODS) @(posedge clk);
    #1 check(name, ready === 1'b0 && fault === 1'b0,
             $sformatf("READY %b FAULT %b %0d periods after EN fell", ready, fault, CLEAR_PERIODS));
  endtask

  task automatic stay_low(input string name, input int periods);
    int highs;
    highs = 0;
    repeat (periods) begin
      @(posedge clk);
      #1 if (ready !== 1'b0 || fault !== 1'b0) highs = highs + 1;
    end
    check(name, highs == 0, $sformatf("READY or FAULT high in %0d of %0d periods", highs, periods));
  endtask

  task automatic wait_fault(input string name, output bit seen);
    int periods;
    periods = 0;
    while (fault !== 1'b1 && periods < FAULT_PERIODS + 200) begin
      @(posedge clk);
      #1 periods = periods + 1;
    end
    seen = (fault === 1'b1);
    check(name, seen, $sformatf("FAULT not set %0d periods into the overload (VPP %.4f V)",
                                periods, model.vpp));
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  bit     seen;
  integer since_skip;

  initial begin
    // Reset with EN low
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check("reset_low", ready === 1'b0 && fault === 1'b0,
             $sformatf("READY %b FAULT %b after reset", ready, fault));

    // Normal wake
    set_enable(1'b1);
    band_watch = 1'b1;
    wait_ready("wake_ready");
    hold_watch = 1'b1;
    repeat (100) @(posedge clk);

    // Load steps of 0, 50 uA and 0. The full load is held for longer than
    // the FAULT count, so a load in range that skips too rarely is caught.
    model.i_load = 50e-6;
    repeat (1500) @(posedge clk);
    model.i_load = 0.0;
    repeat (250) @(posedge clk);
    hold_watch = 1'b0;
    check("load_ready", ready_drops == 0, $sformatf("READY low in %0d periods of the load steps", ready_drops));
    check("load_fault", fault_sets == 0, $sformatf("FAULT high in %0d periods of the load steps", fault_sets));

    // EN toggled in regulation
    band_watch = 1'b0;
    set_enable(1'b0);
    wait_clear("regulation_en_clear");
    stay_low("regulation_en_low", 20);
    set_enable(1'b1);
    #1 check("rewake_low", ready === 1'b0, "READY high as the wake restarts");
    band_watch = 1'b1;
    wait_ready("rewake_ready");
    repeat (50) @(posedge clk);

    // EN toggled during a wake
    band_watch = 1'b0;
    set_enable(1'b0);
    wait_clear("wake_en_clear");
    stay_low("wake_en_low", 20);
    set_enable(1'b1);
    repeat (3) @(posedge clk);
    set_enable(1'b0);
    stay_low("wake_abort_low", 20);
    set_enable(1'b1);
    band_watch = 1'b1;
    wait_ready("wake_abort_ready");
    repeat (50) @(posedge clk);

    // Overload of 2 mA, beyond what the pump can carry
    band_watch = 1'b0;
    model.i_load = 2e-3;
    wait_fault("overload_fault", seen);
    if (seen) begin
      since_skip = edge_count - last_skip;
      $display("overload_fault: FAULT %0d periods after the last skip, VPP %.4f V", since_skip, model.vpp);
      check("overload_count",
            since_skip >= FAULT_PERIODS + SYNC_PERIODS - 1 && since_skip <= FAULT_PERIODS + SYNC_PERIODS + 1,
            $sformatf("FAULT set %0d periods after the last skip, expected %0d", since_skip,
                      FAULT_PERIODS + SYNC_PERIODS));
      check("overload_ready", ready === 1'b0, "READY high with FAULT set");
    end

    // Overload removed while EN stays high
    model.i_load = 0.0;
    begin : held
      int misses;
      misses = 0;
      repeat (500) begin
        @(posedge clk);
        #1 if (fault !== 1'b1 || ready !== 1'b0) misses = misses + 1;
      end
      check("fault_held", misses == 0,
            $sformatf("FAULT low or READY high in %0d of 500 periods after the overload", misses));
    end

    set_enable(1'b0);
    wait_clear("fault_en_clear");
    stay_low("fault_en_low", 20);

    // Reset in regulation
    set_enable(1'b1);
    band_watch = 1'b1;
    wait_ready("reset_wake_ready");
    repeat (50) @(posedge clk);
    @(negedge clk);
    #5 rst_n = 1'b0;
    #1 check("reset_async", ready === 1'b0 && fault === 1'b0,
             $sformatf("READY %b FAULT %b 1 ns after RST_N fell", ready, fault));
    stay_low("reset_low_held", 10);
    @(negedge clk) rst_n = 1'b1;
    wait_ready("reset_release_ready");

    // Reset with FAULT set
    band_watch   = 1'b0;
    model.i_load = 2e-3;
    wait_fault("reset_overload_fault", seen);

    // The pump recovers from the overload before the reset, so the wake after
    // the release starts near the band.
    model.i_load = 0.0;
    repeat (500) @(posedge clk);
    @(negedge clk);
    #5 rst_n = 1'b0;
    #1 check("reset_fault_async", fault === 1'b0 && ready === 1'b0,
             $sformatf("READY %b FAULT %b 1 ns after RST_N fell", ready, fault));
    repeat (10) @(posedge clk);
    band_watch = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    wait_ready("reset_fault_ready");

    // Whole run
    check("ready_band", band_misses == 0,
          $sformatf("VPP outside %.2f to %.2f V with READY high in %0d periods, last %.4f V",
                    BAND_LOW, BAND_HIGH, band_misses, band_worst));
    check("ready_with_fault", both_high == 0,
          $sformatf("READY and FAULT both high in %0d periods", both_high));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
