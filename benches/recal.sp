fatpulse recal: data kept over idle cycles, reset, recalibration and test mode
* DR-3 and the second review's cases 3 and 4. The driver (MODE 5) writes the checkerboard, reads row 3,
* runs five idle cycles (CEN low) with A, D and WEN moving, pulls RST_N low 5 ns into a read cycle for
* three cycles, waits for the recalibration, then holds test mode on while it tries six writes of the
* inverse to row 5, and finally reads rows 0..15. benches/post/fp_post.py counts errors in the read of
* row 3 and the final reads, array reads beyond the 17 asked for (extra_reads), and Q bits that moved
* between the first read and the final reads (q_changes).
.model drv d_source input_file="$ROOT/build/rtl/drv5.vec"
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 0.2n 4.4u
.control
set num_threads=1
save v(VDD) v(CLK) v(FIN) v(MARK) v(RST_N) v(CAL_DONE) v(CEN) v(xm.sae_a) v(xm.dwlf)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
end
stop when v(FIN) > 0.95
run
source $ROOT/benches/post/samples.ctl
meas tran tsae1 when v(xm.sae_a)=$&vh rise=1
meas tran tsae2 when v(xm.sae_a)=$&vh rise=2
meas tran tend1 when v(CLK)=$&vh rise=1 from=$&tsae1
let tfrom = tsae2 - 10.5e-9
meas tran tbeg2 when v(CLK)=$&vh rise=1 from=$&tfrom
let j = 1
let more = 1
while more > 0
  let tr = -1
  meas tran tr when v(CLK)=$&vh rise=$&j
  if tr > 0
    if tr > tend1
      if tr < tbeg2
        foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          meas tran qv find v(Q{$c}) at=$&tr
          echo "SAMPLE qhold $&j $c $&qv"
        end
      else
        let more = 0
      end
    end
    let j = j + 1
  else
    let more = 0
  end
end
.endc
.end
