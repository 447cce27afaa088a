// ----------------------------------------------------------------------------------------------------
// tb_fp_cal.sv: self-checking bench of fp_cal
// ----------------------------------------------------------------------------------------------------
// Self-checking Icarus bench of rtl/fp_cal.sv around a behavioural replica column.
//
// The replica model: cell k reads right at code >= pass[k]; a read at code >= flip[k] leaves the cell
// holding 1 (flipped), and that read itself is already wrong unless late[k] (the flip comes after the
// sense amplifier has decided). noise_cell/noise_code/noise_nth invert one chosen read result (a marginal
// read). The bench retimes fp_cal's outputs at CLK rise, as the macro's kit flops do, and answers rep_q
// before CLK fall. Each case checks the code, CAL_FAIL and the cycles from reset release to CAL_DONE.
// Prints "N passed, M failed" and exits non-zero on any failure.
`timescale 1ns / 1ps
module tb_fp_cal;
  logic clk = 1'b0, rst_n = 1'b0, rep_q = 1'b0, tm_en = 1'b0;
  logic [2:0] tm_code = 3'd0;
  logic [2:0] code; logic [3:0] rsel; logic ren, rwe, cal_done, cal_fail, run, tm_act;

  fp_cal dut (.clk(clk), .rst_n(rst_n), .rep_q(rep_q), .tm_en(tm_en), .tm_code(tm_code), .code(code),
              .rsel(rsel), .ren(ren), .rwe(rwe), .cal_done(cal_done), .cal_fail(cal_fail), .run(run),
              .tm_act(tm_act));

  always #10 clk = ~clk;  // 50 MHz

  // Retiming flops of the macro (CLK rise).
  logic [2:0] code_q; logic [3:0] rsel_q; logic ren_q, rwe_q, done_q, fail_q, tm_act_q;
  always_ff @(posedge clk) begin
    code_q <= code; rsel_q <= rsel; ren_q <= ren; rwe_q <= rwe; done_q <= cal_done; fail_q <= cal_fail;
    tm_act_q <= tm_act;
  end

  // Behavioural replica column.
  integer pass [4]; integer flip [4]; logic late [4]; logic held [4];
  integer noise_cell, noise_code, noise_nth, noise_seen, noise2_code, noise2_nth;
  integer reads_at [4][8];
  integer ops_wr, ops_rd, cycles, failures, checks;

  function automatic integer cell_of(input logic [3:0] onehot);
    case (onehot) 4'b0001: return 0; 4'b0010: return 1; 4'b0100: return 2; 4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  always @(posedge clk) begin
    #1;
    if (ren_q) begin
      integer k; logic result;
      k = cell_of(rsel_q);
      if (k < 0) begin
        $display("FAIL: replica operation with rsel %b (not one-hot)", rsel_q); failures++;
      end else if (rwe_q) begin
        held[k] = 1'b0; ops_wr++;
      end else begin
        ops_rd++;
        result = held[k] | (code_q < pass[k]);            // wrong when flipped or too short a pulse
        if (code_q >= flip[k]) begin                      // this pulse flips the cell
          if (!late[k]) result = 1'b1;
          held[k] = 1'b1;
        end
        reads_at[k][code_q]++;
        if (k == noise_cell && (code_q == noise_code && reads_at[k][code_q] == noise_nth
                                || code_q == noise2_code && reads_at[k][code_q] == noise2_nth)) begin
          result = ~result; noise_seen++;
        end
        rep_q <= result;
      end
    end
  end

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin failures++; $display("FAIL: %s", what); end
  endtask

  task automatic setup(input integer p0, p1, p2, p3, input integer f0, f1, f2, f3, input logic l);
    pass[0] = p0; pass[1] = p1; pass[2] = p2; pass[3] = p3;
    flip[0] = f0; flip[1] = f1; flip[2] = f2; flip[3] = f3;
    for (int k = 0; k < 4; k++) begin late[k] = l; held[k] = 1'b1; for (int n = 0; n < 8; n++) reads_at[k][n] = 0; end
    noise_cell = -1; noise_code = -1; noise2_code = -1; noise_nth = 0; noise2_nth = 0; noise_seen = 0;
    ops_wr = 0; ops_rd = 0;
  endtask

  // Reset, release at a CLK fall, and count CLK rises until CAL_DONE (retimed) is seen high.
  task automatic calibrate(input string name, input integer want_code, input logic want_fail,
                           input integer want_cycles);
    rst_n = 1'b0; rep_q = 1'b0;
    repeat (3) @(posedge clk);
    #3;
    check({name, ": reset holds code 7, no replica operation, flags low"},
          code === 3'd7 && ren === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0 && run === 1'b1);
    @(negedge clk); #2 rst_n = 1'b1;
    cycles = 0;
    while (done_q !== 1'b1 && cycles < 200) begin @(posedge clk); cycles++; #2; end
    check($sformatf("%s: code %0d (want %0d)", name, code_q, want_code), code_q === want_code[2:0]);
    check($sformatf("%s: cal_fail %b (want %b)", name, fail_q, want_fail), fail_q === want_fail);
    check($sformatf("%s: %0d cycles (want %0d, limit 64)", name, cycles, want_cycles),
          cycles == want_cycles && cycles <= 64);
    // XOR reduction is x when any bit is x or z.
    check({name, ": no unknown output"}, (^{code, rsel, ren, rwe, cal_done, cal_fail, run, tm_act}) !== 1'bx);
    repeat (4) @(posedge clk);
    #2 check({name, ": clock enable low and no replica operation once held"}, run === 1'b0 && ren === 1'b0);
  endtask

  initial begin
    failures = 0; checks = 0;
    // Cycles from reset release to CAL_DONE = replica operations + 4: two falling edges of the reset
    // synchroniser, the falling edge that judges the last read, and the rise that retimes CAL_DONE.
    // A code that fails on a first read costs that read, the rewrite and the unused read of the
    // rewritten cell at the same code (3 operations, 2 at code 6, whose rewrite ends the search).
    // 1. every cell passes at code 0: 4 writes + 4 + 4 + 8 reads.
    setup(0, 0, 0, 0, 9, 9, 9, 9, 1'b0);
    calibrate("pass at 0", 1, 1'b0, 20 + 4);
    check("pass at 0: 20 replica operations", ops_wr == 4 && ops_rd == 16);
    // 2. pass at 6 with the wrong read always on the last cell: the worst count without a marginal read.
    setup(0, 0, 0, 6, 9, 9, 9, 9, 1'b0);
    calibrate("pass at 6", 7, 1'b0, 4 + 6 * 6 + 16 + 4);
    check("pass at 6: each rewrite is followed by one read of that cell at its code",
          reads_at[3][0] == 2 && reads_at[3][5] == 2 && reads_at[2][0] == 1 && reads_at[3][6] == 2);
    // 3. flip at c+1: pass at 3, cell 1 flips (and reads wrong) at 4.
    setup(3, 3, 3, 3, 9, 4, 9, 9, 1'b0);
    calibrate("flip at c+1", 3, 1'b1, 4 + 3 * 3 + 4 + 4 + 2 + 4);
    // 4. flip at c: cell 2 flips late in its read at 3 (read right); its re-read at 3 and the read at 4
    //    are wrong.
    setup(3, 3, 3, 3, 9, 9, 3, 9, 1'b1);
    calibrate("flip at c", 3, 1'b1, 4 + 3 * 3 + 4 + 3 + 1 + 4);
    // 5. no code passes: hold 7 with CAL_FAIL after c = 0..6 fail on their first read (read, rewrite
    //    and the unused read; code 6's rewrite ends the search).
    setup(9, 9, 9, 9, 9, 9, 9, 9, 1'b0);
    calibrate("no pass", 7, 1'b1, 4 + 6 * 3 + 2 + 4);
    // 6. second review, case 1: the c+1 pulse flips cell 2 late, after its read was decided right;
    //    the re-reads at c+1 find it.
    setup(3, 3, 3, 3, 9, 9, 4, 9, 1'b1);
    calibrate("late flip at c+1", 3, 1'b1, 4 + 3 * 3 + 4 + 4 + 4 + 3 + 4);
    // 7. second review, case 2: cell 1's re-read at 3 is marginal (wrong once, by noise); its read at 4
    //    is right, so 3 did not pass and the search goes on at 4: code 5, no CAL_FAIL.
    setup(3, 3, 3, 3, 9, 9, 9, 9, 1'b0);
    noise_cell = 1; noise_code = 3; noise_nth = 2;
    calibrate("marginal re-read at c", 5, 1'b0, 4 + 3 * 3 + 4 + 2 + 1 + 16 + 4);
    check("marginal re-read at c: the noise event happened once", noise_seen == 1);
    // 8. two marginal re-reads (at 3 and at 4): the second is taken as a flip, CAL_FAIL, hold 4.
    setup(3, 3, 3, 3, 9, 9, 9, 9, 1'b0);
    noise_cell = 1; noise_code = 3; noise_nth = 2; noise2_code = 4; noise2_nth = 3;
    calibrate("two marginal re-reads", 4, 1'b1, 4 + 3 * 3 + 4 + 2 + 1 + 4 + 2 + 4);
    // 9. the worst case with the marginal re-read: c = 0..4 fail on the last cell, marginal at 5, pass at 6.
    setup(0, 0, 0, 5, 9, 9, 9, 9, 1'b0);
    noise_cell = 3; noise_code = 5; noise_nth = 2;
    calibrate("worst with marginal", 7, 1'b0, 4 + 5 * 6 + 9 + 16 + 4);
    check("worst with marginal: the noise event happened once", noise_seen == 1);
    // 10. reset in the middle of a search: everything restarts and calibrates again.
    setup(2, 2, 2, 2, 9, 9, 9, 9, 1'b0);
    rst_n = 1'b0; repeat (2) @(posedge clk); @(negedge clk); #2 rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #2 rst_n = 1'b0;
    #3 check("reset mid-search: code 7 and nothing in flight at once", code === 3'd7 && ren === 1'b0 && !cal_done);
    setup(2, 2, 2, 2, 9, 9, 9, 9, 1'b0);
    calibrate("after reset mid-search", 3, 1'b0, 4 + 2 * 3 + 16 + 4);
    // 11. test mode after calibration: trial at tm_code, restart on a change, array blocked, code back.
    // tm_en is sampled at a fall and acted on at the next; the first trial write runs from the rise after.
    tm_code = 3'd2; @(negedge clk); #2 tm_en = 1'b1;
    repeat (3) @(posedge clk); #2;
    check("test mode: array blocked", tm_act_q === 1'b1);
    check("test mode: writes first", ren_q === 1'b1 && rwe_q === 1'b1 && rsel_q == 4'b0001);
    repeat (4) @(posedge clk); #2;
    check("test mode: then reads at tm_code", ren_q === 1'b1 && rwe_q === 1'b0 && code_q == 3'd2);
    tm_code = 3'd5; @(posedge clk); #2;
    check("test mode: a new tm_code restarts with a write", ren_q === 1'b1 && rwe_q === 1'b1 && rsel_q == 4'b0001);
    repeat (5) @(posedge clk); #2;
    check("test mode: reads at the new code", ren_q === 1'b1 && rwe_q === 1'b0 && code_q == 3'd5);
    // Leaving: seen at one fall, idle from the next, array free one cycle after the last trial operation.
    @(negedge clk); #2 tm_en = 1'b0;
    repeat (4) @(posedge clk); #2;
    check("test mode left: calibrated code back, flags kept, array free",
          code_q == 3'd3 && done_q === 1'b1 && fail_q === 1'b0 && tm_act_q === 1'b0 && ren_q === 1'b0);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "fp_cal bench failed");
    $finish;
  end
endmodule
