samples.ctl: sampling shared by the whole-macro decks
.control
* ----------------------------------------------------------------------------------------------------
* samples.ctl: sampling shared by the whole-macro decks
* ----------------------------------------------------------------------------------------------------
* ngspice reads a sourced file's first line as its title. Each line printed is `SAMPLE kind values`
* for benches/post/fp_post.py; a measure that finds nothing is expected here (the search for one more
* SAE rise, a Q that does not move), so each is reset before it is taken.
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"

* Each array read: its CLK rise, the dummy wordline, and per column BL - BLB at SAE and Q
let k = 1
let more = 1
while more > 0
  let tsae = -1
  meas tran tsae when v(xm.sae_a)=$&vh rise=$&k
  if tsae > 0
    meas tran tck when v(CLK)=$&vh rise=1 from=$&tsae
    let tstart = tsae - 10.5e-9
    meas tran tck0 when v(CLK)=$&vh rise=1 from=$&tstart
    echo "SAMPLE clk $&k $&tck0"
    meas tran vdwl find v(xm.dwlf) at=$&tsae
    echo "SAMPLE dwl $&k $&vdwl"
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran vbl find v(xm.bl{$c}) at=$&tsae
      meas tran vblb find v(xm.blb{$c}) at=$&tsae
      let dv = vbl - vblb
      meas tran qv find v(Q{$c}) at=$&tck
      echo "SAMPLE read $&k $c $&dv $&qv"
      let tq = -1
      meas tran tq when v(Q{$c})=$&vh cross=1 from=$&tck0 to=$&tck
      if tq > 0
        echo "SAMPLE acc $&k $c $&tq"
      else
        echo "SAMPLE acc $&k $c NONE"
      end
    end
    let k = k + 1
  else
    let more = 0
  end
end
let n = k - 1
echo "SAMPLE nread $&n"

* Calibration end and first access
meas tran tdone when v(CAL_DONE)=$&vh rise=1
echo "SAMPLE done $&tdone"
meas tran tacc when v(CEN)=$&vh rise=1
echo "SAMPLE access $&tacc"
.endc
