#!/usr/bin/env python3
"""Collect tables: each corner's timed-model tables from sign-off runs into model/tables."""
import argparse
import math
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
TABLES = ROOT / "model" / "tables"
# the corners of the rows that hold the model to the transistors
CORNERS = ("tt", "ss_cold", "ff_hot")

# the model's tables format, as model/dr_macro_model.sv reads it
VDD_AXIS = (0.8, 0.9, 1.0, 1.1)
TEMP_AXIS = (-40.0, 27.0, 125.0)
FIGURES = ("tacc_ns", "twake_ns", "iret_ua")
KEYWORDS = ("corner", "vdd_v", "temp_c") + FIGURES
GENERATOR = "scripts/model_bench.py"
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class TableError(Exception):
    """A tables file that is missing or that the model would not read."""


def say(text):
    print(f"collect_tables: {text}", flush=True)


def numbers(words, count, keyword, where):
    if len(words) != count:
        raise TableError(f"{where}: {keyword} needs {count} values, found {len(words)}")
    if not all(NUMBER.match(word) for word in words):
        raise TableError(f"{where}: {keyword} has a value that is not a number")
    return [float(word) for word in words]


def check_table(text, corner, where):
    """The table's figures by keyword; it must come from the model bench at this corner and be whole."""
    lines = text.splitlines()
    if not lines or GENERATOR not in lines[0]:
        raise TableError(f"{where}: its first line does not name {GENERATOR}")
    rows = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword not in KEYWORDS:
            raise TableError(f"{where} line {number}: unknown keyword '{keyword}'")
        if keyword in rows:
            raise TableError(f"{where} line {number}: {keyword} given twice")
        rows[keyword] = words[1:]
    missing = [keyword for keyword in KEYWORDS if keyword not in rows]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    if rows["corner"] != [corner]:
        raise TableError(f"{where}: tables of corner {' '.join(rows['corner']) or 'none'}, not {corner}")
    if numbers(rows["vdd_v"], len(VDD_AXIS), "vdd_v", where) != list(VDD_AXIS):
        raise TableError(f"{where}: vdd_v is not {' '.join(f'{value:g}' for value in VDD_AXIS)}")
    if numbers(rows["temp_c"], len(TEMP_AXIS), "temp_c", where) != list(TEMP_AXIS):
        raise TableError(f"{where}: temp_c is not {' '.join(f'{value:g}' for value in TEMP_AXIS)}")
    figures = {}
    for keyword in FIGURES:
        values = numbers(rows[keyword], len(VDD_AXIS) * len(TEMP_AXIS), keyword, where)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{where}: {keyword} has a value that is not positive")
        figures[keyword] = values
    return figures


def find_tables(runs, corner):
    """Tables of a corner in every run folder: a command bench's folder is NAME/spec/model/CORNER."""
    return sorted(runs.glob(f"*/spec/model/{corner}/dr_macro_{corner}.tab"), key=lambda path: path.stat().st_mtime)


def collect(runs, target, corners):
    """Copy the newest table of each corner; returns (corner, source) pairs."""
    if not runs.is_dir():
        raise TableError(f"{runs}: no sign-off runs")
    chosen = []
    for corner in corners:
        found = find_tables(runs, corner)
        if not found:
            raise TableError(f"no dr_macro_{corner}.tab under {runs}/*/spec/model/{corner}")
        source = found[-1]
        if len(found) > 1:
            say(f"{corner}: {len(found)} runs hold tables, taking the newest")
        check_table(source.read_text(errors="replace"), corner, source)
        chosen.append((corner, source))
    # copy only once every corner is good
    target.mkdir(parents=True, exist_ok=True)
    for corner, source in chosen:
        shutil.copyfile(source, target / source.name)
        say(f"{corner}: {target / source.name} from run folder {source.parent.parent.parent.parent}")
    return chosen


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="folder of sign-off runs")
    parser.add_argument("--to", type=pathlib.Path, default=TABLES, help="folder for the tables")
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="corners to collect")
    arguments = parser.parse_args(argv)
    try:
        collect(arguments.runs, arguments.to, arguments.corners)
    except (TableError, OSError) as error:
        print(f"collect_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
