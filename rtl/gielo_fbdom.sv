// The fb/2 domain: the divide-by-two of fb, a free-running count of fb/2 edges with its snapshot on request,
// an activity bit for the ref/2 domain, and the reference watchdog (DR-5).
//   Snapshot: meas_req is a toggle from ref/2; on each change seen (two flops) the count is copied to snap
//   and meas_ack is set equal to the request, so the ref/2 domain reads snap only once the ack has returned,
//   while snap is held.  The count runs freely, so successive windows are contiguous and their errors
//   cancel in a sum.
//   Watchdog: ref_act toggles every two ref/2 cycles; if it stays unchanged for P_WD fb/2 cycles, ref_lost
//   rises and stays until the ref/2 domain, running again, answers with ref_ack.
module gielo_fbdom #(
  parameter int P_WD = 32          // fb/2 cycles without a ref/2 edge before ref_lost (plan: 32)
) (
  input  logic        fb,
  input  logic        arst_n,
  input  logic        meas_req,    // toggle, ref/2 domain
  input  logic        ref_act,     // toggles every two ref/2 cycles
  input  logic        ref_ack,     // level, ref/2 domain: it has seen ref_lost
  output logic [11:0] snap,        // held between an ack and the next request
  output logic        meas_ack,    // toggle, equal to meas_req once snap is taken
  output logic        fb_act,      // toggles every two fb/2 cycles
  output logic        ref_lost     // level, fb/2 domain
);
  logic rst_fb_n, fb2, rst_f_n;
  logic req_f, ract_f, rack_f, ract_d;
  logic [11:0] cnt;
  logic [$clog2(P_WD+1)-1:0] wd;

  gielo_rst_sync u_rst_fb (.clk(fb), .arst_n(arst_n), .rst_n(rst_fb_n));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) fb2 <= 1'b0;
    else           fb2 <= ~fb2;

  gielo_rst_sync u_rst_f (.clk(fb2), .arst_n(arst_n), .rst_n(rst_f_n));
  gielo_sync #(.W(3)) u_in (.clk(fb2), .rst_n(rst_f_n), .d({meas_req, ref_act, ref_ack}),
                            .q({req_f, ract_f, rack_f}));

  always_ff @(posedge fb2 or negedge rst_f_n)
    if (!rst_f_n) begin
      cnt      <= '0;
      snap     <= '0;
      meas_ack <= 1'b0;
      ract_d   <= 1'b0;
      wd       <= '0;
      ref_lost <= 1'b0;
    end else begin
      cnt      <= cnt + 12'd1;
      meas_ack <= req_f;
      if (req_f != meas_ack) snap <= cnt;
      ract_d   <= ract_f;
      if (ract_f != ract_d)   wd <= '0;
      else if (wd != P_WD[$bits(wd)-1:0]) wd <= wd + 1'b1;
      if (ract_f == ract_d && wd == P_WD[$bits(wd)-1:0] - 1'b1) ref_lost <= 1'b1;
      else if (rack_f)                                         ref_lost <= 1'b0;
    end

  assign fb_act = cnt[1];
endmodule
