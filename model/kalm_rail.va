// kalm_rail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kalm_rail(VIN, VSS, VREF, VOUT, GATE, OUT1, CCN, IBST);
    inout VIN, VSS, VREF, VOUT, GATE, OUT1, CCN, IBST;
    electrical VIN, VSS, VREF, VOUT, GATE, OUT1, CCN, IBST;
    electrical M, D, OVH, BS, S1, S2, SH, S3;

    // Defaults are the fit at tt, 1.80 V, 27 C, with the drawn blocks extracted; model/fit.py writes
    // a card for each corner.

    // error amplifier, five transistors
    parameter real gm_ota = 11.2e-6;     // pair transconductance at balance
    parameter real i_tail = 3.28e-6;     // tanh limit of the output current
    parameter real r_ota = 15.9e6;       // output resistance at OUT1
    parameter real v_o1 = 1.11;          // OUT1's open-circuit level at balance
    parameter real f_mirror = 1.73e6;    // mirror pole (half the current passes it)
    parameter real c_o1 = 5.90e-12;      // OUT1 to VIN

    // output-high flag and its sink on VOUT
    parameter real i_ovh = 369e-6;       // sink with the flag fully on
    parameter real v_ovh = 38.5e-3;      // VOUT - VREF at half the sink
    parameter real w_ovh = 7.73e-3;      // its transition width
    parameter real tau_ovh = 20e-9;      // flag node's lag

    // common-source stage, Miller path and gate sinks
    parameter real is_cs = 1.27e-6;      // EKV specific current of the PMOS
    parameter real vt_cs = 0.502;        // its threshold (source-referred)
    parameter real n_cs = 1.87;          // its slope factor
    parameter real i_sink = 1.14e-6;     // standing NB sink on GATE
    parameter real cc = 7.80e-12;        // Miller capacitor GATE - CCN
    parameter real rz = 30.8e3;          // OUT1 - CCN

    // native follower, bulk-referred EKV
    parameter real is_p = 415e-6;        // specific current
    parameter real vt_p = -0.296;        // threshold at zero bulk bias
    parameter real n_p = 1.14;           // slope factor, body effect
    parameter real lambda_p = 1.80;      // drain factor per volt of Vds (DIBL and length modulation)
    parameter real cgd = 0.590e-12;      // GATE - VIN
    parameter real cgs_lo = 0.336e-12;   // GATE - VOUT in weak inversion
    parameter real cgs_hi = 0.774e-12;   // GATE - VOUT in strong inversion
    parameter real vk_gs = -0.186;       // Vgs at the middle of the rise
    parameter real wk_gs = 0.139;        // width of the rise
    parameter real c_gw = 0.081e-12;     // GATE to VSS: wiring and the blocks' drains
    parameter real i_bleed = 24.5e-6;    // output bleed

    // overshoot detector
    parameter real c2 = 2.91e-12;        // VOUT into D
    parameter real c_d = 0.135e-12;      // D to VSS
    parameter real i_d0 = 0.517e-6;      // D's idle feed
    parameter real is_d = 0.703e-6;      // diode's specific current
    parameter real vt_d = 0.582;         // diode's threshold
    parameter real n_d = 1.35;           // diode's slope factor
    parameter real k_gate = 7.48;        // mirror ratio onto GATE
    parameter real k_ccn = 7.63;         // gain into CCN past the dead zone
    parameter real i_dead = 1.29e-6;     // diode current where the CCN share begins
    parameter real w_dead = 0.05e-6;     // softness of the dead zone's edge

    // undershoot comparator
    parameter real k_tap = 0.9695;       // trip point over VREF after calibration
    parameter real v_lin = 5e-3;         // first stage's linear input range
    parameter real a_2 = 3.0;            // second stage's gain
    parameter real a_out = 6.0;          // output stage's gain
    parameter real tau_1 = 3.92e-9;      // first pole
    parameter real tau_2 = 3.92e-9;      // second pole

    // boost
    parameter real i_boost = 392e-6;     // limiter current with the bucket full (fitted, not the switch's spike)
    parameter real c_bk = 15e-12;        // bucket
    parameter real r_bk = 6.3e3;         // bucket's feed from VIN
    parameter real v_ov = 0.48;          // limiter's overdrive with the bucket full
    parameter real v_hr = 0.1;           // limiter's headroom scale above GATE
    parameter real k_share = 0.932;      // share of the boost current sunk from CCN
    parameter real tau_share = 0.2e-9;   // lag of that share (replica mirror)
    parameter real r_probe = 1e3;        // IBST volts per ampere of boost current

    // overshoot comparator and cut: the drawn comparator's own bench at tt, not fitted at each corner
    parameter real v_os = 1.0454;        // threshold, TAP x 14/13
    parameter real w_os = 2e-3;          // input range of its tanh
    parameter real tau_os = 8e-9;        // lag that gives its 12-15 ns from threshold to OS
    parameter real i_cut = 3.6e-6;       // gate sink while OS
    parameter real k_cut = 0.63;         // share of the cut sourced into CCN
    parameter real i_osink = 170e-6;     // VOUT sink while OS

    real ut, vg, vs, vd, vp, i_pass, i_cs, i_ota, dv, i_diode, fire, i_lim, i_b, vov, cut;
    real q_gs;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // State nodes M, OVH, S1, S2, SH and S3 hold a dimensionless state as a voltage through 1 mS, so that
    // each is a first-order lag that ngspice integrates like any node.
    analog begin
        ut = $vt;

        // error amplifier: half the current through the mirror pole
        dv = V(VOUT, VREF);
        I(M, VSS) <+ 1e-3 * (V(M, VSS) - dv);
        I(M, VSS) <+ 1e-3 * ddt(V(M, VSS)) / (`M_TWO_PI * f_mirror);
        i_ota = 0.5 * i_tail * (tanh(gm_ota * dv / i_tail) + tanh(gm_ota * V(M, VSS) / i_tail));
        I(OUT1, VSS) <+ -i_ota;
        I(OUT1, VSS) <+ (V(OUT1, VSS) - v_o1) / r_ota;
        I(OUT1, VIN) <+ c_o1 * ddt(V(OUT1, VIN));

        // output-high flag and sink
        I(OVH, VSS) <+ 1e-3 * (V(OVH, VSS) - 0.5 * (1.0 + tanh((dv - v_ovh) / w_ovh)));
        I(OVH, VSS) <+ 1e-3 * tau_ovh * ddt(V(OVH, VSS));
        I(VOUT, VSS) <+ i_ovh * V(OVH, VSS) * tanh(V(VOUT, VSS) / 0.1);

        // common-source stage, forward and reverse EKV
        i_cs = is_cs * (pow(softplus((V(VIN, OUT1) - vt_cs) / (2.0 * n_cs * ut)), 2)
                      - pow(softplus((V(VIN, OUT1) - vt_cs - n_cs * V(VIN, GATE)) / (2.0 * n_cs * ut)), 2));
        I(VIN, GATE) <+ i_cs;
        // sinks leave saturation within 0.1 V of VSS
        I(GATE, VSS) <+ i_sink * tanh(V(GATE, VSS) / 0.1);

        // Miller path
        I(OUT1, CCN) <+ V(OUT1, CCN) / rz;
        I(CCN, GATE) <+ cc * ddt(V(CCN, GATE));

        // native follower, bulk at VSS
        vg = V(GATE, VSS);
        vs = V(VOUT, VSS);
        vd = V(VIN, VSS);
        vp = vg - vt_p;
        i_pass = is_p * (pow(softplus((vp - n_p * vs) / (2.0 * n_p * ut)), 2)
                       - pow(softplus((vp - n_p * vd) / (2.0 * n_p * ut)), 2)) * (1.0 + lambda_p * (vd - vs));
        I(VIN, VOUT) <+ i_pass;

        // gate charge: Cgs rises as the channel forms
        q_gs = cgs_lo * V(GATE, VOUT) + (cgs_hi - cgs_lo) * wk_gs * softplus((V(GATE, VOUT) - vk_gs) / wk_gs);
        I(GATE, VOUT) <+ ddt(q_gs);
        I(GATE, VIN) <+ cgd * ddt(V(GATE, VIN));
        I(GATE, VSS) <+ c_gw * ddt(V(GATE, VSS));

        // bleed
        I(VOUT, VSS) <+ i_bleed * tanh(V(VOUT, VSS) / 0.2);

        // overshoot detector: C2 into the diode, mirrors onto GATE and past the dead zone into CCN
        I(VOUT, D) <+ c2 * ddt(V(VOUT, D));
        I(D, VSS) <+ c_d * ddt(V(D, VSS));
        I(VIN, D) <+ i_d0;
        i_diode = is_d * pow(softplus((V(D, VSS) - vt_d) / (2.0 * n_d * ut)), 2);
        I(D, VSS) <+ i_diode;
        I(GATE, VSS) <+ k_gate * i_diode * tanh(V(GATE, VSS) / 0.1);
        I(VIN, CCN) <+ k_ccn * w_dead * softplus((i_diode - i_dead) / w_dead);

        // comparator: tanh gain, two poles, fire in 0..1
        I(S1, VSS) <+ 1e-3 * (V(S1, VSS) - tanh((k_tap * V(VREF, VSS) - V(VOUT, VSS)) / v_lin));
        I(S1, VSS) <+ 1e-3 * tau_1 * ddt(V(S1, VSS));
        I(S2, VSS) <+ 1e-3 * (V(S2, VSS) - tanh(a_2 * V(S1, VSS)));
        I(S2, VSS) <+ 1e-3 * tau_2 * ddt(V(S2, VSS));
        fire = 0.5 * (1.0 + tanh(a_out * V(S2, VSS)));

        // boost: limiter from the bucket onto GATE, its share sunk from CCN
        I(VIN, BS) <+ V(VIN, BS) / r_bk;
        I(BS, VSS) <+ c_bk * ddt(V(BS, VSS));
        vov = v_ov - V(VIN, BS);
        i_lim = i_boost * pow(0.02 * softplus(vov / 0.02) / v_ov, 2);
        i_b = fire * i_lim * tanh(0.02 * softplus(V(BS, GATE) / 0.02) / v_hr);
        I(BS, GATE) <+ i_b;
        I(SH, VSS) <+ 1e-3 * (V(SH, VSS) - r_probe * i_b);
        I(SH, VSS) <+ 1e-3 * tau_share * ddt(V(SH, VSS));
        I(CCN, VSS) <+ k_share * V(SH, VSS) / r_probe;

        // overshoot comparator: one lag, cut in 0..1 onto GATE, CCN and VOUT
        I(S3, VSS) <+ 1e-3 * (V(S3, VSS) - 0.5 * (1.0 + tanh((V(VOUT, VSS) - v_os) / w_os)));
        I(S3, VSS) <+ 1e-3 * tau_os * ddt(V(S3, VSS));
        cut = V(S3, VSS);
        I(GATE, VSS) <+ cut * i_cut * tanh(V(GATE, VSS) / 0.1);
        I(VIN, CCN) <+ cut * k_cut * i_cut;
        I(VOUT, VSS) <+ cut * i_osink * tanh(V(VOUT, VSS) / 0.1);

        // boost current for the benches
        I(IBST, VSS) <+ 1e-3 * (V(IBST, VSS) - r_probe * i_b);
    end
endmodule
