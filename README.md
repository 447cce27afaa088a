# fatpulse

fatpulse is a 256-bit SRAM macro (16 words of 16 bits, single port, synchronous) on IHP SG13G2 sg13_lv
MOS for the always-on frame-statistics buffer of an image-sensor chip. It runs from 1.08 to 1.32 V and
-40 to 85 C at 50 MHz and reads in 5 ns at the slow corner. Its read wordline pulse sets itself after
reset: a replica column of the array's own aged cells is read through a sense amplifier with a
designed offset at rising codes of a 3-bit pulse, and the shortest code that reads right without a
flip, plus one guard step, then drives every wordline. Its datasheet is [doc/datasheet.md](doc/datasheet.md).

## 1. Block diagram

```
 A[3:0] WEN CEN D[15:0]  TM_EN TM_CODE[2:0]          RST_N
   |                       |                           |
 [kit input flops; D flops clock-gated by CEN.WEN]   [fp_cal (SystemVerilog, Icarus via d_cosim):
   |  ARE: a flop of CEN.CAL_DONE.RST.!(tm_act+TM_EN)   search at CLK fall]
   |                                                   | code rsel ren rwe -> [kit retiming flops]
 [fp_rowdec: NAND predecode, NOR rows, WL drivers; RWL drivers; dummy WL]        ^ rep_q
   | WL[15:0]            | RWL[3:0]          [fp_pulsegen: current-starved line -> WLEN, WDE_A/R,
 [fp_array 16x16,     [fp_replica: 4 active   SAE_A/R at the dummy WL's far-end fall, PCH_N]
  aged checkerboard]   + 12 dummy cells]
   | BL/BLB x16          | RBL/RBLB
 [fp_colslice x16]    [fp_repslice: the slice + designed offset D] -> rep_q
   -> Q[15:0]                                      CAL_DONE CAL_FAIL CAL_CODE[2:0]
```

## 2. Ports

The macro's pins and their responses are listed below. Every input is sampled at the CLK rise except
TM_EN and TM_CODE, which fp_cal also samples at the CLK fall and which must settle within 2 ns of the
CLK rise.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | one supply, 1.08-1.32 V |
| CLK | in | 50 MHz; an operation starts at its rising edge |
| RST_N | in | low: the array is blocked from the next CLK rise, the code is held at 7, no stored word is lost; rising: calibration starts (synchronised into fp_cal) |
| CEN | in | high: this cycle accesses the array; low: nothing moves and Q holds |
| WEN | in | high: write D to word A; low: read word A to Q |
| A[3:0], D[15:0] | in | address and write data |
| Q[15:0] | out | read data, held until the next array read |
| TM_EN, TM_CODE[2:0] | in | test mode: the replica trial repeats at TM_CODE, a change of TM_CODE restarts it; array accesses are ignored from the first CLK rise that samples TM_EN high until the last replica operation has ended |
| CAL_DONE, CAL_FAIL, CAL_CODE[2:0] | out | calibration finished; no code passed its checks; the code in use |

Accesses before CAL_DONE, during reset and in test mode are ignored and Q holds.

## 3. Results

The table below gives each locked figure and the run that made it. Whole-macro figures come from
transistor-level runs with both column slices drawn and extracted (C only) and the other blocks as
schematics; block figures name their own view. "CI" is the clean-clone run of commit 4a0d568
(`.ci/run`, section 5), which ended with colslice in SIGNOFF PASS and fatpulse in SIGNOFF OPEN: every row met but the
energy per read, which stands in signoff/pending (spec: 43 of 44 items passed), and every planted
fault caught (4 of 4).

| figure | limit | result | run |
|---|---|---|---|
| march errors and flips, 256 aged bits | 0 | 0 and 0 at tt, ss, ff and both fs samples | CI: march at tt, ss, ff; two mismatch samples at fs |
| access time at 1.08 V | <= 5 ns | 4.44 ns at -40 C, 4.40 ns at 85 C | CI: read at ss, -40 and 85 C |
| bitline differential at SAE | >= 80 mV | 122 mV at tt, 133 at ss, 168 at ff, 136 and 91 at fs samples 1 and 2 | CI: march |
| calibrated code less (shortest pass + 1) | 0 | 0 at tt (code 2 on a shortest pass of 1), 0 at ss (code 3 on 2), 0 at ff (3 on 2); +1 and 0 at fs samples 1 and 2, not judged (signoff/pending fs_sample_code) | CI: march, with its sweep of all eight codes on the replica path |
| the same at ff, 1.08 V, 85 C and tt, 1.08 V, -40 C (own rows, issue of the search against its sweep) | 0 | 0 and 0 (code 2 on a shortest pass of 1 at both, 27 cycles) | CI: cal bench (reset and calibration, with its sweep) |
| model's calibrated code less the transistors' (own row, RV-12) | 0 | 0 at tt, 0 at ss, 0 at ff; -1 and 0 at fs samples 1 and 2, not judged | CI: march and fp_model on its stimulus |
| selected array wordline's far end at SAE_A (own row, RV-9) | <= 10 % of VDD | 0.003, 0.004, 0.004 % at tt, ss, ff | CI: march |
| shortest passing code of the sweep (own row, R5) | 1 to 5 | 1 at tt, 2 at ss, 2 at ff; 1 at both fs samples | CI: march's sweep |
| calibration cycles | <= 64 | 27 at tt, 30 at ss, 30 at ff; 30 and 27 at the fs samples | CI: march |
| read pulse's spread over the cycle before it (own row) | <= 5 ps | 4.0 ps at sf (1.3-4.0 ps over the five corners) | CI: reppulse |
| SA offset sigma, 50 samples a corner | <= 12 mV | 7.94-10.19 mV over the five corners (extracted slice, the array's column as load); mean offset -0.37 to -0.81 mV (own row, within 5 mV) | CI: offset, extracted slice |
| energy per read at tt | <= 3 pJ | 3.78 pJ (missed; 4.48 before the redesign); 3.49 pJ with half the Q bits moving in the split bench of an earlier commit | CI: march at tt; split per block and floor in doc/notes.md 8.6 |
| standby current at ff 85 C (stretch) | <= 0.3 uA | 2.41 uA (missed) | CI: march at ff |
| model agreement | <= 15 % | 3.52 % at tt, 1.26 % at ss, 1.03 % at ff (worst read-by-read error; model 2.62, 4.41, 1.86 ns against 2.60, 4.43, 1.86 ns); 3.38 and 18.66 % at the fs samples, not judged | CI: march, its block runs and fp_model |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 (model) | CI: logic |
| flow: route violations; setup and hold slack, slow and fast, 5 % derate | 0; >= 0 | 0; 3.29, 0.37, 4.24, 0.13 ns (routed layout) | CI: flow |

Open items stand in signoff/pending with their reasons, among them the energy per read (R9, four
attempts recorded and a floor analysis), the CI's time and CPU budgets, and the fs samples' codes.
The datasheet is doc/datasheet.md. Outside CI, recorded on earlier commits (the commits that ran them
are named in the datasheet): `make tpw` (runs/tpw.csv), `make sweep` (runs/sweep.csv), `make skew`
(runs/skew.txt), `make offset` (runs/offset.csv), `make crossings` (runs/crossings_*), `make
model-access` (runs/model_access.csv), `make model-cal` (runs/model_cal.csv) and `make flipmargin`
(runs/flipmargin.csv); `make skew` and `make model-cal` ran fp_cal before its unused read after a
rewrite (doc/notes.md 3.14), whose search takes one cycle more a failed code.

## 4. Commands

    make        # builds everything from source: xschem netlists, fp_cal for d_cosim, the benches' driver, the drawn slices
    make test   # generated files, RTL bench, layout rules, measurement tests, then signoff run on every signoff/*.toml

`signoff` is the project's sign-off and a tool this project needs; it is installed on the machine with
ngspice 45 (d_cosim), Icarus Verilog, xschem, Magic, KLayout, OpenROAD-flow-scripts and the IHP SG13G2
kit under PDK_ROOT. `.ci/run` checks that they are there, installs pytest and the klayout module, and
runs the two commands above. The last line of `signoff run` decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

While designing, one bench at one corner:

    signoff sim signoff/fatpulse.toml BENCH --corner tt --samples 0

The energy of a read per block comes from the split bench, which no row uses: `--at data=1` writes
words whose reads move half the Q bits in place of every bit.

    signoff sim signoff/fatpulse.toml split --corner tt --at data=0,1

Other targets: `make flow` (fp_cal through the stock OpenROAD flow), `make layout-png`, and the records
of the datasheet (doc/datasheet.md): `make tpw`, `make offset`, `make sweep`, `make skew`, `make
crossings`, `make model-access`, `make model-cal`, `make flipmargin` and `make plots`.

## 5. Run times

Whole-macro runs cost about 17-27 s of one core a simulated cycle alone at trtol 7, more with the cores
shared and in the calibration windows at trtol 1 (doc/notes.md 7.14). CI holds ten of them: the march
at tt, ss, ff and two mismatch samples at fs (about 104 cycles each, with the replica sweep of 40
cycles of the replica path at trtol 1), the read bench at ss at both temperature ends (about 42
cycles), recal at tt (about 84 cycles) and the cal bench at two crossings (about 32 cycles each, with
its sweep), about 750 cycles in all. The times below are those of the last clean-clone CI run, on
this machine's 8 cores; the earlier CI runs are listed in doc/notes.md 7.10.

| run | wall time | CPU |
|---|---|---|
| CI, .ci/run on a clean clone of commit 4a0d568 | 114 min | 833 CPU-minutes (user and system time of .ci/run) |
| march (one run, five side by side in CI) | 64-72 min for its whole-macro deck in that CI run, after 16-18 minutes of block runs (the sweep at trtol 1 most of them) | |
| cal bench (two runs) | 35-40 min each in that CI run, its sweep included, started 49 minutes in | |
| read at ss, 1.08 V, -40 and 85 C (two runs, TMAX 0.25 ns) | 27-28 min each in that CI run | |
| recal at tt | 44 min in that CI run, started 52 minutes in | |
| split bench at tt (one core, two data patterns on two cores) | 6-7 min | 6-7 CPU-minutes a run |
| make skew (march at fs and sf, two cores) | 64 min on commit 7c87fe7, beside other runs | about 110 CPU-minutes |
| make crossings (one core) | 132 min on commit 9812335 beside a CI run at nice 19 (46 min alone on an earlier design) | |
| make sweep (one core, six runs) | 5-6 min a run on commit 7c87fe7 | |
| make flipmargin (352 runs, two side by side) | 33 min | about 26 CPU-minutes of runs |
| model bench (the march's block runs and fp_model, no whole macro), alone | 6-7 min at trtol 7 (the replica sweep about 4 of them); the march's block runs now take the sweep at trtol 1 | about the same |

CI's budget is 120 minutes and 260 CPU-minutes: the wall time holds, with 6 minutes to spare, and
the CPU time does not (signoff/pending ci_cpu_budget). In the last CI runs the marches set
the end; the whole-macro rows come first in signoff/fatpulse.toml (doc/notes.md 7.9).

## 6. Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: fp_cell, fp_dcell, fp_rowload (written by fp_rowload.tcl), fp_colslice, fp_repslice, fp_rd_*, fp_pg_* |
| spice/ | SPICE above the leaves: fp_array (written by fp_array.tcl), fp_replica, fp_rowdec, fp_pulsegen, fp_macro |
| rtl/ | fp_cal.sv (the calibration search), fp_cal_cosim.sv (its d_cosim wrapper), fp_model.sv (real-number model) |
| layout/ | fp_colslice.tcl (Magic), check_rules.py (LU.b and wide-line spacing), fp_colslice_png.py |
| flow/ | config.mk, constraint.sdc and flow.tcl: fp_cal through the stock OpenROAD flow |
| benches/ | ngspice decks; march.py (the march, read, recal and cal command benches and the replica benches), macro_tb.spice, reppath.spice (the replica path), drv/ (driver), post/ (figures) |
| signoff/ | fatpulse.toml, the locked fatpulse.limits.toml, parts/, colslice.toml, pending |
| tests/ | pytest tests, rtl/ (Icarus benches), cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | notes.md (design failures), design_review.rst (review table), the layout plot |
