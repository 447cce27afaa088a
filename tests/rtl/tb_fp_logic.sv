// ----------------------------------------------------------------------------------------------------
// tb_fp_logic.sv: self-checking logic bench around fp_model
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_fp_logic;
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

  string       cases, params;
  int          failures = 0, checks = 0;

  task automatic check(input string what, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // ===================================================================================================
  // Parameter file, read apart from the model
  // ===================================================================================================

  function automatic real file_value(input string path, input string name);
    int    fd;
    string line, key;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_fp_logic: cannot read %s", path);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    $fclose(fd);
    $fatal(1, "tb_fp_logic: %s has no %s", path, name);
  endfunction

  function automatic real expected_access_ns(input string path, input logic [2:0] code);
    return file_value(path, "t_decode_ns") + file_value(path, $sformatf("t_pw_ns_%0d", code))
         + file_value(path, "t_dwl_ns") + file_value(path, "t_sense_ns") + file_value(path, "t_out_ns");
  endfunction

  // ===================================================================================================
  // Q watch
  // ===================================================================================================

  realtime rise_ns = 0.0, q_change_ns = 0.0;
  int      q_changes = 0;

  always @(Q) begin
    q_change_ns = $realtime;
    q_changes++;
  end

  // One access cycle: inputs sampled at the next CLK rise, CEN dropped 1 ns after it.
  task automatic cycle(input logic cen, input logic wen, input logic [3:0] a, input logic [15:0] d);
    #1 CEN = cen; WEN = wen; A = a; D = d;
    @(posedge CLK);
    rise_ns   = $realtime;
    q_changes = 0;
    #1 CEN = 1'b0;
  endtask

  task automatic write(input logic [3:0] a, input logic [15:0] d);
    cycle(1'b1, 1'b1, a, d);
  endtask

  task automatic idle(input int count, input string what);
    for (int n = 0; n < count; n++) begin
      cycle(1'b0, n[0], 4'(n), 16'(16'h3c5a << n));
      @(negedge CLK);
      check($sformatf("%s: Q held over idle cycle %0d", what, n), q_changes == 0);
    end
  endtask

  // A timed read needs Q to hold the inverse of the word, so every bit moves once.
  task automatic read(input logic [3:0] a, input logic [15:0] want, input string what,
                      input logic timed = 1'b0);
    logic [15:0] previous;
    real         want_ns;
    previous = Q;
    want_ns = expected_access_ns(params, CAL_CODE);
    cycle(1'b1, 1'b0, a, 16'h0000);
    @(negedge CLK);
    check($sformatf("%s: word %0d reads %h (want %h)", what, a, Q, want), Q === want);
    if (timed) begin
      check($sformatf("%s: word %0d starts from the inverse", what, a), previous === ~want);
      check($sformatf("%s: word %0d access %0.3f ns (want %0.3f, one Q event, %0d seen)", what, a,
                      q_change_ns - rise_ns, want_ns, q_changes),
            q_changes == 1 && q_change_ns - rise_ns > want_ns - 0.002 && q_change_ns - rise_ns < want_ns + 0.002);
    end
  endtask

  // ===================================================================================================
  // Replica read disturbance
  // ===================================================================================================

  // The replica sense amplifier's input gets -1 V on the chosen reads (row, code, nth read of that row
  // at that code since reset), so those reads come out wrong whatever the differential.
  int disturb_row = -1, disturb_code [2], disturb_nth [2], disturbed = 0;
  int reads_at [4][8];

  task automatic clear_disturbance();
    disturb_row = -1;
    disturb_code = '{-1, -1};
    disturb_nth = '{0, 0};
    disturbed = 0;
    for (int r = 0; r < 4; r++) for (int c = 0; c < 8; c++) reads_at[r][c] = 0;
  endtask

  always @(posedge CLK) begin : disturb
    int row;
    #0.01 dut.replica_noise_mv = 0.0;
    if (dut.ren_q === 1'b1 && dut.rwe_q === 1'b0) begin
      row = dut.row_of(dut.rsel_q);
      if (row >= 0) begin
        reads_at[row][dut.code_q]++;
        for (int e = 0; e < 2; e++)
          if (row == disturb_row && dut.code_q == disturb_code[e] && reads_at[row][dut.code_q] == disturb_nth[e]) begin
            dut.replica_noise_mv = -1000.0;
            disturbed++;
          end
      end
    end
  end

  // ===================================================================================================
  // Calibration
  // ===================================================================================================

  int cycles, rises = 0, released = 0;

  always @(posedge CLK) rises++;

  task automatic wait_done();
    while (CAL_DONE !== 1'b1 && rises - released < 200) begin
      @(posedge CLK);
      #2;
    end
    cycles = rises - released;
  endtask

  task automatic reset(input int count);
    @(negedge CLK);
    #2 RST_N = 1'b0;
    repeat (count) @(posedge CLK);
    #2;
  endtask

  // Accesses tried in the first cycles after the release must be ignored.
  task automatic release_and_wait(input string name, input int accesses, input logic [3:0] a);
    @(negedge CLK);
    #2 RST_N = 1'b1;
    released = rises;
    for (int n = 0; n < accesses; n++) begin
      cycle(1'b1, !n[0], a, 16'h1234);
      @(negedge CLK);
      check($sformatf("%s: access %0d before CAL_DONE ignored", name, n), q_changes == 0 && CAL_DONE === 1'b0);
    end
    CEN = 1'b0;
    wait_done();
  endtask

  task automatic calibration_result(input string name, input int want_code, input logic want_fail,
                                    input int want_cycles);
    check($sformatf("%s: code %0d (want %0d)", name, CAL_CODE, want_code), CAL_CODE === 3'(want_code));
    check($sformatf("%s: CAL_FAIL %b (want %b)", name, CAL_FAIL, want_fail), CAL_FAIL === want_fail);
    check($sformatf("%s: %0d cycles to CAL_DONE (want %0d, limit 64)", name, cycles, want_cycles),
          cycles == want_cycles && cycles <= 64);
  endtask

  // A case runs from reset with its own parameter file, then shows the access time at its code.
  task automatic calibration_case(input string name, input string file, input int want_code,
                                  input logic want_fail, input int want_cycles);
    reset(3);
    params = {cases, "/", file};
    dut.load_params(params);
    check({name, ": reset shows code 7, flags low"}, CAL_CODE === 3'd7 && CAL_DONE === 1'b0 && CAL_FAIL === 1'b0);
    for (int r = 0; r < 4; r++) for (int c = 0; c < 8; c++) reads_at[r][c] = 0;
    release_and_wait(name, 0, 4'd0);
    calibration_result(name, want_code, want_fail, want_cycles);
    write(4'd0, 16'h0000);
    read(4'd0, 16'h0000, name);
    write(4'd0, 16'hffff);
    read(4'd0, 16'hffff, name, 1'b1);
  endtask

  // ===================================================================================================
  // Sequence
  // ===================================================================================================

  function automatic logic [15:0] checkerboard(input int word, input logic inverse);
    return (word[0] ^ inverse) ? 16'haaaa : 16'h5555;
  endfunction

  initial begin
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "tb_fp_logic: no +cases=DIR");
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb_fp_logic: no +params=FILE");
    clear_disturbance();

    // power-up in reset
    repeat (3) @(posedge CLK);
    #2 check("power-up reset: code 7, flags low, Q at 0",
             CAL_CODE === 3'd7 && CAL_DONE === 1'b0 && CAL_FAIL === 1'b0 && Q === 16'h0000);

    // accesses during reset and calibration ignored
    for (int n = 0; n < 3; n++) begin
      cycle(1'b1, n[0], 4'd3, 16'h1234);
      @(negedge CLK);
      check($sformatf("power-up reset: access %0d ignored", n), q_changes == 0);
    end
    release_and_wait("first calibration", 12, 4'd3);
    calibration_result("first calibration", 4, 1'b0, 33);
    read(4'd3, 16'hxxxx, "first calibration: word written before CAL_DONE");

    // checkerboard and inverse
    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int w = 0; w < 16; w++) write(4'(w), checkerboard(w, inverse[0]));
      read(4'd15, checkerboard(15, inverse[0]), "pattern");
      for (int w = 0; w < 16; w++) read(4'(w), checkerboard(w, inverse[0]), inverse ? "inverse" : "checkerboard", 1'b1);
    end

    // Q over idle cycles
    idle(6, "idle");
    for (int w = 0; w < 6; w++) read(4'(w), checkerboard(w, 1'b1), "after idle: writes with CEN low ignored");

    // reset in the middle of a read
    read(4'd4, checkerboard(4, 1'b1), "before reset");
    cycle(1'b1, 1'b0, 4'd5, 16'h0000);
    #1 RST_N = 1'b0;
    @(negedge CLK);
    check("reset during a read: the read completes", Q === checkerboard(5, 1'b1));
    @(posedge CLK);
    #2 check("reset: CAL_DONE low and code 7 from the next rise", CAL_DONE === 1'b0 && CAL_CODE === 3'd7);
    for (int n = 0; n < 3; n++) begin
      cycle(1'b1, !n[0], 4'd5, 16'h0f0f);
      @(negedge CLK);
      check($sformatf("reset: access %0d ignored", n), q_changes == 0);
    end
    release_and_wait("recalibration", 12, 4'd7);
    calibration_result("recalibration", 4, 1'b0, 33);
    read(4'd0, checkerboard(0, 1'b1), "recalibration");
    for (int w = 0; w < 16; w++) read(4'(w), checkerboard(w, 1'b1), "data kept over reset");

    // test mode
    TM_CODE = 3'd2;
    @(negedge CLK);
    #2 TM_EN = 1'b1;
    repeat (3) @(posedge CLK);
    #2 check("test mode: trial at TM_CODE, CAL_DONE kept", CAL_CODE === 3'd2 && CAL_DONE === 1'b1);
    write(4'd9, 16'h0ff0);
    cycle(1'b1, 1'b0, 4'd10, 16'h0000);
    @(negedge CLK);
    check("test mode: read ignored, Q held", q_changes == 0);
    @(negedge CLK);
    #2 TM_CODE = 3'd5;
    repeat (2) @(posedge CLK);
    #2 check("test mode: a new TM_CODE restarts the trial", CAL_CODE === 3'd5);
    write(4'd10, 16'h0ff0);
    @(negedge CLK);
    #2 TM_EN = 1'b0;
    repeat (4) @(posedge CLK);
    #2 check("test mode left: calibrated code and flags back",
             CAL_CODE === 3'd4 && CAL_DONE === 1'b1 && CAL_FAIL === 1'b0);
    read(4'd9, checkerboard(9, 1'b1), "after test mode: write ignored");
    read(4'd10, checkerboard(10, 1'b1), "after test mode: write ignored");

    // unknown address
    cycle(1'b1, 1'b0, 4'bxx01, 16'h0000);
    @(negedge CLK);
    check("unknown address: Q unknown", Q === 16'hxxxx);
    read(4'd1, checkerboard(1, 1'b1), "after the unknown address: array kept");

    // calibration cases
    calibration_case("pass at 0", "cal_pass_code0.txt", 1, 1'b0, 24);
    calibration_case("pass at 6", "cal_pass_code6.txt", 7, 1'b0, 42);
    calibration_case("flip at c", "cal_flip_at_c.txt", 3, 1'b1, 23);
    calibration_case("flip at c+1", "cal_flip_at_next.txt", 3, 1'b1, 26);
    calibration_case("late flip at c+1", "cal_late_flip_at_next.txt", 3, 1'b1, 30);
    calibration_case("early flip", "cal_early_flip.txt", 7, 1'b1, 28);
    calibration_case("no pass", "cal_no_pass.txt", 7, 1'b1, 28);

    disturb_row = 1;
    disturb_code = '{3, -1};
    disturb_nth = '{2, 0};
    calibration_case("marginal re-read", "model_typical.txt", 5, 1'b0, 40);
    check("marginal re-read: one disturbed read", disturbed == 1);
    clear_disturbance();

    disturb_row = 1;
    disturb_code = '{3, 4};
    disturb_nth = '{2, 3};
    calibration_case("two marginal re-reads", "model_typical.txt", 4, 1'b1, 30);
    check("two marginal re-reads: two disturbed reads", disturbed == 2);
    clear_disturbance();

    calibration_case("typical again", "model_typical.txt", 4, 1'b0, 33);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "tb_fp_logic: the sequence did not end within 1 ms of simulated time");
  end
endmodule
