fatpulse rowdec: fp_rowdec driven by kit flops and fp_pulsegen, every address decoded, replica rows, ARE low
* ----------------------------------------------------------------------------------------------------
* rowdec.sp: row decoder, every address
* ----------------------------------------------------------------------------------------------------
* 22 cycles at 50 MHz (CLK rise at k*20 ns, k = 1..22; every D changes 5 ns before its capturing edge):
*   1-16  array reads, A = 0..15 (A bits count: kit flops fed through 1 kOhm with 100 ps edges)
*   17-20 replica reads, ARE low, REN high, RSEL one-hot 0..3 (A keeps counting 0..3: no WL may rise)
*   21    idle (ARE, REN, RD, WR low)        22  array write, A = 5
* Loads: each WL and RWL carries a full row (fp_rd_rowload, the stand-in for fp_rowload); the pulse
* generator's outputs carry stand-ins of their slices' gates; the DWL load is inside fp_rowdec.
.include ../spice/fp_rowdec.spice
.include ../spice/fp_pulsegen.spice

* supply ramped from 0 (uic): no operating point of 20 flops and latches is solved (it fails at ss)
Vdd vdd 0 PWL(0 0 2n {vdd})
* clock: source -> 500 Ohm -> kit buffers (CLK, the flops' and CLKI's clock)
Vck ckin 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 20n)
Rck ckin ck0 500
XCB1 ck1 ck0 vdd 0 sg13g2_buf_2
XCB2 clk ck1 vdd 0 sg13g2_buf_8
XTH hi vdd 0 sg13g2_tiehi
XTL lo vdd 0 sg13g2_tielo

* stimulus sources (0 / vdd, 100 ps edges) through 1 kOhm into kit flops
Vsa0 sa0 0 PULSE(0 {vdd} 35n 100p 100p 19.9n 40n)
Vsa1 sa1 0 PULSE(0 {vdd} 55n 100p 100p 39.9n 80n)
Vsa2 sa2 0 PULSE(0 {vdd} 95n 100p 100p 79.9n 160n)
Vsa3 sa3 0 PULSE(0 {vdd} 175n 100p 100p 159.9n 320n)
Vsare sare 0 PWL(0 0 15n 0 15.1n {vdd} 335n {vdd} 335.1n 0 435n 0 435.1n {vdd})
Vsren sren 0 PWL(0 0 335n 0 335.1n {vdd} 415n {vdd} 415.1n 0)
Vsrd srd 0 PWL(0 0 15n 0 15.1n {vdd} 415n {vdd} 415.1n 0)
Vswr swr 0 PWL(0 0 435n 0 435.1n {vdd})
Vsrs0 srs0 0 PWL(0 0 335n 0 335.1n {vdd} 355n {vdd} 355.1n 0)
Vsrs1 srs1 0 PWL(0 0 355n 0 355.1n {vdd} 375n {vdd} 375.1n 0)
Vsrs2 srs2 0 PWL(0 0 375n 0 375.1n {vdd} 395n {vdd} 395.1n 0)
Vsrs3 srs3 0 PWL(0 0 395n 0 395.1n {vdd} 415n {vdd} 415.1n 0)
Rsa0 sa0 da0 1k
Rsa1 sa1 da1 1k
Rsa2 sa2 da2 1k
Rsa3 sa3 da3 1k
Rsare sare dare 1k
Rsren sren dren 1k
Rsrd srd drd 1k
Rswr swr dwr 1k
Rsrs0 srs0 drs0 1k
Rsrs1 srs1 drs1 1k
Rsrs2 srs2 drs2 1k
Rsrs3 srs3 drs3 1k
XFA0 a0 clk da0 hi vdd 0 sg13g2_dfrbpq_1
XFA1 a1 clk da1 hi vdd 0 sg13g2_dfrbpq_1
XFA2 a2 clk da2 hi vdd 0 sg13g2_dfrbpq_1
XFA3 a3 clk da3 hi vdd 0 sg13g2_dfrbpq_1
XFARE are clk dare hi vdd 0 sg13g2_dfrbpq_1
XFREN ren clk dren hi vdd 0 sg13g2_dfrbpq_1
XFRD rd clk drd hi vdd 0 sg13g2_dfrbpq_1
XFWR wr clk dwr hi vdd 0 sg13g2_dfrbpq_1
XFRS0 rsel0 clk drs0 hi vdd 0 sg13g2_dfrbpq_1
XFRS1 rsel1 clk drs1 hi vdd 0 sg13g2_dfrbpq_1
XFRS2 rsel2 clk drs2 hi vdd 0 sg13g2_dfrbpq_1
XFRS3 rsel3 clk drs3 hi vdd 0 sg13g2_dfrbpq_1

* the blocks (code 3 from kit tie cells)
XPG clk hi hi lo rd wr are ren dwlf wlen wde_a wde_r sae_a sae_r pch_n vdd 0 fp_pulsegen
XDUT a0 a1 a2 a3 are wlen rsel0 rsel1 rsel2 rsel3 ren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 dwl dwlf vdd 0 fp_rowdec

* row loads: one full row on every WL and RWL (far ends wlfN, rwlfN)
XL0 wl0 wlf0 vdd 0 fp_rd_rowload
XL1 wl1 wlf1 vdd 0 fp_rd_rowload
XL2 wl2 wlf2 vdd 0 fp_rd_rowload
XL3 wl3 wlf3 vdd 0 fp_rd_rowload
XL4 wl4 wlf4 vdd 0 fp_rd_rowload
XL5 wl5 wlf5 vdd 0 fp_rd_rowload
XL6 wl6 wlf6 vdd 0 fp_rd_rowload
XL7 wl7 wlf7 vdd 0 fp_rd_rowload
XL8 wl8 wlf8 vdd 0 fp_rd_rowload
XL9 wl9 wlf9 vdd 0 fp_rd_rowload
XL10 wl10 wlf10 vdd 0 fp_rd_rowload
XL11 wl11 wlf11 vdd 0 fp_rd_rowload
XL12 wl12 wlf12 vdd 0 fp_rd_rowload
XL13 wl13 wlf13 vdd 0 fp_rd_rowload
XL14 wl14 wlf14 vdd 0 fp_rd_rowload
XL15 wl15 wlf15 vdd 0 fp_rd_rowload
XLR0 rwl0 rwlf0 vdd 0 fp_rd_rowload
XLR1 rwl1 rwlf1 vdd 0 fp_rd_rowload
XLR2 rwl2 rwlf2 vdd 0 fp_rd_rowload
XLR3 rwl3 rwlf3 vdd 0 fp_rd_rowload

* pulse-generator loads (stand-ins of kit devices): SAE_A 16 StrongARM tails (~2 fF: NMOS 1u/0.13u each),
* SAE_R one; WDE_A 16 write drivers (two 1u NMOS gates each), WDE_R one; PCH_N 17 slices (~3 fF: PMOS
* 1.5u/0.13u each); wire along 17 slices (~50 um of Metal2, ~8 fF) on each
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
save clk wlen dwlf a0 v(xdut.en_n) v(xdut.er_n) v(xdut.pan0) v(xdut.pan1) v(xdut.pan2) v(xdut.pan3)
+ v(xdut.pbn0) v(xdut.pbn1) v(xdut.pbn2) v(xdut.pbn3)
+ wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
+ rwlf0 rwlf1 rwlf2 rwlf3 vdd
* TMAX 0.5 ns: the 50 ps print step no longer caps the step (341 -> 268 s at tt); every figure moved
* by 0.5 ps or less at tt and 0.8 ps at ss
tran 50p 452n 0 0.5n uic
let vd = vecmax(v(vdd))
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let wrong = 0
let missing = 0
let glitch = 0
let risemax = 0
let rwlrisemax = 0
let dwlrisemax = 0
let tdecmax = 0
let ta2wlmax = 0
let marginmin = 1
let dwlmiss = 0
let fails = 0
let k = 1
while k le 22
  let t0 = k*20e-9
  let t1 = t0 + 12e-9
  let a = k - 1 - 16*floor((k-1)/16)
  let sel = -1
  if k le 16
    let sel = a
  end
  if k eq 22
    let sel = a
  end
  let rsel = -1
  if k ge 17 and k le 20
    let rsel = k - 17
  end
  * every array WL: selected must reach 90 %, others stay below 50 % (largest excursion kept)
  let j = 0
  while j lt 16
    let zmx = -1
    meas tran zmx max v(wlf$&j) from=$&t0 to=$&t1 > /dev/null
    if zmx lt 0
      let fails = fails + 1
    end
    if j eq sel
      if zmx lt v90
        let missing = missing + 1
      end
    else
      if zmx gt v50
        let wrong = wrong + 1
      end
      if zmx gt glitch
        let glitch = zmx
      end
    end
    let j = j + 1
  end
  let j = 0
  while j lt 4
    let zmx = -1
    meas tran zmx max v(rwlf$&j) from=$&t0 to=$&t1 > /dev/null
    if j eq rsel
      if zmx lt v90
        let missing = missing + 1
      end
    else
      if zmx gt v50
        let wrong = wrong + 1
      end
      if zmx gt glitch
        let glitch = zmx
      end
    end
    let j = j + 1
  end
  * the dummy wordline pulses in every cycle with RD or WR (all but cycle 21)
  let zmx = -1
  meas tran zmx max v(dwlf) from=$&t0 to=$&t1 > /dev/null
  if k ne 21 and zmx lt v90
    let dwlmiss = dwlmiss + 1
  end
  if k eq 21 and zmx gt v50
    let wrong = wrong + 1
  end
  * rise time (far end, 10-90 %) and decode delay (CLK 50 % to far end 90 %) of the selected row
  if sel ge 0
    let zr = -1
    meas tran zr trig v(wlf$&sel) val=$&v10 rise=1 td=$&t0 targ v(wlf$&sel) val=$&v90 rise=1 td=$&t0 > /dev/null
    let zd = -1
    meas tran zd trig v(clk) val=$&v50 rise=1 td=$&t0 targ v(wlf$&sel) val=$&v90 rise=1 td=$&t0 > /dev/null
    * from the address flop output (A0 toggles every cycle; its first state is arbitrary)
    let za = 0
    if k ge 2
      let za = -1
      meas tran za trig v(a0) val=$&v50 cross=1 td=$&t0 targ v(wlf$&sel) val=$&v90 rise=1 td=$&t0 > /dev/null
    end
    if zr lt 0 or zd lt 0 or za lt 0
      let fails = fails + 1
    end
    if zr gt risemax
      let risemax = zr
    end
    if zd gt tdecmax
      let tdecmax = zd
    end
    if za gt ta2wlmax
      let ta2wlmax = za
    end
    * WLEN margin: EN_N 50 % fall after the last predecode line that moves in this cycle (from cycle 2)
    if k ge 2
      let ao = a - 1
      if ao lt 0
        let ao = 15
      end
      let pn = a - 4*floor(a/4)
      let po = ao - 4*floor(ao/4)
      let qn = floor(a/4)
      let qo = floor(ao/4)
      let zp = -1
      let zq = -1
      let zp2 = -1
      meas tran zp when v(xdut.pan$&pn)=$&v50 fall=1 td=$&t0 > /dev/null
      meas tran zp2 when v(xdut.pan$&po)=$&v50 rise=1 td=$&t0 > /dev/null
      let tlast = zp
      if zp2 gt tlast
        let tlast = zp2
      end
      if qn ne qo
        meas tran zq when v(xdut.pbn$&qn)=$&v50 fall=1 td=$&t0 > /dev/null
        if zq gt tlast
          let tlast = zq
        end
        meas tran zq when v(xdut.pbn$&qo)=$&v50 rise=1 td=$&t0 > /dev/null
        if zq gt tlast
          let tlast = zq
        end
      end
      let ze = -1
      meas tran ze when v(xdut.en_n)=$&v50 fall=1 td=$&t0 > /dev/null
      let mg = ze - tlast
      if zp lt 0 or zp2 lt 0 or ze lt 0
        let fails = fails + 1
      end
      if mg lt marginmin
        let marginmin = mg
      end
    end
  end
  if rsel ge 0
    let zr = -1
    meas tran zr trig v(rwlf$&rsel) val=$&v10 rise=1 td=$&t0 targ v(rwlf$&rsel) val=$&v90 rise=1 td=$&t0 > /dev/null
    if zr gt rwlrisemax
      let rwlrisemax = zr
    end
  end
  if k ne 21
    let zr = -1
    meas tran zr trig v(dwlf) val=$&v10 rise=1 td=$&t0 targ v(dwlf) val=$&v90 rise=1 td=$&t0 > /dev/null
    if zr gt dwlrisemax
      let dwlrisemax = zr
    end
  end
  let k = k + 1
end
let wl_rise_ps = risemax*1e12
let rwl_rise_ps = rwlrisemax*1e12
let dwl_rise_ps = dwlrisemax*1e12
let t_dec_ns = tdecmax*1e9
let t_a2wl_ns = ta2wlmax*1e9
let wlen_margin_ps = marginmin*1e12
let glitch_mv = glitch*1e3
echo "wl_rise_ps = $&wl_rise_ps"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "dwl_rise_ps = $&dwl_rise_ps"
echo "t_dec_ns = $&t_dec_ns"
echo "t_a2wl_ns = $&t_a2wl_ns"
echo "wlen_margin_ps = $&wlen_margin_ps"
echo "wrong_wl = $&wrong"
echo "missing_wl = $&missing"
echo "missing_dwl = $&dwlmiss"
echo "wl_glitch_mv = $&glitch_mv"
echo "meas_fails = $&fails"
.endc
.end
