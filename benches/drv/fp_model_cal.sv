// -----------------------------------------------------------------------------------------------------
// fp_model_cal.sv: fp_model calibrations against its own sweep
// -----------------------------------------------------------------------------------------------------
// Run with +params=FILE +seeds=N +sigma_mv=S. Each seed draws a replica sense-amplifier offset from a
// normal distribution of sigma S, resets the model and lets fp_cal calibrate over the modelled replica.
// The sweep reads the same replica equations at all eight codes. One line a seed:
//   SAMPLE cal SEED NOISE_MV CODE FAIL SWEEP_PASS CYCLES
// SWEEP_PASS is the shortest code that reads right without a flip, or -1 when none does.
`timescale 1ns / 1ps
module fp_model_cal;
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  wire [15:0] Q;
  wire        CAL_DONE, CAL_FAIL;
  wire [2:0]  CAL_CODE;

  always #10 CLK = !CLK;

  fp_model dut (
      .CLK(CLK), .RST_N(RST_N), .CEN(1'b0), .WEN(1'b0), .A(4'd0), .D(16'h0000), .TM_EN(1'b0),
      .TM_CODE(3'd0), .Q(Q), .CAL_DONE(CAL_DONE), .CAL_FAIL(CAL_FAIL), .CAL_CODE(CAL_CODE));

  function automatic int sweep_pass(input real noise_mv);
    for (int c = 0; c < 8; c++)
      if (dut.replica_dv_mv(c, 1'b0) + noise_mv > dut.d_mv && dut.t_pw_ns[c] <= dut.t_flip_ns) return c;
    return -1;
  endfunction

  initial begin
    int   seeds, seed, cycles;
    real  sigma_mv, noise_mv;

    if (!$value$plusargs("seeds=%d", seeds) || seeds < 1) $fatal(1, "fp_model_cal: no +seeds=N");
    if (!$value$plusargs("sigma_mv=%f", sigma_mv) || sigma_mv < 0.0) $fatal(1, "fp_model_cal: no +sigma_mv=S");
    seed = 1;

    for (int s = 1; s <= seeds; s++) begin
      // reset over three rises, offset drawn, released at a fall
      RST_N = 1'b0;
      repeat (3) @(posedge CLK);
      noise_mv = sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      dut.replica_noise_mv = noise_mv;
      @(negedge CLK) RST_N = 1'b1;

      cycles = 0;
      while (CAL_DONE !== 1'b1 && cycles < 200) begin
        @(posedge CLK);
        cycles++;
      end
      if (CAL_DONE !== 1'b1) $fatal(1, "fp_model_cal: seed %0d did not finish in 200 cycles", s);
      $display("SAMPLE cal %0d %0.4f %0d %0d %0d %0d", s, noise_mv, CAL_CODE, CAL_FAIL, sweep_pass(noise_mv), cycles);
    end
    $finish;
  end
endmodule
