// pd_ichg_model: trimmed charge source
`include "disciplines.vams"

module pd_ichg_model(VDDA, VSSA, BIAS, VA, D4, D3, D2, D1, D0, TC2, TC1, TC0, ICH, DUMP);
    inout VDDA, VSSA, BIAS, VA, D4, D3, D2, D1, D0, TC2, TC1, TC0, ICH, DUMP;
    electrical VDDA, VSSA, BIAS, VA, D4, D3, D2, D1, D0, TC2, TC1, TC0, ICH, DUMP;

    // measured currents at TC code 100: the 37 base units, then what each trim group adds (1, 2, 4, 8,
    // 16 units)
    parameter real i_base = 72.5e-9;
    parameter real i_d0 = 1.96e-9;
    parameter real i_d1 = 3.92e-9;
    parameter real i_d2 = 7.83e-9;
    parameter real i_d3 = 15.7e-9;
    parameter real i_d4 = 31.3e-9;

    // CTAT copy subtracted from the bank, as a share of the bank current at TC code 100: the share at
    // code 100 (33 units), then what each TC group adds (1, 2, 4 units)
    parameter real s_ctat = 0.186;
    parameter real w_tc0 = 0.0058;
    parameter real w_tc1 = 0.0116;
    parameter real w_tc2 = 0.0233;

    // output resistance about the hold voltage of the block runs
    parameter real rout = 14e9;
    parameter real v_hold = 0.6;

    // pin switching width, headroom of the output cascode, DUMP sink
    parameter real v_pin = 0.05;
    parameter real v_head = 0.3;
    parameter real r_dump = 5e6;

    real vmid, code_current, share, bank, i_out;

    // a pin as a smooth 0 to 1
    analog function real pin_on;
        input v, vmid, width;
        real v, vmid, width;
        pin_on = 0.5 * (1 + tanh((v - vmid) / width));
    endfunction

    analog begin
        vmid = 0.5 * V(VDDA, VSSA);

        // base units and the five trim groups
        code_current = i_base
            + i_d0 * pin_on(V(D0, VSSA), vmid, v_pin)
            + i_d1 * pin_on(V(D1, VSSA), vmid, v_pin)
            + i_d2 * pin_on(V(D2, VSSA), vmid, v_pin)
            + i_d3 * pin_on(V(D3, VSSA), vmid, v_pin)
            + i_d4 * pin_on(V(D4, VSSA), vmid, v_pin);

        // CTAT share at the TC code
        share = s_ctat
            + w_tc2 * (pin_on(V(TC2, VSSA), vmid, v_pin) - 1)
            + w_tc1 * pin_on(V(TC1, VSSA), vmid, v_pin)
            + w_tc0 * pin_on(V(TC0, VSSA), vmid, v_pin);

        // bank: four core units less the CTAT copy, 1 at TC code 100, t0 and vdd0
        bank = (1 + s_ctat) * V(BIAS, VSSA) - share * V(VA, VSSA);

        // output, output resistance, headroom
        i_out = code_current * bank + (v_hold - V(ICH, VSSA)) / rout;
        i_out = i_out * 0.5 * (1 + tanh((V(VDDA, ICH) - v_head) / 0.05));
        I(VDDA, ICH) <+ i_out;

        // DUMP sink
        I(DUMP, VSSA) <+ V(DUMP, VSSA) / r_dump;
    end
endmodule
