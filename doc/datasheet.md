# fatpulse datasheet

fatpulse is a 256-bit synchronous single-port SRAM macro (16 words of 16 bits) on IHP SG13G2 sg13_lv
MOS. It runs from 1.08 to 1.32 V and from -40 to 85 C with a 50 MHz clock, and is meant for the
always-on frame-statistics buffer of an image-sensor chip.

## 1. Description

The read wordline pulse of fatpulse sets itself after every reset. A replica column built from the
array's own cells, with the array's bitline load and the same aging, is read through a copy of the
column slice whose sense amplifier carries a designed offset D. The replica is read at rising codes of
a 3-bit pulse width. The shortest code that reads right without flipping a replica cell, plus one
guard step, then drives every wordline. A pass therefore means real bitline margin on an aged cell,
and a read ends before an aged cell can flip.

The macro contains the following blocks:

- a 16 x 16 array of 6T cells drawn under logic rules, with estimated wordline and bitline wire loads,
  and a replica column of 4 active and 12 dummy cells on the same bitline load;
- a static NAND-NOR row decoder with wordline drivers, replica wordline drivers and a dummy wordline
  that carries a full row's load;
- a pulse generator built as a current-starved inverter delay line, whose 3-bit code switches
  binary-weighted starving devices, which starts only in a cycle whose RD or WR is high (an idle
  cycle moves only PCH_N), and which fires the sense amplifiers at the dummy wordline's far-end fall,
  or, in a read whose pulse never lifts that far end past its detector, one delay cell after the
  pulse, so that no read keeps the slices' previous decision;
- per column, PMOS precharge, a cross-coupled write driver, a StrongARM latch sense amplifier with a
  common-centroid input pair, an output latch whose driver drives the Q pin, and a 47 fF MIM capacitor
  from each bitline to VSS, which slows the read so that the code steps are 8 to 35 mV of bitline
  (fp_colslice, drawn in Magic);
- the replica slice fp_repslice, drawn by the same script, whose only change is a kit MIM capacitor
  from SAE to BL that sets D;
- the calibration search fp_cal in SystemVerilog, whose outputs are retimed by kit flops;
- kit input flops, the array gate and the buffers of the CAL_DONE, CAL_FAIL and CAL_CODE pins.

The block diagram below shows the signal flow.

```
 A[3:0] WEN CEN D[15:0]  TM_EN TM_CODE[2:0]          RST_N
   |                       |                           |
 [kit input flops; D flops clock-gated by CEN.WEN]   [fp_cal: search at CLK fall]
   |  ARE: a flop of CEN.CAL_DONE.RST.!(tm_act+TM_EN)  | code rsel ren rwe -> [kit retiming flops]
 [fp_rowdec: NAND predecode, NOR rows, WL drivers; RWL drivers; dummy WL]        ^ rep_q
   | WL[15:0]            | RWL[3:0]          [fp_pulsegen: current-starved line -> WLEN, WDE_A/R,
 [fp_array 16x16,     [fp_replica: 4 active   SAE_A/R at the dummy WL's far-end fall, PCH_N]
  aged checkerboard]   + 12 dummy cells]
   | BL/BLB x16          | RBL/RBLB
 [fp_colslice x16]    [fp_repslice: the slice + designed offset D] -> rep_q
   -> Q[15:0]                                      CAL_DONE CAL_FAIL CAL_CODE[2:0]
```

Aging is modelled as a 50 mV rise in |Vth| of each pull-up that holds a zero under the checkerboard
pattern, replica cells included. The aging bench shows the model's shift as 50.0 mV at tt (CI run of
commit b37f810, schematic).

## 2. Ports

The macro's pins are listed in the table below. Every input is sampled at the CLK rise. TM_EN and
TM_CODE are also sampled by fp_cal at the CLK fall.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | One supply, 1.08 to 1.32 V. |
| CLK | in | 50 MHz clock. An operation starts at its rising edge. |
| RST_N | in | Low blocks the array from the next CLK rise and sets the code to 7. No stored word is lost. Its rise starts calibration. |
| CEN | in | High for a cycle that accesses the array. When low, nothing moves and Q holds. |
| WEN | in | High writes D to word A, low reads word A to Q. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data, captured in write cycles only. |
| Q[15:0] | out | Read data, held until the next array read. |
| TM_EN | in | Test mode. The replica trial repeats at TM_CODE while it is high. |
| TM_CODE[2:0] | in | Pulse code of the test-mode trial. A change restarts the trial. |
| CAL_DONE | out | Calibration has finished and the code is held. |
| CAL_FAIL | out | No code passed its checks, or a replica cell flipped. |
| CAL_CODE[2:0] | out | The pulse code in use. |

Accesses before CAL_DONE, during reset and in test mode are ignored, and Q holds (section 5).

## 3. Timing

### 3.1 Cycle and inputs

The macro runs at 50 MHz, a 20 ns cycle with CLK high for half of it. Every operation starts at the
CLK rise. In the CLK low phase the bitlines are precharged and fp_cal samples the replica's decision.

The whole-macro testbenches (march, read, recal) apply the inputs as follows. Every input changes 5 ns
after a CLK fall, about 5 ns before the CLK rise that samples it, and holds for 15 ns after that rise.
The input edges come from an XSPICE bridge with 100 ps edges through a kit buffer (sg13g2_buf_1), and
the clock through a kit and2 and buf_4 with 100 ps source edges. Shorter setup and hold times were not
simulated, so the macro's least setup and hold times are not characterised. TM_EN and TM_CODE must
settle within 2 ns of the CLK rise, since fp_cal samples them again at the following CLK fall. The
OpenROAD flow of fp_cal is constrained with that bound, and its worst setup slack at the slow corner
is 3.29 ns (CI run of commit 4a0d568, routed layout, 5 % derate).

### 3.2 Access time

Access time is measured from CLK at 50 % to the last Q bit at 50 %, with each Q pin loaded by a kit
flop's D input and 10 fF (11.42 fF in all), over reads of opposite data with the calibrated code. The
read bench runs at ss and 1.08 V only, because ss bounds every other process at 1.08 V. The results
are given in the table below.

| condition | access time | limit | view | run |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 4.44 ns | 5 ns, met | transistors, slices extracted | CI, read |
| ss, 1.08 V, 85 C | 4.40 ns | 5 ns, met | transistors, slices extracted | CI, read |
| ff, 1.08 V, -40 C | 2.55 ns | | transistors, slices extracted | read bench at ff, outside CI |
| ff, 1.08 V, 85 C | 2.60 ns | | transistors, slices extracted | read bench at ff, outside CI |

"CI" in this datasheet is the clean-clone run of `.ci/run` on commit 4a0d568, whose circuits and
benches are the ones described here (REN and RWE retimed on CLKI, fp_cal's unused read after a
rewrite, the calibration windows at trtol 1; doc/notes.md 3.13, 3.14, 7.14). The Q pins are driven by the slices' own output drivers, with no kit buffer
behind them. The read bench ran at ff once, outside CI, on the pulse generator's new start with the
slices of the first mirrored layout (pair 2 x 2u a side, doc/notes.md 2.11), and found 0 wrong bits.
No read bench runs at tt, fs or sf. The whole-macro decks run at reltol 1e-3;
the read deck at ss and -40 C of an earlier design gave 3.99 ns at reltol 1e-4 against 4.21 ns at
1e-3, so the table's figures are on the long side by about 0.2 ns (doc/notes.md 7.6).

### 3.3 Read pulse width

The read pulse width t_pw is the width of WLEN at 50 % of VDD, from the pulsegen bench (fp_pulsegen
with fp_rowdec's dummy wordline and full row loads, schematic). The table below gives it at each
corner of the lock, with the far-end width of the array wordline for code 0 and code 7.

| code | tt (ps) | ss (ps) | ff (ps) | fs (ps) | sf (ps) |
|---|---|---|---|---|---|
| 0 | 204.4 | 335.4 | 133.5 | 261.3 | 246.9 |
| 1 | 261.1 | 423.8 | 174.2 | 335.6 | 318.2 |
| 2 | 304.2 | 491.7 | 208.8 | 389.4 | 375.5 |
| 3 | 347.9 | 557.6 | 241.8 | 446.5 | 429.7 |
| 4 | 402.1 | 640.6 | 284.0 | 515.7 | 497.9 |
| 5 | 447.2 | 712.5 | 316.0 | 574.6 | 554.1 |
| 6 | 481.6 | 763.7 | 343.9 | 617.1 | 596.9 |
| 7 | 521.9 | 826.2 | 373.4 | 670.5 | 646.0 |
| far-end WL width, code 0 | 171.7 | 281.3 | 103.9 | 219.8 | 202.8 |
| far-end WL width, code 7 | 491.3 | 772.2 | 352.6 | 631.0 | 607.2 |

![Read pulse width against code at the five corners](fp_tpw.png)

The pulse width rises with the code at every corner. The steps between successive codes run from 27.9 ps
(ff) to 88.4 ps (ss), and the least step at each corner meets the own row tpw_monotonic (at least 1 ps).
In the same runs WLEN rises 0.60 ns (ff) to 1.33 ns (ss) after CLK. These runs of `make tpw` were
made on commit 487925b, the circuits of b37f810, and `make tpw` on commit 7c87fe7 (15 minutes for the
five corners, beside other runs) repeated them digit for digit: the pulsegen bench drives RD and WR
from flops of its own, which the retiming of REN and RWE on CLKI (section 5.1) does not touch. The
pulse generator does not see the bitline capacitors.

A read's pulse does not depend on the cycle before it. The reppulse bench (benches/reppulse.sp, the
replica path at codes 1 to 4 and the array path at code 3, each read after a read, a write and an
idle cycle; reltol 1e-3 and trtol 1, replica slice extracted) gives a widest spread at one code of
2.7, 2.9, 1.3, 2.5 and 4.0 ps at tt, ss, ff, fs and sf (own row read_pulse_history, at most 5 ps, a fifth of the least
code step; CI). A replica read right after a write still gets 0.6-1.9 mV less at SAE_R than one after a
read, and fp_cal reads each new code first after a read (section 5.1).

## 4. Electrical characteristics

### 4.1 Views and runs

Every figure below names the run that made it and its view. Whole-macro figures come from transistor
runs of fp_macro with both column slices drawn and extracted (capacitance only) and every other block
as a schematic with estimated wire loads. Note that signoff's table for the models configuration
prints these rows as "on the schematic", while the netlists of the runs (cells.spice) hold the
extracted slices. Block figures name their own view. The corners are those of the locked limits.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss | ss | 1.08 V | -40 C | worst case |
| ff | ff | 1.32 V | 85 C | best case |
| fs | fs | 1.08 V | 85 C | typical |
| sf | sf | 1.08 V | -40 C | typical |

### 4.2 Whole macro

The march bench resets the macro, waits for calibration, then writes and reads a checkerboard and its
inverse over all 256 aged bits. The table below gives its figures at tt, ss and ff and in two
fixed-seed mismatch samples at fs, all from the CI run of commit 4a0d568.

| figure | limit | tt | ss | ff | fs, sample 1 | fs, sample 2 | status |
|---|---|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read flips | 0 | 0 | 0 | 0 | 0 | 0 | met |
| least bitline differential at SAE (mV) | >= 80 | 122.5 | 133.5 | 167.7 | 135.5 | 90.8 | met |
| calibrated code |  | 2 | 3 | 3 | 3 | 2 |  |
| calibrated code less (shortest pass + 1) | 0 | 0 | 0 | 0 | +1 | 0 | met at tt, ss, ff (fs not judged) |
| calibration cycles from reset release | <= 64 | 27 | 30 | 30 | 30 | 27 | met |
| energy per read (pJ) | <= 3 at tt | 3.78 | 3.01 | 4.98 | 3.14 | 3.09 | missed at tt |
| standby current, clock stopped (uA) | <= 0.3 at ff (stretch) | 0.082 | 0.030 | 2.41 | 0.40 | 0.40 | missed at ff |
| shortest passing code (own row) | 1 to 5 | 1 | 2 | 2 | 1 | 1 | met at tt, ss, ff |
| model's calibrated code less the transistors' (own row, RV-12) | 0 | 0 | 0 | 0 | -1 | 0 | met at tt, ss, ff (fs not judged) |
| model against transistors, worst read (%) | <= 15 | 3.52 | 1.26 | 1.03 | 3.38 | 18.66 | met at tt, ss, ff (fs not judged) |

The energy per read is judged at tt and the standby current at ff. The other corners' values are
printed by the same runs and judged by nothing. With data whose reads move half the Q bits in place
of every bit, a read at tt takes 3.49 pJ against 3.65 pJ in the split bench (`signoff sim
signoff/fatpulse.toml split --corner tt --at data=0,1`, on the circuits of b37f810 at code 3), about
0.17 pJ less than that bench's every-bit figure. The march of this CI run reads at code 2; the CI run
of commit b6bdf45, whose search held code 3 at tt, gave 3.84 pJ. The split of that
energy by block and its floor are in doc/notes.md 8.6.

Two results of the fs samples are judged by no row. Sample 1 calibrated to code 3, one code above its
replica sweep's shortest pass + 1; the sweep is a block run whose mismatch draws are its own, not the
whole macro's, so a sample's sweep does not give the macro's own shortest pass (signoff/pending
fs_sample_code). Its reads kept 135.5 mV at SAE. In sample 2 the model and the transistors both hold
code 2, but the model's access time came out 18.7 % long (3.89 against 3.40 ns); its parameters come
from block runs whose mismatch draws are their own, and the gap is not analysed further.

The same march runs carry the project's own timing rows, given below.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| BL or BLB below VDD at the WL rise of a read after a write (mV) | <= 20 | 2.70 | 2.20 | 3.17 |
| CODE and RSEL settled before WLEN rises (ns) | >= 0.1 | 0.438 | 0.693 | 0.327 |
| dummy wordline far end at an array SAE rise (% of VDD) | <= 10 | 0.021 | 0.011 | 0.015 |
| dummy wordline far end at a replica SAE rise (% of VDD) | <= 10 | 0.064 | 0.033 | 0.114 |
| selected array wordline's far end at an array SAE rise (% of VDD, RV-9) | <= 10 | 0.003 | 0.004 | 0.004 |
| its fall through 10 % of VDD before SAE_A (ps), printed only | | 252 | 388 | 183 |
| the dummy wordline's fall after it (ps), printed only | | 30 | 40 | 26 |

The skewed corners run the whole macro outside CI in `make skew` (runs/skew.txt), last run on commit
7c87fe7 (the mended circuits of section 5.1, before fp_cal's unused read after a rewrite and the
calibration windows at trtol 1), with both slices extracted, in 64 minutes of two cores,
beside other runs and, for its last half hour, a CI run. Its results are listed below.

| figure | fs | sf |
|---|---|---|
| bit errors, read flips | 0, 0 | 0, 0 |
| least bitline differential at SAE (mV) | 118.9 | 146.6 |
| calibration cycles, calibrated code | 26, 2 | 30, 4 |
| shortest passing code of the march's sweep | 1 | 3 |
| calibrated code less (shortest pass + 1), printed only | 0 | 0 |
| selected array wordline's far end at SAE_A (% of VDD) | 0.001 | 0.007 |
| model's code less the transistors', printed only | 0 | 0 |
| energy per read (pJ), printed only | 3.09 | 3.04 |
| standby current (uA), printed only | 0.37 | 0.039 |
| model against transistors, worst read (%) | 1.43 | 1.20 |

Before the mend (commit 487925b) the fs march held code 3, one above its sweep's shortest pass + 1:
its search failed code 1 in a read right after a rewrite, which the sweep's reads after reads passed
(doc/notes.md 3.12, 3.13). The fs march ran on its rerun with node shunts (step_reruns 1).

The recal bench at tt (CI) reads data back after idle cycles, a reset in the middle of a read, a
recalibration and writes tried in test mode. It found 0 wrong bits, 0 Q bits that moved and 0 array
sense-amplifier firings beyond the reads asked for. The read bench at ss found 0 wrong bits at both
temperatures. Because the pulse generator's start is new, recal also ran outside CI at ss, ff, fs and
sf and read at ff (both temperature ends), each with the same result: 0 wrong bits, 0 Q moves and 0
extra firings. The runs at fs and sf used the circuits of b37f810; those at ss and ff used the slices
of the first mirrored layout, whose input pair was 2 x 2u a side (doc/notes.md 2.11).

### 4.3 Blocks

The block benches run at all five corners. Their figures in the CI run of 99be9e8 are given below.

| figure | limit | tt | ss | ff | fs | sf | view |
|---|---|---|---|---|---|---|---|
| array SA offset sigma, 50 samples (mV) | <= 12 (8 stretch) | 8.93 | 7.94 | 10.19 | 9.03 | 8.09 | slice extracted |
| array SA offset mean, same samples (mV) | -5 to 5 (own row) | -0.65 | -0.37 | -0.81 | -0.44 | -0.45 | slice extracted |
| replica designed offset D, previous Q 1 and 0 (mV) | 75 to 110 | 97.9, 98.4 | 93.2, 92.7 | 102.0, 102.1 | 86.6, 86.5 | 90.9, 91.3 | replica slice extracted |
| least t_pw step between codes (ps) | >= 1 | 34.4 | 51.2 | 27.9 | 42.5 | 42.8 | schematic |
| bitlines below VDD at the WL rise after a write, slice bench (mV) | <= 20 | 2.72 | 2.21 | 3.24 | 2.36 | 2.47 | slice extracted |
| wrong wordlines | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| wordline far-end rise, 10-90 % (ps) | <= 150 at ss | | 108.8 | | | | schematic |
| unarmed read at code 0: its SAE_A after an armed read's (ps) | >= 100 | 348 | 419 | 307 | 462 | 375 | schematic |

The offset bench loads the slice with the array's column (16 cells and its wire) and searches from
both states of the output latch (doc/notes.md 2.12); the replica's D bench loads its slice with the
replica column. The offset sigma meets its row at every corner, with 10.19 mV at ff, and misses the 8
mV stretch at tt, ff, fs and sf (8.09 mV): the input pair was sized for about 10 mV at ff to save energy (doc/notes.md 2.11). The
mean offset, -0.37 to -0.81 mV, is what is left of the systematic offset of the first drawn slice (-12 to
-21 mV), which came from unequal couplings inside the StrongARM and was removed by drawing true and
complement nets alike (doc/notes.md 2.11, 4.8). The unarmed-read margin fell from 706-1093 ps to
307-462 ps because one of the two late-set delay cells was removed for energy. The offset bench of
signoff/colslice.toml, whose seeds differ, gave a mean of -1.5 to -2.1 mV and a sigma of 7.10 to
9.03 mV on the same slice at the five corners (`signoff sim`, 50 samples, outside CI).

The histogram below shows the 50 offset samples at tt from `make offset` (runs/offset.csv), which
repeats the CI run's seeds 1 to 50 on commit 9812335: the circuits of b37f810, with the offset deck's
load the array's column, its latch states set and two searches a sample (doc/notes.md 2.12).

![Offset histogram of the array sense amplifier at tt](fp_offset.png)

The 50 samples have a mean of -0.65 mV and a sigma of 8.94 mV and span -17.3 to 22.8 mV. The run
took 13.4 minutes of one core, beside other runs.

The corner crossings (`make crossings`, runs/crossings_rows.txt) ran each block's shortest bench at
slow and cold, at fast and hot with 1.08 V, and with ss and ff MOS against the opposite passives, on
commit 9812335 (the circuits of b37f810 with the new offset decks), in 132 minutes of one core
beside other runs. Every row judged by the cell, decoder, pulse generator, slice and replica benches
was met; the closest was the replica's D at 107.9 mV against its 110 mV (ff MOS with worst-case
passives, 85 C). The offset runs there take 5 samples, and signoff judged the sa_offset_mean row on
those 5: their sigma met its rows (4.7-7.0 mV), their mean missed the 5 mV (-5.6 mV at ss and -40 C,
-7.0 at ff with 1.08 V, -5.7 and -8.1 with the passives crossed). The standard error of a 5-sample
mean is about 4 mV, and the 50-sample means at the five corners are -0.37 to -0.81 mV (CI); the
crossings do not run 50. These four runs exited 1, and benches/crossings.sh left their rows and
figures out of runs/crossings_rows.txt and crossings_figures.csv (their times and exit status are
in crossings_times.csv); the script now keeps the rows and figures of a run that exits non-zero, and
was not run again.

### 4.4 Replica sweep

`make sweep` (runs/sweep.csv) reads the replica path at all eight codes at each corner and at ss and
85 C, with the replica slice extracted and no mismatch. The plot below shows the least replica bitline
differential at SAE_R for each code.

![Replica bitline differential at SAE_R against code](fp_sweep_dv.png)

The sweep ran on commit 7c87fe7, six runs one after another on one core in 5-6 minutes each, beside
other runs. Code 0 fails at every corner: its least differential is -19 mV at tt, 15 at ss, -47 at ss
and 85 C, -50 at fs, -2 at sf and -55 at ff, where the offset capacitor's lift outweighs the short
pulse; every read fired SAE_R. The shortest pass is 2 at tt, ss and ff, 1 at fs, and 3 at sf and at
ss and 85 C, so the calibration lands in the middle of the code range. At ss and 85 C code 2's least
differential is now 41.9 mV against 58.0 mV in the previous run (commit 487925b, before the mend), so
it fails there. The sweep's deck runs at trtol 7, and its single pulses carry the step-control error
of doc/notes.md 7.11 (up to about 30 ps), so a code near the replica path's switching point can pass
in one run and fail in the next run of a slightly changed circuit.
Differentials are taken at SAE_R's 50 % point, after the offset capacitor has lifted RBL by about a
third of D (doc/notes.md 1.10). The steps between successive codes from code 1 on run from 8 to 32
mV, against the 20 to 40 mV that the architecture budgets; the steps outside it are listed as misses
in the file. No replica cell flipped within about 99 ns of a held wordline.

### 4.5 Limits not met

The following figures miss their limits, and each stays open in signoff/pending.

| figure | result | limit | reason |
|---|---|---|---|
| energy per read, tt | 3.78 pJ | 3 pJ | The redesign (the slices drive the Q pins, the input pair 2 x 3.5u a side, the output stage at minimum and the pulse generator's new start) took the march's figure from 4.48 to 3.78 pJ. The split bench gives 3.65 pJ: 16 slices 1.97 (StrongARMs 1.62), pulse generator 0.75, decoder 0.41, bitlines 0.17, clock, control and flops 0.35. Worked out group by group, the floor of this architecture is about 3.3 pJ, the StrongARMs' share set by the offset row (doc/notes.md 8.6). |
| standby current, ff and 85 C (stretch) | 2.41 uA | 0.3 uA | The kit flops and clock gates, the 21 wordline drivers' output PMOS, the slices and the 272 cells (1.28 nA each at ff and 85 C) all leak; the tally per device was made on an earlier design (doc/notes.md 8.4). The kit Q buffers are gone since. |
| offset sigma, stretch | 10.04 mV at ff | 8 mV | The input pair sized for about 10 mV at ff to save energy (doc/notes.md 2.11). |

### 4.6 Margins beyond the specification

These are characterisations outside CI, each a recorded make target; supply and aging beyond the
specification are bench parameters, and no limit or row changes with them.

The aged cell's read-flip margin. `make flipmargin` (runs/flipmargin.csv, commit 8ac7e89, 352 runs of
the schematic replica column with the replica slice extracted) holds RWL0 of an aged replica cell high
through the row decoder's driver for about 99 ns (5 us below 0.55 V, where the driver is slow), and
sweeps the aged pull-up's |Vth| shift and the supply at fs and sf, with the bitline floating as in a
read and held at VDD as a stronger precharge would give. With the bitline floating no cell flipped up
to a shift equal to the supply, at 1.08 and at 1.32 V. With the bitline held, the first flips come at
a shift of 0.60 V at 1.08 V (after 59 ns) and 0.75 V at 1.32 V (33 ns), at fs; none at sf. At the
specification's 50 mV the least margin (QB - Q over the held window) is 894 mV at fs and 1.08 V over
ten mismatch seeds; flips appear only at 0.30 V and below, and the cell stops holding its state at
0.15 V (fs, 85 C). No flip lies within the specification's aging and supply range, so the
calibration's flip checks have not acted on transistors; the RTL bench exercises them (tests/rtl).

The calibrated code against supply. `make vmin` (benches/vmin.sh) runs the model bench and the split
bench at tt, fs and sf from 1.32 V down to where the calibration ends; its record is not made yet
(signoff/pending flip_margin_records): a first run used the read path deck before its time step was
capped at 0.1 ns, and its pulses at low supply came out short (doc/notes.md 7.8). Its figures at and
above 1.08 V on that deck agree with the CI runs (tt 1.2 V: code 3, 3.77 pJ against the march's 3.78
pJ); below 1.08 V they are not given here.

## 5. Calibration and test mode

### 5.1 The search

fp_cal acts at the CLK fall, and kit flops retime its outputs at the next CLK rise, so CODE and RSEL
are stable half a cycle before a wordline uses them. The flops of REN and RWE, which set the read and
write of a replica operation, are clocked by the macro's clock with the array's flops, so a replica
read starts its pulse on settled controls whatever the cycle before it was. After RST_N rises, a two-flop synchroniser
releases the search. It writes 0 into the four active replica cells at code 7, then tries codes c = 0,
1, 2 and so on as follows:

1. Cells 0 to 3 are read at c. A wrong read rewrites that cell, which is then read once more at c
   with the result unused, and the search moves to c + 1. So the first read of every code follows a
   read at the code below, as in a sweep of the codes; a read right after a write gets up to 1.9 mV
   less at SAE_R.
2. If all four read right, they are read again at c as a flip check.
3. If the re-reads are right, all four are read at c + 1 and read once more at c + 1.
4. If every read at c + 1 is right, the code c + 1 is held and CAL_DONE rises.

The first wrong re-read in step 2 is followed by one read of that cell at c + 1. If that read is right,
c did not pass after all and the search moves on to c + 1. If it is wrong, the cell is taken to have
flipped at c. A second wrong re-read, or a wrong read in step 3, is also taken as a flip. A flip ends
the search with CAL_FAIL, holding c. If no code up to 6 passes, the search ends with CAL_FAIL and holds
code 7, the longest pulse. The worst case is 59 replica operations, 63 cycles from reset release,
within the 64 allowed.

In the CI run of commit 4a0d568 the march at tt passed code 1 and held code 2 after 27 cycles from the
reset release, and those at ss and ff passed code 2 and held code 3 after 30, each one code above the
shortest pass of its own sweep of all eight codes. The cal bench, reset and calibration against a
sweep at the same point, held code 2 on a shortest pass of 1 at ff, 1.08 V, 85 C and at tt, 1.08 V,
-40 C, after 27 cycles. Of the fs samples, sample 1 held code 3 after 30 cycles and sample 2 code 2
after 27. At tt code 1 lies within about a millivolt of the replica path's switching point
(doc/notes.md 3.14), so which of codes 2 and 3 the search holds there rests on that margin. Two
cycles after the search ends, fp_cal gates its own clock and that of the CODE, RSEL and CAL_FAIL flops. The code then
holds until the next reset.

### 5.2 CAL_DONE and CAL_FAIL

CAL_DONE and CAL_FAIL change at a CLK rise. Both fall at the first CLK rise after RST_N falls, and
stay low during the search.
CAL_DONE high with CAL_FAIL low means the code on CAL_CODE passed every check. CAL_DONE high with
CAL_FAIL high means the macro runs at the code it holds (c after a flip, or 7), without the guarantee
of a pass. CAL_CODE shows 7 from the first CLK rise of reset, then the code of each replica operation
during the search and in test mode, and the held code after them.

### 5.3 Accesses outside normal operation

The array is gated by ARE, one kit flop whose input is CEN . CAL_DONE . RST . !(tm_act + TM_EN). It
settles one clock-to-Q after CLK, so a cycle is never cut short. The responses are these:

| condition | array access | Q |
|---|---|---|
| before CAL_DONE (after reset release) | ignored, reads and writes | holds |
| RST_N low | ignored from the next CLK rise, with stored words kept | holds |
| test mode, from the first CLK rise that samples TM_EN high until the last replica operation ends | ignored | holds |
| CEN low | none | holds |

The recal bench at tt (CI) drops RST_N in the CLK low phase of a read, tries a read and a write under
reset and three writes in test mode, and reads the words back after recalibration. It found 0 wrong
bits and 0 moved Q bits.

### 5.4 Test mode

Test mode runs the replica trial at a chosen code after calibration. While TM_EN is high, fp_cal
writes 0 into the four replica cells at TM_CODE, then reads them at TM_CODE again and again. A change
of TM_CODE restarts the trial with the writes. When TM_EN falls, the last replica operation completes,
fp_cal returns to its held code and array access resumes. The held code and CAL_FAIL are not changed
by a trial. Note that the replica's decisions in test mode reach no pin in this design.

## 6. Model

### 6.1 Equations

rtl/fp_model.sv is a real-number SystemVerilog model of the macro for the chip's simulations. It
contains fp_cal itself, with the macro's clock gate, retiming flops, input flops and array gate, so its
calibration follows the same sequence as the transistors. The array and the replica path are
equations. For code c:

    t_access(c) = t_decode + t_pw(c) + t_dwl + t_sense + t_out
    t_SAE(c)    = t_decode + t_pw(c) + t_dwl

Q takes the new word t_access after the CLK rise and holds the old one until then. A replica cell that
holds its 0 gives the frozen differential

    dv(c) = slew * (min(t_pw(c), t_flip) - t_wl_lag) - slew * max(t_pw(c) - t_flip, 0)

because a cell that flips pulls the other bitline at the same rate. A cell that holds a 1 gives
dv(c) = -slew * (t_pw(c) - t_wl_lag). The replica read is right (rep_q = 0) when dv(c) + noise >
d_th, and is decided t_sense after SAE. d_th is the replica path's decision threshold on the model's
line, not the replica slice's designed offset D: the transistors' replica sense amplifier decides on
RBLB - RBL after its offset capacitor has lifted RBL, on a column whose load and timing differ from an
array column's, so D on the array line put the model one code below the transistors. d_th is taken
from the transistors' replica sweep at the same corner, whose shortest passing code s fails code s - 1:

    d_th = slew * ((t_pw(s - 1) + t_pw(s)) / 2 - t_wl_lag)

half a step beyond code 0 or code 7 when no code fails or none passes. The model's calibration then
ends at s + 1, as the transistors' does. The noise term is a disturbance that a testbench may set
(replica_noise_mv, zero by default). A read whose pulse is longer than t_flip leaves the cell flipped.
Unwritten words read as unknown. An access with an unknown control makes Q unknown, and every word
too unless it is known to be a read.

### 6.2 Parameters

The parameters are read at start-up from a file named by +params=FILE, one `name value` pair a line.
Every parameter must be present exactly once and none may be negative, and slew, d_th and t_flip must
be above zero. Otherwise the model stops with $fatal. The table below lists them.

| parameter | unit | meaning |
|---|---|---|
| t_pw_ns_0 ... t_pw_ns_7 | ns | read pulse width for each code |
| t_wl_lag_ns | ns | part of the pulse before the cell starts to discharge the bitline |
| slew_mv_ps | mV/ps | bitline differential rate of a read |
| d_mv | mV | d_th, the replica path's decision threshold on the model's line, from the transistors' replica sweep (section 6.1) |
| t_flip_ns | ns | time after which an aged replica cell flips under a held wordline |
| t_decode_ns | ns | CLK to the wordline pulse |
| t_dwl_ns | ns | end of the pulse to SAE, through the dummy wordline |
| t_sense_ns | ns | SAE to the decision |
| t_out_ns | ns | decision to Q |

### 6.3 Agreement

The march bench gives the model its parameters at its own corner. Short block runs simulate the read
path from CLK to one Q pin at each of the eight codes (benches/readpath.sp, which gives t_pw per code,
the fixed delays, the bitline slew and the wordline lag), the replica sweep of all eight codes
(benches/repsweep.sp, whose shortest pass gives d_th, section 6.1), a held replica read (repflip.sp,
the flip time) and the replica slice's offset (repoffset.sp, D, printed beside d_th and not used by
the model). The bench writes
fp_model.params into its run folder, runs the model in Icarus on the march's own stimulus, and
compares the access time of the 30 reads in which all 16 Q bits change, read by read. The table below
gives the worst read-by-read error against the locked limit of 15 %.

| corner | transistors, worst read (ns) | model (ns) | worst error (%) | calibrated code, model / transistors | run |
|---|---|---|---|---|---|
| tt | 2.60 | 2.62 | 3.52 | 2 / 2 | CI run of commit 4a0d568, march |
| ss | 4.43 | 4.41 | 1.26 | 3 / 3 | CI run of commit 4a0d568, march |
| ff | 1.86 | 1.86 | 1.03 | 3 / 3 | CI run of commit 4a0d568, march |
| fs, sample 1 | 3.43 | 3.31 | 3.38 | 2 / 3 | CI run of commit 4a0d568, march (not judged) |
| fs, sample 2 | 3.40 | 3.89 | 18.66 | 2 / 2 | CI run of commit 4a0d568, march (not judged) |

The model's parameters come from the schematic with the slices extracted, as the march does. The held
replica cell does not flip within the block run's window, so t_flip is that window, a lower bound: at
the specification's aging and supply no flip was found at all (section 4.6: the first flips need a
shift of 0.60 V with the bitline held at VDD, or a supply of 0.30 V or less). The model's code
equals the transistors' at tt, ss and ff (own row rv12_model_code), since its replica threshold comes
from the march's own sweep (section 6.1); where the whole macro's search ends one code off its sweep,
as in fs sample 1, the model follows the sweep. In the CI run of b37f810, with D as the threshold,
the model held code 2 against the transistors' 3 at tt, ss and ff, and its errors were 1.77, 1.59
and 1.72 %, one t_pw step (33 to 65 ps) apart. The read path deck's time step is capped at 0.1 ns
since (doc/notes.md 7.8).

### 6.4 Access time over temperature

The figure below gives the model's access time at ss and 1.08 V from -40 to 85 C, each point with its
parameters, and its threshold, from the block runs at that temperature (`make model-access`,
runs/model_access.csv, on commit baaa1f7, the circuits of b37f810, 56 minutes of one core beside a CI
run): 4.41 ns at -40 C and 4.41 ns at 85 C with code 3, 4.50 ns at 0 C and 4.49 ns at 27 C with code 4,
where the transistors' sweep at those temperatures passes first at code 3. The read bench on the
transistors gives 4.39 ns at -40 C and 4.41 ns at 85 C with code 3 (CI, section 3.2); it does not run
at 0 or 27 C. The sweep at 0 C ran on its rerun with node shunts.

![Model access time against temperature](fp_access_temp.png)

### 6.5 Calibration record

`make model-cal` (runs/model_cal.csv, on commit baaa1f7, the circuits of b37f810) calibrates the
model 500 times at each of tt, ss and ff, each time with a replica offset drawn from a normal
distribution of 10.04 mV sigma, the largest sigma of the array sense amplifier in the CI run of
b37f810 (10.19 mV in that of 99be9e8). The parameters of each corner, and the transistors' shortest
pass, come from the model bench. In all 1,500 calibrations the code equals the model's own sweep
(shortest pass + 1), and none fails. Against the transistors' code (3 at all three corners, from their
sweep without mismatch) the model holds it in 270 of 500 at tt (code 2 in 117, 4 in 113), 372 at ss
(2 in 66, 4 in 62) and 493 at ff (2 in 3, 4 in 4), in 26, 28 or 30 cycles for codes 2, 3 and 4. The
drawn offset moves the model's code by one step where d_th lies within about 10 mV of a code's
differential: at tt the line gives 7.6 mV between d_th and either neighbouring code. The noise is
added on the model's line, the array read path's differential, as the whole of the replica's
offset; the replica's own spread in transistors is not run here.

## 7. Layout

The column slice and the replica slice are drawn by one Magic Tcl script (layout/fp_colslice.tcl) at a
pitch of 2.64 um, matched to the cell. The StrongARM input pair, 2 x 3.5u/0.13u a side, is drawn as two
common-centroid rows (ABBA above BAAB) between two dummy rows on VSS. True and complement nets (BL and
BLB, X and Y, SN and RN and the output stage's nodes) run over the same spans on mirrored tracks, and
SAE's taps and the rail stubs have twins on the opposite edge track, so that the extracted slice has a
systematic offset of about -2 mV. SAE runs on Metal4 down the column centre with the rows mirrored
about it. In the replica slice it climbs to TopMetal1 above the Metal5 supplies to reach the offset
capacitor. Above the devices each slice carries its two bitline capacitors, 1.15 x 26 um MIMs (the
widest that the column takes inside Metal5's enclosure) with their bottom plates on the lines and their
top plates on a VSS plane of TopMetal1 drawn edge to edge, so that abutting slices share it (no array is
drawn). The figures of the drawn slices are given below, from the CI run of signoff/colslice.toml
(kind analog).

| figure | fp_colslice | fp_repslice |
|---|---|---|
| area | 366.5 um2 (2.98 x 123.0 um) | 398.9 um2 (2.98 x 133.9 um) |
| DRC | no violation | no violation |
| LVS | 49 devices and 9 ports match | 50 devices and 9 ports match |
| extracted wiring capacitance | 110.2 fF | 124.8 fF |
| extracted wiring of BL and BLB | 20.96 and 19.65 fF | |
| slice function, extracted, stand-in cell | 0 errors | |
| offset sigma at tt, 20 samples | 7.22 mV | |
| designed offset D, five corners, both previous states | | 83.7 to 98.8 mV |

The BL and BLB wiring differs by 1.32 fF, over the 1 fF that the design review asks (signoff/pending
bl_blb_wiring); it comes from the n-well of the PMOS rows and the substrate, and moves the offset by
about 1 mV (doc/notes.md 2.11, 4.7). The outlines include the n-well's overhang of 0.17 um on each
side. Both slices are extracted with capacitance only, and the extracted netlists replace all sixteen
array slices and the replica slice in every bench of the macro. The project's own rule script
(layout/check_rules.py) measures the latch-up tie distance and the wide-line spacing on both slices in
`make test`. The rest of the macro (array, decoder, pulse generator) is not drawn.

![Layout of fp_colslice and fp_repslice side by side, with the StrongARM of fp_colslice enlarged four times](fp_colslice_layout.png)

## 8. Reproducing the figures

Every figure above comes from one of the commands below, run from the project's root after `make`.

| command | figures | recorded in |
|---|---|---|
| `.ci/run` (`make test`, signoff run) | sections 3.2, 3.3 (the pulse after a read, a write and an idle cycle), 4.2, 4.3, 5.1, 6.3, 7 | build/signoff/*/spec/table.md |
| `make tpw` | section 3.3 | runs/tpw.csv |
| `make offset` | the histogram of section 4.3 | runs/offset.csv |
| `make sweep` | section 4.4 | runs/sweep.csv |
| `make skew` | section 4.2, fs and sf | runs/skew.txt |
| `make crossings` | section 4.3, crossings | runs/crossings_*.* |
| `make plots` | fp_tpw.png, fp_offset.png, fp_sweep_dv.png | doc/ |
| `make layout-png` | fp_colslice_layout.png | doc/ |
| `signoff sim signoff/fatpulse.toml split --corner tt --at data=0,1` | section 4.2, energy with half the Q bits moving | the run folder only |
