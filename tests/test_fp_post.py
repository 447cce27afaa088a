"""Tests of benches/post/fp_post.py on sample logs with known answers, written here."""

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


def march_log(dv=0.1, wrong_q=(), flipped=(), dv_override=None, drop_read=False, pre=None):
    """A march of 32 reads with BL-BLB of `dv` V in the expected direction everywhere."""
    lines = [f"SAMPLE vdd {VDD}", "SAMPLE nread 32", ORDER]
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
    for p in (0, 1):
        for r in range(16):
            for c in range(16):
                b = bit(r, c, p) != ((p, r, c) in flipped)
                lines.append(f"SAMPLE cell {p} {r} {c} {VDD if b else 0.0}")
    for k, c, bl, blb in pre or []:
        lines.append(f"SAMPLE pre {k} {c} {bl} {blb}")
    return "\n".join(lines)


def figures(bench, text):
    return fp_post.BENCHES[bench](fp_post.parse(text))


def test_march_known_answer():
    got = figures("march", march_log(dv=0.1))
    assert got["errors"] == 0 and got["flips"] == 0
    assert got["dv_sense_mv"] == pytest.approx(100.0)  # volts to millivolts: a factor 1000, not 2
    assert got["dwl_at_sae_pct"] == pytest.approx(100 * 0.01 / VDD, abs=1e-3)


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


def test_energy_known_answer_and_sign():
    got = figures("energy", f"SAMPLE vdd {VDD}\n{ORDER}\nSAMPLE charge -4.8e-11")
    assert got["e_read_pj"] == pytest.approx(4.8e-11 * VDD / 16 * 1e12)
    with pytest.raises(fp_post.BadInput):
        figures("energy", f"SAMPLE vdd {VDD}\n{ORDER}\nSAMPLE charge 4.8e-11")


def test_standby_known_answer_and_sign():
    assert figures("standby", f"{ORDER}\nSAMPLE ileak -2.5e-7")["i_leak_ua"] == pytest.approx(0.25)
    with pytest.raises(fp_post.BadInput):
        figures("standby", f"{ORDER}\nSAMPLE ileak 2.5e-7")


def test_access_before_calibration_fails():
    # The stimulus waits a fixed time; a run whose first access came before CAL_DONE says nothing.
    with pytest.raises(fp_post.BadInput):
        figures("standby", "SAMPLE done 9e-7\nSAMPLE access 5e-7\nSAMPLE ileak -2.5e-7")


def cal_log(calcode, first_pass, flip_code=None, cycles=30):
    lines = [f"SAMPLE vdd {VDD}", "SAMPLE rstrise 100e-9", f"SAMPLE calcode {calcode}"]
    lines += [f"SAMPLE rise {(85 + 20 * j) * 1e-9}" for j in range(cycles + 3)]
    lines.append(f"SAMPLE done {(100 + 20 * cycles - 5) * 1e-9}")
    k = 0
    for code in range(8):
        for cell in list(range(4)) * 2:
            k += 1
            codes = [VDD if code >> b & 1 else 0.0 for b in range(3)]
            rsel = [VDD if cell == b else 0.0 for b in range(4)]
            wrong = code < first_pass
            after = [0.0] * 4
            if flip_code is not None and code >= flip_code:
                after[cell] = VDD
            lines.append("SAMPLE rep " + " ".join(map(str, [k, *codes, *rsel, VDD if wrong else 0.0,
                                                               0.0, 0.0, 0.0, 0.0, *after])))
    lines.append("SAMPLE margin 3 1.5e-9")
    lines.append("SAMPLE margin 4 0.9e-9")
    return "\n".join(lines)


def test_cal_right_code_and_cycles():
    got = figures("cal", cal_log(calcode=4, first_pass=3, cycles=31))
    assert got["code_error"] == 0 and got["cycles"] == 31
    assert got["sweep_pass_mask"] == 0b11111000
    assert got["code_margin_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("calcode, error", [(5, 1), (3, -1)])
def test_cal_code_error_sign(calcode, error):
    assert figures("cal", cal_log(calcode=calcode, first_pass=3))["code_error"] == error


def test_cal_flip_makes_a_code_fail():
    # Code 6 and up flip the read cell: the shortest passing code is still 3, and 6, 7 do not pass.
    got = figures("cal", cal_log(calcode=4, first_pass=3, flip_code=6))
    assert got["sweep_pass_mask"] == 0b00111000 and got["code_error"] == 0


def test_cal_incomplete_sweep_fails():
    text = "\n".join(line for line in cal_log(4, 3).splitlines() if not line.startswith("SAMPLE rep 64 "))
    text = "\n".join(line for line in text.splitlines()
                     if not (line.startswith("SAMPLE rep ") and int(line.split()[2]) > 56))
    with pytest.raises(fp_post.BadInput):
        figures("cal", text)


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
    assert fp_post.main(["fp_post.py", "march", str(tmp_path / "none.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("ngspice said nothing of use\n")
    assert fp_post.main(["fp_post.py", "energy", str(empty)]) == 1
    assert capsys.readouterr().out == ""


def test_case_file_prints_figures(capsys):
    assert fp_post.main(["fp_post.py", "energy", str(ROOT / "tests" / "cases" / "energy_run.log")]) == 0
    assert capsys.readouterr().out.strip() == "e_read_pj = 2.25"
