// Cold start of the real-number loop with the logic (gielo_logic): reset released at t_rel; the run ends at
// the first reference cycle with lock high and the last two fb - ref offsets within 50 ps (specification,
// cold_start), or at +tmax= (s) without lock.  Prints one line `RESULT ...` for model/rnm/run.py.
// +trace=file writes t, vctrl, f, phase error, band, tail, lock, hold at every reference edge.
`timescale 1ps/1fs
module rnm_tb;
  logic refclk, fb, perr, amp_ok;
  logic bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock;
  logic [3:0] band;
  logic [1:0] tail;
  logic [7:0] reg_rdata;
  logic rst_n = 1'b0;
  logic reg_clk = 1'b0;

  rnm_loop loop (.refclk, .fb, .perr, .amp_ok, .bias_en, .bias_fast, .ldo_en, .vco_en, .cp_en, .hold,
                 .band, .tail);
  gielo_logic logic_i (.refclk, .fb, .rst_n, .amp_ok, .perr, .reg_clk, .reg_we(1'b0), .reg_addr(4'd0),
                       .reg_wdata(8'd0), .reg_rdata, .bias_en, .bias_fast, .ldo_en, .vco_en, .cp_en, .hold,
                       .lock, .band, .tail);

  real t_rel, tmax, tlock_flag, err_flag, err_prev, tnow;
  int  fd;
  string trace;
  logic lock_seen, band_set;
  int  band_at_hold;

  always #20000 reg_clk = ~reg_clk;        // 25 MHz register clock (the chip's), idle port

  initial begin
    t_rel = 100.0e-9;
    if (!$value$plusargs("tmax=%f", tmax)) tmax = 80.0e-6;
    fd = 0;
    if ($value$plusargs("trace=%s", trace)) fd = $fopen(trace, "w");
    lock_seen = 1'b0; err_prev = 1.0; tlock_flag = -1.0; err_flag = 0.0;
    #(t_rel * 1.0e12);
    rst_n = 1'b1;
  end

  always @(posedge refclk) begin
    tnow = $realtime * 1.0e-12;
    if (fd != 0)
      $fwrite(fd, "%.6e %.6f %.6e %.4e %0d %0d %0d %0d\n", tnow, loop.vctrl_o, loop.f_o, loop.phase_err,
              band, tail, lock, hold);
    if (lock && !lock_seen) begin
      lock_seen = 1'b1; tlock_flag = tnow - t_rel; err_flag = loop.phase_err;
    end
    if (lock && lock_seen && (loop.phase_err <= 50.0e-12 && loop.phase_err >= -50.0e-12)
        && (err_prev <= 50.0e-12 && err_prev >= -50.0e-12)) begin
      $display("RESULT lock t_us=%.4f flag_us=%.4f err_at_flag_ps=%.2f err_ps=%.2f band=%0d tail=%0d vctrl=%.4f state=%0d",
               (tnow - t_rel) * 1.0e6, tlock_flag * 1.0e6, err_flag * 1.0e12, loop.phase_err * 1.0e12, band, tail,
               loop.vctrl_o, reg_rdata[6]);
      if (fd != 0) $fclose(fd);
      $finish;
    end
    if (lock_seen && !lock) lock_seen = 1'b0;
    err_prev = loop.phase_err;
    if (tnow - t_rel > tmax) begin
      $display("RESULT nolock t_us=%.4f band=%0d tail=%0d vctrl=%.4f lock=%0d err_ps=%.2f fail=%0d",
               (tnow - t_rel) * 1.0e6, band, tail, loop.vctrl_o, lock, loop.phase_err * 1.0e12, reg_rdata[6]);
      if (fd != 0) $fclose(fd);
      $finish;
    end
  end
endmodule
