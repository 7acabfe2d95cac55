// Small-signal behavioural model of noolin-cg-lna about its operating point at one set of codes
`include "constants.vams"
`include "disciplines.vams"

module noolin_lna(rf_in, out);
    inout rf_in, out;
    electrical rf_in, out;
    electrical src, lin_mid, out_cg, pk_mid;
    electrical lin_current, lpk_current;    // inductor currents, 1 V per A

    // input network
    parameter real cin = 20.4e-12;          // input coupling
    parameter real lin = 24e-9;             // input inductor, off the core
    parameter real rlin = 30.16;           // its series resistance
    parameter real csrc = 1e-12 from [0:inf);  // pair and wiring at src

    // input pair, current against u = -v(src)
    parameter real g1 = 25e-3 from (0:inf);
    parameter real g2 = 0;
    parameter real g3 = 0;

    // cascode and x node, current against the pair's current
    parameter real k3 = 0;
    parameter real k3q = 0;                 // cubic in quadrature at fq, rising with frequency

    // load at out_cg
    parameter real rl = 180 from (0:inf);
    parameter real lpk = 5e-9;
    parameter real rpk = 6.283;
    parameter real cl = 0.3e-12 from [0:inf);

    // buffer, out against out_cg
    parameter real b1 = 0.9;
    parameter real b2 = 0;
    parameter real b3 = 0;
    parameter real b3q = 0;                 // cubic in quadrature at fq
    parameter real fq = 1.7e9 from (0:inf);

    real u, pair_current, cascode_current, v_cg;

    analog begin
        // INPUT
        I(rf_in, src) <+ cin * ddt(V(rf_in, src));
        I(src, lin_mid) <+ V(lin_current);
        I(lin_current) <+ lin * ddt(V(lin_current)) - V(src, lin_mid);
        I(lin_mid) <+ V(lin_mid) / rlin;
        I(src) <+ csrc * ddt(V(src));

        // PAIR
        u = -V(src);
        pair_current = g1 * u + g2 * u * u + g3 * u * u * u;
        I(src) <+ -pair_current;

        // CASCODE AND LOAD
        cascode_current = pair_current + k3 * pair_current * pair_current * pair_current
                          + k3q / (`M_TWO_PI * fq) * ddt(pair_current * pair_current * pair_current);
        I(out_cg) <+ cascode_current;
        I(out_cg, pk_mid) <+ V(out_cg, pk_mid) / rl;
        I(pk_mid) <+ V(lpk_current);
        I(lpk_current) <+ lpk * ddt(V(lpk_current)) + rpk * V(lpk_current) - V(pk_mid);
        I(out_cg) <+ cl * ddt(V(out_cg));

        // BUFFER
        v_cg = V(out_cg);
        V(out) <+ b1 * v_cg + b2 * v_cg * v_cg + b3 * v_cg * v_cg * v_cg
                  + b3q / (`M_TWO_PI * fq) * ddt(v_cg * v_cg * v_cg);
    end
endmodule
