// Activity for the logic's power: the routed netlist through reset, amplitude calibration, band search, the
// check window and lock, with refclk at 156.25 MHz (ref/2 at 78.125 MHz) and reg_clk at 50 MHz.  The dump
// covers the whole run.  Oscillator, detector and loop are behavioural, as in the logic's bench.
`timescale 1ns / 1ps

module activity_tb;
  reg        refclk = 1'b0, fb = 1'b0, rst_n = 1'b0, amp_ok = 1'b0, perr = 1'b0;
  reg        reg_clk = 1'b0, reg_we = 1'b0;
  reg  [3:0] reg_addr = 4'h4;
  reg  [7:0] reg_wdata = 8'h00;
  wire [7:0] reg_rdata;
  wire       bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock;
  wire [3:0] band;
  wire [1:0] tail;

  gielo_logic dut (
    .refclk(refclk), .fb(fb), .rst_n(rst_n), .amp_ok(amp_ok), .perr(perr),
    .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .bias_fast(bias_fast), .ldo_en(ldo_en), .vco_en(vco_en), .cp_en(cp_en),
    .hold(hold), .lock(lock), .band(band), .tail(tail));

  // oscillator: 16 bands 56 MHz apart, 5.0 GHz between bands 6 and 7; the tail code pulls it slightly
  localparam real FREF  = 156.25e6;
  localparam real FC0   = 5.37e9;
  localparam real STEP  = 56e6;
  localparam real TPULL = -8e6;
  localparam real TAU   = 400.0;          // ns, the closed loop pulling the oscillator onto 32 fref
  localparam real TRUN  = 40000.0;        // ns, the run's length

  real    f_free, f_loop = 0.0, t_loop = -1.0, t_code = 0.0;
  integer lock_ns = -1;

  always #3.2 refclk = ~refclk;
  always #10.0 reg_clk = ~reg_clk;

  // the oscillator's frequency: free-running at the band while hold is high, pulled to 32 fref once it falls
  always @(band or tail or vco_en or hold) begin
    f_free = FC0 - STEP * band + TPULL * tail;
    if (hold || !cp_en) t_loop = -1.0;
  end

  always @(negedge hold) if (cp_en) begin
    t_loop = $realtime;
    f_loop = f_free;
  end

  function real f_vco;
    input real now;
    begin
      if (!vco_en)            f_vco = 0.0;
      else if (t_loop < 0.0)  f_vco = f_free;
      else if (now - t_loop > 8.0 * TAU) f_vco = 32.0 * FREF;
      else f_vco = 32.0 * FREF + (f_loop - 32.0 * FREF) * $exp(-(now - t_loop) / TAU);
    end
  endfunction

  // fb = f_vco / 32, each half period from the frequency at its start
  initial forever begin
    if (f_vco($realtime) > 0.0) begin
      #(0.5e9 * 32.0 / f_vco($realtime)) fb = ~fb;
    end else begin
      fb = 1'b0;
      #1.0;
    end
  end

  // detector: 0.70 V at tail code 0, 1.25 times a code, trips at 0.82 V once 140 ns past a change
  always @(vco_en or tail) t_code = $realtime;
  always @(posedge refclk)
    amp_ok <= vco_en && ($realtime - t_code > 140.0) && (0.70 * (1.25 ** tail) >= 0.82);

  // PFD flag: raised while the loop pulls in, low once the phase has settled
  always @(posedge refclk)
    perr <= (t_loop >= 0.0) && ($realtime - t_loop < 5.0 * TAU);

  // register port: STATUS, STATE and CODES read in turn, no writes
  reg [5:0] reg_cycle = 6'd0;
  always @(posedge reg_clk) begin
    reg_cycle <= reg_cycle + 6'd1;
    if (reg_cycle == 6'd63) reg_addr <= (reg_addr == 4'h6) ? 4'h4 : reg_addr + 4'h1;
  end

  always @(posedge lock) if (lock_ns < 0) lock_ns = $time;

  initial begin
    if (!$test$plusargs("novcd")) begin
      $dumpfile("activity.vcd");
      $dumpvars(0, activity_tb.dut);
    end
    #100 rst_n = 1'b1;
    #(TRUN - 100.0);
    $display("ACTIVITY band %0d tail %0d lock %0d lock_us %0.2f", band, tail, lock, lock_ns / 1000.0);
    $finish;
  end
endmodule
