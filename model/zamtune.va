// zamtune behavioural model

`include "constants.vams"
`include "disciplines.vams"

module zamtune(inp, inn, outp, outn, vc, vcm, en, released);
    inout inp, inn, outp, outn, vc, vcm, en, released;
    electrical inp, inn, outp, outn, vc, vcm, en, released;

    // Differential voltages of node 1 and the inductor node
    electrical n1, nl;

    // gm cell, Gm against vc - vcm around the tuned point
    parameter real vc_nominal = 0.2;
    parameter real gm_nominal = 12.5e-6 from (0:inf);
    parameter real gm_slope = 50e-6;
    parameter real gm_curve = 0;
    parameter real gm_floor = 1e-6 from (0:inf);
    parameter real gm_input_ratio = 1.0 from (0:inf);
    parameter real k3 = 0;
    parameter real gm_delay = 0;
    parameter real gm_rout = 300 from (0:inf);
    parameter real c_unit_in = 0 from [0:inf);
    parameter real c_unit_out = 0 from [0:inf);

    // Ladder capacitors as floating equivalents, without the units
    parameter real c1 = 3e-12 from [0:inf);
    parameter real cl = 2e-12 from [0:inf);
    parameter real c3 = 3e-12 from [0:inf);
    parameter real c2 = 0.235e-12 from [0:inf);

    // Output common mode held to vcm
    parameter real g_cm = 100e-6 from (0:inf);

    // Tuning loop and hold
    parameter real fclk = 4e6 from (0:inf);
    parameter real csc = 1.5625e-12 from (0:inf);
    parameter real dv = 53e-3 from (0:inf);
    parameter real cint = 20e-12 from (0:inf);
    parameter real ileak = 0;
    parameter real g_hold = 1e-15 from [0:inf);
    parameter real vlogic = 0.6;
    parameter real vwidth = 0.02 from (0:inf);

    real u, gm, gm_in, gout, v_in, v1, vl, v3;
    real i_in, i_1, i_l, i_3;
    real active, running, error;

    analog begin
        // Gm and output conductance at this control voltage
        u = V(vc, vcm) - vc_nominal;
        gm = gm_nominal + gm_slope * u + gm_curve * u * u;
        gm = 0.5 * (gm + gm_floor + sqrt((gm - gm_floor) * (gm - gm_floor) + gm_floor * gm_floor));
        gm_in = gm * gm_input_ratio;
        gout = gm / gm_rout;

        // Unit currents with their third-order term
        v_in = V(inp, inn);
        v1 = V(n1);
        vl = V(nl);
        v3 = V(outp, outn);
        i_in = gm_in * v_in * (1 - k3 * v_in * v_in);
        i_1 = gm * v1 * (1 - k3 * v1 * v1);
        i_l = gm * vl * (1 - k3 * vl * vl);
        i_3 = gm * v3 * (1 - k3 * v3 * v3);

        // Input units load the source
        I(inp, inn) <+ ddt(2 * c_unit_in * v_in);

        // Each unit's excess phase is a delay gm_delay on its current, i = Gm (v - gm_delay dv/dt)

        // Node 1: two input units, the termination and gy2
        I(n1) <+ ddt((c1 + 4 * c_unit_out + 2 * c_unit_in) * v1) + ddt(c2 * (v1 - v3));
        I(n1) <+ 4 * gout * v1 - 2 * i_in + i_1 + i_l;
        I(n1) <+ ddt(gm_delay * (2 * gm_in * v_in - gm * v1 - gm * vl));

        // Inductor node: gy1 and gy4
        I(nl) <+ ddt((cl + 2 * c_unit_out + 2 * c_unit_in) * vl);
        I(nl) <+ 2 * gout * vl - i_1 + i_3;
        I(nl) <+ ddt(gm_delay * (gm * v1 - gm * v3));

        // Node 3: the termination and gy3
        I(outp, outn) <+ ddt((c3 + 2 * c_unit_out + 2 * c_unit_in) * v3) + ddt(c2 * (v3 - v1));
        I(outp, outn) <+ 2 * gout * v3 - i_l + i_3;
        I(outp, outn) <+ ddt(gm_delay * (gm * vl - gm * v3));

        // Output common mode
        I(outp) <+ g_cm * ((V(outp) + V(outn)) / 2 - V(vcm));
        I(outn) <+ g_cm * ((V(outp) + V(outn)) / 2 - V(vcm));

        // Replica against the SC resistor, integrated on Cint while released
        active = 0.5 * (1 + tanh((V(en) - vlogic) / vwidth));
        running = active * 0.5 * (1 + tanh((V(released) - vlogic) / vwidth));
        error = 2 * gm * dv - 4 * fclk * csc * dv;
        I(vc, vcm) <+ ddt(cint * V(vc, vcm));
        I(vc, vcm) <+ running * error;

        // Leakage of the held charge in power-down
        I(vc, vcm) <+ (1 - active) * ileak;
        I(vc, vcm) <+ g_hold * V(vc, vcm);
    end
endmodule
