`include "constants.vams"
`include "disciplines.vams"

module hbt_ss(c, b, e);
    inout c, b, e;
    electrical c, b, e, bi;

    parameter real gm = 0.1 from (0:inf);      // transconductance, S
    parameter real rpi = 1e3 from (0:inf);     // base-emitter resistance, ohm
    parameter real rb = 10 from (0:inf);       // base resistance, ohm
    parameter real cpi = 100e-15 from [0:inf); // base-emitter capacitance, F
    parameter real cmu = 10e-15 from [0:inf);  // base-collector capacitance, F
    parameter real ro = 1e4 from (0:inf);      // output resistance, ohm
    parameter real ib = 10e-6 from [0:inf);    // DC base current for shot noise, A
    parameter real ic = 1e-3 from [0:inf);     // DC collector current for shot noise, A

    analog begin
        // BASE RESISTANCE
        I(b, bi) <+ V(b, bi) / rb;
        I(b, bi) <+ white_noise(4 * `P_K * $temperature / rb, "rb");

        // INPUT
        I(bi, e) <+ V(bi, e) / rpi + cpi * ddt(V(bi, e));
        I(bi, e) <+ white_noise(2 * `P_Q * ib, "ib");

        // FEEDBACK
        I(bi, c) <+ cmu * ddt(V(bi, c));

        // OUTPUT
        I(c, e) <+ gm * V(bi, e) + V(c, e) / ro;
        I(c, e) <+ white_noise(2 * `P_Q * ic, "ic");
    end
endmodule
