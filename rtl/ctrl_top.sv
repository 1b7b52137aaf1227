// ctrl_top: the logic of the Caimux lane, on the clocks of the lane's divider chain.
`timescale 1ns / 1ps
module ctrl_top (
  input  logic        clk125,
  input  logic        clk250,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  input  logic        term_hi,
  input  logic        dcc_hi,
  output logic [15:0] d16,
  output logic [4:0]  tcode,
  output logic [6:0]  dcc_code,
  output logic [4:0]  post,
  output logic [3:0]  pre,
  output logic        idle,
  output logic        edge_sel,
  output logic        swap,
  output logic        rep_en,
  output logic        cmp_clk,
  output logic        train_done,
  output logic [1:0]  train_err
);
  localparam logic [1:0] SRC_PRBS7 = 2'd1, SRC_PRBS31 = 2'd2;

  // resets: asserted at once, released on each domain's clock
  logic rst125_n, rst250_n;
  sync2 u_rst125 (.clk(clk125), .rst_n(rst_n), .d(1'b1), .q(rst125_n));
  sync2 u_rst250 (.clk(clk250), .rst_n(rst_n), .d(1'b1), .q(rst250_n));

  // StrongARM decisions into clk125
  logic term_s, dcc_s;
  sync2 u_sync_term (.clk(clk125), .rst_n(rst125_n), .d(term_hi), .q(term_s));
  sync2 u_sync_dcc  (.clk(clk125), .rst_n(rst125_n), .d(dcc_hi),  .q(dcc_s));

  // registers
  logic        go, reg_mode;
  logic [1:0]  src;
  logic [4:0]  tcode_reg, post_reg;
  logic [3:0]  pre_reg;
  logic [6:0]  dcode_reg;
  logic [7:0]  dcc_wait, tmo;
  logic [3:0]  term_wait;
  logic [30:0] seed;
  logic [15:0] status, ttrip, dtrip, tcyc;

  regs u_regs (
    .clk(clk125), .rst_n(rst125_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .go(go), .reg_mode(reg_mode), .idle(idle), .src(src),
    .tcode_reg(tcode_reg), .dcode_reg(dcode_reg), .post_reg(post_reg), .pre_reg(pre_reg),
    .dcc_wait(dcc_wait), .term_wait(term_wait), .tmo(tmo), .seed(seed),
    .status(status), .codes({1'b0, dcc_code, 3'd0, tcode}), .ttrip(ttrip), .dtrip(dtrip),
    .tcyc(tcyc)
  );

  train u_train (
    .clk(clk125), .rst_n(rst125_n), .go(go), .reg_mode(reg_mode),
    .tcode_reg(tcode_reg), .dcode_reg(dcode_reg), .post_reg(post_reg), .pre_reg(pre_reg),
    .dcc_wait(dcc_wait), .term_wait(term_wait), .tmo(tmo),
    .term_s(term_s), .dcc_s(dcc_s),
    .tcode(tcode), .dcc_code(dcc_code), .post(post), .pre(pre), .swap(swap),
    .rep_en(rep_en), .cmp_clk(cmp_clk), .train_done(train_done), .train_err(train_err),
    .status(status), .ttrip(ttrip), .dtrip(dtrip), .tcyc(tcyc)
  );

  // the capture phase is fixed: ck_swap never switches, so the divided clocks never glitch
  assign edge_sel = 1'b1;

  // data source: src_q is the source on the line; a change of src reseeds first (in the
  // layout of the new src: mode31 follows src, which equals src_q whenever the PRBS runs)
  logic [1:0]  src_q;
  logic        prbs_on, prbs_load, prbs_run;
  logic [31:0] p_word, w_sel;
  logic        last;

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) src_q <= 2'd0;
    else           src_q <= src;
  end

  assign prbs_on   = (src_q == SRC_PRBS7) || (src_q == SRC_PRBS31);
  assign prbs_load = (src != src_q) || !prbs_on;
  assign prbs_run  = prbs_on && !idle;

  prbs u_prbs (
    .clk(clk125), .rst_n(rst125_n), .load(prbs_load), .run(prbs_run),
    .mode31(src == SRC_PRBS31), .seed(seed), .word(p_word)
  );

  // idle holds the last bit sent
  assign w_sel = idle ? {32{last}} : (prbs_on ? p_word : word);

  gear32to16 u_gear (
    .clk125(clk125), .clk250(clk250), .rst125_n(rst125_n), .rst250_n(rst250_n),
    .w(w_sel), .last(last), .d16(d16)
  );
endmodule
