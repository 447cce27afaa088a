# ----------------------------------------------------------------------------------------------------
# test_samples_ctl.py: the decks' sampling on known waveforms
# ----------------------------------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import fp_agree  # noqa: E402
import fp_post  # noqa: E402
import sweep_csv  # noqa: E402

T = 20e-9


def waveforms(drop=()):
    """Sources on the macro's node names: CLK as the bench's; RST_N released at 65 ns, CAL_DONE at
    500 ns, the first access at 700 ns, FIN at 2.1 us; three replica reads at 105, 125 and 145 ns with
    WLEN 1.025 ns and CODEQ0 0.325 ns after the first one's CLK rise; CAL_CODE = 5; 32 SAE_A pulses at
    the read cycles of the march; BL 1.15 V and BLB 1.05 V on every column; every Q at 0; every cell
    holding the checkerboard; a 1 uA load on VDD."""
    lines = ["* known waveforms", "vdd VDD 0 1.2", "iload VDD 0 dc 1u",
             "vclk CLK 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)",
             "vrst RST_N 0 pwl(0 0 65n 0 65.1n 1.2)",
             "vdone CAL_DONE 0 pwl(0 0 500n 0 500.1n 1.2)", "vcen CEN 0 pwl(0 0 700n 0 700.1n 1.2)",
             "vfin FIN 0 pwl(0 0 2100n 0 2100.1n 1.2)", "vmark MARK 0 0",
             "vcc0 CAL_CODE0 0 1.2", "vcc1 CAL_CODE1 0 0", "vcc2 CAL_CODE2 0 1.2",
             "vdwl xm.dwlf 0 0.06", "vwl0 xm.wl0 0 pulse(0 1.2 706n 50p 50p 1n 20n)"]
    replica = [105.05, 125.05, 145.05]
    lines.append("vsaer xm.sae_r 0 pwl(0 0 " + " ".join(
        f"{t + 2}n 0 {t + 2.1}n 1.2 {t + 10}n 1.2 {t + 10.1}n 0" for t in replica) + ")")
    lines.append("vwlen xm.wlen 0 pwl(0 0 " + " ".join(
        f"{t + 1}n 0 {t + 1.05}n 1.2 {t + 1.5}n 1.2 {t + 1.55}n 0" for t in replica) + ")")
    lines.append(f"vcq0 xm.codeq0 0 pwl(0 0 {replica[0] + 0.3}n 0 {replica[0] + 0.35}n 1.2)")
    lines += [f"v{s} xm.{s} 0 0" for s in ("codeq1", "codeq2", "rselq0", "rselq1", "rselq2", "rselq3")]
    starts = [705e-9 + (16 + k if k < 16 else 32 + k) * T for k in range(32)]
    pulses = " ".join(f"{t + 2e-9:.4e} 0 {t + 2.1e-9:.4e} 1.2 {t + 10e-9:.4e} 1.2 {t + 10.1e-9:.4e} 0" for t in starts)
    lines.append(f"vsae xm.sae_a 0 pwl(0 0 {pulses})")
    # DWLF at 0.06 V, high from 1.0 to 1.5 ns of each array read; the read row's far end at 0.024 V,
    # high from 0.9 to 1.4 ns; 50 ps edges
    def high(ts, on, off, low):
        return " ".join(f"{t + on * 1e-9:.5e} {low} {t + (on + 0.05) * 1e-9:.5e} 1.2 {t + off * 1e-9:.5e} 1.2 "
                        f"{t + (off + 0.05) * 1e-9:.5e} {low}" for t in ts)
    lines = [line for line in lines if not line.startswith("vdwl ")]
    lines.append(f"vdwl xm.dwlf 0 pwl(0 0.06 {high(starts, 1.0, 1.5, 0.06)})")
    for r in range(16):
        lines.append(f"vwlf{r} xm.xarr.wl{r}_15 0 pwl(0 0.024 {high([starts[r], starts[r + 16]], 0.9, 1.4, 0.024)})")
    for c in range(16):
        lines += [f"vbl{c} xm.bl{c} 0 1.15", f"vblb{c} xm.blb{c} 0 1.05", f"vq{c} Q{c} 0 0"]
        lines += [f"vc{r}_{c} xm.xarr.xr{r}c{c}.q 0 {1.2 if (r + c) % 2 == 0 else 0}" for r in range(16)]
    lines = [line for line in lines if line.split()[1] not in drop]
    return "\n".join(lines + [".tran 0.2n 2.2u"]) + "\n"


def run_march(tmp_path, drop=(), stops=False, log=None):
    """The march deck's .control on the known waveforms, without its stops unless `stops`; ngspice's
    output is appended to the list `log` where one is given."""
    deck = (ROOT / "benches" / "march.sp").read_text()
    control = deck[deck.index("\n.control\n") + 1:].replace("$ROOT", str(ROOT))
    if not stops:
        control = re.sub(r"(?m)^stop when .*\n", "", control)
    path = tmp_path / "march_known.sp"
    path.write_text(waveforms(drop) + control)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    if log is not None:
        log.append(done.stdout + done.stderr)
    return fp_post.march(fp_post.parse(done.stdout + done.stderr))


def test_march_sampling_known_answer(tmp_path):
    got = run_march(tmp_path)
    # Q at 0 everywhere: wrong where the expected bit is 1, half of 32 reads x 16 columns.
    assert got["errors"] == 256
    # The cells hold the checkerboard through both passes: right after pass 0, all wrong after pass 1.
    assert got["flips"] == 256
    # BL - BLB = +100 mV: +100 where the bit is 1, -100 where it is 0 (signed, DR-12).
    assert got["dv_sense_mv"] == pytest.approx(-100.0, abs=0.5)
    assert got["bl_precharge_mv"] == pytest.approx(150.0, abs=0.5)
    assert got["dwl_at_sae_pct"] == pytest.approx(5.0, abs=0.05)
    assert got["dwl_at_sae_replica_pct"] == pytest.approx(5.0, abs=0.05)
    # 1 uA over a 20 ns read cycle at 1.2 V; the same current with the clock stopped
    assert got["e_read_pj"] == pytest.approx(0.024, abs=2e-4)
    assert got["i_leak_ua"] == pytest.approx(1.0, abs=0.01)
    # CLK rises at 85..485 ns lie between the reset release and CAL_DONE
    assert got["cal_cycles"] == 21 and got["cal_code"] == 5
    assert got["code_margin_ns"] == pytest.approx(0.7, abs=0.01)
    # RV-9: the far end at 2 % of VDD at SAE_A; its fall through 0.12 V comes 45.9 ps into its 50 ps
    # edge (1.4459 ns), SAE_A's 50 % at 2.05 ns, and DWLF's (47.4 ps into its edge) at 1.5474 ns
    assert got["wl_at_sae_pct"] == pytest.approx(2.0, abs=0.01)
    assert got["wl_off_to_sae_ps"] == pytest.approx(604.1, abs=1.0)
    assert got["dwl_lag_ps"] == pytest.approx(101.5, abs=1.0)


def test_march_windows_at_trtol_1_until_cal_done(tmp_path):
    # The deck's own stops: 144 window stops, each deleted as it is met, the odd ones (1 ns before a
    # CLK rise) resuming at trtol 1 until CAL_DONE rises (500 ns), every other one at 7, then FIN
    # (2.1 us); the figures are those of the run without stops.
    log = []
    got = run_march(tmp_path, stops=True, log=log)
    windows = [(int(j), float(t), int(x)) for j, t, x in
               re.findall(r"(?m)^WINDOW (\d+) (\S+) xtrtol (\d+)$", log[0])]
    assert [j for j, _, _ in windows] == list(range(1, 145))
    for j, t, x in windows:
        k, closing = divmod(j - 1, 2)
        edge = 4e-9 + 20e-9 * k + 6e-9 * closing
        assert edge <= t < edge + 0.6e-9, (j, t)
        assert x == (1 if not closing and t < 500e-9 else 7), (j, t, x)
    assert sum(x == 1 for _, _, x in windows) == 25
    assert re.search(r"condition met: stop\s+when v\(fin\) > 0\.95", log[0], re.I)
    assert got["errors"] == 256 and got["flips"] == 256
    assert got["cal_cycles"] == 21 and got["cal_code"] == 5
    assert got["e_read_pj"] == pytest.approx(0.024, abs=2e-4)
    assert got["i_leak_ua"] == pytest.approx(1.0, abs=0.01)


def test_march_window_stops_are_the_first_debugs():
    # `delete N` removes window stop N only while no save, trace or other stop comes before the windows.
    deck = (ROOT / "benches" / "march.sp").read_text()
    control = deck[deck.index("\n.control\n") + 1:]
    debugs = re.findall(r"(?m)^\s*(save|stop|trace|iplot)\b(.*)$", control)
    assert debugs[:2] == [("stop", " when time > $&ton"), ("stop", " when time > $&toff")]
    assert re.search(r"(?m)^\s*delete \$&jstop$", control)


@pytest.mark.parametrize("signal", ["xm.sae_a", "xm.sae_r", "FIN", "RST_N", "xm.xarr.wl7_15", "xm.dwlf"])
def test_march_sampling_missing_signal_fails(tmp_path, signal):
    # A signal held at 0 leaves its samples out: the figures must not come out.
    with pytest.raises(fp_post.BadInput):
        run_march(tmp_path, drop=(signal,))


def sweep_waveforms(unfired=2, first_pass=2):
    """The replica sweep's nodes: read K (1..32) starts at the CLK rise at 85.05 + 20 K ns, at code
    (K-1) // 4 on cell (K-1) % 4; SAE_R fires in every read but read `unfired`; REPQ is high (a wrong
    read) until the reads of `first_pass` begin; the cells hold 0; RBLB - RBL = 0.2 V."""
    lines = ["* known sweep waveforms", "vdd VDD 0 1.2", "vclk CLK 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)",
             "vfin FIN 0 0", "vrbl RBL 0 1.0", "vrblb RBLB 0 1.2"]
    starts = {k: 85.05 + 20 * k for k in range(1, 33)}
    pulses = " ".join(f"{t + 2}n 0 {t + 2.1}n 1.2 {t + 8}n 1.2 {t + 8.1}n 0"
                      for k, t in starts.items() if k != unfired)
    lines.append(f"vsae SAE_R 0 pwl(0 0 {pulses})")
    for name, value in [("CODEQ0", lambda k: (k - 1) // 4 & 1), ("CODEQ1", lambda k: (k - 1) // 4 >> 1 & 1),
                        ("CODEQ2", lambda k: (k - 1) // 4 >> 2 & 1)] + [
                        (f"RSELQ{b}", lambda k, b=b: int((k - 1) % 4 == b)) for b in range(4)]:
        points = " ".join(f"{t - 1}n {1.2 * value(k)} {t - 0.9}n {1.2 * value(k)}" for k, t in starts.items())
        lines.append(f"v{name} {name} 0 pwl(0 0 {points})")
    lines.append(f"vrepq REPQ 0 pwl(0 1.2 {starts[4 * first_pass + 1] - 1}n 1.2 {starts[4 * first_pass + 1] - 0.9}n 0)")
    lines += [f"vc{i} xrep.xa{i}.q 0 0" for i in range(4)]

    # WLEN from 1 ns, 0.5 ns + 0.1 ns a code wide; the read row's far end 0.1 ns later and 0.05 ns
    # shorter; SN falls at 2.3 ns, RN stays high
    def pulse(start, width, keep=lambda k: True):
        return " ".join(f"{t + start:.3f}n 0 {t + start + 0.05:.3f}n 1.2 {t + start + width(k):.3f}n 1.2 "
                        f"{t + start + width(k) + 0.05:.3f}n 0" for k, t in starts.items() if keep(k))
    lines.append(f"vwlen WLEN 0 pwl(0 0 {pulse(1, lambda k: 0.5 + 0.1 * ((k - 1) // 4))})")
    for i in range(4):
        lines.append(f"vrwlf{i} xrep.rwlf{i} 0 pwl(0 0 "
                     f"{pulse(1.1, lambda k: 0.45 + 0.1 * ((k - 1) // 4), lambda k, i=i: (k - 1) % 4 == i)})")
    dips = " ".join(f"{t + 2.3}n 1.2 {t + 2.4}n 0 {t + 8}n 0 {t + 8.1}n 1.2" for t in starts.values())
    lines += [f"vsn xsr.SN 0 pwl(0 1.2 {dips})", "vrn xsr.RN 0 1.2"]
    return "\n".join(lines + [".tran 0.2n 800n"]) + "\n"


def sweep_samples(tmp_path, **kwargs):
    deck = (ROOT / "benches" / "repsweep.sp").read_text()
    control = deck[deck.index("\n.control\n") + 1:].replace("$XTRTOL", "7")
    control = re.sub(r"(?m)^stop when .*\n", "", control)
    path = tmp_path / "sweep_known.sp"
    path.write_text(sweep_waveforms(**kwargs) + control)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return fp_post.parse(done.stdout + done.stderr)


def run_sweep(tmp_path, **kwargs):
    return fp_post.sweep(sweep_samples(tmp_path, **kwargs))


def test_sweep_sampling_known_answer(tmp_path):
    got = run_sweep(tmp_path)
    assert got == {"shortest_pass": 2, "sweep_pass_mask": 0b11111100, "sweep_unfired": 1}


def test_sweep_sampling_unfired_read_fails_its_code(tmp_path):
    # Read 10 is at code 2: without SAE_R it decides nothing, so code 2 fails and 3 is the shortest pass.
    assert run_sweep(tmp_path, unfired=10)["shortest_pass"] == 3


def test_sweep_sampling_delays_and_widths(tmp_path):
    # Read 6 (code 1) has no SAE_R: its code's SAE_R and decision come from the other three reads.
    rows, shortest = sweep_csv.code_rows(sweep_samples(tmp_path, unfired=6))
    assert shortest == 2
    for code, row in rows.items():
        assert row["t_pw"] == pytest.approx((0.5 + 0.1 * code) * 1e-9, abs=0.02e-9)
        assert row["t_rwl"] == pytest.approx((0.45 + 0.1 * code) * 1e-9, abs=0.02e-9)
        assert row["t_sae"] == pytest.approx(2.05e-9, abs=0.02e-9)
        assert row["t_dec"] == pytest.approx(2.35e-9, abs=0.02e-9)
        assert row["t_q"] == pytest.approx(2.35e-9, abs=0.02e-9)
        assert row["dv"] == pytest.approx(0.2, abs=1e-6)
        assert row["fired"] == (3 if code == 1 else 4)


def flip_samples(tmp_path, cross=None, rwl_drop=False):
    """The held-RWL deck's nodes: the far-end RWL0 rises through VDD/2 at 6 ns (and falls at 50 ns when
    `rwl_drop`); Q and QB of cell 0 swap over 0.2 ns from `cross` - 0.1 ns, or hold 0."""
    rwl = "pwl(0 0 5.95n 0 6.05n 1.08" + (" 50n 1.08 50.1n 0)" if rwl_drop else ")")
    lines = ["* known flip waveforms", "vdd VDD 0 1.08", f"vrwl xrep.rwlf0 0 {rwl}"]
    if cross is None:
        lines += ["vq xrep.xa0.q 0 0", "vqb xrep.xa0.qb 0 1.08"]
    else:
        lines += [f"vq xrep.xa0.q 0 pwl(0 0 {cross - 0.1}n 0 {cross + 0.1}n 1.08)",
                  f"vqb xrep.xa0.qb 0 pwl(0 1.08 {cross - 0.1}n 1.08 {cross + 0.1}n 0)"]
    deck = (ROOT / "benches" / "repflip.sp").read_text()
    path = tmp_path / "flip_known.sp"
    path.write_text("\n".join(lines + [".tran 1n 105n"]) + "\n" + deck[deck.index("\n.control\n") + 1:])
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return fp_post.parse(done.stdout + done.stderr)


def test_flip_sampling_known_answer(tmp_path):
    got = fp_post.flip(flip_samples(tmp_path, cross=30.1))
    assert got["flipped"] == 1 and got["t_flip_ns"] == pytest.approx(24.1, abs=0.01)
    assert got["flip_window_ns"] == pytest.approx(99.0, abs=0.01)


def test_flip_sampling_no_flip(tmp_path):
    assert fp_post.flip(flip_samples(tmp_path)) == {"flip_window_ns": 99.0, "flipped": 0, "t_flip_ns": None}


def test_flip_sampling_rwl_not_held_fails(tmp_path):
    with pytest.raises(fp_post.BadInput):
        fp_post.flip(flip_samples(tmp_path, rwl_drop=True))


def path_waveforms(drop=(), late_q=None, unarmed=()):
    """The read path deck's nodes: read K (1..8) at the CLK rise at 5.05 + 20 K ns (50 % points), code
    K - 1: WLEN from 1.0 ns for 0.2 + 0.05 (K - 1) ns, SAE_A 0.3 ns after WLEN falls, SN (odd reads) or
    RN (even reads) falling 0.4 ns after SAE_A, Q0 moving 0.7 ns after that (rising in odd reads), and
    BL - BLB = 1.5 mV/ps x (t_pw - 50 ps), signed by the read's bit. The dummy-wordline detector's
    output xpg.dwlfn falls 0.1 ns after WLEN rises and rises 0.2 ns after it falls, to 0 V, or to 0.9 V
    in the `unarmed` reads, whose SAE_A comes 0.8 ns after WLEN falls. Read `late_q` moves Q0 0.5 ns later. Every 50 % point lies in the middle of a 50 ps
    edge."""
    lines = ["* known read path waveforms", "vdd VDD 0 1.2", "vclk CLK 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)"]
    reads = {k: 5.05 + 20 * k for k in range(1, 9)}

    def edge(t, before, after):
        return f"{t - 0.025:.4f}n {before} {t + 0.025:.4f}n {after}"

    wlen, sae, sn, rn, q, bl, blb, det = [], [], [], [], [], [], [], []
    level = 0.0
    for k, tck in reads.items():
        pw = 0.2 + 0.05 * (k - 1)
        on, off = tck + 1.0, tck + 1.0 + pw
        tsae = off + (0.8 if k in unarmed else 0.3)
        dip = 0.9 if k in unarmed else 0.0
        det += [edge(on + 0.1, 1.2, dip), edge(off + 0.2, dip, 1.2)]
        tdec = tsae + 0.4
        tq = tdec + 0.7 + (0.5 if k == late_q else 0.0)
        wlen += [edge(on, 0, 1.2), edge(off, 1.2, 0)]
        # SAE_A's 10 % point lies 20 ps before its 50 % point on this 50 ps edge
        sae += [edge(tsae, 0, 1.2), edge(tck + 10, 1.2, 0)]
        (sn if k % 2 else rn).extend([edge(tdec, 1.2, 0), edge(tck + 10, 0, 1.2)])
        new = 1.2 if k % 2 else 0.0
        q.append(edge(tq, level, new))
        level = new
        dv = 1.5 * (pw * 1e3 - 50) * 1e-3
        low = 1.2 - dv
        bl.append(f"{tck - 5:.4f}n {1.2 if k % 2 else low} {tck + 10:.4f}n {1.2 if k % 2 else low}")
        blb.append(f"{tck - 5:.4f}n {low if k % 2 else 1.2} {tck + 10:.4f}n {low if k % 2 else 1.2}")
    for name, points, start in [("WLEN", wlen, 0), ("SAE_A", sae, 0), ("xs0.sn", sn, 1.2), ("xs0.rn", rn, 1.2),
                                ("Q0", q, 0), ("BL", bl, 1.2), ("BLB", blb, 1.2), ("xpg.dwlfn", det, 1.2)]:
        if name in drop:
            lines.append(f"v{name.replace('.', '_')} {name} 0 {start}")
        else:
            lines.append(f"v{name.replace('.', '_')} {name} 0 pwl(0 {start} {' '.join(points)})")
    return "\n".join(lines + [".tran 0.05n 176n"]) + "\n"


def path_params(tmp_path, **kwargs):
    deck = (ROOT / "benches" / "readpath.sp").read_text()
    path = tmp_path / "path_known.sp"
    path.write_text(path_waveforms(**kwargs) + deck[deck.index("\n.control\n") + 1:])
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return fp_agree.path_params(fp_post.parse(done.stdout + done.stderr))


def test_path_sampling_known_answer(tmp_path):
    got = path_params(tmp_path)
    for code in range(8):
        assert got[f"t_pw_ns_{code}"] == pytest.approx(0.2 + 0.05 * code, abs=0.002)
    assert got["t_decode_ns"] == pytest.approx(1.0, abs=0.002)
    assert got["t_dwl_ns"] == pytest.approx(0.3, abs=0.002)
    assert got["t_sense_ns"] == pytest.approx(0.4, abs=0.002)
    assert got["t_out_ns"] == pytest.approx(0.7, abs=0.002)
    # BL - BLB taken at SAE_A's 10 % point, signed by the bit (a fall of BLB in odd reads)
    assert got["slew_mv_ps"] == pytest.approx(1.5, rel=0.01)
    assert got["t_wl_lag_ns"] == pytest.approx(0.05, abs=0.002)


def test_path_sampling_slowest_read_sets_the_output_delay(tmp_path):
    got = path_params(tmp_path, late_q=6)
    assert got["t_sense_ns"] == pytest.approx(0.4, abs=0.002)
    assert got["t_out_ns"] == pytest.approx(1.2, abs=0.002)


def test_path_sampling_unarmed_read(tmp_path):
    # read 1's detector output dips only to 0.9 V: unarmed, and its late SAE_A stays out of t_dwl
    deck = (ROOT / "benches" / "readpath.sp").read_text()
    path = tmp_path / "path_unarmed.sp"
    path.write_text(path_waveforms(unarmed=(1,)) + deck[deck.index("\n.control\n") + 1:])
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    samples = fp_post.parse(done.stdout + done.stderr)
    assert [r["armed"] for r in fp_agree.path_reads(samples)] == [False] + [True] * 7
    assert fp_agree.path_params(samples)["t_dwl_ns"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("signal", ["SAE_A", "WLEN", "Q0", "xpg.dwlfn"])
def test_path_sampling_missing_signal_fails(tmp_path, signal):
    with pytest.raises(fp_post.BadInput):
        path_params(tmp_path, drop=(signal,))


def pulse_waveforms(widths, idle=(), no_sae=()):
    """The pulse deck's nodes over len(widths) cycles, cycle K from the CLK rise at 5 + 20 K ns: WLEN
    rises 1.0 ns after it and is widths[K - 1] ps wide, the far end of RWL0 0.1 ns later and 20 ps
    shorter; SAE_R and SAE_A rise 2.0 and 2.5 ns after the CLK rise, but in cycles `no_sae`; cycles
    `idle` move nothing. RBLB - RBL is 60 mV and rep_q low."""
    lines = ["* known pulse waveforms", "vdd VDD 0 1.2", "vclk CLK 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)",
             "vfin FIN 0 0", "vrbl RBL 0 1.14", "vrblb RBLB 0 1.2", "vrepq REPQ 0 0"]
    def pulses(start, width, keep):
        return " ".join(f"{t + start:.4f}n 0 {t + start + 0.02:.4f}n 1.2 {t + start + width(k):.4f}n 1.2 "
                        f"{t + start + 0.02 + width(k):.4f}n 0"
                        for k, t in ((k, 5.05 + 20 * k) for k in range(1, len(widths) + 1)) if keep(k))
    active = lambda k: k not in idle
    lines.append(f"vwlen WLEN 0 pwl(0 0 {pulses(1.0, lambda k: widths[k - 1] / 1000, active)})")
    lines.append(f"vrwl xrep.rwlf0 0 pwl(0 0 {pulses(1.1, lambda k: widths[k - 1] / 1000 - 0.02, active)})")
    fired = lambda k: active(k) and k not in no_sae
    lines.append(f"vsaer SAE_R 0 pwl(0 0 {pulses(2.0, lambda k: 3.0, fired)})")
    lines.append(f"vsaea SAE_A 0 pwl(0 0 {pulses(2.5, lambda k: 3.0, fired)})")
    return "\n".join(lines + [f".tran 0.01n {20 * len(widths) + 30}n"]) + "\n"


def pulse_samples(tmp_path, widths, **kwargs):
    deck = (ROOT / "benches" / "reppulse.sp").read_text()
    control = deck[deck.index("\n.control\n") + 1:].replace("$CYCLES", str(len(widths)))
    control = re.sub(r"(?m)^stop when .*\n", "", control)
    path = tmp_path / "pulse_known.sp"
    path.write_text(pulse_waveforms(widths, **kwargs) + control)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return {values[0]: values[1:] for kind, values in fp_post.parse(done.stdout + done.stderr) if kind == "pulse"}


def test_pulse_sampling_known_answer(tmp_path):
    # The 50 % points of 20 ps edges: each width as given, WLEN 1.01 ns after the CLK's 50 % point
    got = pulse_samples(tmp_path, [250.0, 236.5, 500.0], no_sae=(3,))
    assert sorted(got) == [1, 2, 3]
    for k, width in ((1, 250.0), (2, 236.5), (3, 500.0)):
        won, wpw, rpw, sr, sa, dv, rq = got[k]
        assert won == pytest.approx(1.01e-9, abs=2e-12)
        assert wpw == pytest.approx(width * 1e-12, abs=0.5e-12)
        assert rpw == pytest.approx((width - 20) * 1e-12, abs=0.5e-12)
        assert dv == pytest.approx(0.06, abs=1e-6) and rq == pytest.approx(0.0, abs=1e-9)
    assert got[1][3] == pytest.approx(2.01e-9, abs=2e-12) and got[1][4] == pytest.approx(2.51e-9, abs=2e-12)
    assert got[3][3] is None and got[3][4] is None


def test_pulse_sampling_idle_cycle_has_no_pulse(tmp_path):
    got = pulse_samples(tmp_path, [250.0, 250.0, 250.0], idle=(2,))
    assert got[2][:5] == [None] * 5 and got[3][1] == pytest.approx(250e-12, abs=0.5e-12)
