// The model check's real-number side (specification, model_check): the loop of rnm_loop.sv without the
// logic, closed from t = 0 (cp_en, no hold, band 0 and tail 0 of a table that holds the fitted curve), the
// references and the detector settled (+settled=1), the VCO's start phase +ph0=, the reference stepping at
// +tstep= (s) to +fref2= or by +tlead= (s, its edges earlier).  Writes t, vctrl and the last offset every
// 100 ps to +wave= and ends at +tstop= (s).
`timescale 1ps/1fs
module check_tb;
  logic refclk, fb, perr, amp_ok;
  logic bias_en = 1'b1, bias_fast = 1'b0, ldo_en = 1'b1, vco_en = 1'b1, cp_en = 1'b1, hold = 1'b0;
  logic [3:0] band = 4'd0;
  logic [1:0] tail = 2'd0;
  rnm_loop loop (.refclk, .fb, .perr, .amp_ok, .bias_en, .bias_fast, .ldo_en, .vco_en, .cp_en, .hold,
                 .band, .tail);
  real tstop, tnow;
  int fd;
  string wave;
  initial begin
    if (!$value$plusargs("tstop=%f", tstop)) tstop = 3.0e-6;
    if (!$value$plusargs("wave=%s", wave)) wave = "rnm_wave.txt";
    fd = $fopen(wave, "w");
    forever begin
      #100;                                   // 100 ps
      tnow = $realtime * 1.0e-12;
      $fwrite(fd, "%.6e %.7f %.6e\n", tnow, loop.vctrl_o, loop.phase_err);
      if (tnow >= tstop) begin $fclose(fd); $finish; end
    end
  end
endmodule
