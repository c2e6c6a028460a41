`include "constants.vams"
`include "disciplines.vams"

module channel(in, out);
    inout in, out;
    electrical in, out;
    electrical csa, rise, cr, amp, slope, ac, p1, p2, p3;

    // charge amplifier
    parameter real gain_csa = 1.667e12 from (0:inf); // V/C, csa_out step per input charge
    parameter real tau_reset = 10e-6 from (0:inf);
    parameter real tau_rise = 6e-9 from (0:inf);  // at the strip c_det_fit

    // shaper
    parameter real gain_shaper = 3.0;            // V/V, between the zero and the poles
    parameter real tau_zero = 10e-6 from (0:inf);
    parameter real tau_cr = 15e-9 from (0:inf);
    parameter real tau_ac = 10e-6 from (0:inf);
    parameter real tau_rc = 10e-9 from (0:inf);
    parameter real f_amp = 25e6 from (0:inf);    // Hz, closed loop of the cr amplifier
    parameter real q_amp = 0.7 from (0:inf);
    parameter real swing_shaper = 10 from (0:inf); // V, soft limit of the output
    parameter real baseline = 1.157;             // V, shaper_out at rest

    // detector and noise referred to the input
    parameter real c_det = 20e-12 from (0:inf);
    parameter real c_det_fit = 20e-12 from (0:inf);
    parameter real c_in = 2e-12 from [0:inf);
    parameter real e_white = 3e-9 from [0:inf);  // V/sqrt(Hz), series
    parameter real k_flicker = 0 from [0:inf);   // V^2, series 1/f: e^2 = k_flicker / f
    parameter real e_late = 0 from [0:inf);      // V/sqrt(Hz), later stages, at csa_out
    parameter real i_parallel = 0 from [0:inf);  // A/sqrt(Hz)

    // noise of the stages after the cr network, ahead of the last pole
    parameter real k_out = 0 from [0:inf);       // V^2, 1/f: e^2 = k_out / f
    parameter real e_out = 0 from [0:inf);       // V/sqrt(Hz)

    parameter real r_in = 1e-3 from (0:inf);     // ohm, the virtual ground at the input

    real i_in, c_total, c_f, tau_r, w, w_amp, u;

    analog begin
        // input at virtual ground; i_in is drawn out of it by the strip's electrons
        I(in) <+ V(in) / r_in;
        i_in = -V(in) / r_in;

        // series noise through the input capacitance, (2 pi f c)^2 times e^2, and the
        // later stages' noise at csa_out, which reaches the input through c_f
        c_total = c_det + c_in;
        c_f = 1 / gain_csa;
        w = `M_TWO_PI * c_total;
        I(csa) <+ white_noise(i_parallel * i_parallel, "parallel");
        I(csa) <+ flicker_noise(w * w * k_flicker, -1, "series_flicker");
        I(csa) <+ flicker_noise(w * w * e_white * e_white, -2, "series_white");
        I(csa) <+ flicker_noise(pow(`M_TWO_PI * c_f * e_late, 2), -2, "late");

        // integrator with its reset pole
        I(csa) <+ c_f * ddt(V(csa)) + V(csa) * c_f / tau_reset - i_in;

        // closed-loop rise, slower in proportion to the input capacitance
        tau_r = tau_rise * c_total / (c_det_fit + c_in);
        I(rise) <+ tau_r * ddt(V(rise)) + V(rise) - V(csa);

        // pole-zero network and cr stage
        I(cr) <+ tau_cr * ddt(V(cr)) + V(cr) - gain_shaper * (V(rise) + tau_zero * ddt(V(rise)));

        // the cr amplifier's closed loop, second order
        w_amp = `M_TWO_PI * f_amp;
        I(slope) <+ V(slope) - ddt(V(amp)) / w_amp;
        I(amp) <+ V(amp) + V(slope) / q_amp + ddt(V(slope)) / w_amp - V(cr);

        // coupling to the pole level
        I(ac) <+ tau_ac * ddt(V(ac)) + V(ac) - tau_ac * ddt(V(amp));

        // three rc poles
        I(p1) <+ tau_rc * ddt(V(p1)) + V(p1) - V(ac);
        I(p2) <+ tau_rc * ddt(V(p2)) + V(p2) - V(p1);
        I(p3) <+ tau_rc * ddt(V(p3)) + V(p3) - V(p2);

        // noise of the later stages; a noise source on a node of its own is not filtered
        // in ngspice's noise analysis of a compiled model, so it enters the last pole
        I(p3) <+ white_noise(e_out * e_out, "out_white");
        I(p3) <+ flicker_noise(k_out, 1, "out_flicker");

        // fourth-order soft limit of the output swing
        u = V(p3) / swing_shaper;
        V(out) <+ baseline + V(p3) / sqrt(sqrt(1 + u * u * u * u));
    end
endmodule
