* ----------------------------------------------------------------------------------------------------
* fp_macro.spice: the fatpulse macro, 16 words x 16 bits
* ----------------------------------------------------------------------------------------------------
.include fp_array.spice
.include fp_replica.spice
.include fp_rowdec.spice
.include fp_pulsegen.spice

.subckt fp_macro VDD VSS CLK RST_N CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TM_EN TM_CODE0 TM_CODE1 TM_CODE2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CAL_DONE CAL_FAIL CAL_CODE0 CAL_CODE1 CAL_CODE2

* Ties and clock
xhi HI VDD VSS sg13g2_tiehi
xckb CLKI CLK VDD VSS sg13g2_buf_4

* Input flops
xfa0 AQ0 CLKI A0 HI VDD VSS sg13g2_dfrbpq_1
xfa1 AQ1 CLKI A1 HI VDD VSS sg13g2_dfrbpq_1
xfa2 AQ2 CLKI A2 HI VDD VSS sg13g2_dfrbpq_1
xfa3 AQ3 CLKI A3 HI VDD VSS sg13g2_dfrbpq_1
xfwen WENQ CLKI WEN HI VDD VSS sg13g2_dfrbpq_1
* D flops clocked on write cycles only (DR-9)
xdgen DEN CEN WEN VDD VSS sg13g2_and2_1
xdcg GCLKD CLKI DEN VDD VSS sg13g2_lgcp_1
xdckb GCLKDB GCLKD VDD VSS sg13g2_buf_2
xfd0 DQ0 GCLKDB D0 HI VDD VSS sg13g2_dfrbpq_1
xfd1 DQ1 GCLKDB D1 HI VDD VSS sg13g2_dfrbpq_1
xfd2 DQ2 GCLKDB D2 HI VDD VSS sg13g2_dfrbpq_1
xfd3 DQ3 GCLKDB D3 HI VDD VSS sg13g2_dfrbpq_1
xfd4 DQ4 GCLKDB D4 HI VDD VSS sg13g2_dfrbpq_1
xfd5 DQ5 GCLKDB D5 HI VDD VSS sg13g2_dfrbpq_1
xfd6 DQ6 GCLKDB D6 HI VDD VSS sg13g2_dfrbpq_1
xfd7 DQ7 GCLKDB D7 HI VDD VSS sg13g2_dfrbpq_1
xfd8 DQ8 GCLKDB D8 HI VDD VSS sg13g2_dfrbpq_1
xfd9 DQ9 GCLKDB D9 HI VDD VSS sg13g2_dfrbpq_1
xfd10 DQ10 GCLKDB D10 HI VDD VSS sg13g2_dfrbpq_1
xfd11 DQ11 GCLKDB D11 HI VDD VSS sg13g2_dfrbpq_1
xfd12 DQ12 GCLKDB D12 HI VDD VSS sg13g2_dfrbpq_1
xfd13 DQ13 GCLKDB D13 HI VDD VSS sg13g2_dfrbpq_1
xfd14 DQ14 GCLKDB D14 HI VDD VSS sg13g2_dfrbpq_1
xfd15 DQ15 GCLKDB D15 HI VDD VSS sg13g2_dfrbpq_1
* RST_N through a flop into the array gate's flop; no asynchronous clear, so a cycle is never cut short
xfrs1 RS1 CLKI RST_N HI VDD VSS sg13g2_dfrbpq_1

* fp_cal in Icarus through d_cosim, clocked while it runs or in test mode
xcgen CALEN RUNB TM_EN VDD VSS sg13g2_or2_1
xccg GCLKC CLKI CALEN VDD VSS sg13g2_lgcp_1
xcckb GCLKCB GCLKC VDD VSS sg13g2_buf_2
* One bridge threshold at VDD/2: a band between two thresholds reads as unknown, and Icarus then sees
* two falling edges for each CLK fall (R1). Each bridge output is buffered by a kit cell.
.model fp_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model fp_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p
.model fp_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fp_cal.vvp"] delay=50p
aclin [GCLKCB RST_N REPQ TM_EN TM_CODE0 TM_CODE1 TM_CODE2] [dclk drst drep dtm dtc0 dtc1 dtc2] fp_a2d
acal [dtc2 dtc1 dtc0 dtm drep drst dclk] [dtma drun dfail ddone drwe dren drs3 drs2 drs1 drs0 dc2 dc1 dc0] fp_cal_model
aclout [dc0 dc1 dc2 drs0 drs1 drs2 drs3 dren drwe ddone dfail drun dtma] [bc0 bc1 bc2 brs0 brs1 brs2 brs3 bren brwe bdone bfail brun btma] fp_d2a
xbbc0 CAL_C0 bc0 VDD VSS sg13g2_buf_1
xbbc1 CAL_C1 bc1 VDD VSS sg13g2_buf_1
xbbc2 CAL_C2 bc2 VDD VSS sg13g2_buf_1
xbbrs0 CAL_RS0 brs0 VDD VSS sg13g2_buf_1
xbbrs1 CAL_RS1 brs1 VDD VSS sg13g2_buf_1
xbbrs2 CAL_RS2 brs2 VDD VSS sg13g2_buf_1
xbbrs3 CAL_RS3 brs3 VDD VSS sg13g2_buf_1
xbbren CAL_REN bren VDD VSS sg13g2_buf_1
xbbrwe CAL_RWE brwe VDD VSS sg13g2_buf_1
xbbdone CAL_DN bdone VDD VSS sg13g2_buf_1
xbbfail CAL_FL bfail VDD VSS sg13g2_buf_1
xbbrun CAL_RUN brun VDD VSS sg13g2_buf_1
xbbtma CAL_TMA btma VDD VSS sg13g2_buf_1
xrunb RUNB CAL_RUN VDD VSS sg13g2_buf_1
* Retiming flops at CLK rise (DR-2). REN and RWE, which set RD and WR, are on CLKI with the array's
* flops: on fp_cal's gated clock they settled after the pulse generator's start, and a replica read
* right after a replica write began its pulse on a moving DCK and lost 7-11 ps of it. DONEQ, for the
* CAL_DONE pin, is on CLKI with the array gate.
xfrcodeq0 CODEQ0 GCLKCB CAL_C0 HI VDD VSS sg13g2_dfrbpq_1
xfrcodeq1 CODEQ1 GCLKCB CAL_C1 HI VDD VSS sg13g2_dfrbpq_1
xfrcodeq2 CODEQ2 GCLKCB CAL_C2 HI VDD VSS sg13g2_dfrbpq_1
xfrrselq0 RSELQ0 GCLKCB CAL_RS0 HI VDD VSS sg13g2_dfrbpq_1
xfrrselq1 RSELQ1 GCLKCB CAL_RS1 HI VDD VSS sg13g2_dfrbpq_1
xfrrselq2 RSELQ2 GCLKCB CAL_RS2 HI VDD VSS sg13g2_dfrbpq_1
xfrrselq3 RSELQ3 GCLKCB CAL_RS3 HI VDD VSS sg13g2_dfrbpq_1
xfrrenq RENQ CLKI CAL_REN HI VDD VSS sg13g2_dfrbpq_1
xfrrweq RWEQ CLKI CAL_RWE HI VDD VSS sg13g2_dfrbpq_1
xfrdoneq DONEQ CLKI CAL_DN HI VDD VSS sg13g2_dfrbpq_1
xfrfailq FAILQ GCLKCB CAL_FL HI VDD VSS sg13g2_dfrbpq_1

* Array gate and operation decode
* ARE comes out of one flop, so that it settles one clock-to-Q after CLK like CEN_q: as an AND of
* flops with several clock paths it rose late inside the cycle and cut reads short (recal bench).
* Its D is the AND of the values the flops take at the same edge; TM_EN blocks from the first rise
* that samples it, fp_cal's tm_act until its last replica operation has ended.
xtmd TMND CAL_TMA TM_EN VDD VSS sg13g2_nor2_1
xared ARED CEN CAL_DN RS1 TMND VDD VSS sg13g2_and4_1
xare ARE CLKI ARED HI VDD VSS sg13g2_dfrbpq_1
xwenn WENN WENQ VDD VSS sg13g2_inv_1
xrwen RWEN RWEQ VDD VSS sg13g2_inv_1
* RD = ARE.!WEN_q + REN.!RWE_q, WR = ARE.WEN_q + REN.RWE_q, matched gates
xrdn RDN ARE WENN RENQ RWEN VDD VSS sg13g2_a22oi_1
xrd RD RDN VDD VSS sg13g2_inv_1
xwrn WRN ARE WENQ RENQ RWEQ VDD VSS sg13g2_a22oi_1
xwr WR WRN VDD VSS sg13g2_inv_1

* Timing and rows
xpg CLKI CODEQ0 CODEQ1 CODEQ2 RD WR ARE RENQ DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VDD VSS fp_pulsegen
xrd0 AQ0 AQ1 AQ2 AQ3 ARE WLEN RSELQ0 RSELQ1 RSELQ2 RSELQ3 RENQ
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD VSS fp_rowdec

* Array, replica and slices
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS fp_array
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB VDD VSS fp_replica
xs0 BL0 BLB0 PCH_N WDE_A DQ0 SAE_A Q0 VDD VSS fp_colslice
xs1 BL1 BLB1 PCH_N WDE_A DQ1 SAE_A Q1 VDD VSS fp_colslice
xs2 BL2 BLB2 PCH_N WDE_A DQ2 SAE_A Q2 VDD VSS fp_colslice
xs3 BL3 BLB3 PCH_N WDE_A DQ3 SAE_A Q3 VDD VSS fp_colslice
xs4 BL4 BLB4 PCH_N WDE_A DQ4 SAE_A Q4 VDD VSS fp_colslice
xs5 BL5 BLB5 PCH_N WDE_A DQ5 SAE_A Q5 VDD VSS fp_colslice
xs6 BL6 BLB6 PCH_N WDE_A DQ6 SAE_A Q6 VDD VSS fp_colslice
xs7 BL7 BLB7 PCH_N WDE_A DQ7 SAE_A Q7 VDD VSS fp_colslice
xs8 BL8 BLB8 PCH_N WDE_A DQ8 SAE_A Q8 VDD VSS fp_colslice
xs9 BL9 BLB9 PCH_N WDE_A DQ9 SAE_A Q9 VDD VSS fp_colslice
xs10 BL10 BLB10 PCH_N WDE_A DQ10 SAE_A Q10 VDD VSS fp_colslice
xs11 BL11 BLB11 PCH_N WDE_A DQ11 SAE_A Q11 VDD VSS fp_colslice
xs12 BL12 BLB12 PCH_N WDE_A DQ12 SAE_A Q12 VDD VSS fp_colslice
xs13 BL13 BLB13 PCH_N WDE_A DQ13 SAE_A Q13 VDD VSS fp_colslice
xs14 BL14 BLB14 PCH_N WDE_A DQ14 SAE_A Q14 VDD VSS fp_colslice
xs15 BL15 BLB15 PCH_N WDE_A DQ15 SAE_A Q15 VDD VSS fp_colslice
* Replica slice, writing 0: D on VSS itself (through a tie cell, the march at ff stopped at 927 ns on
* 'timestep too small' at the tie's output)
xsr RBL RBLB PCH_N WDE_R VSS SAE_R REPQ VDD VSS fp_repslice

* Outputs
xodone CAL_DONE DONEQ VDD VSS sg13g2_buf_1
xofail CAL_FAIL FAILQ VDD VSS sg13g2_buf_1
xoc0 CAL_CODE0 CODEQ0 VDD VSS sg13g2_buf_1
xoc1 CAL_CODE1 CODEQ1 VDD VSS sg13g2_buf_1
xoc2 CAL_CODE2 CODEQ2 VDD VSS sg13g2_buf_1
.ends fp_macro
