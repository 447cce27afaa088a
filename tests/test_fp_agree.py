# -----------------------------------------------------------------------------------------------------
# test_fp_agree.py: fp_model's parameters from block runs, and its agreement with the march, on known answers
# -----------------------------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))
import fp_agree  # noqa: E402
import fp_post  # noqa: E402
import march  # noqa: E402

NS = 1e-9
VDD = 1.2


# ------------------------------------------------------------------------------------------------------
# Read path
# ------------------------------------------------------------------------------------------------------
def path_log(decode=None, dwl=None, sense=None, out=None, slew=1.5, lag_ps=50.0, drop=None, extra="",
             flip_sign=(), wrong_q=(), edit=None, flat=None):
    """readpath.sp's samples with known answers: read K at code C = K - 1 has WLEN 1.0 ns after CLK, a
    pulse of 0.2 + 0.05 C ns, SAE_A 0.3 ns after WLEN falls, the decision 0.4 ns later and Q 0.7 ns after
    that, and BL - BLB = slew (t_pw - lag) (or `flat`) signed by the stored bit (1 in odd reads); the
    dummy wordline's detector output falls to 0. The dicts give a read its own delays."""
    lines = [f"SAMPLE vdd {VDD}"]
    for k in range(1, 9):
        if k == drop:
            continue
        code = k - 1
        pw = 0.2 + 0.05 * code
        times = [5 + 20 * k]
        for step in ((decode or {}).get(k, 1.0), pw, (dwl or {}).get(k, 0.3), (sense or {}).get(k, 0.4),
                     (out or {}).get(k, 0.7)):
            times.append(times[-1] + step)
        dv = slew * (pw * 1e3 - lag_ps) * 1e-3 if flat is None else flat
        bit = k % 2 == 1
        signed = -dv if k in flip_sign else dv
        q = VDD if bit != (k in wrong_q) else 0.0
        fields = [k] + [t * NS for t in times] + [signed if bit else -signed, q, 0.0]
        if edit:
            fields = edit(k, fields)
        lines.append("SAMPLE path " + " ".join(str(f) for f in fields))
    return "\n".join(lines) + extra


def params_of(text):
    return fp_agree.path_params(fp_post.parse(text))


def test_path_known_answer():
    got = params_of(path_log())
    for code in range(8):
        # codes in order: a reversed or shifted code would move these by 50 ps or more
        assert got[f"t_pw_ns_{code}"] == pytest.approx(0.2 + 0.05 * code, abs=1e-9)
    assert got["t_decode_ns"] == pytest.approx(1.0, abs=1e-9)
    assert got["t_dwl_ns"] == pytest.approx(0.3, abs=1e-9)
    assert got["t_sense_ns"] == pytest.approx(0.4, abs=1e-9)
    assert got["t_out_ns"] == pytest.approx(0.7, abs=1e-9)
    assert got["slew_mv_ps"] == pytest.approx(1.5, rel=1e-9)
    assert got["t_wl_lag_ns"] == pytest.approx(0.05, rel=1e-9)


def test_path_edges_sum_to_clock_to_q():
    got = params_of(path_log())
    total = got["t_decode_ns"] + got["t_pw_ns_3"] + got["t_dwl_ns"] + got["t_sense_ns"] + got["t_out_ns"]
    assert total == pytest.approx(1.0 + 0.35 + 0.3 + 0.4 + 0.7, abs=1e-9)


@pytest.mark.parametrize("slow", [2, 7])
def test_path_decode_and_dummy_wordline_are_the_worst_read(slow):
    got = params_of(path_log(decode={slow: 1.2}, dwl={9 - slow: 0.45}))
    assert got["t_decode_ns"] == pytest.approx(1.2, abs=1e-9)
    assert got["t_dwl_ns"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_path_sense_and_output_from_the_slowest_read(first, second):
    # read `first`: 0.5 + 0.7 = 1.2 ns; read `second`: 0.4 + 0.9 = 1.3 ns, the slowest SAE_A to Q
    got = params_of(path_log(sense={first: 0.5}, out={second: 0.9}))
    assert got["t_sense_ns"] == pytest.approx(0.4, abs=1e-9)
    assert got["t_out_ns"] == pytest.approx(0.9, abs=1e-9)


def test_path_differential_against_the_bit_fails():
    with pytest.raises(fp_post.BadInput, match="against its stored bit"):
        params_of(path_log(flip_sign={4}))


def test_path_wrong_read_fails():
    with pytest.raises(fp_post.BadInput, match="read 6 read"):
        params_of(path_log(wrong_q={6}))


@pytest.mark.parametrize("case", ["missing", "repeated"])
def test_path_incomplete_fails(case):
    text = path_log(drop=8) if case == "missing" else path_log(extra="\n" + path_log().splitlines()[3])
    with pytest.raises(fp_post.BadInput):
        params_of(text)


@pytest.mark.parametrize("index, value", [(2, -1.0), (3, 0.0), (6, 40e-9)])
def test_path_missing_or_swapped_edge_fails(index, value):
    # a failed measure (-1), WLEN falling before it rose, Q outside the cycle
    def edit(k, fields):
        if k == 3:
            fields[index] = value
        return fields
    with pytest.raises(fp_post.BadInput, match="out-of-order"):
        params_of(path_log(edit=edit))


def test_path_garbled_line_fails():
    text = path_log().replace("SAMPLE path 5 ", "SAMPLE path 5 x", 1)
    with pytest.raises(fp_post.BadInput):
        params_of(text)


@pytest.mark.parametrize("kwargs, message", [({"flat": 0.1}, "does not grow"),
                                             ({"lag_ps": -100.0}, "lag is negative")])
def test_path_flat_differential_or_negative_lag_fails(kwargs, message):
    with pytest.raises(fp_post.BadInput, match=message):
        params_of(path_log(**kwargs))


def test_path_case_from_a_run():
    got = params_of((CASES / "readpath_tt.txt").read_text())
    # hand-read from the file: read 1 WLEN 2.61778e-08 to 2.63894e-08; read 8 WLEN 1.66197e-07 to
    # 1.66722e-07; read 3 WLEN 6.61937e-08 after CLK 6.5204e-08, the latest; read 1 SAE 2.69325e-08,
    # decision 2.72318e-08, Q 2.76659e-08, the longest SAE to Q
    assert got["t_pw_ns_0"] == pytest.approx(0.2116, abs=1e-6)
    assert got["t_pw_ns_7"] == pytest.approx(0.525, abs=1e-6)
    assert got["t_decode_ns"] == pytest.approx(0.9897, abs=1e-6)
    assert got["t_sense_ns"] == pytest.approx(0.2993, abs=1e-6)
    assert got["t_out_ns"] == pytest.approx(0.4341, abs=1e-6)
    assert 1.0 < got["slew_mv_ps"] < 1.5 and 0.0 < got["t_wl_lag_ns"] < 0.1


def test_line_fit_known_answer():
    assert fp_agree.line_fit([1.0, 2.0, 4.0], [3.0, 5.0, 9.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(fp_post.BadInput):
        fp_agree.line_fit([1.0, 1.0], [2.0, 3.0])


# ------------------------------------------------------------------------------------------------------
# Offset, flip, parameter file
# ------------------------------------------------------------------------------------------------------
def test_offset_from_a_run():
    assert fp_agree.offset_mv((CASES / "repoffset_tt.txt").read_text()) == pytest.approx(96.79685)


@pytest.mark.parametrize("text", ["d_mv = 90.0\nd_mv = 94.0\n", "d_mv = 94.0\nd_mv = 90.0\n"])
def test_offset_mean_of_both_states(text):
    assert fp_agree.offset_mv(text) == pytest.approx(92.0)


@pytest.mark.parametrize("text", ["No. of Data Rows : 176\n", "d_mv = 90.0\n", "d_mv = 90.0\nd_mv = 91.0\nd_mv = 92.0\n",
                                  "d_mv = 90.0\nd_mv = abc\n", "d_mv = 90.0\nd_mv = 0.078125\n",
                                  "d_mv = 159.922\nd_mv = 90.0\n", "d_mv = nan\nd_mv = 90.0\n"])
def test_offset_missing_garbled_or_out_of_range_fails(text):
    with pytest.raises(fp_post.BadInput):
        fp_agree.offset_mv(text)


def test_flip_time_or_window():
    assert fp_agree.flip_ns({"flipped": 1, "t_flip_ns": 1.25, "flip_window_ns": 99.5}) == 1.25
    assert fp_agree.flip_ns({"flipped": 0, "t_flip_ns": None, "flip_window_ns": 99.5}) == 99.5


def test_parameters_complete_and_in_order():
    path = params_of(path_log())
    got = fp_agree.parameters(path, 90.0, 99.5)
    assert list(got) == fp_agree.NAMES
    assert got["d_mv"] == 90.0 and got["t_flip_ns"] == 99.5
    text = fp_agree.params_text(got, ["a note"])
    assert text.startswith("# a note\n") and "\nd_mv 90\n" in text


@pytest.mark.parametrize("drop, d_mv", [("t_out_ns", 90.0), (None, -1.0)])
def test_parameters_missing_or_negative_fails(drop, d_mv):
    path = params_of(path_log())
    path.pop(drop, None)
    with pytest.raises(fp_post.BadInput):
        fp_agree.parameters(path, d_mv, 99.5)


# ------------------------------------------------------------------------------------------------------
# The replica path's decision threshold on the model's line (RV-12)
# ------------------------------------------------------------------------------------------------------
def line_path(pulses=None, slew=0.5, lag_ns=0.05):
    """A read path's parameters: t_pw 0.2 + 0.05 C ns (or `pulses`), the line slew (t_pw - lag)."""
    path = {f"t_pw_ns_{c}": (0.2 + 0.05 * c) if pulses is None else pulses[c] for c in range(8)}
    path.update({"slew_mv_ps": slew, "t_wl_lag_ns": lag_ns})
    return path


@pytest.mark.parametrize("shortest, want", [(2, 112.5), (1, 87.5), (0, 62.5), (7, 237.5), (8, 262.5)])
def test_replica_threshold_known_answer(shortest, want):
    # between codes 1 and 2: 0.5 mV/ps x (275 - 50) ps = 112.5 mV; half a step past either end
    assert fp_agree.replica_threshold_mv(line_path(), shortest) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("shortest", [0, 1, 2, 3, 4, 5, 6, 7, 8])
def test_replica_threshold_passes_the_transistors_codes(shortest):
    # the model's replica equation then fails every code below the shortest pass and passes the rest
    path = line_path(pulses=[0.21, 0.27, 0.28, 0.35, 0.41, 0.46, 0.50, 0.55], slew=0.58, lag_ns=0.055)
    d_mv = fp_agree.replica_threshold_mv(path, shortest)
    passing = [c for c in range(8) if 0.58 * 1000 * (path[f"t_pw_ns_{c}"] - 0.055) > d_mv]
    assert passing == list(range(shortest, 8))


@pytest.mark.parametrize("shortest", [-1, 9, "2", None, 2.0])
def test_replica_threshold_no_code_fails(shortest):
    with pytest.raises(fp_post.BadInput):
        fp_agree.replica_threshold_mv(line_path(), shortest)


@pytest.mark.parametrize("pulses", [[0.2, 0.3, 0.25, 0.35, 0.4, 0.45, 0.5, 0.55],
                                    [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.5],
                                    [0.2, 0.25, 0.25, 0.35, 0.4, 0.45, 0.5, 0.55]])
def test_replica_threshold_swapped_pulses_fail(pulses):
    with pytest.raises(fp_post.BadInput):
        fp_agree.replica_threshold_mv(line_path(pulses=pulses), 3)


def test_replica_threshold_before_the_lag_fails():
    # shortest pass 0: the boundary pulse 0.175 ns lies before a lag of 0.2 ns
    with pytest.raises(fp_post.BadInput):
        fp_agree.replica_threshold_mv(line_path(lag_ns=0.2), 0)


# ------------------------------------------------------------------------------------------------------
# Access time and agreement
# ------------------------------------------------------------------------------------------------------
def access_log(reads, held=(), skip=None, early=None):
    """Reads {K: access ns}: CLK at 100 + 20 K ns, column 15 at the access time, the others 0.1 ns
    earlier; every column crosses unless in `held` (read K: its columns hold)."""
    lines = []
    for k, access in reads.items():
        tck = (100 + 20 * k) * NS
        lines.append(f"SAMPLE clk {k} {tck}")
        for c in range(16):
            if (k, c) == skip:
                continue
            if k in held:
                lines.append(f"SAMPLE acc {k} {c} NONE")
                continue
            t = tck + (access if c == 15 else access - 0.1) * NS
            if (k, c) == early:
                t = tck - NS
            lines.append(f"SAMPLE acc {k} {c} {t}")
    return fp_post.parse("\n".join(lines))


@pytest.mark.parametrize("late", [0, 15])
def test_access_is_the_latest_bit(late):
    samples = fp_post.parse("\n".join(
        ["SAMPLE clk 2 1e-7"] + [f"SAMPLE acc 2 {c} {1e-7 + (2.5 if c == late else 2.0) * NS}" for c in range(16)]))
    assert fp_agree.access_by_read(samples)[2] == pytest.approx(2.5 * NS)


def test_access_leaves_out_reads_where_a_bit_holds():
    got = fp_agree.access_by_read(access_log({1: 2.0, 2: 2.4, 3: 2.6}, held={1}))
    assert sorted(got) == [2, 3]
    assert got[3] == pytest.approx(2.6 * NS)


def test_access_case_from_the_march():
    got = fp_agree.access_by_read(fp_post.parse((CASES / "march_access_tt.txt").read_text()))
    # read 1 moves half the bits and read 17 none; reads 2 and 3 by hand from the file
    assert sorted(got) == [2, 3]
    assert got[2] == pytest.approx(9.07704e-07 - 9.0521e-07)
    assert got[3] == pytest.approx(9.27699e-07 - 9.2521e-07)


@pytest.mark.parametrize("kwargs", [{"skip": (2, 7)}, {"early": (2, 3)}])
def test_access_missing_or_misplaced_crossing_fails(kwargs):
    with pytest.raises(fp_post.BadInput):
        fp_agree.access_by_read(access_log({1: 2.0, 2: 2.4}, **kwargs))


def test_access_no_reads_fails():
    with pytest.raises(fp_post.BadInput):
        fp_agree.access_by_read(fp_post.parse("SAMPLE vdd 1.2"))


@pytest.mark.parametrize("slow", [2, 3])
def test_agreement_read_by_read(slow):
    fast = 5 - slow
    transistors = access_log({slow: 2.5, fast: 2.0})
    model = access_log({2: 2.5, 3: 2.5})
    got = fp_agree.agreement(transistors, model)
    assert got["t_access_ns"] == pytest.approx(2.5)
    assert got["t_access_model_ns"] == pytest.approx(2.5)
    # the worst reads agree, the fast one is 25 % off: the figure is the worst read's error
    assert got["t_access_err_pct"] == pytest.approx(25.0)


def test_agreement_sign_and_scale():
    got = fp_agree.agreement(access_log({2: 2.0}), access_log({2: 2.2}))
    assert got["t_access_err_pct"] == pytest.approx(10.0)  # over the transistors' 2.0, not the model's
    got = fp_agree.agreement(access_log({2: 2.0}), access_log({2: 1.8}))
    assert got["t_access_err_pct"] == pytest.approx(10.0)


def test_agreement_different_reads_fail():
    with pytest.raises(fp_post.BadInput, match="differ"):
        fp_agree.agreement(access_log({2: 2.0, 3: 2.0}), access_log({2: 2.0, 3: 2.0}, held={3}))


# ------------------------------------------------------------------------------------------------------
# fp_model on the march's stimulus (Icarus)
# ------------------------------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_march_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(march, "ROOT", str(ROOT))
    samples = march.model_march(str(tmp_path), str(CASES / "model_typical.txt"))
    got = fp_agree.access_by_read(samples)
    # shortest pass at code 3, so code 4: 1.00 + 0.44 + 0.30 + 0.40 + 0.70 ns on every read whose word is
    # the inverse of the one before (all but the first read of each pass)
    assert fp_post.only(samples, "calcode") == 4
    assert fp_post.only(samples, "calfail") == 0
    assert sorted(got) == [k for k in range(2, 33) if k != 17]
    assert all(t == pytest.approx(2.84 * NS, abs=2e-12) for t in got.values())


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_march_bad_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(march, "ROOT", str(ROOT))
    with pytest.raises(fp_post.BadInput):
        march.model_march(str(tmp_path), str(CASES / "bad_missing.txt"))


# ------------------------------------------------------------------------------------------------------
# Read path: reads whose pulse did not arm sense enable
# ------------------------------------------------------------------------------------------------------
def unarmed(reads, late=False):
    """Reads whose dummy-wordline detector output stayed at 0.9 V: no sense enable, or with `late` one
    from ARM's late set 0.8 ns after WLEN fell, deciding the wrong bit."""
    def edit(k, fields):
        if k in reads:
            fields[9] = 0.9
            if late:
                fields[4:7] = [fields[3] + 0.8 * NS, fields[3] + 1.2 * NS, fields[3] + 1.9 * NS]
                fields[7], fields[8] = -fields[7], VDD - fields[8]
            else:
                fields[4:7] = [-1.0, -1.0, -1.0]
        return fields
    return edit


@pytest.mark.parametrize("late", [False, True])
def test_path_shortest_codes_unarmed_keep_their_pulse(late):
    text = path_log(edit=unarmed({1, 2}, late), dwl={5: 0.45})
    reads = fp_agree.path_reads(fp_post.parse(text))
    assert [r["armed"] for r in reads] == [False, False] + [True] * 6
    got = params_of(text)
    assert got["t_pw_ns_0"] == pytest.approx(0.2, abs=1e-9)
    assert got["t_pw_ns_1"] == pytest.approx(0.25, abs=1e-9)
    # the late set's 0.8 ns and its wrong bits stay out of the delays and the line
    assert got["t_dwl_ns"] == pytest.approx(0.45, abs=1e-9)
    assert got["slew_mv_ps"] == pytest.approx(1.5, rel=1e-9)


def test_path_detector_at_half_vdd_counts_as_armed():
    def edit(k, fields):
        if k == 1:
            fields[9] = VDD / 2
        return fields
    assert fp_agree.path_reads(fp_post.parse(path_log(edit=edit)))[0]["armed"]


@pytest.mark.parametrize("reads", [{4}, {1, 3}, {1, 2, 3, 4, 5}])
def test_path_unarmed_longer_code_or_too_many_fails(reads):
    with pytest.raises(fp_post.BadInput, match="did not arm"):
        params_of(path_log(edit=unarmed(reads)))


def test_path_armed_read_without_sense_enable_fails():
    with pytest.raises(fp_post.BadInput, match="out-of-order"):
        params_of(path_log(edit=lambda k, f: f[:4] + [-1.0, -1.0, -1.0] + f[7:] if k == 1 else f))


def test_path_unarmed_with_a_missing_wlen_fails():
    def edit(k, fields):
        if k == 1:
            fields[3:7] = [-1.0, -1.0, -1.0, -1.0]
            fields[9] = 0.9
        return fields
    with pytest.raises(fp_post.BadInput, match="out-of-order"):
        params_of(path_log(edit=edit))


def test_path_row_without_the_detector_fails():
    text = "\n".join(" ".join(line.split()[:-1]) if line.startswith("SAMPLE path") else line
                     for line in path_log().splitlines())
    with pytest.raises(fp_post.BadInput):
        params_of(text)


def held_after_unfired(k_unfired, k_held, q_after):
    def edit(k, fields):
        if k == k_unfired:
            fields[4:7] = [-1.0, -1.0, -1.0]
            fields[9] = 0.9
        if k == k_held:
            fields[6] = -1.0
            fields[8] = q_after
        return fields
    return edit


def test_path_read_after_an_unfired_one_may_keep_q():
    # read 1 did not fire, so Q still holds 0, the bit of read 2, and does not move
    text = path_log(edit=held_after_unfired(1, 2, 0.0), out={5: 0.9})
    reads = fp_agree.path_reads(fp_post.parse(text))
    assert reads[1]["armed"] and reads[1]["q"] is None
    got = params_of(text)
    assert got["t_out_ns"] == pytest.approx(0.9, abs=1e-9)
    assert got["t_dwl_ns"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("k_unfired, k_held", [(None, 2), (1, 3)])
def test_path_q_still_without_an_unfired_read_before_fails(k_unfired, k_held):
    with pytest.raises(fp_post.BadInput):
        params_of(path_log(edit=held_after_unfired(k_unfired, k_held, VDD if k_held % 2 else 0.0)))


# ------------------------------------------------------------------------------------------------------
# Read path at the calibrated code (make vmin)
# ------------------------------------------------------------------------------------------------------
def reads_of(text):
    return fp_agree.path_reads(fp_post.parse(text))


def test_path_at_code_known_answer():
    # code 3: pulse 0.35 ns, 1.5 mV/ps over (350 - 50) ps = 450 mV, 75 mV a code; CLK to Q is
    # 1.0 + 0.35 + 0.3 + 0.4 + 0.7 ns
    got = fp_agree.path_at_code(reads_of(path_log()), 3)
    assert got["armed"]
    assert got["dv_mv"] == pytest.approx(450.0, abs=1e-6)
    assert got["step_mv"] == pytest.approx(75.0, abs=1e-6)
    assert got["t_clk_q_ns"] == pytest.approx(2.75, abs=1e-9)


def test_path_at_code_takes_its_own_read():
    # a slower Q on read 4 (code 3) only: code 3 moves by 0.5 ns, codes 2 and 4 do not
    reads = reads_of(path_log(out={4: 1.2}))
    assert fp_agree.path_at_code(reads, 3)["t_clk_q_ns"] == pytest.approx(3.25, abs=1e-9)
    assert fp_agree.path_at_code(reads, 2)["t_clk_q_ns"] == pytest.approx(2.70, abs=1e-9)
    assert fp_agree.path_at_code(reads, 4)["t_clk_q_ns"] == pytest.approx(2.80, abs=1e-9)


def test_path_at_code_sign_of_the_differential_follows_the_stored_bit():
    # read 4 holds 0 (BL falls) and read 5 holds 1: both give a positive differential against their bit
    reads = reads_of(path_log())
    assert fp_agree.path_at_code(reads, 3)["dv_mv"] > 0 and fp_agree.path_at_code(reads, 4)["dv_mv"] > 0


def test_path_at_code_zero_has_no_step():
    got = fp_agree.path_at_code(reads_of(path_log()), 0)
    assert got["armed"] and got["step_mv"] is None
    assert got["dv_mv"] == pytest.approx(225.0, abs=1e-6)


def test_path_at_code_unarmed_read_or_code_below():
    reads = reads_of(path_log(edit=unarmed({1, 2})))
    assert fp_agree.path_at_code(reads, 1) == {"armed": False, "dv_mv": None, "t_clk_q_ns": None,
                                               "step_mv": None}
    above = fp_agree.path_at_code(reads, 2)
    assert above["armed"] and above["step_mv"] is None and above["dv_mv"] == pytest.approx(375.0, abs=1e-6)


def test_path_at_code_q_held_has_no_clock_to_q():
    reads = reads_of(path_log(edit=held_after_unfired(1, 2, 0.0)))
    got = fp_agree.path_at_code(reads, 1)
    assert got["armed"] and got["t_clk_q_ns"] is None and got["dv_mv"] is not None


@pytest.mark.parametrize("code", [-1, 8, 2.0, True, None])
def test_path_at_code_no_code_fails(code):
    with pytest.raises(fp_post.BadInput):
        fp_agree.path_at_code(reads_of(path_log()), code)


def test_path_at_code_incomplete_reads_fail():
    with pytest.raises(fp_post.BadInput):
        fp_agree.path_at_code(reads_of(path_log())[1:], 3)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_march_cal_fail_known_answer(tmp_path, monkeypatch):
    # no code passes: the search ends in CAL_FAIL holding code 7
    monkeypatch.setattr(march, "ROOT", str(ROOT))
    samples = march.model_march(str(tmp_path), str(CASES / "cal_no_pass.txt"))
    assert fp_post.only(samples, "calfail") == 1
    assert fp_post.only(samples, "calcode") == 7
