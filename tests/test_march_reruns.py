# -----------------------------------------------------------------------------------------------------
# test_march_reruns.py: tests of the march's rerun after a collapsed time step
# -----------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import march  # noqa: E402
import fp_post  # noqa: E402

DECK = "title\n.include h.spice\n.option reltol=1e-3\n.tran 2n 3u 0 0.5n\n.control\nrun\n.endc\n.end\n"


def test_shunts_set_just_before_the_analysis():
    lines = march.with_node_shunts(DECK).splitlines()
    assert lines[3] == ".option cshunt=1e-17"
    assert lines[4].startswith(".tran")
    assert lines[:3] == DECK.splitlines()[:3] and lines[5:] == DECK.splitlines()[4:]


@pytest.mark.parametrize("deck", ["title\n.control\nrun\n.endc\n", DECK + ".TRAN 1n 2n\n"])
def test_no_single_analysis_fails(deck):
    with pytest.raises(fp_post.BadInput):
        march.with_node_shunts(deck)


def fake_simulate(outcomes, calls):
    def simulate(path, log):
        calls.append(os.path.basename(path))
        text, fails = outcomes.pop(0)
        with open(log, "w") as handle:
            handle.write(text)
        if fails:
            raise fp_post.BadInput("ngspice exited with 1")
        return text
    return simulate


def setup(tmp_path, monkeypatch, outcomes, calls):
    def deck(template, run_dir, name, subs):
        path = os.path.join(run_dir, name)
        with open(path, "w") as handle:
            handle.write(DECK)
        return path
    monkeypatch.setattr(march, "deck", deck)
    monkeypatch.setattr(march, "simulate", fake_simulate(outcomes, calls))


def test_collapsed_step_runs_once_more_with_shunts(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("doAnalyses: TRAN:  Timestep too small; time = 7.2e-07", True),
                                  ("SAMPLE vdd 1.08\n", False)], calls)
    text, reruns = march.whole_macro(str(tmp_path))
    assert (text, reruns) == ("SAMPLE vdd 1.08\n", 1)
    assert calls == ["march.sp", "march_shunts.sp"]
    assert "cshunt" in (tmp_path / "march_shunts.sp").read_text()
    assert "Timestep too small" in (tmp_path / "march_first.log").read_text()


def test_clean_run_is_not_rerun(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("SAMPLE vdd 1.2\n", False)], calls)
    assert march.whole_macro(str(tmp_path)) == ("SAMPLE vdd 1.2\n", 0)
    assert calls == ["march.sp"]


def test_other_failure_is_not_rerun(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("Error: no such model", True)], calls)
    with pytest.raises(fp_post.BadInput):
        march.whole_macro(str(tmp_path))
    assert calls == ["march.sp"]


def test_second_collapse_runs_with_half_the_step(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small; time = 6.4e-09", True),
                                  ("Timestep too small; time = 6.6e-09", True), ("SAMPLE vdd 1.08\n", False)], calls)
    assert march.whole_macro(str(tmp_path)) == ("SAMPLE vdd 1.08\n", 2)
    assert calls == ["march.sp", "march_shunts.sp", "march_shunts_half.sp"]
    assert "6.4e-09" in (tmp_path / "march_first.log").read_text()
    assert "6.6e-09" in (tmp_path / "march_shunts.log").read_text()
    lines = (tmp_path / "march_shunts_half.sp").read_text().splitlines()
    assert lines[3:5] == [".option cshunt=1e-17", ".tran 2n 3u 0 2.5e-10"]
    assert ".tran 2n 3u 0 0.5n" in (tmp_path / "march_shunts.sp").read_text()


def test_third_collapse_fails(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small", True)] * 3, calls)
    with pytest.raises(fp_post.BadInput):
        march.whole_macro(str(tmp_path))
    assert calls == ["march.sp", "march_shunts.sp", "march_shunts_half.sp"]


def test_other_failure_of_the_rerun_is_not_rerun(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small", True), ("Error: no such model", True)], calls)
    with pytest.raises(fp_post.BadInput):
        march.whole_macro(str(tmp_path))
    assert calls == ["march.sp", "march_shunts.sp"]


@pytest.mark.parametrize("tran, half", [(".tran 2n 3u 0 0.5n", ".tran 2n 3u 0 2.5e-10"),
                                        (".tran 2n 2.4u 0 0.25n", ".tran 2n 2.4u 0 1.25e-10"),
                                        (".tran 2n 1u", ".tran 2n 1u 0 1e-09"),
                                        (".tran 50p 355n 10n uic", ".tran 50p 355n 10n 2.5e-11 uic"),
                                        (".tran 1e-9 3e-6 0 5e-10", ".tran 1e-9 3e-6 0 2.5e-10")])
def test_half_step_halves_the_largest_step(tran, half):
    lines = march.with_half_step(DECK.replace(".tran 2n 3u 0 0.5n", tran)).splitlines()
    assert lines[3] == half and lines[:3] == DECK.splitlines()[:3] and lines[4:] == DECK.splitlines()[4:]


@pytest.mark.parametrize("deck", ["title\n.control\nrun\n.endc\n", DECK + ".TRAN 1n 2n\n",
                                  DECK.replace("0.5n", "0.5x"), DECK.replace(" 3u 0 0.5n", "")])
def test_half_step_needs_one_readable_analysis(deck):
    with pytest.raises(fp_post.BadInput):
        march.with_half_step(deck)


def test_read_deck_reruns_under_its_own_names(tmp_path, monkeypatch):
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small; time = 9.2e-09", True),
                                  ("SAMPLE vdd 1.08\n", False)], calls)
    assert march.whole_macro(str(tmp_path), "read") == ("SAMPLE vdd 1.08\n", 1)
    assert calls == ["read.sp", "read_shunts.sp"]
    assert "Timestep too small" in (tmp_path / "read_first.log").read_text()
    assert not (tmp_path / "march_first.log").exists()


def test_read_bench_prints_its_figures_and_reruns(tmp_path, monkeypatch, capsys):
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small", True), ("SAMPLE vdd 1.08\n", False)], calls)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(fp_post.BENCHES, "read", lambda samples: {"t_access_ns": len(samples)})
    march.macro_bench("read")
    assert capsys.readouterr().out.splitlines() == ["t_access_ns = 1", "step_reruns = 1"]


@pytest.mark.parametrize("args", [["reads"], ["read", "recal"]])
def test_unknown_mode_fails(args):
    done = subprocess.run([sys.executable, march.__file__] + args, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR="/nonexistent"))
    assert done.returncode == 1 and "usage" in done.stderr and done.stdout == ""


# ------------------------------------------------------------------------------------------------------
# Block decks: rerun in the model bench only
# ------------------------------------------------------------------------------------------------------
def block_deck(tmp_path, text=DECK):
    path = tmp_path / "repsweep.sp"
    path.write_text(text)
    return str(path), str(tmp_path / "repsweep.log")


def test_block_deck_of_the_model_bench_reruns_and_counts(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(march, "simulate", fake_simulate([("Timestep too small; time = 2.25e-07", True),
                                                          ("SAMPLE vdd 1.32\n", False)], calls))
    reruns = [0]
    path, log = block_deck(tmp_path)
    assert march.block_simulate(path, log, reruns) == "SAMPLE vdd 1.32\n"
    assert reruns == [0, 1] and calls == ["repsweep.sp", "repsweep_shunts.sp"]
    assert "Timestep too small" in (tmp_path / "repsweep_first.log").read_text()


def test_block_deck_of_the_march_runs_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(march, "simulate", fake_simulate([("Timestep too small", True)], calls))
    with pytest.raises(fp_post.BadInput):
        march.block_simulate(*block_deck(tmp_path))
    assert calls == ["repsweep.sp"]


def test_block_deck_clean_run_counts_no_rerun(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(march, "simulate", fake_simulate([("SAMPLE vdd 1.2\n", False)], calls))
    reruns = []
    march.block_simulate(*block_deck(tmp_path), reruns)
    assert reruns == [0] and calls == ["repsweep.sp"]


def test_block_deck_without_a_tran_line_names_the_collapse(tmp_path, monkeypatch):
    # repoffset.sp runs its analyses from .control: no node shunts can be set before a .tran line
    calls = []
    monkeypatch.setattr(march, "simulate", fake_simulate([("Timestep too small", True)], calls))
    with pytest.raises(fp_post.BadInput, match="time step collapsed"):
        march.block_simulate(*block_deck(tmp_path, "title\n.control\ntran 20p 6.9n\n.endc\n"), [])


# ------------------------------------------------------------------------------------------------------
# The split deck as a command (bench split_rerun)
# ------------------------------------------------------------------------------------------------------
HEADER = "* fs vdd=1.32\n.lib x mos_fs\n.temp 85\n.param vdd=1.32\n.param code=2.0\n"
SPLIT = "title\n.param code = 1\n.param data = 0\n.tran 1n 500n 0 0.5n\n.control\nrun\n.endc\n.end\n"


def test_header_params_follow_the_decks_defaults():
    lines = march.with_header_params(SPLIT, HEADER).splitlines()
    assert lines[1:6] == [".param code = 1", ".param data = 0", ".param vdd=1.32", ".param code=2.0",
                          ".tran 1n 500n 0 0.5n"]


def test_header_params_need_one_analysis():
    with pytest.raises(fp_post.BadInput):
        march.with_header_params("title\n.control\nrun\n.endc\n", HEADER)


def test_echoed_figures_leave_the_measures_out():
    text = "tck                 =  1.25e-07\nerrors = 0\nqv                  =  1.2\ne_read_pj = 3.7658\n"
    assert march.echoed(text) == [("errors", "0"), ("e_read_pj", "3.7658")]
    with pytest.raises(fp_post.BadInput, match="twice"):
        march.echoed(text + "e_read_pj = 3.1\n")


def split_setup(tmp_path, monkeypatch, outcomes, calls):
    setup(tmp_path, monkeypatch, outcomes, calls)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))


def test_split_bench_reruns_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    calls = []
    split_setup(tmp_path, monkeypatch, [("Timestep too small; time = 6.0e-09", True),
                                        ("tck          =  1e-07\nerrors = 0\ne_read_pj = 3.7658\n", False)], calls)
    march.split_bench()
    assert capsys.readouterr().out.splitlines() == ["errors = 0", "e_read_pj = 3.7658", "step_reruns = 1"]
    assert calls == ["split.sp", "split_shunts.sp"]
    assert ".param code=2.0" in (tmp_path / "split_shunts.sp").read_text()


def test_split_bench_without_energy_fails(tmp_path, monkeypatch, capsys):
    split_setup(tmp_path, monkeypatch, [("errors = 0\n", False)], [])
    with pytest.raises(fp_post.BadInput, match="e_read_pj"):
        march.split_bench()
    assert capsys.readouterr().out == ""


def test_march_sweep_reruns_a_collapsed_step(tmp_path, monkeypatch):
    # the march passes a list to the replica sweep, so its collapsed step is rerun once and counted
    calls = []
    setup(tmp_path, monkeypatch, [("Timestep too small; time = 6.5e-08", True), ("SAMPLE vdd 1.08\n", False)],
          calls)
    monkeypatch.setattr(fp_post, "sweep", lambda samples: {"shortest_pass": 2})
    reruns = []
    assert march.replica_sweep(str(tmp_path), reruns) == {"shortest_pass": 2}
    assert reruns == [1]
    assert calls == ["repsweep.sp", "repsweep_shunts.sp"]
    assert "Timestep too small" in (tmp_path / "repsweep_first.log").read_text()


# ------------------------------------------------------------------------------------------------------
# Stimulus of the pulse bench
# ------------------------------------------------------------------------------------------------------
def test_pulse_vectors_follow_the_operations(tmp_path):
    ops = march.pulse_ops()
    path = tmp_path / "pulse.vec"
    march.pulse_vectors(str(path), ops)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    assert len(rows) == len(ops) + 3
    for n, row in enumerate(rows):
        assert float(row[0]) == pytest.approx(0.0 if n == 0 else march.FALL + (n - 1) * march.PERIOD + march.CAL_DELAY)
    for (where, kind, code), row in zip(ops + [(None, "idle", 0)] * 2, rows):
        fin, c2, c1, c0, rs3, rs2, rs1, rs0, ren, rwe, are, wen = [word == "1s" for word in row[1:]]
        rep, array, write = where == "rep", where == "arr", kind == "write"
        assert not fin and 4 * c2 + 2 * c1 + c0 == code and not (rs3 or rs2 or rs1)
        assert (rs0, ren, rwe, are, wen) == (rep, rep, rep and write, array, array and write)
    assert [word == "1s" for word in rows[-1][1:]] == [True] + [False] * 11


def test_pulse_operations_read_each_path_after_each_kind_of_cycle():
    ops = march.pulse_ops()
    seen = {}
    for before, (where, kind, code) in zip(ops, ops[1:]):
        if kind == "read":
            seen.setdefault((where, code), set()).add(before[1] if before[0] in (where, None) else "other")
    assert seen == {(where, code): {"read", "write", "idle"} for where, codes in (("rep", (1, 2, 3, 4)), ("arr", (3,)))
                    for code in codes}


@pytest.mark.parametrize("xtrtol", [None, 1])
def test_sweep_deck_takes_its_trtol(tmp_path, monkeypatch, xtrtol):
    # the march's sweep keeps the whole-macro decks' trtol of 7; the cal bench asks for 1
    decks = []
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setattr(march, "block_simulate", lambda path, log, reruns=None: decks.append(path) or "")
    monkeypatch.setattr(fp_post, "sweep", lambda samples: {"shortest_pass": 2})
    march.replica_sweep(str(tmp_path), **({} if xtrtol is None else {"xtrtol": xtrtol}))
    text = open(decks[0]).read()
    assert f"set xtrtol={7 if xtrtol is None else 1}\n" in text and "$XTRTOL" not in text and "$SWEEP" not in text
