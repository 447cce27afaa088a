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

Ports, cycle and behaviour: spice/fp_macro.spice's header states the macro's responses: accesses
before CAL_DONE, during reset or in test mode are ignored and Q holds; RST_N blocks the array from the
next CLK rise and loses no stored word; a replica read never fires the array's sense amplifiers).

## Results

This is a first cut: every block exists as transistors and the whole macro is assembled, but the whole
macro does not work yet (see below), so no whole-macro row is met. Figures come from the schematic
(no block is drawn yet), each from the `signoff sim signoff/fatpulse.toml BENCH --corner C` runs made
while designing the blocks (folders build/signoff/fatpulse.sim.BENCH/), not from a whole `signoff run`.

| figure | limit | result (schematic) | run |
|---|---|---|---|
| SA offset sigma, 50 fixed-seed samples | <= 12 mV (8 stretch) | 6.05 tt, 5.42 ss, 6.94 ff, 6.33 fs, 5.53 sf | offset, each corner |
| replica designed offset D (own row) | 75-110 mV | 93.2 tt, 90.5 ss, 92.7 ff, 82.1 fs, 85.9 sf | repoffset, each corner |
| aging shift of the aged pull-up (DR-7, own row) | 50 +- 2 mV | 50.0 mV; aged-device sigma 6.6 mV over 10 samples | aging, tt |
| WL rise 10-90 %, far end (own row) | <= 150 ps at ss | 106 ps ss, 78 tt, 62 ff | rowdec, ss/tt/ff |
| t_pw code 0..7 (WLEN) | monotonic | 203-522 ps tt, 338-828 ps ss, 131-372 ps ff | pulsegen, tt/ss/ff |
| bitline slew of a cell read | (budget: 20-40 mV a step) | 1.9 ss to 2.8 tt mV/ps: the step is missed | cellread, each corner |
| cell leakage | (budget 0.5 nA) | 1.28 nA at ff 85 C: missed | cellread, ff |
| SA firing energy | (budget 65 fJ) | 108 fJ at tt: missed | slice, tt |
| calibration logic, five DR-6 cases and the second review's | code, CAL_FAIL, cycles <= 64 | 69 checks pass; 24 to 58 cycles by case | make test-rtl (Icarus) |
| march, read, cal, energy, standby (whole macro) | locked rows | not met: in the first integrated runs at tt CAL_DONE never rose (read bench: no array read fired) | read, tt, signoff sim |

The whole-macro failure is open: in the read bench at tt (three runs) the macro never raised CAL_DONE
and served no access. The cause is not found yet; fp_cal's clock gate (run | TM_EN, through the d_cosim
bridges) and its reset at time 0 are the first suspects (docs/notes.md).

## Commands

    make        # builds everything from source: xschem netlists, fp_cal for d_cosim, the benches' stimulus
    make test   # the calibration logic's Icarus bench, the measurement code's tests, signoff on signoff/*.toml
    make long-benches   # read, cal and recal at every corner, outside CI (benches/long.toml)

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

Measured on this machine's 8 cores, eight runs side by side (so each ran at about a third of its
solo speed); the first integrated runs of this cut:

| run | cycles | wall time |
|---|---|---|
| 300 ns profile of the march deck, alone | 15 | 2 min 35 s (reltol 1e-3), 3 min 28 s (1e-4); device evaluation is 90 % |
| read bench at tt, 1.08 V, -40 and 85 C (eight runs at once) | 45 | 25 min each |
| march bench (eight runs at once, first CI attempt) | 111 | over 56 min each |

A whole-macro run costs about 20 thread-minutes against DR-8's budget of 8 (about 4,600 PSP transistors;
33 ms of model evaluation an iteration). CI therefore runs the march (five corners and three mismatch
samples), energy and standby; read, cal and recal are in benches/long.toml and run with
`make long-benches`. CI's whole time has not been measured yet: the march alone is about an hour on
8 cores.
