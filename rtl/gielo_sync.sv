// Two-flop synchroniser: a level (or each bit of a toggle or level bundle whose bits change one at a time)
// into the clock domain of clk.  Reset asserts asynchronously; the output reads 0 in reset.
module gielo_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
