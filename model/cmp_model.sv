// ==============================================================================
// cmp_model.sv                    Divider and clocked comparator, VPP-referred
// ==============================================================================

`timescale 1ns/1ps

module cmp_model (
    input  real  k_div,     // divider ratio, tap over VPP
    input  real  r_div,     // divider resistance seen from VPP (ohm)
    input  real  v_ref,     // reference at the comparator (V)
    input  real  v_offset,  // comparator offset at its input, kickback included (V)
    input  real  t_decide,  // comparator clock rise to latched decision (s)
    output logic up
);

    initial up = 1'b1;  // latch start as in the circuit, VPP below the trip

    // Decision on the tap sampled at the comparator clock rise, so the trip
    // referred to VPP is (v_ref + v_offset) / k_div
    task automatic sample(input real vpp);
        logic decision;
        decision = k_div * vpp < v_ref + v_offset;
        fork
            begin
                #(t_decide * 1e9);
                up = decision;
            end
        join_none
    endtask

    // Divider current drawn from VPP
    function automatic real divider_current(input real vpp);
        return vpp / r_div;
    endfunction

endmodule
