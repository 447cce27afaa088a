// -----------------------------------------------------------------------------------------------------
// 6_final.v: two kit flops with three buffers between, a stand-in routed netlist for flow.tcl's tests
// -----------------------------------------------------------------------------------------------------
// Named fp_cal and given fp_cal's inputs, so that flow/constraint.sdc reads unchanged.
module fp_cal (clk, rst_n, rep_q, tm_en, tm_code, q);
  input clk;
  input rst_n;
  input rep_q;
  input tm_en;
  input [2:0] tm_code;
  output q;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  sg13g2_dfrbpq_1 ff1 (.D(rep_q), .CLK(clk), .RESET_B(rst_n), .Q(n1));
  sg13g2_buf_1 b1 (.A(n1), .X(n2));
  sg13g2_buf_1 b2 (.A(n2), .X(n3));
  sg13g2_buf_1 b3 (.A(n3), .X(n4));
  sg13g2_dfrbpq_1 ff2 (.D(n4), .CLK(clk), .RESET_B(rst_n), .Q(q));
endmodule
