* ----------------------------------------------------------------------------------------------------
* reppath.spice: the macro's replica path for the replica benches
* ----------------------------------------------------------------------------------------------------
* fp_macro's instances from CLKI to the replica slice, with their names. The including deck drives
* fp_cal's outputs (CAL_*) and the D pins of the array gate's and WEN's flops (ARED, WEND).
.include ../spice/fp_replica.spice
.include ../spice/fp_rowdec.spice
.include ../spice/fp_pulsegen.spice

* Supplies and clock
vdd VDD 0 {vdd}
vclk CLKRAW 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xckd CLK CLKRAW VDD 0 sg13g2_buf_4
xhi HI VDD 0 sg13g2_tiehi
xlo LO VDD 0 sg13g2_tielo
xckb CLKI CLK VDD 0 sg13g2_buf_4

* CLKI loads of the macro
xfa0 AQ0 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfa1 AQ1 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfa2 AQ2 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfa3 AQ3 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfwen WENQ CLKI WEND HI VDD 0 sg13g2_dfrbpq_1
xfrs1 RS1 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xare ARE CLKI ARED HI VDD 0 sg13g2_dfrbpq_1
xdcg GCLKD CLKI LO VDD 0 sg13g2_lgcp_1
xccg GCLKC CLKI HI VDD 0 sg13g2_lgcp_1
xcckb GCLKCB GCLKC VDD 0 sg13g2_buf_2

* Retiming flops
xfrcodeq0 CODEQ0 GCLKCB CAL_C0 HI VDD 0 sg13g2_dfrbpq_1
xfrcodeq1 CODEQ1 GCLKCB CAL_C1 HI VDD 0 sg13g2_dfrbpq_1
xfrcodeq2 CODEQ2 GCLKCB CAL_C2 HI VDD 0 sg13g2_dfrbpq_1
xfrrselq0 RSELQ0 GCLKCB CAL_RS0 HI VDD 0 sg13g2_dfrbpq_1
xfrrselq1 RSELQ1 GCLKCB CAL_RS1 HI VDD 0 sg13g2_dfrbpq_1
xfrrselq2 RSELQ2 GCLKCB CAL_RS2 HI VDD 0 sg13g2_dfrbpq_1
xfrrselq3 RSELQ3 GCLKCB CAL_RS3 HI VDD 0 sg13g2_dfrbpq_1
xfrrenq RENQ CLKI CAL_REN HI VDD 0 sg13g2_dfrbpq_1
xfrrweq RWEQ CLKI CAL_RWE HI VDD 0 sg13g2_dfrbpq_1
xfrdoneq DONEQ CLKI HI HI VDD 0 sg13g2_dfrbpq_1
xfrfailq FAILQ GCLKCB LO HI VDD 0 sg13g2_dfrbpq_1

* Operation gates
xwenn WENN WENQ VDD 0 sg13g2_inv_1
xrwen RWEN RWEQ VDD 0 sg13g2_inv_1
xrdn RDN ARE WENN RENQ RWEN VDD 0 sg13g2_a22oi_1
xrd RD RDN VDD 0 sg13g2_inv_1
xwrn WRN ARE WENQ RENQ RWEQ VDD 0 sg13g2_a22oi_1
xwr WR WRN VDD 0 sg13g2_inv_1

* Replica path
xpg CLKI CODEQ0 CODEQ1 CODEQ2 RD WR ARE RENQ DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VDD 0 fp_pulsegen
xrd0 AQ0 AQ1 AQ2 AQ3 ARE WLEN RSELQ0 RSELQ1 RSELQ2 RSELQ3 RENQ
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD 0 fp_rowdec
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB VDD 0 fp_replica
xsr RBL RBLB PCH_N WDE_R LO SAE_R REPQ VDD 0 fp_repslice

* PCH_N load of the 16 array slices: their precharge and equalise gates (2 x 1u + 0.5u each), as one
* PMOS with source, drain and body at VDD, where the real ones sit while PCH_N moves.
xpchl VDD PCH_N VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16
