fatpulse march: calibrate, then checkerboard and inverse over all 256 aged bits
* The macro calibrates itself after reset; the driver (benches/drv/fp_drv.sv, MODE 0) then writes the
* checkerboard to rows 0..15, reads rows 0..15, writes the inverse and reads again; row 15 is written
* just before row 0 is read with opposite data (DR-1). The .control part samples, at every array SAE
* rise, each column's BL-BLB; at the CLK rise that ends each read cycle, each Q; and after each read
* pass, every cell's storage node. benches/post/fp_post.py turns the samples into errors, flips and
* dv_sense_mv (signed by the expected bit, DR-12).
.model drv d_source input_file="$ROOT/build/rtl/drv0.vec"
.include macro_tb.spice
.include ../spice/fp_macro.spice
.tran 0.2n 3.4u
.control
set num_threads=1
save v(VDD) v(CLK) v(FIN) v(CAL_DONE) v(CEN) v(xm.sae_a) v(xm.dwlf) v(xm.wl0)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(Q{$c}) v(xm.bl{$c}) v(xm.blb{$c})
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xm.xarr.xr{$r}c{$c}.q)
  end
end
stop when v(FIN) > 0.95
run
source $ROOT/benches/post/samples.ctl
* Cells after each pass of 16 reads: every cell's Q node at the CLK rise that ends reads 16 and 32.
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
* DR-1: reads 1 and 17 (row 0) follow the write of row 15 with opposite data; BL and BLB at the moment
* WL0 reaches 10 % of VDD.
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
.endc
.end
