fatpulse standby: supply current with the clock stopped, after calibration
* The driver (MODE 3) calibrates, writes the checkerboard and stops the clock low; 240 ns later the
* run ends. i_leak_ua is the mean current from VDD over the last 100 ns (a transient, not .op).
.model drv d_source input_file="$ROOT/build/rtl/drv3.vec"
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
meas tran tfin when v(FIN)=$&vh rise=1
let t0 = tfin - 100e-9
meas tran il avg i(vdd) from=$&t0 to=$&tfin
echo "SAMPLE ileak $&il"
.endc
.end
