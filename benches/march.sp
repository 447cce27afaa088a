fatpulse march: calibration, checkerboard and inverse over 256 aged bits, standby
* ----------------------------------------------------------------------------------------------------
* march.sp: whole-macro part of the march command bench
* ----------------------------------------------------------------------------------------------------
.model drv d_state state_file="$ROOT/build/rtl/drv0.st" clk_delay=1p reset_delay=1p reset_state=0
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 2n 3u 0 0.5n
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
save v(VDD) i(vdd) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(CEN) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
save v(xm.sae_a) v(xm.sae_r) v(xm.dwlf) v(xm.wl0) v(xm.wlen)
foreach s codeq0 codeq1 codeq2 rselq0 rselq1 rselq2 rselq3
  save v(xm.$s)
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xm.xarr.xr{$r}c{$c}.q)
  end
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xm.xarr.wl{$r}_15)
end
stop when v(FIN) > 0.95
run
* At each window stop: delete it (a stop on time stays true) and resume at trtol 1 inside a window
* before CAL_DONE, at 7 otherwise; ngspice takes xtrtol again at resume. The FIN stop ends the run; a
* run that reached the .tran's stop time (3e-6) is not resumed, since resume would start it again.
* (`if` joins its words, so each test is a vector made by `let`.)
let jstop = 1
let opening = 1
let more = 1
while more > 0
  let nlast = length(time) - 1
  let ended = (v(FIN)[nlast] gt 0.95) or (jstop gt 144) or (time[nlast] gt 3e-6 - 1e-12)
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

* Cells at the CLK rise that ends reads 16 and 32
foreach kk 16 32
  meas tran tsk when v(xm.sae_a)=$&vh rise=$kk
  meas tran tend when v(CLK)=$&vh rise=1 from=$&tsk
  let p = $kk / 16 - 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran vq find v(xm.xarr.xr{$r}c{$c}.q) at=$&tend
      echo "SAMPLE cell $&p $r $c $&vq"
    end
  end
end

* Bitlines at the WL0 rise of reads 1 and 17 (DR-1)
let vlo = 0.1 * vsup
foreach k 1 17
  meas tran tsk when v(xm.sae_a)=$&vh rise=$k
  let tfrom = tsk - 10.5e-9
  meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tfrom
  meas tran twl when v(xm.wl0)=$&vlo rise=1 from=$&tck0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran vb find v(xm.bl{$c}) at=$&twl
    meas tran vbb find v(xm.blb{$c}) at=$&twl
    echo "SAMPLE pre $k $c $&vb $&vbb"
  end
end

* Array wordline far end at each array SAE rise (RV-9): read K selects row (K-1) % 16, whose cell in
* column 15 sits at the far end from the row decoder. Its peak from the CLK rise to SAE_A shows that it
* rose, its value at SAE_A's 50 % rise that it was off, and its fall through 10 % of VDD, beside the
* dummy wordline's (DWLF), how long before SAE_A it got there and how far the dummy row lagged it
* (differences taken here: echo prints six digits, 10 ps at 1 us).
foreach p 0 1
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let k = 16 * $p + $r + 1
    meas tran tsk when v(xm.sae_a)=$&vh rise=$&k
    let tfrom = tsk - 10.5e-9
    meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tfrom
    meas tran wpk max v(xm.xarr.wl{$r}_15) from=$&tck0 to=$&tsk
    meas tran wsae find v(xm.xarr.wl{$r}_15) at=$&tsk
    let twf = -1
    let tdf = -1
    meas tran twf when v(xm.xarr.wl{$r}_15)=$&vlo fall=1 from=$&tck0
    meas tran tdf when v(xm.dwlf)=$&vlo fall=1 from=$&tck0
    set toff = "NONE"
    set tlag = "NONE"
    if twf > 0
      let dtoff = tsk - twf
      set toff = "$&dtoff"
      if tdf > 0
        let dtlag = tdf - twf
        set tlag = "$&dtlag"
      end
    end
    echo "SAMPLE wlf $&k $r $&wpk $&wsae $toff $tlag"
  end
end

* Supply charge of each read cycle
let k = 1
while k le 32
  meas tran tsk when v(xm.sae_a)=$&vh rise=$&k
  let tfrom = tsk - 10.5e-9
  meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tfrom
  let tck1 = tck0 + 20e-9
  meas tran qq integ i(vdd) from=$&tck0 to=$&tck1
  echo "SAMPLE charge $&k $&qq"
  let k = k + 1
end

* Standby: the last 100 ns with the clock stopped
meas tran tfin when v(FIN)=$&vh rise=1
let t0 = tfin - 100e-9
meas tran il avg i(vdd) from=$&t0 to=$&tfin
echo "SAMPLE ileak $&il"

source $ROOT/benches/post/calibration.ctl
.endc
.end
