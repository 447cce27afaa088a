// -----------------------------------------------------------------------------------------------------
// fp_drv_rec.sv: fp_drv recorded as an XSPICE d_state machine
// -----------------------------------------------------------------------------------------------------
// One state a cycle of the bench clock, entered 5 ns after its falling edge; the outputs MSB first as
// 0s or 1s, the one input CAL_DONE. A run of cycles that fp_drv marks with hold becomes one state, left
// when CAL_DONE is high. The last state (fin high) holds.
`timescale 1ns / 1ps
module fp_drv_rec;
  parameter int MODE = 0;
  localparam int MAX_STATES = 1000;

  logic clk = 1'b0;
  logic cal_done = 1'b0;
  logic [29:0] d_out;
  logic hold;
  string out;
  integer f;

  logic [29:0] outputs[MAX_STATES];
  logic        waits[MAX_STATES];
  int          count = 0;
  int          next;

  fp_drv #(.MODE(MODE)) u_drv (.clk(clk), .cal_done(cal_done), .d_out(d_out), .hold(hold));

  // Bench clock, 50 % points of pulse(0 vdd 5n 100p 100p 9.9n 20n)
  initial begin
    #5.05 clk = 1'b1;
    forever begin #10 clk = 1'b0; #10 clk = 1'b1; end
  end

  // Stand-in calibration: CAL_DONE two cycles into each wait
  int waited = 0;
  always @(posedge clk) begin
    waited   <= hold ? waited + 1 : 0;
    cal_done <= hold && waited >= 1;
  end

  function automatic string bits(input logic [29:0] value);
    string line = "";
    for (int b = 29; b >= 0; b--) begin
      if (value[b] !== 1'b0 && value[b] !== 1'b1) $fatal(1, "fp_drv output %0d unknown", b);
      line = {line, value[b] ? " 1s" : " 0s"};
    end
    return line;
  endfunction

  // One record a falling edge; a wait collapses into one state, and its last cycle, where CAL_DONE
  // was seen, is the jump out of it
  task automatic record;
    if (count != 0 && waits[count - 1] && outputs[count - 1] == d_out) return;
    if (count == MAX_STATES) $fatal(1, "fp_drv MODE %0d: over %0d states", MODE, MAX_STATES);
    outputs[count] = d_out;
    waits[count] = hold;
    count++;
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "fp_drv_rec needs +out=FILE");
    #0.001 record();
    forever begin
      @(negedge clk);
      #0.001 record();
      if (d_out[29]) break;
    end

    f = $fopen(out, "w");
    if (f == 0) $fatal(1, "fp_drv_rec can't write %s", out);
    $fdisplay(f, "* fp_drv MODE %0d recorded by benches/drv/fp_drv_rec.sv (generated, not committed)", MODE);
    for (int i = 0; i < count; i++) begin
      next = i == count - 1 ? i : i + 1;
      $fdisplay(f, "%0d%s 0 -> %0d", i, bits(outputs[i]), waits[i] ? i : next);
      $fdisplay(f, "%0d%s 1 -> %0d", i, bits(outputs[i]), next);
    end
    $fclose(f);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "fp_drv MODE %0d did not finish within 20 us", MODE);
  end
endmodule
