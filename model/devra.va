// DEVRA behavioural model: four gain cells between the two artificial lines, with the trimmed bias path.
`include "constants.vams"
`include "disciplines.vams"

// an inductor L with its series loss R, from a to b
`define LR(a, b, l, r) V(a, b) <+ (r)*I(a, b) + ddt((l)*I(a, b));
// a capacitor from a to vss
`define CG(a, c) I(a, vss) <+ ddt((c)*V(a, vss));
// a line section as one lumped pi: C/2, L + R, C/2 of len metres
`define PI(a, b, len) `LR(a, b, tl_lp*(len), tl_rp*(len)) `CG(a, tl_cp*(len)/2) `CG(b, tl_cp*(len)/2)
// n kit cap_rfcmim plates in parallel, as the kit's subcircuit draws one:
// p -(Lskin || Rskin)- n2 -(Lmim + Rmim)- n4 -Cmim- n5 -Lfeed- m, n5 -Cox- n51 -(Csub || Rsub)- vss
`define ARRAY(p, m, n2, n4, n5, n51, bls, brs, nn, lskin, rskin, lmim, rmim, cmim, lfeed, cox, csub, rsub) \
  V(bls) <+ ddt((lskin)/(nn)*I(bls)); \
  I(brs) <+ V(brs)*(nn)/(rskin); \
  `LR(n2, n4, (lmim)/(nn), (rmim)/(nn)) \
  I(n4, n5) <+ ddt((nn)*(cmim)*cap_k*V(n4, n5)); \
  `LR(n5, m, (lfeed)/(nn), 0) \
  I(n5, n51) <+ ddt((nn)*(cox)*V(n5, n51)); \
  I(n51, vss) <+ ddt((nn)*(csub)*V(n51, vss)) + V(n51, vss)*(nn)/(rsub);
// a gain cell from base pin b to collector pin c (bi its inner base, x the
// delayed drive, s its collector's substrate node)
`define CELL(b, c, bi, x, s) \
  I(b, vss) <+ g_in*V(b, vss); \
  I(b, bi) <+ V(b, bi)/r_in; \
  `CG(bi, c_pi) \
  I(bi, c) <+ ddt(c_bc*V(bi, c)); \
  I(x, vss) <+ V(x, vss) - V(bi, vss) + ddt(tau_x*V(x, vss)); \
  I(c, vss) <+ i_cell*tanh(V(c, vss)/v_knee) + gm*V(x, vss) + g_out*(V(c, vss) - vc_op); \
  `CG(c, c_out) \
  I(c, s) <+ V(c, s)/r_s; \
  `CG(s, c_s)

module devra(rfin, rfout, vcc, vddh, vss, iref, trim_en, cmp_clk, cmp,
             code4, code3, code2, code1, code0, half);
inout rfin, rfout, vcc, vddh, vss, iref, trim_en, cmp_clk, cmp;
inout code4, code3, code2, code1, code0, half;
electrical rfin, rfout, vcc, vddh, vss, iref, trim_en, cmp_clk, cmp;
electrical code4, code3, code2, code1, code0, half;
// base line
electrical in_c, bl0, bm1, bm2, bm3, blt, btm, vb, vb_c;
electrical dec_2, dec_4, dec_5, dec_51;
electrical bn1, bn2, bn3, bn4, b1, b2, b3, b4;
// cells
electrical bi1, bi2, bi3, bi4, x1, x2, x3, x4, s1, s2, s3, s4;
// collector line
electrical c1, c2, c3, c4, cf1, cf2, cf3, cf4, cl1, cl2, cl3, cl4;
electrical ct0, ct4, rtc_m, cac_2, cac_4, cac_5, cac_51, h12, h34;
electrical sa, sb, cm, ch1, ch2, ch3;
electrical out_c;
branch (rtc_m, cac_2) cac_ls, cac_rs;
branch (vb, dec_2) dec_ls, dec_rs;
branch (vb, vss) zvb;
branch (cm, ch1) lch1;
branch (ch1, ch2) lch2;
branch (ch2, ch3) lch3;

// --- cell, fitted to the cells' Y parameters at the trimmed code (benches/model.py)
parameter real g_in = 5e-5;        // S, base to vss
parameter real r_in = 65;          // ohm, base pin to inner base
parameter real c_pi = 23e-15;      // F, inner base to vss
parameter real c_bc = 7.4e-15;     // F, inner base to collector
parameter real tau_x = 0.7e-12;    // s, the transconductance's own pole
parameter real g_out = 7e-6;       // S
parameter real c_out = 13e-15;     // F
parameter real c_s = 6.6e-15;      // F, collector's substrate C ...
parameter real r_s = 480;          // ohm, ... behind this R
parameter real gm_meas = 0.033;    // S, gm fitted at ...
parameter real i_meas = 2.5e-3;    // A, ... this current a cell ...
parameter real t_meas = 27;        // C, ... and this temperature
parameter real vc_op = 1.19;       // V, the collector DC there
parameter real v_knee = 0.05;      // V, the cells' compliance knee
// --- bias path (DAC and mirror at the trimmed code, the sense block's VREF)
parameter real idac0 = 1.5e-3;     // A, DAC current at n = 0
parameter real idac_lsb = 60e-6;   // A per LSB
parameter real m_ratio = 4;        // cells' current over the DAC's
parameter real k_vddh = 0;         // 1/V, relative slope with VDDH ...
parameter real vddh_meas = 3.3;    // V, ... about this rail
parameter real tc1 = 0;            // 1/K, relative, about t_meas
parameter real tc2 = 0;            // 1/K^2
parameter real vddh_on = 2.0;      // V, below it the DAC gives nothing (assumed)
parameter real vcc_on = 0.6;       // V, below it likewise (assumed)
parameter real k_cl = 0.05;        // A/V^2, the sense block's low clamp: an NMOS diode from vcc ...
parameter real vt_cl = 0.4;        // V, ... k_cl (vgs - vt_cl)^2, fitted at two points
parameter real v_cls = 0.03;       // V, the square law's smooth foot
parameter real v_bit = 0.02;       // V, width of a logic input's threshold
parameter real v_cmp = 1e-3;       // V, width of the comparator's threshold
parameter real r_hdr = 0.5;        // ohm, header on (trim_en low)
// vbias to vss: the node's own impedance as R + sL (the buffered replica's
// output since R31, the diode replica's node before), fitted at each
// corner by benches/model.py to the core's vbias pin at the trimmed code
// (benches/model_bias.sp: the lines' bias view with the board's parts, the
// lines' current taken off; R = |Z| at 100 kHz, L on 20 and 200 MHz)
parameter real r_vbias = 20;       // ohm, the node's resistance (a diode replica 20..39 ohm, a buffered one under 1 ohm)
parameter real l_vbias = 0;        // H, in series with it (0 where the node is resistive or a little capacitive)
// --- lines, from make synth (lines.json); R and C at the corner by cap_k, rtb, rtc
parameter real cap_k = 1;          // MIM C at the corner over cap_typ
parameter real lg2 = 166e-12;      // H, L_G/2
parameter real rlg2 = 0.52;        // ohm
parameter real l_tb = 200e-12;     // H
parameter real r_tb = 0.63;        // ohm
parameter real rtb = 50;           // ohm, at the corner
parameter real rtc = 50;           // ohm, at the corner
parameter real c_pad = 64e-15;     // F, at cap_typ
parameter real feed_l = 20e-12;    // H
parameter real feed_c = 5.6e-15;   // F
parameter real feed_r = 0.18;      // ohm
parameter real l_c = 50e-12;       // H
parameter real r_lc = 0.157;       // ohm
parameter real tl_lp = 4.4e-7;     // H/m
parameter real tl_cp = 1e-10;      // F/m
parameter real tl_rp = 1393;       // ohm/m
parameter real len_half = 314e-6;  // m, the end sections
parameter real len_full = 629e-6;  // m
parameter real len_mid = 115e-6;   // m, beside the choke node
parameter real ch_l_lump = 88e-12; // H, the line taken out beside the choke node
parameter real ch_r_lump = 0.28;   // ohm
// the choke: three sections L || R || C, tip first, a shunt C after the
// first two, DC R to the top (iref)
parameter real ch1_l = 25e-9, ch1_r = 2e3, ch1_c = 0.45e-15, ch1_cs = 8e-15;
parameter real ch2_l = 1e-6, ch2_r = 4e3, ch2_c = 25e-15, ch2_cs = 30e-15;
parameter real ch3_l = 10e-6, ch3_r = 20e3, ch3_c = 0.4e-12;
parameter real ch_rdc = 0.5;       // ohm
parameter real ch_c = 40e-15;      // F, the tip's pad and end at cm
// the off-die coupling capacitors, each with its ESL, ESR and mounting C
parameter real off_cin = 2.2e-9;   // F
parameter real off_cout = 4.7e-9;  // F
parameter real off_esl = 100e-12;  // H
parameter real off_esr = 0.1;      // ohm
parameter real c_mount = 20e-15;   // F, at each end
// vbias's board capacitor behind its ESL and bond wire and its series R
parameter real c_vb = 1e-9;        // F
parameter real l_vb = 1e-9;        // H
parameter real r_vb = 2;           // ohm
parameter real r_ret = 1;          // ohm, RTC's DC return from rtc_m to the top (iref)
parameter real cac_n = 4;
parameter real cac_lskin = 6.1e-12, cac_rskin = 0.65, cac_lmim = 29e-12, cac_rmim = 0.6;
parameter real cac_cmim = 7.6e-12, cac_lfeed = 9.8e-12, cac_cox = 45e-15, cac_csub = 90e-15, cac_rsub = 473;
parameter real dec_n = 9;
parameter real dec_lskin = 6.4e-12, dec_rskin = 0.68, dec_lmim = 31e-12, dec_rmim = 0.62;
parameter real dec_cmim = 8.4e-12, dec_lfeed = 10e-12, dec_cox = 50e-15, dec_csub = 92e-15, dec_rsub = 467;

real vdd, b, n, idac, i_cells, i_cell, dt, ten, vt, r_x, gm, x_cl, ov_cl;

analog begin
  // --- bias path: the code, the DAC, the mirror into the cells
  vdd = V(vcc, vss);
  n = 0;
  b = 0.5*(1 + tanh((V(code4, vss) - vdd/2)/v_bit)); n = n + 16*b;
  b = 0.5*(1 + tanh((V(code3, vss) - vdd/2)/v_bit)); n = n + 8*b;
  b = 0.5*(1 + tanh((V(code2, vss) - vdd/2)/v_bit)); n = n + 4*b;
  b = 0.5*(1 + tanh((V(code1, vss) - vdd/2)/v_bit)); n = n + 2*b;
  b = 0.5*(1 + tanh((V(code0, vss) - vdd/2)/v_bit)); n = n + b;
  b = 0.5*(1 + tanh((V(half, vss) - vdd/2)/v_bit));  n = n + 0.5*b;
  dt = $temperature - (t_meas + `P_CELSIUS0);
  idac = (idac0 + idac_lsb*n)*(1 + k_vddh*(V(vddh, vss) - vddh_meas))*(1 + tc1*dt + tc2*dt*dt)
         *0.5*(1 + tanh((V(vddh, vss) - vddh_on)/0.05))*0.5*(1 + tanh((vdd - vcc_on)/0.05));
  i_cells = m_ratio*idac;
  i_cell = i_cells/4;
  I(vddh, vss) <+ idac;
  // gm of a degenerated cell: 1/gm = r_x + V_T/I, r_x fitted at (gm_meas, i_meas, t_meas)
  vt = `P_K*$temperature/`P_Q;
  r_x = 1/gm_meas - `P_K*(t_meas + `P_CELSIUS0)/`P_Q/i_meas;
  gm = 1/(r_x + vt/max(i_cell, 1e-9));

  // --- trim: the header opens (trim_en high) before each compare; SENSE (iref)
  // then moves in the direction of IREF - I_cells, which the comparator reads against VCC
  ten = 0.5*(1 + tanh((V(trim_en, vss) - vdd/2)/v_bit));
  I(vcc, iref) <+ V(vcc, iref)*(1 - ten)/r_hdr;
  V(cmp, vss) <+ vdd*0.5*(1 + tanh((V(iref, vss) - vdd)/v_cmp));
  // the low clamp holds SENSE near vcc - vt_cl when a tried code is too high
  x_cl = (V(vcc, iref) - vt_cl)/v_cls;
  ov_cl = (x_cl > 30) ? v_cls*x_cl : v_cls*ln(1 + exp(x_cl));
  I(vcc, iref) <+ k_cl*ov_cl*ov_cl;
  // logic inputs: no floating node when left open
  I(trim_en, vss) <+ 1e-9*V(trim_en, vss);
  I(cmp_clk, vss) <+ 1e-9*V(cmp_clk, vss);
  I(code4, vss) <+ 1e-9*V(code4, vss);
  I(code3, vss) <+ 1e-9*V(code3, vss);
  I(code2, vss) <+ 1e-9*V(code2, vss);
  I(code1, vss) <+ 1e-9*V(code1, vss);
  I(code0, vss) <+ 1e-9*V(code0, vss);
  I(half, vss) <+ 1e-9*V(half, vss);

  // --- base line: Cin (off the die) on its pads, L_G/2 into each base node, L_TB, RTB, then vbias: its own R + sL, Cdec, C_VB
  `CG(rfin, c_mount)
  `LR(rfin, in_c, off_esl, off_esr)
  I(in_c, bl0) <+ ddt(off_cin*V(in_c, bl0));
  `CG(bl0, c_mount)
  `LR(bl0, bn1, lg2, rlg2)
  `LR(bn1, bm1, lg2, rlg2)
  `LR(bm1, bn2, lg2, rlg2)
  `LR(bn2, bm2, lg2, rlg2)
  `LR(bm2, bn3, lg2, rlg2)
  `LR(bn3, bm3, lg2, rlg2)
  `LR(bm3, bn4, lg2, rlg2)
  `LR(bn4, blt, lg2, rlg2)
  `LR(blt, btm, l_tb, r_tb)
  I(btm, vb) <+ V(btm, vb)/rtb;
  // the vbias node: V = (r_vbias + s l_vbias) I from vb to vss (its DC, like
  // every base's, is not modelled: 0 V)
  V(zvb) <+ r_vbias*I(zvb) + ddt(l_vbias*I(zvb));
  `ARRAY(vb, vss, dec_2, dec_4, dec_5, dec_51, dec_ls, dec_rs, dec_n, dec_lskin, dec_rskin, dec_lmim, dec_rmim, dec_cmim, dec_lfeed, dec_cox, dec_csub, dec_rsub)
  `LR(vb, vb_c, l_vb, r_vb)
  `CG(vb_c, c_vb)
  // base pads and feeds to the core's pins
  `CG(bn1, c_pad*cap_k) `CG(bn2, c_pad*cap_k) `CG(bn3, c_pad*cap_k) `CG(bn4, c_pad*cap_k)
  `CG(bn1, feed_c/2) `LR(bn1, b1, feed_l, feed_r) `CG(b1, feed_c/2)
  `CG(bn2, feed_c/2) `LR(bn2, b2, feed_l, feed_r) `CG(b2, feed_c/2)
  `CG(bn3, feed_c/2) `LR(bn3, b3, feed_l, feed_r) `CG(b3, feed_c/2)
  `CG(bn4, feed_c/2) `LR(bn4, b4, feed_l, feed_r) `CG(b4, feed_c/2)

  // --- the four gain cells
  `CELL(b1, c1, bi1, x1, s1)
  `CELL(b2, c2, bi2, x2, s2)
  `CELL(b3, c3, bi3, x3, s3)
  `CELL(b4, c4, bi4, x4, s4)

  // --- collector line: feeds and L_C to the taps, RTC and Cac at the input end
  `CG(c1, feed_c/2) `LR(c1, cf1, feed_l, feed_r) `CG(cf1, feed_c/2) `LR(cf1, cl1, l_c, r_lc)
  `CG(c2, feed_c/2) `LR(c2, cf2, feed_l, feed_r) `CG(cf2, feed_c/2) `LR(cf2, cl2, l_c, r_lc)
  `CG(c3, feed_c/2) `LR(c3, cf3, feed_l, feed_r) `CG(cf3, feed_c/2) `LR(cf3, cl3, l_c, r_lc)
  `CG(c4, feed_c/2) `LR(c4, cf4, feed_l, feed_r) `CG(cf4, feed_c/2) `LR(cf4, cl4, l_c, r_lc)
  I(ct0, rtc_m) <+ V(ct0, rtc_m)/rtc;
  I(rtc_m, iref) <+ V(rtc_m, iref)/r_ret;
  `ARRAY(rtc_m, vss, cac_2, cac_4, cac_5, cac_51, cac_ls, cac_rs, cac_n, cac_lskin, cac_rskin, cac_lmim, cac_rmim, cac_cmim, cac_lfeed, cac_cox, cac_csub, cac_rsub)
  // sections: half, full (two pi), short + lumped L to cm and back, full, half
  `PI(ct0, cl1, len_half)
  `PI(cl1, h12, len_full/2) `PI(h12, cl2, len_full/2)
  `PI(cl2, sa, len_mid) `LR(sa, cm, ch_l_lump, ch_r_lump)
  `LR(cm, sb, ch_l_lump, ch_r_lump) `PI(sb, cl3, len_mid)
  `PI(cl3, h34, len_full/2) `PI(h34, cl4, len_full/2)
  `PI(cl4, ct4, len_half)
  // choke: the tip's C at cm, the ladder, DC R to the top (iref)
  `CG(cm, ch_c)
  V(lch1) <+ ddt(ch1_l*I(lch1));
  I(cm, ch1) <+ V(cm, ch1)/ch1_r + ddt(ch1_c*V(cm, ch1));
  `CG(ch1, ch1_cs)
  V(lch2) <+ ddt(ch2_l*I(lch2));
  I(ch1, ch2) <+ V(ch1, ch2)/ch2_r + ddt(ch2_c*V(ch1, ch2));
  `CG(ch2, ch2_cs)
  V(lch3) <+ ddt(ch3_l*I(lch3));
  I(ch2, ch3) <+ V(ch2, ch3)/ch3_r + ddt(ch3_c*V(ch2, ch3));
  I(ch3, iref) <+ V(ch3, iref)/ch_rdc;
  // Cout (off the die) on its pads, to rfout
  `CG(ct4, c_mount)
  `LR(ct4, out_c, off_esl, off_esr)
  I(out_c, rfout) <+ ddt(off_cout*V(out_c, rfout));
  `CG(rfout, c_mount)
end
endmodule
