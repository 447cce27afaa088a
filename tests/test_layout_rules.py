# -----------------------------------------------------------------------------------------------------
# test_layout_rules.py: known layouts through check_rules.py
# -----------------------------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules.txt"
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case":
            least = float(words[3]) if len(words) > 3 else None
            cases.append((words[1], words[2], least, []))
        else:
            cases[-1][3].append((words[0], [float(value) for value in words[1:5]]))
    return cases


def write_layout(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for name, (x1, y1, x2, y2) in shapes:
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def run(path, *extra):
    return subprocess.run([sys.executable, str(CHECK), str(path), *extra],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name, expect, least, shapes", read_cases(), ids=lambda v: v if isinstance(v, str) else "")
def test_case(tmp_path, name, expect, least, shapes):
    path = tmp_path / f"{name}.gds"
    write_layout(path, shapes)
    result = run(path)
    assert result.returncode == (1 if expect == "fail" else 0), result.stdout + result.stderr
    if least is not None:
        found = [float(value) for value in re.findall(r"least ([0-9.]+) um at", result.stdout)]
        assert found and min(found) == pytest.approx(least, abs=0.001), result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run(path)
    assert result.returncode == 2


def test_unknown_cell(tmp_path):
    path = tmp_path / "one.gds"
    write_layout(path, [("Metal1", [0, 0, 1, 1])])
    assert run(path, "nocell").returncode == 2


def test_empty_cell(tmp_path):
    path = tmp_path / "empty.gds"
    write_layout(path, [])
    assert run(path).returncode == 2
