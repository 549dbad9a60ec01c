#!/usr/bin/env python3
# crossings: supply crossings outside the locked corners

import argparse
import concurrent.futures
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/demandrail.toml"
PENDING = "signoff/pending"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("met", "missed")

# blocks and their shortest benches, the selector last since it moves most
BENCHES = [
    ("rsnm", "bitcell"),
    ("wm", "bitcell"),
    ("hold", "bitcell"),
    ("ctrl_io", "controller pins"),
    ("readmm", "column read path"),
    ("access", "macro read path"),
    ("vsel", "selector"),
    ("vsel_powerdown", "selector"),
    ("vsel_retention", "selector"),
]

# supply ends that no locked corner combines: (corner, VDD, VMAX, why)
ENDS = [
    ("ss_cold", 1.1, 1.14, "slow and cold, least assist"),
    ("ff_hot", 0.8, 1.26, "fast and hot, widest gap, most leakage"),
    ("sf_cold", 0.8, 1.14, "skewed, low ends"),
    ("sf_cold", 0.8, 1.26, "skewed, widest gap"),
    ("sf_cold", 1.1, 1.14, "skewed, least assist"),
    ("sf_cold", 1.1, 1.26, "skewed, high ends"),
    ("fs_hot", 0.8, 1.14, "skewed, low ends"),
    ("fs_hot", 0.8, 1.26, "skewed, widest gap"),
    ("fs_hot", 1.1, 1.14, "skewed, least assist"),
    ("fs_hot", 1.1, 1.26, "skewed, high ends"),
]

# kit passives by the corner key that moves them
KIT_PASSIVES = {
    "res": re.compile(r"__res_|\b(rsil|rppd|rhigh)\b", re.I),
    "cap": re.compile(r"__cap_|\b(cap_cmim|cap_rfcmim|sg13_hv_svaricap)\b", re.I),
    "hbt": re.compile(r"\bnpn13\w*", re.I),
}
PASSIVE_CORNERS = ("wcs", "bcs")
TRANSISTOR_CORNERS = ("ss_cold", "ff_hot", "sf_cold", "fs_hot")
PASSIVE_CONFIG = OUT / "passives.toml"

# files whose versions the runs record
WATCHED = ("spice/*.sp", "benches/*.sp", "benches/*.inc", "benches/stimulus/*.inc", "rtl/*.sv")


class CrossingError(Exception):
    """A run or its table cannot give a figure."""


# configuration

def load_config(path):
    """Corners and rows of a configuration and the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    corners, rows, benches = {}, [], {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows, more_benches = load_config(ROOT / include)
        corners.update(more_corners)
        rows += more_rows
        benches.update(more_benches)
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    rows += config.get("spec", [])
    return corners, rows, benches


def bench_of(row):
    return row.get("figure", "").rpartition(".")[0]


def applies(row, crossing):
    """A row that pins VDD to some values is judged only at those."""
    pinned = row.get("at", {}).get("vdd")
    if pinned is None:
        return True
    values = pinned if isinstance(pinned, list) else [pinned]
    return any(abs(value - crossing["vdd"]) < 1e-9 for value in values)


def deck_parameters(text):
    """Supply parameters that a deck's circuit reads in braces, outside .control."""
    circuit = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", circuit):
        used |= {name for name in ("vdd", "vmax", "vret") if re.search(rf"\b{name}\b", expression, re.I)}
    return used


def crossings(corners):
    """Each crossing with its process, temperature and VRET from its corner."""
    result = []
    for corner_name, vdd, vmax, why in ENDS:
        if corner_name not in corners:
            raise CrossingError(f"corner {corner_name} is not in the configuration")
        corner = corners[corner_name]
        result.append({
            "name": f"{corner_name}_vdd{vdd:g}_vmax{vmax:g}",
            "corner": corner_name,
            "process": corner["process"],
            "temp": corner["temp"],
            "vdd": vdd,
            "vmax": vmax,
            "vret": corner.get("params", {}).get("vret"),
            "why": why,
        })
    return result


def passive_crossings(corners, kinds):
    """Each transistor corner with each passive corner that it does not carry already."""
    result = []
    for corner_name in TRANSISTOR_CORNERS:
        if corner_name not in corners:
            raise CrossingError(f"corner {corner_name} is not in the configuration")
        corner = corners[corner_name]
        params = corner.get("params", {})
        for kind in sorted(kinds):
            for value in PASSIVE_CORNERS:
                if corner.get(kind, "typ") == value:
                    continue
                result.append({
                    "name": f"{corner_name}_{kind}_{value}",
                    "corner": f"{corner_name}_{kind}_{value}",
                    "base": corner_name,
                    "kit": {kind: value},
                    "process": corner["process"],
                    "temp": corner["temp"],
                    "vdd": corner["vdd"],
                    "vmax": params.get("vmax"),
                    "vret": params.get("vret"),
                    "why": f"{kind} {value} against {corner['process']} transistors",
                    "config": str(PASSIVE_CONFIG),
                })
    return result


def passive_config(corners, crossing_list):
    """A configuration that adds the passive crossings' corners to the sign-off one."""
    lines = ["# passive corners against transistor corners",
             "# Generated by scripts/crossings.py for its own runs; do not edit.",
             f'include = "{CONFIG}"']
    for crossing in crossing_list:
        corner = {**corners[crossing["base"]], **crossing["kit"], "name": crossing["corner"]}
        lines += ["", "[[corner]]"]
        for key, value in corner.items():
            if isinstance(value, dict):
                text = ", ".join(f"{name} = {number:g}" for name, number in value.items())
                lines.append(f"{key} = {{ {text} }}")
            elif isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            else:
                lines.append(f"{key} = {value:g}")
    return "\n".join(lines) + "\n"


def run_name(crossing, uses_vmax):
    """Folder of one run; a deck without VMAX shares it between both VMAX ends."""
    name = f"{crossing['corner']}_vdd{crossing['vdd']:g}"
    return name + f"_vmax{crossing['vmax']:g}" if uses_vmax else name


def open_rows(path):
    """Rows of this configuration that stand open in the pending list."""
    path = Path(path)
    if not path.is_file():
        return set()
    names = set()
    for line in path.read_text().splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].count(":") >= 2 and key[0].split(":")[1] == "spec":
            names.add(key[0].split(":")[2])
    return names


# signoff's table

def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|") and len(line) > 1):
        raise CrossingError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Rows of signoff's spec/table.md keyed by their description."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise CrossingError(f"{path}: unexpected header")
    if set(lines[1].replace("|", "").strip()) != {"-"}:
        raise CrossingError(f"{path}: no separator line")
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}: {len(cells)} cells in {line!r}")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def row_lines(output):
    """signoff's 'row NAME, STATUS: detail' lines keyed by row name."""
    lines = {}
    for line in output.splitlines():
        found = re.match(r"row ([\w.+-]+), ", line)
        if found:
            lines[found.group(1)] = line.strip()
    return lines


def conditions(where):
    """The NAME=VALUE conditions in signoff's Where cell, as numbers."""
    found = {}
    for name, value in re.findall(r"\b(\w+)=(\S+?)(?=[,\s]|$)", where):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise CrossingError(f"condition {name}={value} is not a number") from None
    return found


def check_where(where, crossing, wanted):
    """signoff ran the crossing's corner and each wanted supply at its value."""
    words = where.split()
    if not words or words[0] != crossing["corner"]:
        raise CrossingError(f"run at {where or 'nowhere'}, not at corner {crossing['corner']}")
    found = conditions(where)
    for name in sorted(wanted):
        if name not in found or abs(found[name] - crossing[name]) > 1e-9:
            raise CrossingError(f"run at {where}, not at {name}={crossing[name]:g}")


def margin(row, figure):
    """How far a figure lies inside its row's limits, negative outside."""
    sides = [figure - row["min"]] if "min" in row else []
    sides += [row["max"] - figure] if "max" in row else []
    if not sides:
        raise CrossingError(f"row {row.get('name', '?')} has no limit")
    return min(sides)


def verdict(row, table, output, crossing, wanted):
    """met, missed or failed for one row, with its figure and signoff's line."""
    detail = row_lines(output).get(row["name"], "")
    entry = table.get(row.get("about") or row["name"])
    if entry is None:
        return {"status": "failed", "figure": None, "detail": detail or "row not in signoff's table"}
    status = entry["Status"]
    outcome = status.split()[0] if status else ""
    if outcome not in VERDICTS:
        return {"status": "failed", "figure": None, "detail": detail or f"signoff says {status or 'nothing'}"}
    try:
        figure = float(entry["Worst"])
        check_where(entry["Where"], crossing, wanted)
    except (ValueError, CrossingError) as problem:
        return {"status": "failed", "figure": None, "detail": f"unreadable verdict: {problem}"}
    if (outcome == "met") != (margin(row, figure) >= 0):
        return {"status": "failed", "figure": figure, "detail": f"signoff says {outcome} for {figure:g} against {limit_text(row)}"}
    return {"status": outcome, "figure": figure, "detail": detail}


def worst(results, row):
    """The result of a row that lies farthest outside or nearest its limit, a failure first."""
    judged = [result for result in results if result["row"] == row["name"]]
    if not judged:
        return None
    failed = [result for result in judged if result["status"] == "failed" or result["figure"] is None]
    if failed:
        return failed[0]
    return min(judged, key=lambda result: margin(row, result["figure"]))


def judge(rows, bench, crossing, wanted, exit_code, table_path, output, error=None):
    """One result for each row of the bench that the crossing holds."""
    table = {}
    if error is None:
        try:
            table = read_table(table_path)
        except CrossingError as problem:
            error = str(problem)
    if error is None and exit_code not in (0, 1):
        said = [line for line in output.splitlines() if line.startswith("SIGNOFF ")]
        error = f"signoff exited {exit_code}" + (f": {said[-1]}" if said else "")
    results = []
    for row in rows:
        if bench_of(row) != bench or not applies(row, crossing):
            continue
        if error:
            result = {"status": "failed", "figure": None, "detail": error}
        else:
            result = verdict(row, table, output, crossing, wanted)
        results.append({"row": row["name"], **result})
    if not results:
        results.append({"row": "", "status": "failed", "figure": None,
                        "detail": error or f"no row of the configuration reads {bench}"})
    return results


# runs

def watched():
    return sorted(path for pattern in WATCHED for path in ROOT.glob(pattern))


def fingerprint():
    return {str(path.relative_to(ROOT)): hashlib.md5(path.read_bytes()).hexdigest() for path in watched() if path.is_file()}


def command(signoff, crossing, bench, wanted, folder):
    line = [signoff, "sim", crossing.get("config", CONFIG), bench, "--corner", crossing["corner"]]
    for name in ("vdd", "vmax"):
        if name in wanted:
            line += ["--at", f"{name}={crossing[name]:g}"]
    return line + ["--out", str(folder / "signoff"), "-j", "1"]


def run(signoff, crossing, bench, wanted):
    """One bench at one crossing, its rows judged by signoff."""
    folder = OUT / run_name(crossing, "vmax" in wanted) / bench
    line = command(signoff, crossing, bench, wanted, folder)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    before = fingerprint()
    started = time.time()
    try:
        process = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        output, exit_code, cpu = f"cannot start {line[0]}: {error}", 127, 0.0
    else:
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = exit_code = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
    record = {
        "folder": str(folder),
        "bench": bench,
        "command": " ".join(line),
        "exit": exit_code,
        "cpu_s": round(cpu, 1),
        "wall_s": round(time.time() - started, 1),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "netlists": before,
        "output": output,
    }
    (ROOT / folder / "signoff.log").write_text(output)
    (ROOT / folder / "record.json").write_text(json.dumps(record, indent=1))
    return record


def stored(folder):
    path = ROOT / folder / "record.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        return None


def results_of(record, bench, rows, crossing, wanted):
    """The rows judged from a stored run, or one failure where there is none."""
    if record is None:
        return judge(rows, bench, crossing, wanted, None, None, "", error="not run")
    table = ROOT / record["folder"] / "signoff" / "spec" / "table.md"
    return judge(rows, bench, crossing, wanted, record["exit"], table, record["output"])


# document

def passives():
    """Lines of the blocks that place a kit passive, by kind, and the plain R and C elements."""
    kit, plain = {}, {}
    for path in sorted(ROOT.glob("spice/*.sp")):
        file = str(path.relative_to(ROOT))
        for number, text in enumerate(path.read_text().splitlines(), 1):
            text = text.split("$", 1)[0]
            words = text.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            kinds = [kind for kind, pattern in KIT_PASSIVES.items() if pattern.search(text)]
            for kind in kinds:
                kit.setdefault(kind, []).append(f"{file}:{number}")
            if not kinds and words[0][0].lower() in "rc":
                plain[file] = plain.get(file, 0) + 1
    return kit, plain


def subcircuits_with(texts, locations):
    """Subcircuits that hold one of these lines, directly or through others."""
    held, members = set(), {}
    for file, text in texts.items():
        current = None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                current = words[1].lower()
            elif words[:1] and words[0].lower() == ".ends":
                current = None
            elif current and words and words[0][0].lower() == "x":
                members.setdefault(current, set()).add(words[-1].lower())
                if f"{file}:{number}" in locations:
                    held.add(current)
            elif current and f"{file}:{number}" in locations:
                held.add(current)
    grown = True
    while grown:
        more = {name for name, parts in members.items() if parts & held} - held
        held |= more
        grown = bool(more)
    return held


def deck_text(path, seen=None):
    """A deck with the project files that it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text()
    for name in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
        text += "\n" + deck_text(path.parent / name, seen)
    return text


def holds_any(text, subcircuits):
    """Whether a deck instantiates one of these subcircuits."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in subcircuits:
            return True
    return False


def number(value, unit):
    if value is None:
        return "none"
    return f"{value:.4g} {unit}".strip()


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def write_doc(path, crossing_list, rows, cases, records, pending):
    rows_by_name = {row["name"]: row for row in rows}
    block_of = dict(BENCHES)
    counts = {status: sum(case["status"] == status for case in cases) for status in ("met", "missed", "failed")}
    total_cpu = sum(record["cpu_s"] for record in records)
    dates = sorted(record["date"] for record in records)

    lines = [
        "# Supply crossings",
        "",
        "<!-- Generated by scripts/crossings.py (make crossings) from its own runs; do not edit. -->",
        "",
        "The five locked corners put each supply end where the specification expects its failure to be worst. "
        "The crossings below take each block's shortest bench once to the other ends that the specification's "
        "ranges allow (VDD 0.8 to 1.1 V, VMAX 1.14 to 1.26 V), so you can see whether a block stops working or "
        "misses its row between the corners. They run outside CI. Run `make crossings` to repeat them. It runs "
        "two `signoff sim` runs at a time, each on one core, keeps every run in build/crossings/RUN/BENCH/, "
        "rewrites this page and exits non-zero when any case missed its row or failed. "
        "`python3 scripts/crossings.py --bench NAME` reruns one bench and keeps the others' last runs.",
        "",
        "Every figure comes from the schematic, since no block is drawn into these benches. signoff judges each "
        "figure against its row in signoff/demandrail.limits.toml or signoff/demandrail.toml, and this page "
        "copies its verdict. A run that crashes, prints no figure or cannot be read is listed as failed.",
        "",
        "## Crossings",
        "",
        "Each crossing takes its process, temperature and VRET from the locked corner named, and sets VDD and "
        "VMAX by `--at`.",
        "",
        "| Crossing | Process | Temperature | VDD | VMAX | VRET | Why |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing in crossing_list:
        if "kit" in crossing:
            continue
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['temp']:g} C | {crossing['vdd']:g} V | "
                     f"{crossing['vmax']:g} V | {crossing['vret']:g} V | {crossing['why']} |")
    lines += [
        "",
        "The rows are judged as follows:",
        "",
        "- rsnm, wm and hold run the 40 fixed-seed samples of their rows, and each margin is the mean minus 3 sigma. "
        "Their rows already sweep both VDD and both VMAX ends at every locked corner, so here they repeat "
        "those points one at a time.",
        "- hold keeps its row's VRET 0.665 V and 125 C at every crossing, and takes VDD (bitlines) and VMAX "
        "(n-well) from the crossing.",
        "- readmm runs the 40 fixed-seed samples of read_mismatch at every crossing, though the row names only "
        "tt, ss_cold and sf_cold.",
        "- access_time (12 ns) is judged at the crossings with VDD 0.8 V, and access_time_fast (4 ns, stretch) "
        "at those with VDD 1.1 V, since each row pins VDD.",
        "- A deck that never reads VMAX runs once for both VMAX ends of a corner and VDD, and both crossings "
        "show that run.",
        "",
        "## Passives against transistors",
        "",
    ]
    kit, plain = passives()
    if kit:
        places = ", ".join(place for kind in sorted(kit) for place in kit[kind])
        named = {crossing["name"] for crossing in crossing_list if "kit" in crossing}
        holding = [bench for bench, _ in BENCHES if any(case["bench"] == bench and case["crossing"] in named for case in cases)]
        lines.append(f"A kit passive is placed at {places}. Each transistor corner is therefore crossed with the "
                     "passive corners that it does not carry already, at its own VDD, VMAX and temperature, in the "
                     f"benches that hold that block ({', '.join(holding) or 'none'}). The script adds these corners in "
                     "build/crossings/passives.toml, a configuration that includes signoff/demandrail.toml.")
        lines += ["", "| Crossing | Process | Passives | Temperature | VDD | VMAX |", "|---|---|---|---|---|---|"]
        for crossing in crossing_list:
            if "kit" in crossing:
                passives_text = ", ".join(f"{kind} {value}" for kind, value in crossing["kit"].items())
                lines.append(f"| {crossing['name']} | {crossing['process']} | {passives_text} | {crossing['temp']:g} C | "
                             f"{crossing['vdd']:g} V | {crossing['vmax']:g} V |")
    else:
        lines.append("No block places a kit resistor, MIM capacitor, varactor or bipolar, so there is no passive "
                     "corner to cross with the transistor corners.")
    if plain:
        lines.append("")
        lines.append("The plain SPICE capacitors in " + ", ".join(f"{file} ({count})" for file, count in sorted(plain.items()))
                     + " are estimated wire loads, which follow no kit corner.")

    lines += [
        "",
        "## Results",
        "",
        f"{counts['met']} cases met their row, {counts['missed']} missed and {counts['failed']} failed. "
        f"The {len(records)} runs took {total_cpu / 3600:.2f} h of CPU"
        + (f", from {dates[0]} to {dates[-1]}." if dates else "."),
        "",
        "| Row | Limit | Worst | At | Status | Cases |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        pick = worst(cases, row)
        if pick is None:
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (open)" if row["name"] in pending else "")
        tally = [case["status"] for case in cases if case["row"] == row["name"]]
        tally = ", ".join(f"{tally.count(status)} {status}" for status in ("met", "missed", "failed") if status in tally)
        lines.append(f"| {name} | {limit_text(row)} | {number(pick['figure'], row.get('unit', ''))} | "
                     f"{pick['crossing']} | {pick['status']} | {tally} |")
    lines += [
        "",
        "Rows marked open stand in signoff/pending.",
        "",
        "| Block | Bench | Crossing | Row | Limit | Figure | Status | CPU s |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        row = rows_by_name.get(case["row"], {})
        lines.append(f"| {block_of.get(case['bench'], '')} | {case['bench']} | {case['crossing']} | {case['row'] or 'none'} | "
                     f"{limit_text(row) if row else ''} | {number(case['figure'], row.get('unit', ''))} | "
                     f"{case['status']} | {case['cpu_s']:g} |")

    troubles = {}
    for case in cases:
        if case["status"] != "met":
            troubles.setdefault((case["bench"], case["crossing"]), []).append(case)
    lines += ["", "## Misses and failures", ""]
    if troubles:
        lines.append("Each run with a case that did not meet its row, with what signoff said of it:")
        lines.append("")
        for (bench, crossing), found in troubles.items():
            words = []
            for case in found:
                row = rows_by_name.get(case["row"], {})
                word = f"{case['row'] or 'no row'} {case['status']}"
                if case["figure"] is not None and row:
                    word += f" by {abs(margin(row, case['figure'])):.4g} {row.get('unit', '')}".rstrip()
                words.append(word)
            detail = re.sub(r"^row [\w.+-]+, [^:]*: ", "", found[0]["detail"]).replace("|", "/") or "no detail printed"
            lines.append(f"- {block_of.get(bench, '')}, {bench} at {crossing}: {', '.join(words)}. {detail}")
    else:
        lines.append("Every case met its row.")

    # netlists that the runs saw
    seen = {}
    for record in records:
        for file, digest in record["netlists"].items():
            seen.setdefault(file, {}).setdefault(digest, []).append(record["bench"])
    changed = sorted(file for file, versions in seen.items() if len(versions) > 1)
    lines += [
        "",
        "## Netlists",
        "",
        "The MD5 sum of each netlist, deck and controller source at the start of the runs. A file that changed "
        "while the runs went on lists each version with the benches that saw it."
        + (f" These changed: {', '.join(changed)}." if changed else " None changed."),
        "",
        "| File | MD5 | Runs |",
        "|---|---|---|",
    ]
    for file in sorted(seen):
        versions = seen[file]
        for digest, benches in versions.items():
            note = "all" if len(versions) == 1 else f"{len(benches)}: " + ", ".join(sorted(set(benches)))
            lines.append(f"| {file} | {digest} | {note} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


# sweep

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the supply crossings.")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--bench", action="append", help="run only these benches (the rest keep their last runs)")
    parser.add_argument("--crossing", action="append", help="run only these crossings")
    parser.add_argument("--report", action="store_true", help="rewrite the page from the stored runs only")
    options = parser.parse_args(arguments)

    corners, rows, bench_entries = load_config(ROOT / CONFIG)
    crossing_list = crossings(corners)
    benches = [bench for bench, _ in BENCHES]

    # passive corners for the benches that hold a kit passive
    kit, _ = passives()
    extra = passive_crossings(corners, kit)
    texts = {str(path.relative_to(ROOT)): path.read_text() for path in sorted(ROOT.glob("spice/*.sp"))}
    holders = subcircuits_with(texts, {place for places in kit.values() for place in places})
    passive_benches = {bench for bench in benches if bench in bench_entries
                       and holds_any(deck_text(ROOT / bench_entries[bench]["deck"]), holders)}
    if extra:
        (ROOT / PASSIVE_CONFIG).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / PASSIVE_CONFIG).write_text(passive_config(corners, extra))
    every = crossing_list + extra

    unknown = set(options.bench or []) - set(benches)
    unknown |= set(options.crossing or []) - {crossing["name"] for crossing in every}
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(sorted(unknown))}")

    def crossings_of(bench):
        return crossing_list + (extra if bench in passive_benches else [])

    # supplies that each deck reads
    wanted = {}
    for bench in benches:
        if bench not in bench_entries:
            wanted[bench] = set()
            continue
        deck = ROOT / bench_entries[bench]["deck"]
        wanted[bench] = deck_parameters(deck.read_text()) & {"vdd", "vmax"} if deck.is_file() else set()

    # plan, one run where crossings share a folder
    jobs, planned = [], set()
    for bench in benches:
        for crossing in crossings_of(bench):
            folder = OUT / run_name(crossing, "vmax" in wanted[bench]) / bench
            chosen = (options.bench is None or bench in options.bench) and \
                     (options.crossing is None or crossing["name"] in options.crossing)
            if chosen and not options.report and folder not in planned:
                planned.add(folder)
                jobs.append((crossing, bench))
    print(f"crossings: {len(jobs)} runs, {options.jobs} at a time", flush=True)

    lock = threading.Lock()
    done = [0]

    def one(job):
        crossing, bench = job
        record = run(options.signoff, crossing, bench, wanted[bench])
        results = results_of(record, bench, rows, crossing, wanted[bench])
        with lock:
            done[0] += 1
            verdicts = ", ".join(f"{result['row'] or bench} {result['status']}"
                                 + (f" {result['figure']:g}" if result["figure"] is not None else "")
                                 for result in results)
            print(f"crossings: [{done[0]}/{len(jobs)}] {bench} at {run_name(crossing, 'vmax' in wanted[bench])}: "
                  f"{verdicts} ({record['cpu_s']:g} s CPU)", flush=True)
        return record

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        list(pool.map(one, jobs))

    # page from every stored run, a missing one a failure
    cases, records = [], {}
    for bench in benches:
        for crossing in crossings_of(bench):
            folder = OUT / run_name(crossing, "vmax" in wanted[bench]) / bench
            record = stored(folder)
            if record is not None:
                records[str(folder)] = record
            for result in results_of(record, bench, rows, crossing, wanted[bench]):
                cases.append({**result, "bench": bench, "crossing": crossing["name"],
                              "cpu_s": record["cpu_s"] if record else 0.0})
    write_doc(ROOT / DOC, every, rows, cases, list(records.values()), open_rows(ROOT / PENDING))
    troubles = sum(case["status"] != "met" for case in cases)
    cpu = sum(record["cpu_s"] for record in records.values())
    print(f"crossings: wrote {DOC} from {len(records)} runs ({cpu / 3600:.2f} h CPU); "
          f"{troubles} of {len(cases)} cases missed or failed", flush=True)
    return 1 if troubles else 0


if __name__ == "__main__":
    sys.exit(main())
