# -----------------------------------------------------------------------------------------------------
# march.py: march command bench, whole macro and replica sweep
# -----------------------------------------------------------------------------------------------------
"""Run by signoff in the project's root, once a corner and sample, with SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST set. Prints the march's figures as `name = value`; exits 1 when a simulation
fails or its samples are incomplete."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import fp_post  # noqa: E402

ROOT = os.getcwd()
PERIOD = 20e-9
FALL = 15.05e-9            # first CLK fall of the bench clock, 50 % point
CAL_DELAY = 0.1e-9         # fp_cal's d_cosim delay and bridge, after the fall


def flatten(path, subs):
    """The deck with its relative .include files inlined, and $NAMES substituted."""
    lines = []
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        text = handle.read()
    for name, value in subs.items():
        text = text.replace(name, value)
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            inner = flatten(os.path.join(folder, words[1]), subs).splitlines()
            lines += [entry for entry in inner if entry.strip().lower() != ".end"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck(template, run_dir, name, subs):
    """A runnable deck: the template's title, signoff's header and cells, then its body."""
    title, body = flatten(os.path.join(ROOT, template), subs).split("\n", 1)
    text = f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}"

    # d_cosim takes a short path: a link in the run folder, as signoff makes for plain decks
    for number, target in enumerate(re.findall(r'sim_args=\["([^"]+)"\]', text)):
        link = os.path.join(run_dir, f"cosim{number}")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
        text = text.replace(f'sim_args=["{target}"]', f'sim_args=["./cosim{number}"]')
    path = os.path.join(run_dir, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def sweep_vectors(path):
    """fp_cal's outputs for the sweep, set just after each CLK fall (fin c2 c1 c0 rs3..rs0 ren rwe): one
    idle cycle, four writes of 0, then a read of each active cell at each code. A cell flipped at one
    code stays flipped, so every longer code fails too, as it would."""
    ops = [(0, 0, 0, 0)] + [(0, 1 << cell, 1, 1) for cell in range(4)]
    for code in range(8):
        ops += [(code, 1 << cell, 1, 0) for cell in range(4)]
    ops += [(0, 0, 0, 0)] * 2
    with open(path, "w") as handle:
        handle.write("* fp_cal outputs for the replica sweep, written by benches/march.py\n")
        for n, (code, rsel, ren, rwe) in enumerate(ops + [(0, 0, 0, 0)]):
            fin = n == len(ops)
            bits = [fin] + [code >> b & 1 for b in (2, 1, 0)] + [rsel >> b & 1 for b in (3, 2, 1, 0)] + [ren, rwe]
            time = 0.0 if n == 0 else FALL + (n - 1) * PERIOD + CAL_DELAY
            handle.write(f"{time:.6e} " + " ".join("1s" if b else "0s" for b in bits) + "\n")


def simulate(path, log):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                              cwd=os.path.dirname(path))
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise fp_post.BadInput(f"ngspice exited with {done.returncode} on {path}")
    return text


def main():
    run_dir = os.environ["SIGNOFF_DIR"]

    # Replica sweep: the shortest code that reads right without a flip
    vectors = os.path.join(run_dir, "sweep.vec")
    sweep_vectors(vectors)
    sweep_deck = deck("benches/repsweep.sp", run_dir, "repsweep.sp", {"$ROOT": ROOT, "$SWEEP": vectors})
    sweep = fp_post.sweep(fp_post.parse(simulate(sweep_deck, os.path.join(run_dir, "repsweep.log"))))

    # Whole macro
    march_deck = deck("benches/march.sp", run_dir, "march.sp", {"$ROOT": ROOT})
    figures = fp_post.march(fp_post.parse(simulate(march_deck, os.path.join(run_dir, "march.log"))))

    figures.update(sweep)
    figures["code_error"] = fp_post.code_error(figures["cal_code"], sweep["shortest_pass"])
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, fp_post.BadInput) as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
