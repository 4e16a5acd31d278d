// ==============================================================================
// vpp_sync.sv                      Two-flop synchroniser into the CLK domain
// ==============================================================================

`timescale 1ns/1ps

module vpp_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
