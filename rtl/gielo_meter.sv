// The frequency meter, ref/2 domain: windows of 2^W_LOG2 ref/2 cycles, each the difference of two snapshots
// of the fb/2 domain's free-running count (gielo_fbdom).  `start` begins a new run: the first snapshot
// opens the first window; after that each boundary closes one window and opens the next, so the windows are
// contiguous.  `valid` pulses with `count` once a window's closing snapshot has returned.  `dead` pulses (and
// the meter stops) when a request goes unanswered for 2^W_LOG2 cycles: no fb/2 edge in it.  A run's windows
// are len_m1 + 1 cycles long, len_m1 as it was at `start` (the band search's first steps count shorter windows).
module gielo_meter #(
  parameter int W_LOG2 = 8          // the longest window, 256 cycles: +-1 count is +-0.39 %
) (
  input  logic        clk,          // ref/2
  input  logic        rst_n,
  input  logic        start,
  input  logic [W_LOG2-1:0] len_m1, // this run's window length - 1, read at start
  input  logic [11:0] snap,         // fb/2 domain, held while the ack is back
  input  logic        ack_s,        // fb/2 ack toggle through two flops
  output logic        req,          // toggle to the fb/2 domain
  output logic        valid,
  output logic        dead,
  output logic [11:0] count
);
  logic              want, armed, a_wait, ack_d, valid_r, dead_r;
  logic [W_LOG2-1:0] tmr, last;
  logic [W_LOG2:0]   pend;
  logic [11:0]       prev;
  logic              pending, ack_now;

  assign pending = req ^ ack_s;     // a request whose snapshot has not come back
  assign ack_now = ack_s ^ ack_d;   // a snapshot came back this cycle

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req <= 1'b0; want <= 1'b0; armed <= 1'b0; a_wait <= 1'b0; ack_d <= 1'b0;
      tmr <= '0; last <= '1; pend <= '0; prev <= '0; count <= '0; valid_r <= 1'b0; dead_r <= 1'b0;
    end else begin
      ack_d   <= ack_s;
      valid_r <= 1'b0;
      dead_r  <= 1'b0;
      pend    <= pending ? pend + 1'b1 : '0;
      if (start) begin
        want   <= 1'b1;
        last   <= len_m1;
        armed  <= 1'b0;
        a_wait <= 1'b0;
      end else begin
        if (ack_now) begin
          if (a_wait) begin
            prev    <= snap;
            a_wait  <= 1'b0;
          end else if (armed) begin
            count   <= snap - prev;
            prev    <= snap;
            valid_r <= 1'b1;
          end
        end
        if (pending && pend == {1'b0, {W_LOG2{1'b1}}}) begin
          dead_r <= 1'b1;         // a whole window without an answer
          want   <= 1'b0;
          armed  <= 1'b0;
          a_wait <= 1'b0;
        end else if (want) begin
          if (!pending) begin     // an older request answered (and ignored): open the first window
            req    <= ~req;
            want   <= 1'b0;
            armed  <= 1'b1;
            a_wait <= 1'b1;
            tmr    <= '0;
          end
        end else if (armed) begin
          tmr <= (tmr == last) ? '0 : tmr + 1'b1;
          if (tmr == last && !pending) req <= ~req;   // close this window and open the next
        end
      end
    end

  assign valid = valid_r && !start;
  assign dead  = dead_r && !start;
endmodule
