# -----------------------------------------------------------------------------------------------------
# fp_post.py: figures of the whole-macro benches from their samples
# -----------------------------------------------------------------------------------------------------
"""Usage: python3 benches/post/fp_post.py {read|recal} [LOG]; LOG defaults to $SIGNOFF_DIR/read.log or
recal.log, where benches/march.py leaves the deck's output.

The decks print raw samples as `SAMPLE kind values...`. Any missing, garbled or short input is an
error: exit 1 and no figure printed.
"""

import math
import os
import sys


class BadInput(Exception):
    pass


# Fields after the kind; "t" is a time that may be NONE
KINDS = {
    "vdd": [float],
    "nread": [int],
    "clk": [int, float],
    "read": [int, int, float, float],
    "acc": [int, int, "t"],
    "cell": [int, int, int, float],
    "pre": [int, int, float, float],
    "dwl": [int, float],
    "dwlr": [int, float],
    "wlf": [int, int, float, float, "t", "t"],
    "charge": [int, float],
    "ileak": [float],
    "rise": [float],
    "rstrise": [float],
    "access": [float],
    "done": [float],
    "calcode": [int],
    "calfail": [int],
    "rep": [int, int] + [float] * 16,
    "repdv": [int, float],
    "repsae": [int, "t"],
    "repdec": [int, "t"],
    "repqmove": [int, "t"],
    "reppw": [int, "t"],
    "reprwl": [int, "t"],
    "flipcell": [float] * 5,
    "flip": [float, float, "t"],
    "fmargin": [float] * 8,
    "norise": [float, float],
    "margin": [int, float],
    "qhold": [float, int, float],
    "path": [int] + [float] * 9,
    "cal": [int, float, int, int, int, int],
    "pulse": [int, "t", "t", "t", "t", "t", float, float],
}


def parse(text):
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
                    # ngspice prints a string variable set to NONE in lower case
                    values.append(None if word.upper() == "NONE" else float(word))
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
    """The stimulus waits a fixed count for calibration, so an access before CAL_DONE voids the run."""
    done, access = only(samples, "done"), only(samples, "access")
    if not done < access:
        raise BadInput(f"CAL_DONE rose at {done:.4g} s, after the first array access at {access:.4g} s")


def expected_bit(row, col, inverse):
    return ((row + col) % 2 == 0) != bool(inverse)


def word_bit(word, col):
    return bool(word >> col & 1)


def board(row):
    return 0xAAAA if row % 2 else 0x5555


def signed_mv(dv_volts, bit):
    """BL - BLB signed by the expected bit (DR-12): a read gone the wrong way is negative."""
    return 1000.0 * (dv_volts if bit else -dv_volts)


def reads(samples, count):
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


def worst_pct(samples, kind, vdd):
    values = every(samples, kind)
    if not values:
        raise BadInput(f"no {kind} samples")
    return round(max(100.0 * v / vdd for _, v in values), 3)


# ------------------------------------------------------------------------------------------------------
# March
# ------------------------------------------------------------------------------------------------------
def march(samples):
    calibrated_first(samples)
    vdd = only(samples, "vdd")
    if only(samples, "nread") != 32:
        raise BadInput(f"march needs 32 array reads, found {only(samples, 'nread')}")

    # Reads: read K is row (K-1) % 16 of pass (K-1) // 16
    got = reads(samples, 32)
    errors, worst = 0, math.inf
    for (k, c), (dv, q) in got.items():
        bit = expected_bit((k - 1) % 16, c, (k - 1) // 16)
        errors += (q > vdd / 2) != bit
        worst = min(worst, signed_mv(dv, bit))

    # Cells after each pass
    cells = {(p, r, c): v for p, r, c, v in every(samples, "cell")}
    want = {(p, r, c) for p in (0, 1) for r in range(16) for c in range(16)}
    if set(cells) != want or len(every(samples, "cell")) != len(want):
        raise BadInput("cell samples do not cover both passes x 256 cells exactly once")
    flips = sum((v > vdd / 2) != expected_bit(r, c, p) for (p, r, c), v in cells.items())

    # Bitlines at the wordline rise after a write (DR-1, R8: either side of VDD)
    pre = every(samples, "pre")
    if len(pre) != 32:
        raise BadInput(f"expected 32 precharge samples, found {len(pre)}")
    precharge = max(1000.0 * max(abs(vdd - bl), abs(vdd - blb)) for _, _, bl, blb in pre)

    # Energy of a read cycle
    charges = every(samples, "charge")
    if sorted(k for k, _ in charges) != list(range(1, 33)):
        raise BadInput("charge samples do not cover the 32 read cycles")
    if any(q >= 0 for _, q in charges):
        raise BadInput("a read cycle drew no charge from VDD: the sign of i(vdd) is off")
    energy = -sum(q for _, q in charges) / len(charges) * vdd

    # Standby
    current = only(samples, "ileak")
    if current > 0:
        raise BadInput(f"the supply sinks current ({current} A): the sign of i(vdd) is off")

    figures = {"errors": errors, "flips": flips, "dv_sense_mv": round(worst, 3),
               "bl_precharge_mv": round(precharge, 3), "dwl_at_sae_pct": worst_pct(samples, "dwl", vdd),
               "e_read_pj": round(energy * 1e12, 4), "i_leak_ua": round(-current * 1e6, 5)}
    figures.update(array_wordline(samples, vdd))
    figures.update(calibration(samples, vdd))
    return figures


def array_wordline(samples, vdd):
    """RV-9: the selected array wordline's far end at each of the march's 32 SAE_A rises. Read K selects
    row (K-1) % 16. Each sample: K, row, the far end's peak from the CLK rise to SAE_A, its value at
    SAE_A, the time from its fall through 10 % of VDD to SAE_A's rise, and DWLF's fall through 10 % less
    the far end's (None when a fall was not found). A row that never rose, or a far end or DWLF that
    never fell through 10 %, makes the run fail. Gives the worst far end at SAE_A (% of VDD), the least
    time from its fall to SAE_A and the least lag of DWLF's fall behind it (ps; a negative lag: the
    dummy row fell first)."""
    rows = every(samples, "wlf")
    if sorted((k, r) for k, r, *_ in rows) != [(k, (k - 1) % 16) for k in range(1, 33)]:
        raise BadInput("array wordline samples do not cover reads 1..32 once each, at their selected rows")
    at_sae, to_sae, lag = -math.inf, math.inf, math.inf
    for k, row, peak, value, off_to_sae, dwl_lag in rows:
        if peak < vdd / 2:
            raise BadInput(f"read {k}: wordline {row}'s far end peaked at {peak:.4g} V, it never rose")
        if off_to_sae is None or dwl_lag is None:
            raise BadInput(f"read {k}: wordline {row}'s far end or DWLF never fell through 10 % of VDD")
        at_sae = max(at_sae, 100.0 * value / vdd)
        to_sae = min(to_sae, off_to_sae)
        lag = min(lag, dwl_lag)
    return {"wl_at_sae_pct": round(at_sae, 3), "wl_off_to_sae_ps": round(to_sae * 1e12, 2),
            "dwl_lag_ps": round(lag * 1e12, 2)}


def calibration(samples, vdd):
    """CLK rises from reset release to CAL_DONE, the code held, and the replica reads' margins."""
    release, done = only(samples, "rstrise"), only(samples, "done")
    rises = sorted(t for (t,) in every(samples, "rise"))
    if not rises or rises[0] > release or rises[-1] < done:
        raise BadInput("the CLK rises sampled do not span reset release to CAL_DONE")
    margins = every(samples, "margin")
    if not margins:
        raise BadInput("no replica read was sampled during calibration")
    return {"cal_cycles": sum(release < t <= done for t in rises),
            "cal_code": only(samples, "calcode"),
            "code_margin_ns": round(min(m for _, m in margins) * 1e9, 4),
            "dwl_at_sae_replica_pct": worst_pct(samples, "dwlr", vdd)}


def cal(samples):
    """The cal bench: calibration() of the run, and CAL_FAIL at the first array access."""
    calibrated_first(samples)
    figures = calibration(samples, only(samples, "vdd"))
    figures["cal_fail"] = only(samples, "calfail")
    return figures


# ------------------------------------------------------------------------------------------------------
# Replica sweep
# ------------------------------------------------------------------------------------------------------
def replica_reads(samples):
    """Each replica read: K, whether SAE_R fired, CODE bits 0..2, RSEL bits 0..3, rep_q at the CLK fall
    that fp_cal samples, then the four active cells before and after the read (V). Right: SAE_R fired,
    rep_q low, the read cell at 0 before and after (no flip). Gives (K, fired, code, cell, right)."""
    vdd = only(samples, "vdd")
    found = []
    for k, fired, *volts in every(samples, "rep"):
        bits = [v > vdd / 2 for v in volts]
        code = bits[0] + 2 * bits[1] + 4 * bits[2]
        if sum(bits[3:7]) != 1:
            raise BadInput(f"replica read with RSEL not one-hot: {volts[3:7]}")
        cell = bits[3:7].index(True)
        right = fired == 1 and not bits[7] and not bits[8 + cell] and not bits[12 + cell]
        found.append((k, fired, code, cell, right))
    return found


def sweep(samples):
    """A code passes when every read at it is right."""
    passing, seen = {}, {}
    found = replica_reads(samples)
    for _, _, code, cell, right in found:
        passing[code] = passing.get(code, True) and right
        seen.setdefault(code, set()).add(cell)
    if sorted(passing) != list(range(8)) or any(cells != {0, 1, 2, 3} for cells in seen.values()):
        raise BadInput("the sweep does not read all four replica cells at each of the eight codes")
    shortest = min([code for code in range(8) if passing[code]], default=None)
    if len(every(samples, "repdv")) != len(found):
        raise BadInput("a replica read has no differential sample")
    return {"shortest_pass": 8 if shortest is None else shortest,
            "sweep_pass_mask": sum(1 << code for code in range(8) if passing[code]),
            "sweep_unfired": sum(fired == 0 for _, fired, *_ in found)}


def flip(samples):
    """An active replica cell with its RWL held: it must start holding 0 (Q low, QB high) and its far-end
    RWL must stay above VDD/2 over the window, or the run says nothing. t_flip from the far-end RWL's
    rise to the crossing of Q and QB, None when they did not cross in the window."""
    vdd = only(samples, "vdd")
    q0, qb0, q1, qb1, rwl_min = only_row(samples, "flipcell")
    if not (q0 < vdd / 2 < qb0):
        raise BadInput(f"the held cell did not start at 0 (Q {q0:.3g} V, QB {qb0:.3g} V)")
    if rwl_min < vdd / 2:
        raise BadInput(f"the held RWL fell to {rwl_min:.3g} V within the window")
    t_rwl, window, t_flip = only_row(samples, "flip")
    if t_rwl <= 0 or window <= 0:
        raise BadInput("the held RWL never rose")
    if (t_flip is None) != (q1 < vdd / 2 < qb1):
        raise BadInput("the held cell's final state disagrees with its crossing")
    return {"flip_window_ns": round(window * 1e9, 3), "flipped": int(t_flip is not None),
            "t_flip_ns": None if t_flip is None else round(t_flip * 1e9, 4)}


def only_row(samples, kind):
    found = every(samples, kind)
    if len(found) != 1:
        raise BadInput(f"expected one {kind} sample, found {len(found)}")
    return found[0]


def code_error(cal_code, shortest_pass):
    """fp_cal holds the shortest pass plus one, or 7 when nothing below 7 passes."""
    return cal_code - min(shortest_pass + 1, 7)


# ------------------------------------------------------------------------------------------------------
# Read pulse against the cycle before it
# ------------------------------------------------------------------------------------------------------
HISTORIES = ("read", "write", "idle")


def pulse_history(samples, ops):
    """Each read's WLEN pulse grouped by path, code and the cycle before it. ops[K] is the operation of
    cycle K as (path, kind, code), path "rep" or "arr" and kind "read" or "write", or (None, "idle",
    code); cycle 0 leads in and is not sampled. A read must be sampled with a WLEN pulse, and each path
    and code read after a read, a write and an idle cycle of its own. Gives the widest spread of t_pw
    over those three (ps) on either path and on each, and on each path the pulse after a write less the
    pulse after a read with the largest magnitude, with the replica's RBLB - RBL at SAE_R likewise (mV)."""
    rows = {}
    for k, *values in every(samples, "pulse"):
        if k in rows:
            raise BadInput(f"cycle {k} sampled twice")
        rows[k] = values
    if sorted(rows) != list(range(1, len(ops))):
        raise BadInput(f"pulse samples do not cover cycles 1..{len(ops) - 1} once each")

    # t_pw and the replica's differential by path, code and the cycle before
    width, dv = {}, {}
    for k in range(1, len(ops)):
        path, kind, code = ops[k]
        if kind != "read":
            continue
        before_path, before_kind, _ = ops[k - 1]
        before = before_kind if before_path in (path, None) else f"{before_path} {before_kind}"
        _, pulse, _, _, _, differential, _ = rows[k]
        if pulse is None:
            raise BadInput(f"cycle {k}: the {path} read at code {code} has no WLEN pulse")
        key = (path, code)
        if before in width.setdefault(key, {}):
            raise BadInput(f"{path} code {code} read after a {before} twice")
        width[key][before] = pulse
        dv.setdefault(key, {})[before] = differential
    if not width:
        raise BadInput("no read in the operations")

    figures = {}
    for path in ("rep", "arr"):
        keys = [key for key in width if key[0] == path]
        if not keys:
            raise BadInput(f"no {path} read in the operations")
        for key in keys:
            if set(width[key]) != set(HISTORIES):
                raise BadInput(f"{path} code {key[1]} is read after {sorted(width[key])}, not after each of "
                               f"{list(HISTORIES)}")
        spread = max(max(width[key].values()) - min(width[key].values()) for key in keys)
        step = max((width[key]["write"] - width[key]["read"] for key in keys), key=abs)
        figures[f"{path}_pw_spread_ps"] = round(spread * 1e12, 2)
        figures[f"{path}_pw_write_read_ps"] = round(step * 1e12, 2)
        if path == "rep":
            figures["rep_dv_write_read_mv"] = round(
                max((dv[key]["write"] - dv[key]["read"] for key in keys), key=abs) * 1e3, 3)
    figures["pw_spread_ps"] = max(figures["rep_pw_spread_ps"], figures["arr_pw_spread_ps"])
    return figures


# ------------------------------------------------------------------------------------------------------
# Read and recal
# ------------------------------------------------------------------------------------------------------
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

    # Rows 15 and 0 in turn: from the second read on every Q bit changes
    errors, worst = 0, 0.0
    for (k, c), (_, q) in got.items():
        bit = expected_bit(15 if k % 2 else 0, c, False)
        errors += (q > vdd / 2) != bit
        if k >= 2:
            if crossing[(k, c)] is None:
                raise BadInput(f"Q{c} did not change in read {k}: no access time")
            worst = max(worst, crossing[(k, c)] - clocks[k])
    return {"t_access_ns": round(worst * 1e9, 4), "errors": errors}


RECAL_ROWS = [12, 5, 3, 5, 12]


def recal(samples):
    """Reads asked for: row 12, row 5 (RST_N falls during it), then rows 3, 5 and 12 after the
    recalibration and the test-mode writes. Q must hold row 12's word until read 2 and row 5's
    from read 2 to read 3."""
    calibrated_first(samples)
    vdd = only(samples, "vdd")
    n = only(samples, "nread")
    if n < len(RECAL_ROWS):
        raise BadInput(f"recal asks for {len(RECAL_ROWS)} array reads, {n} fired")
    got = reads(samples, n)
    last = [n - 2, n - 1, n]
    errors = sum((got[(k, c)][1] > vdd / 2) != word_bit(board(row), c)
                 for k, row in zip([1, 2] + last, RECAL_ROWS) for c in range(16))
    clocks = {k: t for k, t in every(samples, "clk")}
    held = every(samples, "qhold")
    if not held or 2 not in clocks:
        raise BadInput("no Q samples between the first read and the final reads")
    changes = sum((v > vdd / 2) != word_bit(board(12 if t <= clocks[2] else 5), c) for t, c, v in held)
    return {"extra_reads": n - len(RECAL_ROWS), "errors": errors, "q_changes": changes}


BENCHES = {"read": read, "recal": recal}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: fp_post.py {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[1]}.log")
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
