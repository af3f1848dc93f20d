// The ref/2 domain: start-up sequencer, amplitude calibration, band search with its check window, lock and
// loss of lock (Gielo architecture, Logic, with LR-1, DR-1, DR-4, DR-5, DR-9, CR-4 and CR-5).  Cycle counts
// are ref/2 cycles of 12.8 to 13.3 ns.  Inputs from other domains arrive here through the synchronisers
// listed in gielo_logic.sv; every output is a flop.
module gielo_seq #(
  parameter int P_BIAS    = 38,   // bias_en with bias_fast before ldo_en: 0.5 us
  parameter int P_LDO     = 75,   // LDO soft start before vco_en: 1.0 us (1.5 us in all); hold settles vctrl
  parameter int P_CODE    = 24,   // cycles each tail code is held (about 320 ns)
  parameter int P_BLANK   = 12,   // amp_ok never read in the first 12 cycles (>= 150 ns at 78.125 MHz) after
                                  // vco_en or a tail change: a minimum; the verdict reads come later still
  parameter int P_OKRUN   = 4,    // a code passes on amp_ok reading 1 in each of the last 4 cycles of its hold:
                                  // amp_ok as it was 18 to 21 cycles (230 to 280 ns) after the tail change, so a
                                  // detector that settles in 200 ns is read settled (Gielo architecture, pkdet)
  parameter int P_FAST    = 96,   // bias_fast high at least 96 cycles (1.23 to 1.28 us, 2.4 time constants)
                                  // after vco_en: the start's knock on vbv (0.149 V at tt, LR-1) relaxes with
                                  // fast's 0.51 us to 8 % before fast falls (without fast it takes 29 us); 96
                                  // is the longest calibration (four codes), so the worst start is not longer
  parameter int P_REL     = 16,   // bias_fast low this long before a window opens: the release step (LR-1)
  parameter int P_SETTLE  = 16,   // after each band step, before its window
  parameter int W_LOG2    = 8,    // window of 256 cycles; a count of 256 is on target
  parameter int W_SRCH1   = 7,    // the search's first three steps count 128 cycles (SR-4): they split 8, 4
  parameter int W_SRCH2   = 7,    // and 2 bands (about 9, 4.5 and 2.2 %), and a count of 128 reads +-0.8 %, so
  parameter int W_SRCH3   = 7,    // a wrong bit needs the target within a count of the band read, which the
                                  // c/c+1 choice and the check then mend; the last step counts 256.  Not 64:
                                  // a band read early can be c or c+1 of the c/c+1 choice, and its count, +-4
                                  // of 256 scaled from 64 cycles, then loses DR-1's case (a target 5 MHz
                                  // from c+1 or c, the other about 1 % off).  Each is at least 6 (the scaled
                                  // counts below are 14 bits)
  parameter int CHECK_WIN = 2,    // the check reads up to two contiguous windows (512 cycles, +-1 in 512)
  parameter int CHECK_TOL = 3,    // and moves the band one code, once, if their sum is off 512 by more than 3,
                                  // i.e. by more than 1.5 counts of 256 (28.7 MHz at 4.9 GHz, half a band
                                  // step); a true 1.1 counts reads 2 or 3 and never moves it (DR-9)
  parameter int P_LOCK    = 64,   // successive cycles with perr low and fb alive for lock
  parameter int LOL_HITS  = 4,    // loss of lock: perr in 4 ...
  parameter int LOL_WIN   = 16,   // ... of the last 16 cycles
  parameter int SUM_LIM   = 2,    // or the running sum of (count - 256) leaving +-2
  parameter int NOLOCK_WIN = 4,   // no lock within 4 windows of hold release is a loss of lock too
  parameter int LOSS_MAX  = 3,    // and the third loss in a row without lock ends in FAIL
  parameter int P_ALIVE   = 16    // fb alive: its activity bit changed within 16 cycles
) (
  input  logic        clk,          // ref/2
  input  logic        rst_n,        // synchronised release
  input  logic        amp_ok_s, perr_s, fb_act_s, ref_lost_s,   // through two flops each
  input  logic [11:0] snap,         // fb/2 snapshot, read only after its ack
  input  logic        meas_ack_s,
  input  logic [11:0] ctl,          // control bundle from the registers (see gielo_logic.sv)
  output logic        meas_req, ref_act, ref_ack,
  output logic        bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock,
  output logic [3:0]  band,
  output logic [1:0]  tail,
  output logic [25:0] status        // to the registers
);
  typedef enum logic [3:0] {
    S_BIAS = 4'd1, S_LDO = 4'd2, S_AMP = 4'd3, S_REL = 4'd4, S_SSET = 4'd5, S_SWIN = 4'd6,
    S_CHKW = 4'd7, S_RUN = 4'd8, S_FAIL = 4'd9, S_REFW = 4'd10
  } state_t;
  localparam logic [11:0] TARGET = 12'd1 << W_LOG2;
  localparam logic [13:0] TARGET14 = 14'd1 << W_LOG2;
  // the verdict reads: the last P_OKRUN cycles of each hold, never before the P_BLANK minimum
  localparam int P_RD = (P_CODE - P_OKRUN > P_BLANK + 1) ? P_CODE - P_OKRUN : P_BLANK + 1;
  localparam logic signed [14:0] CHK_TGT = 15'(CHECK_WIN) * 15'(1 << W_LOG2);
  localparam logic signed [14:0] CHK_TOL = 15'(CHECK_TOL);
  // the first check window alone decides when the whole reading could not: a true offset x (counts of 256) reads
  // d1 in (x - 1, x + 1) there and CHECK_WIN x +- 1 in all, so |d1| >= CHK_MOVE1 always moves and |d1| <=
  // CHK_KEEP1 never does (3 and 0 for two windows and 3 counts); the other readings wait for the second window
  localparam logic signed [14:0] CHK_MOVE1 = 15'((CHECK_TOL + CHECK_WIN) / CHECK_WIN + 1);
  localparam logic signed [14:0] CHK_KEEP1 = 15'((CHECK_TOL - CHECK_WIN) / CHECK_WIN);

  // control bundle fields
  logic       c_restart, c_rol, c_band_en, c_tail_en, c_hold_en, c_hold;
  logic [3:0] c_band;
  logic [1:0] c_tail;
  assign {c_restart, c_rol, c_band_en, c_band, c_tail_en, c_tail, c_hold_en, c_hold} = ctl;

  state_t      state;
  logic [7:0]  tmr, ftmr;           // ftmr: cycles since vco_en, while bias_fast settles vbv
  logic        cal_ok;              // this calibration has its code; bias_fast still settling
  logic [1:0]  chk_n;               // check windows read
  logic signed [14:0] chk_sum;      // their counts, summed
  logic signed [14:0] d1;           // the first check window's count - 256
  logic [2:0]  okrun;
  logic        pass2;
  logic [3:0]  code, bitm, band_s;
  logic [1:0]  tail_s;
  logic        hold_s, cp_en_s;
  logic [11:0] last_count;
  logic [13:0] cnt_fast, cnt_slow;  // the search's counts scaled to a 2^W_LOG2 window
  logic [3:0]  w_srch, w_now;       // log2 of this search step's window, and of the window the meter opens
  logic [13:0] n_count;             // the window's count scaled to a 2^W_LOG2 window
  logic        s_fast;              // the search window read fast: its count above the window's length
  logic        have_fast, have_slow;
  logic        amp_fail, fb_dead, loss, ref_seen, cal_redo;
  logic        restart_d, ref_lost_d, fba_d;
  logic [4:0]  alive_tmr;
  logic        fb_alive;
  logic [6:0]  lk_cnt;
  logic [LOL_WIN-2:0] perr_hist;     // the last 15 readings; with perr_s, 16
  logic signed [13:0] sum, sum_next;
  localparam logic signed [13:0] LIM = 14'(SUM_LIM);
  logic [2:0]  nl_win;               // windows without lock since hold release or the last loss
  logic [1:0]  loss_n;               // losses in a row without lock
  logic        run_closed, run_closed_d, nolock, lost;
  logic [1:0]  rc;
  logic        m_start, m_valid, m_dead;
  logic [11:0] m_count;
  logic        closed, lock_active, lol_perr, lol_sum, lol;

  // the search step's window by the bit it decides; check and run windows are 2^W_LOG2 long
  always_comb
    case (bitm)
      4'b1000: w_srch = 4'(W_SRCH1);
      4'b0100: w_srch = 4'(W_SRCH2);
      4'b0010: w_srch = 4'(W_SRCH3);
      default: w_srch = 4'(W_LOG2);
    endcase
  assign w_now   = (state == S_SSET || state == S_SWIN) ? w_srch : 4'(W_LOG2);
  assign n_count = 14'(m_count) << (4'(W_LOG2) - w_now);
  assign s_fast  = n_count > TARGET14;

  gielo_meter #(.W_LOG2(W_LOG2)) u_meter (
    .clk(clk), .rst_n(rst_n), .start(m_start), .len_m1(W_LOG2'((1 << w_now) - 1)),
    .snap(snap), .ack_s(meas_ack_s),
    .req(meas_req), .valid(m_valid), .dead(m_dead), .count(m_count));

  // the run's windows, its running sum and the wait for lock all start when the loop closes in RUN
  assign run_closed = state == S_RUN && closed;
  assign nolock     = run_closed && m_valid && !lock && nl_win == 3'(NOLOCK_WIN - 1);
  assign lost       = lol || nolock;

  // fb alive: its activity bit changed within P_ALIVE cycles
  assign fb_alive = alive_tmr < 5'(P_ALIVE);
  // the loop is closed when the pump runs and is not held (by the sequencer or by the override)
  assign closed = cp_en && !hold;
  // lock and loss of lock never read amp_ok (an amplitude that moves after calibration must not drop a loop
  // that stays in phase): perr, fb alive and the count only
  assign lock_active = closed && fb_alive && state != S_FAIL && state != S_REFW;
  assign lol_perr = $countones({perr_hist[LOL_WIN-2:0], perr_s}) >= LOL_HITS;
  assign sum_next = sum + $signed({2'b00, m_count}) - $signed({2'b00, TARGET});
  assign lol_sum  = m_valid && (sum_next > LIM || sum_next < -LIM);
  assign lol      = lock && (lol_perr || lol_sum);
  assign d1       = $signed({3'b000, m_count}) - $signed({3'b000, TARGET});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_BIAS; tmr <= '0; ftmr <= '0; cal_ok <= 1'b0; okrun <= '0; pass2 <= 1'b0;
      chk_n <= '0; chk_sum <= '0;
      code <= '0; bitm <= 4'b1000; band_s <= 4'b1000; tail_s <= '0; hold_s <= 1'b0; cp_en_s <= 1'b0;
      cnt_fast <= '0; cnt_slow <= '0; last_count <= '0; have_fast <= 1'b0; have_slow <= 1'b0;
      amp_fail <= 1'b0; fb_dead <= 1'b0; loss <= 1'b0; ref_seen <= 1'b0; cal_redo <= 1'b0;
      nl_win <= '0; loss_n <= '0; run_closed_d <= 1'b0;
      restart_d <= 1'b0; ref_lost_d <= 1'b0; fba_d <= 1'b0; alive_tmr <= 5'd31;
      lk_cnt <= '0; perr_hist <= '0; sum <= '0; rc <= '0; m_start <= 1'b0;
      bias_en <= 1'b0; bias_fast <= 1'b0; ldo_en <= 1'b0; vco_en <= 1'b0;
      cp_en <= 1'b0; hold <= 1'b0; lock <= 1'b0; band <= 4'b1000; tail <= '0; ref_ack <= 1'b0;
    end else begin
      rc         <= rc + 2'd1;
      restart_d  <= c_restart;
      ref_lost_d <= ref_lost_s;
      ref_ack    <= ref_lost_s;                 // four-phase answer to the fb/2 watchdog
      fba_d      <= fb_act_s;
      if (fb_act_s != fba_d) alive_tmr <= '0;
      else if (alive_tmr != 5'd31) alive_tmr <= alive_tmr + 5'd1;
      m_start    <= 1'b0;
      tmr        <= tmr + 8'd1;
      if (m_valid) last_count <= m_count;

      // ---- running sum from hold release, kept across lock changes ----
      run_closed_d <= run_closed;
      if (run_closed && !run_closed_d) m_start <= 1'b1;
      if (!run_closed) begin
        sum    <= '0;
        nl_win <= '0;
      end else if (m_valid) begin
        sum    <= sum_next;
        nl_win <= (lock || nolock) ? '0 : nl_win + 3'd1;
      end

      // ---- lock and loss of lock (wherever the loop is closed) ----
      perr_hist <= {perr_hist[LOL_WIN-3:0], perr_s};
      if (!lock_active) begin
        lock   <= 1'b0;
        lk_cnt <= '0;
      end else if (!lock) begin
        if (perr_s) lk_cnt <= '0;
        else if (lk_cnt != 7'(P_LOCK - 1)) lk_cnt <= lk_cnt + 7'd1;
        else if (sum <= LIM && sum >= -LIM) begin
          lock      <= 1'b1;
          perr_hist <= '0;
          loss_n    <= '0;
        end
      end else if (lol) begin
        lock   <= 1'b0;
        lk_cnt <= '0;
      end
      if (lost) begin
        loss <= 1'b1;
        if (loss_n != 2'(LOSS_MAX - 1)) loss_n <= loss_n + 2'd1;
      end

      // ---- sequencer ----
      case (state)
        S_BIAS: begin
          bias_en <= 1'b1; bias_fast <= 1'b1;
          if (tmr == 8'(P_BIAS - 1)) begin
            state <= S_LDO; tmr <= '0;
            ldo_en <= 1'b1; cp_en_s <= 1'b1; hold_s <= 1'b1;    // hold brings vctrl to vmid
          end
        end
        S_LDO:
          if (tmr == 8'(P_LDO - 1)) begin
            state <= S_AMP; tmr <= '0; ftmr <= '0; cal_ok <= 1'b0; okrun <= '0; tail_s <= '0;
            vco_en <= 1'b1;                                        // bias_fast still high (LR-1)
          end
        S_AMP: begin
          bias_fast <= 1'b1;
          if (ftmr != 8'hff) ftmr <= ftmr + 8'd1;
          if (cal_ok) begin
            // the code is kept; bias_fast stays high until vbv has had P_FAST cycles since vco_en (LR-1)
            if (ftmr >= 8'(P_FAST - 1)) begin
              state <= S_REL; tmr <= '0; bias_fast <= 1'b0;
            end
          end else begin
            // the synchronised reading at tmr is amp_ok as it was tmr - 2 cycles after the tail output
            // changed (tmr - 1 after vco_en); only the last P_OKRUN readings of the hold count
            if (tmr >= 8'(P_RD)) okrun <= amp_ok_s ? okrun + 3'd1 : '0;
            if (tmr == 8'(P_CODE - 1)) begin
              if (amp_ok_s && okrun == 3'(P_OKRUN - 1)) begin
                // this code trips: keep it
                if (ftmr >= 8'(P_FAST - 1)) begin
                  state <= S_REL; tmr <= '0; bias_fast <= 1'b0;
                end else cal_ok <= 1'b1;
              end else if (tail_s == 2'd3) begin
                state <= S_FAIL; amp_fail <= 1'b1;             // code 3 never trips
              end else begin
                tail_s <= tail_s + 2'd1; tmr <= '0; okrun <= '0;
              end
            end
          end
        end
        S_REL:
          if (tmr == 8'(P_REL - 1)) begin
            tmr <= '0;
            if (pass2) begin
              state <= S_CHKW; m_start <= 1'b1; chk_n <= '0; chk_sum <= '0;
            end else begin
              state <= S_SSET; code <= '0; bitm <= 4'b1000; band_s <= 4'b1000;
              have_fast <= 1'b0; have_slow <= 1'b0;
            end
          end
        S_SSET:
          if (tmr == 8'(P_SETTLE - 1)) begin
            state <= S_SWIN; m_start <= 1'b1;
          end
        S_SWIN:
          if (m_dead) begin
            state <= S_FAIL; fb_dead <= 1'b1;
          end else if (m_valid) begin
            // a count above the window's length reads fast: more capacitance, keep the bit
            if (s_fast) begin
              code <= code | bitm; cnt_fast <= n_count; have_fast <= 1'b1;
            end else begin
              cnt_slow <= n_count; have_slow <= 1'b1;
            end
            tmr <= '0;
            if (bitm == 4'b0001) begin
              // c is the last band that read fast, c + 1 the last that read slow: keep the nearer (DR-1), on
              // counts scaled to one window length (an earlier step's count of 64 reads +-4 of 256)
              state <= S_AMP; pass2 <= 1'b1; okrun <= '0; tail_s <= '0; bias_fast <= 1'b1;
              cal_ok <= 1'b0; ftmr <= 8'hff;                        // no vco_en knock: no wait (LR-1)
              if (s_fast) begin
                band_s <= code | bitm;                              // c = 15 or c + 1 read slow earlier
                if (have_slow && (TARGET14 - cnt_slow) < (n_count - TARGET14)) band_s <= (code | bitm) + 4'd1;
              end else begin
                band_s <= code;                                     // c + 1 = code | 1 read slow just now
                if (have_fast && (TARGET14 - n_count) < (cnt_fast - TARGET14)) band_s <= code | bitm;
              end
            end else begin
              state <= S_SSET; bitm <= bitm >> 1;
              band_s <= (s_fast ? (code | bitm) : code) | (bitm >> 1);
            end
          end
        S_CHKW:
          if (m_dead) begin
            state <= S_FAIL; fb_dead <= 1'b1;
          end else if (m_valid) begin
            // the check on the chosen band after the second calibration (DR-9): CHECK_WIN contiguous
            // windows summed, so the reading's +-1 count is +-1 in 256 CHECK_WIN; the same verdict is taken
            // after the first window where that window already fixes it
            chk_sum <= chk_sum + $signed({3'b000, m_count});
            chk_n   <= chk_n + 2'd1;
            if (chk_n == '0 && CHECK_WIN > 1 && CHK_KEEP1 >= 0 && d1 <= CHK_KEEP1 && d1 >= -CHK_KEEP1) begin
              state <= S_RUN; hold_s <= 1'b0; tmr <= '0;                        // on target: keep
            end else if (chk_n == '0 && CHECK_WIN > 1 && (d1 >= CHK_MOVE1 || d1 <= -CHK_MOVE1)) begin
              if (d1 > 0 && band_s != 4'd15) band_s <= band_s + 4'd1;             // far off: move now
              else if (d1 < 0 && band_s != 4'd0) band_s <= band_s - 4'd1;
              state <= S_RUN; hold_s <= 1'b0; tmr <= '0;
            end else if (chk_n == 2'(CHECK_WIN - 1)) begin
              if (chk_sum + $signed({3'b000, m_count}) > CHK_TGT + CHK_TOL && band_s != 4'd15)
                band_s <= band_s + 4'd1;
              else if (chk_sum + $signed({3'b000, m_count}) < CHK_TGT - CHK_TOL && band_s != 4'd0)
                band_s <= band_s - 4'd1;
              state <= S_RUN; hold_s <= 1'b0; tmr <= '0;
            end
          end
        S_RUN:
          if (m_dead) begin
            state <= S_FAIL; fb_dead <= 1'b1;
          end else if (lost && loss_n == 2'(LOSS_MAX - 1)) begin
            state <= S_FAIL;                                               // the third loss without lock
          end else if (lost && c_rol) begin
            state <= S_REL; hold_s <= 1'b1; pass2 <= 1'b0; tmr <= '0;   // restart the search
          end
        S_REFW: begin
          hold_s <= 1'b1;
          if (!ref_lost_s && !ref_lost_d) begin
            tmr <= '0; pass2 <= 1'b0; cal_redo <= 1'b0;
            if (cal_redo) begin
              // lost in the first calibration: run it again, with bias_fast its full time after vco_en (LR-1)
              state <= S_AMP; ftmr <= '0; cal_ok <= 1'b0; okrun <= '0; tail_s <= '0; bias_fast <= 1'b1;
            end else state <= S_REL;                                       // search again
          end
        end
        S_FAIL: begin                                                    // until a restart
          hold_s <= 1'b1; bias_fast <= 1'b0;
        end
        default: state <= S_FAIL;
      endcase

      // a reference that was lost and came back: search again (the fb/2 watchdog already cleared lock)
      if (ref_lost_s && !ref_lost_d && state != S_FAIL && state != S_BIAS && state != S_LDO) begin
        state <= S_REFW; hold_s <= 1'b1; ref_seen <= 1'b1; bias_fast <= 1'b0; tmr <= '0;
        cal_redo <= state == S_AMP && !pass2;
      end
      // a restart from the registers: the whole sequence again, flags cleared
      if (c_restart != restart_d) begin
        state <= S_BIAS; tmr <= '0; pass2 <= 1'b0; band_s <= 4'b1000; tail_s <= '0;
        hold_s <= 1'b0; cp_en_s <= 1'b0; ldo_en <= 1'b0; vco_en <= 1'b0; bias_fast <= 1'b1;
        amp_fail <= 1'b0; fb_dead <= 1'b0; loss <= 1'b0; ref_seen <= 1'b0; cal_redo <= 1'b0;
        lock <= 1'b0; lk_cnt <= '0; loss_n <= '0;
      end

      // outputs, with the register overrides
      cp_en <= cp_en_s || c_hold_en;
      hold  <= c_hold_en ? c_hold : hold_s;
      band  <= c_band_en ? c_band : band_s;
      tail  <= c_tail_en ? c_tail : tail_s;
    end

  assign ref_act = rc[1];
  assign status  = {loss, amp_fail, fb_dead, ref_seen, state, band, tail, last_count};
endmodule
