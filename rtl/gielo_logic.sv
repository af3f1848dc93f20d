// Gielo logic: start-up sequencer, amplitude calibration, band search, lock detector and register port of the
// receive-clock PLL (Gielo architecture, Logic, with the design review's DR-1, DR-4, DR-5, DR-9 and LR-1).
//
// Ports.  refclk is the reference (150 to 156.25 MHz); a flop on it gives ref/2, which runs the sequencer.
// fb is the divided oscillator (fref when locked); a flop on it gives fb/2, which runs the frequency counter
// and the reference watchdog.  rst_n asserts asynchronously and releases through a synchroniser in each
// domain.  amp_ok is the peak detector's comparator (asynchronous).  perr is the PFD's error flag, held for
// two reference cycles after any UP or DN pulse longer than 0.4 ns.  reg_clk, reg_we, reg_addr, reg_wdata,
// reg_rdata are the register port (write on a rising reg_clk with reg_we high; reg_rdata is the register at
// reg_addr, combinational).  Outputs: bias_en and bias_fast to the bias cell, ldo_en, vco_en, band[3:0] and
// tail[1:0] to the oscillator, cp_en and hold to the pump, lock to the chip.  All outputs are ref/2 flops;
// lock is cleared and hold forced by the fb/2 watchdog while the reference is lost.
//
// Register map (reg_clk; 4-bit address, 8-bit data; reset values in brackets):
//   0x0 CTRL      w bit0: 1 restarts the whole sequence (reads 0; a second write before the first has crossed
//                    is merged into it); rw bit1 restart-on-loss [1]
//   0x1 BAND_OVR  rw bit7 enable [0], bits3:0 band [0]
//   0x2 TAIL_OVR  rw bit7 enable [0], bits1:0 tail [0]
//   0x3 HOLD_OVR  rw bit7 enable [0], bit0 hold [0]; enable also forces cp_en high (pump on, by hand)
//   0x4 STATUS    r  bit0 lock (live), bit1 loss of lock (sticky until restart), bit2 amp_fail, bit3 fb_dead,
//                    bit4 ref_lost (live, fb/2 watchdog), bit5 reference was lost (sticky until restart)
//   0x5 STATE     r  bits3:0 sequencer state: 1 bias, 2 LDO, 3 amplitude, 4 bias settle, 5 band settle,
//                    6 search window, 7 check window, 8 run, 9 FAIL, 10 waiting for the reference
//   0x6 CODES     r  bits3:0 band, bits5:4 tail (as driven)
//   0x7 COUNT_LO  r  last window count bits 7:0 (256 = on target on a 256-cycle window; the search's first
//                    three steps count 128 cycles); 0x8 COUNT_HI r bits 3:0 = count 11:8.
//                    The count is held while the address is 0x7 or 0x8, so a reader steps to another address
//                    between two readings of it.
//
// Clock-domain crossings (every one; domains refclk, ref/2, fb, fb/2, reg_clk):
//   signal                     from -> to          scheme
//   rst_n                      pad  -> each domain async assert, release through two flops of that domain
//   amp_ok                     pad  -> ref/2       two flops; read in the last 4 cycles of each 24-cycle code
//                                                  (230 to 280 ns after vco_en or a tail change; >= 150 ns)
//   perr                       PFD  -> ref/2       two flops; the PFD holds it two reference cycles
//   meas_req (toggle)          ref/2 -> fb/2       two flops; snapshot request
//   meas_ack (toggle)          fb/2 -> ref/2       two flops; snap[11:0] held from the ack to the next request
//   snap[11:0]                 fb/2 -> ref/2       read only after its ack returned (handshake, held data)
//   fb_act (count bit 1)       fb/2 -> ref/2       two flops; fb alive if it changed within 16 cycles
//   ref_act (counter bit 1)    ref/2 -> fb/2       two flops; the watchdog's view of ref/2
//   ref_lost                   fb/2 -> ref/2       two flops; held until answered by ref_ack (four-phase)
//   ref_ack                    ref/2 -> fb/2       two flops
//   ref_lost                   fb/2 -> pads        gates lock (AND) and hold (OR) at once; both are levels
//   ref_lost, lock             -> reg_clk          two flops each, read live in STATUS
//   control bundle [11:0]      reg_clk -> ref/2    four-phase handshake with a holding register (gielo_bundle);
//                                                  it holds the registers' reset values until the first word
//   status bundle [25:0]       ref/2 -> reg_clk    four-phase handshake with a holding register (gielo_bundle)
//   refclk -> ref/2, fb -> fb/2                    divide-by-two flops: derived clocks, no crossing
module gielo_logic #(
  parameter int P_BIAS    = 38,
  parameter int P_LDO     = 75,
  parameter int P_CODE    = 24,
  parameter int P_BLANK   = 12,
  parameter int P_OKRUN   = 4,
  parameter int P_FAST    = 96,
  parameter int P_REL     = 16,
  parameter int P_SETTLE  = 16,
  parameter int W_LOG2    = 8,
  parameter int W_SRCH1   = 7,
  parameter int W_SRCH2   = 7,
  parameter int W_SRCH3   = 7,
  parameter int CHECK_WIN = 2,
  parameter int CHECK_TOL = 3,
  parameter int P_LOCK    = 64,
  parameter int P_WD      = 32
) (
  input  logic       refclk, fb, rst_n, amp_ok, perr,
  input  logic       reg_clk, reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock,
  output logic [3:0] band,
  output logic [1:0] tail
);
  logic rst_ref_n, ref2, rst_s_n, rst_r_n;
  logic amp_ok_s, perr_s, fb_act_s, ref_lost_s, meas_ack_s;
  logic meas_req, meas_ack, ref_act, ref_ack, fb_act, ref_lost;
  logic [11:0] snap, ctl_r, ctl_s;
  logic [25:0] status_s, status_r;
  logic hold_s, lock_s, lock_r, ref_lost_r, ctl_taken;

  // ref/2: a flop on refclk
  gielo_rst_sync u_rst_ref (.clk(refclk), .arst_n(rst_n), .rst_n(rst_ref_n));
  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n) ref2 <= 1'b0;
    else            ref2 <= ~ref2;
  gielo_rst_sync u_rst_s (.clk(ref2), .arst_n(rst_n), .rst_n(rst_s_n));

  gielo_sync #(.W(5)) u_sync_s (.clk(ref2), .rst_n(rst_s_n),
    .d({amp_ok, perr, fb_act, ref_lost, meas_ack}),
    .q({amp_ok_s, perr_s, fb_act_s, ref_lost_s, meas_ack_s}));

  // fb/2: counter, snapshots, reference watchdog
  gielo_fbdom #(.P_WD(P_WD)) u_fb (
    .fb(fb), .arst_n(rst_n), .meas_req(meas_req), .ref_act(ref_act), .ref_ack(ref_ack),
    .snap(snap), .meas_ack(meas_ack), .fb_act(fb_act), .ref_lost(ref_lost));

  gielo_seq #(.P_BIAS(P_BIAS), .P_LDO(P_LDO), .P_CODE(P_CODE), .P_BLANK(P_BLANK), .P_OKRUN(P_OKRUN),
              .P_FAST(P_FAST), .P_REL(P_REL), .P_SETTLE(P_SETTLE), .W_LOG2(W_LOG2),
              .W_SRCH1(W_SRCH1), .W_SRCH2(W_SRCH2), .W_SRCH3(W_SRCH3),
              .CHECK_WIN(CHECK_WIN), .CHECK_TOL(CHECK_TOL), .P_LOCK(P_LOCK)) u_seq (
    .clk(ref2), .rst_n(rst_s_n), .amp_ok_s(amp_ok_s), .perr_s(perr_s), .fb_act_s(fb_act_s),
    .ref_lost_s(ref_lost_s), .snap(snap), .meas_ack_s(meas_ack_s), .ctl(ctl_s),
    .meas_req(meas_req), .ref_act(ref_act), .ref_ack(ref_ack),
    .bias_en(bias_en), .bias_fast(bias_fast), .ldo_en(ldo_en), .vco_en(vco_en), .cp_en(cp_en),
    .hold(hold_s), .lock(lock_s), .band(band), .tail(tail), .status(status_s));

  // the watchdog acts at once, without the ref/2 clock (DR-5)
  assign lock = lock_s & ~ref_lost;
  assign hold = hold_s | ref_lost;

  // register port
  gielo_rst_sync u_rst_r (.clk(reg_clk), .arst_n(rst_n), .rst_n(rst_r_n));
  gielo_sync #(.W(2)) u_sync_r (.clk(reg_clk), .rst_n(rst_r_n), .d({lock, ref_lost}), .q({lock_r, ref_lost_r}));
  // the control bundle starts from the registers' reset values (restart-on-loss 1), so the sequencer has
  // them before the first handshake, and for good if reg_clk never runs
  gielo_bundle #(.W(12), .INIT(12'h400)) u_ctl (.clk_a(reg_clk), .rst_a_n(rst_r_n), .d_a(ctl_r),
                                               .clk_b(ref2), .rst_b_n(rst_s_n), .d_b(ctl_s), .taken(ctl_taken));
  /* verilator lint_off PINCONNECTEMPTY */
  gielo_bundle #(.W(26)) u_stat (.clk_a(ref2), .rst_a_n(rst_s_n), .d_a(status_s),
                                 .clk_b(reg_clk), .rst_b_n(rst_r_n), .d_b(status_r), .taken());
  /* verilator lint_on PINCONNECTEMPTY */
  gielo_regs u_regs (.clk(reg_clk), .rst_n(rst_r_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
                     .rdata(reg_rdata), .status(status_r), .lock_r(lock_r), .ref_lost_r(ref_lost_r),
                     .ctl_taken(ctl_taken), .ctl(ctl_r));
endmodule
