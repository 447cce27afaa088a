# -----------------------------------------------------------------------------------------------------
# test_offset_csv.py: runs/offset.csv from known offset samples
# -----------------------------------------------------------------------------------------------------
import csv
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import offset_csv  # noqa: E402
from tpw_csv import BadInput  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "offset_tt_run.log").read_text()
DECK = (CASES / "offset_tt_run.sp").read_text()
CELLS = (CASES / "offset_tt_cells.spice").read_text()
SCHEMATIC = "\n".join(line for line in CELLS.splitlines() if not line.startswith("Cw")) + "\n"


def make_samples(base, values, corner="tt", seeds=None, skip=(), cells=CELLS):
    """One sample folder a value, sample n with seed n unless `seeds` says otherwise."""
    for n, value in enumerate(values, 1):
        if n in skip:
            continue
        run = base / "spec" / "offset" / f"{corner}_sample_{n}"
        run.mkdir(parents=True)
        seed = seeds[n - 1] if seeds else n
        (run / "run.sp").write_text(DECK.replace("seed=1 ", f"seed={seed} "))
        (run / "run.log").write_text(LOG.replace("vos_mv = -2.9375", f"vos_mv = {value}"))
        (run / "cells.spice").write_text(cells)
    return base


def test_offset_keeps_sign():
    assert offset_csv.offset(LOG) == pytest.approx(-2.9375)
    assert offset_csv.offset(LOG.replace("-2.9375", "4.0625")) == pytest.approx(4.0625)


def test_seed():
    assert offset_csv.seed(DECK) == 1
    assert offset_csv.seed(DECK.replace("seed=1 ", "seed=37 ")) == 37


def test_statistics_known_answer():
    # sample deviation (n - 1): sqrt(20/3), where the population one would give sqrt(5)
    mean, sigma = offset_csv.statistics([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    mean, sigma = offset_csv.statistics([-2.0, -6.0])
    assert mean == pytest.approx(-4.0)
    assert sigma == pytest.approx(math.sqrt(8))


def test_csv_known_answer(tmp_path):
    values = [-2.9375, 4.0625, -7.5]
    make_samples(tmp_path, values)
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 0
    with open(out) as handle:
        header = handle.readline()
        table = list(csv.DictReader(handle))
    mean = sum(values) / 3
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / 2)
    assert f"mean {mean:.3f} mV, sigma {sigma:.3f} mV" in header
    assert [row["sample"] for row in table] == ["1", "2", "3"]
    assert [row["seed"] for row in table] == ["1", "2", "3"]
    assert [float(row["vos_mv"]) for row in table] == pytest.approx(values)
    assert (table[0]["corner"], table[0]["vdd"], table[0]["temp_c"]) == ("tt", "1.2", "27")


@pytest.mark.parametrize("log", [
    LOG.replace("vos_mv = -2.9375\n", ""),          # run cut short
    LOG.replace("-2.9375", "-2.93.75"),             # garbled
    LOG.replace("-2.9375", "63.9375"),              # search ran out of range
    LOG.replace("-2.9375", "-63.9375"),
    LOG.replace("vos_mv = -2.9375\n", "vos_mv = -2.9375\nvos_mv = 1.5\n"),  # printed twice
])
def test_bad_log(log):
    with pytest.raises(BadInput):
        offset_csv.offset(log)


def test_missing_sample(tmp_path):
    make_samples(tmp_path, [1.0, 2.0, 3.0], skip=(2,))
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 1
    assert not out.exists()


def test_extra_sample(tmp_path):
    make_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 1
    assert not out.exists()


def test_repeated_seed(tmp_path):
    make_samples(tmp_path, [1.0, 2.0, 3.0], seeds=[1, 2, 2])
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 1
    assert not out.exists()


def test_garbled_sample_leaves_no_file(tmp_path):
    make_samples(tmp_path, [1.0, "abc", 3.0])
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 1
    assert not out.exists()


def test_missing_folder(tmp_path):
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path / "none"), "tt", "3"]) == 1
    assert not out.exists()


def test_extracted():
    assert offset_csv.extracted(CELLS)
    assert not offset_csv.extracted(SCHEMATIC)
    with pytest.raises(BadInput):
        offset_csv.extracted(CELLS.replace("fp_colslice", "fp_repslice"))


def test_schematic_slice_leaves_no_file(tmp_path):
    make_samples(tmp_path, [1.0, 2.0, 3.0], cells=SCHEMATIC)
    out = tmp_path / "offset.csv"
    assert offset_csv.main(["offset_csv", str(out), str(tmp_path), "tt", "3"]) == 1
    assert not out.exists()
