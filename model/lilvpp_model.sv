// ==============================================================================
// lilvpp_model.sv                 Real-number model of the pump and its loop
// ==============================================================================

`timescale 1ns/1ps

module lilvpp_model (input logic clk, input logic en, output logic up);

    // ==========================================================================
    // State read and set by testbenches
    // ==========================================================================
    real    vpp      = 0.0;   // reservoir voltage (V)
    real    i_load   = 0.0;   // load current from VPP (A)
    real    q_supply = 0.0;   // VDD charge drawn since time 0 (C)
    integer fired    = 0;
    integer skipped  = 0;

    // ==========================================================================
    // Parameters
    // ==========================================================================
    // Defaults: the fit at tt of the model bench, "signoff sim CONFIG model
    // --corner tt" on the working tree of commit 1f56885, block runs on the
    // extracted pump.
    real vdd        = 1;            // V
    real c_res      = 2.0157e-10;   // F, reservoir and divider
    real r_div      = 1.0039e+06;   // ohm, divider from VPP
    real r_clamp    = 1.7354e+02;   // ohm, standby clamp
    real i_static   = 9.8691e-06;   // A, comparator while enabled
    real g_event    = 2.8726e-12;   // F, charge per volt of headroom
    real v_drop     = -8.2983e-02;  // V
    real v_first    = 1.0677e+00;   // V, first event of a branch
    real k_vdd      = 2.9426e+00;   // VDD charge per delivered charge
    real q_vdd_fire = 1.4000e-12;   // C
    real q_vdd_skip = 2.2002e-13;   // C
    real q_vpp_skip = -6.9804e-17;  // C
    real k_div      = 5.0846e-01;   // tap over VPP
    real v_ref      = 0.6;          // V
    real v_offset   = 7.4924e-04;   // V, at the comparator input
    real t_compare  = 4.1754e-09;   // s, CLK edge to comparator clock
    real t_decide   = 2.2136e-09;   // s
    real t_transfer = 6.6536e-09;   // s, CLK edge to charge centroid

    initial read_parameters();

    // Every name must be given exactly once in a parameter file, so a file
    // written for another version of the model fails instead of mixing in
    // defaults.
    task automatic read_parameters();
        string  path, line, name;
        string  names [$];
        integer file, count, index;
        real    value;
        logic   [17:0] given;

        if (!$value$plusargs("params=%s", path)) return;
        names = '{"vdd", "c_res", "r_div", "r_clamp", "i_static", "g_event", "v_drop", "v_first",
                  "k_vdd", "q_vdd_fire", "q_vdd_skip", "q_vpp_skip", "k_div", "v_ref", "v_offset",
                  "t_compare", "t_decide", "t_transfer"};
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "lilvpp_model: cannot open %s", path);
        given = '0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "lilvpp_model: %s: unreadable line '%s'", path, line);
            index = -1;
            foreach (names[n]) if (names[n] == name) index = n;
            if (index < 0) $fatal(1, "lilvpp_model: %s: unknown parameter %s", path, name);
            if (given[index]) $fatal(1, "lilvpp_model: %s: %s given twice", path, name);
            given[index] = 1'b1;
            case (index)
                0:  vdd        = value;
                1:  c_res      = value;
                2:  r_div      = value;
                3:  r_clamp    = value;
                4:  i_static   = value;
                5:  g_event    = value;
                6:  v_drop     = value;
                7:  v_first    = value;
                8:  k_vdd      = value;
                9:  q_vdd_fire = value;
                10: q_vdd_skip = value;
                11: q_vpp_skip = value;
                12: k_div      = value;
                13: v_ref      = value;
                14: v_offset   = value;
                15: t_compare  = value;
                16: t_decide   = value;
                17: t_transfer = value;
            endcase
        end
        $fclose(file);
        foreach (names[n]) if (!given[n]) $display("lilvpp_model: %s: no value for %s", path, names[n]);
        if (given != '1) $fatal(1, "lilvpp_model: %s lacks parameters", path);
    endtask

    // ==========================================================================
    // Blocks
    // ==========================================================================
    bit compare, transfer, gate, first;

    clk4ph_model clock (
        .clk, .en, .up, .t_compare, .t_transfer,
        .compare, .transfer, .gate, .first
    );

    pump_model pump (
        .vdd, .g_event, .v_drop, .v_first, .q_vdd_fire, .k_vdd, .q_vdd_skip, .q_vpp_skip
    );

    cmp_model comparator (.k_div, .r_div, .v_ref, .v_offset, .t_decide, .up);

    // ==========================================================================
    // Reservoir
    // ==========================================================================
    // Between events the load and the divider discharge C:
    //   vpp(t) = vpp(t0) - (i_load + vpp/r_div) (t - t0) / c_res
    // While EN is low the clamp holds vpp at vdd less its drop and VDD supplies
    // the load.
    realtime t_last  = 0;
    logic    enabled = 1'b0;
    real     i_load_held = 0.0;

    // Brings vpp and q_supply up to now under the state that held since the
    // last call, so it must run before any change of en or i_load is acted on.
    task automatic settle();
        real dt;
        dt = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        if (enabled) begin
            vpp      = vpp - (i_load_held + comparator.divider_current(vpp)) * dt / c_res;
            q_supply = q_supply + i_static * dt;

            // An overload beyond the pump would take the ideal load current
            // below ground. A real load stops drawing at 0 V, so VPP stops
            // there too.
            if (vpp < 0.0) vpp = 0.0;
        end else begin
            q_supply = q_supply + (i_load_held + comparator.divider_current(vpp)) * dt;
            vpp      = vdd - i_load * r_clamp;
        end
        enabled     = en;
        i_load_held = i_load;
    endtask

    initial begin
        #0;
        settle();
    end

    always @(en or i_load) settle();

    // Comparator clock
    always @(compare) begin
        settle();
        comparator.sample(vpp);
    end

    // Fired event or skipped slot
    always @(transfer) begin
        real q;
        settle();
        if (gate) begin
            q        = pump.delivered(vpp, first);
            vpp      = vpp + q / c_res;
            q_supply = q_supply + pump.supply_fired(q);
            fired    = fired + 1;
        end else begin
            vpp      = vpp - pump.drawn_skipped() / c_res;
            q_supply = q_supply + pump.supply_skipped();
            skipped  = skipped + 1;
        end
    end

endmodule
