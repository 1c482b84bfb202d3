// pd_sw_model: sensor switches
`include "disciplines.vams"

// Smooth conductances stand in for the transmission gates of pd_sw. The count rests on the charge
// current and the comparator: 100 nA through a few kOhm drops well under a millivolt, and the gates'
// injection moves the count by about 0.15. Conductances need no kit models, so a conversion takes
// seconds.
module pd_sw_model(VDDD, VSSD, VSSA, ICH, DUMP, A, X, Y, S0, S1, S2, S3, S4);
    inout VDDD, VSSD, VSSA, ICH, DUMP, A, X, Y, S0, S1, S2, S3, S4;
    electrical VDDD, VSSD, VSSA, ICH, DUMP, A, X, Y, S0, S1, S2, S3, S4;

    parameter real ron = 10e3;
    parameter real roff = 1e15;
    parameter real v_gate = 0.05;

    real vmid, g0, g1, g2, g3, g4;

    // a gate drive as a smooth 0 to 1
    analog function real gate_on;
        input v, vmid, width;
        real v, vmid, width;
        gate_on = 0.5 * (1 + tanh((v - vmid) / width));
    endfunction

    analog begin
        vmid = 0.5 * V(VDDD, VSSD);
        g0 = gate_on(V(S0, VSSD), vmid, v_gate);
        g1 = gate_on(V(S1, VSSD), vmid, v_gate);
        g2 = gate_on(V(S2, VSSD), vmid, v_gate);
        g3 = gate_on(V(S3, VSSD), vmid, v_gate);
        g4 = gate_on(V(S4, VSSD), vmid, v_gate);

        // S0 steers ICH to A, else to DUMP
        I(ICH, A) <+ V(ICH, A) * (1 / roff + g0 / ron);
        I(ICH, DUMP) <+ V(ICH, DUMP) * (1 / roff + (1 - g0) / ron);

        // S1 A to X, S2 A to Y, S3 X to VSSA, S4 Y to VSSA
        I(A, X) <+ V(A, X) * (1 / roff + g1 / ron);
        I(A, Y) <+ V(A, Y) * (1 / roff + g2 / ron);
        I(X, VSSA) <+ V(X, VSSA) * (1 / roff + g3 / ron);
        I(Y, VSSA) <+ V(Y, VSSA) * (1 / roff + g4 / ron);
    end
endmodule
