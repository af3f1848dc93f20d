// d_cosim wrapper of the Gielo logic: ngspice's vlnggen reorders ports, so the logic's ports are packed into
// one input vector and one output vector.  In the deck's instance line the first node of each list is the
// vector's top bit (d_cosim maps its port index 0 to the most significant bit).
//   din  [18:0] = {refclk, fb, rst_n, amp_ok, perr, reg_clk, reg_we, reg_addr[3:0], reg_wdata[7:0]}
//   dout [20:0] = {bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock, band[3:0], tail[1:0], reg_rdata[7:0]}
module gielo_cosim (
  input  wire [18:0] din,
  output wire [20:0] dout
);
  wire [7:0] reg_rdata;
  wire       bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock;
  wire [3:0] band;
  wire [1:0] tail;

  gielo_logic u_logic (
    .refclk(din[18]), .fb(din[17]), .rst_n(din[16]), .amp_ok(din[15]), .perr(din[14]),
    .reg_clk(din[13]), .reg_we(din[12]), .reg_addr(din[11:8]), .reg_wdata(din[7:0]),
    .reg_rdata(reg_rdata),
    .bias_en(bias_en), .bias_fast(bias_fast), .ldo_en(ldo_en), .vco_en(vco_en), .cp_en(cp_en),
    .hold(hold), .lock(lock), .band(band), .tail(tail));

  assign dout = {bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock, band, tail, reg_rdata};
endmodule
