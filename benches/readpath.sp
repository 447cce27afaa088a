fatpulse readpath: the array read path of the macro at each of the eight codes, for fp_model's parameters
* ----------------------------------------------------------------------------------------------------
* readpath.sp: array read path, block part of the march command bench
* ----------------------------------------------------------------------------------------------------
* The macro's read path from CLK to one Q pin, its blocks and their instance names as in fp_macro:
* the bench's clock gate and buffer, the macro's CLKI buffer and the flops on it, the operation gates,
* fp_pulsegen, fp_rowdec with its dummy wordline, one column and its fp_colslice driving the bench's
* Q load. No whole-macro cycle is run.
* Column: fp_replica, the array column's bitline pair, wire and cells with a full row's load on each
* of its four wordlines. Its cells xa0 and xa1 sit on array rows 0 and 1 (WL0, WL1 of fp_rowdec):
* xa0 holds 1 (BLB falls), xa1 holds 0 (BL falls), so Q changes on every read.
* Cycles of 20 ns, CLK rising at 5 ns + 20 ns x N; the inputs step 5 ns after each CLK fall as the
* march's driver does. Rise 0 idle, then read K = 1..8 at rise K with CODE = K - 1 and row (K - 1) % 2.
* CODE comes from kit buffers (static in the march: fp_cal's clock is gated once CAL_DONE holds).
* Loads: SAE_A carries 15 more slices' SAE gates (four 0.5u PMOS and a 0.8u tail NMOS each, read from
* the extracted fp_colslice) and their 6.20 fF of extracted SAE wire each; PCH_N the 16 other slices'
* precharge gates (as in repsweep.sp); Q a kit flop's D pin and 10 fF of wire (as in macro_tb.spice).
* reltol as in the whole-macro decks (macro_tb.spice), whose access times the model is held to
.option reltol=1e-3
.include ../spice/fp_replica.spice
.include ../spice/fp_rowdec.spice
.include ../spice/fp_pulsegen.spice

* Supply, ties, clock as in macro_tb.spice and fp_macro.spice
vdd VDD 0 {vdd}
xhi HI VDD 0 sg13g2_tiehi
xlo LO VDD 0 sg13g2_tielo
vclk CLKRAW 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xckg CLKG CLKRAW HI VDD 0 sg13g2_and2_1
xckd CLK CLKG VDD 0 sg13g2_buf_4
xckb CLKI CLK VDD 0 sg13g2_buf_4

* Stimulus: ARE's D high from the first read; A0 and CODE0 high in reads 2, 4, 6, 8; CODE1 in reads
* 3, 4, 7, 8; CODE2 in reads 5..8. Each source feeds a kit buffer, as the driver's bridges do.
vare sare 0 pwl(0 0 20n 0 20.1n {vdd})
va0 sa0 0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
vc1 sc1 0 pulse(0 {vdd} 60n 100p 100p 39.9n 80n)
vc2 sc2 0 pwl(0 0 100n 0 100.1n {vdd})
xbare ARED sare VDD 0 sg13g2_buf_1
xba0 A0 sa0 VDD 0 sg13g2_buf_1
xbc0 CODEQ0 sa0 VDD 0 sg13g2_buf_1
xbc1 CODEQ1 sc1 VDD 0 sg13g2_buf_1
xbc2 CODEQ2 sc2 VDD 0 sg13g2_buf_1

* Flops and clock gates on CLKI (fp_macro's: address, WEN, reset, ARE, the D and calibration gates)
xfa0 AQ0 CLKI A0 HI VDD 0 sg13g2_dfrbpq_1
xfa1 AQ1 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfa2 AQ2 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfa3 AQ3 CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfwen WENQ CLKI LO HI VDD 0 sg13g2_dfrbpq_1
xfrs1 RS1 CLKI HI HI VDD 0 sg13g2_dfrbpq_1
xare ARE CLKI ARED HI VDD 0 sg13g2_dfrbpq_1
xdcg GCLKD CLKI LO VDD 0 sg13g2_lgcp_1
xccg GCLKC CLKI LO VDD 0 sg13g2_lgcp_1
xcckb GCLKCB GCLKC VDD 0 sg13g2_buf_2

* Operation gates (fp_macro's), replica path idle
xwenn WENN WENQ VDD 0 sg13g2_inv_1
xrwen RWEN LO VDD 0 sg13g2_inv_1
xrdn RDN ARE WENN LO RWEN VDD 0 sg13g2_a22oi_1
xrd RD RDN VDD 0 sg13g2_inv_1
xwrn WRN ARE WENQ LO LO VDD 0 sg13g2_a22oi_1
xwr WR WRN VDD 0 sg13g2_inv_1

* Timing, rows, column, slice and Q
xpg CLKI CODEQ0 CODEQ1 CODEQ2 RD WR ARE LO DWLF WLEN WDE_A WDE_R SAE_A SAE_R PCH_N VDD 0 fp_pulsegen
xrd0 AQ0 AQ1 AQ2 AQ3 ARE WLEN LO LO LO LO LO
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 DWL DWLF VDD 0 fp_rowdec
xcol WL0 WL1 RWL2 RWL3 BL BLB VDD 0 fp_replica
xs0 BL BLB PCH_N WDE_A LO SAE_A Q0 VDD 0 fp_colslice
xqc0 Q0 0 cparasitic c=11.42f

* Loads of the other slices
xsap VDD SAE_A VDD VDD sg13_lv_pmos w=30u l=0.13u ng=60
xsan 0 SAE_A 0 0 sg13_lv_nmos w=12u l=0.13u ng=15
xsac SAE_A 0 cparasitic c=93.0f
xpchl VDD PCH_N VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16

* Stored data and the output latch holding Q = 0
.ic v(xcol.xa0.q)={vdd} v(xcol.xa0.qb)=0 v(xcol.xa1.q)=0 v(xcol.xa1.qb)={vdd}
.ic v(xs0.ql)=0 v(xs0.qb)={vdd}

* TMAX 0.1 ns: at ss and 85 C a TMAX of 0.5 or 0.25 ns gave code 1 a 284 ps pulse, shorter than code
* 0's, which then did not arm sense enable; 0.1 ns gives 426 ps, 0.05 ns 443 ps and the replica sweep
* 438 ps (doc/notes.md 7.8)
.tran 1n 176n 0 0.1n
.control
set num_threads=1
save v(VDD) v(CLK) v(WLEN) v(SAE_A) v(BL) v(BLB) v(Q0) v(xs0.sn) v(xs0.rn) v(xpg.dwlfn)
run
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"

* Each read K: its CLK rise, WLEN rise and fall, SAE_A rise, the StrongARM's decision (SN or RN
* falling, the first), Q crossing VDD/2, BL - BLB as SAE_A starts to rise (10 % of VDD, below the tail
* device's threshold: the wordline is off and the StrongARM still idle), Q before the CLK fall, and
* the least output of the dummy wordline's detector (above VDD/2: it never fired, the read never armed
* sense enable, which then came, if at all, from ARM's late set).
let k = 1
while k le 8
  let tfrom = 2e-9 + 20e-9 * k
  let tck = -1
  meas tran tck when v(CLK)=$&vh rise=1 from=$&tfrom
  let tto = tck + 10e-9
  let tend = tck + 9.5e-9
  let ton = -1
  let toff = -1
  let tsae = -1
  let tsn = -1
  let trn = -1
  let tq = -1
  meas tran ton when v(WLEN)=$&vh rise=1 from=$&tck to=$&tto
  if ton > 0
    meas tran toff when v(WLEN)=$&vh fall=1 from=$&ton to=$&tto
  end
  meas tran tsae when v(SAE_A)=$&vh rise=1 from=$&tck to=$&tto
  if tsae > 0
    meas tran tsn when v(xs0.sn)=$&vh fall=1 from=$&tsae to=$&tto
    meas tran trn when v(xs0.rn)=$&vh fall=1 from=$&tsae to=$&tto
  end
  let tdec = tsn
  if trn > 0
    if tsn < 0
      let tdec = trn
    end
    if trn < tdec
      let tdec = trn
    end
  end
  meas tran tq when v(Q0)=$&vh cross=1 from=$&tck to=$&tend
  let v10 = 0.1 * vsup
  let tdv = tck + 5e-9
  meas tran tdv when v(SAE_A)=$&v10 rise=1 from=$&tck to=$&tto
  meas tran vbl find v(BL) at=$&tdv
  meas tran vblb find v(BLB) at=$&tdv
  let dv = vbl - vblb
  meas tran qend find v(Q0) at=$&tend
  let detmin = -1
  meas tran detmin min v(xpg.dwlfn) from=$&tck to=$&tend
  echo "SAMPLE path $&k $&tck $&ton $&toff $&tsae $&tdec $&tq $&dv $&qend $&detmin"
  let k = k + 1
end
.endc
.end
