// gear32to16: the 32-bit word at 125 MHz to 16 bits at 250 MHz, word bit 0 first.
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
  logic        tog, tog_d;        // differ on the first clk250 edge after a clk125 edge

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
