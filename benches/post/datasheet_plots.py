# -----------------------------------------------------------------------------------------------------
# datasheet_plots.py: datasheet plots from the recorded runs
# -----------------------------------------------------------------------------------------------------
"""Usage: python3 benches/post/datasheet_plots.py RUNS_FOLDER DOC_FOLDER

Reads tpw.csv, sweep.csv, offset.csv and model_access.csv in RUNS_FOLDER and writes fp_tpw.png,
fp_sweep_dv.png, fp_offset.png and fp_access_temp.png in DOC_FOLDER.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from offset_csv import statistics  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 90
CORNER_ORDER = ["tt", "ss", "ss_85", "ff", "fs", "sf"]


def read_csv(path, columns):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"datasheet_plots: {path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        sys.exit(f"datasheet_plots: {path} lacks the columns {missing}")
    return rows


def by_run(rows, key, x, y):
    runs = {}
    for row in rows:
        runs.setdefault(row[key], []).append((int(row[x]), float(row[y])))
    order = [name for name in CORNER_ORDER if name in runs] + sorted(set(runs) - set(CORNER_ORDER))
    return [(name, sorted(runs[name])) for name in order]


def label(row_of_run, name):
    return f"{name} ({row_of_run['vdd']} V, {float(row_of_run['temp_c']):g} C)"


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_curves(rows, key, y, ylabel, title, path):
    first = {}
    for row in rows:
        first.setdefault(row[key], row)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, points in by_run(rows, key, "code", y):
        codes, values = zip(*points)
        axes.plot(codes, values, marker="o", markersize=3, label=label(first[name], name))
    axes.set_xlabel("code")
    axes.set_ylabel(ylabel)
    axes.set_xticks(range(8))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    finish(figure, path)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, doc = argv[1], argv[2]

    # Pulse width against code
    rows = read_csv(os.path.join(runs, "tpw.csv"), ["corner", "vdd", "temp_c", "code", "t_pw_ps"])
    plot_curves(rows, "corner", "t_pw_ps", "WLEN pulse width t_pw (ps)",
                "Read pulse width against code, fp_pulsegen schematic\n(make tpw: pulsegen bench, runs/tpw.csv)",
                os.path.join(doc, "fp_tpw.png"))

    # Replica differential at SAE_R against code
    rows = read_csv(os.path.join(runs, "sweep.csv"), ["run", "vdd", "temp_c", "code", "dv_mv"])
    plot_curves(rows, "run", "dv_mv", "least RBLB - RBL at SAE_R (mV)",
                "Replica bitline differential at sense enable against code, fp_repslice extracted\n"
                "(make sweep: sweep bench, runs/sweep.csv)",
                os.path.join(doc, "fp_sweep_dv.png"))

    # Offset histogram
    rows = read_csv(os.path.join(runs, "offset.csv"), ["corner", "vdd", "temp_c", "sample", "vos_mv"])
    values = [float(row["vos_mv"]) for row in rows]
    mean, sigma = statistics(values)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="black", linewidth=0.5)
    axes.axvline(mean, color="black", linestyle="--", linewidth=1, label=f"mean {mean:.2f} mV")
    axes.set_xlabel("input offset vos (mV), BL above BLB for Q = 1")
    axes.set_ylabel("samples")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Array sense amplifier offset, fp_colslice extracted, {rows[0]['corner']} "
                   f"({rows[0]['vdd']} V, {float(rows[0]['temp_c']):g} C)\n{len(values)} fixed-seed samples, "
                   f"sigma {sigma:.2f} mV (make offset: offset bench, runs/offset.csv)", fontsize=9)
    finish(figure, os.path.join(doc, "fp_offset.png"))

    # Model access time against temperature
    rows = read_csv(os.path.join(runs, "model_access.csv"), ["corner", "vdd", "temp_c", "t_access_model_ns"])
    temps = [float(row["temp_c"]) for row in rows]
    access = [float(row["t_access_model_ns"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(temps, access, marker="o", markersize=3)
    axes.axhline(5.0, color="black", linestyle="--", linewidth=1, label="limit 5 ns")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("read access time, CLK to Q (ns)")
    axes.set_ylim(0, 5.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Read access time against temperature, fp_model, {rows[0]['corner']} {rows[0]['vdd']} V\n"
                   "parameters from the march's block runs (make model-access: runs/model_access.csv)",
                   fontsize=9)
    finish(figure, os.path.join(doc, "fp_access_temp.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
