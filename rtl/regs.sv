// regs: the register bank of ctrl_top, on clk125 (Caimux logic).
//
// Register map: addr[3:0], 16-bit data. A write takes effect at the rising clk125 edge with
// we high; rdata is the register at addr (combinational). Unlisted addresses read 0 and ignore
// writes; unlisted bits read 0.
//
//   addr  name    access  bits     reset   meaning
//   0x0   CTRL    rw      [0]      0       go: write 1 to start training (a one-cycle strobe,
//                                          reads 0); ignored while TERM or DCC runs
//                         [1]      0       reg_mode: tcode, dcc_code, post and edge_sel follow
//                                          TCODE, DCODE, POST and CTRL.edge_sel; no training
//                         [2]      1       idle: electrical idle; the data path holds its last
//                                          bit and the idle output tells the analog side
//                         [4:3]    0       src: 0 mission word, 1 PRBS7, 2 PRBS31, 3 mission word
//                         [5]      1       edge_sel: capture phase (1: the fixed centring of
//                                          txfinal's cml_dly holds at every corner); the output takes it at
//                                          PRESET (training) or follows it in register mode
//   0x1   TCODE   rw      [4:0]    16      termination code for register mode
//   0x2   DCODE   rw      [6:0]    0       duty code for register mode, two's complement
//   0x3   POST    rw      [4:0]    0       de-emphasis code; saturates: a write above 28 stores
//                                          28 (drv_out has 28 post units; design review R7)
//   0x4   WAIT    rw      [7:0]    64      DCC wait W: the comparison comes W+1 clk125 cycles
//                                          after the code; >= 5 slow tau of dcc_rc (design
//                                          review R16): 64 gives 520 ns, 5 tau up to 104 ns
//                                          (dcc_rc's slow pole: about 79 ns at tt, 100 ns at
//                                          the slow corners)
//                         [11:8]   6       TERM wait, the same way (the replica settles in ns);
//                                          6 keeps cmp_clk at or below 12.5 MHz, strongarm's
//                                          rate
//   0x5   TMO     rw      [7:0]    255     phase time-out, in units of 16 clk125 cycles
//                                          (0 = time-out in the phase's first cycle)
//   0x6   SEEDL   rw      [15:0]   0xFFFF  PRBS seed bits 15:0 (PRBS7 uses bits 6:0)
//   0x7   SEEDH   rw      [14:0]   0x7FFF  PRBS seed bits 30:16 (PRBS31 uses bits 30:0)
//   0x8   STATUS  ro      [0]              train_done
//                         [1]              train_err[0]: TERM ended in error
//                         [2]              train_err[1]: DCC ended in error
//                         [5:3]            sequencer state: 0 RESET, 1 TERM, 2 DCC, 3 PRESET,
//                                          4 DONE, 5 REG (train.sv)
//                         [6] [7]          TERM ended at an end code / by time-out
//                         [8] [9]          DCC ended at an end code / by time-out
//   0x9   CODES   ro      [4:0]            tcode as driven; [14:8] dcc_code as driven
//   0xA   TTRIP   ro      [4:0]            TERM trip code, straight run; [12:8] swapped run
//   0xB   DTRIP   ro      [6:0]            DCC trip code, straight run; [14:8] swapped run
//                                          (two's complement)
//   0xC   TCYC    ro      [15:0]           clk125 cycles from go to DONE (saturates at 0xFFFF)
//
// The PRBS seed bit 0 is the oldest bit of the history that starts the sequence (the lane
// bench's convention): PRBS7 b[-7..-1] = seed[0..6], PRBS31 b[-31..-1] = seed[0..30].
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
  output logic        edge_sel,
  output logic [4:0]  tcode_reg,
  output logic [6:0]  dcode_reg,
  output logic [4:0]  post_reg,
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
                         A_TCYC = 4'hC;
  localparam logic [4:0] POST_MAX = 5'd28;   // drv_out's post units

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      go        <= 1'b0;
      reg_mode  <= 1'b0;
      idle      <= 1'b1;
      src       <= 2'd0;
      edge_sel  <= 1'b1;   // way (a): one fixed capture phase, edge_sel = 1 at every corner (txfinal's cml_dly)
      tcode_reg <= 5'd16;
      dcode_reg <= 7'd0;
      post_reg  <= 5'd0;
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
            edge_sel <= wdata[5];
          end
          A_TCODE: tcode_reg <= wdata[4:0];
          A_DCODE: dcode_reg <= wdata[6:0];
          // saturate on the whole written value: 29..65535 store 28
          A_POST:  post_reg  <= (wdata > 16'(POST_MAX)) ? POST_MAX : wdata[4:0];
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

  always_comb begin
    case (addr)
      A_CTRL:   rdata = {10'd0, edge_sel, src, idle, reg_mode, 1'b0};
      A_TCODE:  rdata = {11'd0, tcode_reg};
      A_DCODE:  rdata = {9'd0, dcode_reg};
      A_POST:   rdata = {11'd0, post_reg};
      A_WAIT:   rdata = {4'd0, term_wait, dcc_wait};
      A_TMO:    rdata = {8'd0, tmo};
      A_SEEDL:  rdata = seed_lo;
      A_SEEDH:  rdata = seed_hi;
      A_STATUS: rdata = status;
      A_CODES:  rdata = codes;
      A_TTRIP:  rdata = ttrip;
      A_DTRIP:  rdata = dtrip;
      A_TCYC:   rdata = tcyc;
      default:  rdata = 16'd0;
    endcase
  end
endmodule
