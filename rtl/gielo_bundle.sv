// A multi-bit bundle from domain a to domain b by a four-phase handshake, refreshed continuously: domain a
// loads d_a into a holding register and raises req; domain b sees req through two flops, copies the holding
// register (stable since req rose) and raises ack; a sees ack and drops req; b sees req low and drops ack;
// a sees ack low and loads again.  The holding register changes only while req and the returned ack are
// both low, so b never copies a changing word.  If clk_a stops, d_b keeps the last word delivered; if it
// never ran, d_b keeps INIT, which must be the reset value of d_a.  `taken` is high in the clk_a cycle whose
// edge loads the holding register.
module gielo_bundle #(
  parameter int W = 8,
  parameter logic [W-1:0] INIT = '0
) (
  input  logic         clk_a,
  input  logic         rst_a_n,
  input  logic [W-1:0] d_a,
  input  logic         clk_b,
  input  logic         rst_b_n,
  output logic [W-1:0] d_b,
  output logic         taken
);
  logic         req, ack, req_b, ack_a;
  logic [W-1:0] held;

  gielo_sync u_req (.clk(clk_b), .rst_n(rst_b_n), .d(req), .q(req_b));
  gielo_sync u_ack (.clk(clk_a), .rst_n(rst_a_n), .d(ack), .q(ack_a));

  always_ff @(posedge clk_a or negedge rst_a_n)
    if (!rst_a_n) begin
      req  <= 1'b0;
      held <= INIT;
    end else if (!req && !ack_a) begin
      held <= d_a;
      req  <= 1'b1;
    end else if (req && ack_a) begin
      req  <= 1'b0;
    end

  always_ff @(posedge clk_b or negedge rst_b_n)
    if (!rst_b_n) begin
      ack <= 1'b0;
      d_b <= INIT;
    end else if (req_b && !ack) begin
      d_b <= held;
      ack <= 1'b1;
    end else if (!req_b && ack) begin
      ack <= 1'b0;
    end

  assign taken = !req && !ack_a;
endmodule
