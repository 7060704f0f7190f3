// tia_rx: behavioural model of the photodiode receiver `tia` (capacitive-
// feedback TIA with its type-2 ambient servo and output buffer), for records
// too long for the transistors (seconds of pulses under lamp flicker, ramps,
// amplitude sweeps). Continuous-time constructs only (OpenVAF).
//
// Every parameter comes from block simulations of the netlist under test at
// one corner (model/extract.py, the `model` bench); the defaults below are
// only placeholders of the right order. Voltages of internal nodes are
// increments on the zero-ambient operating point; the terminals are absolute.
//
// Signal path (architecture §1; "A design methodology for programmable-gain
// low-noise TIA in CMOS", section 2, eq. 1 and 2):
//   in:  C_in, C2 to x, input bias g_b (R_B and the sink), servo sink i_s
//   d1:  gm1 * v_in into g_d1 || C_d1                   (amplifier, upper pole)
//   g2:  Cc from d1, pseudo-resistor g_ps to ac ground  (second high-pass)
//   x:   follower M2: i_2 = gm2 * v_g2 - gms2 * v_x + gds2 * v_out1 into
//        C1 + g_x, and C2
//   out1: R2 from vdd carries I2_0 + i_2 (>= 0), C_o1 (band-limiting pole)
//   out: buffer gain a_buf with one pole f_buf
// so that mid-band Zt = (1 + C1/C2) * R2 * eta * a_buf, eta = T0 / (1 + T0).
//
// Servo (architecture §3): the error u = d1 - target, through OTA1's divider
// (ga is the pair's gm times the divider's share, with the stage's sign),
// drives OTA1 (pole fa1, feed-through zero tz1, tail it1) into R_z1 + C_z1
// (first zero) and C_v1; a tenth of v1 drives OTA2 (gb, fa2, tz2, it2) into
// R_z2 + C_z2 (second zero) and C_p; the V->I turns v2 into the sink current
// (g_vi, square law k_vi, a pole f_vi). Outside the window [u_l, u_h] the
// window pairs drive C_z2 with i_wh, i_wl (k_wh, k_wl of it into v2) and hold
// OTA1, each after a lag tau_wh, tau_wl (their mirrors run on nA). A clamp
// keeps c1 within v_k of its operating point.
//
// Soft limits make a record that overloads the transistors overload the
// model: d1 between d1_lo and d1_hi (M4 and M3 leave saturation), x above
// x_lo (the sink M5 leaves saturation), M2's current never below zero (out1
// at vdd), the sink never below its idle current (less 20 nA).

`include "disciplines.vams"
`include "constants.vams"

module tia_rx(vdd, vss, in, out);
    inout vdd, vss, in, out;
    electrical vdd, vss, in, out;
    electrical d1, g2, x, o1, ob, a1, v1, c1, a2, v2, c2, q, wh, wl;

    // operating point (zero ambient), V and A
    parameter real in0 = 0.6;
    parameter real d10 = 1.0;
    parameter real x0 = 0.5;
    parameter real out0 = 0.9;
    parameter real i20 = 10e-6 from (0:inf);
    parameter real is0 = 50e-12;                    // idle sink (leakage: either sign)
    // amplifier and loop
    parameter real gm1 = 5e-3 from (0:inf);
    parameter real g_d1 = 1e-4 from (0:inf);
    parameter real c_d1 = 0.3e-12 from (0:inf);
    parameter real c_in = 1.2e-12 from [0:inf);
    parameter real c2f = 3.5e-12 from (0:inf);
    parameter real c1f = 14e-12 from (0:inf);
    parameter real cc = 5e-12 from (0:inf);
    parameter real c_g2 = 50e-15 from [0:inf);
    parameter real g_ps = 1.5e-9 from (0:inf);
    parameter real gm2 = 2e-4 from (0:inf);
    parameter real gms2 = 2.5e-4 from (0:inf);
    parameter real gds2 = 3e-6 from [0:inf);
    parameter real g_x = 1e-7 from [0:inf);
    parameter real g_r2 = 4e-5 from (0:inf);
    parameter real c_o1 = 0.5e-12 from [0:inf);
    parameter real a_buf = 0.85 from (0:inf);
    parameter real f_buf = 200e6 from (0:inf);
    parameter real g_b = 2e-6 from (0:inf);
    // soft limits
    parameter real d1_lo = 0.4;
    parameter real d1_hi = 1.6;
    parameter real x_lo = 0.2;
    parameter real v_soft = 10e-3 from (0:inf);
    parameter real g_clamp = 1e-2 from (0:inf);
    // servo
    parameter real ga = 1e-8;                       // signed, as the block reads it
    parameter real it1 = 20e-9 from (0:inf);
    parameter real fa1 = 1e6 from (0:inf);
    parameter real tz1 = 0;                         // feed-through zero, s (< 0: right half-plane)
    parameter real go1 = 1e-11 from [0:inf);
    parameter real c_v1 = 30e-15 from [0:inf);
    parameter real r_z1 = 1.1e6 from (0:inf);
    parameter real c_z1 = 60e-12 from (0:inf);
    parameter real v_k = 0.3 from (0:inf);
    parameter real gb = 1e-8;                       // signed
    parameter real it2 = 20e-9 from (0:inf);
    parameter real fa2 = 1e6 from (0:inf);
    parameter real tz2 = 0;
    parameter real go2 = 1e-11 from [0:inf);
    parameter real r_z2 = 1.75e6 from (0:inf);
    parameter real c_z2 = 100e-12 from (0:inf);
    parameter real c_p = 1e-12 from [0:inf);
    parameter real g_vi = 5e-5 from (0:inf);
    parameter real k_vi = 30e-6 from [0:inf);
    parameter real f_vi = 1e5 from (0:inf);
    parameter real u_h = 0.1;
    parameter real u_l = -0.1;
    parameter real u_wh = 35e-3 from (0:inf);
    parameter real u_wl = 35e-3 from (0:inf);
    parameter real b_wh = 0.2 from (0:1);
    parameter real b_wl = 0.2 from (0:1);
    parameter real i_wh = 2e-6 from [0:inf);
    parameter real i_wl = 2e-6 from [0:inf);
    parameter real k_wh = 0.1 from [0:1];           // each window's share into v2
    parameter real k_wl = 0.1 from [0:1];
    parameter real tau_wh = 10e-6 from (0:inf);
    parameter real tau_wl = 10e-6 from (0:inf);

    real vi, isf, qn, g_eff, u, s_hi, s_lo, open, i1, i2s, iw, iwv, i2, ist;

    // softplus: smooth max(z, 0) on the scale w
    analog function real splus;
        input z, w;
        real z, w;
        begin
            if (z / w > 40)
                splus = z;
            else
                splus = w * ln(1 + exp(z / w));
        end
    endfunction

    // logistic step from 0 to 1 on the scale w
    analog function real step;
        input z, w;
        real z, w;
        begin
            if (z / w > 40)
                step = 1;
            else if (z / w < -40)
                step = 0;
            else
                step = 1 / (1 + exp(-z / w));
        end
    endfunction

    // a window's output: its pair side's share of the tail less the bleed's
    // (which keeps the window dead inside d1's room), rising from zero with
    // zero slope, scaled to reach 1
    analog function real dead;
        input share, bleed;
        real share, bleed, z;
        begin
            z = share - bleed;
            if (z > 0)
                dead = z * z / (z + 0.02) * (1.02 - bleed) / ((1 - bleed) * (1 - bleed));
            else
                dead = 0;
        end
    endfunction

    analog begin
        vi = V(in, vss) - in0;

        // input node: own capacitance, C2 to x, input bias, servo sink
        I(in, vss) <+ c_in * ddt(vi);
        I(in, x) <+ c2f * ddt(V(in, x));
        I(in, vss) <+ g_b * vi;
        // the sink ends 20 nA under its idle current (it cannot source)
        // V->I: square law past the operating point as the sink grows
        qn = min(V(q), 0);
        ist = is0 - g_vi * V(q) + k_vi * qn * qn;       // v2 up: less sink
        isf = min(is0, 0) - 20e-9;
        I(in, vss) <+ isf + splus(ist - isf, 1e-9) - is0;

        // amplifier: gm1 v_in pulls d1 down into g_d1 || C_d1; d1 clamped
        I(d1) <+ gm1 * vi + g_d1 * V(d1) + c_d1 * ddt(V(d1));
        I(d1) <+ g_clamp * (splus(V(d1) - (d1_hi - d10), v_soft)
                          - splus((d1_lo - d10) - V(d1), v_soft));

        // Cc and the pseudo-resistor (the forward high-pass)
        I(d1, g2) <+ cc * ddt(V(d1, g2));
        I(g2) <+ g_ps * V(g2) + c_g2 * ddt(V(g2));

        // follower M2: its current i2 >= -i20 (out1 reaches vdd); x above x_lo
        i2 = splus(i20 + gm2 * V(g2) - gms2 * V(x) + gds2 * V(o1), 0.05 * i20) - i20;
        I(x) <+ -i2 + c1f * ddt(V(x)) + g_x * V(x);
        I(x) <+ -g_clamp * splus((x_lo - x0) - V(x), v_soft);

        // out1: R2 and C_o1 carry the follower's current (band-limiting pole)
        I(o1) <+ i2 + g_r2 * V(o1) + c_o1 * ddt(V(o1));

        // buffer: gain a_buf, one pole
        I(ob) <+ -a_buf * V(o1) + V(ob) + ddt(V(ob)) / (2 * `M_PI * f_buf);
        V(out, vss) <+ out0 + V(ob);

        // servo: error at d1, window pairs, OTA1 held while a window is open
        u = V(d1);
        s_hi = dead(step(u - u_h, u_wh), b_wh);
        s_lo = dead(step(u_l - u, u_wl), b_wl);
        // the windows' mirrors run on nA: each share opens with a lag
        I(wh) <+ V(wh) - s_hi + tau_wh * ddt(V(wh));
        I(wl) <+ V(wl) - s_lo + tau_wl * ddt(V(wl));
        open = V(wh) + V(wl);
        // each OTA's gm rolls off at its mirror's pole (nA currents): its input lags
        I(a1) <+ V(a1) - u + ddt(V(a1)) / (2 * `M_PI * fa1);
        I(a2) <+ V(a2) - V(v1) + ddt(V(a2)) / (2 * `M_PI * fa2);
        i1 = (1 - open) * (it1 * tanh(ga * V(a1) / it1) + ga * tz1 * ddt(V(a1)));
        I(v1) <+ -i1 + go1 * V(v1) + c_v1 * ddt(V(v1)) + V(v1, c1) / r_z1;
        I(c1) <+ V(c1, v1) / r_z1 + c_z1 * ddt(V(c1));
        I(c1) <+ g_clamp * (splus(V(c1) - v_k, v_soft) - splus(-v_k - V(c1), v_soft));
        i2s = it2 * tanh(gb * V(a2) / it2) + gb * tz2 * ddt(V(a2));
        iw = i_wh * V(wh) - i_wl * V(wl);
        iwv = k_wh * i_wh * V(wh) - k_wl * i_wl * V(wl);
        I(v2) <+ -i2s - iwv + go2 * V(v2) + V(v2, c2) / r_z2 + c_p * ddt(V(v2));
        I(c2) <+ V(c2, v2) / r_z2 + c_z2 * ddt(V(c2)) - (iw - iwv);
        // the V->I and its mirror: one pole (C_q on the mirror's gate) at f_vi,
        // rising with the V->I's conductance as the sink current grows
        g_eff = g_vi - 2 * k_vi * qn;
        I(q) <+ V(q) - V(v2) + ddt(V(q)) * g_vi / g_eff / (2 * `M_PI * f_vi);
    end
endmodule
