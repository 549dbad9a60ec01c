#!/usr/bin/env python3
"""SPICE decks for command benches: a project deck composed with signoff's header and cells, run in its own folder."""
import math
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice lines that void a run
SPICE_FAULTS = re.compile(
    r"^\s*(error\b|fatal\b)(?!\s*=)|failed!\s*$|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open|ic on non-existent node|too (few|many) parameters for subcircuit|"
    r"message: .*(failed to|cannot open|mismatched)", re.I | re.M)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    """A run that failed, or a figure that it did not give."""


def signoff_setting(name, convert=str):
    """One of the settings signoff gives a command bench, such as SIGNOFF_VDD."""
    try:
        return convert(os.environ[name])
    except KeyError:
        raise BenchError(f"no {name} in the environment; run through signoff") from None
    except ValueError as error:
        raise BenchError(f"{name} is not a number ({error})") from None


def signoff_paths():
    """The corner's header, the cells' netlist and the run folder that signoff gives a command bench."""
    paths = [pathlib.Path(signoff_setting(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    for path in paths:
        if not path.exists():
            raise BenchError(f"{path}: not found")
    return [path.resolve() for path in paths]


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


def compose(deck, folder, header, netlist, title, tail=()):
    """A run deck: signoff's header and cells, the deck with its includes read in,
    then the tail lines, which win as the last."""
    netlist_text = pathlib.Path(netlist).read_text()
    lines = inline(deck, defined_cells(netlist_text), ROOT)
    lines = link_cosim(flat_nodes(lines, flat_cells(netlist_text)), folder)
    text = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"'] + lines + list(tail) + [".end", ""]
    path = folder / f"{pathlib.Path(deck).stem}.sp"
    path.write_text("\n".join(text))
    return path


def cpu_seconds():
    """CPU time of this process and of the runs it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
