// prbs_check: the rtl bench's self-synchronising PRBS7 and PRBS31 checker on d16.
`timescale 1ns / 1ps
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,         // count this word (low: the history still follows d)
  input  logic        mode31,
  input  logic [15:0] d,
  output logic        locked,
  output logic [15:0] errors      // saturates at 0xFFFF
);
  logic [30:0] hist;              // hist[30] = newest received bit; a wrong bit counts 3 times
  logic [5:0]  nrx;               // bits received since reset, saturating at 32
  logic [30:0] hist_next;
  logic [4:0]  nerr;

  // the history after this word, and the number of bits that its taps did not predict
  function automatic logic [35:0] check16(input logic [30:0] h, input logic m31,
                                          input logic [15:0] din);
    logic [30:0] hh;
    logic [4:0]  n;
    logic        pred;
    hh = h;
    n  = 5'd0;
    for (int i = 0; i < 16; i++) begin
      pred = m31 ? (hh[3] ^ hh[0]) : (hh[25] ^ hh[24]);
      n    = n + {4'd0, pred ^ din[i]};
      hh   = {din[i], hh[30:1]};
    end
    return {n, hh};
  endfunction

  assign {nerr, hist_next} = check16(hist, mode31, d);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist   <= 31'd0;
      nrx    <= 6'd0;
      locked <= 1'b0;
      errors <= 16'd0;
    end else begin
      hist <= hist_next;
      if (nrx < 6'd32) nrx <= nrx + 6'd16;
      locked <= (nrx >= 6'd32);
      if (en && locked && errors != 16'hFFFF)
        errors <= (17'(errors) + 17'(nerr) > 17'hFFFF) ? 16'hFFFF : errors + 16'(nerr);
    end
  end
endmodule
