// Gielo real-number loop: the analog half of the PLL as state equations, around the logic's RTL.
// Gielo architecture, Blocks and ports, and Loop.  Time in seconds (real) inside; `timescale 1ps/1fs outside.
//
//   reference  refclk, rising edges every Tref; for the model check a step at tstep, to fref2 or, by tlead,
//              of phase (every edge from then on tlead earlier)
//   PFD        tri-state: ref sets UP, fb sets DN, both high resets both t_rst later; perr when one side
//              stays high alone past perr_thr (held until 1.5 Tref after the next ref rising edge: the
//              transistor PFD reads 1 at the next two ref rising edges, Gielo pfd bench)
//   pump       i = Icp (UP - DN) while cp_en and not hold, each side fading linearly to zero within cp_vsat
//              of its rail (vss for DN, vdd for UP: the pump's output headroom); hold pulls vctrl to vmid
//              through r_hold.  With a measured charge table Qt (the transistor PFD and pump's charge per
//              reference cycle against the offset x = t_fb - t_ref), Icp is the pump's DC current and each
//              completed UP/DN pair adds Qt(x) - Icp x into vctrl, so a cycle delivers exactly Qt(x); past the
//              table's ends Qt grows with the DC current (design review CR-1)
//   filter     Q = C1 v1 + C2 v2 (dQ/dt = i);  d = v2 - v1:  dd/dt = i / C2 - d / tp,  tp = R C1 C2 / (C1 + C2)
//              solved exactly over each stretch of constant current; vctrl = v2 = (Q + C1 d) / (C1 + C2)
//   VCO        f = F[band][tail](vctrl - (vbv - its final value)) + kvdd (vdd_vco - its final value), table
//              from the VCO bench (linear between its 50 mV points, flat outside 0.30 to 1.40 V, dead where the table is);
//              phase in VCO cycles, trapezoid between stretch ends, fb rises each 32 cycles (exact times by
//              interpolation for the PFD; the fb wire to the logic follows at the next step, <= dt later)
//   references bias_en: vbv starts vbv_final low and relaxes with vbv_tau_fast while bias_fast, else
//              vbv_tau_slow; vco_en knocks it vbv_knock low; ldo_en: vdd_vco relaxes with ldo_tau
//   pkdet      amp_ok = (tail >= the band's calibrated code), after the target holds pk_settle; a pk_pulse
//              high pulse after vco_en (the cell's start-up)
`timescale 1ps/1fs
module rnm_loop #(parameter int NV = 23, parameter int NB = 16, parameter int NQ = 128) (
    output logic       refclk,
    output logic       fb,
    output logic       perr,
    output logic       amp_ok,
    input  logic       bias_en, bias_fast, ldo_en, vco_en, cp_en, hold,
    input  logic [3:0] band,
    input  logic [1:0] tail
);
  // ---- parameters, read from the table file (+table=...) and plusargs
  real fref, fref2, tstep, tlead, icp, r, c1, c2, vmid, t_rst, perr_thr, r_hold;
  real vbv_final, vbv_tau_fast, vbv_tau_slow, vbv_knock, ldo_tau, vdd_vco, kvdd;
  real pk_settle, pk_pulse, vco_start, dt, v0, cp_vsat, vdd, t0, ph0;
  int  settled;
  real vt [NV];
  int  nq;                              // points of the pump-charge table (0: none)
  real qx [NQ];
  real qc [NQ];
  real ft [NB][4][NV];
  int  tpb [NB];

  // ---- state
  real t, q, d, ph, tp;                 // time, filter charge and difference, VCO phase (cycles, mod 32)
  real t_ref_next, t_rst_at, t_perr_clr;
  real t_up, t_dn;                      // start of the UP / DN pulse in flight
  logic up, dn, one_side_flagged;
  real e_vbv, e_ldo;                    // vbv and vdd_vco below their final values (V, negative = low)
  real t_vco_on, t_target, t_pk_on;
  logic vco_was, target_was, amp_state;
  real phase_err;                       // last fb - ref edge offset at the PFD (s)
  int  n_pairs;
  real vctrl_o, f_o;

  function automatic real interp(input int b, input int tl, input real v);
    int i;
    real x, fa, fb_;
    if (v <= vt[0]) return ft[b][tl][0];
    if (v >= vt[NV - 1]) return ft[b][tl][NV - 1];
    i = int'($floor((v - vt[0]) / (vt[1] - vt[0])));
    if (i > NV - 2) i = NV - 2;
    x = (v - vt[i]) / (vt[i + 1] - vt[i]);
    fa = ft[b][tl][i]; fb_ = ft[b][tl][i + 1];
    if (fa <= 0.0 || fb_ <= 0.0) return 0.0;     // a dead point of the table: no oscillation
    return fa + x * (fb_ - fa);
  endfunction

  function automatic real vc(input real qq, input real dd);
    return (qq + c1 * dd) / (c1 + c2);
  endfunction

  function automatic real fvco(input real vv);
    real f;
    if (!vco_en || t - t_vco_on < vco_start) return 0.0;
    f = interp(int'(band), int'(tail), vv - e_vbv);
    if (f <= 0.0) return 0.0;
    return f + kvdd * e_ldo;
  endfunction

  function automatic real period(input real te);
    return (te >= tstep) ? 1.0 / fref2 : 1.0 / fref;
  endfunction

  function automatic real next_ref(input real te);
    real tn;
    tn = te + period(te);
    return (te < tstep && tn >= tstep) ? tn - tlead : tn;
  endfunction

  function automatic real clamp01(input real x);
    return (x < 0.0) ? 0.0 : ((x > 1.0) ? 1.0 : x);
  endfunction

  // the pump's current over a stretch that starts at state (q, d)
  function automatic real ipump(input real qq, input real dd);
    real v, iu, id;
    if (hold) return (bias_en ? (vmid - vc(qq, dd)) : -vc(qq, dd)) / r_hold;
    if (!cp_en) return 0.0;
    v = vc(qq, dd);
    iu = up ? icp * clamp01((vdd - v) / cp_vsat) : 0.0;
    id = dn ? icp * clamp01(v / cp_vsat) : 0.0;
    return iu - id;
  endfunction

  task automatic integrate(input real h, input real i, inout real qq, inout real dd);
    real dinf;
    dinf = i * tp / c2;
    qq = qq + i * h;
    dd = dinf + (dd - dinf) * $exp(-h / tp);
  endtask

  task automatic read_params;
    string path;
    int fd, rc;
    if (!$value$plusargs("table=%s", path)) begin $display("ERROR no +table="); $finish; end
    fd = $fopen(path, "r");
    if (fd == 0) begin $display("ERROR cannot open %s", path); $finish; end
    rc = 0;
    rc += $fscanf(fd, "%f %f %f %f %f", icp, r, c1, c2, vmid);
    rc += $fscanf(fd, "%f %f %f", t_rst, perr_thr, r_hold);
    rc += $fscanf(fd, "%f %f %f %f", vbv_final, vbv_tau_fast, vbv_tau_slow, vbv_knock);
    rc += $fscanf(fd, "%f %f %f", ldo_tau, vdd_vco, kvdd);
    rc += $fscanf(fd, "%f %f %f %f", pk_settle, pk_pulse, vco_start, dt);
    rc += $fscanf(fd, "%f %f", cp_vsat, vdd);
    for (int i = 0; i < NV; i++) rc += $fscanf(fd, "%f", vt[i]);
    for (int b = 0; b < NB; b++) rc += $fscanf(fd, "%d", tpb[b]);
    for (int b = 0; b < NB; b++)
      for (int k = 0; k < 4; k++)
        for (int i = 0; i < NV; i++) rc += $fscanf(fd, "%f", ft[b][k][i]);
    rc += $fscanf(fd, "%d", nq);
    if (nq < 0 || nq > NQ) begin $display("ERROR %s: pump-charge table of %0d points", path, nq); $finish; end
    for (int i = 0; i < nq; i++) rc += $fscanf(fd, "%f %f", qx[i], qc[i]);
    $fclose(fd);
    if (rc != 22 + NV + NB + NB * 4 * NV + 2 * nq) begin
      $display("ERROR %s: read %0d numbers, want %0d", path, rc, 22 + NV + NB + NB * 4 * NV + 2 * nq); $finish;
    end
    if (!$value$plusargs("fref=%f", fref)) begin $display("ERROR no +fref="); $finish; end
    if (!$value$plusargs("fref2=%f", fref2)) fref2 = fref;
    if (!$value$plusargs("tstep=%f", tstep)) tstep = 1.0;
    if (!$value$plusargs("tlead=%f", tlead)) tlead = 0.0;
    if (!$value$plusargs("v0=%f", v0)) v0 = 0.0;           // the filter's start voltage
    if (!$value$plusargs("t0=%f", t0)) t0 = 1.0e-9;        // the first reference edge
    if (!$value$plusargs("ph0=%f", ph0)) ph0 = 0.0;        // the VCO's start phase, cycles of 32
    if (!$value$plusargs("settled=%d", settled)) settled = 0;   // references settled, VCO running
  endtask

  // ---- reference clock: the same edge arithmetic as the PFD's t_ref_next
  real t_clk_next;
  initial begin
    refclk = 1'b0;
    #1;
    t_clk_next = t0;
    forever begin
      #((t_clk_next - $realtime * 1.0e-12) * 1.0e12);
      refclk = 1'b1;
      #(0.5 * period(t_clk_next) * 1.0e12);
      refclk = 1'b0;
      t_clk_next = next_ref(t_clk_next);
    end
  end

  // ---- the analog step
  // the measured charge per cycle beyond Icp x at offset x = t_fb - t_ref (x > 0: UP, charge into vctrl):
  // linear between the table's points, constant past its ends
  function automatic real qextra(input real x);
    int i;
    if (nq == 0) return 0.0;
    if (x <= qx[0]) return qc[0] - icp * qx[0];
    if (x >= qx[nq - 1]) return qc[nq - 1] - icp * qx[nq - 1];
    i = 0;
    while (i < nq - 2 && x > qx[i + 1]) i++;
    return qc[i] + (x - qx[i]) * (qc[i + 1] - qc[i]) / (qx[i + 1] - qx[i]) - icp * x;
  endfunction

  task automatic pfd_reset_if_both(input real te);
    real qe;
    if (up && dn && t_rst_at < 0.0) begin
      t_rst_at = te + t_rst;
      phase_err = t_dn - t_up;
      n_pairs++;
      // the pump's charge beyond Icp x: into vctrl (C2) at once
      qe = (cp_en && !hold) ? qextra(phase_err) : 0.0;
      q = q + qe; d = d + qe / c2;
      if ((phase_err > perr_thr || -phase_err > perr_thr) && !one_side_flagged) flag_perr(te);
    end
  endtask

  task automatic flag_perr(input real te);
    real tr;
    perr = 1'b1;
    // first ref rising edge after te, then 1.5 Tref on
    tr = (t_ref_next > te) ? t_ref_next : t_ref_next + period(t_ref_next);
    t_perr_clr = tr + 1.5 * period(tr);
    one_side_flagged = 1'b1;
  endtask

  task automatic advance(input real t_now);
    real te, h, i, q1, d1, f0, f1, adv, x, thr, qs, ds;
    int guard;
    guard = 0;
    while (t < t_now) begin
      guard++;
      if (guard > 100000) begin $display("ERROR the analog step did not advance at t=%g", t); $finish; end
      te = t_now;
      if (t_ref_next < te) te = t_ref_next;
      if (t_rst_at >= 0.0 && t_rst_at < te) te = t_rst_at;
      if (t_perr_clr >= 0.0 && t_perr_clr < te) te = t_perr_clr;
      if (up && !dn && !one_side_flagged && t_up + perr_thr > t && t_up + perr_thr < te) te = t_up + perr_thr;
      if (dn && !up && !one_side_flagged && t_dn + perr_thr > t && t_dn + perr_thr < te) te = t_dn + perr_thr;
      h = te - t;
      i = ipump(q, d);
      f0 = fvco(vc(q, d));
      qs = q; ds = d;
      q1 = q; d1 = d;
      integrate(h, i, q1, d1);
      f1 = fvco(vc(q1, d1));
      adv = 0.5 * (f0 + f1) * h;
      thr = 32.0;
      if (ph + adv >= thr && adv > 0.0) begin
        // fb rises inside this stretch: go to the crossing and handle it
        x = (thr - ph) / adv;
        h = x * h;
        te = t + h;
        q1 = qs; d1 = ds;
        integrate(h, i, q1, d1);
        q = q1; d = d1; t = te; ph = 0.0;
        if (!dn) begin
          if (t_rst_at < 0.0) begin dn = 1'b1; t_dn = t; if (!up) one_side_flagged = 1'b0; end
          pfd_reset_if_both(t);
        end
        continue;
      end
      q = q1; d = d1; ph = ph + adv; t = te;
      if (t == t_ref_next) begin
        if (!up && t_rst_at < 0.0) begin up = 1'b1; t_up = t; if (!dn) one_side_flagged = 1'b0; end
        pfd_reset_if_both(t);
        t_ref_next = next_ref(t_ref_next);
      end
      if (t == t_rst_at) begin up = 1'b0; dn = 1'b0; t_rst_at = -1.0; end
      if (t == t_perr_clr) begin perr = 1'b0; t_perr_clr = -1.0; end
      if (((up && !dn && t - t_up >= perr_thr) || (dn && !up && t - t_dn >= perr_thr)) && !one_side_flagged)
        flag_perr(t);
    end
  endtask

  // references, VCO enable and the detector, once a step
  task automatic slow_state(input real h);
    logic target;
    if (!bias_en) e_vbv = -vbv_final;
    else e_vbv = e_vbv * $exp(-h / (bias_fast ? vbv_tau_fast : vbv_tau_slow));
    if (!ldo_en) e_ldo = -vdd_vco;
    else e_ldo = e_ldo * $exp(-h / ldo_tau);
    if (vco_en && !vco_was) begin t_vco_on = t; e_vbv = e_vbv - vbv_knock; t_pk_on = t; end
    vco_was = vco_en;
    target = vco_en && (t - t_vco_on >= vco_start) && (int'(tail) >= tpb[band]);
    if (target != target_was) t_target = t;
    target_was = target;
    if (t - t_target >= pk_settle) amp_state = target;
    amp_ok = amp_state || (vco_en && t - t_pk_on < pk_pulse);
  endtask

  initial begin
    read_params();
    tp = r * c1 * c2 / (c1 + c2);
    t = 0.0; q = (c1 + c2) * v0; d = 0.0; ph = ph0;
    up = 1'b0; dn = 1'b0; one_side_flagged = 1'b0;
    t_ref_next = t0; t_rst_at = -1.0; t_perr_clr = -1.0;
    e_vbv = -vbv_final; e_ldo = -vdd_vco;
    t_vco_on = 0.0; t_target = 0.0; t_pk_on = -1.0; vco_was = 1'b0; target_was = 1'b0; amp_state = 1'b0;
    phase_err = 0.0; n_pairs = 0;
    if (settled != 0) begin e_vbv = 0.0; e_ldo = 0.0; t_vco_on = -1.0; vco_was = 1'b1; end
    perr = 1'b0; amp_ok = 1'b0; fb = 1'b0;
    #1;
    forever begin
      #(dt * 1.0e12);
      advance($realtime * 1.0e-12);
      slow_state(dt);
      fb = (ph < 16.0) && (ph > 0.0 || vco_en);
      vctrl_o = vc(q, d);
      f_o = fvco(vctrl_o);
    end
  end
endmodule
