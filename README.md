# fatpulse

fatpulse is a 256-bit SRAM macro (16 words of 16 bits, single port, synchronous) on IHP SG13G2 sg13_lv
MOS, for the always-on frame-statistics buffer of an image-sensor chip: 1.08-1.32 V, -40..85 C,
50 MHz, reads in 5 ns at the slow corner. Its wordline pulse sets itself after reset: a replica column
of the array's own aged cells, read through a sense amplifier with a designed offset, tries the 3-bit
pulse codes from the shortest up; the shortest code that reads right without a flip, plus one guard
step, then drives every wordline, so that a read ends before an aged cell can flip.

```
 A[3:0] WEN CEN D[15:0]          TM_EN TM_CODE[2:0]   RST_N
   |                                    |               |
 [kit input flops; D flops        [fp_cal, SystemVerilog in Icarus (d_cosim): search at CLK fall]
  clock-gated by CEN.WEN]           | code rsel ren rwe cal_done cal_fail tm_act -> [kit retiming flops]
   |  ARE = CEN_q.CAL_DONE_q.RST_q.!TM_q         |                                 ^ rep_q
 [fp_rowdec: NAND predecode, NOR rows (ARE, WLEN), WL drivers; RWL drivers (REN); dummy WL]
   | WL[15:0]            | RWL[3:0]              [fp_pulsegen: current-starved delay line ->
 [fp_array 16x16,     [fp_replica: 4 active      WLEN, WDE_A/WDE_R, SAE_A/SAE_R, PCH_N;
  aged checkerboard,   + 12 dummy cells,          SAE at the dummy WL's far-end fall]
  wire loads]          same BL load]
   | BL/BLB x16          | RBL/RBLB
 [fp_colslice x16]    [fp_repslice: the slice + designed offset D] -> rep_q
   -> Q[15:0]                                          CAL_DONE CAL_FAIL CAL_CODE[2:0]
```

Ports, cycle and behaviour: docs (spice/fp_macro.spice's header states the macro's responses: accesses
before CAL_DONE, during reset or in test mode are ignored and Q holds; RST_N blocks the array from the
next CLK rise and loses no stored word; a replica read never fires the array's sense amplifiers).

## Results

RESULTS_TABLE

## Commands

    make        # builds everything from source: xschem netlists, fp_cal for d_cosim, the benches' stimulus
    make test   # the calibration logic's Icarus bench, the measurement code's tests, signoff on signoff/*.toml

`signoff` is the project's sign-off and a tool this project needs (installed on the machine, with
ngspice 45 with d_cosim, Icarus Verilog, xschem and the IHP SG13G2 kit under PDK_ROOT); `.ci/run`
checks that they are there, installs pytest, and runs the two commands above. The last line of
`signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands
in signoff/pending, with its reason; this first cut is open.

While designing, one bench at one corner:

    signoff sim signoff/fatpulse.toml BENCH --corner tt --samples 0

## Layout of the repository

| path | what |
|---|---|
| xschem/ | leaf cells (xschem): fp_cell, fp_dcell, fp_rowload, fp_colslice, fp_repslice, fp_rd_*, fp_pg_* |
| spice/ | hand-written SPICE above the leaves: fp_array, fp_replica, fp_rowdec, fp_pulsegen, fp_macro |
| rtl/ | fp_cal.sv (the calibration search), fp_cal_cosim.sv (its d_cosim wrapper) |
| benches/ | ngspice decks; macro_tb.spice (whole-macro harness), drv/ (stimulus), post/ (figures from samples) |
| signoff/ | fatpulse.toml (every locked row), fatpulse.limits.toml (the locked copy), parts/, pending |
| tests/ | rtl/tb_fp_cal.sv, test_fp_post.py, cases/ (inputs written here) |
| docs/ | review.md (DR-1..DR-12 and the second review), notes.md (design failures) |

## Run times

RUN_TIMES
