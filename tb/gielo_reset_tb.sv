`timescale 1ns / 1ps

// one copy of the logic with its start-up models, register walk and output sampler
module gielo_reset_case #(
  parameter bit  UNKNOWN_START = 1'b0,
  parameter real T_ASSERT      = 0.0,
  parameter real T_RELEASE     = 200.0,
  parameter real T_WALK        = 300.0,
  parameter int  N_SAMPLES     = 20000
) (
  input logic refclk,
  input logic reg_clk
);
  localparam real FC0       = 5.37e9;
  localparam real STEP      = 56e6;
  localparam real TAIL_PULL = -8e6;
  localparam real PK_SETTLE = 200.0;
  localparam int  N_BITS    = 21;

  logic       rst_n;
  logic       fb = 1'b0, amp_ok = 1'b0, perr = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock;
  wire  [3:0] band;
  wire  [1:0] tail;

  gielo_logic dut (
    .refclk(refclk), .fb(fb), .rst_n(rst_n), .amp_ok(amp_ok), .perr(perr),
    .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .bias_fast(bias_fast), .ldo_en(ldo_en), .vco_en(vco_en), .cp_en(cp_en),
    .hold(hold), .lock(lock), .band(band), .tail(tail));

  wire [N_BITS-1:0] outputs = {reg_rdata, bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock, band, tail};

  function automatic string output_name(int i);
    case (i)
      12: return "bias_en";
      11: return "bias_fast";
      10: return "ldo_en";
      9:  return "vco_en";
      8:  return "cp_en";
      7:  return "hold";
      6:  return "lock";
      default:
        if (i >= 13) return $sformatf("reg_rdata[%0d]", i - 13);
        else if (i >= 2) return $sformatf("band[%0d]", i - 2);
        else return $sformatf("tail[%0d]", i);
    endcase
  endfunction

  // reset
  // The low-start assertion is made at #0, after every process has reached its event control: an
  // edge-triggered asynchronous reset never sees a level that was already there when its process started.
  initial begin
    rst_n = 1'bx;
    if (UNKNOWN_START) #(T_ASSERT) rst_n = 1'b0;
    else #0 rst_n = 1'b0;
    #(T_RELEASE - T_ASSERT) rst_n = 1'b1;
  end

  // oscillator divided by 32, quiet until vco_en
  function automatic real fvco();
    int b, t;
    b = $isunknown(band) ? 8 : int'(band);
    t = $isunknown(tail) ? 0 : int'(tail);
    return FC0 - STEP * real'(b) + TAIL_PULL * real'(t);
  endfunction

  always begin
    if (vco_en === 1'b1) #(16.0e9 / fvco()) fb = ~fb;
    else begin
      fb = 1'b0;
      @(vco_en);
    end
  end

  // detector, settled 200 ns after vco_en or a tail change, trips from tail code 1
  real t_change = 0.0;
  always @(vco_en or tail) t_change = $realtime;
  always begin
    amp_ok = vco_en === 1'b1 && $realtime - t_change >= PK_SETTLE && !$isunknown(tail) && tail != 2'd0;
    #1;
  end

  // pfd, tri-state on refclk and fb
  // perr reads high at the two reference edges after an UP or DN pulse over 0.4 ns, so it stays high while
  // fb is quiet and UP never closes.
  bit  up = 1'b0, dn = 1'b0, long_pulse = 1'b0;
  real t_up = 0.0, t_dn = 0.0;
  int  perr_left = 0;

  always @(posedge refclk) begin
    if (dn) begin
      if ($realtime - t_dn > 0.4) long_pulse = 1'b1;
      dn = 1'b0;
    end else if (up) begin
      if ($realtime - t_up > 0.4) long_pulse = 1'b1;
    end else begin
      up = 1'b1;
      t_up = $realtime;
    end
    if (long_pulse) perr_left = 2;
    else if (perr_left > 0) perr_left--;
    long_pulse = 1'b0;
    perr = perr_left > 0;
  end

  always @(posedge fb) begin
    if (up) begin
      if ($realtime - t_up > 0.4) long_pulse = 1'b1;
      up = 1'b0;
    end else if (!dn) begin
      dn = 1'b1;
      t_dn = $realtime;
    end
  end

  // samples in the middle of every ns, clear of the stimulus edges
  // In the unknown start only the samples after the assertion count: before it no reset has acted, and the
  // flops hold the simulator's unknown start that this case sets up on purpose.
  int     instants = 0, unknown = 0, unknown_before = 0;
  real    t_counted = -1.0, t_first = -1.0;
  string  name_first = "";

  initial begin
    #0.5;
    repeat (N_SAMPLES) begin
      if ($realtime < T_ASSERT) begin
        for (int i = 0; i < N_BITS; i++) if ($isunknown(outputs[i])) unknown_before++;
      end else begin
        if (t_counted < 0.0) t_counted = $realtime;
        instants++;
        for (int i = 0; i < N_BITS; i++)
          if ($isunknown(outputs[i])) begin
            unknown++;
            if (t_first < 0.0) begin
              t_first = $realtime;
              name_first = output_name(i);
            end
          end
      end
      #1;
    end
  end

  // register walk
  int reads = 0, unknown_reads = 0, mismatches = 0;

  task automatic reg_read(input logic [3:0] addr, input bit check, input logic [7:0] want);
    logic [7:0] value;
    @(negedge reg_clk);
    reg_addr = addr;
    #5;
    value = reg_rdata;
    reads++;
    for (int i = 0; i < 8; i++) if ($isunknown(value[i])) unknown_reads++;
    if (check && !$isunknown(value) && value !== want) begin
      mismatches++;
      $display("  %m: register %h reads %h, %h written", addr, value, want);
    end
  endtask

  task automatic reg_write(input logic [3:0] addr, input logic [7:0] value);
    @(negedge reg_clk);
    reg_addr = addr;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge reg_clk);
    reg_we = 1'b0;
    reg_wdata = 8'd0;
  endtask

  // CTRL is written with bit 0 clear, since a restart would run the sequence again inside the window.
  // The overrides are enabled together for 300 ns, long enough to reach the outputs through the control
  // handshake, and put back before vco_en so that the calibration runs on the sequencer's own codes.
  initial begin
    #(T_WALK);
    for (int addr = 0; addr <= 8; addr++) reg_read(4'(addr), 1'b0, 8'h00);

    reg_write(4'h0, 8'h00);
    reg_read(4'h0, 1'b1, 8'h00);
    reg_write(4'h0, 8'h02);
    reg_read(4'h0, 1'b1, 8'h02);

    reg_write(4'h1, 8'h85);
    reg_write(4'h2, 8'h83);
    reg_write(4'h3, 8'h81);
    reg_read(4'h1, 1'b1, 8'h85);
    reg_read(4'h2, 1'b1, 8'h83);
    reg_read(4'h3, 1'b1, 8'h81);
    #300;
    if (!$isunknown({band, tail, hold, cp_en}) && {band, tail, hold, cp_en} != {4'd5, 2'd3, 1'b1, 1'b1})
    begin
      mismatches++;
      $display("  %m: overrides not at the outputs: band %b, tail %b, hold %b, cp_en %b", band, tail, hold, cp_en);
    end

    reg_write(4'h1, 8'h00);
    reg_write(4'h2, 8'h00);
    reg_write(4'h3, 8'h00);
    reg_read(4'h1, 1'b1, 8'h00);
    reg_read(4'h2, 1'b1, 8'h00);
    reg_read(4'h3, 1'b1, 8'h00);
  end

  task automatic report(input string name);
    $display("CASE %s from %0.1f ns: instants %0d bits %0d unknown %0d reads %0d unknown_reads %0d mismatches %0d",
             name, t_counted, instants, instants * N_BITS, unknown, reads, unknown_reads, mismatches);
    if (unknown > 0) $display("  %s: first unknown at %0.1f ns on %s", name, t_first, name_first);
    if (unknown_before > 0)
      $display("  %s: %0d unknown bit samples before the assertion, not counted", name, unknown_before);
  endtask
endmodule

module gielo_reset_tb;
  localparam real FREF = 156.25e6;
  localparam real T_END = 20000.0;

  logic refclk = 1'b0, reg_clk = 1'b0;
  always #(0.5e9 / FREF) refclk = ~refclk;
  always #10 reg_clk = ~reg_clk;

  gielo_reset_case #(.UNKNOWN_START(1'b0), .T_ASSERT(0.0), .T_RELEASE(200.0), .T_WALK(300.0))
    low_start (.refclk(refclk), .reg_clk(reg_clk));
  gielo_reset_case #(.UNKNOWN_START(1'b1), .T_ASSERT(100.0), .T_RELEASE(300.0), .T_WALK(400.0))
    unknown_start (.refclk(refclk), .reg_clk(reg_clk));

  initial begin
    #(T_END);
    low_start.report("low_start");
    unknown_start.report("unknown_start");
    $display("SUMMARY unknown_outputs %0d",
             low_start.unknown + low_start.unknown_reads + unknown_start.unknown + unknown_start.unknown_reads);
    $finish;
  end
endmodule
