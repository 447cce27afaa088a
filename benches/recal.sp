fatpulse recal: data kept over idle cycles, reset mid-read, recalibration and test mode
* ----------------------------------------------------------------------------------------------------
* recal.sp: DR-3 and the second review's cases 3 and 4
* ----------------------------------------------------------------------------------------------------
.model drv d_state state_file="$ROOT/build/rtl/drv2.st" clk_delay=1p reset_delay=1p reset_state=0
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 2n 3u 0 0.5n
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

* Q at every CLK rise from the end of the first read to the start of the final reads
let nfirst = n - 2
meas tran tsae1 when v(xm.sae_a)=$&vh rise=1
meas tran tsaef when v(xm.sae_a)=$&vh rise=$&nfirst
meas tran tend1 when v(CLK)=$&vh rise=1 from=$&tsae1
let tfrom = tsaef - 10.5e-9
meas tran tbegf when v(CLK)=$&vh rise=1 from=$&tfrom
let j = 1
let more = 1
while more > 0
  let tr = -1
  meas tran tr when v(CLK)=$&vh rise=$&j
  if tr > 0
    if tr ge tbegf
      let more = 0
    else
      if tr ge tend1
        foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          meas tran qv find v(Q{$c}) at=$&tr
          echo "SAMPLE qhold $&tr $c $&qv"
        end
      end
    end
    let j = j + 1
  else
    let more = 0
  end
end
.endc
.end
