// Colbond receive channel, behavioural model with the ports of colbond_rx.
`include "constants.vams"
`include "disciplines.vams"

// A pole pair y/x = 1/(1 + s/(q w0) + s^2/w0^2) on the internal nodes y and
// w, where w = s y/w0.
`define PAIR(x, y, w, f0, q) \
    I(y) <+ ddt(V(y)) / (`M_TWO_PI * (f0)) - V(w); \
    I(w) <+ ddt(V(w)) / (`M_TWO_PI * (f0)) - (x) + V(y) + V(w) / (q);

module colbond_rx(IN, OUTP, OUTN, IREF, LOWGAIN, HOLD, STANDBY, VDD, VSS);
    inout IN, OUTP, OUTN, IREF, LOWGAIN, HOLD, STANDBY, VDD, VSS;
    electrical IN, OUTP, OUTN, IREF, LOWGAIN, HOLD, STANDBY, VDD, VSS;
    electrical b, s1, s2, c1, c2, q;        // core
    electrical p1, q1, w1, q2, w2;          // post amplifier and buffer
    electrical acc;                         // offset loop integrator
    electrical p1l, q1l, w1l, q2l, w2l;     // post amplifier in low gain

    // TIA core: gain to the R_F return, two gain steps below 1 GHz, two poles
    // and a zero; zeros of negative frequency lie in the right half-plane
    parameter real vin0 = 0.83;             // IN at rest
    parameter real r_f = 550 from (0:inf);
    parameter real c_in = 73f from [0:inf);
    parameter real r_b = 11 from [0:inf);       // base resistance in series with c_in
    parameter real a0 = 6 from (0:inf);         // at DC
    parameter real f_s1z = 14M;
    parameter real f_s1p = 20M from (0:inf);
    parameter real f_s2z = 120M;
    parameter real f_s2p = 90M from (0:inf);
    parameter real f_c1 = 45G from (0:inf);
    parameter real f_c2 = 85G from (0:inf);
    parameter real f_cz = -150G;
    parameter real v_core = 0.28 from (0:inf);  // limit of the core output
    parameter real n_core = 4 from [1:inf);
    parameter real v_step = 0.046 from (0:inf);  // largest core output that the gain steps carry
    // The block runs drive IN with no photodiode, so IN falls too fast after
    // an overload to show the storage, and t_sat is not fitted. 60 ps puts
    // the model's settling after a 1 mA pulse in the photodiode fixture
    // within 1.7 times the transistors' at every corner (model_settle_1ma).
    parameter real t_sat = 60p from [0:inf);
    parameter real i_be = 1n from [0:inf);      // input junction, beyond its small-signal part
    parameter real in_density = 14p from [0:inf);   // input noise current, A/sqrt(Hz)

    // post amplifier and buffer, open-circuit differential gain from the R_F return
    parameter real g0 = 9.6 from (0:inf);
    parameter real f_p1 = 55G from (0:inf);
    parameter real f_q1 = 21G from (0:inf);
    parameter real q_q1 = 0.7 from (0:inf);
    parameter real f_q2 = 37G from (0:inf);
    parameter real q_q2 = 0.8 from (0:inf);
    parameter real f_pz1 = -80G;
    parameter real f_pz2 = 1e15;                // far away unless the fit needs it
    parameter real v_sat = 0.44 from (0:inf);   // limit of the open-circuit output
    parameter real n_sat = 5 from [1:inf);
    parameter real r_out = 14 from (0:inf);     // each follower's source resistance
    parameter real vcm = 1.24;

    // post amplifier and buffer in low gain
    parameter real g0_lg = 2.4 from (0:inf);
    parameter real f_p1_lg = 55G from (0:inf);
    parameter real f_q1_lg = 21G from (0:inf);
    parameter real q_q1_lg = 0.7 from (0:inf);
    parameter real f_q2_lg = 37G from (0:inf);
    parameter real q_q2_lg = 0.8 from (0:inf);
    parameter real f_pz1_lg = -80G;
    parameter real f_pz2_lg = 1e15;
    parameter real v_sat_lg = 0.44 from (0:inf);
    parameter real n_sat_lg = 5 from [1:inf);
    parameter real k_int_lg = 7k from (0:inf); // correction current rate in low gain

    // mode pins, CMOS levels on VDD
    parameter real v_pin_width = 50m from (0:inf);  // input swing that takes a pin from low to high
    parameter real r_off = 1M from (0:inf);         // leakage of each output in standby
    parameter real r_pull = 600k from (0:inf);      // pull-down inside each pin, so an open pin reads low

    // offset loop: half of the correction at IN, half at the dummy input
    parameter real k_int = 7k from (0:inf);     // correction current rate, A/s per V of output
    parameter real i_range = 130u from (0:inf); // DC photocurrent that ends the correction range
    parameter real a_int = 1e4 from (0:inf);    // integrator DC gain

    // reference and supply
    parameter real viref = 0.92 from (0:inf);
    parameter real iref0 = 99u from (0:inf);
    parameter real idd0 = 26m from [0:inf);     // channel supply current at iref0

    real v_in, x_c1, x_core, x_step, x_s1, x_s2, i_corr, v_tia, x_p1, x_p1l, v_open;
    real low_gain, hold, standby, frozen;

    // x / (1 + |x/level|^n)^(1/n), written so that it cannot overflow
    analog function real limited;
        input x, level, n;
        real x, level, n;
        if (abs(x) < level)
            limited = x / pow(1 + pow(abs(x) / level, n), 1 / n);
        else
            limited = (x > 0 ? level : -level) / pow(1 + pow(level / abs(x), n), 1 / n);
    endfunction

    // ln(1 + exp(z)), written so that it cannot overflow
    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0) + ln(1 + exp(-abs(z)));
    endfunction

    // zero up to +-1, then rising with unit slope, rounded over 0.02
    analog function real beyond;
        input x;
        real x;
        beyond = 0.02 * (softplus((x - 1) / 0.02) - softplus((-x - 1) / 0.02));
    endfunction

    // 0 for a pin below VDD/2, 1 above, smoothly
    analog function real pin;
        input v, vdd, width;
        real v, vdd, width;
        pin = 0.5 * (1 + tanh((v - vdd / 2) / width));
    endfunction

    analog begin
        v_in = V(IN, VSS) - vin0;
        low_gain = pin(V(LOWGAIN, VSS), V(VDD, VSS), v_pin_width);
        hold = pin(V(HOLD, VSS), V(VDD, VSS), v_pin_width);
        standby = pin(V(STANDBY, VSS), V(VDD, VSS), v_pin_width);
        frozen = 1 - (1 - hold) * (1 - standby);
        I(LOWGAIN, VSS) <+ V(LOWGAIN, VSS) / r_pull;
        I(HOLD, VSS) <+ V(HOLD, VSS) / r_pull;
        I(STANDBY, VSS) <+ V(STANDBY, VSS) / r_pull;

        // core; a zero is its stage's direct share beside the pole's low-pass
        I(c1) <+ V(c1) - a0 * v_in + ddt(V(c1)) / (`M_TWO_PI * f_c1);
        x_c1 = f_c1 / f_cz * a0 * v_in + (1 - f_c1 / f_cz) * V(c1);

        // An overdrive beyond the limit is stored for t_sat and holds the
        // core in its limit for a while after the drive has gone, as the
        // saturated transistors do. It has no share in the small-signal
        // response.
        I(q) <+ V(q) - (x_c1 - limited(x_c1, v_core, n_core)) + ddt(V(q)) * t_sat;
        x_core = limited(x_c1 + V(q), v_core, n_core);

        // The gain steps act on the limited core output, and only up to
        // v_step of it. Driven from IN, they would be charged by its rise in
        // an overload and hold the output off its rest for several ns, which
        // the transistors do not.
        x_step = limited(x_core, v_step, n_sat);
        I(s1) <+ V(s1) - x_step + ddt(V(s1)) / (`M_TWO_PI * f_s1p);
        x_s1 = f_s1p / f_s1z * x_step + (1 - f_s1p / f_s1z) * V(s1);
        I(s2) <+ V(s2) - x_s1 + ddt(V(s2)) / (`M_TWO_PI * f_s2p);
        x_s2 = f_s2p / f_s2z * x_s1 + (1 - f_s2p / f_s2z) * V(s2);
        I(c2) <+ V(c2) + x_core - x_step + x_s2 + ddt(V(c2)) / (`M_TWO_PI * f_c2);

        // input: R_F to the core output, C_IN behind the base resistance, and
        // the junction that takes the photocurrent once the core output limits
        I(IN, VSS) <+ (v_in - V(c2)) / r_f;
        I(IN, b) <+ V(IN, b) / max(r_b, 1m);
        I(b, VSS) <+ c_in * ddt(V(b, VSS));
        I(IN, VSS) <+ i_be * (limexp(v_in / $vt) - 1 - v_in / $vt);
        I(IN, VSS) <+ white_noise(in_density * in_density, "input");

        // offset loop: the integrator stops just past the end of the range,
        // and holds its state in hold and in standby
        i_corr = i_range * tanh(V(acc));
        I(acc) <+ (1 - frozen) * (V(acc) / a_int - V(OUTP, OUTN)) + 1e3 * beyond(V(acc) / 3);
        I(acc) <+ ddt(V(acc)) * i_range / (k_int + low_gain * (k_int_lg - k_int));
        I(IN, VSS) <+ i_corr / 2;
        v_tia = V(c2) + i_corr / 2 * r_f * a0 / (1 + a0);

        // post amplifier; the output rises for current into IN, and v_tia falls
        I(p1) <+ V(p1) - v_tia + ddt(V(p1)) / (`M_TWO_PI * f_p1);
        x_p1 = -g0 * (f_p1 / f_pz1 * v_tia + (1 - f_p1 / f_pz1) * V(p1));
        `PAIR(x_p1, q1, w1, f_q1, q_q1)
        `PAIR(V(q1) + f_q1 / f_pz2 * V(w1), q2, w2, f_q2, q_q2)

        // post amplifier in low gain, beside the high-gain one
        I(p1l) <+ V(p1l) - v_tia + ddt(V(p1l)) / (`M_TWO_PI * f_p1_lg);
        x_p1l = -g0_lg * (f_p1_lg / f_pz1_lg * v_tia + (1 - f_p1_lg / f_pz1_lg) * V(p1l));
        `PAIR(x_p1l, q1l, w1l, f_q1_lg, q_q1_lg)
        `PAIR(V(q1l) + f_q1_lg / f_pz2_lg * V(w1l), q2l, w2l, f_q2_lg, q_q2_lg)

        // output limit, then the followers, which are off in standby
        v_open = (1 - low_gain) * limited(V(q2), v_sat, n_sat) + low_gain * limited(V(q2l), v_sat_lg, n_sat_lg);
        I(OUTP, VSS) <+ (1 - standby) * (V(OUTP, VSS) - vcm - v_open / 2) / r_out + V(OUTP, VSS) / r_off;
        I(OUTN, VSS) <+ (1 - standby) * (V(OUTN, VSS) - vcm + v_open / 2) / r_out + V(OUTN, VSS) / r_off;

        // The supply current follows the reference current, and stops in
        // standby, where the reference pin still takes its own. The model does
        // not depend on VDD, so it is not for start-up, wake-up or supply records.
        I(IREF, VSS) <+ V(IREF, VSS) * iref0 / viref;
        I(VDD, VSS) <+ (1 - standby) * idd0 * max(V(IREF, VSS), 0) / viref;
    end
endmodule
