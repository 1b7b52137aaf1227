// dccloop_top: the logic of the closed calibration run (benches/blocks/dccloop.py), as ngspice's
// d_cosim runs it on Icarus. ctrl_top as built (rtl/), its two clocks made here as the lane's
// dividers make them (clk125 rises with clk250, one source, fixed phase), its reset released
// and CTRL written once with go = 1 (idle and edge_sel at their reset values 1, src 0,
// reg_mode 0): the sequencer then runs TERM and DCC on the transistor blocks of the deck.
// The two StrongARM decisions come in from the deck; the codes and the calibration controls go
// out to it. At each cmp_clk and at the end the run is written to the log (one line each).
//
// d_cosim maps its ports in declaration order: inputs first, then outputs, each bus MSB first.
`timescale 1ns / 1ps
module dccloop_top (
  input  wire       term_hi,
  input  wire       dcc_hi,
  output wire [4:0] tcode,
  output wire [6:0] dcc_code,
  output wire       swap,
  output wire       rep_en,
  output wire       cmp_clk,
  output wire       edge_sel,
  output wire       train_done,
  output wire [1:0] train_err,
  output wire       meas_end      // train_done 12 ns later: the deck stops there
);
  reg clk250 = 1'b0;
  reg clk125 = 1'b0;
  initial begin
    forever begin
      #2 clk250 = 1'b1; clk125 = 1'b1;
      #2 clk250 = 1'b0;
      #2 clk250 = 1'b1; clk125 = 1'b0;
      #2 clk250 = 1'b0;
    end
  end

  reg         rst_n = 1'b0;
  reg  [3:0]  addr  = 4'h0;
  reg  [15:0] wdata = 16'h0;
  reg         we    = 1'b0;
  wire [15:0] rdata, d16;
  wire [4:0]  post;
  wire [3:0]  pre;
  wire        idle;

  ctrl_top u_ctrl (
    .clk125(clk125), .clk250(clk250), .rst_n(rst_n), .word(32'd0),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .term_hi(term_hi), .dcc_hi(dcc_hi),
    .d16(d16), .tcode(tcode), .dcc_code(dcc_code), .post(post), .pre(pre), .idle(idle),
    .edge_sel(edge_sel), .swap(swap), .rep_en(rep_en), .cmp_clk(cmp_clk),
    .train_done(train_done), .train_err(train_err)
  );

  assign #12 meas_end = train_done;

  // reset for 20 ns, then one write of CTRL (go, idle, edge_sel) on a rising clk125 edge
  initial begin
    #21 rst_n = 1'b1;
    repeat (4) @(negedge clk125);
    addr = 4'h0; wdata = 16'h0025; we = 1'b1;
    @(negedge clk125);
    we = 1'b0;
  end

  // one line a comparison: time, phase (STATUS[5:3]), swap, the codes it judged, the decision
  integer n = 0;
  always @(posedge cmp_clk) begin
    n = n + 1;
    $display("dccloop step %0d t_ns %0.1f state %0d swap %0d tcode %0d dcc_code %0d", n, $realtime,
             u_ctrl.status[5:3], swap, tcode, $signed(dcc_code));
  end
  // at train_done, DTRIP (the DCC trip codes) is addressed; rdata is registered, so the read is
  // taken on the next rising clk125 edge, 1 ns after it (train_done + 9 ns, before meas_end)
  realtime t_done;
  always @(posedge train_done) begin
    t_done = $realtime;
    #1 addr = 4'hB;
    @(posedge clk125) #1;
    $display("dccloop done t_ns %0.1f tcode %0d dcc_code %0d trip_straight %0d trip_swapped %0d flags %0d",
             t_done, tcode, $signed(dcc_code), $signed(rdata[6:0]), $signed(rdata[14:8]),
             train_err);
  end
endmodule
