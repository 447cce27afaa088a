// ----------------------------------------------------------------------------------------------------
// fp_cal_cosim.sv: fp_cal behind one input and one output vector
// ----------------------------------------------------------------------------------------------------
// fp_cal_cosim: fp_cal with one input vector and one output vector, the form that ngspice's d_cosim
// maps port by port (simulation only: the product logic is fp_cal itself).
// d_in, MSB first in the d_cosim instance: tm_code[2:0] tm_en rep_q rst_n clk
// d_out, MSB first: tm_act run cal_fail cal_done rwe ren rsel[3:0] code[2:0]
`timescale 1ns / 1ps
module fp_cal_cosim (
    input  logic [6:0]  d_in,
    output logic [12:0] d_out
);
  fp_cal u_cal (
      .clk(d_in[0]), .rst_n(d_in[1]), .rep_q(d_in[2]), .tm_en(d_in[3]), .tm_code(d_in[6:4]),
      .code(d_out[2:0]), .rsel(d_out[6:3]), .ren(d_out[7]), .rwe(d_out[8]), .cal_done(d_out[9]),
      .cal_fail(d_out[10]), .run(d_out[11]), .tm_act(d_out[12]));
endmodule
