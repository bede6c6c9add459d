`include "constants.vams"
`include "disciplines.vams"

module slateladder_va(INP, INN, OUTP, OUTN, PARK, BIAS_ON, RANGE_Q, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS);
inout INP, INN, OUTP, OUTN, PARK, BIAS_ON, RANGE_Q, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS;
electrical INP, INN, OUTP, OUTN, PARK, BIAS_ON, RANGE_Q, CODE_Q3, CODE_Q2, CODE_Q1, CODE_Q0, VDD, VSS;
electrical XP, XN, YP, YN;

// CONTROLS
parameter real vdd_logic = 1.8 from (0:inf);
parameter real v_smooth = 0.05 from (0:inf);   // width of the logic threshold
parameter real r_park = 1e3 from (0:inf);      // park switch on-resistance
parameter real tnom = 27;                       // temperature of the fit, C

// TAIL, PER SIDE, 5 MHZ RANGE AND LOW RANGE
parameter real i_bit0 = 2e-6 from [0:inf);
parameter real i_bit1 = 4e-6 from [0:inf);
parameter real i_bit2 = 8e-6 from [0:inf);
parameter real i_bit3 = 16e-6 from [0:inf);
parameter real i_ref = 30e-6 from (0:inf);     // tail current of the fit at code 15
parameter real i_bit0_low = 2e-8 from [0:inf);
parameter real i_bit1_low = 4e-8 from [0:inf);
parameter real i_bit2_low = 8e-8 from [0:inf);
parameter real i_bit3_low = 16e-8 from [0:inf);
parameter real i_ref_low = 30e-8 from (0:inf);
parameter real tail_tc = 0;                     // relative change per kelvin
parameter real tail_tc_low = 0;
parameter real i_floor = 1e-9 from (0:inf);    // keeps the current limits finite asleep
parameter real v_tail = 0.1 from (0:inf);      // compliance knee of the tail

// DEVICES
// EKV slope, specific current and threshold, gds at i_ref and its power law in current. The low
// range keeps the specific current and has its own slope, threshold and gds at i_ref_low. The
// specific current scales as T^is_texp, the slopes as T^n_texp and T^n_low_texp, and both thresholds
// move by vt_tc per kelvin from tnom.
parameter real n1 = 1.3 from (0:inf);
parameter real is1 = 1e-6 from (0:inf);
parameter real vt1 = 0.4;
parameter real gds1 = 1e-6 from [0:inf);
parameter real gds_exp1 = 1;
parameter real n1_low = 1.3 from (0:inf);
parameter real vt1_low = 0.4;
parameter real gds1_low = 1e-8 from [0:inf);
parameter real gds_exp1_low = 1;
parameter real is_texp1 = 0;
parameter real vt_tc1 = 0;
parameter real n_texp1 = 0;
parameter real n_low_texp1 = 0;
parameter real vds1 = 1.0;                      // follower VDS at the fit
parameter real n2 = 1.3 from (0:inf);
parameter real is2 = 1e-6 from (0:inf);
parameter real vt2 = 0.4;
parameter real gds2 = 1e-6 from [0:inf);
parameter real gds_exp2 = 1;
parameter real n2_low = 1.3 from (0:inf);
parameter real vt2_low = 0.4;
parameter real gds2_low = 1e-8 from [0:inf);
parameter real gds_exp2_low = 1;
parameter real is_texp2 = 0;
parameter real vt_tc2 = 0;
parameter real n_texp2 = 0;
parameter real n_low_texp2 = 0;
parameter real n3 = 1.3 from (0:inf);
parameter real is3 = 1e-6 from (0:inf);
parameter real vt3 = 0.4;
parameter real gds3 = 1e-6 from [0:inf);
parameter real gds_exp3 = 1;
parameter real n3_low = 1.3 from (0:inf);
parameter real vt3_low = 0.4;
parameter real gds3_low = 1e-8 from [0:inf);
parameter real gds_exp3_low = 1;
parameter real is_texp3 = 0;
parameter real vt_tc3 = 0;
parameter real n_texp3 = 0;
parameter real n_low_texp3 = 0;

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

// DISTORTION AND NOISE
parameter real a3 = 0;                          // input cubic coefficient, 1/V^2
parameter real noise_white = 0 from [0:inf);    // followers of both sides, input-referred V^2/Hz at i_ref
parameter real noise_flicker = 0 from [0:inf);  // followers of both sides, input-referred V^2
parameter real tail_white = 0 from [0:inf);     // tail, A^2/Hz of OUTP minus OUTN at i_ref
parameter real tail_flicker = 0 from [0:inf);   // tail, A^2 of OUTP minus OUTN at i_ref
parameter real tail_white_low = 0 from [0:inf); // the same at i_ref_low
parameter real tail_flicker_low = 0 from [0:inf);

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

analog function real blend;
    input high, low, s;
    real high, low, s;
    blend = high + s * (low - high);
endfunction

real ut, ut_nom, t_ratio, dt, s_park, s_bias, s_range, it, it_ref;
real is1_t, is2_t, is3_t, n1_t, n2_t, n3_t;
real gm1, gm2, gm3, gd1, gd2, gd3, vgs1, vgs2, vgs3, gm1_nom, gm2_nom, gm3_nom;
real vd, warp, tail_density, tail_corner;

analog begin
    ut = `P_K * $temperature / `P_Q;
    ut_nom = `P_K * (tnom + `P_CELSIUS0) / `P_Q;
    t_ratio = $temperature / (tnom + `P_CELSIUS0);
    dt = $temperature - (tnom + `P_CELSIUS0);

    // CONTROLS AND TAIL
    s_park = smooth_on(V(PARK, VSS), vdd_logic / 2, v_smooth);
    s_bias = smooth_on(V(BIAS_ON, VSS), vdd_logic / 2, v_smooth);
    s_range = smooth_on(V(RANGE_Q, VSS), vdd_logic / 2, v_smooth);
    it = s_bias * (blend(i_bit0, i_bit0_low, s_range) * smooth_on(V(CODE_Q0, VSS), vdd_logic / 2, v_smooth)
                 + blend(i_bit1, i_bit1_low, s_range) * smooth_on(V(CODE_Q1, VSS), vdd_logic / 2, v_smooth)
                 + blend(i_bit2, i_bit2_low, s_range) * smooth_on(V(CODE_Q2, VSS), vdd_logic / 2, v_smooth)
                 + blend(i_bit3, i_bit3_low, s_range) * smooth_on(V(CODE_Q3, VSS), vdd_logic / 2, v_smooth))
         * (1 + blend(tail_tc, tail_tc_low, s_range) * dt) + i_floor;
    it_ref = blend(i_ref, i_ref_low, s_range) * (1 + blend(tail_tc, tail_tc_low, s_range) * dt);

    // DEVICES AT THE TAIL CURRENT
    is1_t = is1 * pow(t_ratio, is_texp1);
    is2_t = is2 * pow(t_ratio, is_texp2);
    is3_t = is3 * pow(t_ratio, is_texp3);
    n1_t = blend(n1 * pow(t_ratio, n_texp1), n1_low * pow(t_ratio, n_low_texp1), s_range);
    n2_t = blend(n2 * pow(t_ratio, n_texp2), n2_low * pow(t_ratio, n_low_texp2), s_range);
    n3_t = blend(n3 * pow(t_ratio, n_texp3), n3_low * pow(t_ratio, n_low_texp3), s_range);
    gm1 = ekv_gm(it, n1_t, is1_t, ut);
    gm2 = ekv_gm(it, n2_t, is2_t, ut);
    gm3 = ekv_gm(it, n3_t, is3_t, ut);
    vgs1 = ekv_vgs(it, n1_t, is1_t, blend(vt1, vt1_low, s_range) + vt_tc1 * dt, ut);
    vgs2 = ekv_vgs(it, n2_t, is2_t, blend(vt2, vt2_low, s_range) + vt_tc2 * dt, ut);
    vgs3 = ekv_vgs(it, n3_t, is3_t, blend(vt3, vt3_low, s_range) + vt_tc3 * dt, ut);
    gd1 = blend(gds1 * pow(it / i_ref, gds_exp1), gds1_low * pow(it / i_ref_low, gds_exp1_low), s_range);
    gd2 = blend(gds2 * pow(it / i_ref, gds_exp2), gds2_low * pow(it / i_ref_low, gds_exp2_low), s_range);
    gd3 = blend(gds3 * pow(it / i_ref, gds_exp3), gds3_low * pow(it / i_ref_low, gds_exp3_low), s_range);
    gm1_nom = ekv_gm(i_ref, n1, is1, ut_nom);
    gm2_nom = ekv_gm(i_ref, n2, is2, ut_nom);
    gm3_nom = ekv_gm(i_ref, n3, is3, ut_nom);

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
    // Each device carries the followers' gate-referred noise as a drain current gm*vn. For M1 that is
    // exactly its input-referred noise. The white part scales with T/gm away from the fitted current
    // and temperature, and the flicker part stays referred to the gate.
    I(VDD, XP) <+ white_noise(0.5 * noise_white * gm1_nom * gm1 * t_ratio, "white1");
    I(VDD, XN) <+ white_noise(0.5 * noise_white * gm1_nom * gm1 * t_ratio, "white1");
    I(XP, YP) <+ white_noise(0.5 * noise_white * gm2_nom * gm2 * t_ratio, "white2");
    I(XN, YN) <+ white_noise(0.5 * noise_white * gm2_nom * gm2 * t_ratio, "white2");
    I(YP, OUTP) <+ white_noise(0.5 * noise_white * gm3_nom * gm3 * t_ratio, "white3");
    I(YN, OUTN) <+ white_noise(0.5 * noise_white * gm3_nom * gm3 * t_ratio, "white3");
    I(VDD, XP) <+ flicker_noise(0.5 * noise_flicker * gm1 * gm1, 1.0, "flicker1");
    I(VDD, XN) <+ flicker_noise(0.5 * noise_flicker * gm1 * gm1, 1.0, "flicker1");
    I(XP, YP) <+ flicker_noise(0.5 * noise_flicker * gm2 * gm2, 1.0, "flicker2");
    I(XN, YN) <+ flicker_noise(0.5 * noise_flicker * gm2 * gm2, 1.0, "flicker2");
    I(YP, OUTP) <+ flicker_noise(0.5 * noise_flicker * gm3 * gm3, 1.0, "flicker3");
    I(YN, OUTN) <+ flicker_noise(0.5 * noise_flicker * gm3 * gm3, 1.0, "flicker3");

    // The mirror units of the two sides are apart, so each side gets half of the differential
    // density, in proportion to its number of units (the code's share of i_ref).
    tail_density = 0.5 * (it - i_floor) / it_ref * blend(tail_white, tail_white_low, s_range) * t_ratio;
    tail_corner = 0.5 * (it - i_floor) / it_ref * blend(tail_flicker, tail_flicker_low, s_range);
    I(OUTP, VSS) <+ white_noise(tail_density, "tail_white");
    I(OUTN, VSS) <+ white_noise(tail_density, "tail_white");
    I(OUTP, VSS) <+ flicker_noise(tail_corner, 1.0, "tail_flicker");
    I(OUTN, VSS) <+ flicker_noise(tail_corner, 1.0, "tail_flicker");
end

endmodule
