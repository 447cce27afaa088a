# -----------------------------------------------------------------------------------------------------
# march.py: whole-macro command benches (march, read, recal, cal) and the replica benches
# -----------------------------------------------------------------------------------------------------
"""Run by signoff in the project's root, once a corner and sample, with SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST set. Prints the march's figures as `name = value`; exits 1 when a simulation
fails or its samples are incomplete.

`python3 benches/march.py read` and `recal` run benches/read.sp or recal.sp as the march runs its
deck, with the same rerun after a collapsed time step, and print fp_post's figures of that bench.
`python3 benches/march.py model` runs the block runs and fp_model alone (the model bench): it prints
the model's parameters and its access time over the march's reads of opposite data.
`python3 benches/march.py split` runs benches/split.sp with the same rerun (bench split_rerun).
`python3 benches/march.py cal` runs the replica sweep and benches/cal.sp (reset and calibration) and
prints the held code against the sweep. `python3 benches/march.py reppulse` runs benches/reppulse.sp,
the read pulse after a read, a write and an idle cycle."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import fp_agree  # noqa: E402
import fp_post  # noqa: E402

ROOT = os.getcwd()
PERIOD = 20e-9
FALL = 15.05e-9            # first CLK fall of the bench clock, 50 % point
CAL_DELAY = 0.1e-9         # fp_cal's d_cosim delay and bridge, after the fall
STEP_FAILURE = "Timestep too small"
RETRY_OPTION = ".option cshunt=1e-17"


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


def write_vectors(path, title, rows):
    """A d_source file of fp_cal's outputs, one row of bits a cycle: the first at 0, each next one just
    after a CLK fall, as fp_cal sets them, and a last row with only the first bit (FIN) set."""
    with open(path, "w") as handle:
        handle.write(f"* {title}, written by benches/march.py\n")
        for n, bits in enumerate(rows + [[1] + [0] * (len(rows[0]) - 1)]):
            time = 0.0 if n == 0 else FALL + (n - 1) * PERIOD + CAL_DELAY
            handle.write(f"{time:.6e} " + " ".join("1s" if b else "0s" for b in bits) + "\n")


def code_bits(code):
    return [code >> b & 1 for b in (2, 1, 0)]


def sweep_vectors(path):
    """fp_cal's outputs for the sweep (fin c2 c1 c0 rs3..rs0 ren rwe): one idle cycle, four writes of 0,
    then a read of each active cell at each code. A cell flipped at one code stays flipped, so every
    longer code fails too, as it would."""
    ops = [(0, 0, 0, 0)] + [(0, 1 << cell, 1, 1) for cell in range(4)]
    for code in range(8):
        ops += [(code, 1 << cell, 1, 0) for cell in range(4)]
    ops += [(0, 0, 0, 0)] * 2
    write_vectors(path, "fp_cal outputs for the replica sweep",
                  [[0] + code_bits(code) + [rsel >> b & 1 for b in (3, 2, 1, 0)] + [ren, rwe]
                   for code, rsel, ren, rwe in ops])


def pulse_ops():
    """Operations of the pulse bench, one a cycle from cycle 0 (path, kind, code): at each code a write,
    a read after it, a read after that read, an idle cycle and a read after it, on replica cell 0 at
    codes 1-4, where the calibrations' shortest passes and held codes lie, then on array row 0 at
    code 3."""
    ops = [(None, "idle", 0)]
    for path, codes in (("rep", (1, 2, 3, 4)), ("arr", (3,))):
        for code in codes:
            ops += [(path, "write", code), (path, "read", code), (path, "read", code), (None, "idle", code),
                    (path, "read", code)]
    return ops


def pulse_vectors(path, ops):
    """The pulse bench's inputs (fin c2 c1 c0 rs3..rs0 ren rwe are wen) for ops (pulse_ops), then two
    idle cycles."""
    rows = []
    for where, kind, code in ops + [(None, "idle", 0)] * 2:
        rep, array, write = where == "rep", where == "arr", kind == "write"
        rows.append([0] + code_bits(code) + [0, 0, 0, rep, rep, rep and write, array, array and write])
    write_vectors(path, "fp_cal outputs and array inputs for the read pulse bench", rows)


def simulate(path, log):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                              cwd=os.path.dirname(path))
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise fp_post.BadInput(f"ngspice exited with {done.returncode} on {path}")
    return text


def with_node_shunts(text):
    """The deck with 1e-17 F from every node to ground (cshunt), set just before its analysis."""
    lines = text.splitlines()
    tran = [n for n, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(tran) != 1:
        raise fp_post.BadInput(f"a deck with {len(tran)} .tran lines cannot take node shunts")
    lines.insert(tran[0], RETRY_OPTION)
    return "\n".join(lines) + "\n"


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(word):
    """A SPICE time such as 2n, 0.5n or 1e-9."""
    scale = SUFFIXES.get(word[-1:].lower(), 1.0)
    try:
        return float(word[:-1] if scale != 1.0 else word) * scale
    except ValueError:
        raise fp_post.BadInput(f"{word!r} is not a time") from None


def with_half_step(text):
    """The deck with half its largest time step: half its TMAX, or where it gives none half its print
    step, which then caps the step."""
    lines = text.splitlines()
    tran = [n for n, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(tran) != 1:
        raise fp_post.BadInput(f"a deck with {len(tran)} .tran lines cannot take a smaller step")
    words = lines[tran[0]].split()
    times = [word for word in words[1:] if word.lower() != "uic"]
    if not 2 <= len(times) <= 4:
        raise fp_post.BadInput(f"cannot read the analysis {lines[tran[0]]!r}")
    largest = seconds(times[3] if len(times) == 4 else times[0])
    start = times[2] if len(times) >= 3 else "0"
    uic = [word for word in words[1:] if word.lower() == "uic"]
    lines[tran[0]] = " ".join([words[0], times[0], times[1], start, f"{largest / 2:.6g}"] + uic)
    return "\n".join(lines) + "\n"


# Reruns after a collapsed time step, in turn: the deck's name suffix and its changes
RERUNS = (("_shunts", (with_node_shunts,)), ("_shunts_half", (with_node_shunts, with_half_step)))


def collapsed(log):
    with open(log, errors="replace") as handle:
        return STEP_FAILURE in handle.read()


def simulate_with_rerun(path, log):
    """A deck's output and the count of its reruns. A run whose time step collapses is simulated again
    with node shunts (NAME_shunts.sp), and if that collapses too, once more with node shunts and half
    its largest time step (NAME_shunts_half.sp); each moves the step sequence, and a third collapse
    fails. The logs of the runs that collapsed are kept as NAME_first.log and NAME_shunts.log."""
    try:
        return simulate(path, log), 0
    except fp_post.BadInput:
        if not collapsed(log):
            raise
    os.replace(log, os.path.splitext(log)[0] + "_first.log")
    with open(path) as handle:
        original = handle.read()
    for count, (suffix, changes) in enumerate(RERUNS, 1):
        text = original
        try:
            for change in changes:
                text = change(text)
        except fp_post.BadInput as error:
            raise fp_post.BadInput(f"the time step collapsed in {path}, and {error}") from None
        retry_deck = os.path.splitext(path)[0] + suffix + ".sp"
        with open(retry_deck, "w") as handle:
            handle.write(text)
        try:
            return simulate(retry_deck, log), count
        except fp_post.BadInput:
            if count == len(RERUNS) or not collapsed(log):
                raise
        os.replace(log, os.path.splitext(log)[0] + suffix + ".log")


def whole_macro(run_dir, name="march"):
    """A whole-macro deck's output and the count of its reruns (simulate_with_rerun)."""
    macro_deck = deck(f"benches/{name}.sp", run_dir, f"{name}.sp", {"$ROOT": ROOT})
    return simulate_with_rerun(macro_deck, os.path.join(run_dir, f"{name}.log"))


def block_simulate(path, log, reruns=None):
    """A block deck's output. Given a list in reruns (the model bench), a collapsed time step is rerun
    as a whole-macro deck's is and the count of reruns appended to it; without one (the march's read
    path, repoffset and repflip), the deck runs once."""
    if reruns is None:
        return simulate(path, log)
    text, count = simulate_with_rerun(path, log)
    reruns.append(count)
    return text


ECHO = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.M)


def with_header_params(text, header):
    """The deck with the header's .param lines set again just before its analysis: a later .param wins
    in ngspice, so signoff's values (--at) hold over the deck's own defaults, as they do when signoff
    runs a plain deck."""
    params = [line for line in header.splitlines() if line.lower().startswith(".param")]
    lines = text.splitlines()
    tran = [n for n, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(tran) != 1:
        raise fp_post.BadInput(f"a deck with {len(tran)} .tran lines cannot take the header's parameters")
    return "\n".join(lines[:tran[0]] + params + lines[tran[0]:]) + "\n"


def echoed(text):
    """The `name = value` lines that a deck's .control echoes (ngspice prints its measures padded, so
    they are left out); a name echoed twice raises."""
    found = ECHO.findall(text)
    names = [name for name, _ in found]
    if len(set(names)) != len(names):
        raise fp_post.BadInput(f"a figure echoed twice: {sorted({n for n in names if names.count(n) > 1})}")
    return found


def split_bench():
    """The split deck (benches/split.sp) as a command, so that a run whose time step collapses is rerun
    as the whole-macro decks are (simulate_with_rerun): its echoed figures and step_reruns."""
    run_dir = os.environ["SIGNOFF_DIR"]
    path = deck("benches/split.sp", run_dir, "split.sp", {"$ROOT": ROOT})
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(path) as handle:
        text = with_header_params(handle.read(), header)
    with open(path, "w") as handle:
        handle.write(text)
    text, reruns = simulate_with_rerun(path, os.path.join(run_dir, "split.log"))
    figures = echoed(text)
    if "e_read_pj" not in dict(figures):
        raise fp_post.BadInput("the split deck echoed no e_read_pj")
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"step_reruns = {reruns}")


def macro_bench(name):
    """The read or recal bench: its deck, then fp_post's figures of it."""
    text, reruns = whole_macro(os.environ["SIGNOFF_DIR"], name)
    figures = fp_post.BENCHES[name](fp_post.parse(text))
    figures["step_reruns"] = reruns
    for figure, value in figures.items():
        print(f"{figure} = {value}", flush=True)


def replica_sweep(run_dir, reruns=None, xtrtol=7):
    """The replica sweep (benches/repsweep.sp): fp_post.sweep()'s figures, the shortest code that reads
    right without a flip among them. reruns as in block_simulate: the model bench and the march pass a
    list, so that a collapsed time step is rerun once. xtrtol is the deck's trtol: 1 for the march and
    the cal bench, whose calibrations run at 1 and whose decks take the pulses to about a picosecond;
    7, the default, for the model bench and make sweep, as their records were made."""
    vectors = os.path.join(run_dir, "sweep.vec")
    sweep_vectors(vectors)
    sweep_deck = deck("benches/repsweep.sp", run_dir, "repsweep.sp",
                      {"$ROOT": ROOT, "$SWEEP": vectors, "$XTRTOL": str(xtrtol)})
    log = os.path.join(run_dir, "repsweep.log")
    return fp_post.sweep(fp_post.parse(block_simulate(sweep_deck, log, reruns)))


def replica_pulse():
    """The pulse bench (benches/reppulse.sp): fp_post.pulse_history()'s figures and step_reruns. A
    collapsed time step is rerun as in the whole-macro decks (simulate_with_rerun)."""
    run_dir = os.environ["SIGNOFF_DIR"]
    ops = pulse_ops()
    vectors = os.path.join(run_dir, "pulse.vec")
    pulse_vectors(vectors, ops)
    subs = {"$ROOT": ROOT, "$OPS": vectors, "$CYCLES": str(len(ops) - 1),
            "$TSTOP": f"{(len(ops) + 4) * PERIOD * 1e9:.0f}n"}
    pulse_deck = deck("benches/reppulse.sp", run_dir, "reppulse.sp", subs)
    reruns = []
    samples = fp_post.parse(block_simulate(pulse_deck, os.path.join(run_dir, "reppulse.log"), reruns))
    figures = fp_post.pulse_history(samples, ops)
    figures["step_reruns"] = sum(reruns)
    for name, value in figures.items():
        print(f"{name} = {value}")


def calibration_bench():
    """The cal bench: the replica sweep, then reset and calibration of the whole macro (benches/cal.sp),
    the held code against the sweep's shortest pass; the sweep at trtol 1, the whole macro at trtol 1 in
    windows around each CLK rise of reset and calibration (doc/notes.md 7.14). Both decks rerun a
    collapsed time step."""
    run_dir = os.environ["SIGNOFF_DIR"]
    sweep_reruns = []
    figures = replica_sweep(run_dir, sweep_reruns, xtrtol=1)
    text, reruns = whole_macro(run_dir, "cal")
    figures.update(fp_post.cal(fp_post.parse(text)))
    figures["code_error"] = fp_post.code_error(figures["cal_code"], figures["shortest_pass"])
    figures["sweep_reruns"] = sum(sweep_reruns)
    figures["step_reruns"] = reruns
    for name, value in figures.items():
        print(f"{name} = {value}")


def model_blocks(run_dir, shortest_pass, reruns=None):
    """Block runs at this corner that give fp_model its parameters, written to fp_model.params in the
    run folder: the read path at each code (readpath.sp), the held replica cell's flip (repflip.sp) and
    the replica path's decision threshold d_mv on the model's line, from the replica sweep's shortest
    pass at this corner (fp_agree.replica_threshold_mv). The replica slice's D (repoffset.sp) is run
    and returned beside them for the record; the model does not use it. Returns the file's path, the
    parameters, D, the count of read-path reads that did not fire sense enable and the read path's reads
    (fp_agree.path_reads). reruns as in block_simulate."""
    path_deck = deck("benches/readpath.sp", run_dir, "readpath.sp", {"$ROOT": ROOT})
    path_samples = fp_post.parse(block_simulate(path_deck, os.path.join(run_dir, "readpath.log"), reruns))
    path = fp_agree.path_params(path_samples)
    reads = fp_agree.path_reads(path_samples)
    unarmed = sum(not read["armed"] for read in reads)
    offset_deck = deck("benches/repoffset.sp", run_dir, "repoffset.sp", {"$ROOT": ROOT})
    d_offset = fp_agree.offset_mv(block_simulate(offset_deck, os.path.join(run_dir, "repoffset.log"), reruns))
    flip_deck = deck("benches/repflip.sp", run_dir, "repflip.sp", {"$ROOT": ROOT})
    flip = fp_post.flip(fp_post.parse(block_simulate(flip_deck, os.path.join(run_dir, "repflip.log"), reruns)))
    d_mv = fp_agree.replica_threshold_mv(path, shortest_pass)
    params = fp_agree.parameters(path, d_mv, fp_agree.flip_ns(flip))
    notes = ["fp_model parameters from the block runs of benches/march.py in this folder",
             f"d_mv: the replica path's decision on the model's line, between codes {shortest_pass - 1} "
             f"and {shortest_pass} of the replica sweep (repoffset's D is {d_offset:.4g} mV)",
             "t_flip_ns: " + ("the held cell's flip" if flip["flipped"] else
                              "the held cell did not flip: the held window, a lower bound")]
    params_path = os.path.join(run_dir, "fp_model.params")
    with open(params_path, "w") as handle:
        handle.write(fp_agree.params_text(params, notes))
    return params_path, params, d_offset, unarmed, reads


def model_march(run_dir, params_path):
    """fp_model in Icarus on the march's stimulus (benches/drv/fp_model_march.sv); its samples."""
    binary = os.path.join(run_dir, "fp_model_march.vvp")
    sources = [os.path.join(ROOT, name) for name in ("rtl/fp_cal.sv", "rtl/fp_model.sv",
                                                      "benches/drv/fp_drv.sv", "benches/drv/fp_model_march.sv")]
    log = os.path.join(run_dir, "fp_model_march.log")
    with open(log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "fp_model_march", "-o", binary] + sources,
                               stdout=out, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise fp_post.BadInput(f"iverilog exited with {built.returncode}; see {log}")
        done = subprocess.run(["vvp", "-n", binary, f"+params={params_path}"], stdout=out,
                              stderr=subprocess.STDOUT, cwd=run_dir)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0 or "FATAL" in text.upper():
        raise fp_post.BadInput(f"the model's march failed (vvp exit {done.returncode}); see {log}")
    return fp_post.parse(text)


def model_only():
    """The model bench. The replica sweep's figures are printed as soon as it ends, so that a block run
    failing after it still leaves them in the log (make vmin reads them). After the model's figures come
    CAL_FAIL of the model's calibration and the read path's figures at its calibrated code: whether
    that read armed sense enable, and when it did BL - BLB at SAE_A, CLK to Q and the step from the
    code below, each printed only where the read gives it (fp_agree.path_at_code). A block deck whose
    time step collapses is rerun as the whole-macro decks are (simulate_with_rerun), and
    block_step_reruns counts those reruns; the march reruns its replica sweep so, and runs its other
    block decks once."""
    run_dir = os.environ["SIGNOFF_DIR"]
    reruns = []
    sweep = replica_sweep(run_dir, reruns)
    print(f"shortest_pass = {sweep['shortest_pass']}", flush=True)
    print(f"sweep_pass_mask = {sweep['sweep_pass_mask']}", flush=True)
    params_path, params, d_offset, unarmed, reads = model_blocks(run_dir, sweep["shortest_pass"], reruns)
    print(f"block_step_reruns = {sum(reruns)}", flush=True)
    samples = model_march(run_dir, params_path)
    access = fp_agree.access_by_read(samples)
    if not access:
        raise fp_post.BadInput("the model's march has no read of opposite data")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"d_offset_mv = {d_offset:.6g}")
    print(f"path_unarmed = {unarmed}")
    cal_code = fp_post.only(samples, "calcode")
    print(f"cal_code_model = {cal_code}")
    print(f"t_access_model_ns = {round(max(access.values()) * 1e9, 4)}")
    print(f"cal_fail_model = {fp_post.only(samples, 'calfail')}")
    at_code = fp_agree.path_at_code(reads, cal_code)
    print(f"path_armed_cal = {int(at_code['armed'])}")
    for name, key in (("dv_sae_cal_mv", "dv_mv"), ("t_clk_q_cal_ns", "t_clk_q_ns"), ("dv_step_cal_mv", "step_mv")):
        if at_code[key] is not None:
            print(f"{name} = {at_code[key]:.6g}")


def main():
    run_dir = os.environ["SIGNOFF_DIR"]

    # Replica sweep: the shortest code that reads right without a flip; a collapsed time step is rerun
    # (make model-access lost the sweep at ss and 0 C to one, doc/notes.md 7.4). trtol 1, as the
    # windows of the whole-macro deck's calibration that it is held against (doc/notes.md 7.13, 7.14)
    sweep_reruns = []
    sweep = replica_sweep(run_dir, sweep_reruns, xtrtol=1)
    sweep["sweep_reruns"] = sum(sweep_reruns)

    # fp_model's parameters from block runs, before the long run so that a failure costs little
    params_path, params, d_offset, unarmed, _ = model_blocks(run_dir, sweep["shortest_pass"])

    # Whole macro
    text, reruns = whole_macro(run_dir)
    samples = fp_post.parse(text)
    figures = fp_post.march(samples)
    figures["step_reruns"] = reruns
    figures["path_unarmed"] = unarmed

    figures.update(sweep)
    figures["code_error"] = fp_post.code_error(figures["cal_code"], sweep["shortest_pass"])
    figures["d_offset_mv"] = round(d_offset, 4)
    figures["d_model_mv"] = round(params["d_mv"], 4)

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    cal_code = figures["cal_code"]

    # The model on the same stimulus, against the transistors' reads of opposite data (printed after the
    # march's own figures, which a failure here leaves standing)
    model = model_march(run_dir, params_path)
    figures = {"cal_code_model": fp_post.only(model, "calcode")}
    figures["model_code_error"] = figures["cal_code_model"] - cal_code
    figures.update(fp_agree.agreement(samples, model))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["model"]:
            model_only()
        elif sys.argv[1:] in (["read"], ["recal"]):
            macro_bench(sys.argv[1])
        elif sys.argv[1:] == ["split"]:
            split_bench()
        elif sys.argv[1:] == ["reppulse"]:
            replica_pulse()
        elif sys.argv[1:] == ["cal"]:
            calibration_bench()
        elif sys.argv[1:]:
            raise fp_post.BadInput(f"usage: march.py [model|read|recal|split|reppulse|cal], not {sys.argv[1:]}")
        else:
            main()
    except (OSError, KeyError, fp_post.BadInput) as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
