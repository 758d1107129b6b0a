// Sagvane channel model

`include "constants.vams"
`include "disciplines.vams"

module sagvane_model(in0p, in0n, in1p, in1n, in2p, in2n, in3p, in3n,
                     outp, outn, senp, senn, vocm, sel0, sel1, sel2, sel3, avss);
    inout in0p, in0n, in1p, in1n, in2p, in2n, in3p, in3n;
    inout outp, outn, senp, senn, vocm, sel0, sel1, sel2, sel3, avss;
    electrical in0p, in0n, in1p, in1n, in2p, in2n, in3p, in3n;
    electrical outp, outn, senp, senn, vocm, sel0, sel1, sel2, sel3, avss;
    electrical mxp, mxn, vxp, vxn, gatep, gaten, millerp, millern;

    // Switch path, esd resistor and transmission gate, about v_mid
    parameter real r_on = 700 from (0:inf);
    parameter real r_on1 = 0;
    parameter real r_on2 = 0;
    parameter real r_on3 = 0;
    parameter real r_on4 = 0;
    parameter real r_on5 = 0;
    parameter real r_on6 = 0;
    parameter real r_on7 = 0;
    parameter real r_on8 = 0;
    parameter real r_on9 = 0;
    parameter real r_on10 = 0;
    parameter real v_mid = 1.65;
    parameter real v_span = 0.3 from (0:inf);
    parameter real r_idle = 700 from (0:inf);
    parameter real c_off = 7e-15 from [0:inf);
    parameter real v_select = 0.6;
    parameter real v_select_width = 0.05 from (0:inf);

    // Gain resistors, each side
    parameter real r_in = 39e3 from (0:inf);
    parameter real r_f = 80e3 from (0:inf);
    parameter real c_in = 0 from [0:inf);

    // First stage, a tanh-limited pair into one node a side
    parameter real gm_first = 130e-6 from (0:inf);
    parameter real i_tail = 20e-6 from (0:inf);
    parameter real k_knee = 0 from [0:inf);
    parameter real g_first = 1e-6 from (0:inf);
    parameter real c_first = 0.2e-12 from [0:inf);

    // Miller capacitor and nulling resistor, each side
    parameter real c_miller = 1.25e-12 from (0:inf);
    parameter real r_zero = 4e3 from (0:inf);

    // Output stage, a square-law PMOS against a fixed sink, each side
    parameter real i_sink = 80e-6 from (0:inf);
    parameter real i_output = 80e-6 from (0:inf);
    parameter real gm_output = 0.7e-3 from (0:inf);
    parameter real g_output = 20e-6 from [0:inf);
    parameter real k_output = 0;
    parameter real c_output = 0.3e-12 from [0:inf);
    parameter real v_output = 1.65;

    // Output common mode, sensed like the CMFB and fed into both first-stage nodes
    parameter real g_common = 40e-6 from [0:inf);
    parameter real v_common_offset = 0;

    real on0, on1, on2, on3, on_idle;
    real vid, x, steer, sense;
    real beta, drive_rest, drivep, driven, pmosp, pmosn, swingp, swingn;

    // Switch conductance at a pin voltage, held at the ends of the fitted span
    analog function real path_conductance;
        input v;
        real v, dv;
        begin
            dv = min(max(v - v_mid, -v_span), v_span);
            path_conductance = 1.0 / (r_on * (1.0 + dv * (r_on1 + dv * (r_on2 + dv * (r_on3 + dv * (r_on4
                + dv * (r_on5 + dv * (r_on6 + dv * (r_on7 + dv * (r_on8 + dv * (r_on9 + dv * r_on10)))))))))));
        end
    endfunction

    analog begin
        // Size the PMOS from its rest current and transconductance
        beta = gm_output * gm_output / (2 * i_output);
        drive_rest = 2 * i_output / gm_output;

        // Decode the selects
        on0 = 0.5 * (1 + tanh((V(sel0, avss) - v_select) / v_select_width));
        on1 = 0.5 * (1 + tanh((V(sel1, avss) - v_select) / v_select_width));
        on2 = 0.5 * (1 + tanh((V(sel2, avss) - v_select) / v_select_width));
        on3 = 0.5 * (1 + tanh((V(sel3, avss) - v_select) / v_select_width));
        on_idle = (1 - on0) * (1 - on1) * (1 - on2) * (1 - on3);

        // Route each pin through its switch, which couples when open
        I(in0p, mxp) <+ on0 * V(in0p, mxp) * path_conductance(V(in0p, avss)) + c_off * ddt(V(in0p, mxp));
        I(in0n, mxn) <+ on0 * V(in0n, mxn) * path_conductance(V(in0n, avss)) + c_off * ddt(V(in0n, mxn));
        I(in1p, mxp) <+ on1 * V(in1p, mxp) * path_conductance(V(in1p, avss)) + c_off * ddt(V(in1p, mxp));
        I(in1n, mxn) <+ on1 * V(in1n, mxn) * path_conductance(V(in1n, avss)) + c_off * ddt(V(in1n, mxn));
        I(in2p, mxp) <+ on2 * V(in2p, mxp) * path_conductance(V(in2p, avss)) + c_off * ddt(V(in2p, mxp));
        I(in2n, mxn) <+ on2 * V(in2n, mxn) * path_conductance(V(in2n, avss)) + c_off * ddt(V(in2n, mxn));
        I(in3p, mxp) <+ on3 * V(in3p, mxp) * path_conductance(V(in3p, avss)) + c_off * ddt(V(in3p, mxp));
        I(in3n, mxn) <+ on3 * V(in3n, mxn) * path_conductance(V(in3n, avss)) + c_off * ddt(V(in3n, mxn));

        // Tie the mux lines to vocm while every channel is off
        I(vocm, mxp) <+ on_idle * V(vocm, mxp) / r_idle;
        I(vocm, mxn) <+ on_idle * V(vocm, mxn) / r_idle;

        // Close the loop through rin and rf
        I(mxp, vxp) <+ V(mxp, vxp) / r_in;
        I(mxn, vxn) <+ V(mxn, vxn) / r_in;
        I(senp, vxp) <+ V(senp, vxp) / r_f;
        I(senn, vxn) <+ V(senn, vxn) / r_f;
        I(vxp, avss) <+ c_in * ddt(V(vxp, avss));
        I(vxn, avss) <+ c_in * ddt(V(vxn, avss));

        // Steer the tail between the two first-stage nodes
        // Each node is its PMOS gate taken from avdd less the threshold, so
        // it rests at minus the overdrive. Node gaten drives outn and is
        // pulled down as vxp rises.
        vid = V(vxp, vxn);
        x = gm_first * vid / i_tail;
        steer = i_tail * tanh(x + k_knee * x * x * x);
        sense = g_common * (0.5 * (V(senp, avss) + V(senn, avss)) - V(vocm, avss) - v_common_offset);
        I(gaten, avss) <+ 0.5 * steer - sense + g_first * (V(gaten, avss) + drive_rest)
            + c_first * ddt(V(gaten, avss));
        I(gatep, avss) <+ -0.5 * steer - sense + g_first * (V(gatep, avss) + drive_rest)
            + c_first * ddt(V(gatep, avss));

        // Miller capacitor and nulling resistor of each side
        I(gaten, millern) <+ V(gaten, millern) / r_zero;
        I(millern, outn) <+ c_miller * ddt(V(millern, outn));
        I(gatep, millerp) <+ V(gatep, millerp) / r_zero;
        I(millerp, outp) <+ c_miller * ddt(V(millerp, outp));

        // PMOS current, a square law that stops at zero
        driven = max(-V(gaten, avss), 0);
        drivep = max(-V(gatep, avss), 0);
        pmosn = 0.5 * beta * driven * driven;
        pmosp = 0.5 * beta * drivep * drivep;

        // Output nodes against the fixed sinks
        swingn = V(outn, avss) - v_output;
        swingp = V(outp, avss) - v_output;
        I(outn, avss) <+ i_sink - pmosn + g_output * (swingn + k_output * swingn * swingn * swingn)
            + c_output * ddt(V(outn, avss));
        I(outp, avss) <+ i_sink - pmosp + g_output * (swingp + k_output * swingp * swingp * swingp)
            + c_output * ddt(V(outp, avss));
    end
endmodule
