fatpulse reppulse: read pulse width after a read, a write and an idle cycle
* ----------------------------------------------------------------------------------------------------
* reppulse.sp: read pulse against the cycle before it
* ----------------------------------------------------------------------------------------------------
* The macro's replica path (reppath.spice) with fp_cal's outputs and the array gate's and WEN's flop
* inputs played from $OPS, one operation a cycle, op K at the CLK rise at 5 ns + K x 20 ns. The array
* reads run the same pulse generator and row decoder, their wordlines and slices unloaded.
* trtol 1, not the 7 that the sweep and the whole-macro decks restore with xtrtol: at 7 the truncation
* error control moved single pulses of the starved line by up to 45 ps at tt, whatever the TMAX. At
* reltol 1e-3 and trtol 1 every pulse lies within 1.3 ps of reltol 1e-4 (at 1.8 times the run time).
.model ops d_source input_file="$OPS"
.model fp_d2a dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p
.option reltol=1e-3
.include reppath.spice

* fp_cal outputs and the array inputs, bridged and buffered as in the macro
aops [s_fin s_c2 s_c1 s_c0 s_rs3 s_rs2 s_rs1 s_rs0 s_ren s_rwe s_are s_wen] ops
abr [s_fin s_c2 s_c1 s_c0 s_rs3 s_rs2 s_rs1 s_rs0 s_ren s_rwe s_are s_wen]
+ [b_fin b_c2 b_c1 b_c0 b_rs3 b_rs2 b_rs1 b_rs0 b_ren b_rwe b_are b_wen] fp_d2a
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
xbare ARED b_are VDD 0 sg13g2_buf_1
xbwen WEND b_wen VDD 0 sg13g2_buf_1

.tran 2n $TSTOP
.control
set num_threads=1
set xtrtol=1
save v(VDD) v(CLK) v(FIN) v(WLEN) v(xrep.rwlf0) v(SAE_R) v(SAE_A) v(RBL) v(RBLB) v(REPQ)
stop when v(FIN) > 0.95
run
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"

* Each cycle K: WLEN's rise from the CLK rise and its width, the far end of RWL0's width, SAE_R and
* SAE_A from the CLK rise (NONE where an edge is missing), RBLB - RBL at SAE_R (at 3 ns without one)
* and rep_q at the CLK fall. Differences are taken here: echo prints six digits, 10 ps at 1 us.
let k = 1
while k le $CYCLES
  let tfrom = 3e-9 + 20e-9 * k
  meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tfrom
  meas tran tfall when v(CLK)=$&vh fall=1 from=$&tck0
  set won = "NONE"
  set wpw = "NONE"
  let ton = -1
  meas tran ton when v(WLEN)=$&vh rise=1 from=$&tck0 to=$&tfall
  if ton > 0
    let dton = ton - tck0
    set won = "$&dton"
    let toff = -1
    meas tran toff when v(WLEN)=$&vh fall=1 from=$&ton
    if toff > 0
      let dpw = toff - ton
      set wpw = "$&dpw"
    end
  end
  set rpw = "NONE"
  let ron = -1
  meas tran ron when v(xrep.rwlf0)=$&vh rise=1 from=$&tck0 to=$&tfall
  if ron > 0
    let roff = -1
    meas tran roff when v(xrep.rwlf0)=$&vh fall=1 from=$&ron
    if roff > 0
      let drpw = roff - ron
      set rpw = "$&drpw"
    end
  end
  set sr = "NONE"
  let tdv = tck0 + 3e-9
  let tsr = -1
  meas tran tsr when v(SAE_R)=$&vh rise=1 from=$&tck0 to=$&tfall
  if tsr > 0
    let dsr = tsr - tck0
    set sr = "$&dsr"
    let tdv = tsr
  end
  set sa = "NONE"
  let tsa = -1
  meas tran tsa when v(SAE_A)=$&vh rise=1 from=$&tck0 to=$&tfall
  if tsa > 0
    let dsa = tsa - tck0
    set sa = "$&dsa"
  end
  meas tran vrbl find v(RBL) at=$&tdv
  meas tran vrblb find v(RBLB) at=$&tdv
  let dv = vrblb - vrbl
  meas tran rq find v(REPQ) at=$&tfall
  echo "SAMPLE pulse $&k $won $wpw $rpw $sr $sa $&dv $&rq"
  let k = k + 1
end
.endc
.end
