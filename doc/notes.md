# Design failures met, with cause and fix

Each entry names the block and the run that showed it. Figures are from the schematic unless stated.

## fp_cell, fp_array, fp_replica
- **Aging parameters missing from the cell's .subckt line.** xschem 3.4.7 writes no template
  parameters on a top cell's `.subckt` line, so `fp_cell age_q=0.05` would not parse. Fix: the symbol
  xschem/fp_cell.sym carries them as format tokens (`@age_q=0 @age_qb=0`), which xschem does write.
- **False flips from cells left in arbitrary states.** A first cellread bench set `.ic` on two cells;
  the other 254 came up from the operating point in arbitrary states and counted as 14 flips. Fix:
  `.ic` on every cell from the checkerboard.
- **Rparasitic refused in a leaf.** signoff reads a leaf's schematic with the kit's netlists and finds
  no `.subckt Rparasitic`, so fp_rowload's wire segments are plain 4.1 ohm resistors (their RC is below
  1 ps); fp_array, a SPICE level above the leaves, keeps the kit's Rparasitic.
- **Leakage bench counted its driver.** The wordline inverter returned its current through the cell's
  measuring source. Fix: a supply of its own.
- **Cell leakage over its budget (not fixed).** 1.28 nA per cell at ff, 1.32 V, 85 C against 0.5 nA:
  two off NMOS at about 0.52 nA each and the pull-up at 0.16 nA. NMOS off-current in sg13_lv does not
  fall with width below 0.3 um and rises with length (0.13 -> 0.30 um: 0.52 -> 3.5 nA), so no cell size
  meets it; 272 cells alone are 0.35 uA against the 0.3 uA stretch row.
- **Fast bitline (open).** With the least-leaking access device the cell discharges its bitline at
  1.9-2.8 mV/ps (cellread, ss to tt), so one 20-40 mV step of the pulse generator is 10-20 ps of
  wordline pulse. Stated in the pulse generator's design and in signoff/pending.

## fp_colslice, fp_repslice
- **Output latch on the StrongARM nodes.** A NAND SR latch straight on SN/RN gave +-19 mV of
  hysteresis and 11 mV of systematic offset from its state-dependent load. Fix: two inverters on each
  side between the StrongARM and the latch (hysteresis 0.12 mV, the search's resolution).
- **Offset search read Q too early at ss.** Decisions near threshold had not settled: a false -1.4 mV.
  Fix: Q is read 2.1 ns after SAE.
- **Latch offset reached the input x1.5.** With a 2x2u/0.25u pair and a 2u tail the pair ran at high
  overdrive (sigma 9.4 mV, 10 samples). Fix: pair 2x6u/0.13u fingers a side and a 0.8u tail: referral
  x0.6-0.8, sigma 5.4-6.9 mV over the five corners (50 samples each).
- **Designed offset as a current device.** A transistor from X to the tail with its gate on BL had the
  wrong sign (+7 mV); with its gate on VDD, D spread 21-34 mV over corners and moved steeply with width;
  a MOS cap on Y spread 15-37 mV. Fix: a kit MIM capacitor (cap_cmim, about 2 fF) from SAE to BL, which
  lifts BL as SAE rises: D = 82-93 mV at the five corners.
- **Slow first buffer.** A weak-PMOS first inverter after the StrongARM slowed the active edge. Fix:
  that PMOS is three times the NMOS.
- **Energy of a firing over its split (open).** 108 fJ at tt against 65 fJ: about 50 fJ is the
  precharge restoring the bitline kick-back of the large input pair that the offset split needs.

## Benches and tools
- **Two co-simulations in one ngspice process.** ngspice holds one Icarus simulation a process ("This
  VVP simulation has already run and can not be reused"), and an Icarus with a Verilator instance, or
  two Verilator instances, crashed ngspice-45 (segmentation fault). fp_cal inside the macro is the one
  co-simulation; the benches' stimulus, benches/drv/fp_drv.sv, is run in Icarus beforehand and played
  as an XSPICE d_source file. Without sight of CAL_DONE it waits the specification's 64 cycles.
- **Keywords as names.** `cell` (Verilog configurations) and `checker` (SystemVerilog) are reserved;
  a task argument and a function so named failed to compile. Renamed.
- **Icarus $isunknown on a concatenation** returned true for known bits; the reset checks use an XOR
  reduction compared with x instead.
- **ngspice caps the time step at the .tran step.** `.tran 20p` forced 20 ps steps through idle
  cycles (4 min 42 s for a 10-cycle cell bench). The whole-macro decks use `.tran 0.2n`.

## Whole macro
- **Sampling script errors found only after a whole run.** `v(a,b)` is not accepted by `meas ... find`,
  `$?var` inside a `while` body of a sourced file failed, `>` in `let` is read as a redirection, and a
  sourced file needs a title line and its own `.control`. Each cost a whole-macro run. Fix: the
  sampling is run on known waveforms under the macro's node names (tests/test_samples_ctl.py, seconds).
- **d_source outputs unknown.** XSPICE's d_source leaves every output unknown unless the vector file
  starts at time 0; the first recorded line was at 1 ps, so no input reached the macro (one set of
  runs). Fix: the recorder writes its first line at time 0, and bridges give 0 V for unknown.
- **Calibration never ends (open).** In the read bench at tt the macro never raised CAL_DONE and no
  array read fired. Not found yet. Suspects: fp_cal's reset at time 0 through the bridge (RST_N is low
  from the start, with no edge), and the chicken-and-egg of its clock gate (GCLKC runs only while
  `run` is high, and `run` moves only on fp_cal's clock or reset). Next step: a short deck of the
  macro's digital path alone, probing CAL_RUN, GCLKC and CAL_DONE.
- **Slow whole-macro runs.** About 20 thread-minutes a run (DR-8's budget is 8): the macro has about
  4,600 PSP transistors (array 1,536; 36 kit flip-flops 1,152; slices 816), and model evaluation is
  90 % of the time. Changes made: Q loads as their Liberty capacitance instead of flops, reltol 1e-3
  for the whole-macro decks (25 % fewer time points), a 0.2 ns print step (ngspice caps the step at it),
  a 32-cycle calibration wait checked by the decks, a four-read access bench and a 9-cycle sweep step.
  Read, cal and recal still do not fit CI and run outside it.
