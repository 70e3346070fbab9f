// mitrimbuffer: behavioural model of the analog level (circuits/mitrimbuffer_analog.spice), same ports.
// For OpenVAF; continuous in time and in every input (no cross, timer, transition, idtmod, absdelay).
// Parameters are written per corner by benches/model.py from block simulations of the transistors;
// the defaults are its figures at tt (schematic blocks, the OTA extracted).
// An operating point in run mode wants VOUT near VIN as its first guess (a nodeset): from 0 V the
// residual is 1.2 V, where the pair's tanh and n2's rates are flat.
//
// EQUATIONS
//   levels:      L(x, w) = (1 + tanh(x / w)) / 2; a control line is high at L(v - vcore/2, vlog)
//   trim bits:   b6 = 1 - L(t6) (the top bit arrives inverted), bk = L(tk) for k = 0..5
//   offset:      vos = vos_raw - sum_k (bk - bk(64)) wk       (= vos_raw - (code - 64) step, each bit
//                its own step wk; bk(64) is 1 for k = 6 and 0 below)
//   input mux:   cal = 1 - L(cal_n);  inn = vin + (1 - cal) (fb - vin)
//   residual:    e = vin + vos - inn (> 0: the output is below its target)
//   M14, the feedforward (pair -> mirror -> M14):
//                i14d = i14q + gmo ve tanh(e / ve); M1 off gives M14 its largest current isrc + ibst,
//                which sets the pair's linear range: ve = (isrc + ibst - i14q) / gmo
//   Cm's charge, as a voltage q (the n2 plate against trimn): dq/dt = -r
//                inside n2's rails (q > n2lo): n2 moves, r = srdn tanh(a1 e / srdn) for e > 0 (n2
//                falls), srup tanh(a1 e / srup) for e < 0; a1 = gm1 / Cm, the pair's linear rate
//                below the low rail: n2 is held and trimn moves instead, taking the pair's excess
//                over M4's sink, which in M14's terms is i14d - isrc: r = srb (i14d - isrc) / ibst
//                (k Cm = ibst / srb); while it does, M14 carries the boost above isrc. The charge
//                comes back first, as soon as M14's demand falls under isrc: n2 leaves its rail
//                only after that.  q stays inside [n2lo - vbst, n2hi]: at q = n2lo - vbst trimn is
//                at the top of its range, Cm takes no more, M1 takes the excess and M14 holds its
//                sustained current:
//                i14 = i14d - (1 - L(q - (n2lo - vbst) - 20 mV, 5 mV)) smax(i14d - isrc, 0), >= 0
//   M13, gate at n2:  n2 = n2lo + smax(q - n2lo, 0);  is = kn13 smax(n2 - vt13, 0)^2 (square law,
//                zero below its threshold), i13 = is / (1 + (is / isat)^4)^(1/4), isat such that
//                i13 = isnk at n2 = n2hi (the sustained sink current at n2's high rail)
//   loop:        about rest (M13 at i13q, gm13 = 2 sqrt(kn13 i13q)) the loop gain is
//                (gmo + gm13 a1 / s) / (s CL) = gmo (1 + 2 pi fx / s) / (s CL): the parameter fx
//                gives a1 = 2 pi fx gmo / gm13; the phase margin is 90 deg - atan(fx / fu)
//   output:      M14 sources run i14, M13 sinks run i13, ro from out to vss; run = (1 - park) with
//                the supplies up; parked, the output is high-impedance and q returns to its rest
//                n2q = vt13 + sqrt(i13q / kn13) (vref_cal: the comparator holds n2 there while the
//                search runs)
//   supply:      VDDA draws iq - i14q besides M14
//   comparator:  while parked, n2 = a12 e about its balance, and cmp = vcore (1 + tanh(a12 (e - vcos) /
//                vcmp)) / 2: high while the code is still too low (e > 0), continuous in e
//   por_n:       an RC (tpor) charged while VDDA, VCORE are up: por_n = vcore L(...) of its node

`include "constants.vams"
`include "disciplines.vams"

module mitrimbuffer(vdda, vcore, vss, vin, vout, fb, t6, t5, t4, t3, t2, t1, t0,
                    cal_n, park_n, cmp_ck, cmp, por_n);
    inout vdda, vcore, vss, vin, vout, fb, t6, t5, t4, t3, t2, t1, t0, cal_n, park_n, cmp_ck, cmp, por_n;
    electrical vdda, vcore, vss, vin, vout, fb, t6, t5, t4, t3, t2, t1, t0, cal_n, park_n, cmp_ck, cmp, por_n;
    electrical xq, pr;

    // offset and trim (V): raw offset at code 64 and the step of each bit
    parameter real vos_raw = 0.0;
    parameter real w0 = 0.163e-3;
    parameter real w1 = 0.326e-3;
    parameter real w2 = 0.651e-3;
    parameter real w3 = 1.302e-3;
    parameter real w4 = 2.605e-3;
    parameter real w5 = 5.211e-3;
    parameter real w6 = 10.557e-3;
    // loop: feedforward transconductance (A/V), handover zero (Hz; it sets a1), pair's linear range (V)
    parameter real gmo = 2.0e-3 from (0:inf);
    parameter real fx = 11.3e3 from (0:inf);
    parameter real ve = 0.101 from (0:inf);
    // M14: sustained source current, boost above it, quiescent current (A); output resistance
    parameter real isrc = 73.8e-6 from (0:inf);
    parameter real ibst = 164e-6 from (0:inf);
    parameter real i14q = 35.5e-6 from (0:inf);
    parameter real ro = 4.2e6 from (0:inf);
    // M13: sustained sink current, quiescent current with the ADC load (A), threshold (V), square-law
    // factor (A/V^2)
    parameter real isnk = 143e-6 from (0:inf);
    parameter real i13q = 15.5e-6 from (0:inf);
    parameter real vt13 = 0.62;
    parameter real kn13 = 25.3e-6 from (0:inf);
    // n2: its rails (V), its largest falling and rising rates (V/s); trimn: its rate and range while
    // Cm takes the pair's excess (V/s, V)
    parameter real n2lo = 0.0;
    parameter real n2hi = 3.3;
    parameter real srdn = 0.38e6 from (0:inf);
    parameter real srup = 0.072e6 from (0:inf);
    parameter real srb = 0.15e6 from (0:inf);
    parameter real vbst = 1.48 from (0:inf);
    // supply current (A), everything on VDDA with the follower at rest
    parameter real iq = 51.3e-6 from (0:inf);
    // comparator at n2: gain of the first two stages, input-referred offset (V), width at n2 (V)
    parameter real a12 = 1e4 from (0:inf);
    parameter real vcos = 0.0;
    parameter real vcmp = 0.01 from (0:inf);
    // power-on: supply thresholds (V) and the timer's time constant (s)
    parameter real vdda_on = 2.2;
    parameter real vcore_on = 0.95;
    parameter real tpor = 50e-6 from (0:inf);
    // logic levels: width of a line's threshold (V)
    parameter real vlog = 0.02 from (0:inf);
    // the charge node's capacitance (numerical scale only) and its walls' rate (1/s)
    parameter real cx = 1e-12 from (0:inf);
    parameter real kwall = 1e9 from (0:inf);

    real vc, b0, b1, b2, b3, b4, b5, b6, vos, cal, park, run, up, vinn, e;
    real q, n2, n2q, gm13, a1, rn2, i14d, rb, w, r, i14, ov, is, ishi, isat, i13, a;

    analog function real level;
        input v, vth, w;
        real v, vth, w;
        begin
            level = 0.5 * (1.0 + tanh((v - vth) / w));
        end
    endfunction

    // smooth max(a, b), rounded over s
    analog function real smax;
        input a, b, s;
        real a, b, s;
        begin
            smax = 0.5 * (a + b + sqrt((a - b) * (a - b) + s * s));
        end
    endfunction

    analog begin
        vc = V(vcore, vss);
        // trim code: each bit its own step, code 64 the origin
        b6 = 1.0 - level(V(t6, vss), vc / 2, vlog);
        b5 = level(V(t5, vss), vc / 2, vlog);
        b4 = level(V(t4, vss), vc / 2, vlog);
        b3 = level(V(t3, vss), vc / 2, vlog);
        b2 = level(V(t2, vss), vc / 2, vlog);
        b1 = level(V(t1, vss), vc / 2, vlog);
        b0 = level(V(t0, vss), vc / 2, vlog);
        vos = vos_raw - ((b6 - 1.0) * w6 + b5 * w5 + b4 * w4 + b3 * w3 + b2 * w2 + b1 * w1 + b0 * w0);

        // control lines and supplies
        cal = 1.0 - level(V(cal_n, vss), vc / 2, vlog);
        park = 1.0 - level(V(park_n, vss), vc / 2, vlog);
        up = level(V(vdda, vss), vdda_on, 0.05) * level(vc, vcore_on, 0.02);
        run = (1.0 - park) * up;

        // residual at the pair
        vinn = V(vin, vss) + (1.0 - cal) * (V(fb, vss) - V(vin, vss));
        e = V(vin, vss) + vos - vinn;

        // M13's law: square law above vt13, bent over to isnk at n2's high rail
        ishi = kn13 * (n2hi - vt13) * (n2hi - vt13);
        if (ishi > 1.001 * isnk)
            isat = ishi * isnk / pow(pow(ishi, 4) - pow(isnk, 4), 0.25);
        else
            isat = 1e3 * isnk;
        // rest: n2q where M13 carries i13q; gm13 there; n2's rate per volt of residual
        n2q = vt13 + sqrt(i13q / kn13);
        gm13 = 2.0 * sqrt(kn13 * i13q);
        a1 = 2.0 * `M_PI * fx * gmo / gm13;

        // Cm's charge q: node xq holds q - n2q, so that a solver's first guess (0) is the rest
        q = n2q + V(xq, vss);
        if (e > 0)
            rn2 = srdn * tanh(a1 * e / srdn);
        else
            rn2 = srup * tanh(a1 * e / srup);
        // below the rail, trimn takes the pair's excess over M4's sink: (i14d - isrc) / (k Cm),
        // with k Cm = ibst / srb (M14's mirror ratio times Cm)
        i14d = i14q + gmo * ve * tanh(e / ve);
        rb = srb * (i14d - isrc) / ibst;
        w = level(q, n2lo, 0.01);
        r = w * rn2 + (1.0 - w) * rb;
        // cx dq/dt = -cx run r; walls at n2hi and n2lo - vbst; parked, q returns to n2q
        I(xq, vss) <+ ddt(cx * V(xq, vss));
        I(xq, vss) <+ cx * run * r;
        I(xq, vss) <+ cx * kwall * (smax(q - n2hi, 0.0, 1e-4) - smax(n2lo - vbst - q, 0.0, 1e-4));
        I(xq, vss) <+ cx * 1e6 * (1.0 - run) * V(xq, vss);

        // M14: feedforward; at trimn's top M1 takes the excess over isrc; at least 0
        i14 = i14d - (1.0 - level(q, n2lo - vbst + 0.02, 0.005)) * smax(i14d - isrc, 0.0, 1e-7);
        i14 = smax(i14, 0.0, 1e-7);

        // M13: gate at n2
        n2 = n2lo + smax(q - n2lo, 0.0, 1e-3);
        ov = smax(n2 - vt13, 0.0, 0.02);
        is = kn13 * ov * ov;
        i13 = is / pow(1.0 + pow(is / isat, 4), 0.25);

        // output stage: M14 sources, M13 sinks, ro at the output
        I(vdda, vout) <+ run * i14;
        I(vout, vss) <+ run * i13;
        I(vout, vss) <+ V(vout, vss) / ro;
        // the rest of VDDA's current (bias, stage 1 and 2, DAC, por, replica)
        I(vdda, vss) <+ up * (iq - i14q);

        // comparator at n2 while parked, continuous in the residual
        a = level(a12 * (e - vcos), 0.0, vcmp);
        V(cmp, vss) <+ vc * a;

        // power-on: RC timer node, charged to 1 V while the supplies are up
        I(pr, vss) <+ ddt(1e-12 * V(pr, vss)) + (V(pr, vss) - up) * 1e-12 / tpor;
        V(por_n, vss) <+ vc * level(V(pr, vss), 0.9, 0.02);
    end
endmodule
