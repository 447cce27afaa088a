# -----------------------------------------------------------------------------------------------------
# sweep.py: replica sweep and held-RWL flip command bench
# -----------------------------------------------------------------------------------------------------
"""Run by signoff in the project's root, once a corner, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Leaves conditions.txt, repsweep.log and repflip.log in SIGNOFF_DIR for
benches/post/sweep_csv.py, prints the corner's figures as `name = value`, and exits 1 when a
simulation fails or its samples are incomplete."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import march  # noqa: E402
from march import fp_post  # noqa: E402


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, "conditions.txt"), "w") as handle:
        for name in ("CORNER", "PROCESS", "VDD", "TEMP"):
            handle.write(f"{name.lower()} {os.environ['SIGNOFF_' + name]}\n")

    # Aged cell with its RWL held
    flip_deck = march.deck("benches/repflip.sp", run_dir, "repflip.sp", {"$ROOT": march.ROOT})
    flip = fp_post.flip(fp_post.parse(march.simulate(flip_deck, os.path.join(run_dir, "repflip.log"))))

    # All eight codes on the replica path
    vectors = os.path.join(run_dir, "sweep.vec")
    march.sweep_vectors(vectors)
    sweep_deck = march.deck("benches/repsweep.sp", run_dir, "repsweep.sp",
                            {"$ROOT": march.ROOT, "$SWEEP": vectors, "$XTRTOL": "7"})
    samples = fp_post.parse(march.simulate(sweep_deck, os.path.join(run_dir, "repsweep.log")))
    figures = fp_post.sweep(samples)
    figures.update({name: value for name, value in flip.items() if value is not None})

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, fp_post.BadInput) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
