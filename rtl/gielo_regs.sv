// The register port, reg_clk domain (the chip's clock, so status reads without a reference).  Map in
// gielo_logic.sv.  Control goes to ref/2 as a bundle (gielo_bundle); status comes back the same way, with
// lock and ref_lost each through two flops so that they read live even while the reference is stopped.
// A restart is one toggle of restart_t, and a second write before the bundle has taken the first is merged
// into it: two toggles in one word would cancel.  The count is copied only while the address is neither
// COUNT_LO nor COUNT_HI, so that the two halves always come from one window.
module gielo_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  wdata,        // bits 6:4 are not used
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  rdata,
  input  logic [25:0] status,     // from ref/2, through the bundle
  input  logic        lock_r,     // through two flops
  input  logic        ref_lost_r, // through two flops
  input  logic        ctl_taken,  // the bundle loads ctl at this edge
  output logic [11:0] ctl         // to ref/2, through the bundle
);
  logic       restart_t, restart_p, rol, band_en, tail_en, hold_en, hold_v;
  logic [11:0] count_v;
  logic [3:0] band_v;
  logic [1:0] tail_v;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart_t <= 1'b0; restart_p <= 1'b0; rol <= 1'b1;
      band_en <= 1'b0; band_v <= '0; tail_en <= 1'b0; tail_v <= '0; hold_en <= 1'b0; hold_v <= 1'b0;
      count_v <= '0;
    end else begin
      if (ctl_taken) restart_p <= 1'b0;
      if (addr != 4'h7 && addr != 4'h8) count_v <= status[11:0];
      if (we)
        case (addr)
          4'h0: begin
            if (wdata[0] && (!restart_p || ctl_taken)) begin
              restart_t <= ~restart_t;
              restart_p <= 1'b1;
            end
            rol <= wdata[1];
          end
          4'h1: begin band_en <= wdata[7]; band_v <= wdata[3:0]; end
          4'h2: begin tail_en <= wdata[7]; tail_v <= wdata[1:0]; end
          4'h3: begin hold_en <= wdata[7]; hold_v <= wdata[0]; end
          default: ;
        endcase
    end

  assign ctl = {restart_t, rol, band_en, band_v, tail_en, tail_v, hold_en, hold_v};

  // status = {loss, amp_fail, fb_dead, ref_seen, state[3:0], band[3:0], tail[1:0], count[11:0]}
  always_comb
    case (addr)
      4'h0: rdata = {6'd0, rol, 1'b0};
      4'h1: rdata = {band_en, 3'd0, band_v};
      4'h2: rdata = {tail_en, 5'd0, tail_v};
      4'h3: rdata = {hold_en, 6'd0, hold_v};
      4'h4: rdata = {2'd0, status[22], ref_lost_r, status[23], status[24], status[25], lock_r};
      4'h5: rdata = {4'd0, status[21:18]};
      4'h6: rdata = {2'd0, status[13:12], status[17:14]};
      4'h7: rdata = count_v[7:0];
      4'h8: rdata = {4'd0, count_v[11:8]};
      default: rdata = 8'd0;
    endcase
endmodule
