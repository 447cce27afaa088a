// fp_drv_rec: runs fp_drv (one MODE) with the bench's clock and records its outputs as an XSPICE
// d_source vector file: a line for each change, the time in seconds, then the 30 outputs MSB first
// (fin mark clk_en tm_code[2:0] tm_en d[15:0] a[3:0] wen cen rst_n) as 0s or 1s. The first line is
// at time 0 (XSPICE's d_source leaves every output unknown otherwise).
// Built by `make rtl` for each MODE; run as `vvp build/rtl/drvrecMODE.vvp +out=FILE`.
`timescale 1ns / 1ps
module fp_drv_rec;
  parameter int MODE = 0;
  logic clk = 1'b0;
  logic [29:0] d_out;
  string out;
  integer f;
  fp_drv #(.MODE(MODE)) u_drv (.clk(clk), .d_out(d_out));

  // The deck's clock source: pulse(0 vdd 5n 100p 100p 9.9n 20n); edges taken at their 50 % points.
  initial begin
    #5.05 clk = 1'b1;
    forever begin #10 clk = 1'b0; #10 clk = 1'b1; end
  end

  task automatic record;
    string line;
    line = $sformatf("%.6e", $realtime * 1e-9);
    for (int b = 29; b >= 0; b--) begin
      if (d_out[b] !== 1'b0 && d_out[b] !== 1'b1) $fatal(1, "fp_drv output %0d unknown at %t", b, $realtime);
      line = {line, d_out[b] ? " 1s" : " 0s"};
    end
    $fdisplay(f, "%s", line);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "fp_drv_rec needs +out=FILE");
    f = $fopen(out, "w");
    if (f == 0) $fatal(1, "fp_drv_rec can't write %s", out);
    $fdisplay(f, "* fp_drv MODE %0d recorded by benches/drv/fp_drv_rec.sv (generated; not committed)", MODE);
    #0 record();  // d_source needs its first line at time 0
    forever begin
      @(d_out);
      #0.001 record();
      if (d_out[29]) begin
        $fclose(f);
        $finish;
      end
    end
  end

  initial begin
    #20000;
    $fatal(1, "fp_drv MODE %0d did not finish within 20 us", MODE);
  end
endmodule
