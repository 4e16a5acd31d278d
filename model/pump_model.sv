// ==============================================================================
// pump_model.sv                   Charge per event of the two-branch doubler
// ==============================================================================

`timescale 1ns/1ps

module pump_model (
    input real vdd,
    input real g_event,      // charge per volt of headroom (F)
    input real v_drop,       // open-circuit shortfall from 2 VDD (V)
    input real v_first,      // flying node shortfall before the first refill (V)
    input real q_vdd_fire,   // fixed VDD charge of a fired event (C)
    input real k_vdd,        // VDD charge per delivered charge
    input real q_vdd_skip,   // VDD charge of a skipped slot (C)
    input real q_vpp_skip    // charge drawn from VPP in a skipped slot (C)
);

    // Charge delivered to VPP by a fired event
    function automatic real delivered(input real vpp, input logic first);
        real v_fly;
        v_fly = 2.0 * vdd - v_drop - (first ? v_first : 0.0);
        return g_event * (v_fly - vpp);
    endfunction

    // VDD charge of a fired event delivering q
    function automatic real supply_fired(input real q);
        return q_vdd_fire + k_vdd * q;
    endfunction

    function automatic real supply_skipped();
        return q_vdd_skip;
    endfunction

    function automatic real drawn_skipped();
        return q_vpp_skip;
    endfunction

endmodule
