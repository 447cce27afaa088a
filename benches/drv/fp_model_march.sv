// -----------------------------------------------------------------------------------------------------
// fp_model_march.sv: fp_model on the march's stimulus, sampled as the whole-macro decks sample
// -----------------------------------------------------------------------------------------------------
// fp_drv MODE 0 (the stimulus that build/rtl/drv0.st records) drives fp_model, and waits on the
// model's own CAL_DONE as the recorded driver waits on the macro's. The bench clock is the march's:
// 50 % points of pulse(0 vdd 5n 100p 100p 9.9n 20n). Printed as benches/post/samples.ctl prints:
//   SAMPLE clk K T      CLK rise of array read K (s)
//   SAMPLE acc K C T    first change of Q[C] in read K (s), NONE when it holds
//   SAMPLE calcode N    CAL_CODE at the first array read
//   SAMPLE calfail N    CAL_FAIL at the first array read
// An array read is a CLK rise at which the model's array gate is open with WEN low, as in its
// equations. Run with +params=FILE.
`timescale 1ns / 1ps
module fp_model_march;
  logic        CLK = 1'b0;
  logic [29:0] d_out;
  wire  [15:0] Q;
  wire         CAL_DONE, CAL_FAIL;
  wire  [2:0]  CAL_CODE;

  initial begin
    #5.05 CLK = 1'b1;
    forever begin #10 CLK = 1'b0; #10 CLK = 1'b1; end
  end

  fp_drv #(.MODE(0)) u_drv (.clk(CLK), .cal_done(CAL_DONE), .d_out(d_out), .hold());

  // d_out = {fin, mark, clk_en, tm_code, tm_en, d, a, wen, cen, rst_n}
  fp_model dut (
      .CLK(CLK), .RST_N(d_out[0]), .CEN(d_out[1]), .WEN(d_out[2]), .A(d_out[6:3]), .D(d_out[22:7]),
      .TM_EN(d_out[23]), .TM_CODE(d_out[26:24]), .Q(Q), .CAL_DONE(CAL_DONE), .CAL_FAIL(CAL_FAIL),
      .CAL_CODE(CAL_CODE));

  int          k = 0;
  realtime     changed [0:15];
  logic [15:0] seen = 16'h0000;
  logic [15:0] last;

  // Q bits that changed in the current read, first change only
  initial last = Q;
  always @(Q) begin
    for (int c = 0; c < 16; c++)
      if (Q[c] !== last[c] && k > 0 && !seen[c]) begin
        seen[c]    = 1'b1;
        changed[c] = $realtime;
      end
    last = Q;
  end

  task automatic report;
    for (int c = 0; c < 16; c++)
      if (seen[c]) $display("SAMPLE acc %0d %0d %0.6e", k, c, changed[c] * 1e-9);
      else $display("SAMPLE acc %0d %0d NONE", k, c);
  endtask

  // The model's flops and array gate settle within the CLK rise's time step
  always @(posedge CLK) begin : rise
    realtime now;
    now = $realtime;
    #0.001;
    if (dut.are === 1'b1 && dut.wen_q === 1'b0) begin
      if (k > 0) report();
      k++;
      seen = 16'h0000;
      if (k == 1) $display("SAMPLE calcode %0d", CAL_CODE);
      if (k == 1) $display("SAMPLE calfail %0d", CAL_FAIL);
      $display("SAMPLE clk %0d %0.6e", k, now * 1e-9);
    end
  end

  // The driver raises fin after its last cycle; the last read is reported a cycle later
  initial begin
    if (!$test$plusargs("params=")) $fatal(1, "fp_model_march: no +params=FILE");
    wait (d_out[29] === 1'b1);
    #40;
    if (k > 0) report();
    if (CAL_FAIL !== 1'b0) $display("fp_model_march: CAL_FAIL is %b", CAL_FAIL);
    $display("SAMPLE nread %0d", k);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "fp_model_march: the march did not finish within 20 us");
  end
endmodule
