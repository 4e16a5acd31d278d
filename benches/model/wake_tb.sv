// ==============================================================================
// wake_tb.sv                      Model wake from VPP at VDD at 50 uA
// ==============================================================================

`timescale 1ns/1ps

module wake_tb;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic up;

    lilvpp_model dut (.clk, .en, .up);

    // ==========================================================================
    // Clock, enable and load as in the transistor wake bench
    // ==========================================================================
    // Edges at their mid-swing: CLK rises at 2.025 ns and every 20 ns, EN at
    // 600.025 ns, so the first slot is branch A's at 602.025 ns.
    initial begin
        #2.025;
        forever #10 clk = ~clk;
    end

    initial begin
        dut.i_load = 50e-6;
        #600.025 en = 1'b1;
    end

    // ==========================================================================
    // Record
    // ==========================================================================
    // vpp changes at every comparator decision and every slot, so the record
    // holds the level before each event as well as after it.
    integer file;
    string  path;

    initial begin
        if (!$value$plusargs("record=%s", path)) path = "wake_model.txt";
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "wake_tb: cannot open %s", path);
        #2000;
        $fdisplay(file, "%.6e %.6e", $realtime * 1e-9, dut.vpp);
        $fclose(file);
        $display("wake_tb: fired %0d, skipped %0d, VDD charge %.4e C", dut.fired, dut.skipped, dut.q_supply);
        $finish;
    end

    always @(dut.vpp) $fdisplay(file, "%.6e %.6e", $realtime * 1e-9, dut.vpp);

endmodule
