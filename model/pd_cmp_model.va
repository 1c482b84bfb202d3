// pd_cmp_model: continuous-time comparator
`include "disciplines.vams"

module pd_cmp_model(VDDA, VSSA, INP, INM, OUT);
    inout VDDA, VSSA, INP, INM, OUT;
    electrical VDDA, VSSA, INP, INM, OUT;
    electrical decision;

    // measured offset (input referred) and lag from the input's crossing to the output's mid-supply
    parameter real offset = 0.0;
    parameter real lag = 310e-9;

    // input width of the decision, width of the output swing
    // At 0.1 mV the decision's kink failed the 30 ns time step at each crossing, and the Icarus shim
    // behind d_cosim then saw time run backwards; 1 mV is crossed in 0.4 us on the MEAS ramp.
    parameter real v_in = 1e-3;
    parameter real v_out = 0.05;

    real tau;

    analog begin
        // A step through one pole crosses its middle after tau ln 2.
        tau = lag / ln(2.0);

        // decision: a smooth step of the input less the offset, through one pole
        I(decision) <+ V(decision) - tanh((V(INP, INM) - offset) / v_in);
        I(decision) <+ tau * ddt(V(decision));

        // output between the rails
        V(OUT, VSSA) <+ V(VDDA, VSSA) * 0.5 * (1 + tanh(V(decision) / v_out));
    end
endmodule
