// pd_ref_model: bandgap reference
`include "disciplines.vams"

module pd_ref_model(VDDA, VSSA, VREF, BIAS);
    inout VDDA, VSSA, VREF, BIAS;
    electrical VDDA, VSSA, VREF, BIAS;

    // measured point
    parameter real t0 = 27.0;          // block-run temperature, C
    parameter real vdd0 = 1.8;         // block-run supply, V
    parameter real vref0 = 0.9;        // V_REF at t0 and vdd0, V

    // V_REF against temperature and supply
    parameter real vref_tc1 = 0.0;     // 1/C
    parameter real vref_tc2 = 0.0;     // 1/C^2
    parameter real vref_kvdd = 0.0;    // 1/V

    // core current against temperature and supply, relative to t0 and vdd0
    parameter real ich_tc1 = 0.0;
    parameter real ich_tc2 = 0.0;
    parameter real ich_kvdd = 0.0;

    real dt, dv;

    analog begin
        dt = $temperature - 273.15 - t0;
        dv = V(VDDA, VSSA) - vdd0;

        // V_REF, which drives only the comparator's gate
        V(VREF, VSSA) <+ vref0 * (1 + vref_tc1 * dt + vref_tc2 * dt * dt) * (1 + vref_kvdd * dv);

        // core current that the charge source mirrors, 1 V = its value at t0 and vdd0
        V(BIAS, VSSA) <+ (1 + ich_tc1 * dt + ich_tc2 * dt * dt) * (1 + ich_kvdd * dv);
    end
endmodule
