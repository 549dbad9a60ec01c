#!/usr/bin/env python3
"""Model bench: the timed model's tables from block runs, and its access time against the whole macro."""
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from measure import macro, patterns  # noqa: E402
import write_stimulus  # noqa: E402

# the model's grid: VDD in axis order, and within each VDD the temperatures
GRID_VDD = (0.8, 0.9, 1.0, 1.1)
GRID_TEMP = (-40.0, 27.0, 125.0)
PINS = ("vdd", "vmax", "vret")

READ_DECK = ROOT / "benches" / "model_read.sp"
WAKE_DECK = ROOT / "benches" / "model_wake.sp"
LEAK_DECK = ROOT / "benches" / "model_leak.sp"
ACCESS_DECK = ROOT / "benches" / "access.sp"
MACRO_NETLIST = ROOT / "spice" / "dr_macro.sp"
MODEL = ROOT / "model" / "dr_macro_model.sv"
REPLAY_BENCH = ROOT / "model" / "dr_macro_model_access_tb.sv"
CONTROLLER = ROOT / "rtl" / "dr_ctrl.sv"

# a run's echoed conditions must match the grid point this closely
CONDITION_TOLERANCE = 1e-3
# VCS counts as woken within this much of VMAX
WAKE_BAND_V = 0.01
# VCS must have reached VRET this closely before the wake
RETENTION_BAND_V = 0.02
# the two halves of a leakage window move the macro's current this little, or it has not settled
SETTLE_SHARE = 0.02
SETTLE_FLOOR_A = 1e-12
# a selector line counts as high or low within this share of VMAX
LEVEL_SHARE = 0.1
# runs at once, each in its own folder on one thread: the whole-macro access
# run, which takes longest, beside two of the table runs
WORKERS = 3

# ngspice lines that void a run
SPICE_FAULTS = re.compile(
    r"^\s*(error\b|fatal\b)(?!\s*=)|failed!\s*$|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open|ic on non-existent node|too (few|many) parameters for subcircuit|"
    r"message: .*(failed to|cannot open|mismatched)", re.I | re.M)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    """A run that failed, or a figure that it did not give."""


def say(text):
    print(f"model: {text}", flush=True)


# ----------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------

def defined_cells(netlist_text):
    """Subcircuits that the netlist from signoff defines."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def inline(path, defined, root, top=True, parents=()):
    """A deck's lines with the project's includes read in, less its title, its .end and every
    subcircuit that the netlist from signoff already defines, so that signoff's cells are simulated."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such deck or include")
    lines = path.read_text().replace("$ROOT", str(root)).split("\n")
    if top:
        lines = lines[1:]
    kept = []
    skipping = False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping:
            skipping = first != ".ends"
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in defined:
            skipping = True
            continue
        if first == ".end":
            continue
        if first in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            other = (path.parent / name).resolve()
            if other in parents:
                continue
            kept += [f"* {line.strip()}"] + inline(other, defined, root, False, parents + (path.resolve(),))
            continue
        kept.append(line)
    if skipping:
        raise BenchError(f"{path}: a .subckt has no .ends")
    return kept


def link_cosim(lines, folder):
    """Point each d_cosim model at a link in the run folder: ngspice lowers the case of sim_args."""
    linked = []
    links = 0
    for line in lines:
        match = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
        if match and re.match(r"(?i)\s*\.model\b", line):
            target = pathlib.Path(match[1])
            if not target.is_file():
                raise BenchError(f"{target}: no compiled design for d_cosim (run make rtl)")
            place = folder / f"cosim{links}"
            links += 1
            place.unlink(missing_ok=True)
            place.symlink_to(target)
            line = line.replace(match[1], f"./{place.name}")
        linked.append(line)
    return linked


def flat_cells(netlist_text):
    """Cells whose body places no other cell of the netlist: an extracted layout is one flat subcircuit."""
    bodies = re.findall(r"(?ims)^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends\b", re.sub(r"\n\s*\+", " ", netlist_text))
    names = {name.lower() for name, _ in bodies}
    flat = set()
    for name, body in bodies:
        placed = set()
        for line in body.split("\n")[1:]:
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and words[0][0] in "xX":
                placed.add(words[-1].lower())
        if not placed & names:
            flat.add(name.lower())
    return flat


def flat_nodes(lines, flat):
    """Inner nets of a flat cell's instance as its extraction names them: xcol.xcell15.q is xcol.xcell15_q."""
    text = re.sub(r"\n[ \t]*\+", " ", "\n".join(lines))
    instances = [instance for cell in flat
                 for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", text)]
    for instance in instances:
        pattern = re.compile(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)")
        lines = [pattern.sub(lambda match: match[1] + match[2].replace(".", "_"), line) for line in lines]
    return lines


def compose(deck, folder, header, netlist, point):
    """A run deck: signoff's header and cells, the deck, then the point's conditions, which win as the last."""
    netlist_text = pathlib.Path(netlist).read_text()
    body = inline(deck, defined_cells(netlist_text), ROOT)
    body = link_cosim(flat_nodes(body, flat_cells(netlist_text)), folder)
    lines = [f"* {deck.stem} at VDD {point['vdd']:g} V, {point['temp']:g} C, generated by scripts/model_bench.py",
             f'.include "{header}"', f'.include "{netlist}"'] + body
    lines += [f".param vdd={point['vdd']:g}", f".param vmax={point['vmax']:g}", f".param vret={point['vret']:g}",
              f".temp {point['temp']:g}", ".end", ""]
    path = folder / f"{deck.stem}.sp"
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------
# runs and their figures
# ----------------------------------------------------------------------

def spice_faults(text):
    return [line.strip() for line in text.split("\n") if SPICE_FAULTS.search(line)]


def figures(text, names):
    """The last value printed under each name, every one a finite number."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE_LINE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no value for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[name]!r} is not finite")
        values[name] = value
    return values


def simulate(deck_path, folder, names):
    """ngspice in batch mode in the run folder; its log must be clean and hold every figure."""
    log = folder / f"{deck_path.stem}.log"
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    faults = spice_faults(text)
    if faults:
        raise BenchError(f"{log}: {faults[0]}")
    if done.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")
    try:
        return figures(text, names)
    except BenchError as error:
        raise BenchError(f"{log}: {error}") from None


def check_conditions(values, point, where):
    """A run must echo the point it was given: VDD, VMAX, VRET and the temperature."""
    for name, key in (("vdd_v", "vdd"), ("vmax_v", "vmax"), ("vret_v", "vret"), ("temp_c", "temp")):
        if abs(values[name] - point[key]) > CONDITION_TOLERANCE * max(1.0, abs(point[key])):
            raise BenchError(f"{where}: ran at {name} {values[name]:g}, not {point[key]:g}")


CONDITIONS = ["vdd_v", "vmax_v", "vret_v", "temp_c"]


def read_point(folder, header, netlist, point):
    """Wrong reads of the column read path, and its access time, the worse of both data values
    (None when a read was wrong)."""
    values = simulate(compose(READ_DECK, folder, header, netlist, point), folder,
                      CONDITIONS + ["errors", "tacc_one_ns", "tacc_zero_ns", "tacc_ns"])
    check_conditions(values, point, folder)
    return read_result(values, folder)


def read_result(values, where):
    errors = values["errors"]
    if errors not in (0, 1, 2):
        raise BenchError(f"{where}: {errors:g} wrong reads of 2")
    if errors:
        return int(errors), None
    if not min(values["tacc_one_ns"], values["tacc_zero_ns"]) > 0:
        raise BenchError(f"{where}: access times {values['tacc_one_ns']:g} and {values['tacc_zero_ns']:g} ns")
    if values["tacc_ns"] != max(values["tacc_one_ns"], values["tacc_zero_ns"]):
        raise BenchError(f"{where}: access time {values['tacc_ns']:g} ns is not the worse of both reads")
    return 0, values["tacc_ns"]


def wake_point(folder, header, netlist, point):
    """From RET falling to VCS within the band below VMAX; retention must have been reached and the cells kept."""
    values = simulate(compose(WAKE_DECK, folder, header, netlist, point), folder, CONDITIONS + [
        "vcs_retention_v", "vcs_end_v", "vcs_peak_v", "cell_low_v", "cell_high_v", "vcs_settle_ns"])
    check_conditions(values, point, folder)
    return wake_settle(values, point, folder)


def wake_settle(values, point, where):
    if abs(values["vcs_retention_v"] - point["vret"]) > RETENTION_BAND_V:
        raise BenchError(f"{where}: VCS at {values['vcs_retention_v']:.3f} V in retention, VRET is {point['vret']:g} V")
    if abs(values["vcs_end_v"] - point["vmax"]) > WAKE_BAND_V or values["vcs_peak_v"] > point["vmax"] + WAKE_BAND_V:
        raise BenchError(f"{where}: VCS ends at {values['vcs_end_v']:.3f} V (peak {values['vcs_peak_v']:.3f} V), "
                         f"outside {WAKE_BAND_V * 1e3:g} mV of VMAX {point['vmax']:g} V")
    if values["cell_low_v"] > 0.1 * point["vmax"] or values["cell_high_v"] < 0.9 * point["vmax"]:
        raise BenchError(f"{where}: a cell lost its data ({values['cell_low_v']:.3f} V, {values['cell_high_v']:.3f} V)")
    if values["vcs_settle_ns"] <= 0:
        raise BenchError(f"{where}: VCS settled {values['vcs_settle_ns']:g} ns after RET fell")
    return values["vcs_settle_ns"]


def macro_counts(text):
    """How many instances of each subcircuit the body of dr_macro places."""
    body = re.search(r"(?ims)^\s*\.subckt\s+dr_macro\b(.*?)^\s*\.ends\b", text)
    if not body:
        raise BenchError("spice/dr_macro.sp: no .subckt dr_macro")
    joined = re.sub(r"\n\s*\+", " ", body[1])
    counts = {}
    for line in joined.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            name = words[-1].lower()
            counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise BenchError("spice/dr_macro.sp: dr_macro places no subcircuit")
    return counts


def leak_names(counts):
    return [f"{block}_{pin}_{half}_a" for block in counts for pin in PINS for half in ("early", "late")]


def retention_current(values, counts, where):
    """Macro pin currents in amperes: each block's pin current times its count, then
    |VDD| + |VMAX| + |VRET| as the iret bench sums its pins.

    The two halves of the window must give the same figure within SETTLE_SHARE:
    a block a thousand times below the figure may still drift by a tenth without
    moving it, so settling is judged on the figure, and the block that moves it
    most is named."""
    early_totals = dict.fromkeys(PINS, 0.0)
    late_totals = dict.fromkeys(PINS, 0.0)
    movement = {}
    for block, count in counts.items():
        for pin in PINS:
            early, late = values[f"{block}_{pin}_early_a"], values[f"{block}_{pin}_late_a"]
            early_totals[pin] += count * early
            late_totals[pin] += count * late
            movement[(block, pin)] = count * abs(late - early)
    figure = sum(abs(early_totals[pin] + late_totals[pin]) / 2 for pin in PINS)
    moved = sum(abs(late_totals[pin] - early_totals[pin]) for pin in PINS)
    if moved > SETTLE_SHARE * figure + SETTLE_FLOOR_A:
        block, pin = max(movement, key=movement.get)
        raise BenchError(f"{where}: retention current still moves {moved:.4g} A of {figure:.4g} A; "
                         f"most in {block} {pin.upper()} ({values[f'{block}_{pin}_early_a']:.4g} A, "
                         f"then {values[f'{block}_{pin}_late_a']:.4g} A)")
    return figure


RETENTION_STATE = ["selector_sret_b_v", "selector_smax_b_v", "selector_vnw_v", "selector_live_v",
                   "column_vcs_v", "wired_vcs_v"]


def retention_state(values, point, where):
    """The selector live in retention: VCS on VRET through its switch, the read switch off, the well on VMAX."""
    high, low = (1 - LEVEL_SHARE) * point["vmax"], LEVEL_SHARE * point["vmax"]
    faults = []
    if values["selector_sret_b_v"] > low:
        faults.append(f"retention switch gate at {values['selector_sret_b_v']:.3f} V")
    if values["selector_smax_b_v"] < high:
        faults.append(f"read switch gate at {values['selector_smax_b_v']:.3f} V")
    if values["selector_vnw_v"] < high:
        faults.append(f"well at {values['selector_vnw_v']:.3f} V")
    if values["selector_live_v"] < high:
        faults.append(f"live latch at {values['selector_live_v']:.3f} V")
    for name, words in (("column_vcs_v", "drawn column's VCS"), ("wired_vcs_v", "schematic column's VCS")):
        if abs(values[name] - point["vret"]) > RETENTION_BAND_V:
            faults.append(f"{words} at {values[name]:.3f} V")
    if faults:
        raise BenchError(f"{where}: not in retention: " + ", ".join(faults))


def leak_point(folder, header, netlist, point, counts):
    """Retention current of the macro from each block alone, once the selector holds retention."""
    values = simulate(compose(LEAK_DECK, folder, header, netlist, point), folder,
                      CONDITIONS + RETENTION_STATE + leak_names(counts))
    check_conditions(values, point, folder)
    retention_state(values, point, folder)
    return retention_current(values, counts, folder)


# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def table_text(corner, vmax, vret, tacc, twake, iret):
    """The model's tables file; each figure holds 12 values, VDD-major."""
    count = len(GRID_VDD) * len(GRID_TEMP)
    for name, figure in (("tacc_ns", tacc), ("twake_ns", twake), ("iret_ua", iret)):
        if len(figure) != count:
            raise BenchError(f"{name} has {len(figure)} values, not {count}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in figure):
            raise BenchError(f"{name} has a value that is not a positive number")
    lines = [
        f"# Generated by scripts/model_bench.py at corner {corner} (VMAX {vmax:g} V, VRET {vret:g} V); do not edit.",
        "# tacc_ns from benches/model_read.sp; twake_ns from benches/model_wake.sp plus tacc_ns;",
        "# iret_ua from benches/model_leak.sp, each block times its count in spice/dr_macro.sp.",
        f"corner   {corner}",
        "vdd_v    " + " ".join(f"{vdd:g}" for vdd in GRID_VDD),
        "temp_c   " + " ".join(f"{temp:g}" for temp in GRID_TEMP),
        "tacc_ns  " + " ".join(map(number, tacc)),
        "twake_ns " + " ".join(map(number, twake)),
        "iret_ua  " + " ".join(map(number, iret)),
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# whole macro and model
# ----------------------------------------------------------------------

Q_NAMES = ["clk"] + [f"q{bit}" for bit in range(patterns.BITS)]


def transistor_access(folder, header, netlist, point):
    """The access deck with the extracted column in bit 0: its wrong reads, and its access time by the
    access bench's own measurement (None when a read was wrong)."""
    simulate(compose(ACCESS_DECK, folder, header, netlist, point), folder, [])
    try:
        # a missing or unreadable waveform is a failed run
        waves = macro.load(folder / "access.dat", Q_NAMES)
        wrong = wrong_reads(waves, patterns.access(), point["vdd"])
        if wrong:
            return wrong, None
        return 0, macro.access(folder, point["vdd"])["tacc_ns"]
    except macro.MeasureError as error:
        raise BenchError(f"whole macro: {error}") from None


def wrong_reads(waves, pattern, supply):
    """Reads of the pattern with any bit wrong at its sample."""
    return sum(1 for cycle, expect in pattern.reads() if macro.wrong_bits(waves, cycle, expect, supply))


def pattern_text(pattern):
    """The access pattern, one cycle a line, for the model's replay bench."""
    lines = [f"# {pattern.name} pattern from measure/patterns.py, generated by scripts/model_bench.py",
             f"period_ns {patterns.PERIOD_NS:g}",
             f"settle_ns {write_stimulus.SETTLE_NS:g}",
             f"sample_before_ns {macro.SAMPLE_BEFORE_NS:g}",
             "# rst_n ce we ret_req address data expect (-1: no read)"]
    for cycle in pattern.cycles:
        expect = -1 if cycle.expect is None else cycle.expect
        lines.append(f"cycle {cycle.rst_n} {cycle.ce} {cycle.we} {cycle.ret_req} {cycle.address} {cycle.data} {expect}")
    return "\n".join(lines) + "\n"


REPLAY_RESULT = re.compile(r"^dr_macro_model_access_tb: worst access (\S+) ns over (\d+) reads$", re.M)


def model_access(folder, tables, point):
    """The model with the controller, replaying the access pattern in Icarus."""
    pattern_path = folder / "access_pattern.txt"
    pattern_path.write_text(pattern_text(patterns.access()))
    image = folder / "dr_macro_model_access_tb.vvp"
    log = folder / "dr_macro_model_access_tb.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "dr_macro_model_access_tb", "-o", str(image),
                               str(CONTROLLER), str(MODEL), str(REPLAY_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    plusargs = [f"+tables={tables}", f"+pattern={pattern_path}", f"+vdd={point['vdd']:g}",
                f"+vmax={point['vmax']:g}", f"+vret={point['vret']:g}", f"+temp={point['temp']:g}"]
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{log}: the replay failed: {text.strip().splitlines()[-1:] or ['no output']}")
    return replay_result(text, len(patterns.access().reads()) - 1, log)


def replay_result(text, reads, where):
    found = REPLAY_RESULT.findall(text)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one 'worst access' line, found {len(found)}")
    value, counted = found[0]
    try:
        worst = float(value)
    except ValueError:
        raise BenchError(f"{where}: worst access {value!r} is not a number") from None
    if int(counted) != reads:
        raise BenchError(f"{where}: {counted} reads measured, the pattern has {reads}")
    if not math.isfinite(worst) or worst <= 0:
        raise BenchError(f"{where}: worst access {value}")
    return worst


def error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise BenchError(f"access times must be positive: model {model:g} ns, transistors {transistor:g} ns")
    return 100.0 * abs(model - transistor) / transistor


# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------

def environment():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        point = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                 "vmax": float(os.environ["SIGNOFF_VMAX"]), "vret": float(os.environ["SIGNOFF_VRET"])}
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"no {error.args[0]} in the environment; run through signoff") from None
    except ValueError as error:
        raise BenchError(f"a corner value is not a number ({error})") from None
    for path in (header, netlist, folder):
        if not path.exists():
            raise BenchError(f"{path}: not found")
    return corner, point, header.resolve(), netlist.resolve(), folder.resolve()


def grid_points(point):
    return [dict(point, vdd=vdd, temp=temp) for vdd in GRID_VDD for temp in GRID_TEMP]


def run_folder(folder, name):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def in_order(futures):
    """Results of a list of runs, in the order they were given."""
    return [future.result() for future in futures]


def bench():
    """Tables, whole macro and model; returns the figures to print."""
    corner, point, header, netlist, folder = environment()
    say(f"corner {corner}: VDD {point['vdd']:g} V, {point['temp']:g} C, VMAX {point['vmax']:g} V, VRET {point['vret']:g} V")
    counts = macro_counts(MACRO_NETLIST.read_text())
    say("blocks in dr_macro: " + ", ".join(f"{count} {block}" for block, count in counts.items()))
    points = grid_points(point)
    figures = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # whole macro first, since it takes longest
        say(f"whole-macro access deck with the extracted column in bit 0, beside the table runs ({WORKERS} at once)")
        whole = pool.submit(transistor_access, run_folder(folder, "access"), header, netlist, point)

        # read path
        tacc = []
        grid_errors = 0
        reads = [pool.submit(read_point, run_folder(folder, f"read_{index:02d}"), header, netlist, grid)
                 for index, grid in enumerate(points)]
        for grid, (errors, access) in zip(points, in_order(reads)):
            grid_errors += errors
            tacc.append(access)
            result = f"{errors} wrong reads" if errors else f"{access:.4f} ns"
            say(f"read path at {grid['vdd']:g} V, {grid['temp']:g} C: {result}")
        say(f"read path done, CPU time {cpu_seconds():.0f} s")

        # wake-up and retention current, only for tables that can be written
        tables = None
        if grid_errors:
            say(f"{grid_errors} wrong reads on the grid: no access time there, so no tables, wake-up or leakage runs")
        else:
            wakes = [pool.submit(wake_point, run_folder(folder, f"wake_{index:02d}"), header, netlist, grid)
                     for index, grid in enumerate(points)]
            leaks = [pool.submit(leak_point, run_folder(folder, f"leak_{index:02d}"), header, netlist, grid, counts)
                     for index, grid in enumerate(points)]
            twake = []
            for index, (grid, settle) in enumerate(zip(points, in_order(wakes))):
                twake.append(settle + tacc[index])
                say(f"wake-up at {grid['vdd']:g} V, {grid['temp']:g} C: VCS in {settle:.4f} ns, "
                    f"first read done {twake[-1]:.4f} ns after RET falls")
            say(f"wake-up done, CPU time {cpu_seconds():.0f} s")

            iret = []
            for grid, current in zip(points, in_order(leaks)):
                iret.append(current * 1e6)
                say(f"retention current at {grid['vdd']:g} V, {grid['temp']:g} C: {iret[-1]:.5g} uA")
            say(f"retention current done, CPU time {cpu_seconds():.0f} s")

            tables = folder / f"dr_macro_{corner}.tab"
            tables.write_text(table_text(corner, point["vmax"], point["vret"], tacc, twake, iret))
            say(f"wrote {tables}")

        # whole macro
        macro_errors, transistor = whole.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if macro_errors:
        say(f"whole macro: {macro_errors} wrong reads")
    else:
        say(f"whole macro: {transistor:.4f} ns")
        figures["tacc_transistor_ns"] = transistor
    say(f"whole macro done, CPU time {cpu_seconds():.0f} s")
    figures["read_errors"] = grid_errors + macro_errors

    # model
    if tables and transistor is not None:
        model = model_access(run_folder(folder, "replay"), tables, point)
        say(f"model replay: {model:.4f} ns")
        figures["tacc_model_ns"] = model
        figures["tacc_error_pct"] = error_pct(model, transistor)
    else:
        say("no model comparison: a read was wrong")
    say(f"bench done, CPU time {cpu_seconds():.0f} s")
    return figures


FORMATS = {"read_errors": "{:d}", "tacc_model_ns": "{:.4f}", "tacc_transistor_ns": "{:.4f}",
           "tacc_error_pct": "{:.3f}"}


def main():
    try:
        figures = bench()
    except BenchError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    # a wrong read is a measured result: the figures that it leaves undefined are not printed
    for name in FORMATS:
        if name in figures:
            print(f"{name} = " + FORMATS[name].format(figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
