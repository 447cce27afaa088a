Second review of the plan: the cases that held
==============================================

Cases found by reading the plan and the specification, entered here in the project's own words. The
project's whole review table, with the first review's DR-1..DR-12, is docs/review.md.

1. **A flip caused by the reads at the code to be used went unseen.** After four right reads at c+1,
   nothing read the cells again, so a cell that the c+1 pulse flipped after its sense amplifier had
   decided was never found. Held. fp_cal now reads all four cells a second time at c+1 and takes a wrong
   result there as a flip (CAL_FAIL, code c). Test: tests/rtl/tb_fp_cal.sv, case "late flip at c+1".

2. **A marginal re-read at c was taken for a flip.** fp_cal sees only rep_q, so one wrong re-read of a
   cell whose margin at c is within noise of D ended the search in CAL_FAIL without the guard step.
   Held. A wrong re-read at c is now read once more at c+1: wrong again is a flip; right means c did not
   pass, and the search goes on at c+1. This is allowed once, so that the worst count stays bounded
   (58 cycles from reset release, within 64); a second one is taken as a flip. ngspice transients have
   no device noise, so the case is shown in the logic bench only: cases "marginal re-read at c", "two
   marginal re-reads" and "worst with marginal".

3. **An array access in test mode could overwrite the word read.** CAL_DONE stays high in test mode, so
   ARE let array accesses through while fp_cal rewrote the replica with the one shared write enable.
   Held. fp_cal raises tm_act from the cycle it sees TM_EN until the cycle after the last replica
   operation; retimed, it takes ARE low (ARE = CEN_q.CAL_DONE_q.RST_q.!TM_q), and the write and sense
   enables are split into array and replica ones. Array accesses in test mode are ignored (Q holds).
   Bench: benches/recal.sp tries six writes in test mode; rows dr3_recal_errors and dr3_no_stray_reads.

4. **Replica reads fired the array's sense amplifiers.** One SAE went to all seventeen slices, so every
   replica read (recalibration, test mode) put the array StrongARMs' offsets on Q. Held. fp_pulsegen
   gives SAE_A = SAE.ARE and SAE_R = SAE.REN through matched gates. Bench: benches/recal.sp samples Q on
   every CLK rise from the first read to the final reads; row dr3_q_held.
