fatpulse energy: supply energy of one read cycle, calibrated, whole macro
* The driver (MODE 2) calibrates, writes rows 0 and 1, then reads them in turn 16 times. The charge
* from VDD (the macro's supply alone) over the 16 cycles from the first read's CLK rise, times VDD,
* over 16 is e_read_pj (benches/post/fp_post.py).
.model drv d_source input_file="$ROOT/build/rtl/drv2.vec"
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 0.2n 2.2u
.control
set num_threads=1
save v(VDD) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(CEN) v(xm.sae_a) v(xm.dwlf) i(vdd)
stop when v(FIN) > 0.95
run
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"
meas tran tdone when v(CAL_DONE)=$&vh rise=1
echo "SAMPLE done $&tdone"
meas tran tacc when v(CEN)=$&vh rise=1
echo "SAMPLE access $&tacc"
meas tran tmark when v(MARK)=$&vh rise=1
meas tran t1 when v(CLK)=$&vh rise=1 from=$&tmark
let t2 = t1 + 320e-9
meas tran qq integ i(vdd) from=$&t1 to=$&t2
echo "SAMPLE charge $&qq"
.endc
.end
