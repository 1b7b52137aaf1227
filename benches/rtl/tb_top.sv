// tb_top: the rtl bench's top (benches/rtl.py): ctrl_top, the bench's PRBS checker, and the
// lane's two clocks. Every other input is driven from Python (cocotb, benches/rtl/harness.py),
// which answers term_hi and dcc_hi from the loops' plant (model/loops.py).
`timescale 1ns / 1ps
module tb_top;
  // clk250 and clk125 from one chain, as the lane's dividers make them: every rising clk125
  // edge is a rising clk250 edge, set in the same process and time step
  logic clk250 = 1'b0;
  logic clk125 = 1'b0;
  initial begin
    forever begin
      #2 clk250 = 1'b1; clk125 = 1'b1;
      #2 clk250 = 1'b0;
      #2 clk250 = 1'b1; clk125 = 1'b0;
      #2 clk250 = 1'b0;
    end
  end

  logic        rst_n, we, term_hi, dcc_hi;
  logic [31:0] word;
  logic [3:0]  addr;
  logic [15:0] wdata;
  wire  [15:0] rdata, d16;
  wire  [4:0]  tcode, post;
  wire  [3:0]  pre;
  wire  [6:0]  dcc_code;
  wire         idle, edge_sel, swap, rep_en, cmp_clk, train_done;
  wire  [1:0]  train_err;

  ctrl_top dut (
    .clk125(clk125), .clk250(clk250), .rst_n(rst_n), .word(word),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .term_hi(term_hi), .dcc_hi(dcc_hi),
    .d16(d16), .tcode(tcode), .dcc_code(dcc_code), .post(post), .pre(pre), .idle(idle),
    .edge_sel(edge_sel), .swap(swap), .rep_en(rep_en), .cmp_clk(cmp_clk),
    .train_done(train_done), .train_err(train_err)
  );

  // the bench's checker on the line words, with its own reset
  logic        chk_rst_n, chk_en, chk_mode31;
  wire         chk_locked;
  wire  [15:0] chk_errors;
  prbs_check chk (
    .clk(clk250), .rst_n(chk_rst_n), .en(chk_en), .mode31(chk_mode31), .d(d16),
    .locked(chk_locked), .errors(chk_errors)
  );
endmodule
