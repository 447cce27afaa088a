fatpulse read: access time with the calibrated code, reads of opposite data
* The driver (MODE 1) calibrates, writes 0x5555 to row 0 and 0xAAAA to row 15, and reads them in turn
* four times, so that every Q bit changes on every read from the second on. t_access_ns is CLK at 50 %
* to the last Q bit at 50 % (benches/post/fp_post.py), worst over reads 2..4.
.model drv d_source input_file="$ROOT/build/rtl/drv1.vec"
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 0.2n 2.4u
.control
set num_threads=1
save v(VDD) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(CEN) v(xm.sae_a) v(xm.dwlf)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
end
stop when v(FIN) > 0.95
run
source $ROOT/benches/post/samples.ctl
.endc
.end
