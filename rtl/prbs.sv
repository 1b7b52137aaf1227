// prbs: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a clk125 cycle (Caimux logic).
//
// Recurrences: PRBS7 b[n] = b[n-6] ^ b[n-7]; PRBS31 b[n] = b[n-28] ^ b[n-31]. word[i] is
// b[n+i]: bit 0 goes to the line first (gear32to16 and the tree send word bit 0 first).
// hist holds the last 31 bits of the sequence, hist[30] the newest (b[n-1]) and hist[0] the
// oldest (b[n-31]), so b[n-k] = hist[31-k]. Seeding follows the lane bench's PRBS7 reference:
// seed bit 0 is the oldest bit of the starting history (PRBS7 b[-7..-1] = seed[0..6]; PRBS31
// b[-31..-1] = seed[0..30]). A seed with all its used bits zero would lock the sequence at
// zero, so it is replaced by all ones.
// load holds the seed; run advances one word a cycle; word is the word that the current
// history starts, so the first word after load is b[0..31].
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
  logic [30:0] hist, hist_next, hist_seed;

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
  assign hist_seed = mode31 ? ((seed == 31'd0) ? 31'h7FFF_FFFF : seed)
                            : {((seed[6:0] == 7'd0) ? 7'h7F : seed[6:0]), 24'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    hist <= 31'h7FFF_FFFF;
    else if (load) hist <= hist_seed;
    else if (run)  hist <= hist_next;
  end
endmodule
