fatpulse split: read energy and standby current of each block on its own supply
* ----------------------------------------------------------------------------------------------------
* split.sp: read energy and standby current per block
* ----------------------------------------------------------------------------------------------------
* The read path of fp_macro rebuilt with one supply source a block group, so that i(source) is that
* group's current. It follows spice/fp_macro.spice instance for instance and must follow its changes.
* fp_cal is not run: its outputs after calibration (code `code`, 1 unless --at code=N; done, no replica
* operation) are played from sources, and its run output is high for the first two cycles only, so
* that the retiming flops load that code and then sit clock-gated as after calibration.
*
* Cycle k has its CLK rise at 5 + 20k ns, its inputs set 5 ns after the previous fall. Cycles 2-5
* write rows 0-3, cycles 6-11 read rows 0, 1, 2, 3, 0, 1. Cycle 12 is idle, then the clock stops at
* 260 ns for standby.
.option reltol=1e-3
.include ../spice/fp_array.spice
.include ../spice/fp_replica.spice
.include ../spice/fp_rowdec.spice
.include ../spice/fp_pulsegen.spice

* ----------------------------------------------------------------------------------------------------
*  Supplies, one a block group
* ----------------------------------------------------------------------------------------------------
vck    VCK   0 {vdd}
vin    VIN   0 {vdd}
vrt    VRT   0 {vdd}
vdec   VDEC  0 {vdd}
vpg    VPG   0 {vdd}
varr   VARR  0 {vdd}
vsl    VSL   0 {vdd}
vrepc  VREPC 0 {vdd}
vreps  VREPS 0 {vdd}
* Ground returns of the cells: their net charge over a cycle is what the bitlines lost to the cells,
* which the slices' precharge puts back, so the bitline share is split out of the slices' charge
varrs  VSSA  0 0
vreprs VSSR  0 0
* Bench: drivers, clock and the stand-ins for fp_cal's outputs
vdrv   VDRV  0 {vdd}

* ----------------------------------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------------------------------
* Clock, stopped for standby
vclk CLKRAW 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vclken CLKENS 0 pwl 0 {vdd} 260n {vdd} 260.1n 0
xckeb CLKEN CLKENS VDRV 0 sg13g2_buf_1
xckg CLKG CLKRAW CLKEN VDRV 0 sg13g2_and2_1
xckd CLK CLKG VDRV 0 sg13g2_buf_4

* Pins, each through a kit buffer
vcen CENS 0 pwl 0 0 40n 0 40.1n {vdd} 240n {vdd} 240.1n 0
vwen WENS 0 pwl 0 0 40n 0 40.1n {vdd} 120n {vdd} 120.1n 0
va0 A0S 0 pwl 0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0
+ 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0 220n 0 220.1n {vdd}
+ 240n {vdd} 240.1n 0
va1 A1S 0 pwl 0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0
* Data: row R is on the pins from 40 + 20R ns. data = 0 writes the checkerboard (word R 0x5555 for
* even R, every Q bit moves on a read); data = 1 writes 0x5555, 0x3333, 0x0F0F, 0x00FF (bit C of word R
* is 1 when bit R of C is 0), so that half the Q bits move on a read.
.param data = 0
.func bit(r, c) = {data > 0.5 ? 1 - (floor(c/pwr(2, r)) - 2*floor(c/pwr(2, r + 1))) : 1 - (r + c - 2*floor((r + c)/2))}
vdata DATA 0 {data}
vd0 DS0 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 0)} 60n {vdd*bit(0, 0)} 60.1n {vdd*bit(1, 0)} 80n {vdd*bit(1, 0)} 80.1n {vdd*bit(2, 0)}
+ 100n {vdd*bit(2, 0)} 100.1n {vdd*bit(3, 0)} 120n {vdd*bit(3, 0)} 120.1n 0
vd1 DS1 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 1)} 60n {vdd*bit(0, 1)} 60.1n {vdd*bit(1, 1)} 80n {vdd*bit(1, 1)} 80.1n {vdd*bit(2, 1)}
+ 100n {vdd*bit(2, 1)} 100.1n {vdd*bit(3, 1)} 120n {vdd*bit(3, 1)} 120.1n 0
vd2 DS2 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 2)} 60n {vdd*bit(0, 2)} 60.1n {vdd*bit(1, 2)} 80n {vdd*bit(1, 2)} 80.1n {vdd*bit(2, 2)}
+ 100n {vdd*bit(2, 2)} 100.1n {vdd*bit(3, 2)} 120n {vdd*bit(3, 2)} 120.1n 0
vd3 DS3 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 3)} 60n {vdd*bit(0, 3)} 60.1n {vdd*bit(1, 3)} 80n {vdd*bit(1, 3)} 80.1n {vdd*bit(2, 3)}
+ 100n {vdd*bit(2, 3)} 100.1n {vdd*bit(3, 3)} 120n {vdd*bit(3, 3)} 120.1n 0
vd4 DS4 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 4)} 60n {vdd*bit(0, 4)} 60.1n {vdd*bit(1, 4)} 80n {vdd*bit(1, 4)} 80.1n {vdd*bit(2, 4)}
+ 100n {vdd*bit(2, 4)} 100.1n {vdd*bit(3, 4)} 120n {vdd*bit(3, 4)} 120.1n 0
vd5 DS5 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 5)} 60n {vdd*bit(0, 5)} 60.1n {vdd*bit(1, 5)} 80n {vdd*bit(1, 5)} 80.1n {vdd*bit(2, 5)}
+ 100n {vdd*bit(2, 5)} 100.1n {vdd*bit(3, 5)} 120n {vdd*bit(3, 5)} 120.1n 0
vd6 DS6 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 6)} 60n {vdd*bit(0, 6)} 60.1n {vdd*bit(1, 6)} 80n {vdd*bit(1, 6)} 80.1n {vdd*bit(2, 6)}
+ 100n {vdd*bit(2, 6)} 100.1n {vdd*bit(3, 6)} 120n {vdd*bit(3, 6)} 120.1n 0
vd7 DS7 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 7)} 60n {vdd*bit(0, 7)} 60.1n {vdd*bit(1, 7)} 80n {vdd*bit(1, 7)} 80.1n {vdd*bit(2, 7)}
+ 100n {vdd*bit(2, 7)} 100.1n {vdd*bit(3, 7)} 120n {vdd*bit(3, 7)} 120.1n 0
vd8 DS8 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 8)} 60n {vdd*bit(0, 8)} 60.1n {vdd*bit(1, 8)} 80n {vdd*bit(1, 8)} 80.1n {vdd*bit(2, 8)}
+ 100n {vdd*bit(2, 8)} 100.1n {vdd*bit(3, 8)} 120n {vdd*bit(3, 8)} 120.1n 0
vd9 DS9 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 9)} 60n {vdd*bit(0, 9)} 60.1n {vdd*bit(1, 9)} 80n {vdd*bit(1, 9)} 80.1n {vdd*bit(2, 9)}
+ 100n {vdd*bit(2, 9)} 100.1n {vdd*bit(3, 9)} 120n {vdd*bit(3, 9)} 120.1n 0
vd10 DS10 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 10)} 60n {vdd*bit(0, 10)} 60.1n {vdd*bit(1, 10)} 80n {vdd*bit(1, 10)} 80.1n {vdd*bit(2, 10)}
+ 100n {vdd*bit(2, 10)} 100.1n {vdd*bit(3, 10)} 120n {vdd*bit(3, 10)} 120.1n 0
vd11 DS11 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 11)} 60n {vdd*bit(0, 11)} 60.1n {vdd*bit(1, 11)} 80n {vdd*bit(1, 11)} 80.1n {vdd*bit(2, 11)}
+ 100n {vdd*bit(2, 11)} 100.1n {vdd*bit(3, 11)} 120n {vdd*bit(3, 11)} 120.1n 0
vd12 DS12 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 12)} 60n {vdd*bit(0, 12)} 60.1n {vdd*bit(1, 12)} 80n {vdd*bit(1, 12)} 80.1n {vdd*bit(2, 12)}
+ 100n {vdd*bit(2, 12)} 100.1n {vdd*bit(3, 12)} 120n {vdd*bit(3, 12)} 120.1n 0
vd13 DS13 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 13)} 60n {vdd*bit(0, 13)} 60.1n {vdd*bit(1, 13)} 80n {vdd*bit(1, 13)} 80.1n {vdd*bit(2, 13)}
+ 100n {vdd*bit(2, 13)} 100.1n {vdd*bit(3, 13)} 120n {vdd*bit(3, 13)} 120.1n 0
vd14 DS14 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 14)} 60n {vdd*bit(0, 14)} 60.1n {vdd*bit(1, 14)} 80n {vdd*bit(1, 14)} 80.1n {vdd*bit(2, 14)}
+ 100n {vdd*bit(2, 14)} 100.1n {vdd*bit(3, 14)} 120n {vdd*bit(3, 14)} 120.1n 0
vd15 DS15 0 pwl 0 0 40n 0 40.1n {vdd*bit(0, 15)} 60n {vdd*bit(0, 15)} 60.1n {vdd*bit(1, 15)} 80n {vdd*bit(1, 15)} 80.1n {vdd*bit(2, 15)}
+ 100n {vdd*bit(2, 15)} 100.1n {vdd*bit(3, 15)} 120n {vdd*bit(3, 15)} 120.1n 0
vhi HIS 0 {vdd}
vlo LOS 0 0
xdbcen CEN CENS VDRV 0 sg13g2_buf_1
xdbwen WEN WENS VDRV 0 sg13g2_buf_1
xdba0 A0 A0S VDRV 0 sg13g2_buf_1
xdba1 A1 A1S VDRV 0 sg13g2_buf_1
xdba2 A2 LOS VDRV 0 sg13g2_buf_1
xdba3 A3 LOS VDRV 0 sg13g2_buf_1
xdbrst RST_N HIS VDRV 0 sg13g2_buf_1
xdbtm TM_EN LOS VDRV 0 sg13g2_buf_1
xdbd0 D0 DS0 VDRV 0 sg13g2_buf_1
xdbd1 D1 DS1 VDRV 0 sg13g2_buf_1
xdbd2 D2 DS2 VDRV 0 sg13g2_buf_1
xdbd3 D3 DS3 VDRV 0 sg13g2_buf_1
xdbd4 D4 DS4 VDRV 0 sg13g2_buf_1
xdbd5 D5 DS5 VDRV 0 sg13g2_buf_1
xdbd6 D6 DS6 VDRV 0 sg13g2_buf_1
xdbd7 D7 DS7 VDRV 0 sg13g2_buf_1
xdbd8 D8 DS8 VDRV 0 sg13g2_buf_1
xdbd9 D9 DS9 VDRV 0 sg13g2_buf_1
xdbd10 D10 DS10 VDRV 0 sg13g2_buf_1
xdbd11 D11 DS11 VDRV 0 sg13g2_buf_1
xdbd12 D12 DS12 VDRV 0 sg13g2_buf_1
xdbd13 D13 DS13 VDRV 0 sg13g2_buf_1
xdbd14 D14 DS14 VDRV 0 sg13g2_buf_1
xdbd15 D15 DS15 VDRV 0 sg13g2_buf_1

* fp_cal after calibration: code `code`, done, no replica operation; running for the first two cycles
.param code = 1
.func cbit(b) = {floor(code/pwr(2, b)) - 2*floor(code/pwr(2, b + 1))}
vrun brun 0 pwl 0 {vdd} 40n {vdd} 40.1n 0
vcalhi bhi 0 {vdd}
vcallo blo 0 0
vcalc0 bc0 0 {vdd*cbit(0)}
vcalc1 bc1 0 {vdd*cbit(1)}
vcalc2 bc2 0 {vdd*cbit(2)}

* Q loads: a kit flop's D pin and 10 fF of wire, as in the whole-macro harness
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

* ----------------------------------------------------------------------------------------------------
*  Clock and control (VCK)
* ----------------------------------------------------------------------------------------------------
xhi HI VCK 0 sg13g2_tiehi
xckb CLKI CLK VCK 0 sg13g2_buf_4
xdgen DEN CEN WEN VCK 0 sg13g2_and2_1
xdcg GCLKD CLKI DEN VCK 0 sg13g2_lgcp_1
xdckb GCLKDB GCLKD VCK 0 sg13g2_buf_2
xcgen CALEN RUNB TM_EN VCK 0 sg13g2_or2_1
xccg GCLKC CLKI CALEN VCK 0 sg13g2_lgcp_1
xcckb GCLKCB GCLKC VCK 0 sg13g2_buf_2
xbbc0 CAL_C0 bc0 VCK 0 sg13g2_buf_1
xbbc1 CAL_C1 bc1 VCK 0 sg13g2_buf_1
xbbc2 CAL_C2 bc2 VCK 0 sg13g2_buf_1
xbbrs0 CAL_RS0 blo VCK 0 sg13g2_buf_1
xbbrs1 CAL_RS1 blo VCK 0 sg13g2_buf_1
xbbrs2 CAL_RS2 blo VCK 0 sg13g2_buf_1
xbbrs3 CAL_RS3 blo VCK 0 sg13g2_buf_1
xbbren CAL_REN blo VCK 0 sg13g2_buf_1
xbbrwe CAL_RWE blo VCK 0 sg13g2_buf_1
xbbdone CAL_DN bhi VCK 0 sg13g2_buf_1
xbbfail CAL_FL blo VCK 0 sg13g2_buf_1
xbbrun CAL_RUN brun VCK 0 sg13g2_buf_1
xbbtma CAL_TMA blo VCK 0 sg13g2_buf_1
xrunb RUNB CAL_RUN VCK 0 sg13g2_buf_1
xtmd TMND CAL_TMA TM_EN VCK 0 sg13g2_nor2_1
xared ARED CEN CAL_DN RS1 TMND VCK 0 sg13g2_and4_1
xwenn WENN WENQ VCK 0 sg13g2_inv_1
xrwen RWEN RWEQ VCK 0 sg13g2_inv_1
xrdn RDN ARE WENN RENQ RWEN VCK 0 sg13g2_a22oi_1
xrd RD RDN VCK 0 sg13g2_inv_1
xwrn WRN ARE WENQ RENQ RWEQ VCK 0 sg13g2_a22oi_1
xwr WR WRN VCK 0 sg13g2_inv_1
xodone CAL_DONE DONEQ VCK 0 sg13g2_buf_1
xofail CAL_FAIL FAILQ VCK 0 sg13g2_buf_1
xoc0 CAL_CODE0 CODEQ0 VCK 0 sg13g2_buf_1
xoc1 CAL_CODE1 CODEQ1 VCK 0 sg13g2_buf_1
xoc2 CAL_CODE2 CODEQ2 VCK 0 sg13g2_buf_1

* ----------------------------------------------------------------------------------------------------
*  Input flops and the array gate's flops (VIN)
* ----------------------------------------------------------------------------------------------------
xfa0 AQ0 CLKI A0 HI VIN 0 sg13g2_dfrbpq_1
xfa1 AQ1 CLKI A1 HI VIN 0 sg13g2_dfrbpq_1
xfa2 AQ2 CLKI A2 HI VIN 0 sg13g2_dfrbpq_1
xfa3 AQ3 CLKI A3 HI VIN 0 sg13g2_dfrbpq_1
xfwen WENQ CLKI WEN HI VIN 0 sg13g2_dfrbpq_1
xfd0 DQ0 GCLKDB D0 HI VIN 0 sg13g2_dfrbpq_1
xfd1 DQ1 GCLKDB D1 HI VIN 0 sg13g2_dfrbpq_1
xfd2 DQ2 GCLKDB D2 HI VIN 0 sg13g2_dfrbpq_1
xfd3 DQ3 GCLKDB D3 HI VIN 0 sg13g2_dfrbpq_1
xfd4 DQ4 GCLKDB D4 HI VIN 0 sg13g2_dfrbpq_1
xfd5 DQ5 GCLKDB D5 HI VIN 0 sg13g2_dfrbpq_1
xfd6 DQ6 GCLKDB D6 HI VIN 0 sg13g2_dfrbpq_1
xfd7 DQ7 GCLKDB D7 HI VIN 0 sg13g2_dfrbpq_1
xfd8 DQ8 GCLKDB D8 HI VIN 0 sg13g2_dfrbpq_1
xfd9 DQ9 GCLKDB D9 HI VIN 0 sg13g2_dfrbpq_1
xfd10 DQ10 GCLKDB D10 HI VIN 0 sg13g2_dfrbpq_1
xfd11 DQ11 GCLKDB D11 HI VIN 0 sg13g2_dfrbpq_1
xfd12 DQ12 GCLKDB D12 HI VIN 0 sg13g2_dfrbpq_1
xfd13 DQ13 GCLKDB D13 HI VIN 0 sg13g2_dfrbpq_1
xfd14 DQ14 GCLKDB D14 HI VIN 0 sg13g2_dfrbpq_1
xfd15 DQ15 GCLKDB D15 HI VIN 0 sg13g2_dfrbpq_1
xfrs1 RS1 CLKI RST_N HI VIN 0 sg13g2_dfrbpq_1
xare ARE CLKI ARED HI VIN 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------------------------------
*  Retiming flops of fp_cal's outputs (VRT)
* ----------------------------------------------------------------------------------------------------
xfrcodeq0 CODEQ0 GCLKCB CAL_C0 HI VRT 0 sg13g2_dfrbpq_1
xfrcodeq1 CODEQ1 GCLKCB CAL_C1 HI VRT 0 sg13g2_dfrbpq_1
xfrcodeq2 CODEQ2 GCLKCB CAL_C2 HI VRT 0 sg13g2_dfrbpq_1
xfrrselq0 RSELQ0 GCLKCB CAL_RS0 HI VRT 0 sg13g2_dfrbpq_1
xfrrselq1 RSELQ1 GCLKCB CAL_RS1 HI VRT 0 sg13g2_dfrbpq_1
xfrrselq2 RSELQ2 GCLKCB CAL_RS2 HI VRT 0 sg13g2_dfrbpq_1
xfrrselq3 RSELQ3 GCLKCB CAL_RS3 HI VRT 0 sg13g2_dfrbpq_1
xfrrenq RENQ CLKI CAL_REN HI VRT 0 sg13g2_dfrbpq_1
xfrrweq RWEQ CLKI CAL_RWE HI VRT 0 sg13g2_dfrbpq_1
xfrdoneq DONEQ CLKI CAL_DN HI VRT 0 sg13g2_dfrbpq_1
xfrfailq FAILQ GCLKCB CAL_FL HI VRT 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------------------------------
*  Pulse generator (VPG), decoder with wordline and dummy wordline drivers (VDEC)
* ----------------------------------------------------------------------------------------------------
xpg CLKI CODEQ0 CODEQ1 CODEQ2 RD WR ARE RENQ DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VPG 0 fp_pulsegen
xrd0 AQ0 AQ1 AQ2 AQ3 ARE WLEN RSELQ0 RSELQ1 RSELQ2 RSELQ3 RENQ
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDEC 0 fp_rowdec

* ----------------------------------------------------------------------------------------------------
*  Array (VARR, VSSA), slices with their Q pins (VSL), replica cells (VREPC, VSSR) and replica slice (VREPS)
* ----------------------------------------------------------------------------------------------------
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VARR VSSA fp_array
xrep RWL0 RWL1 RWL2 RWL3 RBL RBLB VREPC VSSR fp_replica
xs0 BL0 BLB0 PCH_N WDE_A DQ0 SAE_A Q0 VSL 0 fp_colslice
xs1 BL1 BLB1 PCH_N WDE_A DQ1 SAE_A Q1 VSL 0 fp_colslice
xs2 BL2 BLB2 PCH_N WDE_A DQ2 SAE_A Q2 VSL 0 fp_colslice
xs3 BL3 BLB3 PCH_N WDE_A DQ3 SAE_A Q3 VSL 0 fp_colslice
xs4 BL4 BLB4 PCH_N WDE_A DQ4 SAE_A Q4 VSL 0 fp_colslice
xs5 BL5 BLB5 PCH_N WDE_A DQ5 SAE_A Q5 VSL 0 fp_colslice
xs6 BL6 BLB6 PCH_N WDE_A DQ6 SAE_A Q6 VSL 0 fp_colslice
xs7 BL7 BLB7 PCH_N WDE_A DQ7 SAE_A Q7 VSL 0 fp_colslice
xs8 BL8 BLB8 PCH_N WDE_A DQ8 SAE_A Q8 VSL 0 fp_colslice
xs9 BL9 BLB9 PCH_N WDE_A DQ9 SAE_A Q9 VSL 0 fp_colslice
xs10 BL10 BLB10 PCH_N WDE_A DQ10 SAE_A Q10 VSL 0 fp_colslice
xs11 BL11 BLB11 PCH_N WDE_A DQ11 SAE_A Q11 VSL 0 fp_colslice
xs12 BL12 BLB12 PCH_N WDE_A DQ12 SAE_A Q12 VSL 0 fp_colslice
xs13 BL13 BLB13 PCH_N WDE_A DQ13 SAE_A Q13 VSL 0 fp_colslice
xs14 BL14 BLB14 PCH_N WDE_A DQ14 SAE_A Q14 VSL 0 fp_colslice
xs15 BL15 BLB15 PCH_N WDE_A DQ15 SAE_A Q15 VSL 0 fp_colslice
xsr RBL RBLB PCH_N WDE_R 0 SAE_R REPQ VREPS 0 fp_repslice

.tran 1n 500n 0 0.5n
.control
set num_threads=1
save v(VDRV) v(CLK) v(SAE_A) v(CODEQ0) v(CODEQ1) v(CODEQ2) v(ARE) v(DATA)
foreach s vck vin vrt vdec vpg varr vsl vrepc vreps varrs vreprs
  save i($s)
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c})
end
run

meas tran vsup find v(VDRV) at=2n
let vh = vsup / 2

* ----------------------------------------------------------------------------------------------------
*  Reads: Q against the checkerboard, and the bits that moved
* ----------------------------------------------------------------------------------------------------
* Read cycles 6-11 are CLK rises 7-12, rows 0 1 2 3 0 1. Q is taken 1 ns before the next CLK rise.
* The first read's moves are not counted (Q starts from power-up).
meas tran dsel find v(DATA) at=1n
let errors = 0
let moves = 0
let sae = 0
let k = 7
while k le 12
  let row = (k - 7) % 4
  meas tran tck when v(CLK)=$&vh rise=$&k
  let tend = tck + 19e-9
  meas tran saemax max v(SAE_A) from=$&tck to=$&tend
  let sae = sae + (saemax gt vh)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qv find v(Q{$c}) at=$&tend
    let bit = qv gt vh
    let want = ((row + $c) % 2) eq 0
    if dsel gt 0.5
      let want = (floor($c / (2 ^ row)) % 2) eq 0
    end
    let errors = errors + (bit ne want)
    if k gt 7
      let moves = moves + (bit ne qlast{$c})
    end
    let qlast{$c} = bit
  end
  let k = k + 1
end
echo "errors = $&errors"
echo "q_moves = $&moves"
echo "sae_fired = $&sae"
meas tran code0 find v(CODEQ0) at=$&tend
echo "code0_v = $&code0"
meas tran code1 find v(CODEQ1) at=$&tend
echo "code1_v = $&code1"
meas tran code2 find v(CODEQ2) at=$&tend
echo "code2_v = $&code2"

* ----------------------------------------------------------------------------------------------------
*  Energy of a read cycle, each group, mean over reads 2-6
* ----------------------------------------------------------------------------------------------------
* A source's current is negative while it delivers, so each charge is negated. The cells' ground
* return carries the bitlines' read charge (less the cells' own supply current), which the slices'
* precharge restores: it is printed as bitlines and taken out of the slices' figure.
foreach s vck vin vrt vdec vpg varr vsl vrepc vreps varrs vreprs
  let q_{$s} = 0
end
let k = 8
while k le 12
  meas tran tck when v(CLK)=$&vh rise=$&k
  let tnext = tck + 20e-9
  foreach s vck vin vrt vdec vpg varr vsl vrepc vreps varrs vreprs
    meas tran qc integ i($s) from=$&tck to=$&tnext
    let q_{$s} = q_{$s} + qc
  end
  let k = k + 1
end
let scale = -1e12 * vsup / 5
let e_clock_control = q_vck * scale
let e_input_flops = q_vin * scale
let e_retiming_flops = q_vrt * scale
let e_decode_wl = q_vdec * scale
let e_pulsegen = q_vpg * scale
let e_cells = q_varr * scale
let e_bitlines = -(q_varrs + q_varr) * scale
let e_slices = q_vsl * scale - e_bitlines
let e_replica = (q_vrepc + q_vreps) * scale
let e_total = e_clock_control + e_input_flops + e_retiming_flops + e_decode_wl + e_pulsegen
let e_total = e_total + e_cells + e_bitlines + e_slices + e_replica
echo "e_clock_control_pj = $&e_clock_control"
echo "e_input_flops_pj = $&e_input_flops"
echo "e_retiming_flops_pj = $&e_retiming_flops"
echo "e_decode_wl_pj = $&e_decode_wl"
echo "e_pulsegen_pj = $&e_pulsegen"
echo "e_cells_pj = $&e_cells"
echo "e_bitlines_pj = $&e_bitlines"
echo "e_slices_pj = $&e_slices"
echo "e_replica_pj = $&e_replica"
echo "e_read_pj = $&e_total"

* ----------------------------------------------------------------------------------------------------
*  Standby: mean current of each group over the last 100 ns, clock stopped
* ----------------------------------------------------------------------------------------------------
* The cells' figure is their ground return (array and replica, 272 cells): their own supply and the
* leakage of the bitlines through the access devices. Their share of the slices' supply is taken out
* of the slices' figure.
foreach s vck vin vrt vdec vpg varr vsl vrepc vreps varrs vreprs
  meas tran il avg i($s) from=400n to=500n
  let i_{$s} = il * -1e9
end
let i_cells = -(i_varrs + i_vreprs)
let i_bitline_leak = i_cells - i_varr - i_vrepc
let i_slices = i_vsl + i_vreps - i_bitline_leak
let i_periphery = i_vck + i_vin + i_vrt + i_vdec + i_vpg + i_slices
let i_total = i_periphery + i_cells
let i_cell = i_cells / 272
echo "i_clock_control_na = $&i_vck"
echo "i_input_flops_na = $&i_vin"
echo "i_retiming_flops_na = $&i_vrt"
echo "i_decode_wl_na = $&i_vdec"
echo "i_pulsegen_na = $&i_vpg"
echo "i_slices_na = $&i_slices"
echo "i_cells_na = $&i_cells"
echo "i_cell_na = $&i_cell"
echo "i_periphery_na = $&i_periphery"
let i_leak = i_total / 1000
echo "i_leak_ua = $&i_leak"
.endc
.end
