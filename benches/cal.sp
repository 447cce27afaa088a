fatpulse cal: calibration after reset, then the test-mode sweep of all eight codes
* The driver (MODE 4) releases reset and waits for CAL_DONE, then holds TM_EN high and steps TM_CODE
* through 0..7, 16 cycles each: at each code the replica trial writes the four active replica cells and
* reads them again and again. For every replica read the deck samples the code and row in use, rep_q
* at the CLK fall where fp_cal takes it, and the read cell's storage node before and after the read.
* benches/post/fp_post.py finds the shortest code that reads right without a flip and compares the
* calibrated code with it plus one (code_error), and counts the CLK rises from reset release to
* CAL_DONE (cycles). It also prints the DR-2 margin (CODE and RSEL settled before WLEN rises, over every
* replica read) and the DR-4 figure (dummy wordline far end at each SAE_R rise).
.model drv d_source input_file="$ROOT/build/rtl/drv4.vec"
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 0.2n 4.4u
.control
set num_threads=1
save v(VDD) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(xm.sae_a) v(xm.dwlf) v(xm.sae_r) v(xm.wlen) v(xm.repq) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
foreach i 0 1 2
  save v(xm.codeq{$i})
end
foreach i 0 1 2 3
  save v(xm.rselq{$i}) v(xm.xrep.xa{$i}.q)
end
stop when v(FIN) > 0.95
run
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"
meas tran trst when v(RST_N)=$&vh rise=1
echo "SAMPLE rstrise $&trst"
meas tran tdone when v(CAL_DONE)=$&vh rise=1
echo "SAMPLE done $&tdone"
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
meas tran tmark when v(MARK)=$&vh rise=1
meas tran cc0 find v(CAL_CODE0) at=$&tmark
meas tran cc1 find v(CAL_CODE1) at=$&tmark
meas tran cc2 find v(CAL_CODE2) at=$&tmark
let cc = (cc0 gt vh) + 2 * (cc1 gt vh) + 4 * (cc2 gt vh)
echo "SAMPLE calcode $&cc"
let k = 1
let more = 1
while more > 0
  let tsae = -1
  meas tran tsae when v(xm.sae_r)=$&vh rise=$&k
  if tsae > 0
    let tstart = tsae - 10.5e-9
    meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tstart
    meas tran tfall when v(CLK)=$&vh fall=1 from=$&tsae
    meas tran tck when v(CLK)=$&vh rise=1 from=$&tsae
    meas tran vdwl find v(xm.dwlf) at=$&tsae
    echo "SAMPLE dwl $&k $&vdwl"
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
    if tsae > tmark
      meas tran c0 find v(xm.codeq0) at=$&tsae
      meas tran c1 find v(xm.codeq1) at=$&tsae
      meas tran c2 find v(xm.codeq2) at=$&tsae
      meas tran s0 find v(xm.rselq0) at=$&tsae
      meas tran s1 find v(xm.rselq1) at=$&tsae
      meas tran s2 find v(xm.rselq2) at=$&tsae
      meas tran s3 find v(xm.rselq3) at=$&tsae
      meas tran rq find v(xm.repq) at=$&tfall
      meas tran b0 find v(xm.xrep.xa0.q) at=$&tck0
      meas tran b1 find v(xm.xrep.xa1.q) at=$&tck0
      meas tran b2 find v(xm.xrep.xa2.q) at=$&tck0
      meas tran b3 find v(xm.xrep.xa3.q) at=$&tck0
      meas tran a0 find v(xm.xrep.xa0.q) at=$&tck
      meas tran a1 find v(xm.xrep.xa1.q) at=$&tck
      meas tran a2 find v(xm.xrep.xa2.q) at=$&tck
      meas tran a3 find v(xm.xrep.xa3.q) at=$&tck
      echo "SAMPLE rep $&k $&c0 $&c1 $&c2 $&s0 $&s1 $&s2 $&s3 $&rq $&b0 $&b1 $&b2 $&b3 $&a0 $&a1 $&a2 $&a3"
    end
    let k = k + 1
  else
    let more = 0
  end
end
.endc
.end
