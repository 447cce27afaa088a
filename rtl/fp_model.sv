// ----------------------------------------------------------------------------------------------------
// fp_model.sv: real-number model of the macro
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module fp_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        TM_EN,
    input  logic [2:0]  TM_CODE,
    output logic [15:0] Q,
    output logic        CAL_DONE,
    output logic        CAL_FAIL,
    output logic [2:0]  CAL_CODE
);

  // ===================================================================================================
  // Parameters from the block runs
  // ===================================================================================================

  localparam int COUNT = 16;

  string names [0:COUNT-1];
  real   values [0:COUNT-1];

  real t_pw_ns [0:7];
  real t_wl_lag_ns, slew_mv_ps, d_mv, t_flip_ns, t_decode_ns, t_dwl_ns, t_sense_ns, t_out_ns;

  initial begin : plusarg
    string path;
    for (int c = 0; c < 8; c++) names[c] = $sformatf("t_pw_ns_%0d", c);
    names[8]  = "t_wl_lag_ns";
    names[9]  = "slew_mv_ps";
    names[10] = "d_mv";
    names[11] = "t_flip_ns";
    names[12] = "t_decode_ns";
    names[13] = "t_dwl_ns";
    names[14] = "t_sense_ns";
    names[15] = "t_out_ns";

    if (!$value$plusargs("params=%s", path)) $fatal(1, "fp_model: no +params=FILE");
    load_params(path);
  end

  function automatic int parameter_index(input string name);
    for (int k = 0; k < COUNT; k++) if (name == names[k]) return k;
    return -1;
  endfunction

  // One `name value` a line; blank lines and lines starting with # are skipped. Can be called again
  // while RST_N is low to move the model to another corner.
  task automatic load_params(input string path);
    int    fd, count, number, k;
    string line, name, extra;
    real   value;
    logic  seen [0:COUNT-1];

    for (k = 0; k < COUNT; k++) seen[k] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fp_model: cannot read the parameter file '%s'", path);

    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      name = "";
      if ($sscanf(line, "%s", name) < 1) continue;
      if (name.substr(0, 0) == "#") continue;
      if (line.substr(line.len() - 1, line.len() - 1) == "\n") line = line.substr(0, line.len() - 2);
      count = $sscanf(line, "%s %f %s", name, value, extra);
      k = parameter_index(name);
      if (count != 2 || k < 0)
        $fatal(1, "fp_model: %s line %0d is not a known 'name value' pair: %s", path, number, line);
      if (seen[k]) $fatal(1, "fp_model: %s line %0d repeats %s", path, number, name);
      seen[k]   = 1'b1;
      values[k] = value;
    end
    $fclose(fd);

    for (k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "fp_model: %s has no %s", path, names[k]);

    for (int c = 0; c < 8; c++) t_pw_ns[c] = values[c];
    t_wl_lag_ns = values[8];
    slew_mv_ps  = values[9];
    d_mv        = values[10];
    t_flip_ns   = values[11];
    t_decode_ns = values[12];
    t_dwl_ns    = values[13];
    t_sense_ns  = values[14];
    t_out_ns    = values[15];

    for (k = 0; k < COUNT; k++)
      if (values[k] < 0.0) $fatal(1, "fp_model: %s has a negative %s", path, names[k]);
    if (slew_mv_ps <= 0.0 || d_mv <= 0.0 || t_flip_ns <= 0.0)
      $fatal(1, "fp_model: %s needs slew_mv_ps, d_mv and t_flip_ns above zero", path);
  endtask

  // ===================================================================================================
  // Equations
  // ===================================================================================================

  function automatic real access_ns(input logic [2:0] code);
    return t_decode_ns + t_pw_ns[code] + t_dwl_ns + t_sense_ns + t_out_ns;
  endfunction

  function automatic real sense_enable_ns(input logic [2:0] code);
    return t_decode_ns + t_pw_ns[code] + t_dwl_ns;
  endfunction

  // Frozen differential, signed by the stored 0. A flipped cell pulls the other bitline, so the
  // differential falls back at the same slope.
  function automatic real replica_dv_mv(input logic [2:0] code, input logic stored);
    real t_held, t_flipped;
    if (stored) return -slew_mv_ps * 1000.0 * (t_pw_ns[code] - t_wl_lag_ns);
    t_held    = (t_pw_ns[code] < t_flip_ns ? t_pw_ns[code] : t_flip_ns) - t_wl_lag_ns;
    t_flipped = t_pw_ns[code] > t_flip_ns ? t_pw_ns[code] - t_flip_ns : 0.0;
    return slew_mv_ps * 1000.0 * (t_held - t_flipped);
  endfunction

  function automatic int row_of(input logic [3:0] onehot);
    case (onehot)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // ===================================================================================================
  // Calibration logic
  // ===================================================================================================

  logic [2:0] code;
  logic [3:0] rsel;
  logic       ren, rwe, cal_done, cal_fail, run, tm_act;
  logic       gate, gated_clock;
  logic       rep_q = 1'b0;

  // kit clock gate
  always_latch if (!CLK) gate = run | TM_EN;
  assign gated_clock = CLK & gate;

  fp_cal u_cal (
      .clk(gated_clock), .rst_n(RST_N), .rep_q(rep_q), .tm_en(TM_EN), .tm_code(TM_CODE), .code(code),
      .rsel(rsel), .ren(ren), .rwe(rwe), .cal_done(cal_done), .cal_fail(cal_fail), .run(run),
      .tm_act(tm_act));

  // ===================================================================================================
  // Array, replica and flops at CLK rise
  // ===================================================================================================

  logic [15:0] memory [0:15];
  logic        replica [0:3];
  logic [15:0] q_latch = 16'h0000;

  logic [2:0]  code_q;
  logic [3:0]  rsel_q;
  logic        ren_q, rwe_q, done_q, fail_q, tm_q;
  logic        rst_meta, rst_q, cen_q, wen_q, tm_en_q, are;
  logic [3:0]  a_q;
  logic [15:0] d_q;

  // replica sense amplifier disturbance, written by benches
  real         replica_noise_mv = 0.0;
  real         rep_dv_mv, rep_due_ns = 0.0;
  int          rep_fire = 0;

  // Unwritten words read as unknown; replica cells power up holding the wrong value.
  initial begin
    for (int w = 0; w < 16; w++) memory[w] = 16'hxxxx;
    for (int r = 0; r < 4; r++) replica[r] = 1'b1;
  end

  always @(posedge CLK) begin : rise
    int row;

    // retiming flops
    if (gate !== 1'b0) begin
      code_q = code;
      rsel_q = rsel;
      ren_q  = ren;
      rwe_q  = rwe;
      done_q = cal_done;
      fail_q = cal_fail;
      tm_q   = tm_act;
    end

    // input flops
    rst_q    = rst_meta;
    rst_meta = RST_N;
    cen_q    = CEN;
    tm_en_q  = TM_EN;
    wen_q    = WEN;
    a_q      = A;
    if (CEN && WEN) d_q = D;

    // array access
    are = cen_q & done_q & rst_q & !tm_q & !tm_en_q;
    if (are === 1'b1 && (^{wen_q, a_q}) !== 1'bx) begin
      if (wen_q) memory[a_q] = d_q;
      else q_latch <= #(access_ns(code_q)) memory[a_q];
    end else if (are !== 1'b0) begin
      $error("fp_model: access with an unknown control at %0.3f ns", $realtime);
      if (wen_q !== 1'b0) for (int w = 0; w < 16; w++) memory[w] = 16'hxxxx;
      q_latch <= #(t_decode_ns) 16'hxxxx;
    end

    // replica operation
    if (ren_q === 1'b1) begin
      row = row_of(rsel_q);
      if (row < 0 || (^{rwe_q, code_q}) === 1'bx) begin
        $error("fp_model: replica operation with row select %b, code %b at %0.3f ns", rsel_q, code_q, $realtime);
        rep_q <= #(t_decode_ns) 1'bx;
      end else if (rwe_q) begin
        replica[row] = 1'b0;
      end else begin
        rep_dv_mv  <= #(sense_enable_ns(code_q)) replica_dv_mv(code_q, replica[row]);
        rep_fire   <= #(sense_enable_ns(code_q)) rep_fire + 1;
        rep_due_ns = $realtime + sense_enable_ns(code_q) + t_sense_ns;
        if (t_pw_ns[code_q] > t_flip_ns) replica[row] = 1'b1;
      end
    end
  end

  // replica sense amplifier: reads 0 when the frozen differential of the model's line passes d_mv, the
  // replica path's decision threshold on that line (taken from the transistors' replica sweep at the
  // same corner: the line's value midway between the pulses of the last failing and the first passing
  // code; benches/post/fp_agree.py, replica_threshold_mv)
  always @(rep_fire) rep_q <= #(t_sense_ns) !(rep_dv_mv + replica_noise_mv > d_mv);

  always @(negedge CLK)
    if ($realtime < rep_due_ns)
      $warning("fp_model: replica read not decided at the CLK fall (%0.3f ns); fp_cal takes the last one", $realtime);

  // ===================================================================================================
  // Outputs
  // ===================================================================================================

  // Q holds its old value until t_access, as the output latch does, so a bit that reads the same
  // never moves.
  assign Q        = q_latch;
  assign CAL_DONE = done_q;
  assign CAL_FAIL = fail_q;
  assign CAL_CODE = code_q;
endmodule
