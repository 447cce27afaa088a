fatpulse pulsegen: fp_pulsegen with fp_rowdec's dummy wordline (DWL, its row load, DWLF back into SAE)
* ----------------------------------------------------------------------------------------------------
* pulsegen.sp: pulse generator with the dummy wordline
* ----------------------------------------------------------------------------------------------------
* 17 cycles at 50 MHz (CLK rise at k*20 ns; every D changes 5 ns before its capturing edge):
*   1-8  array reads, CODE = 0..7 (kit flops fed through 1 kOhm, 100 ps edges), A = 0 (kit tie cells)
*   9    array write      10 idle (no RD, no WR)      11 replica read (RSEL0)      12 replica write
*   13-16 idle      17   array and replica read, CODE = 0, DWLF held low by a switch: ARM's late set
*        must fire SAE (a read whose dummy wordline never arms)
* Loads: WL0 and RWL0 (the rows that move) a full row each (fp_rd_rowload, the dummy row's upper bound of a row);
* SAE_A 16 StrongARM tails, WDE_A 16 write drivers, PCH_N 17 precharge gates, kit devices, plus wire.
.include ../spice/fp_rowdec.spice
.include ../spice/fp_pulsegen.spice

* supply ramped from 0 (uic): no operating point of 20 flops and latches is solved (it fails at ss)
Vdd vdd 0 PWL(0 0 2n {vdd})
* the pulse generator on its own supply, and SAE_A's load behind a 0 V source, for the read energy
Vpg vpg 0 PWL(0 0 2n {vdd})
Vsae sae_ad sae_a 0
Vck ckin 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 20n)
Rck ckin ck0 500
XCB1 ck1 ck0 vdd 0 sg13g2_buf_2
XCB2 clk ck1 vdd 0 sg13g2_buf_8
XTH hi vdd 0 sg13g2_tiehi
XTL lo vdd 0 sg13g2_tielo

Vsc0 sc0 0 PULSE(0 {vdd} 35n 100p 100p 19.9n 40n)
Vsc1 sc1 0 PULSE(0 {vdd} 55n 100p 100p 39.9n 80n)
Vsc2 sc2 0 PULSE(0 {vdd} 95n 100p 100p 79.9n 160n)
Vsrd srd 0 PWL(0 0 15n 0 15.1n {vdd} 175n {vdd} 175.1n 0 215n 0 215.1n {vdd} 235n {vdd} 235.1n 0 335n 0 335.1n {vdd})
Vswr swr 0 PWL(0 0 175n 0 175.1n {vdd} 195n {vdd} 195.1n 0 235n 0 235.1n {vdd} 255n {vdd} 255.1n 0)
Vsare sare 0 PWL(0 0 15n 0 15.1n {vdd} 195n {vdd} 195.1n 0 335n 0 335.1n {vdd})
Vsren sren 0 PWL(0 0 215n 0 215.1n {vdd})
Rsc0 sc0 dc0 1k
Rsc1 sc1 dc1 1k
Rsc2 sc2 dc2 1k
Rsrd srd drd 1k
Rswr swr dwr 1k
Rsare sare dare 1k
Rsren sren dren 1k
XFC0 code0 clk dc0 hi vdd 0 sg13g2_dfrbpq_1
XFC1 code1 clk dc1 hi vdd 0 sg13g2_dfrbpq_1
XFC2 code2 clk dc2 hi vdd 0 sg13g2_dfrbpq_1
XFRD rd clk drd hi vdd 0 sg13g2_dfrbpq_1
XFWR wr clk dwr hi vdd 0 sg13g2_dfrbpq_1
XFARE are clk dare hi vdd 0 sg13g2_dfrbpq_1
XFREN ren clk dren hi vdd 0 sg13g2_dfrbpq_1

XDUT clk code0 code1 code2 rd wr are ren dwlf wlen wde_a wde_r sae_ad sae_r pch_n vpg 0 fp_pulsegen
XRD lo lo lo lo are wlen hi lo lo lo ren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 dwl dwlf vdd 0 fp_rowdec
XL0 wl0 wlf0 vdd 0 fp_rd_rowload
XLR0 rwl0 rwlf0 vdd 0 fp_rd_rowload
* cycle 17: the dummy wordline's far end held at VSS, a read whose pulse never arms the detector
Sdc dwlf 0 dclamp 0 swdc
.model swdc sw vt={0.5*vdd} vh=0 ron=10 roff=1e12
Vdc dclamp 0 PWL(0 0 338n 0 338.1n {vdd})

* stand-in loads (see rowdec.sp)
XMSA sae_a_n sae_a 0 0 sg13_lv_nmos w=1u l=0.13u m=16
XMSR sae_r_n sae_r 0 0 sg13_lv_nmos w=1u l=0.13u m=1
XMWA wde_a_n wde_a 0 0 sg13_lv_nmos w=2u l=0.13u m=16
XMWR wde_r_n wde_r 0 0 sg13_lv_nmos w=2u l=0.13u m=1
XMPC pch_n_n pch_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u m=17
Rsan sae_a_n 0 1
Rsrn sae_r_n 0 1
Rwan wde_a_n 0 1
Rwrn wde_r_n 0 1
Rpcn pch_n_n vdd 1
XCSA sae_a 0 cparasitic c=8f
XCWA wde_a 0 cparasitic c=8f
XCPC pch_n 0 cparasitic c=8f

.control
set num_threads=1
save clk wlen dwlf dwl wlf0 rwlf0 sae_a sae_r wde_a wde_r pch_n vdd i(vpg) i(vsae)
* TMAX 0.5 ns: the 50 ps print step no longer caps the step (233 -> 173 s at tt, two runs side by side);
* every time moved by 1.2 ps or less at tt and 3.8 ps at ss
tran 50p 355n 0 0.5n uic
let vd = vecmax(v(vdd))
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let fails = 0
let tpw = vector(8)
let tpwwl = vector(8)
let tsae = vector(8)
let saedmax = 0
let offmin = 1
let peakmin = 10
let cross = 0
* one read a code, cycle c+1: every edge is taken by "when" after the cycle's CLK rise and must fall in its
* first 5 ns (a pulse that never came would otherwise be read from a later cycle)
let c = 0
while c lt 8
  let t0 = (c+1)*20e-9
  let tl = t0 + 5e-9
  let t1 = t0 + 12e-9
  let e1 = 1
  let e2 = 1
  let e3 = 1
  let e4 = 1
  let e5 = 1
  let e6 = 1
  let e7 = 1
  let e8 = 1
  meas tran e1 when v(wlen)=$&v50 rise=1 td=$&t0 > /dev/null
  meas tran e2 when v(wlen)=$&v50 fall=1 td=$&t0 > /dev/null
  meas tran e3 when v(wlf0)=$&v50 rise=1 td=$&t0 > /dev/null
  meas tran e4 when v(wlf0)=$&v50 fall=1 td=$&t0 > /dev/null
  meas tran e5 when v(dwlf)=$&v50 fall=1 td=$&t0 > /dev/null
  meas tran e6 when v(dwlf)=$&v10 fall=1 td=$&t0 > /dev/null
  meas tran e7 when v(sae_a)=$&v50 rise=1 td=$&t0 > /dev/null
  meas tran e8 when v(sae_a)=$&v10 rise=1 td=$&t0 > /dev/null
  let emax = e1
  if e2 gt emax
    let emax = e2
  end
  if e3 gt emax
    let emax = e3
  end
  if e4 gt emax
    let emax = e4
  end
  if e5 gt emax
    let emax = e5
  end
  if e6 gt emax
    let emax = e6
  end
  if e7 gt emax
    let emax = e7
  end
  if e8 gt emax
    let emax = e8
  end
  if emax gt tl
    let fails = fails + 1
  end
  let z6 = -1
  meas tran z6 max v(dwlf) from=$&t0 to=$&t1 > /dev/null
  let z7 = -1
  meas tran z7 max v(sae_r) from=$&t0 to=$&t1 > /dev/null
  let z8 = -1
  meas tran z8 max v(wde_a) from=$&t0 to=$&t1 > /dev/null
  let tpw[c] = (e2 - e1)*1e12
  let tsae[c] = e7 - t0
  let tpwwl[c] = (e4 - e3)*1e12
  let z3 = e7 - e5
  if z3 gt saedmax
    let saedmax = z3
  end
  let off = e8 - e6
  if off lt offmin
    let offmin = off
  end
  let pk = z6/vd
  if pk lt peakmin
    let peakmin = pk
  end
  if z7 gt cross
    let cross = z7
  end
  if z8 gt cross
    let cross = z8
  end
  let c = c + 1
end
let stepmin = 1e6
let stepmax = -1e6
let c = 0
while c lt 7
  let st = tpw[c+1] - tpw[c]
  if st lt stepmin
    let stepmin = st
  end
  if st gt stepmax
    let stepmax = st
  end
  let c = c + 1
end
* cycle 1: CLK to PCH_N (release) and to WLEN; cycle 4: SAE fall after CLK fall
let zc1 = -1
meas tran zc1 trig v(clk) val=$&v50 rise=1 td=20n targ v(pch_n) val=$&v50 rise=1 td=20n > /dev/null
let zc2 = -1
meas tran zc2 trig v(clk) val=$&v50 rise=1 td=20n targ v(wlen) val=$&v50 rise=1 td=20n > /dev/null
let zc3 = -1
meas tran zc3 trig v(clk) val=$&v50 fall=1 td=80n targ v(sae_a) val=$&v50 fall=1 td=80n > /dev/null
* write cycles 9 (array, 180 ns) and 12 (replica, 240 ns): WL far end, then WDE, then PCH_N (DR-1)
let zw1 = -1
meas tran zw1 when v(wlf0)=$&v50 fall=1 td=185n > /dev/null
let zw2 = -1
meas tran zw2 when v(wde_a)=$&v50 fall=1 td=185n > /dev/null
let zw3 = -1
meas tran zw3 when v(pch_n)=$&v50 fall=1 td=185n > /dev/null
let zw4 = -1
meas tran zw4 when v(wlf0)=$&v10 fall=1 td=185n > /dev/null
let zw5 = -1
meas tran zw5 when v(wde_a)=$&v90 fall=1 td=185n > /dev/null
let zw6 = -1
meas tran zw6 when v(wde_a)=$&v50 rise=1 td=180n > /dev/null
let zw7 = -1
meas tran zw7 when v(wlf0)=$&v50 rise=1 td=180n > /dev/null
let zr1 = -1
meas tran zr1 when v(rwlf0)=$&v50 fall=1 td=245n > /dev/null
let zr2 = -1
meas tran zr2 when v(wde_r)=$&v50 fall=1 td=245n > /dev/null
let zr3 = -1
meas tran zr3 when v(pch_n)=$&v50 fall=1 td=245n > /dev/null
* idle cycle 10 (200 ns): nothing but PCH_N moves
let idle = 0
let zi = -1
meas tran zi max v(wlen) from=200n to=212n > /dev/null
let idle = zi
meas tran zi max v(dwlf) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
meas tran zi max v(wlf0) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
meas tran zi max v(sae_a) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
meas tran zi max v(sae_r) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
meas tran zi max v(wde_a) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
meas tran zi max v(wde_r) from=200n to=212n > /dev/null
if zi gt idle
  let idle = zi
end
* replica read cycle 11 (220 ns): SAE_R fires after DWLF, SAE_A stays low
let zq1 = -1
meas tran zq1 trig v(dwlf) val=$&v50 fall=1 td=220n targ v(sae_r) val=$&v50 rise=1 td=220n > /dev/null
let zq2 = -1
meas tran zq2 max v(sae_a) from=220n to=232n > /dev/null
if zq2 gt cross
  let cross = zq2
end
meas tran zq2 max v(wde_r) from=220n to=232n > /dev/null
if zq2 gt cross
  let cross = zq2
end
if zc1 lt 0 or zc2 lt 0 or zc3 lt 0 or zw1 lt 0 or zw2 lt 0 or zw3 lt 0 or zr1 lt 0 or zr2 lt 0 or zr3 lt 0 or zq1 lt 0
  let fails = fails + 1
end
* cycle 17 (340 ns, code 0, DWLF held low): SAE_A and SAE_R from ARM's late set, against SAE_A of the
* armed read at code 0 (cycle 1); nothing fires in the idle cycles 13-16
let zf1 = -1
meas tran zf1 when v(sae_a)=$&v50 rise=1 td=340n > /dev/null
let zf2 = -1
meas tran zf2 when v(sae_r)=$&v50 rise=1 td=340n > /dev/null
let zf3 = -1
meas tran zf3 max v(dwlf) from=338.2n to=352n > /dev/null
let zf4 = -1
meas tran zf4 max v(sae_a) from=260n to=338n > /dev/null
if zf1 lt 0 or zf2 lt 0 or zf1 gt 345e-9 or zf2 gt 345e-9 or zf3 gt v10 or zf4 gt v10
  let fails = fails + 1
end
* read energy: mean of the reads at codes 1..7 (cycles 2-8); SAE_A's load charge on its rise
let qpg = 0
meas tran qpg integ i(vpg) from=40n to=180n > /dev/null
let qsae = 0
let c = 2
while c le 8
  let t0 = c*20e-9
  let t1 = t0 + 9.5e-9
  let qs = 0
  meas tran qs integ i(vsae) from=$&t0 to=$&t1 > /dev/null
  let qsae = qsae + qs
  let c = c + 1
end
let x = -qpg*vd*1e15/7
echo "e_read_fj = $&x"
let x = qsae*vd*1e15/7
echo "e_sae_a_load_fj = $&x"
let x = tpw[0]
echo "tpw0_ps = $&x"
let x = tpw[1]
echo "tpw1_ps = $&x"
let x = tpw[2]
echo "tpw2_ps = $&x"
let x = tpw[3]
echo "tpw3_ps = $&x"
let x = tpw[4]
echo "tpw4_ps = $&x"
let x = tpw[5]
echo "tpw5_ps = $&x"
let x = tpw[6]
echo "tpw6_ps = $&x"
let x = tpw[7]
echo "tpw7_ps = $&x"
let x = tpwwl[0]
echo "tpw_wl0_ps = $&x"
let x = tpwwl[1]
echo "tpw_wl1_ps = $&x"
let x = tpwwl[2]
echo "tpw_wl2_ps = $&x"
let x = tpwwl[3]
echo "tpw_wl3_ps = $&x"
let x = tpwwl[4]
echo "tpw_wl4_ps = $&x"
let x = tpwwl[5]
echo "tpw_wl5_ps = $&x"
let x = tpwwl[6]
echo "tpw_wl6_ps = $&x"
let x = tpwwl[7]
echo "tpw_wl7_ps = $&x"
let x = stepmin
echo "step_min_ps = $&x"
let x = stepmax
echo "step_max_ps = $&x"
let x = saedmax*1e12
echo "sae_delay_ps = $&x"
let x = zq1*1e12
echo "sae_r_delay_ps = $&x"
let x = (zf1 - 340e-9)*1e9
echo "sae_unarmed_ns = $&x"
let x = ((zf1 - 340e-9) - tsae[0])*1e12
echo "unarmed_margin_ps = $&x"
let x = zf3/vd
echo "dwlf_held_frac = $&x"
let x = offmin*1e12
echo "wl_off_margin_ps = $&x"
let x = peakmin
echo "dwlf_peak_min_frac = $&x"
let x = zc1*1e12
echo "pch_release_ps = $&x"
let x = zc2*1e9
echo "t_wlen_ns = $&x"
let x = zc3*1e12
echo "sae_off_ps = $&x"
let x = (zw2 - zw1)*1e12
echo "wr_wl_to_wde_ps = $&x"
let x = (zw3 - zw2)*1e12
echo "wr_wde_to_pch_ps = $&x"
let x = (zw5 - zw4)*1e12
echo "wr_wl10_to_wde90_ps = $&x"
let x = (zw7 - zw6)*1e12
echo "wr_wde_lead_ps = $&x"
let x = (zr2 - zr1)*1e12
echo "wr_r_wl_to_wde_ps = $&x"
let x = (zr3 - zr2)*1e12
echo "wr_r_wde_to_pch_ps = $&x"
let x = idle*1e3
echo "idle_max_mv = $&x"
let x = cross*1e3
echo "cross_max_mv = $&x"
echo "meas_fails = $&fails"
.endc
.end
