// ----------------------------------------------------------------------------------------------------
// tb_fp_reset.sv: reset test of fp_cal and fp_model
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_fp_reset;

  // ===================================================================================================
  // Calibration logic alone
  // ===================================================================================================

  logic       clk = 1'b0, clock_on = 1'b0, rst_n = 1'b1, rep_q = 1'b0, tm_en = 1'b0;
  logic [2:0] tm_code = 3'd0;
  wire  [2:0] code;
  wire  [3:0] rsel;
  wire        ren, rwe, cal_done, cal_fail, run, tm_act;

  fp_cal u_cal (
      .clk(clk), .rst_n(rst_n), .rep_q(rep_q), .tm_en(tm_en), .tm_code(tm_code), .code(code),
      .rsel(rsel), .ren(ren), .rwe(rwe), .cal_done(cal_done), .cal_fail(cal_fail), .run(run),
      .tm_act(tm_act));

  always #10 if (clock_on) clk = ~clk;

  // ===================================================================================================
  // Macro model
  // ===================================================================================================

  logic        CLK = 1'b0, RST_N = 1'b0, CEN = 1'b0, WEN = 1'b0, TM_EN = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [2:0]  TM_CODE = 3'd0;
  wire  [15:0] Q;
  wire         CAL_DONE, CAL_FAIL;
  wire  [2:0]  CAL_CODE;

  fp_model dut (
      .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .TM_EN(TM_EN), .TM_CODE(TM_CODE),
      .Q(Q), .CAL_DONE(CAL_DONE), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE));

  always #10 CLK = ~CLK;

  // ===================================================================================================
  // Unknown bits
  // ===================================================================================================

  int         reset_unknowns = 0, looks = 0;
  logic [1:0] finished = 2'b00;
  string      missed = "";

  // Each bit is compared with === on its own: $isunknown on a concatenation missed bits in Icarus.
  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count = 0;
    for (int b = 0; b < width; b++) if (value[b] !== 1'b0 && value[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic look(input string where, input string name, input logic [15:0] value, input int width);
    int count;
    count = unknown_bits(value, width);
    looks++;
    if (count != 0) begin
      reset_unknowns += count;
      $display("UNKNOWN: %s: %s = %b (low %0d bits)", where, name, value, width);
    end
  endtask

  task automatic look_cal(input string where);
    look(where, "code", 16'(code), 3);
    look(where, "rsel", 16'(rsel), 4);
    look(where, "ren", 16'(ren), 1);
    look(where, "rwe", 16'(rwe), 1);
    look(where, "cal_done", 16'(cal_done), 1);
    look(where, "cal_fail", 16'(cal_fail), 1);
    look(where, "run", 16'(run), 1);
    look(where, "tm_act", 16'(tm_act), 1);
  endtask

  task automatic look_model(input string where);
    look(where, "Q", Q, 16);
    look(where, "CAL_DONE", 16'(CAL_DONE), 1);
    look(where, "CAL_FAIL", 16'(CAL_FAIL), 1);
    look(where, "CAL_CODE", 16'(CAL_CODE), 3);
  endtask

  // ===================================================================================================
  // Sequences
  // ===================================================================================================

  initial begin : checker_test
    if (unknown_bits(16'b01xz, 4) != 2 || unknown_bits(16'bz0, 2) != 1 || unknown_bits(16'h00x0, 16) != 4)
      $fatal(1, "tb_fp_reset: the unknown-bit count is wrong on a known probe");
  end

  initial begin : calibration_logic
    // asynchronous assert, clock stopped
    #1 rst_n = 1'b0;
    #1 look_cal("fp_cal, reset with the clock stopped");

    // clock running in reset
    clock_on = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #2 look_cal("fp_cal, in reset");
    end

    // release, search and hold
    @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #2 look_cal("fp_cal, after the release (rise)");
      @(negedge clk);
      #2 look_cal("fp_cal, after the release (fall)");
    end
    if (cal_done !== 1'b1) missed = {missed, " fp_cal did not finish its search;"};

    // reset in the middle of a search
    @(negedge clk);
    #2 rst_n = 1'b0;
    @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #5 rst_n = 1'b0;
    #1 look_cal("fp_cal, reset in the middle of a search");
    repeat (2) begin
      @(negedge clk);
      #2 look_cal("fp_cal, reset in the middle of a search");
    end
    finished[0] = 1'b1;
  end

  initial begin : macro_model
    // defined from the second CLK rise in reset
    repeat (2) @(posedge CLK);
    #2 look_model("fp_model, in reset");
    repeat (3) begin
      @(posedge CLK);
      #2 look_model("fp_model, in reset");
    end

    @(negedge CLK);
    #2 RST_N = 1'b1;
    repeat (40) begin
      @(posedge CLK);
      #2 look_model("fp_model, after the release (rise)");
      @(negedge CLK);
      #2 look_model("fp_model, after the release (fall)");
    end
    if (CAL_DONE !== 1'b1) missed = {missed, " fp_model did not calibrate;"};

    // reset during a write and a read
    @(negedge CLK);
    #1 CEN = 1'b1; WEN = 1'b1; A = 4'd6; D = 16'h9c63;
    @(posedge CLK);
    #1 WEN = 1'b0;
    @(posedge CLK);
    #1 RST_N = 1'b0; CEN = 1'b0;
    repeat (3) begin
      @(posedge CLK);
      #2 look_model("fp_model, reset during a read");
    end
    if (Q !== 16'h9c63) missed = {missed, " fp_model did not serve the read before the reset;"};
    finished[1] = 1'b1;
  end

  initial begin
    wait (finished == 2'b11);
    $display("looks = %0d", looks);
    $display("reset_unknowns = %0d", reset_unknowns);

    // A sequence that went wrong leaves its later looks meaningless, so the run fails.
    if (missed != "") $fatal(1, "tb_fp_reset:%s", missed);
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "tb_fp_reset: the sequences did not end within 100 us of simulated time");
  end
endmodule
