* macro_tb: the test harness shared by the whole-macro benches (included by each deck after it has
* defined the d_source model `drv` of its stimulus: benches/drv/fp_drv.sv of its MODE, recorded by
* benches/drv/fp_drv_rec.sv into build/rtl/drvMODE.vec).
* - Supplies: VDD feeds the macro alone (its current is the macro's); VDRV feeds the bench's drivers
*   and loads. Both follow the corner's {vdd}.
* - Clock: a 50 MHz pulse with 100 ps edges through a kit AND (the driver's clk_en, to stop it for the
*   standby bench) and a kit buf_4: a real source impedance and real edges.
* - Every macro input comes from the driver through a dac_bridge and a kit buf_1.
* - Each Q is loaded by the architecture's load, a kit flip-flop's D input and 10 fF of wire: 11.42 fF of
*   kit wire-load capacitor (sg13g2_dfrbpq_1 pin D is 1.42 fF in the kit's typical Liberty). A capacitor
*   in place of the flop saves 16 x 26 PSP transistors, which cost 8 % of each run's device evaluation.
* Tolerance: the whole-macro runs use ngspice's default reltol (1e-3) in place of the project's 1e-4
* (signoff [spice] options): on a 300 ns profile of the macro it cut time points from 2317 to 1888 and
* the run time by 25 % (DR-8; device evaluation is 90 % of the time, about 33 ms an iteration). The block
* benches, whose figures are sub-millivolt (offset, designed offset), keep 1e-4.
.option reltol=1e-3
vdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}
vclk CLKRAW 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xckg CLKG CLKRAW CLKEN VDRV 0 sg13g2_and2_1
xckd CLK CLKG VDRV 0 sg13g2_buf_4
.model tb_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
adrv [d_fin d_mark d_clken d_tm_code2 d_tm_code1 d_tm_code0 d_tm_en d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_a3 d_a2 d_a1 d_a0 d_wen d_cen d_rst_n] drv
adrvout [d_fin d_mark d_clken d_tm_code2 d_tm_code1 d_tm_code0 d_tm_en d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_a3 d_a2 d_a1 d_a0 d_wen d_cen d_rst_n]
+ [b_fin b_mark b_clken b_tm_code2 b_tm_code1 b_tm_code0 b_tm_en b_d15 b_d14 b_d13 b_d12 b_d11 b_d10 b_d9 b_d8 b_d7 b_d6 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_a3 b_a2 b_a1 b_a0 b_wen b_cen b_rst_n] tb_d2a
xdbfin FIN b_fin VDRV 0 sg13g2_buf_1
xdbmark MARK b_mark VDRV 0 sg13g2_buf_1
xdbclken CLKEN b_clken VDRV 0 sg13g2_buf_1
xdbtm_code2 TM_CODE2 b_tm_code2 VDRV 0 sg13g2_buf_1
xdbtm_code1 TM_CODE1 b_tm_code1 VDRV 0 sg13g2_buf_1
xdbtm_code0 TM_CODE0 b_tm_code0 VDRV 0 sg13g2_buf_1
xdbtm_en TM_EN b_tm_en VDRV 0 sg13g2_buf_1
xdbd15 D15 b_d15 VDRV 0 sg13g2_buf_1
xdbd14 D14 b_d14 VDRV 0 sg13g2_buf_1
xdbd13 D13 b_d13 VDRV 0 sg13g2_buf_1
xdbd12 D12 b_d12 VDRV 0 sg13g2_buf_1
xdbd11 D11 b_d11 VDRV 0 sg13g2_buf_1
xdbd10 D10 b_d10 VDRV 0 sg13g2_buf_1
xdbd9 D9 b_d9 VDRV 0 sg13g2_buf_1
xdbd8 D8 b_d8 VDRV 0 sg13g2_buf_1
xdbd7 D7 b_d7 VDRV 0 sg13g2_buf_1
xdbd6 D6 b_d6 VDRV 0 sg13g2_buf_1
xdbd5 D5 b_d5 VDRV 0 sg13g2_buf_1
xdbd4 D4 b_d4 VDRV 0 sg13g2_buf_1
xdbd3 D3 b_d3 VDRV 0 sg13g2_buf_1
xdbd2 D2 b_d2 VDRV 0 sg13g2_buf_1
xdbd1 D1 b_d1 VDRV 0 sg13g2_buf_1
xdbd0 D0 b_d0 VDRV 0 sg13g2_buf_1
xdba3 A3 b_a3 VDRV 0 sg13g2_buf_1
xdba2 A2 b_a2 VDRV 0 sg13g2_buf_1
xdba1 A1 b_a1 VDRV 0 sg13g2_buf_1
xdba0 A0 b_a0 VDRV 0 sg13g2_buf_1
xdbwen WEN b_wen VDRV 0 sg13g2_buf_1
xdbcen CEN b_cen VDRV 0 sg13g2_buf_1
xdbrst_n RST_N b_rst_n VDRV 0 sg13g2_buf_1
xm VDD 0 CLK RST_N CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TM_EN TM_CODE0 TM_CODE1 TM_CODE2 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 CAL_DONE CAL_FAIL CAL_CODE0 CAL_CODE1 CAL_CODE2 fp_macro
xqc0 Q0 0 cparasitic c=11.42f
xqc1 Q1 0 cparasitic c=11.42f
xqc2 Q2 0 cparasitic c=11.42f
xqc3 Q3 0 cparasitic c=11.42f
xqc4 Q4 0 cparasitic c=11.42f
xqc5 Q5 0 cparasitic c=11.42f
xqc6 Q6 0 cparasitic c=11.42f
xqc7 Q7 0 cparasitic c=11.42f
xqc8 Q8 0 cparasitic c=11.42f
xqc9 Q9 0 cparasitic c=11.42f
xqc10 Q10 0 cparasitic c=11.42f
xqc11 Q11 0 cparasitic c=11.42f
xqc12 Q12 0 cparasitic c=11.42f
xqc13 Q13 0 cparasitic c=11.42f
xqc14 Q14 0 cparasitic c=11.42f
xqc15 Q15 0 cparasitic c=11.42f
