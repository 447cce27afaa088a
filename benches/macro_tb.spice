* ----------------------------------------------------------------------------------------------------
* macro_tb.spice: test harness of the whole-macro benches
* ----------------------------------------------------------------------------------------------------
* Each deck defines the d_state model `drv` of its stimulus before it includes this file.
* Supplies: VDD feeds the macro alone, so its current is the macro's; VDRV feeds the bench.
* Q loads: a kit flop's D pin (1.42 fF in the kit's typical Liberty) and 10 fF of wire, as 11.42 fF of
* kit capacitor; a capacitor in place of 16 flops saves 8 % of the device evaluation.
* The whole-macro runs take reltol 1e-3 in place of the project's 1e-4: 25 % fewer time points on a
* 300 ns profile of the macro. The block benches, whose figures are sub-millivolt, keep 1e-4.
* Each deck gives .tran a TMAX of 0.5 ns: with the 2 ns default the read at ss -40 C and the march at ss
* stopped at 9.2 ns on 'timestep too small' (node xckd.net1); 0.5 ns added 12 % time points over 200 ns.
* 1 TOhm from every node to ground (1 pA at most a node): with the slices extracted the march at ff
* stopped at 927 ns on 'timestep too small'; the shunts and the repslice's D on VSS each ran past it.
.option reltol=1e-3 rshunt=1e12
vdd VDD 0 {vdd}
vdrv VDRV 0 {vdd}

* Clock through a kit gate, stopped by the driver for standby
vclk CLKRAW 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xckg CLKG CLKRAW CLKEN VDRV 0 sg13g2_and2_1
xckd CLK CLKG VDRV 0 sg13g2_buf_4
.model tb_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* Driver: one state a cycle, stepped 5 ns after each CLK fall, clear of fp_cal's falling edge, and
* waiting on CAL_DONE where it must
.model tb_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
vdclk DCLK 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
vzero ZERO 0 0
adin [DCLK CAL_DONE ZERO] [d_dclk d_caldone d_zero] tb_a2d
adrv [d_caldone] d_dclk d_zero [d_fin d_mark d_clken d_tm_code2 d_tm_code1 d_tm_code0 d_tm_en d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_a3 d_a2 d_a1 d_a0 d_wen d_cen d_rst_n] drv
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
