"""fp_post: figures of the whole-macro benches from the raw samples their decks print.

The decks' .control parts (benches/post/samples.ctl and the decks themselves) print lines
`SAMPLE kind ...`; this turns them into the figures that the benches own, printed as `name = value`.
Usage: python3 benches/post/fp_post.py BENCH [LOG]; LOG defaults to $SIGNOFF_DIR/run.log.
Any missing, garbled or short input is an error (exit 1, no figure printed).

Pattern conventions (benches/drv/fp_drv.sv): in march, read K (from 1) is row (K-1) % 16 of pass
(K-1) // 16; pass 0 holds the checkerboard (cell (R,C) is 1 when R+C is even, row 0 = 0x5555), pass 1
its inverse. A bitline differential is signed by the expected bit (DR-12): the line that should stay
high less the line that should discharge, so a read gone the wrong way comes out negative.
"""

import math
import os
import sys


class BadInput(Exception):
    """The samples are missing, garbled or incomplete."""


# Fields of each kind of sample after the kind: (name, type); "t" is a time that may be NONE.
KINDS = {
    "vdd": [float],
    "nread": [int],
    "clk": [int, float],
    "read": [int, int, float, float],
    "acc": [int, int, "t"],
    "cell": [int, int, int, float],
    "pre": [int, int, float, float],
    "dwl": [int, float],
    "charge": [float],
    "ileak": [float],
    "rise": [float],
    "rstrise": [float],
    "access": [float],
    "done": [float],
    "calcode": [int],
    "rep": [int] + [float] * 16,
    "margin": [int, float],
    "qhold": [int, int, float],
}


def parse(text):
    """Every SAMPLE line as (kind, values), in order. Other lines are ngspice's and are passed over."""
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "SAMPLE":
            continue
        if len(words) < 2 or words[1] not in KINDS:
            raise BadInput(f"line {number}: unknown sample {line!r}")
        kind, fields = words[1], KINDS[words[1]]
        if len(words) - 2 != len(fields):
            raise BadInput(f"line {number}: {kind} takes {len(fields)} values: {line!r}")
        values = []
        for word, field in zip(words[2:], fields):
            try:
                if field == "t":
                    values.append(None if word == "NONE" else float(word))
                else:
                    values.append(field(word))
            except ValueError:
                raise BadInput(f"line {number}: {word!r} is not a number: {line!r}") from None
            if isinstance(values[-1], float) and not math.isfinite(values[-1]):
                raise BadInput(f"line {number}: {word!r} is not finite")
        samples.append((kind, values))
    return samples


def only(samples, kind):
    found = [values for name, values in samples if name == kind]
    if len(found) != 1:
        raise BadInput(f"expected one {kind} sample, found {len(found)}")
    return found[0][0]


def every(samples, kind):
    return [values for name, values in samples if name == kind]


def calibrated_first(samples):
    """The stimulus waits a fixed number of cycles for calibration; an access before CAL_DONE would be
    ignored by the macro, so such a run says nothing of the array and fails."""
    done, access = only(samples, "done"), only(samples, "access")
    if not done < access:
        raise BadInput(f"CAL_DONE rose at {done:.4g} s, after the first array access at {access:.4g} s")


def expected_bit(row, col, inverse):
    """The checkerboard of fp_array: 1 where row + col is even; the inverse pass flips it."""
    return ((row + col) % 2 == 0) != bool(inverse)


def signed_mv(dv_volts, bit):
    """BL - BLB signed by the expected bit: positive when the line that should stay high is higher."""
    return 1000.0 * (dv_volts if bit else -dv_volts)


def reads(samples, count):
    """{(K, C): (DV, Q)} for reads 1..count, every column; anything missing or extra is an error."""
    got = {}
    for k, c, dv, q in every(samples, "read"):
        if (k, c) in got:
            raise BadInput(f"read {k} column {c} sampled twice")
        got[(k, c)] = (dv, q)
    want = {(k, c) for k in range(1, count + 1) for c in range(16)}
    if set(got) != want:
        raise BadInput(f"reads sampled do not cover reads 1..{count} x 16 columns: "
                       f"{len(want - set(got))} missing, {len(set(got) - want)} extra")
    return got


def march(samples):
    calibrated_first(samples)
    vdd = only(samples, "vdd")
    if only(samples, "nread") != 32:
        raise BadInput(f"march needs 32 array reads, found {only(samples, 'nread')}")
    got = reads(samples, 32)
    errors, worst = 0, math.inf
    for (k, c), (dv, q) in got.items():
        row, inverse = (k - 1) % 16, (k - 1) // 16
        bit = expected_bit(row, c, inverse)
        errors += (q > vdd / 2) != bit
        worst = min(worst, signed_mv(dv, bit))
    cells = {}
    for p, r, c, v in every(samples, "cell"):
        cells[(p, r, c)] = v
    want = {(p, r, c) for p in (0, 1) for r in range(16) for c in range(16)}
    if set(cells) != want or len(every(samples, "cell")) != len(want):
        raise BadInput("cell samples do not cover both passes x 256 cells exactly once")
    flips = sum((v > vdd / 2) != expected_bit(r, c, p) for (p, r, c), v in cells.items())
    figures = {"errors": errors, "flips": flips, "dv_sense_mv": round(worst, 3)}
    pre = every(samples, "pre")
    if pre:
        figures["bl_precharge_mv"] = round(max(1000.0 * (vdd - min(bl, blb)) for _, _, bl, blb in pre), 3)
    figures.update(dwl_figure(samples, vdd))
    return figures


def dwl_figure(samples, vdd):
    """DR-4: the dummy wordline's far end at each SAE rise, as % of VDD (worst)."""
    dwl = every(samples, "dwl")
    return {"dwl_at_sae_pct": round(max(100.0 * v / vdd for _, v in dwl), 3)} if dwl else {}


def read(samples):
    calibrated_first(samples)
    vdd = only(samples, "vdd")
    n = only(samples, "nread")
    if n != 4:
        raise BadInput(f"read needs 4 array reads, found {n}")
    got = reads(samples, n)
    clocks = {k: t for k, t in every(samples, "clk")}
    if set(clocks) != set(range(1, n + 1)):
        raise BadInput("a read has no CLK rise sample")
    crossing = {(k, c): t for k, c, t in every(samples, "acc")}
    if set(crossing) != set(got):
        raise BadInput("access samples do not cover every read and column")
    # Reads alternate rows 15 and 0 (0xAAAA, 0x5555): from the second read on, every Q bit changes.
    errors, worst = 0, 0.0
    for (k, c), (_, q) in got.items():
        bit = expected_bit(15 if k % 2 else 0, c, False)
        errors += (q > vdd / 2) != bit
        if k >= 2:
            if crossing[(k, c)] is None:
                raise BadInput(f"Q{c} did not change in read {k}: no access time")
            worst = max(worst, crossing[(k, c)] - clocks[k])
    return {"t_access_ns": round(worst * 1e9, 4), "errors": errors}


def energy(samples):
    calibrated_first(samples)
    vdd, charge = only(samples, "vdd"), only(samples, "charge")
    if charge >= 0:
        raise BadInput(f"the supply delivered no charge ({charge} C): the sign of i(VDD) is off")
    return {"e_read_pj": round(-charge * vdd / 16 * 1e12, 4)}


def standby(samples):
    calibrated_first(samples)
    current = only(samples, "ileak")
    if current > 0:
        raise BadInput(f"the supply sinks current ({current} A): the sign of i(VDD) is off")
    return {"i_leak_ua": round(-current * 1e6, 5)}


def cal(samples):
    """cycles: CLK rises from reset release until CAL_DONE; code_error against the test-mode sweep."""
    vdd = only(samples, "vdd")
    release, done = only(samples, "rstrise"), only(samples, "done")
    rises = sorted(t for (t,) in every(samples, "rise"))
    if not rises or rises[0] > release or rises[-1] < done:
        raise BadInput("the CLK rises sampled do not span reset release to CAL_DONE")
    cycles = sum(release < t <= done for t in rises)
    # rep: K, CODE_q bits 0..2, RSEL_q bits 0..3, rep_q at the CLK fall that fp_cal samples, then the
    # four active replica cells' Q before the read and after it (V). A read is right when rep_q is low
    # and the read cell held 0 before and after (no flip).
    passing, seen = {}, {}
    for _, *volts in every(samples, "rep"):
        bits = [v > vdd / 2 for v in volts]
        code = bits[0] + 2 * bits[1] + 4 * bits[2]
        if sum(bits[3:7]) != 1:
            raise BadInput(f"replica read with RSEL not one-hot: {volts[3:7]}")
        cell = bits[3:7].index(True)
        right = not bits[7] and not bits[8 + cell] and not bits[12 + cell]
        passing[code] = passing.get(code, True) and right
        seen.setdefault(code, []).append(cell)
    if sorted(passing) != list(range(8)) or any(sorted(set(cells)) != [0, 1, 2, 3] for cells in seen.values()):
        raise BadInput("the sweep does not read all four replica cells at each of the eight codes")
    shortest = min([code for code in range(8) if passing[code]], default=None)
    want = 7 if shortest is None or shortest == 7 else shortest + 1
    figures = {"cycles": cycles, "code_error": only(samples, "calcode") - want,
               "sweep_pass_mask": sum(1 << code for code in range(8) if passing[code])}
    margins = every(samples, "margin")
    if margins:
        figures["code_margin_ns"] = round(min(m for _, m in margins) * 1e9, 4)
    figures.update(dwl_figure(samples, vdd))
    return figures


def recal(samples):
    """DR-3: one read of row 3, the pattern back after reset, recalibration and test mode, Q held."""
    calibrated_first(samples)
    vdd = only(samples, "vdd")
    n = only(samples, "nread")
    figures = {"extra_reads": n - 17}
    if n < 17:
        raise BadInput(f"recal needs 17 array reads, found {n}")
    got = reads(samples, n)
    errors = sum((got[(1, c)][1] > vdd / 2) != expected_bit(3, c, False) for c in range(16))
    errors += sum((got[(k, c)][1] > vdd / 2) != expected_bit(k - n + 15, c, False)
                  for k in range(n - 15, n + 1) for c in range(16))
    held = every(samples, "qhold")
    if not held:
        raise BadInput("no Q samples between the first read and the final reads")
    changes = sum((v > vdd / 2) != expected_bit(3, c, False) for _, c, v in held)
    figures.update({"errors": errors, "q_changes": changes})
    return figures


BENCHES = {"march": march, "read": read, "energy": energy, "standby": standby, "cal": cal, "recal": recal}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: fp_post.py {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as handle:
            figures = BENCHES[argv[1]](parse(handle.read()))
    except (OSError, BadInput) as error:
        print(f"fp_post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
