// ==============================================================================
// vpp_ctrl.sv                      READY and FAULT logic of the generator
// ==============================================================================

`timescale 1ns/1ps

module vpp_ctrl (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic UP,
  output logic READY,
  output logic FAULT
);

  // ----------------------------------------------------------------------------
  // Counts
  // ----------------------------------------------------------------------------
  // 1024 periods of 20 ns are 20.48 us without a skipped event, about seven
  // times the 3 us wake limit, so only an overload or a dead pump gets there.
  localparam int FAULT_PERIODS = 1024;
  localparam int COUNT_BITS    = $clog2(FAULT_PERIODS);

  // One period for the UP synchroniser's stale stage, one of margin
  localparam int ARM_PERIODS   = 2;

  // ----------------------------------------------------------------------------
  // Reset, asserted at once and released on a clock edge
  // ----------------------------------------------------------------------------
  logic rst_hold, rst_sync_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      rst_hold   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_hold   <= 1'b1;
      rst_sync_n <= rst_hold;
    end

  // ----------------------------------------------------------------------------
  // Asynchronous inputs
  // ----------------------------------------------------------------------------
  // UP is taken once a period, at the rising edge of CLK, when the comparator
  // latch holds the decision for branch A. Branch B decisions are not seen.
  logic enabled, fire;

  vpp_sync en_sync (.clk(CLK), .rst_n(rst_sync_n), .d(EN), .q(enabled));
  vpp_sync up_sync (.clk(CLK), .rst_n(rst_sync_n), .d(UP), .q(fire));

  // The comparator latch keeps its last decision while EN is low, so the
  // first UP after a wake can be a stale skip from the last regulation. Skips
  // count only once EN has been seen high for ARM_PERIODS, by which time the
  // UP synchroniser holds a decision taken after EN rose.
  logic [ARM_PERIODS-1:0] armed;

  always_ff @(posedge CLK or negedge rst_sync_n)
    if (!rst_sync_n)
      armed <= '0;
    else if (!enabled)
      armed <= '0;
    else
      armed <= {armed[ARM_PERIODS-2:0], 1'b1};

  wire skip = armed[ARM_PERIODS-1] && !fire;

  // ----------------------------------------------------------------------------
  // Periods since the last skip, READY and FAULT
  // ----------------------------------------------------------------------------
  logic [COUNT_BITS-1:0] fired_periods;

  always_ff @(posedge CLK or negedge rst_sync_n)
    if (!rst_sync_n) begin
      fired_periods <= '0;
      READY         <= 1'b0;
      FAULT         <= 1'b0;
    end else if (!enabled) begin
      fired_periods <= '0;
      READY         <= 1'b0;
      FAULT         <= 1'b0;
    end else if (skip) begin
      fired_periods <= '0;
      READY         <= !FAULT;
    end else if (&fired_periods) begin
      READY         <= 1'b0;
      FAULT         <= 1'b1;
    end else begin
      fired_periods <= fired_periods + 1'b1;
    end

endmodule
