// gear32to16: the 32-bit word at 125 MHz to 16 bits at 250 MHz (Caimux logic).
//
// The tree sends d16[0] first (tree16to2: ev, od, ev, ... = d0, d1, ..., d15), so the line
// order is word bit 0 first: d16 = word[15:0] on the clk250 edge after the word is taken, then
// word[31:16] on the next, which is the next clk125 edge.
// clk125 and clk250 come from one divider chain with a fixed phase: every rising clk125 edge
// comes with (a divider delay after) a rising clk250 edge. w_q is taken on clk125 and toggles
// tog; the clk250 side compares tog with its own copy of it one clk250 cycle old: they differ
// on the first clk250 edge after a clk125 edge (send the low half) and agree on the second
// (send the high half). The order holds from whatever cycles the two resets are released in,
// since tog_d copies tog within one clk250 cycle. Crossing timing: clk125 to clk250 is a
// half-period (4 ns) path; hold holds on the coincident edge because clk125 is divided from
// clk250 and so comes later.
`timescale 1ns / 1ps
module gear32to16 (
  input  logic        clk125,
  input  logic        clk250,
  input  logic        rst125_n,
  input  logic        rst250_n,
  input  logic [31:0] w,
  output logic        last,      // the last bit of the word being sent (word bit 31)
  output logic [15:0] d16
);
  logic [31:0] w_q;              // the word being sent
  logic        tog, tog_d;

  assign last = w_q[31];

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      w_q <= 32'd0;
      tog <= 1'b0;
    end else begin
      w_q <= w;
      tog <= ~tog;
    end
  end

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      tog_d <= 1'b0;
      d16   <= 16'd0;
    end else begin
      tog_d <= tog;
      d16   <= (tog != tog_d) ? w_q[15:0] : w_q[31:16];
    end
  end
endmodule
