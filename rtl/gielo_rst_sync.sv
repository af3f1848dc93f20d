// Reset synchroniser: arst_n asserts rst_n at once (asynchronously) and releases it on the second rising edge
// of clk after arst_n rises, so every flop of the domain leaves reset on the same edge.
module gielo_rst_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);
  logic meta;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
endmodule
