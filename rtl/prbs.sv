// prbs: the seeded PRBS7 and PRBS31 word source, 32 bits a clk125 cycle.
`timescale 1ns / 1ps
module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        run,
  input  logic        mode31,     // 0 PRBS7, 1 PRBS31
  input  logic [30:0] seed,
  output logic [31:0] word
);
  logic [30:0] hist, hist_next, hist_seed;   // hist[30] the newest bit, hist[0] the oldest

  // the next 32 bits from a history, and the history after them
  function automatic logic [62:0] next32(input logic [30:0] h, input logic m31);
    logic [30:0] hh;
    logic [31:0] w;
    logic        b;
    hh = h;
    for (int i = 0; i < 32; i++) begin
      b    = m31 ? (hh[3] ^ hh[0]) : (hh[25] ^ hh[24]);
      w[i] = b;
      hh   = {b, hh[30:1]};
    end
    return {hh, w};
  endfunction

  assign {hist_next, word} = next32(hist, mode31);
  // an all-zero seed would lock the sequence at zero: all ones instead
  assign hist_seed = mode31 ? ((seed == 31'd0) ? 31'h7FFF_FFFF : seed)
                            : {((seed[6:0] == 7'd0) ? 7'h7F : seed[6:0]), 24'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    hist <= 31'h7FFF_FFFF;
    else if (load) hist <= hist_seed;
    else if (run)  hist <= hist_next;
  end
endmodule
