calibration.ctl: calibration sampling shared by the whole-macro decks
.control
* ----------------------------------------------------------------------------------------------------
* calibration.ctl: calibration sampling shared by the whole-macro decks
* ----------------------------------------------------------------------------------------------------
* Sourced after samples.ctl, whose vh, tdone and tacc it takes. The deck saves CAL_CODE0..2, SAE_R,
* DWLF, WLEN, CODEQ0..2 and RSELQ0..3.
* Calibration: CLK rises from reset release to CAL_DONE, and the code held
meas tran trst when v(RST_N)=$&vh rise=1
echo "SAMPLE rstrise $&trst"
let j = 1
let more = 1
while more > 0
  let tr = -1
  meas tran tr when v(CLK)=$&vh rise=$&j
  if tr > 0
    echo "SAMPLE rise $&tr"
    let j = j + 1
    if tr > tdone
      let more = 0
    end
  else
    let more = 0
  end
end
meas tran cc0 find v(CAL_CODE0) at=$&tacc
meas tran cc1 find v(CAL_CODE1) at=$&tacc
meas tran cc2 find v(CAL_CODE2) at=$&tacc
let cc = (cc0 gt vh) + 2 * (cc1 gt vh) + 4 * (cc2 gt vh)
echo "SAMPLE calcode $&cc"

* Replica reads of the calibration: CODE and RSEL settled before WLEN (DR-2), dummy WL at SAE (DR-4)
let k = 1
let more = 1
while more > 0
  let tsae = -1
  meas tran tsae when v(xm.sae_r)=$&vh rise=$&k
  if tsae > 0
    let tstart = tsae - 10.5e-9
    meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tstart
    meas tran vdwl find v(xm.dwlf) at=$&tsae
    echo "SAMPLE dwlr $&k $&vdwl"
    meas tran twl when v(xm.wlen)=$&vh rise=1 from=$&tck0
    let tlate = tck0 - 9e-9
    foreach s xm.codeq0 xm.codeq1 xm.codeq2 xm.rselq0 xm.rselq1 xm.rselq2 xm.rselq3
      let tx = -1
      meas tran tx when v($s)=$&vh cross=LAST from=$&tlate to=$&twl
      if tx > 0
        let m = twl - tx
        echo "SAMPLE margin $&k $&m"
      end
    end
    let k = k + 1
  else
    let more = 0
  end
end
.endc
