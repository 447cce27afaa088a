samples.ctl: sampling shared by the whole-macro decks (ngspice reads a sourced file's first line as its title)
.control
* samples.ctl: the sampling shared by the whole-macro benches, sourced from their .control part after
* the transient. It prints raw samples as lines `SAMPLE kind ...` for benches/post/fp_post.py:
*   SAMPLE vdd V
*   SAMPLE clk K T         time of the CLK rise that starts the K-th array read (K from 1) (s)
*   SAMPLE read K C DV Q   BL-BLB of column C at the K-th SAE_A rise (V), and Q of column C at the CLK
*                          rise that ends that read cycle (V)
*   SAMPLE acc K C T       time at which Q of column C first crosses VDD/2 after the K-th read's CLK
*                          rise (s); NONE where it does not cross before the next rise
*   SAMPLE dwl K V         the dummy wordline's far end at the K-th SAE_A rise (V) (DR-4)
*   SAMPLE nread N         the number of array reads found
*   SAMPLE done T          the first CAL_DONE rise (s)
*   SAMPLE access T        the first CEN rise, the first array access asked for (s)
* A measure that finds nothing is expected here (the search for one more SAE rise, a Q that does not
* move): the decks list tsae and tq under may_fail, and each is reset before it is taken.
meas tran vsup find v(VDD) at=2n
let vh = vsup / 2
echo "SAMPLE vdd $&vsup"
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
meas tran tdone when v(CAL_DONE)=$&vh rise=1
echo "SAMPLE done $&tdone"
meas tran tacc when v(CEN)=$&vh rise=1
echo "SAMPLE access $&tacc"
.endc
