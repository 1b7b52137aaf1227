// regs: ctrl_top's register bank on clk125, with a registered read (map: docs/design.md).
`timescale 1ns / 1ps
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // fields
  output logic        go,
  output logic        reg_mode,
  output logic        idle,
  output logic [1:0]  src,
  output logic [4:0]  tcode_reg,
  output logic [6:0]  dcode_reg,
  output logic [4:0]  post_reg,
  output logic [3:0]  pre_reg,
  output logic [7:0]  dcc_wait,
  output logic [3:0]  term_wait,
  output logic [7:0]  tmo,
  output logic [30:0] seed,
  // read-only words from the sequencer
  input  logic [15:0] status,
  input  logic [15:0] codes,
  input  logic [15:0] ttrip,
  input  logic [15:0] dtrip,
  input  logic [15:0] tcyc
);
  localparam logic [3:0] A_CTRL = 4'h0, A_TCODE = 4'h1, A_DCODE = 4'h2, A_POST = 4'h3,
                         A_WAIT = 4'h4, A_TMO = 4'h5, A_SEEDL = 4'h6, A_SEEDH = 4'h7,
                         A_STATUS = 4'h8, A_CODES = 4'h9, A_TTRIP = 4'hA, A_DTRIP = 4'hB,
                         A_TCYC = 4'hC, A_PRE = 4'hD;
  localparam logic [4:0] POST_MAX = 5'd28;   // drv_out's post units
  localparam logic [3:0] PRE_MAX  = 4'd15;   // drv_out's pre units (binary sets 1, 2, 4, 8)
  localparam logic [5:0] TAP_SUM  = 6'd40;   // pre + post <= 40: main keeps >= 40 of 80 units

  // what a write stores: the value, saturated at the tap's own units and at what the other tap
  // leaves of TAP_SUM (40 - post >= 12 and 40 - pre >= 25, so each limit fits its field)
  logic [5:0] pre_room, post_room;
  logic [4:0] post_sat, post_wr;
  logic [3:0] pre_sat, pre_wr;
  assign pre_room  = TAP_SUM - {1'b0, post_reg};
  assign post_room = TAP_SUM - {2'b0, pre_reg};
  assign post_sat  = (wdata > 16'(POST_MAX)) ? POST_MAX : wdata[4:0];
  assign post_wr   = ({1'b0, post_sat} > post_room) ? post_room[4:0] : post_sat;
  assign pre_sat   = (wdata > 16'(PRE_MAX)) ? PRE_MAX : wdata[3:0];
  assign pre_wr    = ({2'b0, pre_sat} > pre_room) ? pre_room[3:0] : pre_sat;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      go        <= 1'b0;
      reg_mode  <= 1'b0;
      idle      <= 1'b1;
      src       <= 2'd0;
      tcode_reg <= 5'd16;
      dcode_reg <= 7'd0;
      post_reg  <= 5'd0;
      pre_reg   <= 4'd0;
      dcc_wait  <= 8'd64;
      term_wait <= 4'd6;
      tmo       <= 8'd255;
      seed      <= 31'h7FFF_FFFF;
    end else begin
      go <= 1'b0;
      if (we) begin
        case (addr)
          A_CTRL: begin
            go       <= wdata[0];
            reg_mode <= wdata[1];
            idle     <= wdata[2];
            src      <= wdata[4:3];
            // wdata[5] (edge_sel) is ignored: the capture phase is fixed, since a switch
            // of ck_swap while the logic runs would glitch its own divided clocks
          end
          A_TCODE: tcode_reg <= wdata[4:0];
          A_DCODE: dcode_reg <= wdata[6:0];
          // drv_out has 28 post units and 15 pre units: a write stores min(wdata, 28, 40 - pre)
          // to POST, min(wdata, 15, 40 - post) to PRE
          A_POST:  post_reg  <= post_wr;
          A_PRE:   pre_reg   <= pre_wr;
          A_WAIT: begin
            dcc_wait  <= wdata[7:0];
            term_wait <= wdata[11:8];
          end
          A_TMO:   tmo <= wdata[7:0];
          A_SEEDL: seed[15:0]  <= wdata;
          A_SEEDH: seed[30:16] <= wdata[14:0];
          default: ;
        endcase
      end
    end
  end

  logic [15:0] seed_lo, seed_hi;
  assign seed_lo = seed[15:0];
  assign seed_hi = {1'b0, seed[30:16]};

  // the read mux into a flop: rdata is the register at addr as it stood at the clk125 edge,
  // so nothing runs combinationally from the bus's inputs to rdata
  logic [15:0] rmux;
  always_comb begin
    case (addr)
      A_CTRL:   rmux = {10'd0, 1'b1, src, idle, reg_mode, 1'b0};   // edge_sel reads 1
      A_TCODE:  rmux = {11'd0, tcode_reg};
      A_DCODE:  rmux = {9'd0, dcode_reg};
      A_POST:   rmux = {11'd0, post_reg};
      A_WAIT:   rmux = {4'd0, term_wait, dcc_wait};
      A_TMO:    rmux = {8'd0, tmo};
      A_SEEDL:  rmux = seed_lo;
      A_SEEDH:  rmux = seed_hi;
      A_STATUS: rmux = status;
      A_CODES:  rmux = codes;
      A_TTRIP:  rmux = ttrip;
      A_DTRIP:  rmux = dtrip;
      A_TCYC:   rmux = tcyc;
      A_PRE:    rmux = {12'd0, pre_reg};
      default:  rmux = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= rmux;
  end
endmodule
