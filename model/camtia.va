// -----------------------------------------------------------------------------
// camtia.va  behavioural model of the receiver channel
// -----------------------------------------------------------------------------
// The photodiode capacitance is part of the input pole pair, so the input is
// driven by a bare current source. Internal nodes carry currents at 1 V/mA
// (scale) and each ddt is scaled by a time constant of its own stage, which
// keeps node values near 1 V.

`include "constants.vams"
`include "disciplines.vams"

module camtia(in, outp, outn, vss);
    inout in, outp, outn, vss;
    electrical in, outp, outn, vss;
    electrical hp, y1, y1d, y2, y2d, pa, pad, ob, epa;

    // ------------------------------------------------------------ input and DC loop
    parameter real r_in     = 50      from (0:inf);   // input resistance, ohm
    parameter real f_hp     = 30e3    from (0:inf);   // DC loop high-pass corner, Hz

    // ------------------------------------------------------------ input pole pair
    parameter real a_in     = 1;                       // photocurrent to load current
    parameter real f0_in    = 2e9     from (0:inf);   // Hz
    parameter real q_in     = 0.7     from (0:inf);

    // ------------------------------------------------------------ active-inductor load
    parameter real r_load   = 230     from (0:inf);   // 1/gm4, ohm
    parameter real l_load   = 2e-9    from (0:inf);   // Cgs4 R5/gm4, H
    parameter real tau_load = 40e-12  from (0:inf);   // Cgs4/gm4, s
    parameter real c_out    = 300e-15 from (0:inf);   // rest of outs, F

    // ------------------------------------------------------------ frontend static curve
    parameter real k2_in    = 0;                       // 1/A
    parameter real k3_in    = 0;                       // 1/A^2

    // ------------------------------------------------------------ post-amplifier
    parameter real a_pa     = 10;
    parameter real f0_pa    = 3e9     from (0:inf);   // Hz
    parameter real q_pa     = 0.7     from (0:inf);
    parameter real v_sat    = 0.7     from (0:inf);   // output limit, V

    // ------------------------------------------------------------ buffer
    parameter real a_buf    = 0.85;
    parameter real f_buf    = 10e9    from (0:inf);   // Hz
    parameter real v_cm     = 0.53;                    // output common mode, V

    // ------------------------------------------------------------ noise
    parameter real i_white  = 25e-12  from [0:inf);   // input, A/sqrt(Hz)
    parameter real i_rise   = 10e-12  from [0:inf);   // rising part at 1 GHz, A/sqrt(Hz)
    parameter real e_pa     = 2.7e-9  from [0:inf);   // post-amplifier input, V/sqrt(Hz)

    real scale, i_pd, w_hp, w_in, tau_out, w_pa, w_buf, i_m, i_load, v_fe, v_lim;

    analog begin
        scale   = 1e3;
        w_hp    = `M_TWO_PI*f_hp;
        w_in    = `M_TWO_PI*f0_in;
        tau_out = tau_load + r_load*c_out;
        w_pa    = `M_TWO_PI*f0_pa;
        w_buf   = `M_TWO_PI*f_buf;

        // ---------------------------------------------------------- input
        // S(f) = i_white^2 + i_rise^2 (f/1 GHz)^2. flicker_noise with exponent
        // -2 gives the rising part; a white source behind ddt on an internal
        // node reads zero in ngspice's .noise.
        I(in, vss) <+ V(in, vss)/r_in;
        I(in, vss) <+ white_noise(i_white*i_white, "input");
        I(in, vss) <+ flicker_noise(i_rise*i_rise/1e18, -2, "rising");
        i_pd = scale*V(in, vss)/r_in;

        // ---------------------------------------------------------- DC loop
        // hp = i_pd w_hp/(s + w_hp), taken from the input: a first-order high-pass
        I(hp) <+ V(hp) - i_pd;
        I(hp) <+ ddt(V(hp))/w_hp;

        // ---------------------------------------------------------- input pole pair
        // y1 = a_in (i_pd - hp)/(1 + s/(q_in w_in) + s^2/w_in^2), y1d = y1'/w_in
        I(y1)  <+ ddt(V(y1))/w_in - V(y1d);
        I(y1d) <+ ddt(V(y1d))/w_in + V(y1d)/q_in + V(y1) - a_in*(i_pd - V(hp));

        // ---------------------------------------------------------- static curve
        // i_load = i (1 + k2 i + k3 i^2), fitted over +-300 uA
        i_m    = V(y1)/scale;
        i_load = scale*i_m*(1 + k2_in*i_m + k3_in*i_m*i_m);

        // ---------------------------------------------------------- active-inductor load
        // Z = (R + sL)/(1 + s tau) in parallel with c_out, so
        // L C y'' + (tau + R C) y' + y = i_load and v_fe = R y + L y',
        // with y2d = (tau + R C) y'
        I(y2)  <+ tau_out*ddt(V(y2)) - V(y2d);
        I(y2d) <+ l_load*c_out/tau_out*ddt(V(y2d)) + V(y2d) + V(y2) - i_load;
        v_fe = (r_load*V(y2) + l_load/tau_out*V(y2d))/scale;

        // ---------------------------------------------------------- post-amplifier
        // pa = a_pa (v_fe + e)/(1 + s/(q_pa w_pa) + s^2/w_pa^2), then a tanh limit.
        // tanh is written out with exp, because OpenVAF's tanh here gave a
        // small-signal gain off by 5% in magnitude and 3 deg in phase at 1 GHz.
        I(epa) <+ V(epa);
        I(epa) <+ white_noise(e_pa*e_pa, "postamp");
        I(pa)  <+ ddt(V(pa))/w_pa - V(pad);
        I(pad) <+ ddt(V(pad))/w_pa + V(pad)/q_pa + V(pa) - a_pa*(v_fe + V(epa));
        v_lim = v_sat*(1 - 2/(exp(2*V(pa)/v_sat) + 1));

        // ---------------------------------------------------------- buffer
        // ob = a_buf v_lim/(1 + s/w_buf)
        I(ob) <+ V(ob) - a_buf*v_lim;
        I(ob) <+ ddt(V(ob))/w_buf;

        V(outp, vss) <+ v_cm + V(ob)/2;
        V(outn, vss) <+ v_cm - V(ob)/2;
    end
endmodule
