// -----------------------------------------------------------------------------------------------------
// fp_drv.sv: stimulus of the whole-macro benches
// -----------------------------------------------------------------------------------------------------
// ngspice holds one Icarus co-simulation a process, and that one is fp_cal inside the macro, so this
// driver is recorded beforehand (fp_drv_rec.sv) as an XSPICE d_state machine, one state a cycle. The
// state that `hold` marks waits there for CAL_DONE.
`timescale 1ns / 1ps
module fp_drv #(parameter int MODE = 0) (
    input  logic        clk,
    input  logic        cal_done,
    output logic [29:0] d_out,
    output logic        hold
);

  logic hold_cal = 1'b0, rst_n = 1'b0, cen = 1'b0, wen = 1'b0, tm_en = 1'b0, clk_en = 1'b1, mark = 1'b0, fin = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [2:0] tm_code = 3'd0;
  assign d_out = {fin, mark, clk_en, tm_code, tm_en, d, a, wen, cen, rst_n};
  assign hold = hold_cal;

  // Checkerboard of fp_array
  function automatic logic [15:0] board(input int row);
    return row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  // One cycle, inputs set in the CLK low phase before the rise that samples them
  task automatic op(input logic en, input logic we, input int row, input logic [15:0] data);
    @(negedge clk);
    cen <= en; wen <= we; a <= row[3:0]; d <= data;
  endtask

  task automatic idle(input int n);
    repeat (n) op(1'b0, 1'b0, 0, 16'h0000);
  endtask

  task automatic release_and_wait;
    @(negedge clk); rst_n <= 1'b1; cen <= 1'b0; hold_cal <= 1'b1;
    do @(posedge clk); while (!cal_done);
    hold_cal <= 1'b0;
  endtask

  initial begin
    idle(3);
    release_and_wait();
    case (MODE)

      // March, then standby with the clock stopped low
      0: begin
        mark <= 1'b1;
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, board(r));
        for (int r = 0; r < 16; r++) op(1'b1, 1'b0, r, 16'h0000);
        for (int r = 0; r < 16; r++) op(1'b1, 1'b1, r, ~board(r));
        for (int r = 0; r < 16; r++) op(1'b1, 1'b0, r, 16'h0000);
        idle(1);
        mark <= 1'b0;
        @(negedge clk);
        clk_en <= 1'b0;
        repeat (6) @(negedge clk);
      end

      // Access time: every Q bit changes on every read from the second on
      1: begin
        mark <= 1'b1;
        op(1'b1, 1'b1, 0, 16'h5555);
        op(1'b1, 1'b1, 15, 16'hAAAA);
        for (int k = 0; k < 4; k++) op(1'b1, 1'b0, k[0] ? 0 : 15, 16'h0000);
        idle(1);
        mark <= 1'b0;
        idle(1);
      end

      // Data kept over idle cycles, reset mid-read, recalibration and test mode
      2: begin
        op(1'b1, 1'b1, 3, board(3));
        op(1'b1, 1'b1, 5, board(5));
        op(1'b1, 1'b1, 12, board(12));
        op(1'b1, 1'b0, 12, 16'h0000);
        for (int k = 0; k < 3; k++) op(1'b0, k[0], k, 16'hFFFF ^ k);

        // RST_N falls in the CLK low phase of the read of row 5; accesses under reset are ignored
        op(1'b1, 1'b0, 5, 16'h0000);
        op(1'b1, 1'b1, 12, 16'hFFFF);
        rst_n <= 1'b0;
        op(1'b1, 1'b0, 3, 16'h0000);
        release_and_wait();

        // Test mode: writes of the inverse to row 5 are ignored
        tm_code <= 3'd2; tm_en <= 1'b1;
        for (int k = 0; k < 3; k++) op(1'b1, 1'b1, 5, ~board(5));
        op(1'b0, 1'b0, 0, 16'h0000);
        tm_en <= 1'b0;
        idle(2);

        mark <= 1'b1;
        for (int k = 0; k < 3; k++) op(1'b1, 1'b0, k == 0 ? 3 : k == 1 ? 5 : 12, 16'h0000);
        idle(1);
        mark <= 1'b0;
        idle(1);
      end

      // Calibration alone: one array read marks the code in use
      3: begin
        op(1'b1, 1'b0, 0, 16'h0000);
        idle(1);
      end

      default: $fatal(1, "fp_drv: no MODE %0d", MODE);
    endcase
    @(negedge clk);
    fin <= 1'b1;
  end
endmodule
