# Review table

Each finding of the design review of the architecture (DR-1..DR-12) and each case of the second review,
with the bench, row or test that covers it now and its latest result. "Result" names the run; where a
part is not built, it says so. Rows named here are in signoff/parts/*.toml (own rows) or the locked
limits (signoff/fatpulse.limits.toml).

| finding | covered by | status |
|---|---|---|
| DR-1 untimed write driver | fp_pulsegen orders WL fall, WDE fall, PCH_N fall (benches/pulsegen.sp, write-cycle order); fp_colslice's driver has no path with WDE low; the march writes row 15 and then reads row 0 with opposite data; own rows `dr1_precharge_after_write` (march.bl_precharge_mv <= 20 mV) and `slice_precharge_recovery` | see README, results table |
| DR-2 calibration outputs move with the operation | rtl/fp_cal.sv moves at CLK fall; kit flops retime at CLK rise (spice/fp_macro.spice); d_cosim delay 50 ps and bridge edges 80 ps set; own row `dr2_code_settled` (cal.code_margin_ns >= 0.1, benches/long.toml); locked row cal_code (outside CI, signoff/pending) | see README |
| DR-3 nothing blocked the array | ARE = CEN_q.CAL_DONE_q.RST_q.!TM_q gates rows, array WDE and array SAE (fp_macro, fp_pulsegen); benches/recal.sp; own rows `dr3_recal_errors`, `dr3_q_held`, `dr3_no_stray_reads` (benches/long.toml, outside CI) | see README |
| DR-4 SAE while the wordline is high | dummy wordline (fp_rowdec, fp_rowload) and SAE at its far end's fall (fp_pulsegen); own rows `dr4_dwl_off_at_sae` (march, in CI) and `dr4_dwl_off_at_sae_replica` (cal, benches/long.toml), far end below 10 % of VDD | see README |
| DR-5 replica slice not extracted | one slice schematic pair (fp_colslice, fp_repslice with one added device); layout not built | layout not built: signoff/pending |
| DR-6 flip checks stopped short | rtl/fp_cal.sv; tests/rtl/tb_fp_cal.sv cases pass at 0, pass at 6, flip at c+1, flip at c, no pass, with codes, CAL_FAIL and cycle counts | 69 checks pass (make test-rtl) |
| DR-7 aging through delvto | Vage sources in fp_cell; benches/aging.sp; own rows `aging_shift` (50 +- 2 mV at tt) and `aging_keeps_mismatch` (sigma over 10 samples) | aging.dvth_mv = 50.0 mV at tt; aged-device sigma 6.6 mV (10 samples), schematic |
| DR-8 CI time | README lists each full-macro bench's run time from the run that made it | missed: about 20 thread-minutes a whole-macro run (budget 8); read, cal and recal run outside CI (benches/long.toml, `make long-benches`), listed in signoff/pending |
| DR-9 energy split | D flops clock-gated by CEN.WEN (kit lgcp), fp_cal's clock gated after CAL_DONE, replica SA fires only on replica reads; locked row energy_per_read | see README |
| DR-10 offset split | fp_colslice sizes (pair 2 x 6u/0.13u a side, latch NMOS 4u/0.25u ng=2, latch PMOS 1u/0.4u); locked row sa_offset_sigma, 50 samples at five corners | sigma 5.4-6.9 mV (signoff sim offset, 50 samples a corner, schematic) |
| DR-11 leakage split | locked stretch row standby_leakage | cell leakage 1.28 nA at ff 85 C against 0.5 nA (cellread, schematic): missed, signoff/pending |
| DR-12 unsigned bitline figure | benches/post/fp_post.py signs BL-BLB by the expected bit; tests/test_fp_post.py::test_march_wrong_sign_differential_is_negative | passes (make test-post) |
| second review 1: flip by the c+1 reads | fp_cal re-reads all four cells at c+1; tb_fp_cal case "late flip at c+1" | passes |
| second review 2: marginal re-read at c | fp_cal reads that cell at c+1 (once); tb_fp_cal cases "marginal re-read at c", "two marginal re-reads", "worst with marginal" (58 cycles) | passes |
| second review 3: array access in test mode | ARE includes !TM_q (fp_cal's tm_act, retimed); fp_drv MODE 5 attempts writes in test mode; own rows `dr3_recal_errors`, `dr3_no_stray_reads` | see README |
| second review 4: replica reads fire the array SAs | SAE_A = SAE.ARE and SAE_R = SAE.REN, matched gates (fp_pulsegen); own row `dr3_q_held` | see README |
