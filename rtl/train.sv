// train: ctrl_top's calibration sequencer (TERM, DCC, PRESET, register mode), on clk125.
`timescale 1ns / 1ps
module train (
  input  logic        clk,
  input  logic        rst_n,
  // from regs
  input  logic        go,
  input  logic        reg_mode,
  input  logic [4:0]  tcode_reg,
  input  logic [6:0]  dcode_reg,
  input  logic [4:0]  post_reg,
  input  logic [3:0]  pre_reg,
  input  logic [7:0]  dcc_wait,
  input  logic [3:0]  term_wait,
  input  logic [7:0]  tmo,
  // synchronised StrongARM decisions
  input  logic        term_s,
  input  logic        dcc_s,
  // to the analog side
  output logic [4:0]  tcode,
  output logic [6:0]  dcc_code,
  output logic [4:0]  post,
  output logic [3:0]  pre,
  output logic        swap,
  output logic        rep_en,
  output logic        cmp_clk,
  output logic        train_done,
  output logic [1:0]  train_err,     // [0] TERM, [1] DCC
  // to regs (read-only words)
  output logic [15:0] status,
  output logic [15:0] ttrip,
  output logic [15:0] dtrip,
  output logic [15:0] tcyc
);
  typedef enum logic [2:0] {
    S_RESET = 3'd0, S_TERM = 3'd1, S_DCC = 3'd2, S_PRESET = 3'd3, S_DONE = 3'd4, S_REG = 3'd5
  } state_t;
  typedef enum logic [1:0] { P_WAIT = 2'd0, P_FIRE = 2'd1, P_SYNC = 2'd2 } step_t;

  localparam logic [4:0] T_START = 5'd16;       // TERM starts mid-range: at most 16 steps a run
  localparam logic [6:0] U_MID   = 7'h40;       // offset-binary code 0

  state_t      state;
  step_t       step;
  logic [7:0]  cnt;          // wait / synchroniser counter of the step
  logic [11:0] pcnt;         // cycles in the current phase, for the time-out
  logic        run;          // 0 straight, 1 swapped
  logic        first;        // TERM: the run's first decision is pending
  logic        dir;          // TERM: 1 = tcode rising (replica above REXT)
  logic [4:0]  k_s, k_w;     // TERM trip codes
  logic [6:0]  u;            // DCC trial code, offset binary
  logic [2:0]  bitn;         // DCC bit under trial
  logic [6:0]  d_s, d_w;     // DCC trip codes, offset binary
  logic        term_end, term_tmo, dcc_end, dcc_tmo;

  // decisions as the sequencer reads them: the swapped run's decision is inverted
  logic h_t, h_d;
  assign h_t = term_s ^ swap;
  assign h_d = dcc_s ^ swap;

  // TERM: direction of the next move, and whether tcode sits at the end it moves towards
  logic t_up, t_end;
  assign t_up  = first ? h_t : dir;
  assign t_end = t_up ? (tcode == 5'd31) : (tcode == 5'd0);

  // DCC: the trial code with the decision applied, and the next trial
  logic [6:0] u_dec, u_next;
  assign u_dec  = h_d ? (u & ~(7'd1 << bitn)) : u;
  assign u_next = u_dec | (7'd1 << (bitn - 3'd1));

  // sums for the mean of straight and swapped trip codes
  logic [5:0] t_sum;
  logic [7:0] d_sum;
  assign t_sum = {1'b0, k_s} + {1'b0, (dir ? tcode : tcode + 5'd1)};
  assign d_sum = {1'b0, d_s} + {1'b0, u_dec} + 8'd1;

  logic phase_tmo;
  assign phase_tmo = (pcnt == {tmo, 4'd0});

  logic step_done;           // the decision is through the synchroniser this cycle
  assign step_done = (step == P_SYNC) && (cnt == 8'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_RESET;
      step       <= P_WAIT;
      cnt        <= 8'd0;
      pcnt       <= 12'd0;
      run        <= 1'b0;
      first      <= 1'b1;
      dir        <= 1'b0;
      k_s        <= 5'd0;
      k_w        <= 5'd0;
      u          <= U_MID;
      bitn       <= 3'd6;
      d_s        <= U_MID;
      d_w        <= U_MID;
      term_end   <= 1'b0;
      term_tmo   <= 1'b0;
      dcc_end    <= 1'b0;
      dcc_tmo    <= 1'b0;
      tcode      <= T_START;
      dcc_code   <= 7'd0;
      post       <= 5'd0;
      pre        <= 4'd0;
      swap       <= 1'b0;
      rep_en     <= 1'b0;
      cmp_clk    <= 1'b0;
      train_done <= 1'b0;
      train_err  <= 2'b00;
      tcyc       <= 16'd0;
    end else begin
      cmp_clk <= 1'b0;
      // training time: every cycle of TERM, DCC and PRESET, to the edge that raises train_done
      if (state == S_TERM || state == S_DCC || state == S_PRESET)
        tcyc <= (tcyc == 16'hFFFF) ? tcyc : tcyc + 16'd1;

      // the step's timing: wait, fire, synchronise
      if (state == S_TERM || state == S_DCC) begin
        pcnt <= pcnt + 12'd1;
        case (step)
          P_WAIT: if (cnt == 8'd0) begin
                    step    <= P_FIRE;
                    cmp_clk <= 1'b1;
                  end else cnt <= cnt - 8'd1;
          P_FIRE: begin
                    step <= P_SYNC;
                    cnt  <= 8'd1;
                  end
          P_SYNC: if (cnt != 8'd0) cnt <= cnt - 8'd1;
          default: step <= P_WAIT;
        endcase
      end

      if (reg_mode) begin
        state      <= S_REG;
        tcode      <= tcode_reg;
        dcc_code   <= dcode_reg;
        post       <= post_reg;
        pre        <= pre_reg;
        swap       <= 1'b0;
        rep_en     <= 1'b0;
        cmp_clk    <= 1'b0;
        train_done <= 1'b1;
        train_err  <= 2'b00;
        {term_end, term_tmo, dcc_end, dcc_tmo} <= 4'b0000;
      end else begin
        case (state)
          S_RESET, S_DONE: if (go) begin
            state      <= S_TERM;
            train_done <= 1'b0;
            train_err  <= 2'b00;
            {term_end, term_tmo, dcc_end, dcc_tmo} <= 4'b0000;
            tcyc       <= 16'd0;
            pcnt       <= 12'd0;
            rep_en     <= 1'b1;
            swap       <= 1'b0;
            run        <= 1'b0;
            first      <= 1'b1;
            tcode      <= T_START;
            step       <= P_WAIT;
            cnt        <= {4'd0, term_wait};
          end

          S_TERM: if (phase_tmo) begin
            // time-out: error bit, last code kept, on to DCC
            train_err[0] <= 1'b1;
            term_tmo     <= 1'b1;
            rep_en       <= 1'b0;
            cmp_clk      <= 1'b0;
            state        <= S_DCC;
            pcnt         <= 12'd0;
            swap         <= 1'b0;
            run          <= 1'b0;
            u            <= U_MID;
            bitn         <= 3'd6;
            dcc_code     <= 7'd0;
            step         <= P_WAIT;
            cnt          <= dcc_wait;
          end else if (step_done) begin
            if (!first && (h_t != dir)) begin
              // flip: the trip code is the low-resistance side of it
              if (!run) begin
                k_s   <= dir ? tcode : tcode + 5'd1;
                run   <= 1'b1;
                swap  <= 1'b1;
                first <= 1'b1;
                tcode <= T_START;
                step  <= P_WAIT;
                cnt   <= {4'd0, term_wait};
              end else begin
                k_w      <= dir ? tcode : tcode + 5'd1;
                tcode    <= t_sum[5:1];
                rep_en   <= 1'b0;
                swap     <= 1'b0;
                state    <= S_DCC;
                pcnt     <= 12'd0;
                run      <= 1'b0;
                u        <= U_MID;
                bitn     <= 3'd6;
                dcc_code <= 7'd0;
                step     <= P_WAIT;
                cnt      <= dcc_wait;
              end
            end else if (t_end) begin
              // an end code with no flip: error bit, the end code kept, on to DCC
              train_err[0] <= 1'b1;
              term_end     <= 1'b1;
              rep_en       <= 1'b0;
              swap         <= 1'b0;
              state        <= S_DCC;
              pcnt         <= 12'd0;
              run          <= 1'b0;
              u            <= U_MID;
              bitn         <= 3'd6;
              dcc_code     <= 7'd0;
              step         <= P_WAIT;
              cnt          <= dcc_wait;
            end else begin
              if (first) begin
                dir   <= h_t;
                first <= 1'b0;
              end
              tcode <= t_up ? tcode + 5'd1 : tcode - 5'd1;
              step  <= P_WAIT;
              cnt   <= {4'd0, term_wait};
            end
          end

          S_DCC: if (phase_tmo) begin
            train_err[1] <= 1'b1;
            dcc_tmo      <= 1'b1;
            swap         <= 1'b0;
            cmp_clk      <= 1'b0;
            state        <= S_PRESET;
          end else if (step_done) begin
            if (bitn != 3'd0) begin
              u        <= u_next;
              bitn     <= bitn - 3'd1;
              dcc_code <= u_next ^ U_MID;
              step     <= P_WAIT;
              cnt      <= dcc_wait;
            end else if (u_dec == 7'd0 || u_dec == 7'd127) begin
              // seven decisions alike: the end code, kept, with the error bit
              train_err[1] <= 1'b1;
              dcc_end      <= 1'b1;
              dcc_code     <= u_dec ^ U_MID;
              swap         <= 1'b0;
              state        <= S_PRESET;
            end else if (!run) begin
              d_s      <= u_dec;
              run      <= 1'b1;
              swap     <= 1'b1;
              u        <= U_MID;
              bitn     <= 3'd6;
              dcc_code <= 7'd0;
              step     <= P_WAIT;
              cnt      <= dcc_wait;
            end else begin
              d_w      <= u_dec;
              dcc_code <= d_sum[7:1] ^ U_MID;
              swap     <= 1'b0;
              state    <= S_PRESET;
            end
          end

          S_PRESET: begin
            post       <= post_reg;
            pre        <= pre_reg;
            train_done <= 1'b1;
            state      <= S_DONE;
          end

          S_REG: begin               // register mode left: codes kept, training on the next go
            state      <= S_RESET;
            train_done <= 1'b0;
          end

          default: state <= S_RESET;
        endcase
      end
    end
  end

  assign status = {6'd0, dcc_tmo, dcc_end, term_tmo, term_end, state, train_err, train_done};
  assign ttrip  = {3'd0, k_w, 3'd0, k_s};
  assign dtrip  = {1'b0, d_w ^ U_MID, 1'b0, d_s ^ U_MID};
endmodule
