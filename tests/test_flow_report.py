# -----------------------------------------------------------------------------------------------------
# test_flow_report.py: flow.tcl's routing and slack figures on known reports
# -----------------------------------------------------------------------------------------------------
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def report(tmp_path, text):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "fp_cal" / "base"
    logs.mkdir(parents=True)
    if text is not None:
        (logs / "5_2_route.json").write_text(text)
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    done = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), "-report", str(tmp_path)],
                          capture_output=True, text=True, env=env, timeout=120)
    return done.returncode, done.stdout


def test_violation_count_known_answer(tmp_path):
    # The count is read as written; the run then stops at its missing timing files, never passing.
    code, out = report(tmp_path, '{\n  "detailedroute__route__drc_errors": 7,\n  "other": 1\n}\n')
    assert out.splitlines()[0] == "route_violations = 7"
    assert code != 0 and "slack" not in out


@pytest.mark.parametrize("text", [None, '{"detailedroute__route__drc_errors": "x"}', "{}"])
def test_missing_or_garbled_count_fails(tmp_path, text):
    code, out = report(tmp_path, text)
    assert code != 0 and out == ""


# Slack: flow.tcl, its config.mk and a copy of constraint.sdc in a scratch root, reading the stand-in
# routed netlist of tests/cases/flow_pair (two kit flops, three buffers, hand-written parasitics).
CASE = ROOT / "tests" / "cases" / "flow_pair"


def slack_run(tmp_path, sdc_edit=None, drop=None):
    (tmp_path / "flow").mkdir(parents=True)
    for name in ("flow.tcl", "config.mk"):
        (tmp_path / "flow" / name).write_text((ROOT / "flow" / name).read_text())
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    (tmp_path / "flow" / "constraint.sdc").write_text(sdc_edit(sdc) if sdc_edit else sdc)
    work = tmp_path / "work"
    results = work / "results" / "ihp-sg13g2" / "fp_cal" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "fp_cal" / "base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}\n')
    for name in ("6_final.v", "6_final.spef"):
        if name != drop:
            (results / name).write_text((CASE / name).read_text())
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    done = subprocess.run(["tclsh", str(tmp_path / "flow" / "flow.tcl"), "-report", str(work)],
                          capture_output=True, text=True, env=env, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return done.returncode, figures


def test_slack_follows_the_clock_period(tmp_path):
    # 20 ns -> 10 ns: every setup check loses exactly 10 ns, no hold check moves
    code, base = slack_run(tmp_path / "a")
    assert code == 0
    half = lambda sdc: sdc.replace("-period 20.0 -waveform {0.0 10.0}", "-period 10.0 -waveform {0.0 5.0}")
    assert half((ROOT / "flow" / "constraint.sdc").read_text()) != (ROOT / "flow" / "constraint.sdc").read_text()
    code, fast_clock = slack_run(tmp_path / "b", sdc_edit=half)
    assert code == 0
    for corner in ("slow", "fast"):
        assert fast_clock[f"setup_slack_{corner}_ns"] - base[f"setup_slack_{corner}_ns"] == pytest.approx(-10.0, abs=2e-4)
        assert fast_clock[f"hold_slack_{corner}_ns"] == base[f"hold_slack_{corner}_ns"]


def test_slack_of_the_input_path(tmp_path):
    # Worst setup path: rep_q, 5 ns of input delay, into ff1: 20 - 5 - 0.1 of uncertainty, less the
    # input driver's delay and ff1's setup time (under 1 ns); the slow corner leaves less than the fast
    code, fig = slack_run(tmp_path)
    assert code == 0
    for corner in ("slow", "fast"):
        assert 13.9 < fig[f"setup_slack_{corner}_ns"] < 14.9
        assert 0.0 < fig[f"hold_slack_{corner}_ns"] < 1.0
    assert fig["setup_slack_slow_ns"] < fig["setup_slack_fast_ns"]
    # rep_q's input delay 5 -> 6 ns: setup 1 ns less, at each corner
    later = lambda sdc: sdc.replace("-max 5.0 [get_ports rep_q]", "-max 6.0 [get_ports rep_q]")
    code, moved = slack_run(tmp_path / "later", sdc_edit=later)
    assert code == 0
    for corner in ("slow", "fast"):
        assert moved[f"setup_slack_{corner}_ns"] - fig[f"setup_slack_{corner}_ns"] == pytest.approx(-1.0, abs=2e-4)


@pytest.mark.parametrize("drop", ["6_final.spef", "6_final.v"])
def test_missing_routed_file_fails(tmp_path, drop):
    code, fig = slack_run(tmp_path, drop=drop)
    assert code != 0 and not any("slack" in key for key in fig)
