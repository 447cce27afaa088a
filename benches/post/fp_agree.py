# -----------------------------------------------------------------------------------------------------
# fp_agree.py: fp_model's parameters from block runs, and the model's access time against the march's
# -----------------------------------------------------------------------------------------------------
"""Functions of the march command bench (benches/march.py). Samples are fp_post.parse()'s lists; any
missing, garbled, repeated or out-of-order input raises fp_post.BadInput."""

import math
import re

import fp_post
from fp_post import BadInput

CODES = 8
COLUMNS = 16
PERIOD = 20e-9
MIN_ARMED = 4       # reads that must arm sense enable, for the delays and the line fit

# Order of fp_model's parameter file (rtl/fp_model.sv, load_params)
NAMES = [f"t_pw_ns_{c}" for c in range(CODES)] + [
    "t_wl_lag_ns", "slew_mv_ps", "d_mv", "t_flip_ns", "t_decode_ns", "t_dwl_ns", "t_sense_ns", "t_out_ns"]


# ------------------------------------------------------------------------------------------------------
# Read path (benches/readpath.sp)
# ------------------------------------------------------------------------------------------------------
def path_reads(samples):
    """The eight reads of readpath.sp, read K at code K - 1 of the cell that holds (K odd): each a dict
    of its times (s), BL - BLB at SAE_A signed by the stored bit (V), and the bit read. A read whose
    dummy-wordline detector output stayed above VDD/2 is kept as unarmed (armed False) with its CLK
    and WLEN edges only, which must be in order: its pulse was too short to arm sense enable, which
    came, if at all, from ARM's late set on a differential that the model's equations do not
    describe, and whatever it decided is not judged. The read after it keeps no Q time (q None) when
    Q already held its bit."""
    vdd = fp_post.only(samples, "vdd")
    reads = {}
    rows = sorted(fp_post.every(samples, "path"), key=lambda row: row[0])
    for k, tck, ton, toff, tsae, tdec, tq, dv, qend, detector_min in rows:
        if k in reads:
            raise BadInput(f"read path: read {k} sampled twice")
        times = [tck, ton, toff, tsae, tdec, tq]
        if detector_min > vdd / 2:
            if not 0 < tck < ton < toff < tck + PERIOD:
                raise BadInput(f"read path: unarmed read {k} has missing or out-of-order edges "
                               f"(CLK, WLEN rise, WLEN fall): {times[:3]}")
            reads[k] = {"code": k - 1, "clk": tck, "wlen_on": ton, "wlen_off": toff, "armed": False}
            continue

        # After an unarmed read Q may already hold this read's bit, so it does not move
        held = tq == -1 and k - 1 in reads and not reads[k - 1]["armed"]
        if held:
            times = times[:5]
        if tck <= 0 or any(not a < b for a, b in zip(times, times[1:])) or times[-1] - tck > PERIOD:
            raise BadInput(f"read path: read {k} has missing or out-of-order edges "
                           f"(CLK, WLEN rise, WLEN fall, SAE_A, decision, Q): {times}")
        bit = k % 2 == 1
        if (qend > vdd / 2) != bit:
            raise BadInput(f"read path: read {k} read {int(not bit)}, the cell holds {int(bit)}")
        signed = dv if bit else -dv
        if signed <= 0:
            raise BadInput(f"read path: read {k} has BL - BLB of {dv:.4g} V against its stored bit")
        reads[k] = {"code": k - 1, "clk": tck, "wlen_on": ton, "wlen_off": toff, "sae": tsae,
                    "decided": tdec, "q": None if held else tq, "dv": signed, "armed": True}
    if sorted(reads) != list(range(1, CODES + 1)):
        raise BadInput(f"read path: reads {sorted(reads)} sampled, 1..{CODES} expected")
    ordered = [reads[k] for k in sorted(reads)]
    unarmed = [r["code"] for r in ordered if not r["armed"]]
    if unarmed != list(range(len(unarmed))) or len(unarmed) > CODES - MIN_ARMED:
        raise BadInput(f"read path: codes {unarmed} did not arm sense enable; only the shortest codes "
                       f"may, and at least {MIN_ARMED} must arm it")
    return ordered


def line_fit(xs, ys):
    """Least-squares slope and intercept of ys over xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BadInput("a line fit needs two points or more")
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise BadInput("a line fit needs two different abscissae")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def path_params(samples):
    """fp_model's timing parameters from the read path:
    t_pw_ns_C   WLEN 50 % rise to fall, at code C;
    t_decode_ns CLK 50 % to WLEN 50 % rise, worst read;
    t_dwl_ns    WLEN 50 % fall to SAE_A 50 % rise (dummy wordline fall and sense enable), worst read;
    t_sense_ns, t_out_ns  SAE_A to the StrongARM's decision, and decision to Q 50 %, of the read whose
                SAE_A-to-Q is the longest;
    slew_mv_ps, t_wl_lag_ns  the line dv = slew (t_pw - lag) fitted by least squares to the frozen
                differential at SAE_A over the eight codes (fp_model's replica equation).
    The delays after WLEN and the line come from the reads that armed sense enable.
    Together CLK to Q = t_decode + t_pw + t_dwl + t_sense + t_out, edge by edge."""
    everything = path_reads(samples)
    params = {f"t_pw_ns_{r['code']}": (r["wlen_off"] - r["wlen_on"]) * 1e9 for r in everything}
    params["t_decode_ns"] = max(r["wlen_on"] - r["clk"] for r in everything) * 1e9
    reads = [r for r in everything if r["armed"]]
    params["t_dwl_ns"] = max(r["sae"] - r["wlen_off"] for r in reads) * 1e9
    slowest = max((r for r in reads if r["q"] is not None), key=lambda r: r["q"] - r["sae"])
    params["t_sense_ns"] = (slowest["decided"] - slowest["sae"]) * 1e9
    params["t_out_ns"] = (slowest["q"] - slowest["decided"]) * 1e9
    slope, intercept = line_fit([params[f"t_pw_ns_{r['code']}"] * 1e3 for r in reads],
                                [r["dv"] * 1e3 for r in reads])
    if slope <= 0:
        raise BadInput(f"read path: the differential does not grow with the pulse ({slope:.4g} mV/ps)")
    lag_ps = -intercept / slope
    if lag_ps < 0:
        raise BadInput(f"read path: the fitted wordline lag is negative ({lag_ps:.4g} ps)")
    params["slew_mv_ps"] = slope
    params["t_wl_lag_ns"] = lag_ps * 1e-3
    return params


def path_at_code(reads, code):
    """The read path's figures at one code, from path_reads()'s list: whether its read armed sense
    enable, BL - BLB at SAE_A signed by the stored bit (mV), CLK to Q (ns), and the step of the
    differential from the code below (mV). A figure that the read cannot give is None: the
    differential and CLK to Q of an unarmed read, CLK to Q of a read whose Q already held its bit,
    the step at code 0 or over an unarmed code below."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise BadInput(f"read path: code {code!r} is not a code 0..{CODES - 1}")
    if [r["code"] for r in reads] != list(range(CODES)):
        raise BadInput(f"read path: reads of codes {[r['code'] for r in reads]}, 0..{CODES - 1} expected")
    read = reads[code]
    if not read["armed"]:
        return {"armed": False, "dv_mv": None, "t_clk_q_ns": None, "step_mv": None}
    below = reads[code - 1] if code else None
    return {"armed": True, "dv_mv": read["dv"] * 1e3,
            "t_clk_q_ns": None if read["q"] is None else (read["q"] - read["clk"]) * 1e9,
            "step_mv": (read["dv"] - below["dv"]) * 1e3 if below and below["armed"] else None}


# ------------------------------------------------------------------------------------------------------
# Replica slice offset (benches/repoffset.sp) and held-RWL flip (benches/repflip.sp)
# ------------------------------------------------------------------------------------------------------
SEARCH_MV = 160.0   # repoffset.sp bisects BL - BLB over [-160, 0] mV
SEARCH_STEP_MV = SEARCH_MV / 2 ** 10


def offset_mv(text):
    """D from repoffset.sp's two `d_mv = X` lines, one from each previous latch state, as their mean; a
    result within one step of the search's ends is out of range, and raises."""
    found = re.findall(r"^d_mv\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 2:
        raise BadInput(f"repoffset: expected two 'd_mv = X' lines (previous Q = 1 and 0), found {len(found)}")
    values = []
    for item in found:
        try:
            value = float(item)
        except ValueError:
            raise BadInput(f"repoffset: d_mv {item!r} is not a number") from None
        if not math.isfinite(value) or not SEARCH_STEP_MV < value < SEARCH_MV - SEARCH_STEP_MV:
            raise BadInput(f"repoffset: d_mv {value} lies outside the search range (0, {SEARCH_MV}) mV")
        values.append(value)
    return sum(values) / 2


def flip_ns(flip):
    """fp_model's t_flip_ns from fp_post.flip()'s figures: the flip time, or, when the held cell did not
    flip, the window it held through (a lower bound)."""
    if flip["flipped"]:
        return flip["t_flip_ns"]
    return flip["flip_window_ns"]


# ------------------------------------------------------------------------------------------------------
# The replica path's decision threshold (RV-12)
# ------------------------------------------------------------------------------------------------------
def replica_threshold_mv(path, shortest_pass):
    """fp_model's d_mv: the frozen differential of the model's line, slew (t_pw - lag), at which the
    transistors' replica path decides, taken from the replica sweep at the same corner. The sweep failed
    code shortest_pass - 1 and passed shortest_pass, so the decision lies between their pulses; d_mv is
    the line's value midway between them. With no failing code (shortest_pass 0) the midpoint is half a
    step below code 0, with no passing code (8) half a step above code 7. repoffset's D is not used: the
    transistors decide above it, the offset capacitor lifting RBL before the decision (notes 1.10)."""
    if not isinstance(shortest_pass, int) or not 0 <= shortest_pass <= CODES:
        raise BadInput(f"replica threshold: shortest pass {shortest_pass!r} is not a code 0..{CODES}")
    t_pw = [path[f"t_pw_ns_{c}"] for c in range(CODES)]
    if any(not a < b for a, b in zip(t_pw, t_pw[1:])):
        raise BadInput(f"replica threshold: the pulse does not grow with the code: {t_pw}")
    if shortest_pass == 0:
        t_mid = t_pw[0] - (t_pw[1] - t_pw[0]) / 2
    elif shortest_pass == CODES:
        t_mid = t_pw[-1] + (t_pw[-1] - t_pw[-2]) / 2
    else:
        t_mid = (t_pw[shortest_pass - 1] + t_pw[shortest_pass]) / 2
    d_mv = path["slew_mv_ps"] * 1000.0 * (t_mid - path["t_wl_lag_ns"])
    if d_mv <= 0:
        raise BadInput(f"replica threshold: the line is at {d_mv:.4g} mV at the boundary pulse "
                       f"{t_mid:.4g} ns, before the wordline's lag")
    return d_mv


# ------------------------------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------------------------------
def parameters(path, d_mv, t_flip_ns):
    params = dict(path)
    params["d_mv"] = d_mv
    params["t_flip_ns"] = t_flip_ns
    if sorted(params) != sorted(NAMES):
        raise BadInput(f"parameters: {sorted(set(NAMES) ^ set(params))} missing or unknown")
    for name, value in params.items():
        if not math.isfinite(value) or value < 0:
            raise BadInput(f"parameters: {name} = {value}")
    return {name: params[name] for name in NAMES}


def params_text(params, notes=()):
    lines = [f"# {note}" for note in notes]
    lines += [f"{name} {params[name]:.6g}" for name in NAMES]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------------
# Access time over the reads of opposite data
# ------------------------------------------------------------------------------------------------------
def access_by_read(samples):
    """Read K's access time (s): its CLK rise to the last Q bit crossing VDD/2, for the reads in which
    all sixteen bits cross (reads of opposite data); reads where some bit holds are left out."""
    clocks = {}
    for k, t in fp_post.every(samples, "clk"):
        if k in clocks:
            raise BadInput(f"read {k} has two CLK samples")
        clocks[k] = t
    crossings = {}
    for k, c, t in fp_post.every(samples, "acc"):
        if not 0 <= c < COLUMNS or (k, c) in crossings:
            raise BadInput(f"read {k} column {c} sampled twice or out of range")
        crossings[(k, c)] = t
    if not clocks:
        raise BadInput("no reads sampled")
    if set(crossings) != {(k, c) for k in clocks for c in range(COLUMNS)}:
        raise BadInput("Q samples do not cover every read and column exactly once")
    found = {}
    for k, tck in clocks.items():
        times = [crossings[(k, c)] for c in range(COLUMNS)]
        if any(t is not None and not 0 < t - tck < PERIOD for t in times):
            raise BadInput(f"read {k}: a Q crossing lies outside its cycle")
        if all(t is not None for t in times):
            found[k] = max(times) - tck
    return found


def agreement(transistors, model):
    """fp_model against the transistors over the march's reads of opposite data. Both are compared read by
    read, each read's access being its slowest bit, and the figure is the worst error: a read on which
    the model is wrong counts even where it is not the slowest read of either run. The reads compared must
    be the same in both runs."""
    measured, modelled = access_by_read(transistors), access_by_read(model)
    if not measured:
        raise BadInput("no read of opposite data in the transistor run")
    if set(measured) != set(modelled):
        raise BadInput(f"the model's reads of opposite data {sorted(modelled)} differ from the "
                       f"transistors' {sorted(measured)}")
    error = max(100.0 * abs(modelled[k] - measured[k]) / measured[k] for k in measured)
    return {"t_access_ns": round(max(measured.values()) * 1e9, 4),
            "t_access_model_ns": round(max(modelled.values()) * 1e9, 4),
            "t_access_err_pct": round(error, 3)}
