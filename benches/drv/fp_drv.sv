// fp_drv: the stimulus of the whole-macro benches.
//
// It drives the macro's inputs as a chip would, changing them at the falling edge of the bench clock so
// that they are set up half a cycle before the macro samples them at CLK rise. ngspice holds one Icarus
// (or Verilator) co-simulation per process, and that one is fp_cal inside the macro; so this driver is
// not co-simulated: benches/drv/fp_drv_rec.sv runs it in Icarus beforehand, with the bench's clock, and
// records its outputs as an XSPICE d_source vector file (build/rtl/drvMODE.vec) that the deck plays
// through dac bridges and kit buffers. Not seeing CAL_DONE, it waits CAL_WAIT cycles after reset release
// before any array access. 32 cycles cover a search that passes at code 1 whatever its wrong reads
// (24 + 5 = 29; the cell bench shows several hundred mV of bitline at code 0 at every corner, so the
// search passes at 0 and takes 24); the decks check that CAL_DONE rose before the first array access
// (benches/post/fp_post.py fails the run otherwise), so a longer calibration shows as a failed run,
// never as a pass. Waiting the specification's 64 cycles would cost each whole-macro run 32 more cycles
// (DR-8). MODE picks the
// sequence; `mark` tells the deck's measurements where the phases are:
//   0 march   write checkerboard to rows 0..15, read rows 0..15, write the inverse, read 0..15
//             (row 15 is written just before row 0 is read with opposite data). mark: high from the
//             first array write to the end of the last read cycle.
//   1 read    write 0x5555 to row 0 and 0xAAAA to row 15, then four reads alternating 15, 0, 15, 0
//             so that every Q bit changes on every read. mark as in march.
//   2 energy  write rows 0 and 1 (checkerboard), then 16 reads alternating rows 0 and 1. mark: rises at
//             the CLK fall before the first read's rise and falls 16 cycles later; the deck integrates
//             the supply from the first read's CLK rise over 16 cycles.
//   3 standby calibrate, write the checkerboard, then stop the bench clock low (clk_en) for good.
//             mark: high from the clock stop.
//   4 cal     calibrate, then the test-mode sweep: tm_code 0..7, 9 cycles each (a trial restarts
//             with each change: 4 writes, then reads of the four cells, over and over), then tm_en low.
//             mark: high while tm_en is high.
//   5 recal   DR-3 and the second review's case 3: write the checkerboard; read row 3; five idle cycles
//             (CEN low) with A, D and WEN moving; RST_N low in the middle of a read cycle for three
//             cycles; recalibrate; test mode on, with array writes of the inverse to row 5 attempted
//             while it is on; test mode off; read rows 0..15. mark: high over the final 16 reads.
// clk is the bench clock: 50 MHz, first rise at 5 ns.
// d_out (MSB first): fin mark clk_en tm_code[2:0] tm_en d[15:0] a[3:0] wen cen rst_n. fin rises when
// the sequence is over (the deck stops the transient there).
`timescale 1ns / 1ps
module fp_drv #(parameter int MODE = 0, parameter int CAL_WAIT = 32) (
    input  logic        clk,
    output logic [29:0] d_out
);

  logic rst_n = 1'b0, cen = 1'b0, wen = 1'b0, tm_en = 1'b0, clk_en = 1'b1, mark = 1'b0, fin = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [2:0] tm_code = 3'd0;
  assign d_out = {fin, mark, clk_en, tm_code, tm_en, d, a, wen, cen, rst_n};

  function automatic logic [15:0] board(input int row);
    return row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  // One cycle: the inputs set at this fall are sampled at the next rise.
  task automatic op(input logic en, input logic we, input int row, input logic [15:0] data);
    @(negedge clk);
    cen <= en; wen <= we; a <= row[3:0]; d <= data;
  endtask

  task automatic idle(input int n);
    repeat (n) op(1'b0, 1'b0, 0, 16'h0000);
  endtask

  task automatic wait_cal;
    repeat (CAL_WAIT) @(negedge clk);
  endtask

  task automatic reset_and_cal;
    idle(3);
    @(negedge clk); rst_n <= 1'b1;
    wait_cal();
  endtask

  initial begin
    case (MODE)
      0: begin
        reset_and_cal();
        mark <= 1'b1;
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, board(r));
        for (int r = 0; r < 16; r++) op(1'b1, 1'b0, r, 16'h0000);
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, ~board(r));
        for (int r = 0; r < 16; r++) op(1'b1, 1'b0, r, 16'h0000);
        idle(1);
        mark <= 1'b0;
        idle(2);
      end
      1: begin
        reset_and_cal();
        mark <= 1'b1;
        op(1'b1, 1'b1, 0, 16'h5555);
        op(1'b1, 1'b1, 15, 16'hAAAA);
        for (int k = 0; k < 4; k++) op(1'b1, 1'b0, k[0] ? 0 : 15, 16'h0000);
        idle(1);
        mark <= 1'b0;
        idle(2);
      end
      2: begin
        reset_and_cal();
        op(1'b1, 1'b1, 0, board(0));
        op(1'b1, 1'b1, 1, board(1));
        idle(1);
        for (int k = 0; k < 16; k++) begin
          op(1'b1, 1'b0, k % 2, 16'h0000);
          if (k == 0) mark <= 1'b1;
        end
        @(negedge clk);
        mark <= 1'b0;
        cen <= 1'b0;
        idle(2);
      end
      3: begin
        reset_and_cal();
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, board(r));
        idle(1);
        @(negedge clk);
        clk_en <= 1'b0;
        mark <= 1'b1;
      end
      4: begin
        reset_and_cal();
        idle(1);
        mark <= 1'b1;
        tm_en <= 1'b1;
        for (int c = 0; c < 8; c++) begin
          tm_code <= c[2:0];
          idle(9);  // 4 writes and a read of each cell, and one cycle for the change to reach fp_cal
        end
        tm_en <= 1'b0;
        mark <= 1'b0;
        idle(4);
      end
      5: begin
        reset_and_cal();
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, board(r));
        op(1'b1, 1'b0, 3, 16'h0000);
        for (int k = 0; k < 5; k++) op(1'b0, k[0], k, 16'hFFFF ^ k);
        // RST_N falls 5 ns after a CLK rise that starts a read.
        op(1'b1, 1'b0, 7, 16'h0000);
        @(posedge clk); #5 rst_n <= 1'b0;
        idle(3);
        @(negedge clk); rst_n <= 1'b1;
        wait_cal();
        tm_code <= 3'd2; tm_en <= 1'b1;
        for (int k = 0; k < 6; k++) op(1'b1, 1'b1, 5, ~board(5));
        op(1'b0, 1'b0, 0, 16'h0000);
        tm_en <= 1'b0;
        idle(3);
        mark <= 1'b1;
        for (int r = 0; r < 16; r++) op(1'b1, 1'b0, r, 16'h0000);
        idle(1);
        mark <= 1'b0;
        idle(2);
      end
      default: ;
    endcase
    if (MODE == 3) repeat (12) @(posedge clk);  // standby: 240 ns with the macro clock stopped
    @(negedge clk);
    fin <= 1'b1;
  end
endmodule
