fatpulse read: access time with the calibrated code, reads of opposite data
* ----------------------------------------------------------------------------------------------------
* read.sp: access time, CLK at 50 % to the last Q bit at 50 %
* ----------------------------------------------------------------------------------------------------
* Rows 0 (0x5555) and 15 (0xAAAA) are read in turn, so every Q bit moves from the second read on.
.model drv d_state state_file="$ROOT/build/rtl/drv1.st" clk_delay=1p reset_delay=1p reset_state=0
.include macro_tb.spice
.include ../spice/fp_macro.spice
* TMAX 0.25 ns: at ss and 85 C the time step collapsed 1.9 ns after the first CLK rise with 0.5 ns,
* with and without node shunts; 0.25 ns, reltol 1e-4 or trtol 1 each ran past it
.tran 2n 2.4u 0 0.25n
.control
set num_threads=1
set xtrtol=7
save v(VDD) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(CEN) v(xm.sae_a) v(xm.dwlf)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
end
stop when v(FIN) > 0.95
run
source $ROOT/benches/post/samples.ctl
.endc
.end
