fp_colslice function: write 1 and 0, read both, hold; SA delay and energy of one firing
* ----------------------------------------------------------------------------------------------------
* slice.sp: column slice function, delay and energy
* ----------------------------------------------------------------------------------------------------

* timing (ns) of cycle k starts at k*20: CLK high 0..10 (operation), low 10..20 (precharge)
.param tpw=0.1
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
* clock into the D flop, through a kit buffer
vclks clks 0 pulse 0 {vdd} 20n 0.1n 0.1n 9.9n 20n
xbclk clk clks vdd 0 sg13g2_buf_2
* data: 1 in cycles 1..2, 0 in 3..6, 1 in 7..8
vdat dats 0 pwl 0 0 19n 0 19.1n {vdd} 59n {vdd} 59.1n 0 139n 0 139.1n {vdd}
xdff d clk dats vdd vdd 0 sg13g2_dfrbpq_1
* PCH_N: high 0.2..10 of every cycle from cycle 1 (released at CLK rise); low in CLK low
vpchs pchs 0 pulse 0 {vdd} 20.2n 0.1n 0.1n 9.7n 20n
xbpch pch_n pchs vdd 0 sg13g2_buf_2
* WDE: write cycles 1, 3, 7: 1.0..8.3 ns
vwdes wdes 0 pwl 0 0 21n 0 21.1n {vdd} 28.3n {vdd} 28.4n 0
+ 61n 0 61.1n {vdd} 68.3n {vdd} 68.4n 0 141n 0 141.1n {vdd} 148.3n {vdd} 148.4n 0
xbwde wde wdes vdd 0 sg13g2_buf_2
* WL: writes 1.0..8.0; reads (cycles 2, 4, 5, 6, 8) 1.0..1.0+tpw
vwls wls 0 pwl 0 0 21n 0 21.1n {vdd} 28n {vdd} 28.1n 0
+ 41n 0 41.05n {vdd} {41.05n+tpw*1n} {vdd} {41.1n+tpw*1n} 0
+ 61n 0 61.1n {vdd} 68n {vdd} 68.1n 0
+ 81n 0 81.05n {vdd} {81.05n+tpw*1n} {vdd} {81.1n+tpw*1n} 0
+ 101n 0 101.05n {vdd} {101.05n+tpw*1n} {vdd} {101.1n+tpw*1n} 0
+ 121n 0 121.05n {vdd} {121.05n+tpw*1n} {vdd} {121.1n+tpw*1n} 0
+ 141n 0 141.1n {vdd} 148n {vdd} 148.1n 0
+ 161n 0 161.05n {vdd} {161.05n+tpw*1n} {vdd} {161.1n+tpw*1n} 0
xbwl wl wls vdd 0 sg13g2_buf_2
* SAE: fires 0.3 ns after WL falls in reads 2, 4, 5, 8; not in 6 (energy reference); low from CLK fall
vsaes saes 0 pwl 0 0 {41.5n+tpw*1n} 0 {41.6n+tpw*1n} {vdd} 50n {vdd} 50.1n 0
+ {81.5n+tpw*1n} 0 {81.6n+tpw*1n} {vdd} 90n {vdd} 90.1n 0
+ {101.5n+tpw*1n} 0 {101.6n+tpw*1n} {vdd} 110n {vdd} 110.1n 0
+ {161.5n+tpw*1n} 0 {161.6n+tpw*1n} {vdd} 170n {vdd} 170.1n 0
xbsae sae saes vdd 0 sg13g2_buf_2
* stand-in 6T cell on the pair (kit devices; QC = 1 means BL side high)
xpg1 bl wl qc 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpg2 blb wl qcb 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpd1 qc qcb 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xpd2 qcb qc 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xpu1 qc qcb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xpu2 qcb qc vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* 15 more cells: access drains with WL low, storing a checkerboard
xa0 bl 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xa1 bl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=7
xa2 blb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=7
xa3 blb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xcw1 bl 0 cparasitic c=8f
xcw2 blb 0 cparasitic c=8f
xdut bl blb pch_n wde d sae q vdds 0 fp_colslice
xff qff clk q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f
* the cell starts at 0 and Q at 0, so that read 2 moves Q up
.ic v(qc)=0 v(qcb)={vdd} v(xdut.ql)=0 v(xdut.qb)={vdd}
.control
set num_threads=1
tran 10p 180n
let vs = vecmax(v(vdd))
let vh = vs/2
* after write 1 and write 0: the cell's state
meas tran qc_w1 find v(qc) at=39n
meas tran qc_w0 find v(qc) at=79n
* Q after each read (at the end of the read cycle) and across the idle cycle 6
meas tran q_r2 find v(q) at=59n
meas tran q_r4 find v(q) at=99n
meas tran q_r5 find v(q) at=119n
meas tran q_r6 find v(q) at=139n
meas tran q_r8 find v(q) at=179n
* bitline differential at SAE rise, BL - BLB
let dbl = v(bl) - v(blb)
meas tran dv_r2 find dbl when v(sae)=0.1 rise=1
meas tran dv_r4 find dbl when v(sae)=0.1 rise=2
* bitlines at the WL rise (10 %) of the reads after a write (DR-1, R8)
let vwl = 0.1*vs
meas tran twl2 when v(wl)=$&vwl rise=2
meas tran twl4 when v(wl)=$&vwl rise=4
meas tran blr2 find v(bl) at=$&twl2
meas tran blbr2 find v(blb) at=$&twl2
meas tran blr4 find v(bl) at=$&twl4
meas tran blbr4 find v(blb) at=$&twl4
* SA decided (SN or RN below VDD/2) and Q at 50%: read 2 gives Q 0->1, read 4 gives Q 1->0
meas tran t_sa1 trig v(sae) val=$&vh rise=1 td=40n targ v(xdut.sn) val=$&vh fall=1 td=40n
meas tran t_sa0 trig v(sae) val=$&vh rise=1 td=80n targ v(xdut.rn) val=$&vh fall=1 td=80n
meas tran t_q1 trig v(sae) val=$&vh rise=1 td=40n targ v(q) val=$&vh rise=1 td=40n
meas tran t_q0 trig v(sae) val=$&vh rise=1 td=80n targ v(q) val=$&vh fall=1 td=80n
* energy of one firing: read 5 (fires, Q holds 0) less read 6 (same cycle, no firing)
meas tran ch5 integ i(vdds) from=100n to=120n
meas tran ch6 integ i(vdds) from=120n to=140n
let e_fire_fj = 1e15*(ch6 - ch5)*vs
let errors = (qc_w1 lt vh) + (qc_w0 gt vh) + (q_r2 lt vh) + (q_r4 gt vh) + (q_r5 gt vh) + (q_r6 gt vh) + (q_r8 lt vh)
* least signed differential (the expected bit's high line less its low line), slowest edge
let dv_min_mv = 1000*dv_r2
if -dv_r4 lt dv_r2
  let dv_min_mv = -1000*dv_r4
end
* largest distance of a bitline from VDD, either side
let bl_rec_mv = 1000*abs(vs - blr2)
foreach level blbr2 blr4 blbr4
  let dist = 1000*abs(vs - $level)
  if dist gt bl_rec_mv
    let bl_rec_mv = dist
  end
end
let t_sa_ps = 1e12*t_sa1
if t_sa0 gt t_sa1
  let t_sa_ps = 1e12*t_sa0
end
let t_q_ps = 1e12*t_q1
if t_q0 gt t_q1
  let t_q_ps = 1e12*t_q0
end
echo "errors = $&errors"
echo "dv_sae_mv = $&dv_min_mv"
echo "bl_recovery_mv = $&bl_rec_mv"
echo "t_sa_ps = $&t_sa_ps"
echo "t_q_ps = $&t_q_ps"
echo "e_fire_fj = $&e_fire_fj"
.endc
.end
