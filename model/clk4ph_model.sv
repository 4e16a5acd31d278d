// ==============================================================================
// clk4ph_model.sv                 Event slots of the four-phase generator
// ==============================================================================

`timescale 1ns/1ps

module clk4ph_model (
    input  logic clk,
    input  logic en,
    input  logic up,
    input  real  t_compare,   // CLK edge to comparator clock rise (s)
    input  real  t_transfer,  // CLK edge to the event's charge transfer (s)
    output bit   compare,     // toggles at every comparator clock rise
    output bit   transfer,    // toggles at every slot's transfer moment
    output bit   gate,        // decision latched for that slot, 1 = fire
    output bit   first        // fired event of a branch not yet refilled
);

    bit refilled [2];

    // A branch is refilled only after its own fired event.
    always @(posedge en) refilled = '{1'b0, 1'b0};

    // Slots: GA takes UP at the rise of CLK, GB at the fall
    always @(clk) if (en) slot(up, clk);

    // Automatic, so that a slot whose moments fall after the next CLK edge
    // keeps its own decision.
    task automatic slot(input logic decision, input logic branch);
        fork
            begin
                #(t_compare * 1e9);
                if (en) compare = ~compare;
            end
            begin
                #(t_transfer * 1e9);
                if (en) begin
                    gate  = decision;
                    first = decision && !refilled[branch];
                    if (decision) refilled[branch] = 1'b1;
                    transfer = ~transfer;
                end
            end
        join_none
    endtask

endmodule
