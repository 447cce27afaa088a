# -----------------------------------------------------------------------------------------------------
# test_flow_report.py: flow.tcl's routing figure on known reports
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
