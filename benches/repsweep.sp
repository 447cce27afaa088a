fatpulse repsweep: replica path read at each of the eight codes
* ----------------------------------------------------------------------------------------------------
* repsweep.sp: replica sweep part of the march command bench
* ----------------------------------------------------------------------------------------------------
* The macro's own replica path (reppath.spice) with fp_cal's outputs played from $SWEEP and the
* array gate's flop held low.
.model swp d_source input_file="$SWEEP"
.model fp_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p
.option reltol=1e-3
.include reppath.spice

* Array blocked
xlare ARED VDD 0 sg13g2_tielo
xlwen WEND VDD 0 sg13g2_tielo

* fp_cal outputs, bridged and buffered as in the macro
aswp [s_fin s_c2 s_c1 s_c0 s_rs3 s_rs2 s_rs1 s_rs0 s_ren s_rwe] swp
abr [s_fin s_c2 s_c1 s_c0 s_rs3 s_rs2 s_rs1 s_rs0 s_ren s_rwe] [b_fin b_c2 b_c1 b_c0 b_rs3 b_rs2 b_rs1 b_rs0 b_ren b_rwe] fp_d2a
xbfin FIN b_fin VDD 0 sg13g2_buf_1
xbc0 CAL_C0 b_c0 VDD 0 sg13g2_buf_1
xbc1 CAL_C1 b_c1 VDD 0 sg13g2_buf_1
xbc2 CAL_C2 b_c2 VDD 0 sg13g2_buf_1
xbrs0 CAL_RS0 b_rs0 VDD 0 sg13g2_buf_1
xbrs1 CAL_RS1 b_rs1 VDD 0 sg13g2_buf_1
xbrs2 CAL_RS2 b_rs2 VDD 0 sg13g2_buf_1
xbrs3 CAL_RS3 b_rs3 VDD 0 sg13g2_buf_1
xbren CAL_REN b_ren VDD 0 sg13g2_buf_1
xbrwe CAL_RWE b_rwe VDD 0 sg13g2_buf_1

.tran 2n 1u
.control
set num_threads=1
set xtrtol=$XTRTOL
save v(VDD) v(CLK) v(FIN) v(SAE_R) v(REPQ) v(RBL) v(RBLB)
foreach s CODEQ0 CODEQ1 CODEQ2 RSELQ0 RSELQ1 RSELQ2 RSELQ3
  save v($s)
end
foreach i 0 1 2 3
  save v(xrep.xa{$i}.q) v(xrep.rwlf{$i})
end
save v(WLEN) v(xsr.SN) v(xsr.RN)
stop when v(FIN) > 0.95
run
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"

* Each replica read cycle, known from the stimulus: whether SAE_R fired, code, row, rep_q at the CLK
* fall, the cells before and after. A read whose pulse is too short to arm SAE_R decides nothing, and
* rep_q then holds the previous read's value, so it is taken from the cycle, not from SAE_R.
let k = 1
while k le 32
  let tfrom = 83e-9 + 20e-9 * k
  meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tfrom
  let tsae = tck0 + 5e-9
  meas tran tfall when v(CLK)=$&vh fall=1 from=$&tck0
  meas tran tck when v(CLK)=$&vh rise=1 from=$&tfall
  meas tran saemax max v(SAE_R) from=$&tck0 to=$&tfall
  let fired = saemax gt vh
  meas tran c0 find v(CODEQ0) at=$&tsae
  meas tran c1 find v(CODEQ1) at=$&tsae
  meas tran c2 find v(CODEQ2) at=$&tsae
  meas tran s0 find v(RSELQ0) at=$&tsae
  meas tran s1 find v(RSELQ1) at=$&tsae
  meas tran s2 find v(RSELQ2) at=$&tsae
  meas tran s3 find v(RSELQ3) at=$&tsae
  meas tran rq find v(REPQ) at=$&tfall
  meas tran b0 find v(xrep.xa0.q) at=$&tck0
  meas tran b1 find v(xrep.xa1.q) at=$&tck0
  meas tran b2 find v(xrep.xa2.q) at=$&tck0
  meas tran b3 find v(xrep.xa3.q) at=$&tck0
  meas tran a0 find v(xrep.xa0.q) at=$&tck
  meas tran a1 find v(xrep.xa1.q) at=$&tck
  meas tran a2 find v(xrep.xa2.q) at=$&tck
  meas tran a3 find v(xrep.xa3.q) at=$&tck
  echo "SAMPLE rep $&k $&fired $&c0 $&c1 $&c2 $&s0 $&s1 $&s2 $&s3 $&rq $&b0 $&b1 $&b2 $&b3 $&a0 $&a1 $&a2 $&a3"
  let tdv = tck0 + 3e-9
  if fired gt 0
    meas tran tdv when v(SAE_R)=$&vh rise=1 from=$&tck0
  end
  meas tran vrbl find v(RBL) at=$&tdv
  meas tran vrblb find v(RBLB) at=$&tdv
  let dv = vrblb - vrbl
  echo "SAMPLE repdv $&k $&dv"

* Read delays from the CLK rise: SAE_R, the StrongARM's decision (SN or RN falling) and rep_q moving.
* rep_q holds when the decision equals the last one, so it is settled at the decision then.
  let tsr = -1
  meas tran tsr when v(SAE_R)=$&vh rise=1 from=$&tck0 to=$&tfall
  if tsr > 0
    let dsae = tsr - tck0
    echo "SAMPLE repsae $&k $&dsae"
  else
    echo "SAMPLE repsae $&k NONE"
  end
  let tsn = -1
  let trn = -1
  meas tran tsn when v(xsr.SN)=$&vh fall=1 from=$&tck0 to=$&tfall
  meas tran trn when v(xsr.RN)=$&vh fall=1 from=$&tck0 to=$&tfall
  let tdec = tsn
  if trn > 0
    if tsn < 0
      let tdec = trn
    end
    if trn < tdec
      let tdec = trn
    end
  end
  if tdec > 0
    let ddec = tdec - tck0
    echo "SAMPLE repdec $&k $&ddec"
  else
    echo "SAMPLE repdec $&k NONE"
  end
  let tq = -1
  meas tran tq when v(REPQ)=$&vh cross=1 from=$&tck0 to=$&tfall
  if tq > 0
    let dq = tq - tck0
    echo "SAMPLE repqmove $&k $&dq"
  else
    echo "SAMPLE repqmove $&k NONE"
  end

* Pulse widths: WLEN, and the far end of the RWL that rose
  let ton = -1
  let toff = -1
  meas tran ton when v(WLEN)=$&vh rise=1 from=$&tck0 to=$&tfall
  if ton > 0
    meas tran toff when v(WLEN)=$&vh fall=1 from=$&ton
  end
  if toff > 0
    let pw = toff - ton
    echo "SAMPLE reppw $&k $&pw"
  else
    echo "SAMPLE reppw $&k NONE"
  end
  let rpw = -1
  foreach i 0 1 2 3
    let ron = -1
    let roff = -1
    meas tran ron when v(xrep.rwlf{$i})=$&vh rise=1 from=$&tck0 to=$&tfall
    if ron > 0
      meas tran roff when v(xrep.rwlf{$i})=$&vh fall=1 from=$&ron
      if roff > 0
        let rpw = roff - ron
      end
    end
  end
  if rpw > 0
    echo "SAMPLE reprwl $&k $&rpw"
  else
    echo "SAMPLE reprwl $&k NONE"
  end
  let k = k + 1
end
.endc
.end
