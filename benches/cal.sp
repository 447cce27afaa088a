fatpulse cal: calibration after reset, against the replica sweep at the same corner
* ----------------------------------------------------------------------------------------------------
* cal.sp: whole-macro part of the cal command bench
* ----------------------------------------------------------------------------------------------------
* Reset, calibration and one array read, whose CAL_CODE is the code in use, with the march's windows
* at trtol 1 around each CLK rise of reset and calibration.
.model drv d_state state_file="$ROOT/build/rtl/drv3.st" clk_delay=1p reset_delay=1p reset_state=0
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 2n 1.6u 0 0.5n
.control
set num_threads=1
* Windows at trtol 1 (doc/notes.md 7.14). These stops come before every save and other stop, so they
* are debug numbers 1 to 144: window k opens 1 ns before the CLK rise at 5 + 20 k ns (macro_tb.spice)
* and closes 5 ns after it, where a replica operation's pulse and sensing fall (WLEN rises 1.33 ns
* after CLK at ss, and the longest pulse is 0.83 ns); 72 windows cover reset and the longest search
* (63 cycles). At trtol 7 the truncation error control moves single read pulses by tens of ps, about a
* code step of bitline differential (doc/notes.md 7.11), and trtol 1 throughout costs too much.
set xtrtol=7
let k = 0
while k < 72
  let ton = 4e-9 + 20e-9 * k
  let toff = ton + 6e-9
  stop when time > $&ton
  stop when time > $&toff
  let k = k + 1
end
save v(VDD) v(CLK) v(FIN) v(RST_N) v(CAL_DONE) v(CAL_FAIL) v(CEN) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
save v(xm.sae_a) v(xm.sae_r) v(xm.dwlf) v(xm.wlen)
foreach s codeq0 codeq1 codeq2 rselq0 rselq1 rselq2 rselq3
  save v(xm.$s)
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
end
stop when v(FIN) > 0.95
run
* At each window stop: delete it (a stop on time stays true) and resume at trtol 1 inside a window
* before CAL_DONE, at 7 otherwise; ngspice takes xtrtol again at resume. The FIN stop ends the run; a
* run that reached the .tran's stop time (1.6e-6) is not resumed, since resume would start it again.
* (`if` joins its words, so each test is a vector made by `let`.)
let jstop = 1
let opening = 1
let more = 1
while more > 0
  let nlast = length(time) - 1
  let ended = (v(FIN)[nlast] gt 0.95) or (jstop gt 144) or (time[nlast] gt 1.6e-6 - 1e-12)
  let fine = (opening gt 0.5) and (v(CAL_DONE)[nlast] lt 0.5)
  if ended
    let more = 0
  else
    delete $&jstop
    if fine
      set xtrtol=1
    else
      set xtrtol=7
    end
    let tlast = time[nlast]
    echo "WINDOW $&jstop $&tlast xtrtol $xtrtol"
    let opening = 1 - opening
    let jstop = jstop + 1
    resume
  end
end
source $ROOT/benches/post/samples.ctl
source $ROOT/benches/post/calibration.ctl
meas tran cf find v(CAL_FAIL) at=$&tacc
let fail = cf gt vh
echo "SAMPLE calfail $&fail"
.endc
.end
