# -----------------------------------------------------------------------------------------------------
# test_fp_post.py: the benches' figures on sample logs with known answers
# -----------------------------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import fp_post  # noqa: E402

VDD = 1.2
ORDER = "SAMPLE done 5e-7\nSAMPLE access 9e-7"  # CAL_DONE before the first access


def bit(row, col, inverse):
    return ((row + col) % 2 == 0) != bool(inverse)


def wlf_line(k, row=None, peak=VDD, value=0.006, t_wl=0.40, t_dwl=0.43, t_sae=0.55):
    """Read K's array wordline sample from its far end's and DWLF's falls and SAE_A, ns after the CLK
    rise (None: not found)."""
    off = "NONE" if t_wl is None else (t_sae - t_wl) * 1e-9
    lag = "NONE" if t_wl is None or t_dwl is None else (t_dwl - t_wl) * 1e-9
    row = (k - 1) % 16 if row is None else row
    return f"SAMPLE wlf {k} {row} {peak} {value} {off} {lag}"


def march_log(dv=0.1, wrong_q=(), flipped=(), dv_override=None, drop_read=False, pre=None, charge=-2e-12,
              ileak=-1e-7, margins=(1.5e-9, 0.9e-9), wlf=None):
    """A march of 32 reads with BL-BLB of `dv` V in the expected direction everywhere, calibrated in 20
    cycles to code 4. `wlf` gives reads their own array wordline sample (a line, or None to drop it)."""
    lines = [f"SAMPLE vdd {VDD}", "SAMPLE nread 32", ORDER, "SAMPLE rstrise 100e-9", "SAMPLE calcode 4"]
    lines += [f"SAMPLE rise {(85 + 20 * j) * 1e-9}" for j in range(33)]
    lines += [f"SAMPLE margin {k} {m}" for k, m in enumerate(margins, 1)]
    lines += ["SAMPLE dwlr 1 0.012", "SAMPLE dwlr 2 0.024", f"SAMPLE ileak {ileak}"]
    for k in range(1, 33):
        row, inverse = (k - 1) % 16, (k - 1) // 16
        for c in range(16):
            if drop_read and (k, c) == (32, 15):
                continue
            b = bit(row, c, inverse)
            value = (dv_override or {}).get((k, c), dv)
            diff = value if b else -value
            q = (not b) if (k, c) in wrong_q else b
            lines.append(f"SAMPLE read {k} {c} {diff} {VDD if q else 0.0}")
        lines.append(f"SAMPLE dwl {k} 0.01")
        line = (wlf or {}).get(k, wlf_line(k))
        if line is not None:
            lines.append(line)
        lines.append(f"SAMPLE charge {k} {charge if k != 7 else 2 * charge}")
    for p in (0, 1):
        for r in range(16):
            for c in range(16):
                b = bit(r, c, p) != ((p, r, c) in flipped)
                lines.append(f"SAMPLE cell {p} {r} {c} {VDD if b else 0.0}")
    pre = pre or []
    for k in (1, 17):
        for c in range(16):
            if not any(entry[:2] == (k, c) for entry in pre):
                pre = pre + [(k, c, VDD - 0.001, VDD - 0.001)]
    for k, c, bl, blb in pre:
        lines.append(f"SAMPLE pre {k} {c} {bl} {blb}")
    return "\n".join(lines)


def figures(bench, text):
    functions = {"march": fp_post.march, "sweep": fp_post.sweep, **fp_post.BENCHES}
    return functions[bench](fp_post.parse(text))


def test_march_known_answer():
    got = figures("march", march_log(dv=0.1))
    assert got["errors"] == 0 and got["flips"] == 0
    assert got["dv_sense_mv"] == pytest.approx(100.0)  # volts to millivolts: a factor 1000, not 2
    assert got["dwl_at_sae_pct"] == pytest.approx(100 * 0.01 / VDD, abs=1e-3)
    assert got["dwl_at_sae_replica_pct"] == pytest.approx(2.0, abs=1e-3)
    # 31 cycles of 2 pC and one of 4 pC at 1.2 V: 2.475 pJ a read
    assert got["e_read_pj"] == pytest.approx(33 * 2e-12 / 32 * VDD * 1e12)
    assert got["i_leak_ua"] == pytest.approx(0.1)
    # CLK rises at 105..485 ns lie between the reset release and CAL_DONE
    assert got["cal_cycles"] == 20 and got["cal_code"] == 4
    assert got["code_margin_ns"] == pytest.approx(0.9)


def test_march_array_wordline_known_answer():
    got = figures("march", march_log())
    # 6 mV of 1.2 V at SAE_A; the far end falls 150 ps before SAE_A and 30 ps before DWLF
    assert got["wl_at_sae_pct"] == pytest.approx(0.5, abs=1e-3)
    assert got["wl_off_to_sae_ps"] == pytest.approx(150.0, abs=0.01)
    assert got["dwl_lag_ps"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("k1, k2", [(3, 20), (20, 3)])
def test_march_array_wordline_worst_in_both_orders(k1, k2):
    got = figures("march", march_log(wlf={k1: wlf_line(k1, value=0.18, t_wl=0.50, t_dwl=0.55),
                                          k2: wlf_line(k2, value=0.06, t_dwl=0.38)}))
    assert got["wl_at_sae_pct"] == pytest.approx(15.0, abs=1e-3)
    assert got["wl_off_to_sae_ps"] == pytest.approx(50.0, abs=0.01)
    # the dummy row fell 20 ps before the array's far end: a negative lag
    assert got["dwl_lag_ps"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("wlf", [{5: None}, {5: wlf_line(5, row=6)}, {5: wlf_line(5, peak=0.5)},
                                 {5: wlf_line(5, t_wl=None)}, {5: wlf_line(5, t_dwl=None)},
                                 {5: wlf_line(5).replace(" 0.006 ", " x ")}])
def test_march_array_wordline_missing_wrong_row_or_dead_fails(wlf):
    with pytest.raises(fp_post.BadInput):
        figures("march", march_log(wlf=wlf))


def test_march_array_wordline_repeated_fails():
    text = march_log() + "\n" + wlf_line(9)
    with pytest.raises(fp_post.BadInput):
        figures("march", text)


def test_march_counts_errors_and_flips():
    got = figures("march", march_log(wrong_q={(3, 4), (20, 0)}, flipped={(1, 7, 7)}))
    assert got["errors"] == 2 and got["flips"] == 1


def test_march_wrong_sign_differential_is_negative():
    # DR-12: a read whose bitlines went the wrong way counts as negative margin, not as margin.
    got = figures("march", march_log(dv=0.12, dv_override={(5, 3): -0.03}))
    assert got["dv_sense_mv"] == pytest.approx(-30.0)


@pytest.mark.parametrize("order", [((2, 1), (9, 6)), ((9, 6), (2, 1))])
def test_march_worst_differential_in_both_orders(order):
    (k1, c1), (k2, c2) = order
    got = figures("march", march_log(dv=0.15, dv_override={(k1, c1): 0.09, (k2, c2): 0.11}))
    assert got["dv_sense_mv"] == pytest.approx(90.0)


def test_march_precharge_figure():
    got = figures("march", march_log(pre=[(1, 0, VDD - 0.004, VDD - 0.012), (17, 5, VDD - 0.002, VDD)]))
    assert got["bl_precharge_mv"] == pytest.approx(12.0)


@pytest.mark.parametrize("above, below", [(0.025, 0.012), (0.012, 0.025)])
def test_march_precharge_is_a_magnitude_either_side(above, below):
    # R8: a bitline above VDD counts as much as one below it.
    got = figures("march", march_log(pre=[(1, 3, VDD + above, VDD), (17, 9, VDD, VDD - below)]))
    assert got["bl_precharge_mv"] == pytest.approx(1000 * max(above, below))


@pytest.mark.parametrize("margins", [(1.5e-9, 0.9e-9), (0.9e-9, 1.5e-9)])
def test_march_code_margin_is_the_least(margins):
    assert figures("march", march_log(margins=margins))["code_margin_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("kind", ["charge", "ileak"])
def test_march_supply_sign_fails(kind):
    # The supply source delivers current: i(vdd) is negative. A positive one means a wrong sign.
    with pytest.raises(fp_post.BadInput):
        figures("march", march_log(**{kind: 2e-12 if kind == "charge" else 1e-7}))


def test_march_missing_charge_fails():
    text = "\n".join(line for line in march_log().splitlines() if not line.startswith("SAMPLE charge 32 "))
    with pytest.raises(fp_post.BadInput):
        figures("march", text)


def test_march_missing_read_fails():
    with pytest.raises(fp_post.BadInput):
        figures("march", march_log(drop_read=True))


def test_march_wrong_read_count_fails():
    with pytest.raises(fp_post.BadInput):
        figures("march", march_log().replace("SAMPLE nread 32", "SAMPLE nread 31"))


def read_log(cross_ns, clock_ns=100.0, none_at=None):
    """Four reads alternating rows 15 and 0, Q right, with crossings `cross_ns` after each CLK rise."""
    lines = [f"SAMPLE vdd {VDD}", "SAMPLE nread 4", ORDER]
    for k in range(1, 5):
        start = clock_ns + 20.0 * k
        lines.append(f"SAMPLE clk {k} {start * 1e-9}")
        row = 15 if k % 2 else 0
        for c in range(16):
            q = bit(row, c, False)
            lines.append(f"SAMPLE read {k} {c} 0.1 {VDD if q else 0.0}")
            t = "NONE" if (k, c) == none_at else f"{(start + cross_ns.get((k, c), 2.0)) * 1e-9}"
            lines.append(f"SAMPLE acc {k} {c} {t}")
    return "\n".join(lines)


@pytest.mark.parametrize("late", [(3, 15), (4, 0)])
def test_read_access_is_the_latest_bit(late):
    got = figures("read", read_log({late: 3.25, (2, 8): 2.5}))
    assert got["t_access_ns"] == pytest.approx(3.25) and got["errors"] == 0


def test_read_first_read_is_not_timed():
    got = figures("read", read_log({(1, 4): 9.0}))
    assert got["t_access_ns"] == pytest.approx(2.0)


def test_read_bit_that_never_moves_fails():
    with pytest.raises(fp_post.BadInput):
        figures("read", read_log({}, none_at=(4, 2)))


def test_access_before_calibration_fails():
    # An access before CAL_DONE is ignored by the macro, so such a run says nothing of the array.
    text = march_log().replace(ORDER, "SAMPLE done 9e-7\nSAMPLE access 5e-7")
    with pytest.raises(fp_post.BadInput):
        figures("march", text)


def sweep_log(first_pass, flip_code=None, unfired=()):
    lines = [f"SAMPLE vdd {VDD}"]
    k = 0
    for code in range(8):
        for cell in range(4):
            k += 1
            codes = [VDD if code >> b & 1 else 0.0 for b in range(3)]
            rsel = [VDD if cell == b else 0.0 for b in range(4)]
            wrong = code < first_pass
            after = [0.0] * 4
            if flip_code is not None and code >= flip_code:
                after[cell] = VDD
            fired = 0 if (code, cell) in unfired else 1
            lines.append("SAMPLE rep " + " ".join(map(str, [k, fired, *codes, *rsel, VDD if wrong else 0.0,
                                                               0.0, 0.0, 0.0, 0.0, *after])))
            lines.append(f"SAMPLE repdv {k} {0.03 * code}")
    return "\n".join(lines)


def test_sweep_shortest_pass():
    got = figures("sweep", sweep_log(first_pass=3))
    assert got["shortest_pass"] == 3 and got["sweep_pass_mask"] == 0b11111000


def test_sweep_flip_makes_a_code_fail():
    # Code 6 and up flip the read cell: the shortest passing code is still 3, and 6, 7 do not pass.
    got = figures("sweep", sweep_log(first_pass=3, flip_code=6))
    assert got["sweep_pass_mask"] == 0b00111000 and got["shortest_pass"] == 3


def test_sweep_read_without_sense_enable_fails_its_code():
    # rep_q holds the previous read when SAE_R never fires: such a read is not a right read.
    got = figures("sweep", sweep_log(first_pass=0, unfired={(0, 1), (0, 2)}))
    assert got["shortest_pass"] == 1 and got["sweep_unfired"] == 2 and got["sweep_pass_mask"] == 0b11111110


def test_sweep_no_pass():
    assert figures("sweep", sweep_log(first_pass=8))["shortest_pass"] == 8


@pytest.mark.parametrize("cal_code, shortest, error", [(4, 3, 0), (5, 3, 1), (3, 3, -1), (7, 8, 0), (7, 7, 0),
                                                       (7, 6, 0), (1, 0, 0)])
def test_code_error(cal_code, shortest, error):
    assert fp_post.code_error(cal_code, shortest) == error


def test_sweep_incomplete_fails():
    text = "\n".join(line for line in sweep_log(3).splitlines()
                     if not (line.startswith("SAMPLE rep") and int(line.split()[2]) > 28))
    with pytest.raises(fp_post.BadInput):
        figures("sweep", text)


PULSE_OPS = [(None, "idle", 0)] + [
    op for path, code in (("rep", 0), ("rep", 1), ("arr", 0))
    for op in [(path, "write", code), (path, "read", code), (path, "read", code), (None, "idle", code),
               (path, "read", code)]]


def pulse_log(widths=None, dv=None, drop=None, none_at=None):
    """Pulse samples of PULSE_OPS: every read's WLEN 250 ps wide and RBLB - RBL 50 mV, but where
    `widths` or `dv` maps (path, code, cycle before) to another value (ps, mV); `drop` leaves cycle K
    out, `none_at` gives cycle K no WLEN pulse."""
    widths, dv = widths or {}, dv or {}
    lines = [f"SAMPLE vdd {VDD}"]
    for k in range(1, len(PULSE_OPS)):
        path, kind, code = PULSE_OPS[k]
        before = PULSE_OPS[k - 1][1]
        pw = widths.get((path, code, before), 250.0) * 1e-12
        mv = dv.get((path, code, before), 50.0) * 1e-3
        pulse = "NONE" if kind == "idle" or k == none_at else pw
        if k != drop:
            lines.append(f"SAMPLE pulse {k} 1.1e-9 {pulse} {pw} 1.8e-9 NONE {mv} 0.0")
    return "\n".join(lines)


def pulses(text):
    return fp_post.pulse_history(fp_post.parse(text), PULSE_OPS)


def test_pulse_history_known_answer():
    got = pulses(pulse_log(widths={("rep", 1, "write"): 236.0, ("rep", 1, "idle"): 251.5,
                                   ("arr", 0, "write"): 248.0}, dv={("rep", 1, "write"): 42.0}))
    assert got == {"rep_pw_spread_ps": 15.5, "rep_pw_write_read_ps": -14.0, "rep_dv_write_read_mv": -8.0,
                   "arr_pw_spread_ps": 2.0, "arr_pw_write_read_ps": -2.0, "pw_spread_ps": 15.5}


@pytest.mark.parametrize("first, second", [(-14.0, 6.0), (6.0, -14.0), (14.0, -6.0)])
def test_pulse_history_write_read_keeps_its_sign_and_the_largest_in_both_orders(first, second):
    got = pulses(pulse_log(widths={("rep", 0, "write"): 250.0 + first, ("rep", 1, "write"): 250.0 + second}))
    worst = first if abs(first) > abs(second) else second
    assert got["rep_pw_write_read_ps"] == worst and got["rep_pw_spread_ps"] == abs(worst)


@pytest.mark.parametrize("path", ["rep", "arr"])
def test_pulse_history_spread_is_the_widest_on_either_path(path):
    got = pulses(pulse_log(widths={(path, 0, "idle"): 262.0, ("rep", 1, "read"): 245.0}))
    assert got["pw_spread_ps"] == 12.0 and got[f"{path}_pw_spread_ps"] == 12.0


@pytest.mark.parametrize("change", [{"drop": 7}, {"none_at": 2}, {"none_at": 13}])
def test_pulse_history_missing_cycle_or_pulse_fails(change):
    with pytest.raises(fp_post.BadInput):
        pulses(pulse_log(**change))


def test_pulse_history_repeated_cycle_fails():
    with pytest.raises(fp_post.BadInput):
        pulses(pulse_log() + "\nSAMPLE pulse 3 1.1e-9 2.5e-10 2.5e-10 1.8e-9 NONE 0.05 0.0")


def test_pulse_history_needs_each_cycle_before():
    # Without the idle cycle the last read of each block follows a read: no read after an idle cycle.
    ops = [op for op in PULSE_OPS if op[1] != "idle"][:4]
    lines = [f"SAMPLE pulse {k} 1.1e-9 2.5e-10 2.5e-10 1.8e-9 NONE 0.05 0.0" for k in range(1, 4)]
    with pytest.raises(fp_post.BadInput):
        fp_post.pulse_history(fp_post.parse("\n".join(lines)), [(None, "idle", 0)] + ops[:3])


def test_pulse_missing_edge_in_either_case():
    # ngspice prints a string variable set to NONE in lower case
    for none in ("NONE", "none"):
        samples = fp_post.parse(f"SAMPLE pulse 4 {none} {none} {none} {none} {none} 0.0003 1.2")
        assert samples == [("pulse", [4, None, None, None, None, None, 0.0003, 1.2])]


def test_pulse_garbled_sample_fails():
    with pytest.raises(fp_post.BadInput):
        pulses(pulse_log().replace("SAMPLE pulse 2 1.1e-9", "SAMPLE pulse 2 1.1e-9x", 1))


def cal_log(fail=0, drop=None):
    lines = [f"SAMPLE vdd {VDD}", ORDER, "SAMPLE rstrise 100e-9", "SAMPLE calcode 3", f"SAMPLE calfail {fail}",
             "SAMPLE margin 1 0.6e-9", "SAMPLE margin 2 0.4e-9", "SAMPLE dwlr 1 0.012"]
    lines += [f"SAMPLE rise {(85 + 20 * j) * 1e-9}" for j in range(22)]
    return "\n".join(line for line in lines if drop is None or not line.startswith(f"SAMPLE {drop} "))


@pytest.mark.parametrize("fail", [0, 1])
def test_cal_known_answer(fail):
    # CLK rises at 105..485 ns lie between the reset release (100 ns) and CAL_DONE (500 ns)
    got = fp_post.cal(fp_post.parse(cal_log(fail)))
    assert got == {"cal_cycles": 20, "cal_code": 3, "code_margin_ns": 0.4, "dwl_at_sae_replica_pct": 1.0,
                   "cal_fail": fail}


@pytest.mark.parametrize("drop", ["calfail", "calcode", "margin", "done"])
def test_cal_missing_sample_fails(drop):
    with pytest.raises(fp_post.BadInput):
        fp_post.cal(fp_post.parse(cal_log(drop=drop)))


def recal_log(wrong=None, extra=0, moved=None):
    """Reads of rows 12, 5, then 3, 5, 12; Q held between them; `extra` array reads more."""
    rows = [12, 5] + [7] * extra + [3, 5, 12]
    lines = [f"SAMPLE vdd {VDD}", f"SAMPLE nread {len(rows)}", ORDER]
    for k, row in enumerate(rows, 1):
        lines.append(f"SAMPLE clk {k} {(1000 + 100 * k) * 1e-9}")
        for c in range(16):
            q = bool((0xAAAA if row % 2 else 0x5555) >> c & 1) != (wrong == (k, c))
            lines.append(f"SAMPLE read {k} {c} 0.1 {VDD if q else 0.0}")
    for t in (1120, 1180, 1220, 1290):
        for c in range(16):
            word = 0x5555 if t <= 1200 else 0xAAAA
            q = bool(word >> c & 1) != (moved == (t, c))
            lines.append(f"SAMPLE qhold {t * 1e-9} {c} {VDD if q else 0.0}")
    return "\n".join(lines)


def test_recal_known_answer():
    assert figures("recal", recal_log()) == {"extra_reads": 0, "errors": 0, "q_changes": 0}


@pytest.mark.parametrize("wrong", [(1, 0), (2, 15), (5, 7)])
def test_recal_counts_a_wrong_bit_in_each_read(wrong):
    assert figures("recal", recal_log(wrong=wrong))["errors"] == 1


@pytest.mark.parametrize("moved", [(1120, 3), (1290, 12)])
def test_recal_counts_q_moved_on_either_side_of_read_two(moved):
    assert figures("recal", recal_log(moved=moved))["q_changes"] == 1


def test_recal_counts_an_extra_read():
    assert figures("recal", recal_log(extra=1))["extra_reads"] == 1


def test_recal_missing_reads_fail():
    text = recal_log().replace("SAMPLE nread 5", "SAMPLE nread 4")
    with pytest.raises(fp_post.BadInput):
        figures("recal", text)


@pytest.mark.parametrize("text", [
    "SAMPLE vdd",                      # too few values
    "SAMPLE vdd 1.2x",                 # not a number
    "SAMPLE vdd nan",                  # not finite
    "SAMPLE volts 1.2",                # unknown kind
])
def test_garbled_lines_fail(text):
    with pytest.raises(fp_post.BadInput):
        fp_post.parse(text)


def test_missing_input_fails(tmp_path, capsys):
    assert fp_post.main(["fp_post.py", "read", str(tmp_path / "none.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("ngspice said nothing of use\n")
    assert fp_post.main(["fp_post.py", "read", str(empty)]) == 1
    assert capsys.readouterr().out == ""


def test_log_file_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(recal_log())
    assert fp_post.main(["fp_post.py", "recal", str(log)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["extra_reads = 0", "errors = 0", "q_changes = 0"]


def test_default_log_is_the_benchs_own(tmp_path, capsys, monkeypatch):
    # without LOG, recal reads $SIGNOFF_DIR/recal.log (where benches/march.py leaves it), not run.log
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(recal_log())
    assert fp_post.main(["fp_post.py", "recal"]) == 1
    (tmp_path / "recal.log").write_text(recal_log())
    assert fp_post.main(["fp_post.py", "recal"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["extra_reads = 0", "errors = 0", "q_changes = 0"]
