# fatpulse design notes

Each design failure met while building fatpulse, with its cause and its fix, grouped by block. Figures
come from the schematic unless a note says otherwise, and each names the run that gave it. Names in
backquotes such as `off50_5c` are the folders of `signoff sim` runs made while designing, which are
not kept.

## 1. Bit cell, array and replica

1. **Aging parameters missing from the cell's .subckt line.** xschem 3.4.7 writes no template
   parameters on a top cell's `.subckt` line, so `fp_cell age_q=0.05` would not parse. The symbol
   xschem/fp_cell.sym now carries them as format tokens (`@age_q=0 @age_qb=0`), which xschem writes.
2. **False flips from cells left in arbitrary states.** A first cell bench set `.ic` on two cells; the
   other 254 came up from the operating point in arbitrary states and counted as 14 flips. Every cell
   now gets its `.ic` from the checkerboard.
3. **Rparasitic refused in a leaf.** signoff reads a leaf's schematic with the kit's netlists and finds
   no `.subckt Rparasitic`, so fp_rowload's wire segments are plain 4.1 ohm resistors (their RC is below
   1 ps). fp_array, a SPICE level above the leaves, keeps the kit's Rparasitic.
4. **Leakage bench counted its driver.** The wordline inverter returned its current through the cell's
   measuring source. It now has a supply of its own.
5. **Cell leakage over its budget (open).** 1.28 nA a cell at ff, 1.32 V, 85 C against 0.5 nA: two off
   NMOS at about 0.52 nA each and the pull-up at 0.16 nA. NMOS off-current in sg13_lv does not fall with
   width below 0.3 um and rises with length (0.13 to 0.30 um: 0.52 to 3.5 nA), so no cell size meets
   it. The 272 cells alone draw 0.35 uA against the 0.3 uA stretch row.
6. **Fast bitline (open, R5).** The cell discharges its bitline at 1.9-2.8 mV/ps (cellread, ss to tt),
   so a 20-40 mV step would be 10-20 ps of wordline pulse. In the replica sweep of the march at ss
   (1.08 V, -40 C) the frozen replica differential is 204-232 mV at code 0 and 600 mV at code 7 against a
   designed offset of about 90 mV: every code passes and the search decides nothing. Slowing the read
   current is the fix planned; it is not built.
7. **First read at a new code is longer.** In the same sweep the first read at each code shows more
   differential than the three that follow (code 4: 550 mV, then 444 mV). The delay line's internal
   nodes keep the state of the previous code for one cycle. The calibration reads each code four times,
   so a pass needs the shorter reads too; the effect is recorded here and not mended.
8. **Ways to slow the read, first study (R5, attempt 1).** Block runs on scratch copies of the cell,
   the replica sweep and the delay line (schematic, ss is 1.08 V and -40 C):
   - A longer access device lowers the read current only 2.3 times (0.13 to 1.0 um: 29.8 to 12.9 uA
     at ss) while the cell's leakage at ff 85 C rises from 1.28 to 6.75 nA. Rejected.
   - A thick-oxide access device reads at 7.1 uA but leaves a 23 mV write trip at sf. Rejected.
   - A thin-oxide MOS capacitor on each bitline leaks 4.2 nA/um2 through its gate at ff 85 C, about
     20 nA a line. Rejected.
   - 55 fF of MIM on each line (0.37 mV/ps at ss) still passes code 0 at tt: t_pw(0) has a floor, since
     a shorter pulse no longer arms SAE through the dummy wordline.
   - A thick-oxide NMOS capacitor of about 150 fF on each line (5u/7u), a replica offset capacitor of
     3.2 x 3.2 um and re-weighted starving devices make code 0 fail everywhere, with the shortest pass
     2 at tt, ff, fs and 3 at ss, sf; but steps fall to 12-17 mV at ss and sf where two bits of the line
     toggle together, a read costs about 0.3 pJ more and a write about 3.4 pJ more, and the array area
     roughly doubles. Not taken yet: the energy row is already open and the step spread is unmended.
9. **Bitline capacitors, attempts 2 and 3 (R5, studies, not built).** Scratch copies with the slices
   as schematics, each slice given a 4.9 x 4.9 um MIM (about 36 fF) from BL and from BLB to VSS and the
   replica's offset MIM enlarged to keep D in range; replica sweep and repoffset through signoff sim.
   Attempt 2, offset MIM 1.71 um: D 81 mV at tt, the bitline about 2.6 times slower, steps 12-55 mV;
   code 0 still read right at tt and ss (62 and 59 mV at SAE). Attempt 3, offset MIM 1.9 um: D 98, 92
   and 102 mV at tt, ss and ff; the shortest pass became 1 at ss and ff (code 0: 49 and 33 mV) but
   stayed 0 at tt, where 57 mV at SAE read right against a D of 98 mV. So the replica path decides at a
   much smaller differential than the repoffset bench's D. Not measured yet, so only candidates: the
   bench sets both lines from sources near VDD, while in the replica path the common mode has fallen
   and the read's own kick-back acts; the gap is to be measured in the replica path before sizing.
   The slice would grow by about 10 um of height for the two MIMs. Not built: the row stays open after
   three recorded attempts.
10. **Replica path threshold against repoffset's D (measurement, tt only).** The differential that
    notes 1.9 and 10.3 compare with D is RBLB - RBL at SAE_R's 50 % point, while D is set before SAE
    rises; the offset MIM lifts RBL by about 32 mV between SAE_R's 10 % and 50 % points. Scratch copies
    of the repsweep deck that `signoff sim signoff/fatpulse.toml sweep --corner tt --samples 0` wrote
    (cell 0 written 0, then read; design as committed), and of the repoffset deck of `signoff sim
    signoff/fatpulse.toml repoffset --corner tt --samples 0` (D = 92.3 mV), RBLB - RBL in mV:

    | run | RWL fall / before SAE | SAE 10 % | SAE 50 % | SAE 90 % | decision | read |
    |---|---|---|---|---|---|---|
    | replica, code 0, full pulse | 176 | 174.5 | 142.1 | 107.4 | 53.0 | right |
    | replica, code 1, full pulse | 232 | 230.6 | 198.2 | 158.6 | 87.5 | right |
    | replica, RWL cut, last wrong | 97.5 | 88.4 | 56.3 | 21.7 | -14.6 | wrong |
    | replica, RWL cut, first right | 105.2 | 96.0 | 63.9 | 28.8 | -7.6 | right |
    | repoffset, 91.5 mV set (wrong) | 94.0 | 86.7 | 57.4 | 26.4 | -5.0 | wrong |
    | repoffset, 93.0 mV set (right) | 95.5 | 88.2 | 58.9 | 27.9 | -3.5 | right |

    The cut reads end RWL0 early through a 10 ohm switch to ground, so the differential is frozen
    before SAE_R while SAE_R keeps its own timing (18 cut reads at code 0; TMAX 25 ps, and 10 ps for
    the first bracket, where 101 mV at SAE 10 % read right and 57 mV and less read wrong); the repoffset
    copy takes six set differentials with the bench's own circuit. At the same instant the replica path
    needs 0 to 9 mV more than repoffset (SAE 10 %: 88.4-96.0 against 86.7-88.2 mV), not less, and its
    frozen threshold at the RWL fall is 97.5-105.2 mV against D = 92.3 mV. So the gap of notes 1.9 and
    10.3 is the sampling instant: at SAE 50 % the threshold is 56-64 mV in the replica path and 57-59
    mV in repoffset, which is why 57 mV at SAE read right against a D of 98 mV. The common mode (RBLB
    1.207-1.213 V at SAE 50 % in the replica path, both lines 43 mV above VDD in repoffset after its
    pass devices turn off) and the kick-back (the line difference crosses zero before the decision in
    both benches) move the threshold by no more than the bracket. The sweep's figure compares with D
    less about 32 mV at tt; ss and ff are not measured, nor how much of the 194 against 115-134 mV of
    note 10.3 (SAE_A at 10 %, SAE_R at 50 %) the instant accounts for.
11. **Bitline MIMs, attempt 4 (R5, built).** Two schematic variants first (scratch copies, slices as
    schematics, `signoff sim signoff/fatpulse.toml sweep --samples 0 --schematic` and repoffset at the
    five corners): a MIM of 6 x 6 um (55 fF) from each line to VSS with a 2.15 um offset MIM gave the
    shortest pass 1 at tt, ss, ff and fs, but code 0 at fs read 38-48 mV at SAE_R's 50 % point against
    a threshold of about 53 mV; 7 x 7 um (74.6 fF) with 2.4 um gave 2, 2, 2 and 1 (code 0 at 4-31 mV),
    D 85-101 mV. Drawn as 1.15 um wide MIMs above the slice (the widest that the 2.64 um column takes
    inside Metal5's 0.6 um enclosure), bottom plate on the line, top plate on a VSS plane of
    TopMetal1, 74.6 fF took the shortest pass to 4 at tt and ff, 3 at fs and 5 at ss (sweep,
    extracted): the first layout ran each line on Metal4 under both plates and VSS up beside BLB, so
    the extraction gave 12.6 fF from BL to BLB and 34.8 fF from BLB to VSS against 14.3 fF from BL.
    Built: VSS rises down the column centre, 0.44 um from either line, each line stops at its own
    plate, and the MIMs are 1.15 x 26 um (47 fF) with the offset MIM at 1.15 x 3.85 um (7.0 fF); the
    replica slice's wire capacitance is then 27.6 fF on BL (4.9 fF of it to BLB) and 20.9 fF on BLB.
    On the extracted slices (the tree of commit 5cf933c, `signoff sim signoff/fatpulse.toml sweep` and
    `signoff sim signoff/colslice.toml repoffset slice`): code 0 fails at all five corners (14-39 mV
    at SAE_R's 50 % point, unfired reads at ff), the shortest pass is 2 at tt, ss, ff and sf and 1 at
    fs, steps of 8-35 mV between codes (the last three reads of each), no flip over the held 100 ns; D
    95.7, 88.0, 102.0, 85.1 and 86.3 mV at tt, ss, ff, fs and sf; the slice bench reads right at every
    corner with 35-95 mV at SAE (its fixed wordline pulse), a firing costs 125.7 fJ at tt (108.3
    before: the smaller differential regenerates more slowly) and a written line is back within 2.2
    mV. The slice is 132.2 um tall (74.1 before), the replica slice 142.4 um. Steps under the budget's
    20 mV remain at some codes at every corner (8-15 mV; the delay line's steps of 36-60 ps are
    uneven, item 1.8).

12. **The aged cell's read-flip margin (RV-13, `make flipmargin`, runs/flipmargin.csv).** A held read
    with the replica slice's own precharge left on does not hold RBL at VDD: it sagged to 0.466 V at fs
    and 1.08 V, since the 0.3/0.13 um precharge PMOS is matched by the cell's read current. The held
    case of benches/flipmargin.sp (a parameterised copy of repflip, its own bench in
    signoff/parts/flipmargin.toml, which no row uses) therefore ties RBL to VDD through 1 ohm as a
    fixture. repflip's check on the far-end RWL starts at a fixed 10 ns, which voided runs below 0.6 V
    where RWL rises late (11 ns at sf and 0.6 V, 79 ns at fs and 0.35 V, 3.4 us at sf and 0.35 V); the
    flip-margin deck starts its check at RWL's 90 % crossing, and its runs below 0.55 V last 5 us with
    a print step of tstop/105 (one run 35 s -> 4.4 s, t_flip 1196 -> 1198 ns). In ngspice 45 `rusage
    elapsed` printed nothing in the deck; `rusage totalcputime` prints the wall time as "Total elapsed
    time" (checked against a 2 s `shell sleep`). Under the Makefile's global `.SECONDARY`, grid points
    added later did not make a csv target out of date, so the phony `flipmargin` target writes the csv
    after its points. Results (352 runs, commit 8ac7e89): with the bitline floating no cell flipped up
    to a shift equal to the supply at 1.08 and 1.32 V at fs and sf; held at VDD, the first flips come
    at a shift of 0.60 V at 1.08 V (59 ns) and 0.75 V at 1.32 V (33 ns) at fs, none at sf, where the
    aged pull-up falls into weak inversion. At the product's 50 mV the least margin (QB - Q over the
    window) is 894 mV at fs and 1.08 V over ten mismatch seeds, and flips appear only at 0.30 V and
    below; the cell stops holding its state at 0.15 V at fs. Every first flip at fs was checked with
    trap integration on Sparse (8 points, gear/KLU against trap/Sparse: the same outcome, flip times
    within 2 ns). No flip lies within the specification's aging and supply, so the calibration's
    response to a flip was not run on transistors.

## 2. Column slice and replica slice

1. **Output latch on the StrongARM nodes.** A NAND SR latch straight on SN/RN gave +-19 mV of
   hysteresis and 11 mV of systematic offset from its state-dependent load. Two inverters on each side
   now sit between the StrongARM and the latch (hysteresis 0.12 mV, the search's resolution).
2. **Offset search read Q too early at ss.** Decisions near threshold had not settled: a false
   -1.4 mV. Q is now read 2.1 ns after SAE.
3. **Latch offset reached the input x1.5.** With a 2 x 2u/0.25u pair and a 2u tail the pair ran at
   high overdrive (sigma 9.4 mV, 10 samples). The pair is now 2 x 6u/0.13u fingers a side with a 0.8u
   tail: referral x0.6-0.8, sigma 5.4-6.9 mV over the five corners (50 samples each).
4. **Designed offset as a current device.** A transistor from X to the tail with its gate on BL had
   the wrong sign (+7 mV); with its gate on VDD, D spread 21-34 mV over corners and moved steeply with
   width; a MOS cap on Y spread 15-37 mV. A kit MIM capacitor (cap_cmim, about 2 fF) from SAE to BL now
   lifts BL as SAE rises: D = 82-93 mV at the five corners.
5. **Slow first buffer.** A weak-PMOS first inverter after the StrongARM slowed the active edge. That
   PMOS is now three times the NMOS.
6. **Bitlines above VDD at the wordline rise (R8).** The precharge and equalise PMOS (1u, 1u and 0.5u)
   dropped their channel and overlap charge on the floating line as PCH_N rose: 1.05 fC on 25.8 fF, 41 mV
   above VDD at tt, on every read and not only after a write (column deck, tt, ss, ff). A slower PCH_N
   edge removed only 40 % of it. The slice bench had missed it by taking the lowest level in a window
   that ended before precharge released. The precharge devices are now 0.3u and the equaliser is gone:
   8-12 mV above VDD in the slice bench (tt, ss, ff), a written line back within 20 mV in 1.3 ns at ss,
   D = 85.5-97.1 mV (repoffset, five corners). The slice bench now samples the lines at the WL rise.
7. **Energy of a firing over its split (open, R9).** 108 fJ at tt against 65 fJ (schematic), 135 fJ on
   the extracted slice; the split bench (benches/split.sp, signoff sim at tt, extracted slices) put the
   17 slices at 2.43 pJ of a 4.48 pJ read, the pulse generator at 0.85 pJ. Attempt 2, slice bench at tt
   on scratch copies: the pair's dummy rows sat with every diffusion on TAIL, whose swing charged their
   junctions on each firing; with every terminal on VSS (schematic and layout; the layout script now
   runs a supply's bars down its track to the nearest rail) a firing takes 84.5 fJ on the schematic and
   108.3 fJ extracted (134.9 before), t_q 582 ps (670 before), dv at SAE unchanged, D 82.3 mV and
   offset sigma 5.53 mV at tt (signoff run signoff/colslice.toml). Studied and not taken: the pair
   halved to 2 x 3u a side gives 68.8 fJ on the schematic, but the lighter bitline lifts the replica's D
   to 113.8 mV at tt (limit 110; the MIM is at its least size) and speeds the bitline, against R5; it
   belongs with R5's added bitline capacitance, which lowers D again.
8. **Energy per read, attempt 3 (R9, study on scratch copies, not built).** Four cuts together: the
   current-starved start of the pulse generator and PCH_N on an inv_2 (item 8.2, fp_pg_start); the
   input pair halved to 2 x 3u/0.13u a side with its dummies (half the X/Y junctions and the kickback
   into BL); the StrongARM reset PMOS 0.5u to 0.3u (a third less gate on SAE); the output NAND latch
   0.5u to 0.3u and the Q driver 0.6u/1.2u to 0.3u/0.6u (in fp_macro it drives one kit buf_1); the
   same sizes in fp_colslice and fp_repslice. Variant 3b keeps the pair at 2 x 6u. All runs at tt with
   the slices as schematics (`signoff sim signoff/fatpulse.toml BENCH --corner tt --samples 0
   --schematic`), the unchanged design run alongside for a like comparison. Split bench, pJ a read:

   | block group | unchanged | attempt 3 | 3b (pair 2 x 6u) |
   |---|---|---|---|
   | clock and control gates | 0.147 | 0.140 | 0.140 |
   | input and retiming flops | 0.207 | 0.206 | 0.206 |
   | decoder and WL drivers | 0.419 | 0.417 | 0.417 |
   | pulse generator | 0.713 | 0.514 | 0.514 |
   | bitlines | 0.202 | 0.181 | 0.186 |
   | 17 slices | 1.516 | 1.211 | 1.451 |
   | Q buffers | 0.215 | 0.216 | 0.219 |
   | total | 3.419 | 2.886 | 3.134 |

   Reads right in all three (errors 0, 80 Q moves, 6 SAE firings). The saving is 0.533 pJ (3b: 0.284,
   so the pair alone is 0.25 of it and the latch, reset and Q driver cuts 0.065 in the slices); taken
   from the whole-macro march's 4.04 pJ it projects e_read_pj = 3.51 pJ at tt (3b: 3.76), still over
   3 pJ. This is a projection: the saving is measured on the schematic, and the march runs the
   extracted slices, whose wires do not shrink with the devices. Rows it would move (tt only):
   - repoffset D 98.0 to 114.1 mV: replica_offset (75-110 mV) missed; 3b 98.5 mV, met.
   - slice bench: energy a firing 84.5 to 67.3 fJ (3b 82.9), t_sa 196 to 134 ps, t_q 452 to 402 ps
     (3b 466), dv at SAE 337 to 445 mV (the faster bitline of R5), precharge recovery 10.8 to 13.6 mV
     (limit 20), errors 0.
   - pulsegen bench (its SAE_A load is a stand-in, so it sees the start and PCH_N only): step_min 33.9
     to 33.6 ps (tpw_monotonic met), t_pw per code 0.3-1.2 % shorter, CLK to WLEN 0.824 to 0.900 ns,
     PCH_N release 125 to 141 ps, WDE to PCH_N in a write 279 to 247 ps, SAE delay unchanged.
   - Not run: the offset bench (by the kit's coefficient the halved pair gives 4.4 mV a device against
     3.1, with sa_offset_sigma's stretch row at 8 mV and 5.53 mV now), the other corners, the extracted
     slices, and the whole-macro march, read and recal benches (the start's later WLEN is untried there).

   Not built: attempt 3 misses D at tt and speeds the bitline against R5, and 3b leaves e_read_pj over
   its limit by projection; the pair's cut waits on R5's added bitline capacitance (item 1.9), which
   lowers D again.

9. **Systematic offset grew with the bitline capacitors (open).** The mean input offset of the
   extracted slice over the offset bench's 50 samples (`benches/post/offset_csv.py` on the CI run
   folders) went from -5.53 mV at tt (CI run of fff5578; -2.7 to -10.1 mV over the corners) to
   -16.20 mV (CI run of 5cf933c; -12.1 to -20.6 mV), the sigma from 5.46 to 6.43 mV. The drawn
   capacitors left BL with 24.2 fF of wiring against 19.0 fF on BLB, since BL's Metal4 runs on under
   BLB's plate. A scratch copy whose BLB line runs on under its own plate as far (24.2 against 22.7
   fF; `signoff sim signoff/fatpulse.toml offset --corner tt --samples 50`, D 83.5-100.2 mV) gave
   -13.92 mV and a sigma of 6.46 mV, so the wiring accounts for about 2.3 mV; the rest is not
   analysed. Not built. The march reads with at least 100.2 mV at SAE (fs sample 2), so the worst
   sample's -38.3 mV (ff) leaves margin, but the offset bench's systematic part now takes a sixth of it.

10. **StrongARM and output stage cut for energy (first cut, RV-6, RV-7).** The input pair is now
   2 x 2u/0.13u a side (two ABBA rows, BAAB above ABBA, a 4u dummy row at each end on VSS), the
   output stage keeps two inverters a side at minimum (0.3u NMOS, PMOS 0.45u then 0.3u), the NAND SR
   latch is 0.3u and the Q driver 0.3u/0.9u, sized for the Q pin (kit flop D + 10 fF) with no kit
   buffer. Failures met on the way:
   - A NOR SR latch behind one inverter a side needs a four-gate row whose gate order cannot face its
     PMOS row in the layout script; not drawn. The two-inverter NAND form is kept at minimum.
   - Cutting the latch NMOS to 2u/0.25u and the reset PMOS to 0.3u (the review probe) raised the
     offset sigma at ff from 11.1 to 15.3 mV (10 samples, schematic; the unchanged slice gives 8.4 mV
     on the same seeds, `var{A..H,O}_off_ff`): each cut adds about 2 mV, the reset
     PMOS through their mismatch as SAE rises. Both stay at 4u/0.25u and 0.5u; the latch PMOS stays
     1u/0.4u. With only the pair cut the sigma is 10.9-11.1 mV on those seeds (1.3 times the
     unchanged slice).
   Measured (signoff sim signoff/colslice.toml, scratch run folders):

   | figure | before | after | bench, corner, netlist |
   |---|---|---|---|
   | energy a firing (fJ) | 103.4 | 64.7 | slice, tt, schematic |
   | energy a firing (fJ) | 121.9 | 85.9 | slice, tt, extracted |
   | t_sa, t_q (ps) | 241, 613 | 164, 621 | slice, tt, extracted |
   | t_sa, t_q (ps) | 412, 1078 | 281, 1105 | slice, ss, extracted |
   | errors, precharge recovery (mV) | 0, 2.7 | 0, 2.8 | slice, tt, extracted |
   | D from previous Q 1 and 0 (mV) | | 94.8, 95.2 (tt); 87.9, 87.6 and 87.0, 87.3 (ss, sf); 101.5, 101.6 (ff); 83.0, 83.0 (fs) | repoffset, extracted |

   A firing's split (schematic, tt, a copy of the slice bench with one supply a group): X/Y reset
   34.6 fJ, SN/RN reset 6.8, latch PMOS 17.2, inverters 5.8, SR latch below 0.1 when Q holds; a rise
   of Q takes 20.0 fJ from the Q driver and 3.6 from the SR latch, a fall 6.9 from the SR latch. For 16
   slices that is 0.94 pJ in the StrongARMs, 0.09-0.2 pJ in the output stages and SR latch, and about
   0.16 pJ on the Q pins with alternating data, before extraction. The t_q at ss is 27 ps later than
   before (latch and Q 824 ps against 666): the faster StrongARM does not make up for the minimum
   output stage, so the 0.7 ns of the latch and Q is missed by 0.12 ns (open).
   repoffset now measures D after a first firing that sets the SR latch to 1 and then to 0; the two
   differ by at most 0.5 mV. The offset MIM was 3.45u long (7 fF to 6.3 fF), which brought ff from
   109.3 to 101.6 mV. It is 4.5u since item 11.
11. **Systematic offset of the extracted slice (RV-10).** Without mismatch the offset bench gives
   -0.06 mV on the schematic and -19.8 mV on the extracted slice at tt, so the systematic part is all
   layout (`nom_sch_tt`, `nom_ext_tt`). Each unequal coupling was proved on a scratch
   copy of the extracted netlist, with the smaller side raised to the larger and the offset deck run
   again at tt (`probe`). All pairs equal gives -0.06 mV. One pair at a time:
   SN-X against RN-Y (2.54 and 1.96 fF) moved it by +11 mV, X against Y to ground (0.69 fF) by +8 mV,
   SAE-SN against SAE-RN (0.73 and 0.88 fF) by +12.6 mV for 0.15 fF, and RN to ground (0.67 fF less
   than SN) by -14.5 mV. The bitline pair moved it by 1 mV. A coupling from SAE is the strongest
   lever (about 85 mV/fF), because SAE's edge lands on SN and RN as they are released. The layout
   fixes are in item 4.8. After them, on the extracted slice (`signoff sim signoff/colslice.toml
   offset --samples 50 -j 3`, `off50_5c`):

   | corner | mean (mV) | sigma (mV) |
   |---|---|---|
   | tt | -2.65 | 10.38 |
   | ss | -2.28 | 9.20 |
   | ff | -2.96 | 11.95 |
   | fs | -2.43 | 10.48 |
   | sf | -2.35 | 9.43 |

   The mean now lies within 5 mV at every corner (it was -21.4 mV at tt). The sigma meets the 12 mV
   row, with only 0.05 mV to spare at ff. The 10 mV aim is missed at tt, ff and fs. That sigma comes from the
   pair cut of item 10, not from the wiring. Taking it back means a larger pair, which costs energy.
   Without mismatch the extracted slice gives -1.8 to -2.2 mV at the five corners
   (`nom_final_5c`).
   With the systematic part gone, the replica's D fell by 15-18 mV (fs 68.7 mV, `rep5c`),
   because the old offset had added to it. The offset MIM is now 4.5u long (3.45u before). Both
   slices after the change, extracted:

   | figure | tt | ss | ff | fs | sf | run |
   |---|---|---|---|---|---|---|
   | D from previous Q 1 and 0 (mV) | 96.6, 97.0 | 91.5, 92.0 | 100.7, 100.9 | 85.2, 85.2 | 90.2, 90.4 | rep5c_final |
   | errors | 0 | 0 | | | | slice_final |
   | t_sa, t_q (ps) | 172, 647 | 295, 1158 | | | | slice_final |
   | energy a firing (fJ) | 89.3 | 69.2 | | | | slice_final |
   | precharge recovery (mV) | 2.8 | 2.3 | | | | slice_final |

   The mirrored wiring costs 3.4 fJ a firing at tt (85.9 before), mostly the 0.6 fF that X and Y
   each gained to VSS. That leaves no room under 90 fJ to size up the output stage. Latch and Q take
   863 ps at ss against 0.7 ns (open, 39 ps slower than before). The output stage was not resized.

   **Offset margin at ff: the pair widened to 2 x 3.5u/0.13u a side.** With the 2 x 2u pair the
   sigma at ff was 11.95 mV, against the 12 mV row and the architecture's aim of about 10 mV. The
   offset bench was run at ff on the schematic, 50 samples, with mismatch switched off (mm_ok=0 in a
   scratch copy of the netlist) on all but one group of devices (`d_*_off_sch_ff`).
   The results were as follows:

   | devices with mismatch | sigma at ff (mV) |
   |---|---|
   | input pair M17-M20 | 7.53 |
   | latch NMOS M23, M24 | 10.54 |
   | latch PMOS M25, M26 | 1.73 |
   | reset PMOS M27-M30 | 1.41 |
   | all others (tail, precharge, write driver, output stage) | 1.26 |
   | none (the bench's own devices only) | 0.28 (10 samples) |
   | all (`base_off_sch_ff`) | 13.89 |

   The latch NMOS are the largest term. Their 5.5 mV pair offset reaches the input about 1.9 times,
   because the 2 x 2u pair runs at high overdrive at ff and has little gain before the latch NMOS
   conduct. Note that the kit also draws an L and W deviation for each instance (2 nm and 4 nm) that
   does not shrink with area, and the extracted netlist has one instance a drawn finger. The
   candidates were therefore compared on scratch netlists that split the pair and the latch NMOS into
   one instance a finger, at ff with the same 50 seeds, and energy was taken from the slice bench at
   tt on the schematic (`s*`):

   | candidate | sigma at ff (mV) | energy a firing (fJ) | t_sa at ss (ps) |
   |---|---|---|---|
   | s0: unchanged (pair 2 x 2u, tail 0.8u, latch NMOS 4u/0.25u) | 13.35 | 67.8 | 226 |
   | s1: pair 2 x 3u | 11.91 | | |
   | s2: latch NMOS L 0.35u | 13.02 | | |
   | s3: latch NMOS 6u | 12.11 | | |
   | s4: tail 0.6u | 12.64 | | |
   | s5: pair 2 x 3u, tail 0.6u | 11.2 | 76.1 | 339 |
   | s6: pair 2 x 2.5u, tail 0.6u | 11.9 | | |
   | s7: pair 2 x 3u, tail 0.6u, latch NMOS 6u | 10.3 | 90.3 | 366 |
   | s8: pair 2 x 4u | 10.7 | 85.7 | 303 |

   A longer latch NMOS does not help, because it refers its offset more strongly. A longer pair is
   worse still (2 x 2u/0.2u: 16.6 mV unsplit, and at 0.2u four fingers no longer fit the 2.64 um
   column). The narrower tail slows t_sa at ss by 110-140 ps on the schematic, which would take the
   extracted slice past the 0.4 ns of the SA budget. The pair width is the
   cheapest lever, because it lowers the pair's offset and its overdrive together. Three widths were
   drawn (pair and dummy rows at half the width a finger) and extracted. Each was run at ff with 50
   samples and through the slice bench at tt (`e*_off_ext_ff`, `e*_slice_ext_tt`):

   | pair a side | sigma at ff (mV) | mean at ff (mV) | energy a firing (fJ) | t_sa, t_q at tt (ps) |
   |---|---|---|---|---|
   | 2 x 2u (before) | 11.95 | -2.96 | 89.3 | 172, 647 |
   | 2 x 3u | 10.73 | -2.72 | 97.3 | 189, 665 |
   | 2 x 3.5u | 9.03 | -2.08 | 101.2 | 198, 675 |
   | 2 x 4u | 10.03 | -2.92 | 105.0 | 207, 684 |

   The 2 x 4u figure lying above the 2 x 3.5u one shows the spread of a 50-sample estimate (about
   10 %). The drawn netlists differ in device order, so their seeds differ too. A second draw of 50
   samples at ff (`--seed 2`, `*_ff_seed2`) gave the following:

   | pair a side | seed 1 (mV) | seed 2 (mV) | both, 100 samples (mV) |
   |---|---|---|---|
   | 2 x 2u (before) | 11.95 | 12.90 | 12.4 |
   | 2 x 3u | 10.73 | 10.30 | 10.5 |
   | 2 x 3.5u | 9.03 | 10.84 | 10.0 |
   | 2 x 4u | 10.03 | 8.95 | 9.5 |

   The 2 x 3u pair misses the aim on both draws. The 2 x 3.5u pair meets it at the border over 100
   samples, and the locked row (seed 1) reads 9.03 mV. The 2 x 4u pair would gain 0.5 mV for 3.8 fJ
   more a firing. So 2 x 3.5u/0.13u is kept (0.91 um2 a side, 5.8 mV for the pair alone). It costs 11.9 fJ a firing at tt. The replica's
   offset MIM stays at 4.5u. Both slices after the change, extracted (runs under
   `final`):

   | figure | tt | ss | ff | fs | sf | run |
   |---|---|---|---|---|---|---|
   | offset sigma, 50 samples (mV) | 7.91 | 7.10 | 9.03 | 7.99 | 7.24 | off50_5c |
   | offset mean, 50 samples (mV) | -1.89 | -1.53 | -2.08 | -1.66 | -1.63 | off50_5c |
   | D from previous Q 1 and 0 (mV) | 94.8, 95.1 | 89.8, 90.2 | 98.7, 98.8 | 83.7, 83.8 | 88.0, 88.4 | rep5c |
   | errors | 0 | 0 | | | | slice |
   | t_sa, t_q (ps) | 198, 675 | 341, 1201 | | | | slice |
   | energy a firing (fJ) | 101.2 | 78.4 | | | | slice |
   | precharge recovery (mV) | 2.7 | 2.2 | | | | slice |

   The wider pair slows latch and Q at ss by another 43 ps (t_q 1201 ps). The 0.7 ns of latch and Q
   stays open. Sixteen firings now take 1.62 pJ a read at tt (1.43 pJ before).
   The whole configuration passes (`signoff run signoff/colslice.toml -j 3`, SIGNOFF PASS,
   `final/colslice_run`; its sigma row reads 7.22 mV at tt over 20 samples).
   One batch of the schematic runs above was started before the one ahead of it had ended, so six
   ngspice processes ran for about 5 minutes against the three allowed. The figures are not affected.

12. **Offset benches: unsettled operating points, a read that depends on the latch's state, real
    loads.** In the CI run of commit c1fed8a one trial of sample 30 at ss failed gmin and source
    stepping and took ngspice's transient op; other samples showed singular matrices at xdut.si and in
    the bench flop, and every operating point went through gmin stepping. Cause: the bistable nodes
    (cells, SR latch, bench flop) were left to the operating point and every other node started from
    zero; from there the first iterations gave NaN, and a flop slave at 0 leaves its PMOS xp13 with all
    four terminals at VDD. Fix: `.ic` on the latches (the flop's slave at 1) and `.nodeset` on the
    reset state; no operating point now leaves direct Newton, over 3,000 trial operating points at tt,
    ss and ff (50 samples each) and repoffset at five corners. The fixed states then showed that Q,
    read 2.1 ns after SAE, is not always resolved at ss within about 0.3 mV of the trip point and still
    shows the latch's old state: searches from Q = 0 and Q = 1 differed by 0.125-0.25 mV in all 50
    samples at ss (item 2 again, after the cut of item 10), and in 1 and 5 of 50 at tt and ff.
    offset.sp now searches from both states and prints their mean. The stand-in loads gave way to the
    array's column 0 (offset.sp: 16 fp_cell with the checkerboard and its aging, 6.72 fF of wire a
    line, lumped) and fp_replica (repoffset.sp, RWLs at 0). With the slice's draws held equal (both
    loads after the slice in the netlist) the column load moved vos by -0.04 mV mean; with the cells
    first, the slice's draws change, and 50-sample mean and sigma are: tt -0.65 / 8.93, ss -0.37 /
    7.94, ff -0.81 / 10.19 mV (-0.83 / 8.44, -0.70 / 7.24, -0.87 / 10.04 before; `signoff sim
    signoff/fatpulse.toml offset --corner C --samples 50` on copies of the tree). With the other
    netlist order the means were -3.8 (tt) and -3.3 mV (ss): the standard error of a 50-sample mean is
    about 1.3 mV, so the sa_offset_mean row's 5 mV holds by a margin of that order. D rose by 2.6-3.3
    mV with the replica column's lighter load (86.5-102.1 mV over the corners). An offset run takes
    11-12.6 s a sample against 4 s (two searches), repoffset 38-47 s against 15 s. The decks include
    the leaves' netlists from build/xschem for signoff/colslice.toml, whose library holds the slices
    only; the march's block runs inline them after signoff's netlist, so ngspice ignores them there as
    redefinitions (three warnings in repoffset.log).

## 3. Calibration path and macro

1. **fp_cal stepped twice a clock edge (R1).** The adc bridges into d_cosim had two thresholds (0.45
   and 0.55 VDD) and gave "unknown" between them, so each CLK fall reached Icarus as 1, x, 0: two
   falling edges, two steps of fp_cal. Every replica operation was replaced by the next one and the
   search ran through every code to CAL_FAIL. The bridges now have one threshold at VDD/2. In the read
   bench at tt (1.08 V, -40 C, signoff sim) the macro then raised CAL_DONE at 526 ns and read right.
2. **CAL_DONE and CAL_FAIL driven twice (R2).** The bridge buffers drove the nets named CAL_DONE and
   CAL_FAIL, which are also the macro's ports, driven by the output buffers: DONEQ sampled the fight and
   never took a 1. The internal nets are now CAL_DN and CAL_FL; no other net of the SPICE levels has two
   kit-cell outputs on it (every `x...` instance's first port checked).
3. **Stimulus raced fp_cal's falling edge.** The bench driver changed RST_N and TM_EN at the CLK fall,
   the edge at which fp_cal samples them, so the calibration's cycle count depended on a few tens of
   picoseconds of buffer delay. The driver now steps 5 ns after each CLK fall.
4. **Fixed wait for calibration.** The driver waited 32 cycles after reset release, 10 more than a pass
   at code 0 needs and fewer than the worst search needs, and a longer calibration failed the run. The
   driver is now an XSPICE d_state machine recorded from benches/drv/fp_drv.sv, one state a cycle,
   whose wait state is left when CAL_DONE is high, so the first access follows CAL_DONE by one cycle.

5. **A read after an idle cycle lost its pulse.** The line of the pulse generator started one flop
   delay after CLK, while RD settled through the array gate (CENQ, and4, a22oi, inv) about 30 ps later
   at tt, so X = RD./DLY never rose and the read fired no wordline (recal bench, tt: the read of row 5
   after three idle cycles). The march never showed it, since its reads follow writes with CEN held.
   DCK now passes the same gates, plus two buffers for the clock gate ahead of the retiming flops,
   before the line and WLEN start; the spurious WLEN pulses of idle cycles after a read went with it.
6. **The array gate moved inside a cycle.** ARE was an AND of flops behind different clock paths:
   DONEQ and TMQ sat behind fp_cal's clock gate and TMQ passed one more gate, so ARE rose up to 0.8 ns
   after CLK when a calibration or test mode ended. A read already under way then fired SAE_A on
   unread bitlines, or lost its pulse (recal bench at tt, with the waveforms of a rerun). ARE now comes
   out of one kit flop on CLKI whose D is the AND of what those flops take at the same edge, so it
   settles one clock-to-Q after CLK; the bench driver also holds CEN low while it waits.
7. **Test mode took two cycles to block the array.** fp_cal sees TM_EN at a CLK fall and its tm_act is
   retimed at the next rise, so accesses of the first two cycles of test mode were served (a write of
   the inverse reached row 5). TM_EN now enters the array gate's flop directly and blocks from the
   first rise that samples it.
8. **A read that never armed kept the slices' last decision (B4).** SAE rises at the fall of the dummy
   wordline's far end only once ARM is set, and ARM was set only while that far end stood above the
   detector's threshold. In mismatch sample 1 at fs (CI run of commit 8d77360) the code-0 pulse did
   not lift it so far in two of the four replica reads of the march's sweep, nor in the model bench's
   array read at code 0: no SAE, and the slice kept its previous decision, which fp_cal takes as the
   read. Fix: ARM is also set (LATE) two kit delay cells after WLEN has risen and fallen in the same CLK
   high phase: a NAND latch WARM set by WLEN through fp_pg_tap, an AND with /WLEN, two dlygate4sd3, and
   an o21ai in place of ARM's second NAND2. The pulsegen bench holds the far end low in a 17th cycle,
   a read at code 0 (`signoff sim signoff/fatpulse.toml pulsegen --corner tt,ss,ff,fs,sf`): SAE_A
   comes 0.71-1.10 ns after an armed read's SAE_A at code 0 (row unarmed_read_senses, at least 100
   ps); against the same bench without LATE, t_pw moved by at most 1.9 ps (code 0) and SAE falls 6-7 ps
   later after the CLK fall. The model bench at fs (`... model --corner fs --samples 2`) shows the case
   itself: in sample 1 the read at code 0 never fired the detector (its output stayed at 1.05 V), WLEN
   was a runt, and LATE sensed it 1.79 ns after WLEN fell. Cuts measured first and not kept: the delay
   cells on DLY moved t_pw by 8-21 ps (a gate more on the line's slow output), on DLYN 5-12 ps, a kit
   inv_1 on WLEN 5 ps at code 0, an input on DCKD -4 to -8 ps, on DCK +3 to +6 ps, a 0.6 fF tap on X +4
   to +9 ps; a near-minimum tap on WLEN (0.2/0.3 um) moved t_pw by 1.4 ps but did not set WARM from the
   runt WLEN (0.87 V peak) of that sample, hence fp_pg_tap's low threshold (0.6 um NMOS against 0.15
   um PMOS, about 1 fF); a NAND3 for ARM's first gate held SAE 45-100 ps longer after the CLK fall.
   The model bench's read path now marks a read whose detector output stayed above VDD/2 as unarmed
   and keeps it out of the model's delays (march.path_unarmed).
   Cost and effects, clean-clone CI runs of commits 25d180a (before) and fff5578 (with it): energy per
   read at tt 4.04 -> 4.20 pJ (the latch, the AND and two delay cells switch in every read), standby
   at ff 2.655 -> 2.698 uA. In fs sample 1 the march's read path at code 0 was unfired before and is
   now unarmed and sensed late (path_unarmed 1); that sample's whole macro calibrated to code 2 where
   it gave code 1 before, while its replica sweep (a block run with its own mismatch draws) still
   passes at code 0, so its code_error is 1 (no row judges fs; not analysed further). At ff the sweep's
   shortest pass moved from 0 to 1 and the macro calibrated to code 2 (code_error 0): code 0 at ff was
   within a few mV of D, and t_pw(0) at ff is 1.7 ps shorter. One delay cell in place of two would
   halve their share of the energy and leave part of the 706-1097 ps margin; not tried.
   With the bitline capacitors (CI run of commit 5cf933c) both fs samples calibrate to code 2 against
   a sweep whose shortest pass is 1 (code_error 0); sample 1's code-0 read in the model bench is still
   unarmed and sensed late (path_unarmed 1).
9. **sf calibrated one code high (not analysed).** `make skew` on commit a400fd5 (the design of
   5cf933c): at sf the whole macro's search passed only at code 3 and held code 4, while its replica
   sweep's shortest pass is 2 (54.7 mV at SAE_R's 50 % point at code 2, close to where the replica
   path switches); errors 0, 131 mV at SAE. No row judges sf; the replica read at code 2 in the macro
   is not looked at.
10. **The model calibrated one code below the transistors (RV-12).** fp_model passed a replica code
    when its frozen differential, slew (t_pw - lag) on the line fitted to the array read path, reached
    repoffset's D. The transistors' replica path does not decide at D on that line: the offset
    capacitor lifts RBL before the decision (item 1.10), and the sweep's RBLB - RBL at SAE_R's 50 %
    point is 50-74 mV at codes 1-2 at tt where the array line gives 126-128 mV (instant, lift and
    column load all differ). In the CI run of commit b37f810 the model held code 2 and the
    transistors code 3 at tt, ss and ff (D 95.1, 90.1 and 98.8 mV on a line at 126-128, 100-108 and
    110-157 mV at codes 1-2), and in mismatch sample 2 at fs the model held code 4 against 2 (its line
    at 68 mV at code 1 against D 95.2 mV). Fix: d_mv is now the replica path's decision threshold on
    the model's line, taken from the transistors' replica sweep at the same corner: the line's value
    midway between the pulses of the last failing and the first passing code
    (fp_agree.replica_threshold_mv, with known-answer tests; half a step beyond either end when no
    code fails or none passes). The model's code is then the sweep's shortest pass + 1, as fp_cal's
    search on transistors gives it when code_error is 0. D stays printed (march.d_offset_mv) and the
    model's threshold beside it (march.d_model_mv). The model bench runs the sweep too (about 4 of its
    6 minutes). `signoff sim signoff/fatpulse.toml march --corner tt` on commit 487925b: cal_code_model
    3 = cal_code 3 (own row rv12_model_code), d_model_mv 127.3 against D 95.1 mV, model agreement
    2.53 % (model 2.676 against 2.65 ns); the model bench at ss (`... model --corner ss`): code 3,
    d_mv 104.3 against D 90.1 mV, 4.45 ns. The threshold is a bracket, not a measured crossing: where
    two codes' pulses lie close (t_pw 274.6 and 277.6 ps for codes 1 and 2 in the read path at tt,
    where the sweep's own pulses are 258 and 302 ps) the model's margin on either side is small.
11. **The array wordline at sense enable (RV-9).** SAE_A rises at the dummy wordline's far-end fall, and
    the own rows watched DWLF at SAE, not the array row. The march now samples the selected array
    row's far end (column 15, the cell farthest from the row decoder) at each of its 32 SAE_A rises:
    its peak (the run fails if it never rose), its value at SAE_A, the time from its fall through
    10 % of VDD to SAE_A and DWLF's lag behind it (fp_post.array_wordline, known-answer tests and a
    known-waveform test of the deck's sampling). Own row rv9_wl_off_at_sae (at most 10 % of VDD) at
    tt, ss and ff. At tt (`signoff sim signoff/fatpulse.toml march --corner tt`, commit 487925b):
    0.002 % of VDD at SAE_A, the far end below 10 % 255 ps before SAE_A, DWLF 30 ps behind it. The
    dummy row (fp_rd_rowload) carries 32 NMOS gates of 0.42/0.13 um with source and drain at VSS, 13.4
    um all in inversion, and 8 fF of wire, against an array row's 32 access devices of 0.15/0.13 um,
    4.8 um of which half (the side holding 1, its bitline at VDD) is overlap only, and 10.4 fF of
    estimated wire. It is kept as an upper bound of a row's load on purpose: the array's wire and
    cell loads are estimates until the cell is drawn, and DWLF must never fall before an
    array row's far end. The price is DWLF's lag, about 30 ps of SAE and access time at tt. When the
    drawn cell and array replace the estimates, the dummy row is to be re-derived from the extracted
    row with this row kept.

12. **fs calibrated one code above its sweep (make skew on commit 487925b).** At sf the case of item 9
    did not recur: the whole macro held code 4 on a sweep whose shortest pass is 3 (code_error 0, model
    code 4). At fs the whole macro held code 3 on a sweep whose shortest pass is 1 (code_error +1;
    errors 0, flips 0, 159 mV at SAE_A). Where the threshold sits: the sweep's reads at code 1 carry
    54.8, 59.3, 62.0 and 60.6 mV (RBLB - RBL at SAE_R's 50 % point, cells 0-3) and read right; at
    code 0 9.1-29.3 mV, wrong. At sf the reads at code 2 carry 50.4, 55.7 and 55.8 mV and read wrong
    while cell 3's 44.3 mV read right, and code 3's 67.5-71.2 mV read right. So the replica path
    switches near 50-56 mV at that instant, with a spread between cells of the same size as the
    distance of fs's code 1 from it; fs's code 1 passes in the block run by 0-6 mV. The march does not
    save RBL and RBLB, so the whole macro's differential at code 1 is not known, and which of its
    reads failed is not recorded; no row judges fs (signoff/pending fs_sample_code). The model follows
    the sweep (code 2, model_code_error -1 at fs).

13. **A replica read right after a replica write got a shorter pulse.** The flops that retime fp_cal's
    REN and RWE sat on fp_cal's gated clock (its clock gate and buffer), so RD and WR of a replica
    operation settled 0.18 ns (tt) to 0.4 ns (ss) later than the array's, after CK6 had started the
    gate fp_pg_gate.
    In a replica read right after a replica write the stale WR started DCK; WR then fell and RD rose
    while DCK was rising, which bent its edge: at tt DCKD, WLEN's start, came 12 ps late and DLY, its
    end, 5 ps late (waveforms of a scratch copy of the pulse bench at reltol 1e-4), so the pulse was 9
    ps short. fp_cal tries each new code first on the cell that it has just rewritten, a read right
    after a write, while the sweep reads after reads, so a code whose differential lay between the two
    failed in the search and passed in the sweep. The cal bench (benches/cal.sp, reset and calibration
    against the sweep at the same point) held code 3 on a shortest pass of 1 at ff, 1.08 V, 85 C and
    at tt, 1.08 V, -40 C (code_error +1 at both; `signoff sim` on the tree of commit d943e1a, whose
    decks were still at trtol 7). The pulse bench (benches/reppulse.sp: each code read after a write,
    a read and an idle cycle; reltol 1e-4 on that tree) spread the replica path's pulse by 6.2-17.4 ps
    over the five corners, the pulse after a write always the shorter, and the array path's by
    1.0-2.7 ps. An idle cycle after a replica read also ran the line (DCK high
    with the stale RD, no WLEN). Fix: REN and RWE are retimed on CLKI with the array's flops, so RD and
    WR of every operation settle before CK6 (fp_macro; benches/reppath.spice and split.sp follow it).
    The pulse bench then gives 1.3-4.0 ps on the replica path and 0.3-2.9 ps on the array path (own row
    read_pulse_history, at most 5 ps, a fifth of the least code step; reltol 1e-3 and trtol 1). Cost: the two flops clock in
    every cycle; the split bench at tt gave 3.734 against 3.651 pJ a read, of which 41 fJ in the
    retiming flops and 10 fJ in the clock buffer; the other 32 fJ fell on groups that the change does
    not touch (bitlines 20, decoder 9 fJ), within the split deck's step-control error (item 7.11).
    Standby current is unchanged (the same flops leak). make skew's fs case (item 12) was the same
    fault: on the mended circuits (commit 7c87fe7) the fs march holds code 2 on a shortest pass of 1
    (code_error 0, errors 0) and sf code 4 on 3.
    With both its decks at trtol 1 (item 7.11) the cal bench held code 3 on a shortest pass of 1 at both
    crossings before the mend (code_error +1, 28 cycles; commit 875f7c4, march.py cal in copies of the
    run folders of `signoff sim`) and code 2 after it (code_error 0, 26 cycles; `signoff sim` on the
    tree of commit 7c87fe7, and the same command in a copy of its run folder). Code 1 at tt, 1.08 V, -40 C lies within about a millivolt
    of the replica path's switching point: the sweep's four code-1 reads carry 49.9-50.9 mV and read
    right, while the whole macro at reltol 1e-4 and trtol 7 read cell 0 at 49.4 mV right after its
    rewrite and failed it (a scratch copy of the cal deck). What a read right after a write still
    lacks after the mend, 0.6-1.9 mV at SAE_R over the five corners in the pulse bench, comes from
    edges of the size that the array path shows too: at tt its pulse is 1.4 ps shorter and SAE_R fires
    6.4 ps earlier while RBL still slews by about 0.09 mV/ps (a scratch copy of the pulse bench with
    the bitlines saved; they start equal within 0.1 mV). So that crossing holds with almost no margin.

14. **The search still read each new code first right after a write.** The clean-clone CI run of
    commit b6bdf45 (the march's calibration and sweep at trtol 1, item 7.13) held code 3 at tt, 1.2 V,
    27 C on a sweep whose shortest pass is 1 (code_error +1, model code 2, 28 cycles): the sweep read
    code 1 at 53.6-54.4 mV on all four cells and passed it, and the search failed it. At ss the same run
    held 3 on 2 (code_error 0), and the cal bench held 2 on 1 at ff, 1.08 V, 85 C and at tt, 1.08 V,
    -40 C. A scratch copy of the cal deck at that point (trtol 1 throughout, RBL and RBLB saved; the
    same sweep) read code 1 right after cell 0's rewrite at code 0 with a pulse of 260.5 ps and 52.97 mV
    at SAE_R, and failed it, where the sweep's code-1 reads had 262.0-262.5 ps and 53.6-54.4 mV: the
    replica path switches within 0.6 mV of the sweep's least code-1 read there, and code 2 came out
    75.1-77.0 mV. The read right after a write still lacks 1.9 mV at SAE_R at tt after the mend of item 13
    (reppulse, rep_dv_write_read_mv -1.896 in that run), and fp_cal tried every new code first right
    after the rewrite of the cell that had failed the code before, while the sweep reads each code first
    right after its reads of the code below. Fix: after that rewrite fp_cal reads the rewritten cell
    once more at the failed code and does not use the result (state S_SETTLE), so the first trial read
    of the next code follows a read at the code below, as in the sweep. The extra read flips a cell only
    where the failed code does, and then the next code flips it as well. Cost: one cycle a failed code;
    the worst search is 59 replica operations, 63 cycles from reset release (58 before; limit 64), and
    tests/rtl/tb_fp_cal.sv and tb_fp_logic.sv count every case's cycles again. The first read at code 0
    follows the four writes at code 7, in the search as in the sweep. In the clean-clone CI run of
    commit 4a0d568 (with the windows of item 7.14) the march held code 2 on a shortest pass of 1 at tt
    (27 cycles), 3 on 2 at ss and at ff (30 cycles), and the cal bench 2 on 1 at both crossings (27
    cycles): code_error 0 and model_code_error 0 at all five. At tt that rests on a margin of about
    a millivolt (code 1 within 0.6-1.4 mV of the switching point in the block sweep); no run here
    measured the whole macro's code-1 reads after the change.

## 4. Layout of the column slice

Figures from the extracted layout of layout/fp_colslice.tcl (signoff/colslice.toml).

1. **Slice offset of -37 mV.** SAE ran on Metal3 beside RN and coupled 1.1 fF into RN against 0.2 fF
   into SN. SAE now runs on Metal4 down the column centre, with the rows mirrored: -4.1 mV.
2. **Offset of +33 mV with TAIL on Metal4 beside BL** (4.3 fF to BL, 0.8 fF to BLB). TAIL went back to
   Metal3.
3. **Replica D fell to 64 mV.** Its SAE wire to the offset capacitor coupled 4.3 fF into each bitline on
   Metal4. SAE now climbs on TopMetal1 above the Metal5 supplies, which shield it.
4. **D of 74.8 mV at fs.** BL and BLB links sat on neighbouring Metal2 levels (4.4 fF between them);
   they are now one level apart.
5. **Metal2 minimum area.** Links came out 0.715 um long after rounding; the least link is now 0.73 um.
6. **Systematic offset of the extracted slice (open).** -2.1 to -7.6 mV without mismatch over the five
   corners before the R8 mend (schematic -0.06 mV), from unequal coupling of SN and RN to SAE and TAIL.
   It does not count in the sigma row but takes bitline margin. In the CI run of commit 7fa2bf0 the
   means of the 50 mismatch samples a corner are -5.53 (tt), -2.69 (ss), -10.13 (ff), -5.95 (fs) and
   -2.91 mV (sf), from benches/post/offset_csv.py on that run's offset logs.

7. **Bitline wiring (RV-10, in part).** BL's Metal4 ran on under BLB's plate to its own; BLB now runs
   on under BL's plate as far. With the smaller pair rows the extracted slice has 20.31 fF of wiring
   on BL against 18.78 fF on BLB (24.2 against 19.0 before), 1.5 fF apart against the 1 fF asked.
   The rest comes from the supply straps (BL to VDD 2.51 fF, BLB 0.82 fF; BLB to VSS 0.72 fF more) and
   the tracks beside BL (TAIL 0.27 against 0.08 fF, WDEB 0.56 against 0.35 fF). The slice is 119.67 um
   tall (132.16 before) and passes DRC and LVS (`signoff run signoff/colslice.toml --only drc,lvs`).
   The layout plot now stands the slices upright with the StrongARM enlarged and its rows labelled.
8. **True and complement nets drawn alike (RV-10).** The unequal couplings of item 2.11 came from the
   Metal3 tracks. The script now draws them as follows:
   - SN, RN, X, Y, SI, RI, SB and RB each run over the union of their own and their mirror's span.
     RN had stopped at its strap, 2.8 um short of SN, which ran on beside X.
   - SAE's Metal3 stubs on track 5 faced RN alone. The stubs at the X/Y reset row and at the tail
     row get twins on track 0. A twin at one reset row adds about 0.15 fF to SAE-SN, and the tail
     row's twin adds almost nothing. Twins at both reset rows overshot (+16.9 mV).
   - Each supply rail also gets a stub up to Metal4 on the far edge track where that is free. VDD
     rails only on track 0 had put SN 0.5 fF and BL 1 fF more on the supplies than RN and BLB.
   - VSS shields run on tracks 1 and 4 from the latch to the pair. Without them, Y saw the dummy
     rows' VSS track while X saw TAIL.
   - Each dummy-row VSS bar reaches its own nearest rail. TAIL's track 0 gets a twin on track 5
     beside Y and BLB.
   - The SAE bars and Metal4 jogs reach 0.15 um past track 0's via. The first cut missed the Metal2
     and Metal4 endcap rules there.
   The extracted slice now has SN 8.11 against RN 8.05 fF, X 11.11 against Y 11.39 fF and SAE-SN
   0.89 against SAE-RN 0.92 fF. BL carries 20.57 fF of wiring against 19.24 fF on BLB, 1.33 fF apart,
   so the 1 fF asked is not met. The rest is BL to VDD (2.50 against 1.51 fF) and the write driver's
   rows (WDEB, D and WDE: 0.41 fF more on BL), which were not traced further. X and Y each gained
   about 0.6 fF to VSS. DRC, LVS and the planted layout fault pass (`signoff run
   signoff/colslice.toml --only drc,lvs,faults`), and so does `make test-layout-rules`.
   With the pair at 2 x 3.5u (pair and dummy rows 1.75 um tall, item 2.11) the slice is 122.67 um
   tall (devices 64.61 um). BL carries 20.96 fF of wiring against 19.65 fF on BLB, still 1.32 fF apart.
   BL to VDD is 2.60 against 1.53 fF. Three rail stubs get no twin on the far edge track, because the
   neighbouring rail's stub already holds it (VSS at 34.4 and 55.5 um, VDD at 56.5 um). The VDD stub
   at 56.5 um faces BL alone and the VSS stub at 55.5 um faces BLB alone, which evens the supplies in
   sum. A scratch copy with the Metal5 straps cut back (not a valid slice, `bl_p1`)
   put 0.51 fF of BL's excess on the n-well of the PMOS rows and 0.41 fF on the substrate. It was not
   traced further, so the 1 fF asked is not met. DRC, LVS and the planted
   layout fault pass (`signoff run signoff/colslice.toml --only drc,lvs,faults`, with the fault's
   context moved to the new row heights), and so does `make test-layout-rules`.

## 5. Calibration logic through the OpenROAD flow

1. **Slow routing.** The platform's tracks miss the cells' pin grid: pin access took 63 s and global
   routing 70 s. Tracks of 0.48 x 0.42 um and a layer adjustment of 0.3 brought them to 9 s and 10 s.
2. **A truncated extraction still gave slack.** OpenSTA prints an error and carries on; flow/flow.tcl
   now fails on any error line and on any loaded driver without parasitics.
3. **TM_EN and TM_CODE are not synchronised.** fp_cal samples them at the CLK fall; the constraints
   assume they settle within 2 ns of the CLK rise, and the datasheet must say so.

## 6. Benches and tools

1. **Two co-simulations in one ngspice process.** ngspice holds one Icarus simulation a process ("This
   VVP simulation has already run and can not be reused"), and an Icarus with a Verilator instance, or
   two Verilator instances, crashed ngspice-45. fp_cal inside the macro is the one co-simulation; the
   stimulus is recorded beforehand.
2. **Keywords as names.** `cell` (Verilog configurations), `checker` and `before` (SystemVerilog) are
   reserved; names so spelt failed to compile.
3. **Icarus traps.** `$isunknown` on a concatenation returned true for known bits, so the reset checks
   compare each bit with `===`. `case` on strings compiled wrongly (a VVP width error and a false
   match), so strings are compared with `==`. `fork ... join_none` evaluated a task's arguments after
   the parent had changed them; the logic bench uses nonblocking assignments with an intra-assignment
   delay instead. A loop variable declared with an initialiser inside a procedural loop is static and
   kept its first value; it is now declared outside the loop.
4. **The logic bench repeated accesses.** Its cycle task left CEN high, so each access ran again at
   the next rise, and a write held over from test mode landed in word 10 once TM_q fell. The task now
   drops CEN 1 ns after the rise.
5. **Sampling script errors found only after a whole run.** `v(a,b)` is not accepted by
   `meas ... find`, `$?var` inside a `while` body of a sourced file failed, `>` in `let` is read as a
   redirection, and a sourced file needs a title line and its own `.control`. Each cost a whole-macro
   run. The sampling of every whole-macro deck is now run on known waveforms under the macro's node
   names (tests/test_samples_ctl.py, seconds).
6. **d_source outputs unknown.** XSPICE's d_source left every output unknown unless the vector file
   started at time 0. The d_state driver starts in its reset state 0.
7. **Time step capped by the print step.** ngspice caps the time step at the .tran step unless TMAX is
   given; `.tran 20p` forced 20 ps steps through idle cycles.
8. **A planted leaf fault that changed nothing.** The fault pulsegen_starve_weight patches the xschem
   leaf fp_pg_dline, but its entry had no build step, so the faults check simulated the copy's
   unpatched netlist in build/xschem and no item of tpw_monotonic failed (CI run of commit 8d77360; the
   same patch checked by hand had been netlisted with `make`). Fix: the entry runs `make xschem`.

## 7. Run time of a whole-macro run

1. **XSPICE devices cut trtol to 1 (R3).** With any 'A' device ngspice cuts trtol from 7 to 1 for the
   whole circuit. Every whole-macro deck sets `xtrtol=7` before the analysis and a print step of 2 ns;
   the same 700 ns run took 764 s in place of 1761 s (tool notes). Looser settings (xtrtol 15, reltol
   2e-3, trap) saved 18 % but moved the calibration by 10 cycles, so they are not used.
2. **Model evaluation dominates.** The macro has about 4,600 PSP transistors and device evaluation is
   90 % of the time. Q loads are capacitors in place of kit flops, and each run carries only the cycles
   its figures need: the march carries the energy, standby current, calibration cycles and the replica
   sweep that the first cut ran as separate whole-macro benches.
3. **'Timestep too small' at ss.** In the first clean-clone CI run with the design of the previous
   commit, the march at ss and the read at ss and -40 C stopped at 9.16 ns ("trouble with node
   xckd.net1", the bench's clock buffer), while tt, ff and fs ran through. With the default TMAX (the 2
   ns print step) the solver took a step across the first CLK edge that it could not recover from;
   the same deck ending at 200 ns in place of 2.4 us ran through, so the failure hangs on the step
   sequence, not on the circuit. TMAX 0.5 ns, reltol 1e-4 or trtol 1 each ran past it; TMAX 0.5 ns is
   the cheapest (12 % more time points over the first 200 ns of the read at ss -40 C, one run, no
   change of wall time beyond the machine's noise) and every whole-macro deck now gives it.
4. **'Timestep too small' at ff with the slices extracted.** The clean-clone CI run of commit 880b731
   lost the march at ff at 927 ns ("trouble with node xm.lo", the tie cell on the replica slice's D),
   and the offset bench lost mismatch sample 39 at ss, whose every trial failed its first time point
   at the SAE buffer. The ff deck, rerun alone, stopped at the same point; copies with TMAX 0.25 ns,
   reltol 5e-4, 1 TOhm shunts (rshunt), method trap, or the replica slice's D on VSS itself all ran past
   it (about 22 minutes each, stopped there). The whole-macro decks now take the shunts and D on VSS;
   the offset deck takes the shunts, with which sample 39 gives -0.19 mV (reltol 1e-3 gave 0.69 mV).
   The clean-clone CI run of commit 7fa2bf0 then ran the march at ff through (errors 0) but lost
   mismatch sample 1 at fs at 720.419 ns ("cause unrecorded": the truncation-error control, not a
   Newton failure, drove the step to 6e-22 s). The deck is deterministic: a copy ending at 721 ns
   stopped at the same instant, as did copies with itl4 100 and with the Sparse solver in place of
   KLU. The instant is 0.42 ns after the bench's input edges of a write cycle, while the master stages
   of about twenty input flops switch at 9 V/ns; no bridge input sat near its threshold. TMAX 0.25 ns
   stopped at 820.419 ns and 1e-16 F node shunts (cshunt) at 640.42 ns ("trouble with node clk"), both
   at the same phase of a later write cycle. 1e-17 F node shunts ran the whole deck (48 minutes of one
   core: errors 0, flips 0, code 1 in 24 cycles, 173.6 mV at SAE), and so did reltol 5e-4 without
   shunts (58 minutes: errors 0, flips 0, code 1 in 24 cycles, but 231.6 mV at SAE). The least
   differential of this sample thus moves by 58 mV with the tolerance, against a limit of 80 mV that
   both meet; the decks keep reltol 1e-3 for their cost. Method trap also ran through but
   calibrated to code 3. The replica sweep of the same sample with trap at reltol 1e-3 left 7 of 32
   replica reads unfired at codes 0 and 1 (shortest pass 2), and 1, 3 and 6 at tt, ff and fs sample 2,
   where gear at 1e-3, and gear and trap at reltol 1e-4, fire every read (shortest pass 0 at tt and fs
   sample 2). So trap at 1e-3 misses sense enables and is not used. Fix, with the cause still open: the
   march bench runs a deck whose time step collapses once more with 1e-17 F node shunts and prints
   step_reruns (and, since item 12, a second time with half its largest step as well, before a
   collapse fails the bench). The read and recal decks, plain decks without
   reruns, ran through in the clean-clone CI run of commit 7fa2bf0; they now run through march.py
   too (`python3 benches/march.py read` and `recal`, command benches), with the same rerun and
   step_reruns.
5. **CI over its CPU budget.** That CI run took 84 minutes on 8 cores and 436 CPU-minutes (user time of
   .ci/run), against 260: the five marches about 55 CPU-minutes each under load, the two reads 43 and
   recal 36 in all, the block benches and the faults the rest. Open: the budget of R4 is missed.
   Attempts, each measured:
   - Attempt 1 (R3): `xtrtol=7` and a 2 ns print step, 2.3 times faster (item 7.1).
   - Attempt 2: fewer devices and cycles: Q loads as capacitors (8 % of the device evaluation), the
     energy, standby and calibration benches folded into the march, read and recal cut to about 35 and
     72 cycles (item 7.2; README section 5).
   - Attempt 3: where a cycle's time goes, on copies of the march deck at tt ending at 200 ns (10
     cycles from reset, five copies side by side, 4,898 PSP transistors): 231 s, 22 s a cycle; device
     load 91 % of the analysis time, factor and solve 5 %; 148 time points a cycle (14 % rejected) and
     4.3 Newton iterations a time point, so 6.5 us a device evaluation. abstol 1e-10 saved 4 %, vntol
     1e-4 2 %, TMAX 2 ns 6 % (not taken: TMAX 0.5 ns holds item 7.3). The block benches' TMAX (their
     50 ps print step is also their largest step): rowdec at tt 350 -> 272 s with TMAX 0.5 ns, pulsegen
     144 -> 122 s with 0.2 ns, every figure within 0.4 ps; about 9 of the 436 CPU-minutes, not taken.
   - Attempt 4: the time step's charge tolerance and the block benches' TMAX. Copies of the march deck
     at tt of the CI run of commit fff5578 ending at 300 ns, six side by side: 317 s with the default
     chgtol of 1e-14 C, 274 s at 2e-14, 243 s at 5e-14 and 215 s at 1e-13 (2,509 to 1,345 time
     points); `.option newtrunc` and `maxord=3` left the run unchanged. But from 2e-14 up the first
     replica read after the replica writes lost its wordline pulse: DCK to DLY of the delay line at
     code 0 came out 162 ps in place of 259 ps, before DCKD could raise WLEN, and the calibration then
     went another way. At 5e-15 the same path took 265 ps and WLEN 219 ps in place of 206 ps, so the
     decks keep 1e-14. Taken: TMAX 0.5 ns in the pulsegen and rowdec benches, whose 50 ps print step
     had capped the step (pulsegen 233 -> 173 s at tt side by side, rowdec 341 -> 268 s; rowdec's
     figures within 0.8 ps, the pulsegen's times within 1.2 ps at tt and 3.8 ps at ss); reltol 1e-3
     there cut the time 2.7 and 2.9 times but moved the wordline rise from 79.4 to 110.8 ps and t_pw
     by up to 15 ps, so those benches keep 1e-4. By the file times of its run folders, the CI run of
     fff5578 spent about 263 of its 423 CPU-minutes on the whole-macro decks (the five marches' whole-
     macro parts about 204, the reads 31, recal 28), the march's block runs about 30, the pulsegen
     bench and its three planted faults 68, rowdec 29, the offset bench 19, the rest about 14.
   The clean-clone CI run of commit 5cf933c (bitline capacitors) took 517 CPU-minutes in 96 minutes,
   with `make sweep` and a read deck beside it for its first hour. Its decks cost what they did per
   cycle (300 ns of the march deck at tt, the designs of fff5578 and 5cf933c side by side: 405 and 402
   s, 2,509 and 2,489 time points); the calibration takes 28 cycles in place of 24, about 690
   whole-macro cycles in all, and the rest of the rise is the load beside it.
   What is left is the floor of the plan itself: about 690 whole-macro cycles at 22-24 s each alone
   (253-276 CPU-minutes), about 30 s each with eight runs side by side, before any block bench. The
   budget stays in signoff/pending; the cycle counts come from the architecture's search and march.
6. **What reltol 1e-3 costs the whole-macro figures.** The read deck at ss, 1.08 V, -40 C of the CI run
   of commit fff5578, run again alone with reltol 1e-4: t_access_ns 3.986 against the CI run's 4.21
   (errors 0 in both), in 42 minutes of one core against 16 in CI. The access time of the whole-macro
   decks is therefore about 0.22 ns long at their reltol of 1e-3, on the safe side of the 5 ns row;
   the datasheet gives the CI figure.

7. **'Timestep too small' in the read deck at ss and 85 C on the new pulse generator.** The clean-clone
   CI run of commit 6e39ffc lost the read bench at ss, 1.08 V, 85 C: the time step collapsed at 6.9-7.1
   ns, about 1.9 ns after the first CLK rise ("trouble with node xckg.net4", the bench's clock gate,
   or "cause unrecorded"), in the first run and again in the rerun with 1e-17 F node shunts, so the
   access time row had one run without a value. The same deck cut at 40 ns (copies of the run folder,
   one core each) ran past that instant with TMAX 0.25 ns, with reltol 1e-4 or with xtrtol 1, and
   stopped at 6.88 ns as it was. The read deck now gives TMAX 0.25 ns, the cheapest of the three (284
   time points to 40 ns against 431 at reltol 1e-4). The march and recal decks, which ran through at
   every corner, keep 0.5 ns. The cause is open, as in items 3 and 4.

8. **The read path's pulses at reltol 1e-3 and a TMAX of 0.5 ns.** `make model-access` on commit
   487925b stopped at ss, 1.08 V, 27 and 85 C: in readpath.sp the read at code 1 did not arm sense
   enable while code 0 did, so fp_agree refused the run (only the shortest codes may be unarmed). At
   85 C (a copy of the run folder, one core each) the read at code 1 had a 284 ps pulse against code
   0's 348 ps, with TMAX 0.5 or 0.25 ns; with 0.1 ns the eight pulses were 324, 426, 499, 584, 658,
   706, 794 and 825 ps, with 0.05 ns code 0 and 1 gave 353 and 443 ps, and the replica sweep of
   `make sweep` gives 341 and 438 ps at the same point (its own pulses, reltol 1e-3 with a 2 ns
   print step). Stepping the inputs 1 ns after the CLK fall in place of 5 ns did not change code 1's
   pulse (283.9 ps). So the pulse of the starved line came out 150 ps short through the step control
   alone, at the whole-macro decks' reltol. Fix: readpath.sp gives TMAX 0.1 ns (about the same run
   time, 2 minutes at ss). The pulse still moves by up to 30 ps between 0.1 and 0.05 ns at that
   corner; the whole-macro decks keep reltol 1e-3 and 0.5 ns (read.sp 0.25 ns), and their pulse
   widths carry the same kind of error, within the access and differential rows' margins (item 6).
   The first run of `make vmin` (commit 146eaf4, on the 0.5 ns deck) met the same effect below the
   specification's supply: at tt 0.9 V the read path's pulses for codes 0-7 were 424, 359, 619, 562,
   785, 996, 988 and 1123 ps, at fs 1.0 V 276, 257, 432, 494, 565, 751, 748 and 835 ps, and both points
   stopped there; at sf 0.85 V the replica slice's D came out at the search's ends for its two previous
   states (159.9 and 0.08 mV), and at 0.8 V Q had not crossed VDD/2 9.5 ns after CLK. That record is
   not kept: the tt and fs stops are to be run again on the 0.1 ns deck before any is read as the
   macro's Vmin.
9. **Whole-macro benches first in CI.** In the review's clean-clone run (commit 5cf933c) the recal
   bench started about 49 minutes in and set the end at 97 minutes, while the marches ended near 72.
   With the whole-macro rows first in signoff/fatpulse.toml (signoff started the benches in the order
   of their rows in both runs that followed), recal started 16 minutes in and ended at about 44 in the
   CI run of b37f810, which ended at 51 minutes with the marches. The energy redesign landed in the
   same commit and made each whole-macro cycle about a third cheaper (marches 42-45 against 63-69
   minutes), so the two gains were not measured apart. In the CI run of 99be9e8 the marches and reads
   took seven cores, the offset bench's 250 samples (twice as long a sample as before, item 2.12) the
   eighth and the cores that the reads freed, and recal started only after them, 45 minutes in, and
   set the end at 84 minutes; so signoff does not start the benches strictly in the order of their
   rows. Run times of every clean-clone CI run are in item 10.

10. **Run times of the clean-clone CI runs.** Each `.ci/run` on a clean clone with ../shared beside it,
    an empty HOME and this machine's 8 cores; CPU is user and system time. README keeps the last run.

    | run | wall time | CPU |
    |---|---|---|
    | CI, .ci/run on a clean clone of commit 880b731 | 84 min | 436 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 7fa2bf0 | 85 min | 438 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 8d77360 (fs sample 1 run twice) | 91 min | 503 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 25d180a (block runs of the next change beside it) | 97 min | 459 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit fff5578 | 73 min | 423 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 5cf933c (bitline capacitors; `make sweep` and one read deck beside it for its first hour) | 96 min | 517 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit bb8ade9 (the same circuits; `make skew` and `make tpw` beside it) | 100 min | 511 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit b37f810 (the energy redesign; whole-macro benches first; `make tpw` and `make offset` beside its last ten minutes) | 51 min | 356 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit c1fed8a (documents, records and pending text on b37f810; every figure equal) | 52 min | 359 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 99be9e8 (RV-9 and RV-12 rows, read path TMAX 0.1 ns, offset benches with two searches; make targets beside it at nice 19) | 84 min | 450 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit ba272cd (make vmin merged; make crossings and make model-access beside it, at nice 19 for its first 35 minutes; every figure equal to 99be9e8's) | 69 min | 421 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit b6bdf45 (the march's calibration at trtol 1 throughout, item 13; make skew beside it at nice 19) | 125.5 min | 922 CPU-minutes (user and system time) |
    | CI, .ci/run on a clean clone of commit 4a0d568 (fp_cal's unused read, item 3.14; calibration windows at trtol 1, item 14; a scratch cal deck beside its first 15 minutes) | 114 min | 833 CPU-minutes (user and system time) |

11. **trtol 7 moves the starved line's pulses by tens of picoseconds.** Every deck with an XSPICE
    device restores ngspice's trtol of 7 with xtrtol (item 1), and the replica decks also take reltol
    1e-3. The pulse bench at tt on the mended circuit, against the same deck at reltol 1e-4 and trtol
    7 (whose TMAX of 2 ns and 0.05 ns agree within 1.5 ps): at reltol 1e-3 and trtol 7 single pulses
    were off by up to 32.6 ps, in either direction from read to read, and a TMAX of 0.1 ns changed
    nothing; reltol 3e-4 left 10.5 ps; chgtol 1e-16 2.0 ps at 2.8 times the run time; vntol 1e-7
    with abstol 1e-13 nothing; trtol 1 at reltol 1e-3 1.3 ps, at 1.8 times the run time (437 against
    246 s, five runs side by side). At 0.4-0.8 mV/ps of bitline slew 30 ps is about a code step of
    differential. In the whole-macro deck of the cal bench at tt, 1.08 V, -40 C on the mended circuit
    (reltol 1e-3, trtol 7, a scratch copy with the replica nodes saved) the code-1 read of cell 1 came
    out 330.8 ps wide with 45.6 mV at SAE_R and failed, after that of cell 0 had passed with 339.3 ps
    and 51.9 mV, and the code-2 reads spread over 366-398 ps; the sweep at reltol 1e-4 gives 331 ps
    and 49.9-50.9 mV at code 1 on every cell and 384-386 ps at code 2. The sweep at reltol 1e-3 and
    trtol 7 spread code 0 over -36.6 to 18.3 mV where 1e-4 gives 21-22 mV. So the pulse bench and the
    cal bench run at trtol 1. The march, read, recal and split decks and the march's sweep keep trtol
    7: the whole-macro decks are most of the CI run's CPU time, and at 1.8 times that the run would
    take well over its 120 minutes.
    Their pulse widths, bitline differentials and energies carry errors of this size, and the search
    and the sweep can each pass or fail a marginal code by the step sequence (signoff/pending
    pulse_step_control).

12. **A collapse that node shunts did not pass.** In the clean-clone CI run of commit b7f46fa the march
    of mismatch sample 1 at fs stopped on 'timestep too small' at 6.435 ns ("trouble with node
    xckd.net1", the bench's clock buffer, 1.4 ns after the first CLK rise), and its rerun with 1e-17 F
    node shunts at 6.579 ns, so that sample gave no figure and the mismatch rows failed. The mend of
    item 3.13 moved the step sequence of a deck that had run through in every earlier CI run. Copies
    of the deck (3 us, as run; a shorter stop time changes the step sequence, item 3) with a TMAX of
    0.25 ns in place of 0.5 ns, with and without the shunts, ran past that instant, while the copy as
    run stopped there again. TMAX 0.25 ns alone had not passed the collapse of item 4, which the shunts
    passed. So a deck whose rerun with shunts collapses too runs once more with the shunts and half
    its largest time step (benches/march.py, simulate_with_rerun), and a third collapse fails; a deck
    that runs through costs what it did.

13. **The march's search at trtol 7 held one code above its sweep at ss.** The CI run of commit 88bfe3c
    (the mended circuits of item 3.13) and the clean-clone run of b7f46fa both gave, for the march at
    ss, 1.08 V, -40 C, code 4 on a shortest pass of 2 (code_error +1, 30 cycles), so the locked rows
    cal_code and rv12_model_code (the model holds 3) failed; before the mend the same march held 3.
    The march's own sweep at trtol 7 shows the step-control error of item 11 on reads that the circuit
    makes alike: at code 4 cell 0's pulse came out 668.5 ps and the other three 621.6 ps, at code 2
    481.5 against 493.1 ps (51.9 against 54.9 mV at SAE_R). At trtol 1 the cal bench at that point
    (a run folder of the same cells, `python3 benches/march.py cal`, 46 minutes on one core) gave a
    sweep with code 2 at 493.1-495.5 ps and 57.9-59.1 mV on all four cells, code 1 at 425-428 ps and
    39.3-40.3 mV, and a search that read code 2 at 491.9-495.9 ps and 58.1-59.6 mV and held code 3
    (code_error 0, a scratch copy of its deck with RBL and RBLB saved). So the +1 came from the deck,
    not from the circuit. Fix: the march deck runs reset and calibration at trtol 1 and stops at
    CAL_DONE, deletes that stop and resumes at trtol 7 (ngspice takes xtrtol again at resume, in
    CKTdoJob), and the march's replica sweep runs at trtol 1 (benches/march.sp, march.py); a known
    waveform test runs the deck's own stops through. The read, recal and split decks keep trtol 7
    throughout (signoff/pending pulse_step_control).

14. **trtol 1 for the whole calibration cost the CI its time budget.** The clean-clone CI run of
    commit b6bdf45 (item 13's deck) took 125.5 minutes and 922 CPU-minutes (user and system time),
    against 85 minutes for the project's run of 88bfe3c: the marches ran 91-100 minutes beside the
    other whole-macro runs, of which the sweep at trtol 1 took about 15 and reset and calibration at
    trtol 1 most of the rest. Fix: the march and cal decks keep trtol 7 and open a window at trtol 1
    from 1 ns before each CLK rise to 5 ns after it, where a replica operation's pulse and sensing fall,
    until CAL_DONE rises (72 windows, 144 stops on time, each deleted as it is met; benches/march.sp,
    cal.sp). The replica sweep stays at trtol 1 throughout. A known-waveform test runs the march deck's
    windows through (tests/test_samples_ctl.py). ngspice's `if` joins its words, so `if (opening gt
    0.5)` read the vector "openinggt0": each test in the loop is a vector made by `let`.
    The clean-clone CI run of commit 4a0d568 took 114 minutes and 833 CPU-minutes: the marches' whole-
    macro decks ran 64-72 minutes against 75-82 in the run of b6bdf45, so the windows saved less than
    the trtol 1 share of the cycle suggests (the stops and the steps inside the windows cost most).
    The march's sweep at trtol 1 throughout still takes most of its 16-18 minutes of block runs. A
    `resume` after the analysis has reached its stop time starts it again, so the loop does not resume
    a run that has reached the .tran's stop time (a known-waveform deck without FIN ran through once).

## 8. Energy and standby current per block

The split bench (benches/split.sp: the read path of fp_macro with one supply source a block group,
fp_cal's settled outputs played from sources; `signoff sim signoff/fatpulse.toml split --corner C`,
extracted slices with the dummy rows still on TAIL, before item 2.7's attempt 2) gave, per read cycle
(mean of five reads of alternating data) and in standby (clock stopped, mean over 100 ns):

| block group | read tt (pJ) | read ff (pJ) | standby tt (nA) | standby ff 85 C (nA) |
|---|---|---|---|---|
| clock and control gates | 0.147 | 0.198 | 5.5 | 234 |
| input flops (23) | 0.186 | 0.265 | 10.7 | 549 |
| retiming flops (11) | 0.020 | 0.034 | 4.2 | 239 |
| decoder, WL, RWL and dummy WL drivers | 0.420 | 0.549 | 12.5 | 513 |
| pulse generator | 0.849 | 1.103 | 6.7 | 292 |
| bitlines (charge the cells took from them) | 0.204 | 0.224 | | |
| 17 slices | 2.432 | 3.189 | 77.2 | 478 |
| 272 cells | 0.000 | 0.005 | 5.0 | 348 |
| Q buffers | 0.217 | 0.264 | 1.4 | 88 |
| total | 4.476 | 5.832 | 123 | 2,742 |

1. **Energy per read over its limit (open, R9).** Against the architecture's split (clock and control
   0.3, flops 0.25, decode and WL 0.35, BL 0.1, 16 SA and latch 1.1, Q 0.3 pJ) the slices and the pulse
   generator carry the excess: 2.43 pJ and 0.85 pJ. Attempt 2 on the slices is item 2.7, attempt 3
   (slices and pulse generator together) item 2.8.
2. **Where the pulse generator's 0.85 pJ goes (study, not built).** A copy of the split bench with each
   stage group of fp_pulsegen on its own supply (tt): SAE_A drive 0.283 pJ, the start of the line (a
   kit flop reset every cycle, five matching gates and a nand2b) 0.212, WLEN 0.112, the delay line
   0.078, the DWLF detector and ARM latch 0.070, PCH_N 0.070, the qualifiers 0.023. The rising edges of
   SAE_A, WLEN and PCH_N alone draw 194, 74 and 36 fC: 0.36 pJ of load in the slices and the decoder.
   A start of four starved inverters in place of the flop and gates, and an inv_2 for PCH_N, gave
   0.680 pJ (e_read 4.30 pJ, split bench at tt), t_pw within 1.6 % at the five corners and every
   pulsegen row met, but CLK to WLEN 60-120 ps later and the start no longer built from the gates it
   must wait for; the whole-macro recal and read benches were not run on it, so it is not taken.
3. **Standby current (open, R10; a stretch row).** 2.74 uA at ff 85 C against 0.3 uA: the 34 kit
   flops leak 0.79 uA (23-24 nA each, a cell of the kit that is not resized here), the wordline
   drivers 0.51 uA, the slices 0.48 uA, the cells 0.35 uA (1.28 nA each, item 1.5). No cut is built
   yet beyond the slices' dummy rows (item 2.7), whose standby figure is not measured again.
4. **Standby current per device (R10).** `signoff sim signoff/fatpulse.toml split --corner ff` on
   commit 5f95290 (slices extracted, dummy rows on VSS) gave 2.685 uA, and a copy of its deck printed
   each of the 5,008 transistors' drain and source current at 500 ns, 100 ns into standby. A device
   counts where its drain or source sits on a block's supply; the groups add up to 2.673 uA for the
   macro (the bench's own buffers left out):

   | group | devices on the supply | nA |
   |---|---|---|
   | input flops (23 kit flops on VIN) | 276 | 542 |
   | slices: sense amplifier, latches, write driver | 304 | 380 |
   | output PMOS of the 21 WL, RWL and DWL drivers (4 um, 13.9 nA each) | 21 | 291 |
   | pulse generator | 96 | 286 |
   | decoder otherwise: NAND2, NOR3 (27 of them load-matching dummies), enable gates, first driver stage | 103 | 245 |
   | retiming flops | 132 | 236 |
   | clock and control gates | 81 | 230 |
   | cells: pull-ups | 512 | 190 |
   | slices: precharge PMOS, carrying the bitlines' leakage into the cells and write drivers | 32 | 145 |
   | Q buffers | 32 | 87 |
   | replica slice and replica column | 141 | 42 |

   Cuts weighed: (a) built: the 27 load-matching NOR3s take input B at VDD as well as A, so that two
   devices of the stack are off: 2.1 -> 1.2 nA a gate on the leaf at ff 85 C; the split bench at ff
   then gave 479.5 nA for the decoder group (512.9 before) and 2.651 uA in all (2.685), and the rowdec
   bench at tt and ss met its rows (wl_rise 79.3 and 108.6 ps, no wrong wordline); (b) the drivers' 4 um output PMOS sets the wordline rise that t_pw and the row wl_rise rest on, so
   no width or length of it is a cheap cut; (c) kit latches in place of the 23 input flops leak 23 %
   less each by the kit's slow Liberty at 125 C (1,837 against 2,384 pW), about 0.13 uA, but change the
   macro's input timing; not built. The kit cells (flops, clock gates, Q buffers) draw 1.1 uA at sizes
   the kit sets. The stretch row stays missed at about 2.65 uA (signoff/pending standby_leakage).

5. **Pulse generator cut to the edges it must make (RV-6, RV-8).** The start of the line (a kit flop
   reset every cycle, and4, a22oi, inverter and two buffers, a nand2b for the reset) is replaced by six
   stacked minimum inverters on CLKI (fp_pg_sinv) and a gate DCK = CLKd . (RD + WR) (fp_pg_gate). The
   line therefore starts only once RD or WR is high, so a read after an idle cycle keeps its pulse
   however late RD rises (item 3.5), and an idle cycle moves no node of the line. The delay must still
   outlast a stale RD falling in an idle cycle after a read: a scratch deck with the array gate's path
   (kit flop, a22oi, inverter) put that RD 198-440 ps after CLK and DCK 363-788 ps after it at the five
   corners, 165-348 ps later (the old start's DCK came 367-836 ps after CLK). WLEN still starts
   behind the two kit buffers, which hold t_pw(0). ARM's late set keeps one dlygate4sd3 of the two
   (RV-8). Its WARM latch and AND are now minimum gates (fp_pg_warm, ENDED = /WARMB . /WLEN), with
   fp_pg_tap kept for the runt WLEN. DWLFH is a NAND2 with WR, so it stays high through a read, and
   PCH_N is driven by an inv_2.
   Pulsegen bench, schematic, no mismatch (`signoff sim signoff/fatpulse.toml pulsegen --corner C`):
   t_pw per code within 1.5 % of runs/tpw.csv at all five corners, every code 0.2-1.5 % shorter
   (tt 204.4-521.9 ps, ss 335.4-826.2, ff 133.5-373.4, fs 261.3-670.5, sf 246.9-646.0); step_min
   34.4, 51.2, 27.9, 42.5 and 42.8 ps (tt, ss, ff, fs, sf); unarmed_margin 348, 419, 307, 462 and 375
   ps (826 ps at tt with two delay cells); CLK to WLEN 0.820 ns at tt (0.825 before) and 1.331 ns at
   ss (1.332 in the crossings record); meas_fails 0 at every corner. The rowdec bench at the five
   corners: wrong_wl 0 and meas_fails 0, wl_rise 108.8 ps at ss (108.5 in the crossings record),
   wlen_margin 939 ps at ss (989.8 there) and 432-751 ps at ff, fs and sf. The bench now gives the block's read energy on its own
   supply (e_read_fj, codes 1-7, stand-in loads): 822 -> 578 fJ at tt.
   Split bench at tt (`signoff sim signoff/fatpulse.toml split --corner tt`, extracted slices):
   e_pulsegen 0.996 -> 0.737 pJ and e_read 4.415 -> 4.141 pJ (the slices' figure rose by 39 fJ and the
   bitlines' fell by 35 fJ; their sum moved by 4 fJ). A copy of the split bench with each stage group
   of fp_pulsegen on its own supply gave SAE_A drive 0.285 pJ and the rest 0.453 pJ (0.71 before):
   start 0.039, WLEN buffers 0.031, line 0.077, WLEN 0.109, detector and ARM 0.061, WARM 0.015 (0.051
   with kit gates), delay cell 0.043, qualifiers 0.023, PCH_N 0.054. The rest stays over its 0.35 pJ
   budget; WLEN (0.089 pJ of it the decoder's enable gates) and PCH_N (the slices' precharge gates) are
   mostly load, and the line is the largest part left.
   Tried and not kept: the line's stages at half width with their starving devices at twice the
   length (0.4-0.62 um) saved 28 fJ in the pulsegen bench, and t_pw stayed within 1.7 % at tt once
   tuned, but moved -2.4 to -5.3 % at ss and +0.8 to +6.5 % at ff: long-channel starving devices track
   the short-channel line differently over the corners. Halving their width at 0.2 um would keep the
   tracking, but bit 0's starving device would then fall below the kit's minimum width at a quarter
   (the planted fault pulsegen_starve_weight). A stacked-inverter pair in place of the two kit
   buffers gave 0.8 or 1.2 times their delay, up to 17 ps of t_pw at sf, so the buffers stay.
   The planted faults, applied with patch -p1 to a copy and run at one corner: pulsegen_no_late_set at
   ff gave no SAE in the unarmed read (unarmed_margin_ps -1e12, meas_fails 1), and
   pulsegen_code_bits_swapped at ss gave step_min_ps -221.9 (row tpw_monotonic fails).
   Not run: the whole-macro read, recal and march benches on this start (the integrator's), mismatch
   samples, the faults at the other corners and through `signoff run`, and pulsegen_starve_weight,
   whose patch and line are unchanged.

6. **Energy per read after the redesign, and its floor (R9 attempt 4, RV-6, RV-11).** Built together:
   the Q pins driven by the slices with the kit Q buffers removed from fp_macro, the StrongARM and
   output stage of items 2.10 and 2.11 (pair 2 x 3.5u a side, output stage and Q driver at minimum),
   and the pulse generator of item 5. The split bench at tt (`signoff sim signoff/fatpulse.toml split
   --corner tt --at data=0,1`, slices extracted) after each step, pJ a read:

   | block group | landed | Q pins on the slices | and the pulse generator, pair 2 x 3.5u | the same, half the Q bits moving |
   |---|---|---|---|---|
   | clock and control gates | 0.153 | 0.153 | 0.143 | 0.143 |
   | input flops | 0.186 | 0.186 | 0.188 | 0.188 |
   | retiming flops | 0.020 | 0.020 | 0.020 | 0.020 |
   | decoder and WL drivers | 0.417 | 0.417 | 0.408 | 0.408 |
   | pulse generator | 0.996 | 0.996 | 0.752 | 0.752 |
   | bitlines | 0.209 | 0.209 | 0.173 | 0.173 |
   | 16 slices (Q pins included once the buffers are gone) | 2.215 | 2.306 | 1.967 | 1.801 |
   | kit Q buffers | 0.217 | | | |
   | total | 4.415 | 4.289 | 3.651 | 3.485 |

   Every read was right (errors 0) in each run. Two intermediate runs: the slices of item 2.10 with
   the 2 x 2u pair and the old pulse generator gave 3.644 pJ, and the pulse generator alone on the
   landed design 4.141 pJ. data = 1 writes words whose reads move half the Q bits, in place of every
   bit. The row stays missed, so its floor was worked out by group, at tt, for this architecture:
   - The StrongARMs, 16 x 101.2 fJ = 1.62 pJ (slice bench, extracted). The offset sets it: the latch
     NMOS (4u/0.25u) alone gives 10.5 mV of sigma at ff through a small pair's high overdrive, and
     cutting it or the reset PMOS adds about 2 mV each (item 2.10). The least pair that keeps the
     sigma near 10 mV at ff over 100 samples is 2 x 3u (97.3 fJ a firing, 10.5 mV), so about 1.56 pJ.
   - The rest of the slices, 0.35 pJ: eight rising Q pins of 11.42 fF each are 0.13 pJ of load, and
     the output stages, SR latches and write-driver and precharge gates are at the kit's minimum.
   - The pulse generator, 0.75 pJ: the SAE_A drive (0.285) is the StrongARMs' tail and reset gates
     and their wire, WLEN (0.109) and PCH_N (0.054) are the decoder's and the slices' gates, and the
     line (0.077) holds t_pw's tracking over the corners at its widths (item 5). About 0.2 pJ is left
     in the start, detector, latches, delay cell and qualifiers, at minimum gates.
   - The decoder, 0.41 pJ: the enable NAND2s drive every row's NOR3 (about 70 fF each), and the dummy
     row's load match, which times SAE, is kept (RV-9).
   - The bitlines, 0.17 pJ: a read swings each line by about the replica's D plus a step, so with the
     47 fF capacitors its floor is about 0.12 pJ; a weaker cell in place of the capacitors (RV-11)
     would save at most about 0.09 pJ and was not tried.
   - Clock, control and flops, 0.35 pJ: kit cells at the kit's sizes.
   These floors add up to about 3.3 pJ, above the 3 pJ limit. Reaching 3 pJ would take another
   structure, for example sensing fewer columns a read, or a sense amplifier whose offset is trimmed
   in place of sized, not a further trim of this one. The march at tt gives 3.78 pJ in the clean-clone
   CI run of commit b37f810 (4.48 pJ in that of 5cf933c), and the row stays in signoff/pending with it.

## 9. Crossings, skew and code sweep

1. **Crossings (`make crossings`, runs/crossings_*).** Each block's shortest bench (cellread, cellstab,
   cellwrite, aging, rowdec, pulsegen, slice, repoffset, and offset with 5 mismatch samples) ran once at
   slow and cold (ss, 1.08 V, -40 C), fast and hot at low supply (ff, 1.08 V, 85 C), ss MOS with the best
   passives (bcs) and ff MOS with the worst (wcs), on the design of commit 0bdfe80 with the slices
   extracted (their dummy rows still on TAIL): 46 minutes of one core. Every row that these runs judge
   was met; none failed. The closest: the replica's D at 78.2 mV (ff, 1.08 V; limit 75-110) and 102.9
   mV (ff, wcs). No block stopped working, so no row was added.
2. **Skew corners (`make skew`, runs/skew.txt).** The march at fs (1.08 V, 85 C) and sf (1.08 V, -40 C)
   on the design of commit 85d2e16 with both slices extracted (dummy rows on TAIL): errors 0, flips 0,
   24 calibration cycles to code 1, bitline differential 234 and 209 mV; 55 minutes of two cores. Its
   misses are the open rows: the shortest pass is 0 (R5), and the energy (3.70, 3.51 pJ) and standby
   figures (0.52 uA at fs) that the lock judges at tt and ff are printed over their limits here too.
3. **Code sweep (`make sweep`, runs/sweep.csv).** All eight codes and the held-RWL flip at tt, ss (-40
   and 85 C), ff, fs and sf, on commit 0bdfe80 with the replica slice extracted (its dummy rows still
   on TAIL, its D through a tie cell; not rerun since): every code passes at every corner, with 81-152
   mV at code 0 (sf, fs) against a designed D of 78-103 mV, so the search stops at code 0 (R5, open);
   steps between codes run 11-112 mV against the 20-40 mV of the budget; no held cell flipped in
   about 99 ns. About 5 minutes of one core a corner.

## 10. Model agreement (fp_model inside the march)

The march's command bench runs benches/readpath.sp (the macro's read path from CLK to one Q pin at
each of the eight codes), repoffset.sp and repflip.sp at its corner, writes fp_model.params into its
run folder, runs fp_model in Icarus on the march's stimulus and compares the access times read by read
(benches/post/fp_agree.py). `signoff sim signoff/fatpulse.toml model` runs the same block runs and the
model without the whole macro.

1. **Read path timed at a reltol other than the march's.** The first readpath run took the header's
   reltol 1e-4: at ss, CLK to WLEN came out 1.515 ns and t_pw(0) 342 ps, against 1.599 ns and 368 ps
   at the 1e-3 that macro_tb.spice gives the whole-macro decks, whose access times the model is held
   to (5-7 % apart). Fix: readpath.sp sets reltol 1e-3 as the whole-macro decks do; its analysis then
   took 77 s, against a run of 3 min 22 s at 1e-4. Runs: `signoff sim signoff/fatpulse.toml model
   --corner ss`, once with each reltol.
2. **Read 8 sampled after the end of the run.** Q was taken at CLK + 19 ns, past the end of the 172 ns
   transient for the last read; the failed measure kept its previous value and the post read "read 8
   read 1". Fix: Q is taken at CLK + 9.5 ns, before the CLK fall, and the run ends at 176 ns. Run: the
   first `signoff sim ... model --corner ss`.
3. **Frozen differential of the array column against the replica sweep's (open, not explained).** At
   ss and code 0 the read path's column (fp_replica's own cells and wire under fp_colslice) holds 194 mV
   as SAE_A starts to rise (10 % of VDD), and 193 mV at its 50 % point; the replica sweep of the CI
   march at ss (commit 7fa2bf0) gives 115-134 mV of RBLB - RBL at SAE_R's 50 % point for the same cells
   on the same wire under fp_repslice, whose offset MIM couples SAE_R into RBL. Not measured yet, so
   only a candidate: that coupling before the sampling instant. fp_model's replica equation takes the
   read path's line (slew and lag fitted over the eight codes) against repoffset's D, and calibrates
   to code 1 at tt, ss and ff, as the transistors do.
