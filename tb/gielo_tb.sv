// Self-checking bench of the Gielo logic (rtl/gielo_logic.sv), for Verilator with --timing.
//
// Around the logic, behavioural models stand in for the analog loop:
//   reference   refclk at fref (150.00 to 156.25 MHz), which a scenario may step or stop;
//   oscillator  f = fband[band] + TAIL_PULL * tail + KV * (vz - VMID) + f_off (+ f_run while hold is low),
//               zero while vco_en is low; its amplitude rises with the tail code (amp_base * 1.25^code), and
//               the detector trips at 0.82 V;
//   detector    amp_ok reads the amplitude 140 ns after vco_en or a tail change, and pulses high from 20 to
//               110 ns after it, as the transistor detector does at start-up (so a reading in the blanking
//               time picks a wrong code); or (pk_slow) as the plan's slowest detector: it keeps the previous
//               code's verdict until the new code has held 200 ns, and pulses high for 150 ns after vco_en
//               (the real-number loop's detector);
//   vbv         (vbv_on) the varactor bias: it starts 1.27 V low at bias_en and relaxes with 0.51 us while
//               bias_fast is high, 29 us while it is low; vco_en knocks it 0.149 V low; a low vbv raises f by
//               129 MHz/V (LR-1's tt figures, the real-number loop's defaults);
//   dividers    fb = f / 32 by a phase accumulator (edges placed exactly), or stuck, or free-running at a
//               fixed frequency and deaf to vctrl (a dead tank);
//   PFD         tri-state on ref and on fb delayed by pfd_fb_dly; perr rises after any UP or DN pulse longer
//               than 0.4 ns and reads high at the two reference rising edges that follow it (it falls at the
//               third), as the PFD's row perr_caught asks;
//   pump        Icp 140 uA into R 20 kOhm and C1 23 pF: each pulse of d seconds steps vz by Icp d / C1 and
//               advances fb by KV (v_pulse - vz) d / 32 cycles, v_pulse = vz +- Icp R held inside the rails (at a
//               rail the pulse moves nothing); vz stays in 0 to 1.3 V; hold pulls vz to VMID (0.3 us) and
//               idles the pump; the pump acts only with cp_en high and hold low.
// The logic sees refclk and fb through fixed delays of 0.30 and 0.45 ns (real clock delays).
// Each scenario resets the logic and the models, runs, and checks its own expectations; it prints one line
// "RESULT <name> PASS" or "RESULT <name> FAIL <first reason>".  The bench ends with "DONE <n> <failed>".
`timescale 1ns / 1fs

module gielo_tb;
  // ---- the logic ----
  logic       refclk = 1'b0, fb = 1'b0, rst_n = 1'b0, amp_ok = 1'b0, perr = 1'b0;
  logic       reg_clk = 1'b0, reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock;
  wire  [3:0] band;
  wire  [1:0] tail;
  logic       ref_d = 1'b0, fb_d = 1'b0, fb_p = 1'b0;

  gielo_logic dut (
    .refclk(ref_d), .fb(fb_d), .rst_n(rst_n), .amp_ok(amp_ok), .perr(perr),
    .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .bias_fast(bias_fast), .ldo_en(ldo_en), .vco_en(vco_en), .cp_en(cp_en),
    .hold(hold), .lock(lock), .band(band), .tail(tail));

  // ---- model constants ----
  localparam real FC0       = 5.37e9;   // band 0 at vmid, Hz
  localparam real STEP      = 56e6;     // band step (plan: about 56 MHz)
  localparam real KV        = 100e6;    // Hz/V (plan: 100 MHz/V at the lock point)
  localparam real VMID      = 0.65;
  localparam real VMAX      = 1.3;      // vctrl rails at 0 and 1.3 V: +-65 MHz
  localparam real TAIL_PULL = -8e6;     // Hz per tail code
  localparam real TRIP      = 0.82;     // detector trip, V
  localparam real ICP       = 140e-6;
  localparam real RLF       = 20e3;
  localparam real C1        = 23e-12;
  localparam real TAU_HOLD  = 300.0;    // ns
  localparam real DLY_REF   = 0.30;     // ns, refclk to the logic
  localparam real DLY_FB    = 0.45;     // ns, fb to the logic
  localparam real PK_SETTLE = 200.0;    // ns, the plan's slowest detector (Gielo architecture, pkdet)
  localparam real PK_PULSE  = 150.0;    // ns, its start-up pulse
  localparam real VBV_FINAL = 1.27;     // V, vbv1 at tt (LR-1)
  localparam real VBV_KNOCK = 0.149;    // V, vco_en's knock (LR-1)
  localparam real TAU_FAST  = 507.0;    // ns, vbv with bias_fast
  localparam real TAU_SLOW  = 29000.0;  // ns, vbv without (LR-1)
  localparam real K_VBV     = 129e6;    // Hz/V, the tt lock point's gain (LR-1)

  // ---- model state, set by the scenarios ----
  real    fref = 150e6;
  bit     ref_on = 1'b1;
  real    fband[16];
  real    amp_base = 0.70;
  int     fb_mode = 0;          // 0 oscillator / 32, 1 stuck low, 2 free-running at f_free
  real    f_free = 0.0;
  real    f_off = 0.0;
  real    f_run = 0.0;          // a further offset while hold is low (the pump running)
  bit     reg_on = 1'b1;        // reg_clk running
  bit     perr_dead = 1'b0;     // the PFD's flag tied low
  bit     amp_force0 = 1'b0;    // the tank's amplitude drops after calibration
  real    pfd_fb_dly = 0.0;     // ns, extra delay of fb at the PFD
  bit     pk_slow = 1'b0;       // the 200 ns detector that holds its last verdict while it settles
  bit     amp_held = 1'b0;      // its verdict
  real    t_en = 0.0;           // last vco_en rise
  bit     en_last = 1'b0;       // vco_en and tail as last polled
  logic [1:0] tail_last = 2'd0;
  bit     vbv_on = 1'b0;        // the varactor bias model
  real    vbv_err = 0.0;        // vbv below its final value, V (negative = low)
  real    vbv_err_win = 0.0;    // its frequency error at the first search window, Hz
  real    vz = 0.0;             // filter voltage (vctrl without the pump's pulses)
  real    ph = 0.0;             // fb phase, cycles
  real    kick = 0.0;           // pending fb phase advance from the pump's proportional path, cycles
  longint nh = 0;               // fb half cycles done
  real    t_chg = 0.0;          // last vco_en rise or tail change
  real    last_pulse = 0.0;     // ns, signed, the PFD's last UP (+) or DN (-) pulse
  bit     up_on = 1'b0, dn_on = 1'b0;
  real    t_pulse = 0.0;
  int     perr_cnt = 0;

  // ---- bookkeeping ----
  int     errs = 0, n_run = 0, n_fail = 0;
  string  first_err = "";
  real    t_rel = 0.0;          // reset release
  real    t_fast_fell = -1.0;   // last fall of bias_fast
  int     band_cal2 = -1;       // band as the second calibration starts
  int     tail_cal1 = -1;       // tail as the first calibration ends
  int     n_windows = 0;        // search and check windows opened
  bit     mon_on = 1'b0;

  function automatic real fosc();
    if (!vco_en) return 0.0;
    return fband[band] + TAIL_PULL * real'(tail) + KV * (vz - VMID) + f_off + (hold ? 0.0 : f_run)
           - K_VBV * vbv_err;
  endfunction

  function automatic real amplitude(int code);
    return amp_base * (1.25 ** code);
  endfunction

  task automatic fail(string msg);
    errs++;
    if (first_err == "") first_err = msg;
    $display("  check failed at %0.1f us: %s", $realtime / 1000.0, msg);
  endtask

  // ---- clocks ----
  always #10 if (reg_on) reg_clk = ~reg_clk;            // 50 MHz register clock

  initial forever begin
    if (ref_on) begin
      refclk = 1'b1; #(0.5e9 / fref);
      refclk = 1'b0; #(0.5e9 / fref);
    end else #1;
  end

  // delay lines: one delayed assignment for each edge
  always @(posedge refclk) ref_d <= #(DLY_REF) 1'b1;
  always @(negedge refclk) ref_d <= #(DLY_REF) 1'b0;
  always @(posedge fb) fb_d <= #(DLY_FB) 1'b1;
  always @(negedge fb) fb_d <= #(DLY_FB) 1'b0;
  always @(posedge fb) fb_p <= #(0.01 + pfd_fb_dly) 1'b1;
  always @(negedge fb) fb_p <= #(0.01 + pfd_fb_dly) 1'b0;

  // ---- oscillator, dividers and hold: a phase accumulator woken at each fb edge or every 1 ns ----
  initial begin
    real t_prev, f, dt, now;
    t_prev = 0.0;
    forever begin
      now = $realtime;
      dt = now - t_prev;
      t_prev = now;
      if (hold) vz = vz + (VMID - vz) * (1.0 - $exp(-dt / TAU_HOLD));
      if (!vbv_on) vbv_err = 0.0;
      else if (!bias_en) vbv_err = -VBV_FINAL;
      else vbv_err = vbv_err * $exp(-dt / (bias_fast ? TAU_FAST : TAU_SLOW));
      if (vz < 0.0) vz = 0.0;
      if (vz > VMAX) vz = VMAX;
      case (fb_mode)
        0: f = fosc() / 32.0;
        2: f = f_free;
        default: f = 0.0;
      endcase
      ph = ph + f * dt * 1e-9 + kick;
      kick = 0.0;
      while (ph >= real'(nh + 1) * 0.5 - 1e-9) begin
        nh++;
        fb = nh[0];
      end
      dt = 1.0;
      if (f > 0.0 && (real'(nh + 1) * 0.5 - ph) / f * 1e9 < dt) dt = (real'(nh + 1) * 0.5 - ph) / f * 1e9;
      if (dt < 1e-3) dt = 1e-3;
      #(dt);
    end
  end

  // ---- PFD and pump ----
  task automatic pfd_close(real d);     // d in ns: + UP (fb late), - DN (fb early)
    real vpulse;
    up_on = 1'b0;
    dn_on = 1'b0;
    last_pulse = d;
    if ((d > 0.4 || d < -0.4) && !perr_dead) begin
      perr_cnt = 3;
      perr = 1'b1;
    end
    if (cp_en && !hold) begin
      // the pulse lifts vctrl by Icp R for its length, inside the rails: at a rail it moves nothing
      vpulse = vz + (d > 0.0 ? ICP * RLF : -ICP * RLF);
      if (vpulse < 0.0) vpulse = 0.0;
      if (vpulse > VMAX) vpulse = VMAX;
      kick = kick + KV * (vpulse - vz) * (d > 0.0 ? d : -d) * 1e-9 / 32.0;
      vz = vz + ICP * d * 1e-9 / C1;
      if (vz < 0.0) vz = 0.0;
      if (vz > VMAX) vz = VMAX;
    end
  endtask

  always @(posedge refclk) begin
    if (perr_cnt > 0) perr_cnt--;
    if (perr_cnt == 0) perr = 1'b0;
    if (dn_on) pfd_close(-($realtime - t_pulse));
    else if (!up_on) begin
      up_on = 1'b1;
      t_pulse = $realtime;
    end
  end

  always @(posedge fb_p) begin
    if (up_on) pfd_close($realtime - t_pulse);
    else if (!dn_on) begin
      dn_on = 1'b1;
      t_pulse = $realtime;
    end
  end

  // ---- peak detector ----
  // vco_en and the tail code are polled every nanosecond (an event control on the logic's outputs alone
  // missed changes in Verilator's scheduling)
  initial forever begin
    real since;
    if (vco_en && !en_last) begin
      t_chg = $realtime;
      t_en = $realtime;
      if (vbv_on) vbv_err = vbv_err - VBV_KNOCK;
    end
    if (tail != tail_last) t_chg = $realtime;
    en_last = vco_en;
    tail_last = tail;
    since = $realtime - t_chg;
    if (pk_slow) begin
      if (!vco_en) amp_held = 1'b0;
      else if (since >= PK_SETTLE) amp_held = !amp_force0 && amplitude(int'(tail)) >= TRIP;
      amp_ok = amp_held || (vco_en && $realtime - t_en < PK_PULSE);
    end
    else if (!vco_en)     amp_ok = 1'b0;
    else if (since < 20)  amp_ok = 1'b0;
    else if (since < 110) amp_ok = 1'b1;        // the detector's start-up pulse
    else if (since < 140) amp_ok = 1'b0;
    else                  amp_ok = !amp_force0 && amplitude(int'(tail)) >= TRIP;
    #1;
  end

  // ---- monitors, in every scenario (LR-1 and the plan's order) ----
  always @(posedge vco_en) if (mon_on) begin
    if (!bias_fast) fail("vco_en rose with bias_fast low (LR-1)");
    if (!bias_en || !ldo_en) fail("vco_en rose before bias_en and ldo_en");
  end
  always @(negedge bias_fast) t_fast_fell = $realtime;
  always @(tail) if (mon_on && vco_en && !bias_fast && dut.u_seq.state == dut.u_seq.S_AMP)
    fail("a tail code changed during calibration with bias_fast low (LR-1)");
  always @(posedge dut.ref2) if (mon_on) begin
    if (dut.u_seq.state == dut.u_seq.S_AMP && !bias_fast) fail("amplitude calibration with bias_fast low (LR-1)");
    if ((dut.u_seq.state == dut.u_seq.S_SWIN || dut.u_seq.state == dut.u_seq.S_CHKW) && bias_fast)
      fail("a count window with bias_fast high (LR-1)");
  end
  always @(dut.u_seq.state) if (mon_on) begin
    if (dut.u_seq.state == dut.u_seq.S_SWIN || dut.u_seq.state == dut.u_seq.S_CHKW) begin
      n_windows++;
      if (n_windows == 1) vbv_err_win = -K_VBV * vbv_err;
      if (bias_fast || $realtime - t_fast_fell < 150.0)
        fail($sformatf("a window opened %0.0f ns after bias_fast fell (LR-1: a settling time first)",
                       $realtime - t_fast_fell));
    end
    if (dut.u_seq.state == dut.u_seq.S_REL && tail_cal1 < 0) tail_cal1 = int'(tail);
  end

  // the band as the second calibration runs (two ref/2 cycles after its start, once the output follows)
  always @(dut.u_seq.state) if (mon_on && dut.u_seq.state == dut.u_seq.S_AMP && dut.u_seq.pass2 && band_cal2 < 0) begin
    #30;
    band_cal2 = int'(band);
  end

  // ---- register port ----
  task automatic reg_wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge reg_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge reg_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_rd(input logic [3:0] a, output logic [7:0] d);
    @(negedge reg_clk);
    reg_addr = a;
    #1;
    d = reg_rdata;
  endtask

  // ---- scenario helpers ----
  function automatic real target();
    return 32.0 * fref;
  endfunction

  function automatic int expected_tail();
    for (int c = 0; c < 4; c++) if (amplitude(c) >= TRIP) return c;
    return -1;
  endfunction

  task automatic start(string name, real f, real ab, bit keep_errs = 1'b0, bit reg_run = 1'b1);
    $display("scenario %s: fref %0.3f MHz", name, f / 1e6);
    mon_on = 1'b0;
    rst_n = 1'b0;
    if (!keep_errs) begin
      errs = 0;
      first_err = "";
    end
    band_cal2 = -1; tail_cal1 = -1; n_windows = 0;
    fref = f; ref_on = 1'b1; amp_base = ab; fb_mode = 0; f_free = 0.0; f_off = 0.0; f_run = 0.0;
    reg_on = reg_run;
    perr_dead = 1'b0; amp_force0 = 1'b0; pfd_fb_dly = 0.0; vz = 0.0;
    pk_slow = 1'b0; amp_held = 1'b0; vbv_on = 1'b0; vbv_err = 0.0; vbv_err_win = 0.0;
    for (int b = 0; b < 16; b++) fband[b] = FC0 - STEP * real'(b);
    #200;
    mon_on = 1'b1;
    rst_n = 1'b1;
    t_rel = $realtime;
    #100;                     // the register port leaves reset through its synchroniser
  endtask

  task automatic finish(string name);
    n_run++;
    if (errs == 0) $display("RESULT %s PASS", name);
    else begin
      n_fail++;
      $display("RESULT %s FAIL %s", name, first_err);
    end
    mon_on = 1'b0;
  endtask

  // wait up to tmax ns for lock to equal v; returns the time waited, or -1
  task automatic wait_lock(input bit v, input real tmax, output real t);
    real t0;
    t0 = $realtime;
    t = -1.0;
    while ($realtime - t0 < tmax) begin
      if (lock == v) begin
        t = $realtime - t0;
        break;
      end
      #5;
    end
  endtask

  // lock stays at v for tdur ns
  task automatic hold_lock(input bit v, input real tdur, input string what);
    real t0;
    t0 = $realtime;
    while ($realtime - t0 < tdur) begin
      if (lock != v) begin
        fail($sformatf("%s: lock went %0d after %0.2f us", what, lock, ($realtime - t0) / 1000.0));
        break;
      end
      #5;
    end
  endtask

  // the search kept a band within half a step and one count of the target (DR-1)
  task automatic check_band(string what);
    real err;
    err = fband[band] + TAIL_PULL * real'(tail) + f_off - target();
    if (err < 0) err = -err;
    if (err > STEP / 2.0 + target() / 256.0)
      fail($sformatf("%s: band %0d lies %0.1f MHz from the target at vmid", what, band, err / 1e6));
  endtask

  // cold start from reset release: lock within 30 us, the expected tail code, a good band, status registers
  task automatic cold_lock(string what, output real tl);
    logic [7:0] r;
    wait_lock(1'b1, 30000.0 - ($realtime - t_rel), tl);
    if (tl < 0) begin
      fail($sformatf("%s: no lock within 30 us of reset release (state %s)", what, dut.u_seq.state.name()));
      return;
    end
    tl = $realtime - t_rel;
    $display("  %s: lock at %0.2f us, band %0d, tail %0d, vctrl %0.3f V, %0d windows", what, tl / 1000.0,
             band, tail, vz, n_windows);
    if (tail_cal1 != expected_tail())
      fail($sformatf("%s: first calibration kept tail %0d, the first code that trips is %0d", what,
                     tail_cal1, expected_tail()));
    check_band(what);
    #300;                     // the status crosses to reg_clk through its handshake
    reg_rd(4'h4, r);
    if (r[0] !== 1'b1 || r[2] || r[3]) fail($sformatf("%s: STATUS reads %02h in lock", what, r));
    reg_rd(4'h5, r);
    if (r[3:0] != dut.u_seq.S_RUN) fail($sformatf("%s: STATE reads %0d in lock, S_RUN expected", what, r[3:0]));
    reg_rd(4'h6, r);
    if (r[3:0] != band || r[5:4] != tail) fail($sformatf("%s: CODES reads %02h", what, r));
  endtask

  // ---- scenarios ----
  task automatic sc_cold(string name, real f, real ab);
    real tl;
    logic [7:0] r;
    start(name, f, ab);
    cold_lock(name, tl);
    if (tl >= 0) begin
      hold_lock(1'b1, 20000.0, "20 us in lock");
      reg_rd(4'h4, r);
      if (r[1]) fail("loss of lock flagged in steady lock");
      if (last_pulse > 0.2 || last_pulse < -0.2)
        fail($sformatf("phase error %0.3f ns after 20 us of lock", last_pulse));
      if (vz < 0.2 || vz > 1.1) fail($sformatf("vctrl %0.3f V at lock", vz));
    end
    finish(name);
  endtask

  task automatic sc_dead_tank(string name, int mode);
    real t0;
    logic [7:0] r;
    start(name, 153.125e6, 0.0);
    fb_mode = mode;
    f_free = 0.99 * fref;
    t0 = $realtime;
    while ($realtime - t0 < 40000.0) begin
      if (lock) begin
        fail("lock with a dead tank");
        break;
      end
      #10;
    end
    reg_rd(4'h4, r);
    if (!r[2]) fail($sformatf("STATUS %02h: amp_fail not set", r));
    if (r[0]) fail("STATUS reads lock");
    reg_rd(4'h5, r);
    if (r[3:0] != dut.u_seq.S_FAIL) fail($sformatf("STATE %0d, S_FAIL expected", r[3:0]));
    if (!hold) fail("hold low in FAIL");
    if (n_windows != 0) fail($sformatf("%0d count windows after amp_fail (no search expected)", n_windows));
    finish(name);
  endtask

  task automatic sc_fb_dead(string name);
    real t0, t;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    fb_mode = 1;
    t0 = $realtime;
    while ($realtime - t0 < 20000.0) begin
      if (lock) begin
        fail("lock with fb stuck");
        break;
      end
      #10;
    end
    reg_rd(4'h4, r);
    if (!r[3]) fail($sformatf("STATUS %02h: fb_dead not set", r));
    reg_rd(4'h5, r);
    if (r[3:0] != dut.u_seq.S_FAIL) fail($sformatf("STATE %0d, S_FAIL expected", r[3:0]));
    if (!hold) fail("hold low in FAIL");
    // the divider mended, FAIL holds until a restart from the register port, which then locks
    fb_mode = 0;
    hold_lock(1'b0, 5000.0, "FAIL without a restart");
    reg_wr(4'h0, 8'h03);      // restart, restart-on-loss kept
    t_rel = $realtime;
    cold_lock("after the restart", t);
    reg_rd(4'h4, r);
    if (r[3]) fail($sformatf("STATUS %02h: fb_dead still set after the restart", r));
    finish(name);
  endtask

  task automatic sc_ref_stop(string name);
    real tl, t, t_stop;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    cold_lock(name, tl);
    if (tl >= 0) begin
      #1000;
      ref_on = 1'b0;
      t_stop = $realtime;
      wait_lock(1'b0, 1000.0, t);
      if (t < 0) fail("lock still high 1 us after the reference stopped");
      else $display("  lock fell %0.0f ns after the reference stopped", t);
      #1000;
      if (!hold) fail("hold low while the reference is stopped");
      reg_rd(4'h4, r);        // the registers answer without a reference
      if (!r[4] || r[0]) fail($sformatf("STATUS %02h while the reference is stopped: ref_lost 1, lock 0 expected", r));
      #(5000.0 - ($realtime - t_stop));     // stopped for 5 us in all
      ref_on = 1'b1;
      t_rel = $realtime;      // the relock counts from the reference's return
      wait_lock(1'b1, 30000.0, t);
      if (t < 0) fail("no relock within 30 us of the reference's return");
      else begin
        $display("  relock %0.2f us after the reference returned, band %0d", t / 1000.0, band);
        check_band("after the reference returned");
        hold_lock(1'b1, 5000.0, "5 us after relock");
        reg_rd(4'h4, r);
        if (r[4] || !r[5]) fail($sformatf("STATUS %02h after return: ref_lost 0, ref_seen 1 expected", r));
      end
    end
    finish(name);
  endtask

  task automatic sc_ref_step(string name);
    real tl, t;
    logic [7:0] r;
    start(name, 150e6, 0.70);
    cold_lock(name, tl);
    for (int k = 0; k < 2 && tl >= 0; k++) begin
      #2000;
      fref = (k == 0) ? 156.25e6 : 150e6;
      wait_lock(1'b0, 2000.0, t);
      if (t < 0) begin
        fail($sformatf("lock held 2 us after the step to %0.2f MHz", fref / 1e6));
        break;
      end
      #300;
      reg_rd(4'h4, r);
      if (!r[1]) fail("loss of lock not flagged after the reference step");
      wait_lock(1'b1, 30000.0, t);
      if (t < 0) begin
        fail($sformatf("no relock within 30 us at %0.2f MHz (state %s)", fref / 1e6, dut.u_seq.state.name()));
        break;
      end
      $display("  relock at %0.2f MHz after %0.2f us, band %0d", fref / 1e6, t / 1000.0, band);
      check_band("after the step");
      hold_lock(1'b1, 5000.0, "5 us after relock");
    end
    finish(name);
  endtask

  // the oscillator railed 5 MHz fast: vctrl at its lowest, still 5 MHz above 32 fref
  task automatic sc_railed(string name, bit quiet);
    real tl, t;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    reg_wr(4'h0, 8'h00);      // no restart on loss: the loop stays railed
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      perr_dead = quiet;
      f_off = target() + 5e6 - (fband[band] + TAIL_PULL * real'(tail) + KV * (0.0 - VMID));
      wait_lock(1'b0, quiet ? 60000.0 : 5000.0, t);
      if (t < 0) fail("lock held with the oscillator railed 5 MHz fast");
      else $display("  lock fell %0.2f us after the oscillator railed", t / 1000.0);
      #300;
      reg_rd(4'h4, r);
      if (!r[1]) fail("loss of lock not flagged");
      if (!quiet) hold_lock(1'b0, 20000.0, "railed");
    end
    finish(name);
  endtask

  task automatic sc_band_ovr(string name);
    real tl, t;
    int b0;
    start(name, 153.125e6, 0.70);
    cold_lock(name, tl);
    for (int k = 0; k < 2 && tl >= 0; k++) begin
      #2000;
      b0 = int'(band);
      reg_wr(4'h1, 8'h80 | 8'((k == 0) ? b0 + 1 : b0 - 1));
      wait_lock(1'b0, 512.0e9 / fref, t);       // one window: 256 ref/2 cycles
      if (t < 0) fail($sformatf("lock held a whole window after the band override %0d -> %0d", b0, band));
      else $display("  override band %0d -> %0d: lock fell after %0.0f ns", b0, band, t);
      #1000;
      reg_wr(4'h1, 8'h00);
      wait_lock(1'b1, 30000.0, t);
      if (t < 0) begin
        fail("no relock within 30 us after the override was released");
        break;
      end
      check_band("after the override");
    end
    finish(name);
  endtask

  // DR-1: the target lies 5 MHz above band k, which reads slow and is c + 1 (slow_k), or 5 MHz below it, which
  // reads fast and is c; either way the search keeps k, the nearer of c and c + 1
  task automatic sc_dr1(string name, int k, bit slow_k);
    real tl;
    start(name, 153.125e6, 0.70);
    for (int b = 0; b < 16; b++)
      fband[b] = target() + (slow_k ? -5e6 : 5e6) + STEP * real'(k - b) - TAIL_PULL * real'(expected_tail());
    cold_lock(name, tl);
    $display("  band at the second calibration %0d (%0d expected)", band_cal2, k);
    if (band_cal2 != k) fail($sformatf("the search kept band %0d, %0d expected (DR-1)", band_cal2, k));
    if (tl >= 0 && int'(band) != k) fail($sformatf("locked on band %0d, %0d expected", band, k));
    finish(name);
  endtask

  // SR-4: the search's first three steps count 128 cycles, the last 256, so a step can take the wrong bit when
  // the target lies within a count of its window (0.8 %) of the band it reads.  For step s, the target lies 0.15 to 1.2 band steps above or below each band that step reads
  // on the way to it (8; 4 and 12; 2, 6, 10 and 14), at two references, so the window's phase varies.  The
  // search's c/c+1 choice and the check end on the nearest band; where the target lies 0.45 steps from a band,
  // within a count of 256 of the midpoint, either of the two nearest passes (check_band).  Cases whose search
  // picked another band than the nearest, mended by the check, are counted.
  task automatic sc_search_step(string name, int s);
    real ds[8] = '{-1.2, -0.8, -0.45, -0.15, 0.15, 0.45, 0.8, 1.2};
    real frs[2] = '{150.7e6, 155.3e6};
    int reads[4];
    int nr, want, ncase, nmend, nwrong;
    real t0;
    nr = (s == 1) ? 1 : ((s == 2) ? 2 : 4);
    for (int i = 0; i < nr; i++) reads[i] = (s == 1) ? 8 : ((s == 2) ? 4 + 8 * i : 2 + 4 * i);
    ncase = 0; nmend = 0; nwrong = 0;
    for (int i = 0; i < nr; i++)
      for (int j = 0; j < 8; j++)
        for (int f = 0; f < 2; f++) begin
          start(name, frs[f], 0.70, ncase != 0);
          for (int b = 0; b < 16; b++)
            fband[b] = target() + STEP * (real'(reads[i] - b) - ds[j]) - TAIL_PULL * real'(expected_tail());
          want = reads[i] - int'(ds[j]);
          t0 = $realtime;
          while (dut.u_seq.state != dut.u_seq.S_RUN && $realtime - t0 < 40000.0) #5;
          #30;
          ncase++;
          if (dut.u_seq.state != dut.u_seq.S_RUN) begin
            fail($sformatf("band %0d, %0.2f steps: no run state within 40 us", reads[i], ds[j]));
            continue;
          end
          if (band_cal2 != want) nmend++;
          if (ds[j] == 0.45 || ds[j] == -0.45) check_band($sformatf("band %0d, %0.2f steps", reads[i], ds[j]));
          else if (int'(band) != want) begin
            nwrong++;
            fail($sformatf("band %0d, target %0.2f steps off it, fref %0.1f MHz: search %0d, check %0d, %0d expected",
                           reads[i], ds[j], fref / 1e6, band_cal2, band, want));
          end
        end
    $display("  step %0d: %0d cases, %0d whose search picked another band than the nearest, %0d not on it after the check",
             s, ncase, nmend, nwrong);
    finish(name);
  endtask

  // perr in each direction: the PFD's fb delayed by 1.5 ns (UP pulses), then back (DN); a 0.2 ns step is quiet
  task automatic sc_perr_dirs(string name);
    real tl, t;
    start(name, 153.125e6, 0.70);
    reg_wr(4'h0, 8'h00);      // no restart on loss: lock falls and returns on the same band
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      pfd_fb_dly = 0.2;
      hold_lock(1'b1, 3000.0, "after a 0.2 ns step");
      for (int k = 0; k < 2; k++) begin
        pfd_fb_dly = (k == 0) ? 1.7 : 0.2;
        wait_lock(1'b0, 2000.0, t);
        if (t < 0) fail($sformatf("lock held after a %s step of 1.5 ns", k == 0 ? "late (UP)" : "early (DN)"));
        else $display("  %s step: lock fell after %0.0f ns", k == 0 ? "UP" : "DN", t);
        wait_lock(1'b1, 10000.0, t);
        if (t < 0) fail("no relock within 10 us after the step");
        #2000;
      end
    end
    finish(name);
  endtask

  // amp_ok falls after calibration while the loop stays in phase: lock holds
  task automatic sc_amp_drop(string name);
    real tl;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      amp_force0 = 1'b1;
      hold_lock(1'b1, 20000.0, "amp_ok low in phase");
      reg_rd(4'h4, r);
      if (r[1]) fail("loss of lock flagged with amp_ok low in phase");
    end
    finish(name);
  endtask

  // the plan's slowest detector (200 ns, holding the last code's verdict while it settles): both calibrations
  // keep the first code that trips; the second, which starts again from code 0 after a code that tripped,
  // must not pass code 0 on the stale verdict.  At 156.25 MHz the reads come earliest in ns.
  task automatic sc_amp_slow(string name, real f, real ab);
    real tl;
    start(name, f, ab);
    pk_slow = 1'b1;
    cold_lock(name, tl);
    if (tl >= 0 && int'(tail) != expected_tail())
      fail($sformatf("locked on tail %0d after the second calibration, %0d expected (a stale amp_ok read)",
                     tail, expected_tail()));
    finish(name);
  endtask

  // DR-9's check: band k on target at vmid during the search; as the second calibration starts, the oscillator
  // moves off by `off` counts of a 256 window (a stand-in for a tail code's pull).  Within half a band step
  // (1.47 counts) the check keeps k whatever its reading's phase (1.1 and 1.4 counts, at ten references, so the
  // phase varies); beyond it (here 2.2 and 3.5 counts) it moves one code.  On target (0) and 3.5 counts off, the
  // first window decides alone.
  task automatic sc_check(string name);
    real offs[14] = '{1.1, -1.1, 1.4, -1.4, 1.4, -1.4, 1.4, -1.4, 1.4, -1.4, 2.2, -2.2, 0.0, -3.5};
    real frs[14]  = '{150.3e6, 151.7e6, 153.125e6, 154.6e6, 150.9e6, 151.2e6, 152.7e6, 153.9e6, 155.3e6,
                      156.1e6, 155.9e6, 152.4e6, 154.0e6, 150.6e6};
    int k, want;
    real t0;
    for (int i = 0; i < 14; i++) begin
      start(name, frs[i], 0.70, i != 0);
      k = 8;
      for (int b = 0; b < 16; b++)
        fband[b] = target() + STEP * real'(k - b) - TAIL_PULL * real'(expected_tail());
      t0 = $realtime;
      while (!(dut.u_seq.state == dut.u_seq.S_AMP && dut.u_seq.pass2) && $realtime - t0 < 30000.0) #5;
      f_off = offs[i] * target() / 256.0;
      while (dut.u_seq.state != dut.u_seq.S_RUN && $realtime - t0 < 40000.0) #5;
      #30;
      want = (offs[i] > 1.5) ? k + 1 : ((offs[i] < -1.5) ? k - 1 : k);
      $display("  fref %0.3f MHz, off %0.1f counts (%0.1f MHz): search band %0d, then %0d (%0d expected), %0d %s",
               fref / 1e6, offs[i], f_off / 1e6, band_cal2, band, want, dut.u_seq.chk_n,
               dut.u_seq.chk_n == 2'd1 ? "window" : "windows");
      if (dut.u_seq.state != dut.u_seq.S_RUN) fail($sformatf("off %0.1f counts: no run state within 40 us", offs[i]));
      else if (band_cal2 != k) fail($sformatf("off %0.1f counts: the search kept band %0d, %0d expected",
                                              offs[i], band_cal2, k));
      else if (int'(band) != want) fail($sformatf("off %0.1f counts: the check left band %0d, %0d expected",
                                                  offs[i], band, want));
      else if ((offs[i] == 0.0 || offs[i] > 3.0 || offs[i] < -3.0) && dut.u_seq.chk_n != 2'd1)
        fail($sformatf("off %0.1f counts: the check read %0d windows, the first decides", offs[i], dut.u_seq.chk_n));
    end
    finish(name);
  endtask

  // LR-1: the varactor bias knocked by vco_en relaxes with bias_fast's 0.51 us and, once fast falls, with 29 us:
  // at the first search window the oscillator lies within 5 MHz of its settled frequency (LR-1's test), after
  // the quickest first calibration (code 0) and a usual one (code 1); the loop then locks on a good band
  task automatic sc_vbv(string name, real ab);
    real tl;
    start(name, 151.3e6, ab);
    vbv_on = 1'b1;
    cold_lock(name, tl);
    $display("  tail %0d: vbv error at the first search window %0.2f MHz", tail_cal1, vbv_err_win / 1e6);
    if (vbv_err_win > 5e6 || vbv_err_win < -5e6)
      fail($sformatf("the oscillator lies %0.2f MHz off its settled frequency at the first search window (LR-1)",
                     vbv_err_win / 1e6));
    finish(name);
  endtask

  // CR-4: lock on band 4 (the table 250 MHz low), then the reference stopped for 5 us at each meter phase
  // around a window's end; after each return the loop relocks on a good band.  A phase that fails is
  // restarted from the register port, so that every phase is tried.
  task automatic sc_stale(string name);
    real tl, t;
    int bad[$];
    start(name, 153.125e6, 0.70);
    for (int b = 0; b < 16; b++) fband[b] = FC0 - 250e6 - STEP * real'(b);
    cold_lock(name, tl);
    for (int i = 0; i < 64 && tl >= 0; i++) begin
      int p, e0;
      p = (208 + i) % 256;
      e0 = errs;
      do begin
        @(posedge dut.ref2);
        #0.1;
      end while (dut.u_seq.u_meter.tmr != 8'(p) || !dut.u_seq.u_meter.armed);
      ref_on = 1'b0;
      #5000;
      ref_on = 1'b1;
      wait_lock(1'b1, 30000.0, t);
      if (t < 0)
        fail($sformatf("stopped at meter timer %0d: no relock within 30 us (state %s, band %0d, vctrl %0.2f V)",
                       p, dut.u_seq.state.name(), band, vz));
      else check_band($sformatf("stopped at meter timer %0d", p));
      if (errs != e0) begin
        bad.push_back(p);
        reg_wr(4'h0, 8'h03);
        wait_lock(1'b1, 30000.0, t);
        if (t < 0) begin
          fail("no lock after the restart");
          break;
        end
      end
      #2000;
    end
    $display("  %0d of 64 meter phases failed %p", bad.size(), bad);
    finish(name);
  endtask

  // CR-5: the oscillator 80 MHz off once the pump runs, beyond the loop's 65 MHz of range.  once: the first
  // hold release only, so that the loss (4 windows, 13.4 us) restarts the search, which then locks.  Otherwise
  // at every hold release: the third loss without lock ends in FAIL, with or without restart-on-loss.
  task automatic sc_nolock(string name, bit once, bit rol);
    real t0, t_loss, tl;
    int n_rel;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    if (!rol) reg_wr(4'h0, 8'h00);
    t0 = $realtime;
    while (dut.u_seq.state != dut.u_seq.S_RUN && $realtime - t0 < 30000.0) #5;
    if (dut.u_seq.state != dut.u_seq.S_RUN) begin
      fail("no run state within 30 us");
      finish(name);
      return;
    end
    if (once) f_off = 80e6;
    else f_run = 80e6;
    t0 = $realtime;
    t_loss = -1.0;
    n_rel = 1;
    tl = -1.0;
    while ($realtime - t0 < 120000.0 && dut.u_seq.state != dut.u_seq.S_FAIL) begin
      if (t_loss < 0 && dut.u_seq.loss) t_loss = $realtime - t0;
      if (lock && tl < 0) tl = $realtime - t0;
      if (dut.u_seq.state == dut.u_seq.S_REL) begin
        while (dut.u_seq.state != dut.u_seq.S_RUN && dut.u_seq.state != dut.u_seq.S_FAIL) #5;
        if (dut.u_seq.state == dut.u_seq.S_RUN) n_rel++;
      end
      if (once && tl >= 0) break;
      #5;
    end
    $display("  loss flagged %0.2f us after hold release, lock %0.2f us, %0d hold releases, state %s",
             t_loss / 1000.0, tl / 1000.0, n_rel, dut.u_seq.state.name());
    if (t_loss < 0 || t_loss > 4.2 * 512.0e9 / fref)
      fail($sformatf("no loss of lock within 4 windows of hold release (state %s after %0.0f us)",
                     dut.u_seq.state.name(), ($realtime - t0) / 1000.0));
    else if (once) begin
      if (tl < 0) fail("no lock after the search restarted");
      else check_band("after the loss");
    end else begin
      if (dut.u_seq.state != dut.u_seq.S_FAIL) fail("no FAIL after three losses without lock");
      else if (n_rel != (rol ? 3 : 1))
        fail($sformatf("FAIL after %0d hold releases, %0d expected", n_rel, rol ? 3 : 1));
      #300;
      reg_rd(4'h4, r);
      if (!r[1] || r[0] || r[2] || r[3]) fail($sformatf("STATUS %02h in FAIL: loss of lock alone expected", r));
      reg_rd(4'h5, r);
      if (r[3:0] != dut.u_seq.S_FAIL) fail($sformatf("STATE %0d, S_FAIL expected", r[3:0]));
      if (!hold) fail("hold low in FAIL");
    end
    finish(name);
  endtask

  // CR-5: the oscillator railed 2 MHz fast with perr live and no restart on loss.  Lock may rise in the
  // phase error's quiet stretches only while the running sum from hold release stays within +-2; once the
  // slip has left it, lock never rises and the third loss in a row ends in FAIL.
  task automatic sc_slip(string name);
    real tl, t0, t_last;
    int rises;
    bit was;
    logic [7:0] r;
    start(name, 153.125e6, 0.70);
    reg_wr(4'h0, 8'h00);
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      f_off = target() + 2e6 - (fband[band] + TAIL_PULL * real'(tail) + KV * (0.0 - VMID));
      t0 = $realtime;
      rises = 0;
      t_last = 0.0;
      was = 1'b1;
      while ($realtime - t0 < 200000.0 && dut.u_seq.state != dut.u_seq.S_FAIL) begin
        if (lock && !was) begin
          rises++;
          t_last = $realtime - t0;
          if (dut.u_seq.sum > 2 || dut.u_seq.sum < -2)
            fail($sformatf("lock rose %0.1f us into the slip with the running sum at %0d", t_last / 1000.0,
                           dut.u_seq.sum));
        end
        was = lock;
        #5;
      end
      $display("  lock rose %0d times in the slip, last at %0.1f us; state %s at %0.1f us", rises,
               t_last / 1000.0, dut.u_seq.state.name(), ($realtime - t0) / 1000.0);
      if (dut.u_seq.state != dut.u_seq.S_FAIL)
        fail($sformatf("state %s 200 us into a 2 MHz slip (lock rose %0d times), S_FAIL expected",
                       dut.u_seq.state.name(), rises));
      #300;
      reg_rd(4'h4, r);
      if (!r[1] || r[0]) fail($sformatf("STATUS %02h after the slip: loss of lock, no lock expected", r));
    end
    finish(name);
  endtask

  // the two halves of the count, read across a refresh that changes its high bits, come from one window (the
  // reader steps to STATUS between pairs, as the register map asks)
  task automatic sc_count_torn(string name);
    logic [7:0] lo, hi;
    logic [11:0] was, now, seen;
    int n;
    real t0;
    start(name, 153.125e6, 0.70);
    reg_rd(4'h4, lo);
    n = 0;
    t0 = $realtime;
    while ($realtime - t0 < 40000.0 && n < 3) begin
      @(posedge dut.ref2);
      if (dut.u_seq.m_valid && dut.u_seq.m_count[11:8] != dut.u_seq.last_count[11:8]) begin
        was = dut.u_seq.last_count;
        now = dut.u_seq.m_count;
        reg_rd(4'h7, lo);       // before the new count reaches reg_clk
        #400;
        reg_rd(4'h8, hi);       // after it
        seen = {hi[3:0], lo};
        $display("  window %0d -> %0d: COUNT reads %0d", was, now, seen);
        if (seen != was && seen != now)
          fail($sformatf("COUNT_HI and COUNT_LO read %0d across %0d -> %0d", seen, was, now));
        reg_rd(4'h4, lo);
        reg_rd(4'h7, lo);
        reg_rd(4'h8, hi);
        if ({hi[3:0], lo} != now)
          fail($sformatf("COUNT reads %0d after the refresh, %0d expected", {hi[3:0], lo}, now));
        reg_rd(4'h4, lo);
        n++;
      end
    end
    if (n == 0) fail("no refresh changed the count's high bits");
    finish(name);
  endtask

  // without reg_clk the sequencer keeps the registers' reset values: restart-on-loss (1) re-searches after a
  // reference step
  task automatic sc_rol_reset(string name);
    real t;
    start(name, 150e6, 0.70, 1'b0, 1'b0);
    wait_lock(1'b1, 30000.0, t);
    if (t < 0) fail("no lock within 30 us without reg_clk");
    else begin
      #2000;
      fref = 156.25e6;
      wait_lock(1'b0, 2000.0, t);
      if (t < 0) fail("lock held 2 us after the step to 156.25 MHz");
      wait_lock(1'b1, 30000.0, t);
      if (t < 0) fail($sformatf("no relock within 30 us at 156.25 MHz (state %s, restart-on-loss %0d)",
                                dut.u_seq.state.name(), dut.u_seq.c_rol));
      else check_band("after the step");
    end
    reg_on = 1'b1;
    finish(name);
  endtask

  // two restart writes 40 ns apart, both just after the control bundle has taken a word, so that both fall
  // inside one handshake: at least one restart
  task automatic sc_restart_twice(string name);
    real tl, t0, t;
    bit seen;
    start(name, 153.125e6, 0.70);
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      @(posedge dut.u_ctl.req);
      fork
        begin
          reg_wr(4'h0, 8'h03);
          reg_wr(4'h0, 8'h03);
        end
      join_none
      t0 = $realtime;
      seen = 1'b0;
      while ($realtime - t0 < 2000.0) begin
        if (dut.u_seq.state == dut.u_seq.S_BIAS) seen = 1'b1;
        #5;
      end
      if (!seen) fail("no restart within 2 us of two restart writes");
      wait_lock(1'b1, 30000.0, t);
      if (t < 0) fail("no lock within 30 us of the restart");
    end
    finish(name);
  endtask

  // LR-1: the reference lost for 0.6 us a few cycles into the first calibration; on its return the
  // calibration runs again, with bias_fast high its full time, before the search
  task automatic sc_ref_lost_cal(string name);
    real tl, t0;
    start(name, 151.3e6, 0.70);
    vbv_on = 1'b1;
    t0 = $realtime;
    while (!vco_en && $realtime - t0 < 5000.0) #1;
    repeat (6) @(posedge dut.ref2);
    ref_on = 1'b0;
    #600;
    ref_on = 1'b1;
    cold_lock(name, tl);
    $display("  tail %0d: vbv error at the first search window %0.2f MHz", tail_cal1, vbv_err_win / 1e6);
    if (vbv_err_win > 5e6 || vbv_err_win < -5e6)
      fail($sformatf("the oscillator lies %0.2f MHz off its settled frequency at the first search window (LR-1)",
                     vbv_err_win / 1e6));
    finish(name);
  endtask

  // the search at the ends of the bank: the target 10 MHz beyond band 0 or band 15 keeps the end band
  task automatic sc_band_end(string name, int k);
    real tl;
    start(name, 153.125e6, 0.70);
    for (int b = 0; b < 16; b++)
      fband[b] = target() + (k == 0 ? -10e6 : 10e6) + STEP * real'(k - b) - TAIL_PULL * real'(expected_tail());
    cold_lock(name, tl);
    if (tl >= 0 && int'(band) != k) fail($sformatf("locked on band %0d, %0d expected", band, k));
    finish(name);
  endtask

  // in lock, the tail override moves the oscillator 8 MHz; the loop follows it and holds lock with it, and
  // CODES reads the override
  task automatic sc_tail_ovr(string name);
    real tl, t;
    logic [7:0] r;
    int t0, t1;
    start(name, 153.125e6, 0.70);
    reg_wr(4'h0, 8'h00);      // no restart on loss: the band stays
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      t0 = int'(tail);
      t1 = (t0 == 3) ? 2 : t0 + 1;
      reg_wr(4'h2, 8'h80 | 8'(t1));
      #1000;                  // control and status each cross through a handshake
      if (int'(tail) != t1) fail($sformatf("tail %0d with the override at %0d", tail, t1));
      reg_rd(4'h2, r);
      if (r != (8'h80 | 8'(t1))) fail($sformatf("TAIL_OVR reads %02h", r));
      reg_rd(4'h6, r);
      if (r[5:4] != 2'(t1)) fail($sformatf("CODES reads %02h with the tail override", r));
      #5000;
      wait_lock(1'b1, 10000.0, t);
      if (t < 0) fail("no lock 15 us after the tail override");
      else hold_lock(1'b1, 5000.0, "with the tail override");
      reg_wr(4'h2, 8'h00);
      #300;
      if (int'(tail) != t0) fail($sformatf("tail %0d after the override, %0d expected", tail, t0));
      #5000;
      wait_lock(1'b1, 10000.0, t);
      if (t < 0) fail("no lock 15 us after the tail override was released");
    end
    finish(name);
  endtask

  // in lock, the hold override pulls vctrl to vmid and clears lock (no loss); on release the loop relocks on
  // the same band without a search
  task automatic sc_hold_ovr(string name);
    real tl, t;
    logic [7:0] r;
    int b0;
    start(name, 153.125e6, 0.70);
    cold_lock(name, tl);
    if (tl >= 0) begin
      #2000;
      b0 = int'(band);
      reg_wr(4'h3, 8'h81);
      wait_lock(1'b0, 1000.0, t);
      if (t < 0) fail("lock held with the hold override");
      #3000;
      if (!hold) fail("hold low with the hold override");
      if (vz < VMID - 0.02 || vz > VMID + 0.02) fail($sformatf("vctrl %0.3f V under the hold override", vz));
      reg_rd(4'h3, r);
      if (r != 8'h81) fail($sformatf("HOLD_OVR reads %02h", r));
      reg_rd(4'h4, r);
      if (r[1]) fail("the hold override flagged a loss of lock");
      reg_wr(4'h3, 8'h00);
      wait_lock(1'b1, 10000.0, t);
      if (t < 0) fail("no lock 10 us after the hold override was released");
      else if (int'(band) != b0 || dut.u_seq.state != dut.u_seq.S_RUN)
        fail($sformatf("band %0d, state %s after the hold override", band, dut.u_seq.state.name()));
      else hold_lock(1'b1, 15000.0, "after the hold override");
    end
    finish(name);
  endtask

  // every writable field reads back what was written; the override values act only with their enables
  task automatic sc_readback(string name);
    logic [7:0] r;
    logic [7:0] wr[4] = '{8'h02, 8'h0a, 8'h03, 8'h01};
    logic [7:0] rd[4];
    real tl;
    start(name, 153.125e6, 0.70);
    for (int a = 0; a < 4; a++) reg_wr(4'(a), wr[a]);
    for (int a = 0; a < 4; a++) begin
      reg_rd(4'(a), rd[a]);
      if (rd[a] != wr[a]) fail($sformatf("register %0h reads %02h after %02h", a, rd[a], wr[a]));
    end
    reg_wr(4'h0, 8'h01);      // restart, restart-on-loss off
    reg_rd(4'h0, r);
    if (r != 8'h00) fail($sformatf("CTRL reads %02h after a restart with restart-on-loss off", r));
    reg_wr(4'h0, 8'h02);
    for (int a = 9; a < 16; a++) begin
      reg_rd(4'(a), r);
      if (r != 8'h00) fail($sformatf("unused address %0h reads %02h", a, r));
    end
    t_rel = $realtime;
    cold_lock(name, tl);
    finish(name);
  endtask

  initial begin
    string only;
    if (!$value$plusargs("only=%s", only)) only = "";
    #100;
    if (only == "" || only == "cold_150")       sc_cold("cold_150", 150e6, 0.70);
    if (only == "" || only == "cold_156")       sc_cold("cold_156", 156.25e6, 0.60);
    if (only == "" || only == "dead_fb_stuck")  sc_dead_tank("dead_fb_stuck", 1);
    if (only == "" || only == "dead_fb_free")   sc_dead_tank("dead_fb_free", 2);
    if (only == "" || only == "fb_dead")        sc_fb_dead("fb_dead");
    if (only == "" || only == "ref_stop")       sc_ref_stop("ref_stop");
    if (only == "" || only == "ref_step")       sc_ref_step("ref_step");
    if (only == "" || only == "railed_fast")    sc_railed("railed_fast", 1'b0);
    if (only == "" || only == "railed_quiet")   sc_railed("railed_quiet", 1'b1);
    if (only == "" || only == "band_override")  sc_band_ovr("band_override");
    if (only == "" || only == "dr1_c_plus_1")   sc_dr1("dr1_c_plus_1", 9, 1'b1);
    if (only == "" || only == "perr_dirs")      sc_perr_dirs("perr_dirs");
    if (only == "" || only == "amp_drop")       sc_amp_drop("amp_drop");
    if (only == "" || only == "amp_slow_200")   sc_amp_slow("amp_slow_200", 156.25e6, 0.60);
    if (only == "" || only == "check_noise")    sc_check("check_noise");
    if (only == "" || only == "vbv_code0")      sc_vbv("vbv_code0", 0.85);
    if (only == "" || only == "vbv_code1")      sc_vbv("vbv_code1", 0.70);
    if (only == "" || only == "stale_window")   sc_stale("stale_window");
    if (only == "" || only == "nolock_retry")   sc_nolock("nolock_retry", 1'b1, 1'b1);
    if (only == "" || only == "nolock_fail")    sc_nolock("nolock_fail", 1'b0, 1'b1);
    if (only == "" || only == "nolock_fail_hold") sc_nolock("nolock_fail_hold", 1'b0, 1'b0);
    if (only == "" || only == "slip_2mhz")      sc_slip("slip_2mhz");
    if (only == "" || only == "count_torn")     sc_count_torn("count_torn");
    if (only == "" || only == "rol_reset")      sc_rol_reset("rol_reset");
    if (only == "" || only == "restart_twice")  sc_restart_twice("restart_twice");
    if (only == "" || only == "ref_lost_cal1")  sc_ref_lost_cal("ref_lost_cal1");
    if (only == "" || only == "band_end_0")     sc_band_end("band_end_0", 0);
    if (only == "" || only == "band_end_15")    sc_band_end("band_end_15", 15);
    if (only == "" || only == "dr1_b3")         sc_dr1("dr1_b3", 3, 1'b1);
    if (only == "" || only == "dr1_b12")        sc_dr1("dr1_b12", 12, 1'b0);
    if (only == "" || only == "tail_override")  sc_tail_ovr("tail_override");
    if (only == "" || only == "hold_override")  sc_hold_ovr("hold_override");
    if (only == "" || only == "reg_readback")   sc_readback("reg_readback");
    if (only == "" || only == "search_step1")   sc_search_step("search_step1", 1);
    if (only == "" || only == "search_step2")   sc_search_step("search_step2", 2);
    if (only == "" || only == "search_step3")   sc_search_step("search_step3", 3);
    $display("DONE %0d %0d", n_run, n_fail);
    $finish;
  end
endmodule
