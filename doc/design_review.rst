fatpulse design review
======================

The plan and the first cut were reviewed by readers who had no part in them. Each finding below names
its failing case, its severity (A: a locked row or the function fails; B: a budget, the CI time or
the project's form), the fix or the reason for none, and the bench, row or test that covers it now
with its status. Rows are locked (signoff/fatpulse.limits.toml) or the project's own
(signoff/parts/*.toml); open items stand in signoff/pending.

1. Review of the architecture
-----------------------------

The first review read the architecture alone and worked concrete cases through it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - DR-1
     - The write driver took the registered WE level and pulled a bitline low through the precharge:
       a read of opposite data after a write started on a discharged line.
     - A
     - WDE spans the write window; WL falls, then WDE, then PCH_N.
     - March writes row 15, then reads row 0; own row dr1_precharge_after_write (BL and BLB within
       20 mV of VDD, either side, at the WL rise); slice_precharge_recovery. Open: see R8.
   * - DR-2
     - fp_cal's outputs moved at CLK rise and reached the pulse generator mid-pulse.
     - A
     - fp_cal moves at CLK fall; kit flops retime its outputs at CLK rise; bridge and d_cosim delays
       set.
     - Locked row cal_code; own row dr2_code_settled (CODE and RSEL settled 0.1 ns before WLEN over
       the calibration's replica reads), both on the march.
   * - DR-3
     - Nothing blocked the array: idle cycles and a recalibration read and wrote word A.
     - A
     - ARE gates rows, array WDE and array SAE; it is one flop whose D is CEN . CAL_DONE . RST . !(tm_act
       + TM_EN), so it settles one clock-to-Q after CLK.
     - Bench recal at tt; own rows dr3_recal_errors, dr3_q_held, dr3_no_stray_reads.
   * - DR-4
     - SAE fired while the wordline was still high, so the StrongARM saw a moving differential.
     - A
     - A dummy wordline with a full row's load; SAE at its far end's fall.
     - Locked row bitline_differential; own rows dr4_dwl_off_at_sae and dr4_dwl_off_at_sae_replica
       (far end below 10 % of VDD at each SAE rise), on the march.
   * - DR-5
     - After layout the replica slice would stay schematic while the array slices are extracted.
     - A
     - One layout script draws both slices, the replica's offset capacitor the only change.
     - signoff/colslice.toml; every deck of the macro takes both extracted slices (layout keys in
       signoff/parts/slice.toml): march, read, recal, sweep, offset and repoffset in CI.
   * - DR-6
     - The flip checks stopped at c; a wrong read was never rewritten; any flip sent the code to 7.
     - A
     - Rewrite after a wrong read; re-read at c, read twice at c+1; a flip holds c with CAL_FAIL.
     - tests/rtl/tb_fp_cal.sv (69 checks) and the logic bench around the model (logic_bench).
   * - DR-7
     - delvto cannot age a kit PMOS without erasing its mismatch draw.
     - A
     - A 50 mV source in series with the aged pull-up's gate (Vage), the kit device untouched.
     - Own rows aging_shift (50 +- 2 mV) and aging_keeps_mismatch.
   * - DR-8
     - About 30 whole-macro transients would not fit CI's time.
     - B
     - Every whole-macro figure rides on the march; eight whole-macro runs in CI.
     - README, run times.
   * - DR-9
     - 22 kit flops clocked every cycle and 17 StrongARMs left no energy margin.
     - B
     - D flops clock-gated by CEN.WEN; the replica SA fires only on replica reads; fp_cal's clock
       gated after CAL_DONE.
     - Locked row energy_per_read on the march at tt. Open: see R9.
   * - DR-10
     - 8 mV of offset spent on the input pair alone; the latch added up to 17 mV.
     - B
     - Pair, latch NMOS and latch PMOS areas split and written beside the devices.
     - Locked row sa_offset_sigma, 50 samples at five corners.
   * - DR-11
     - 272 cells at 0.6 nA and the periphery reached the 0.3 uA standby stretch.
     - B
     - Cells at most 0.5 nA, periphery at most 0.13 uA.
     - Stretch row standby_leakage on the march at ff. Open: see R10.
   * - DR-12
     - dv_sense_mv as a magnitude counted a read gone the wrong way as margin.
     - B
     - The differential is signed by the expected bit.
     - tests/test_fp_post.py, test_march_wrong_sign_differential_is_negative.

2. Review of the calibration search
-----------------------------------

A second reading of the plan worked the search and the port table through four cases.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - Case 1
     - A flip caused by the reads at c+1 went unseen.
     - A
     - fp_cal reads all four cells twice at c+1; a wrong result there is a flip.
     - tb_fp_cal "late flip at c+1"; logic bench.
   * - Case 2
     - A marginal re-read at c was taken for a flip.
     - A
     - A wrong re-read is read once more at c+1; allowed once, 63 cycles worst (with the unused read after each rewrite, doc/notes.md 3.14).
     - tb_fp_cal "marginal re-read at c", "two marginal re-reads", "worst with marginal"; logic bench.
   * - Case 3
     - An array access in test mode could overwrite the word read.
     - A
     - fp_cal's tm_act, retimed, takes ARE low; write and sense enables split for array and replica.
     - Bench recal (three writes tried in test mode); own rows dr3_recal_errors, dr3_no_stray_reads.
   * - Case 4
     - Replica reads fired the array's sense amplifiers and moved Q.
     - A
     - SAE_A = SAE.ARE and SAE_R = SAE.REN through matched gates.
     - Bench recal; own row dr3_q_held.

3. Review of the first cut
--------------------------

The first cut's waveforms and netlists were read, and a 900 ns whole-macro run at tt and a deck of
fp_cal's path alone were run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - R1
     - The adc bridges' band between two thresholds gave two falling edges a CLK fall: fp_cal stepped
       twice and the search failed through every code.
     - A
     - One bridge threshold at VDD/2.
     - Locked rows function_typical and cal_cycles on the march; the cycle count of the macro at tt
       against the RTL bench's count for a pass at code 0 (24).
   * - R2
     - CAL_DONE and CAL_FAIL had two kit drivers each; DONEQ never took a 1.
     - A
     - Internal nets renamed CAL_DN and CAL_FL; every net of the SPICE levels checked for two
       kit-cell outputs.
     - Locked row function_typical (the march calibrates and serves its accesses).
   * - R3
     - XSPICE cut trtol to 1 and a 0.2 ns print step forced time points: 1,761 s for 700 ns.
     - A
     - xtrtol=7 and a 2 ns print step in every whole-macro deck.
     - README, run times.
   * - R4
     - read, cal and recal ran outside CI, so three locked rows were never judged.
     - A
     - The march is one command bench carrying every whole-macro figure and the replica sweep; read
       and recal run in CI; the driver follows CAL_DONE.
     - signoff/fatpulse.toml judges every locked row.
   * - R5
     - One code step is 100-170 mV of bitline; the search stops at code 0 and tracks nothing.
     - A
     - Built (attempt 4, doc/notes.md 1.11): a 47 fF MIM from each bitline to VSS in both slices,
       drawn above the slice under a VSS plane on TopMetal1, and the replica's offset MIM resized to
       keep D at 85-102 mV. On the extracted slices code 0 fails at all five corners and the shortest
       pass is 2 (1 at fs), with steps of 8-35 mV. Attempts 1-3 (doc/notes.md 1.8, 1.9) were
       studies; at tt the replica path's threshold is D measured at the same instant: the sweep's
       differential at SAE_R's 50 % point reads right from about D - 32 mV (doc/notes.md 1.10).
     - Own row shortest_pass_in_range on the march's sweep at tt, ss and ff: met (2, 2 and 2 in the
       CI run of commit 5cf933c); runs/sweep.csv (make sweep) records every code at every corner.
   * - R6
     - A generated netlist presented as hand-written; stray files; two documentation folders.
     - B
     - spice/fp_array.tcl and xschem/fp_rowload.tcl beside their outputs; one doc/ folder.
     - make test-generated.
   * - R7
     - Files opened with long summaries and comments were paragraphs.
     - B
     - Restyled as the specification's Style section asks.
     - Reading.
   * - R8
     - BL and BLB stood 35-45 mV above VDD at the WL rise of a read after a write; the own row met
       only by being negative.
     - B
     - The DR-1 figure is now the larger distance from VDD on either side. The charge was the
       precharge and equaliser gates' coupling as PCH_N rose (doc/notes.md, 2.6): precharge devices
       0.3u, equaliser removed.
     - Own row dr1_precharge_after_write on the march (10.6 mV at tt, signoff sim, schematic); slice
       bench row slice_precharge_recovery.
   * - R9
     - Energy per read 3.60 pJ at tt against 3 pJ.
     - A
     - Split per block measured (benches/split.sp, doc/notes.md 8): slices 2.43 pJ and pulse
       generator 0.85 pJ of 4.48 pJ at tt with the slices extracted. Attempt 2: the pair's dummy rows
       moved from TAIL to VSS, 27 fJ less a firing (doc/notes.md 2.7). R5's smaller swing and a lighter
       pair are not built.
     - Locked row energy_per_read: open (signoff/pending).
   * - R10
     - Standby 2.65 uA at ff 85 C against the 0.3 uA stretch; the periphery draws about 2.3 uA.
     - B
     - Tally per block at ff 85 C from the split bench (doc/notes.md 8): 2.74 uA, of which the 34 kit
       flops 0.79, the wordline drivers 0.51, the slices 0.48 and the cells 0.35 uA. Tally per
       device (doc/notes.md 8.4). Built: the 27 load-matching NOR3s with two stack PMOS off (2.685
       -> 2.651 uA, split bench at ff). Not built: the wordline drivers' output PMOS (on the WL rise
       path) and latches for the input flops (about 0.13 uA, input timing changes).
     - Stretch row standby_leakage (gates nothing): 2.68 uA at ff; signoff/pending standby_leakage.

4. Review of the revised plan
-----------------------------

One reader checked the revised plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - RV-1
     - 1,280 whole-macro cycles would take 107 minutes on a 2-core machine.
     - A
     - Whole-macro rows at tt, ss, ff and two mismatch samples at fs; sweep and model runs inside the
       march's command bench; fs and sf marches outside CI.
     - README, run times and CPU-minutes.
   * - RV-2
     - Code steps shorter than the wordline's edges.
     - A
     - As R5.
     - As R5; steps under 20 mV remain at some codes (doc/notes.md 1.11).
   * - RV-3
     - Model agreement only at ss leaves 3 ns of the path without a per-corner parameter.
     - A
     - model_agreement on the march at tt, ss and ff, its parameters from block runs at each corner.
     - Locked row model_agreement: the march runs the block runs and the model (benches/readpath.sp,
       benches/post/fp_agree.py); 1.65, 3.85 and 0.92 % at tt, ss and ff against the CI march logs of
       commit 7fa2bf0 (doc/notes.md 10).
   * - RV-4
     - A test-mode sweep after the march would see fp_cal's clock gated.
     - B
     - None needed: the gate opens on run or TM_EN, and the sweep is a block run.
     - Bench recal (test mode after calibration).
   * - RV-5
     - The replica's own mismatch can move the calibrated code up one step.
     - A
     - Flip budget t_flip(aged 3-sigma cell, fs) >= t_pw(shortest pass + 3).
     - Locked rows march_mismatch_errors and march_mismatch_flips (two samples at fs).

5. Review of the landed corners, model and layout
-------------------------------------------------

A second review read the landed design's slice extraction, pulse generator, macro, datasheet and notes,
and measured the split bench at tt and a charge tally by device group on a clean clone. RV-13's
records are built in part and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - RV-6
     - Trimming each group of the 4.42 pJ read to what its rows allow sums to 3.07-3.20 pJ, over the
       3 pJ limit.
     - A
     - Built: the slices drive the Q pins (kit Q buffers removed), the input pair 2 x 3.5u a side in
       place of 2 x 6u, the output stage and Q driver at minimum, and the pulse generator's start
       rebuilt from stacked inverters and a gate on RD or WR. Split bench at tt 4.415 -> 3.651 pJ
       (doc/notes.md 8.6, with a floor of about 3.3 pJ for this architecture, group by group).
     - Locked row energy_per_read: 3.78 pJ in the march at tt (CI run of b37f810; 4.48 pJ before),
       missed, in signoff/pending with four attempts; split bench.
   * - RV-7
     - An SR latch straight on SN/RN would move D with the previous decision by its 19 mV of
       hysteresis.
     - A
     - Two inverters a side at minimum stay between the StrongARM and the NAND SR latch; repoffset
       measures D after a firing that leaves the latch at 1 and again at 0.
     - Row replica_offset from both states at five corners: 83.8-98.8 mV, the two states within
       0.7 mV (CI run of b37f810).
   * - RV-8
     - Without the late-set delay cells an unarmed read at ff fires SAE_A while the runt wordline is
       still falling.
     - A
     - One dlygate4sd3 kept. The new start runs the whole-macro read and recal benches at every
       corner (doc/notes.md 8.5, 8.6).
     - Row unarmed_read_senses, 307-462 ps at five corners (CI run of b37f810); planted fault
       pulsegen_no_late_set; read at ss (CI) and ff, recal at tt (CI), ss, ff, fs and sf: 0 errors.
   * - RV-9
     - If the dummy row's load match ran ahead of the array's, DWLF would fall first and the own rows
       would pass with the bitlines still moving.
     - A
     - The dummy row stays an upper bound of an array row's load (13.4 um of gate all in inversion
       against 4.8 um, half of it overlap only), kept while the array's loads are estimates; DWLF
       falls about 30 ps after the array row's far end at tt (doc/notes.md 3.11). The march samples
       the selected array row's far end at every SAE_A rise.
     - Own row rv9_wl_off_at_sae (at most 10 % of VDD) at tt, ss, ff: 0.002, 0.004 and 0.005 %
       (CI run of 99be9e8); own rows dr4_dwl_off_at_sae*.
   * - RV-10
     - The extracted slice carried 24.2 fF of wiring on BL against 19.0 fF on BLB and unequal
       couplings inside the StrongARM: a mean offset of -12 to -21 mV.
     - B
     - True and complement tracks drawn over the same span, SAE and rail stubs twinned, VSS shields
       beside X and Y. The systematic offset was traced coupling by coupling (doc/notes.md 2.11).
     - Own row sa_offset_mean: -0.61 to -0.87 mV at five corners (50 samples, extracted, CI run of
       b37f810). BL and BLB are 20.96 and 19.65 fF, 1.32 fF apart against 1 fF: signoff/pending
       bl_blb_wiring.
   * - RV-11
     - Bitline capacitance is not cheap in energy: the restore is C x VDD x dV.
     - B
     - Weighed, not built: the bitline group's floor is about 0.12 pJ with the capacitors, so a weaker
       cell saves at most about 0.09 pJ (doc/notes.md 8.6).
     - Split bench's bitline group: 0.173 pJ at tt.
   * - RV-12
     - The model calibrates one code below the transistors at tt, ss and ff.
     - A
     - The model's threshold d_mv is the replica path's decision on the model's line, taken from the
       transistors' replica sweep at the same corner (midway between the last failing and the first
       passing code's pulse), not repoffset's D (doc/notes.md 3.10).
     - Own row rv12_model_code (model's code less the transistors', 0) at tt, ss, ff: 0 at all
       three (CI run of 99be9e8); make model-cal against the transistors' sweep (runs/model_cal.csv).
   * - RV-13
     - The flip checks never act on transistors: no cell came near flipping.
     - B
     - No change to the design; the margins are measured as records outside CI. The flip margin is
       recorded: with the bitline floating no flip up to a shift equal to the supply; held at VDD,
       the first flips at 0.60 V of shift (1.08 V, fs); at 50 mV none down to 0.30 V (doc/notes.md
       1.12, datasheet 4.6). make vmin is built, its record not yet made on the current read path
       deck; the whole-macro marches at the lowest passing supply are not run.
     - make flipmargin (runs/flipmargin.csv, commit 8ac7e89); signoff/pending flip_margin_records.

6. Findings of the project's own benches
----------------------------------------

These faults were found by the whole-macro and block benches while the review's fixes were built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 4 26 32

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by, status
   * - B1
     - A read after an idle cycle fired no wordline: the pulse generator's line started before RD had
       settled through the array gate.
     - A
     - The line starts from DCK = CLK delayed . (RD + WR), so it waits for RD itself (doc/notes.md
       8.5); before, it started after gates matched to the ARE to RD path.
     - Bench recal (a read after three idle cycles); own rows dr3_*.
   * - B2
     - ARE rose up to 0.8 ns into a cycle when calibration or test mode ended; a read fired SAE_A on
       unread bitlines or lost its pulse.
     - A
     - ARE is one flop on CLKI.
     - Bench recal (reads right after recalibration and after test mode); own rows dr3_*.
   * - B3
     - Array accesses in the first two cycles of test mode were served.
     - A
     - TM_EN enters the array gate's flop directly.
     - Bench recal (writes tried from the first test-mode cycle); own row dr3_recal_errors.
   * - B4
     - With mismatch at fs a code-0 pulse can be too short to arm SAE_R; the replica slice then holds
       its previous decision, which fp_cal takes as a read. The array path shows the same: in mismatch
       sample 1 at fs (CI run of 8d77360) the read path's code-0 read did not fire SAE_A (model bench).
       The array reads at code 0 only in test mode, since the calibrated code is at least 1.
     - B
     - Built: ARM is also set two delay cells after WLEN has risen and fallen (fp_pulsegen), so a read
       that never arms senses with its wordline off, 0.71-1.10 ns after an armed read would have at
       the five corners; t_pw moved by at most 1.9 ps. In mismatch sample 1 at fs the model bench's
       code-0 read, unarmed and with a runt WLEN, was sensed so (also in the CI run of fff5578). The
       model bench's read path keeps unarmed reads out of the model's delays. Cost: 0.15 pJ a read
       at tt and 43 nA of standby at ff (CI runs of 25d180a and fff5578). doc/notes.md 3.8.
     - pulsegen row unarmed_read_senses (the far end held low in a read at code 0) at the five
       corners; planted fault tests/faults/pulsegen_no_late_set.patch; march.sweep_unfired,
       march.path_unarmed; tests/test_fp_agree.py, tests/test_samples_ctl.py.
   * - B5
     - The first read at a new code carries more differential than the next ones.
     - B
     - None yet; the search reads each code four times.
     - doc/notes.md; signoff/pending.
   * - B6
     - With the slices extracted a whole-macro deck can stop on "timestep too small" (truncation-error
       control, cause not found): the march at ff (CI run of 880b731) and mismatch sample 1 at fs at
       720.419 ns (CI runs of 7fa2bf0 and 8d77360), which loses every figure of the run.
     - B
     - The march, read and recal benches (benches/march.py) run such a deck again with 1e-17 F node
       shunts, and once more with half its largest time step as well when that collapses too, and
       print step_reruns. The cause is open.
     - march.step_reruns, read.step_reruns, recal.step_reruns; tests/test_march_reruns.py;
       doc/notes.md 7.4; signoff/pending deck_time_step.
   * - B7
     - Method trap at reltol 1e-3 missed SAE_R firings at codes 0 and 1 that gear at 1e-3 and both
       methods at 1e-4 fire, and so calibrated mismatch sample 1 at fs to code 3.
     - C
     - The decks keep gear.
     - Replica sweeps at tt, ff and both fs samples with each setting (doc/notes.md 7.4).
   * - B8
     - A replica read right after a replica write lost 6-17 ps of pulse, so the search held one code
       above its sweep at ff and tt, 1.08 V.
     - B
     - REN and RWE retimed on CLKI.
     - Rows read_pulse_history, cal_code_*_low_supply; doc/notes.md 3.13.
