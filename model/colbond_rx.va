// Colbond receive channel, behavioural model with the ports of colbond_rx.
`include "constants.vams"
`include "disciplines.vams"

// A pole pair y/x = 1/(1 + s/(q w0) + s^2/w0^2) on the internal nodes y and w.
`define PAIR(x, y, w, f0, q) \
    I(y) <+ ddt(V(y)) / (`M_TWO_PI * (f0)) - V(w); \
    I(w) <+ ddt(V(w)) / (`M_TWO_PI * (f0)) - (x) + V(y) + V(w) / (q);

module colbond_rx(IN, OUTP, OUTN, IREF, VDD, VSS);
    inout IN, OUTP, OUTN, IREF, VDD, VSS;
    electrical IN, OUTP, OUTN, IREF, VDD, VSS;
    electrical b, s, c1, c2;                // core
    electrical p1, q1, w1, q2, w2;          // post amplifier and buffer
    electrical acc;                         // offset loop integrator

    // TIA core: gain to the R_F return, a gain step, two poles and a right half-plane zero
    parameter real vin0 = 0.83;             // IN at rest
    parameter real r_f = 560 from (0:inf);
    parameter real c_in = 70f from [0:inf);
    parameter real r_b = 10 from [0:inf);       // base resistance in series with c_in
    parameter real a0 = 7.5 from (0:inf);       // below the gain step
    parameter real f_sz = 150M;                 // gain step: a0 falls by f_sp/f_sz above it
    parameter real f_sp = 120M from (0:inf);
    parameter real f_c1 = 40G from (0:inf);
    parameter real f_c2 = 90G from (0:inf);
    parameter real f_cz = -150G;                // right half-plane zero
    parameter real in_density = 12p from [0:inf);     // input noise current, A/sqrt(Hz)

    // post amplifier and buffer, open-circuit differential gain from the R_F return
    parameter real g0 = 8 from (0:inf);
    parameter real f_p1 = 30G from (0:inf);
    parameter real f_q1 = 20G from (0:inf);
    parameter real q_q1 = 0.8 from (0:inf);
    parameter real f_q2 = 45G from (0:inf);
    parameter real q_q2 = 0.8 from (0:inf);
    parameter real f_pz1 = -75G;                // zeros; a negative one lies in the right half-plane
    parameter real f_pz2 = 1e15;                // far away unless the fit needs it
    parameter real v_sat = 0.35 from (0:inf);   // differential limit of the open-circuit output
    parameter real n_sat = 4 from [1:inf);      // sharpness of that limit
    parameter real r_out = 5 from (0:inf);      // each follower's source resistance
    parameter real vcm = 1.24;

    // offset loop
    parameter real k_int = 7k from (0:inf);     // correction current rate, A/s per V of output
    parameter real i_range = 130u from (0:inf);    // DC photocurrent that ends the correction range
    parameter real a_int = 1e4 from (0:inf);    // integrator DC gain

    // reference and supply
    parameter real viref = 0.92 from (0:inf);
    parameter real iref0 = 100u from (0:inf);
    parameter real idd0 = 26m from [0:inf);

    real v_in, v_lin, v_open;

    analog begin
        v_in = V(IN, VSS) - vin0;

        // core, driving R_F back to IN
        I(s) <+ V(s) + a0 * (v_in + ddt(v_in) / (`M_TWO_PI * f_sz));
        I(s) <+ ddt(V(s)) / (`M_TWO_PI * f_sp);
        I(c1) <+ V(c1) - V(s) - ddt(V(s)) / (`M_TWO_PI * f_cz);
        I(c1) <+ ddt(V(c1)) / (`M_TWO_PI * f_c1);
        I(c2) <+ V(c2) - V(c1);
        I(c2) <+ ddt(V(c2)) / (`M_TWO_PI * f_c2);

        I(IN, b) <+ V(IN, b) / max(r_b, 1m);
        I(b, VSS) <+ c_in * ddt(V(b, VSS));
        I(IN, VSS) <+ (v_in - V(c2)) / r_f;
        I(IN, VSS) <+ white_noise(in_density * in_density, "input");

        // post amplifier; the output rises for current into IN, and V(c2) falls
        I(p1) <+ V(p1) + g0 * (V(c2) + ddt(V(c2)) / (`M_TWO_PI * f_pz1));
        I(p1) <+ ddt(V(p1)) / (`M_TWO_PI * f_p1);
        `PAIR(V(p1) + ddt(V(p1)) / (`M_TWO_PI * f_pz2), q1, w1, f_q1, q_q1)
        `PAIR(V(q1), q2, w2, f_q2, q_q2)

        // output limit, then the followers
        v_lin = V(q2);
        v_open = v_lin / pow(1 + pow(abs(v_lin) / v_sat, n_sat), 1 / n_sat);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - vcm - v_open / 2) / r_out;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - vcm + v_open / 2) / r_out;

        // offset loop: integrates the output and draws the correction from IN
        I(acc) <+ V(acc) / a_int - V(OUTP, OUTN);
        I(acc) <+ ddt(V(acc)) * i_range / k_int;
        I(IN, VSS) <+ i_range * tanh(V(acc));

        // the supply current follows the reference current
        I(IREF, VSS) <+ V(IREF, VSS) * iref0 / viref;
        I(VDD, VSS) <+ idd0 * max(V(IREF, VSS), 0) / viref;
    end
endmodule
