`include "constants.vams"
`include "disciplines.vams"

module slateladder_va(INP, INN, OUTP, OUTN, PARK, BIAS_ON, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS);
inout INP, INN, OUTP, OUTN, PARK, BIAS_ON, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS;
electrical INP, INN, OUTP, OUTN, PARK, BIAS_ON, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS;
electrical XP, XN, YP, YN;

// CONTROLS
parameter real vdd_logic = 1.8 from (0:inf);
parameter real v_smooth = 0.05 from (0:inf);   // width of the logic threshold
parameter real r_park = 1e3 from (0:inf);      // park switch on-resistance

// TAIL, PER SIDE
parameter real i_bit0 = 2e-6 from [0:inf);
parameter real i_bit1 = 4e-6 from [0:inf);
parameter real i_bit2 = 8e-6 from [0:inf);
parameter real i_bit3 = 16e-6 from [0:inf);
parameter real i_floor = 1e-9 from (0:inf);    // keeps the current limits finite asleep
parameter real v_tail = 0.1 from (0:inf);      // compliance knee of the tail
parameter real i_ref = 30e-6 from (0:inf);     // tail current of the fit at code 15

// DEVICES: EKV slope, specific current and threshold, gds at i_ref and its power law in current
parameter real n1 = 1.3 from (0:inf);
parameter real is1 = 1e-6 from (0:inf);
parameter real vt1 = 0.4;
parameter real gds1 = 1e-6 from [0:inf);
parameter real gds_exp1 = 1;
parameter real vds1 = 1.0;                      // follower VDS at the fit
parameter real n2 = 1.3 from (0:inf);
parameter real is2 = 1e-6 from (0:inf);
parameter real vt2 = 0.4;
parameter real gds2 = 1e-6 from [0:inf);
parameter real gds_exp2 = 1;
parameter real n3 = 1.3 from (0:inf);
parameter real is3 = 1e-6 from (0:inf);
parameter real vt3 = 0.4;
parameter real gds3 = 1e-6 from [0:inf);
parameter real gds_exp3 = 1;

// CAPACITANCES: same side, P to N, one side to the other's node, and to ground
parameter real c_ix = 0 from [0:inf);
parameter real c_iy = 0 from [0:inf);
parameter real c_iz = 0 from [0:inf);
parameter real c_xy = 0 from [0:inf);
parameter real c_xz = 0 from [0:inf);
parameter real c_yz = 0 from [0:inf);
parameter real c_ii = 0 from [0:inf);
parameter real c_xx = 0 from [0:inf);
parameter real c_yy = 0 from [0:inf);
parameter real c_zz = 0 from [0:inf);
parameter real c_ix_cross = 0 from [0:inf);
parameter real c_iy_cross = 0 from [0:inf);
parameter real c_iz_cross = 0 from [0:inf);
parameter real c_xy_cross = 0 from [0:inf);
parameter real c_xz_cross = 0 from [0:inf);
parameter real c_yz_cross = 0 from [0:inf);
parameter real c_i = 0 from [0:inf);
parameter real c_x = 0 from [0:inf);
parameter real c_y = 0 from [0:inf);
parameter real c_z = 0 from [0:inf);

// DISTORTION AND NOISE, INPUT-REFERRED AND DIFFERENTIAL
parameter real a3 = 0;                          // cubic coefficient, 1/V^2
parameter real noise_white = 0 from [0:inf);    // V^2/Hz at i_ref
parameter real noise_flicker = 0 from [0:inf);  // V^2 (density times frequency)

analog function real smooth_on;
    input v, middle, width;
    real v, middle, width;
    smooth_on = 0.5 * (1 + tanh((v - middle) / width));
endfunction

analog function real ekv_gm;
    input i, n, ispec, ut;
    real i, n, ispec, ut, square_root;
    begin
        square_root = sqrt(i / ispec);
        ekv_gm = i * (1 - exp(-square_root)) / (n * ut * square_root);
    end
endfunction

analog function real ekv_vgs;
    input i, n, ispec, vt, ut;
    real i, n, ispec, vt, ut;
    ekv_vgs = vt + 2 * n * ut * ln(exp(sqrt(i / ispec)) - 1);
endfunction

// The deviation from the tail current is limited to +-tail, so a wake-up slews from VDD at the
// tail current. Events would be simpler, but OpenVAF compiles them wrong.
analog function real limited_current;
    input it, gm, gds, vgs, vds;
    real it, gm, gds, vgs, vds;
    limited_current = it * (1 + tanh((gm * vgs + gds * vds) / it));
endfunction

real ut, s_park, s_bias, it;
real gm1, gm2, gm3, gd1, gd2, gd3, vgs1, vgs2, vgs3, gm1_ref;
real vd, warp;

analog begin
    ut = `P_K * $temperature / `P_Q;

    // CONTROLS AND TAIL
    s_park = smooth_on(V(PARK, VSS), vdd_logic / 2, v_smooth);
    s_bias = smooth_on(V(BIAS_ON, VSS), vdd_logic / 2, v_smooth);
    it = s_bias * (i_bit0 * smooth_on(V(CODE_Q0, VSS), vdd_logic / 2, v_smooth)
                 + i_bit1 * smooth_on(V(CODE_Q1, VSS), vdd_logic / 2, v_smooth)
                 + i_bit2 * smooth_on(V(CODE_Q2, VSS), vdd_logic / 2, v_smooth)
                 + i_bit3 * smooth_on(V(CODE_Q3, VSS), vdd_logic / 2, v_smooth)) + i_floor;

    // DEVICES AT THE TAIL CURRENT
    gm1 = ekv_gm(it, n1, is1, ut);
    gm2 = ekv_gm(it, n2, is2, ut);
    gm3 = ekv_gm(it, n3, is3, ut);
    vgs1 = ekv_vgs(it, n1, is1, vt1, ut);
    vgs2 = ekv_vgs(it, n2, is2, vt2, ut);
    vgs3 = ekv_vgs(it, n3, is3, vt3, ut);
    gd1 = gds1 * pow(it / i_ref, gds_exp1);
    gd2 = gds2 * pow(it / i_ref, gds_exp2);
    gd3 = gds3 * pow(it / i_ref, gds_exp3);
    gm1_ref = ekv_gm(i_ref, n1, is1, ut);

    // INPUT CUBIC
    vd = V(INP, INN);
    warp = 0.5 * a3 * vd * vd * vd;

    // SOURCE FOLLOWERS
    I(VDD, XP) <+ limited_current(it, gm1, gd1, V(INP) + warp - V(XP) - vgs1, V(VDD, XP) - vds1);
    I(VDD, XN) <+ limited_current(it, gm1, gd1, V(INN) - warp - V(XN) - vgs1, V(VDD, XN) - vds1);

    // ACTIVE INDUCTOR
    // At DC each VDS equals the VGS of its cross-coupled partner, so that is the reference.
    I(XP, YP) <+ limited_current(it, gm2, gd2, V(XN, YP) - vgs2, V(XP, YP) - vgs2);
    I(XN, YN) <+ limited_current(it, gm2, gd2, V(XP, YN) - vgs2, V(XN, YN) - vgs2);
    I(YP, OUTP) <+ limited_current(it, gm3, gd3, V(YN, OUTP) - vgs3, V(YP, OUTP) - vgs3);
    I(YN, OUTN) <+ limited_current(it, gm3, gd3, V(YP, OUTN) - vgs3, V(YN, OUTN) - vgs3);

    // TAIL
    I(OUTP, VSS) <+ it * tanh(V(OUTP, VSS) / v_tail);
    I(OUTN, VSS) <+ it * tanh(V(OUTN, VSS) / v_tail);

    // PARK SWITCHES
    I(VDD, XP) <+ s_park * V(VDD, XP) / r_park;
    I(VDD, XN) <+ s_park * V(VDD, XN) / r_park;
    I(VDD, YP) <+ s_park * V(VDD, YP) / r_park;
    I(VDD, YN) <+ s_park * V(VDD, YN) / r_park;
    I(VDD, OUTP) <+ s_park * V(VDD, OUTP) / r_park;
    I(VDD, OUTN) <+ s_park * V(VDD, OUTN) / r_park;

    // SAME-SIDE CAPACITANCES, C4 IN c_xz
    I(INP, XP) <+ c_ix * ddt(V(INP, XP));
    I(INN, XN) <+ c_ix * ddt(V(INN, XN));
    I(INP, YP) <+ c_iy * ddt(V(INP, YP));
    I(INN, YN) <+ c_iy * ddt(V(INN, YN));
    I(INP, OUTP) <+ c_iz * ddt(V(INP, OUTP));
    I(INN, OUTN) <+ c_iz * ddt(V(INN, OUTN));
    I(XP, YP) <+ c_xy * ddt(V(XP, YP));
    I(XN, YN) <+ c_xy * ddt(V(XN, YN));
    I(XP, OUTP) <+ c_xz * ddt(V(XP, OUTP));
    I(XN, OUTN) <+ c_xz * ddt(V(XN, OUTN));
    I(YP, OUTP) <+ c_yz * ddt(V(YP, OUTP));
    I(YN, OUTN) <+ c_yz * ddt(V(YN, OUTN));

    // DIFFERENTIAL CAPACITANCES, C1 C2 C3 IN c_xx c_yy c_zz
    I(INP, INN) <+ c_ii * ddt(V(INP, INN));
    I(XP, XN) <+ c_xx * ddt(V(XP, XN));
    I(YP, YN) <+ c_yy * ddt(V(YP, YN));
    I(OUTP, OUTN) <+ c_zz * ddt(V(OUTP, OUTN));

    // CROSS CAPACITANCES
    I(INP, XN) <+ c_ix_cross * ddt(V(INP, XN));
    I(INN, XP) <+ c_ix_cross * ddt(V(INN, XP));
    I(INP, YN) <+ c_iy_cross * ddt(V(INP, YN));
    I(INN, YP) <+ c_iy_cross * ddt(V(INN, YP));
    I(INP, OUTN) <+ c_iz_cross * ddt(V(INP, OUTN));
    I(INN, OUTP) <+ c_iz_cross * ddt(V(INN, OUTP));
    I(XP, YN) <+ c_xy_cross * ddt(V(XP, YN));
    I(XN, YP) <+ c_xy_cross * ddt(V(XN, YP));
    I(XP, OUTN) <+ c_xz_cross * ddt(V(XP, OUTN));
    I(XN, OUTP) <+ c_xz_cross * ddt(V(XN, OUTP));
    I(YP, OUTN) <+ c_yz_cross * ddt(V(YP, OUTN));
    I(YN, OUTP) <+ c_yz_cross * ddt(V(YN, OUTP));

    // CAPACITANCES TO GROUND
    I(INP, VSS) <+ c_i * ddt(V(INP, VSS));
    I(INN, VSS) <+ c_i * ddt(V(INN, VSS));
    I(XP, VSS) <+ c_x * ddt(V(XP, VSS));
    I(XN, VSS) <+ c_x * ddt(V(XN, VSS));
    I(YP, VSS) <+ c_y * ddt(V(YP, VSS));
    I(YN, VSS) <+ c_y * ddt(V(YN, VSS));
    I(OUTP, VSS) <+ c_z * ddt(V(OUTP, VSS));
    I(OUTN, VSS) <+ c_z * ddt(V(OUTN, VSS));

    // NOISE
    // A current gm1*vn into X is exactly the follower's gate-referred noise. The white part of the
    // input-referred density scales with 1/gm1 away from the fitted current.
    I(VDD, XP) <+ white_noise(0.5 * noise_white * gm1_ref * gm1, "white");
    I(VDD, XN) <+ white_noise(0.5 * noise_white * gm1_ref * gm1, "white");
    I(VDD, XP) <+ flicker_noise(0.5 * noise_flicker * gm1 * gm1, 1.0, "flicker");
    I(VDD, XN) <+ flicker_noise(0.5 * noise_flicker * gm1 * gm1, 1.0, "flicker");
end

endmodule
