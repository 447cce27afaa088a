// -----------------------------------------------------------------------------------------------------
// fp_cal.sv: wordline-pulse calibration search
// -----------------------------------------------------------------------------------------------------
// Acts on the falling edge, so its outputs are stable half a cycle before kit flops retime them at the
// next rise (DR-2). The rewrite that follows a wrong read at c is followed by one more read of that
// cell at c, whose result is not used, so the first trial read of c+1 follows a read at c, as in the
// sweep of all eight codes: a read right after a write gets 0.6-1.9 mV less at SAE_R (doc/notes.md
// 3.14). The extra read flips a cell only where c does, and then c+1 does too. A second marginal
// re-read is taken as a flip, which bounds the search at 59 replica operations, 63 cycles from reset
// release (limit 64).
`timescale 1ns / 1ps
module fp_cal (
    input  logic       clk,       // gated macro clock; this block acts on its falling edge
    input  logic       rst_n,     // macro reset, asynchronous assert
    input  logic       rep_q,     // replica sense amplifier output: 0 is a right read of a replica cell
    input  logic       tm_en,     // test mode: repeat the replica trial at tm_code
    input  logic [2:0] tm_code,
    output logic [2:0] code,      // wordline pulse code in use
    output logic [3:0] rsel,      // one-hot replica row
    output logic       ren,       // a replica operation this cycle
    output logic       rwe,       // ... and it is a write (of 0)
    output logic       cal_done,  // calibration finished and holds its code
    output logic       cal_fail,  // no code passed its checks
    output logic       run,       // clock enable for this block and its retiming flops
    output logic       tm_act     // test mode active: the macro blocks array access
);
  typedef enum logic [3:0] {
    S_SYNC,    // reset released, waiting for the synchroniser
    S_INIT,    // write of cell i in flight
    S_READ,    // first read of cell i at c in flight
    S_REWR,    // rewrite of cell i after a wrong read at c in flight
    S_SETTLE,  // read of cell i at c after its rewrite in flight; its result is not used
    S_REREAD,  // flip-check re-read of cell i at c in flight
    S_MARG,    // read of cell i at c+1 after a wrong re-read at c in flight
    S_UP,      // read of cell i at c+1 in flight
    S_UPRE,    // re-read of cell i at c+1 in flight
    S_HOLD,    // finished: code held
    S_TMWR,    // test mode: write of cell i in flight
    S_TMRD,    // test mode: read of cell i at tm_code in flight
    S_TMEND    // test mode left: last operation in flight
  } state_t;

  state_t     st;
  logic [1:0] sync;        // reset release synchroniser
  logic [2:0] c;           // code under trial
  logic [1:0] i;           // replica cell in flight
  logic       marg_used;   // the one marginal re-read has been taken
  logic [2:0] held;        // the code held after the search
  logic [1:0] tail;        // cycles of clock left after the search
  logic [2:0] tm_seen;     // tm_code of the trial under way
  logic       tm_q;        // tm_en sampled at the falling edge

  wire wrong = rep_q;      // a replica cell holds 0; a read of 1 is wrong

  // One replica operation for the next cycle.
  task automatic issue(input logic wr, input logic [1:0] row, input logic [2:0] at);
    ren  <= 1'b1;
    rwe  <= wr;
    rsel <= 4'b0001 << row;
    code <= at;
    i    <= row;
  endtask

  task automatic idle(input logic [2:0] at);
    ren  <= 1'b0;
    rwe  <= 1'b0;
    rsel <= 4'b0000;
    code <= at;
  endtask

  task automatic finish(input logic fail, input logic [2:0] at);
    idle(at);
    held     <= at;
    cal_done <= 1'b1;
    cal_fail <= fail;
    st       <= S_HOLD;
  endtask

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_SYNC; sync <= 2'b00; c <= 3'd0; i <= 2'd0; marg_used <= 1'b0; held <= 3'd7; tail <= 2'd2;
      tm_seen <= 3'd0; tm_q <= 1'b0;
      code <= 3'd7; rsel <= 4'b0000; ren <= 1'b0; rwe <= 1'b0;
      cal_done <= 1'b0; cal_fail <= 1'b0; run <= 1'b1; tm_act <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      tm_q <= tm_en;
      case (st)
        S_SYNC: if (sync[1]) begin issue(1'b1, 2'd0, 3'd7); st <= S_INIT; end
        S_INIT:
          if (i != 2'd3) issue(1'b1, i + 2'd1, 3'd7);
          else begin c <= 3'd0; issue(1'b0, 2'd0, 3'd0); st <= S_READ; end
        S_READ:
          if (wrong) begin issue(1'b1, i, c); st <= S_REWR; end
          else if (i != 2'd3) issue(1'b0, i + 2'd1, c);
          else begin issue(1'b0, 2'd0, c); st <= S_REREAD; end
        S_REWR:
          if (c == 3'd6) finish(1'b1, 3'd7);                       // no code passed
          else begin issue(1'b0, i, c); st <= S_SETTLE; end
        S_SETTLE: begin c <= c + 3'd1; issue(1'b0, 2'd0, c + 3'd1); st <= S_READ; end
        S_REREAD:
          if (wrong) begin
            if (marg_used) finish(1'b1, c);                        // taken as a flip at c
            else begin issue(1'b0, i, c + 3'd1); st <= S_MARG; end
          end
          else if (i != 2'd3) issue(1'b0, i + 2'd1, c);
          else begin issue(1'b0, 2'd0, c + 3'd1); st <= S_UP; end
        S_MARG:
          if (wrong) finish(1'b1, c);                              // the cell flipped at c
          else begin
            marg_used <= 1'b1;                                     // c did not pass after all
            if (c == 3'd6) finish(1'b1, 3'd7);                     // and nothing above it can be checked
            else begin c <= c + 3'd1; issue(1'b0, 2'd0, c + 3'd1); st <= S_READ; end
          end
        S_UP:
          if (wrong) finish(1'b1, c);                              // the c+1 pulse flipped a cell
          else if (i != 2'd3) issue(1'b0, i + 2'd1, c + 3'd1);
          else begin issue(1'b0, 2'd0, c + 3'd1); st <= S_UPRE; end
        S_UPRE:
          if (wrong) finish(1'b1, c);                              // flipped late in its c+1 read
          else if (i != 2'd3) issue(1'b0, i + 2'd1, c + 3'd1);
          else finish(1'b0, c + 3'd1);                             // calibrated: shortest pass + 1
        S_HOLD:
          if (tm_q) begin tm_act <= 1'b1; tm_seen <= tm_code; issue(1'b1, 2'd0, tm_code); st <= S_TMWR; end
          else idle(held);
        S_TMWR, S_TMRD:
          if (!tm_q) begin idle(held); st <= S_TMEND; end
          else if (tm_code != tm_seen) begin tm_seen <= tm_code; issue(1'b1, 2'd0, tm_code); st <= S_TMWR; end
          else if (i != 2'd3) issue(st == S_TMWR, i + 2'd1, tm_code);
          else begin issue(1'b0, 2'd0, tm_code); st <= S_TMRD; end
        S_TMEND: begin tm_act <= 1'b0; idle(held); st <= S_HOLD; end
        default: finish(1'b1, 3'd7);
      endcase
      // The clock runs while the search or a trial runs, and two cycles more.
      if (st == S_HOLD && !tm_q && tail != 2'd0) tail <= tail - 2'd1;
      else if (st != S_HOLD) tail <= 2'd2;
      run <= !(st == S_HOLD && !tm_q && tail == 2'd0);
    end
  end
endmodule
