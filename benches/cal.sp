fatpulse cal: calibration after reset, against the replica sweep at the same corner
* ----------------------------------------------------------------------------------------------------
* cal.sp: whole-macro part of the cal command bench
* ----------------------------------------------------------------------------------------------------
* Reset, calibration and one array read, whose CAL_CODE is the code in use. trtol 1, not the march's
* 7: at 7 the truncation error control moves single read pulses by tens of ps, about a code step of
* bitline differential, and the search then fails or passes a marginal code by the step sequence.
.model drv d_state state_file="$ROOT/build/rtl/drv3.st" clk_delay=1p reset_delay=1p reset_state=0
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 2n 1.6u 0 0.5n
.control
set num_threads=1
set xtrtol=1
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
source $ROOT/benches/post/samples.ctl
source $ROOT/benches/post/calibration.ctl
meas tran cf find v(CAL_FAIL) at=$&tacc
let fail = cf gt vh
echo "SAMPLE calfail $&fail"
.endc
.end
