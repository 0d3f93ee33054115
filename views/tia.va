// Behavioural model of the olaprimkit TIA (cell tia), for ngspice through OpenVAF.
// Parameters fitted by python -m olaprimkit.model to the whole signoff run whose report was written on
// 2026-12-24 14:52 UTC, with the inputs of commit 5a7d643: extracted netlist at tt_27, C0 = 10 pF, CL = 2 pF.
// fitted to: zt_100k = 19.35097, zout_1meg = 75.701003, f_cross = 6.665535, pm = 71.8629, dc_gain = 71.07121, in_amplifier = 1.2825575, idd = 0.84812087, vout = 219.88451
//
// The structure is the TIA's own: an integrating amplifier A1 on IN with the local capacitor cfb from its
// output to IN, a follower of output resistance rout to OUT, and R2 from FB to IN, so the sensor's C0 and the
// load outside set the two loop poles as in the transistor-level block.  FB is tied to OUT by the user.
// The model is linear and small-signal: it has no output swing limit, no slew, no supply or temperature
// dependence besides R2's thermal noise, no 1/f noise and no offset.

`include "constants.vams"
`include "disciplines.vams"

module tia(VDD, VSS, IN, OUT, FB);
    inout VDD, VSS, IN, OUT, FB;
    electrical VDD, VSS, IN, OUT, FB;
    electrical a, y;

    parameter real r2 = 19356.4 from (0:inf);
    parameter real f1 = 2.2942e+08 from (0:inf);
    parameter real cfb = 1.11712e-12 from (0:inf);
    parameter real a0 = 4177.27 from (1:inf);
    parameter real rout = 540.151 from (0:inf);
    parameter real vq = 0.219885;
    parameter real in_amp = 1.28256e-12 from [0:inf);
    parameter real idd = 0.000848121 from [0:inf);

    // a's node capacitance is arbitrary; gm sets f1 with it
    real ca, gm;

    analog begin
        ca = 1e-12;
        gm = 2 * `M_PI * f1 * ca;

        // A1: integrator of DC gain a0, its output y about vq
        I(a, VSS) <+ gm * (V(IN, VSS) - vq) + V(a, VSS) * gm / a0 + ddt(ca * V(a, VSS));
        V(y, VSS) <+ vq + V(a, VSS);

        // local capacitor, follower and R2
        I(y, IN) <+ ddt(cfb * V(y, IN));
        I(OUT, y) <+ V(OUT, y) / rout;
        I(FB, IN) <+ V(FB, IN) / r2;
        I(FB, IN) <+ white_noise(4 * `P_K * $temperature / r2, "r2");

        // amplifier's input noise floor and the supply current
        I(IN, VSS) <+ white_noise(in_amp * in_amp, "amplifier");
        I(VDD, VSS) <+ idd;
    end
endmodule
