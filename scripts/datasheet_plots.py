#!/usr/bin/env python3
"""Datasheet plots: curves and figures of a sign-off run as small PNGs"""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import butterfly  # noqa: E402

SCRIPT = "scripts/datasheet_plots.py"
DEFAULT_RUN = "build/signoff/demandrail"
DEFAULT_LIMITS = "signoff/demandrail.limits.toml"
DEFAULT_TABLES = [f"model/tables/dr_macro_{corner}.tab" for corner in ("tt", "ss_cold", "ff_hot")]

WIDTH_PX = 600
HEIGHT_PX = 400
MAX_BYTES = 60_000

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_AXES = ("vdd_v", "temp_c")
TABLE_FIGURES = ("tacc_ns", "twake_ns", "iret_ua")
TABLE_KEYWORDS = ("corner",) + TABLE_AXES + TABLE_FIGURES

# margin rows of the specification, in the order plotted
MARGIN_ROWS = ("read_snm", "write_margin", "hold_margin")

# curve files that the cell-margin decks write into their run folders
READ_CURVES = ("rsnm_curves.txt", ("v-sweep", "v(outleft)", "v(outright)"))
HOLD_CURVES = ("hold_curves.txt", ("v-sweep", "v(outleft)", "v(outright)"))
WRITE_CURVES = [(f"wm_curves_side{side}.txt", ("v-sweep", "v(xcell.q)", "v(xcell.qb)")) for side in (0, 1)]

COLOURS = ("#1f5fa8", "#d0561b", "#2c8c3c", "#8a3fa0", "#9a7a10", "#b0304a")


class InputError(Exception):
    """A missing or garbled input."""


def say(text):
    print(f"datasheet: {text}", flush=True)


# ----------------------------------------------------------------------
# specification
# ----------------------------------------------------------------------

@dataclass
class Limits:
    corners: dict
    rows: dict


def read_limits(path):
    """Corners, with their supplies and temperature, and the rows of a limits file."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    corners = {}
    for corner in data.get("corner", []):
        try:
            conditions = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
            conditions.update({name: float(value) for name, value in corner.get("params", {}).items()})
            corners[corner["name"]] = conditions
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: corner {corner.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise InputError(f"{path}: no corners")
    rows = {row["name"]: row for row in data.get("spec", []) if "name" in row}
    return Limits(corners, rows)


def margin_bound(limits, name):
    row = limits.rows.get(name)
    if row is None:
        raise InputError(f"the limits have no row {name}")
    if "min" not in row:
        raise InputError(f"row {name} has no lower limit")
    return float(row["min"]), row.get("unit", "")


# ----------------------------------------------------------------------
# spec/values.csv
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: tuple
    sample: int | None
    statistic: str
    value: float
    unit: str
    netlist: str


def parse_where(where, corners):
    """Corner, conditions, sample and statistic of a values.csv 'where' field.

    The forms are 'tt', 'tt vdd=0.8 vmax=1.14', 'tt sample 3' and
    'tt vdd=1.1 vmax=1.14, 3sigma of 40 samples'."""
    head, _, statistic = where.partition(", ")
    words = head.split()
    if not words or words[0] not in corners:
        raise InputError(f"'{where}' names no known corner")
    conditions = []
    sample = None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
            continue
        name, equals, number = word.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z]\w*", name):
            raise InputError(f"'{where}': unreadable condition '{word}'")
        try:
            conditions.append((name, float(number)))
        except ValueError:
            raise InputError(f"'{where}': {name} is not a number") from None
    return words[0], tuple(conditions), sample, statistic.strip()


def read_values(path, corners):
    """Every row of a run's spec/values.csv."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path} line {number}: {len(fields)} fields, need {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row:
            raise InputError(f"{path} line {number}: no row name")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path} line {number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path} line {number}: value '{text}' is not finite")
        try:
            corner, conditions, sample, statistic = parse_where(where, corners)
        except InputError as error:
            raise InputError(f"{path} line {number}: {error}") from None
        values.append(Value(row, corner, conditions, sample, statistic, value, unit, netlist))
    return values


def worst_by_corner(values, row, lower_bound=True):
    """The worst value of one row at each corner: the least against a lower limit, else the greatest."""
    pick = min if lower_bound else max
    worst = {}
    for value in values:
        if value.row != row:
            continue
        worst[value.corner] = pick(worst[value.corner], value.value) if value.corner in worst else value.value
    return worst


# ----------------------------------------------------------------------
# model tables
# ----------------------------------------------------------------------

@dataclass
class Table:
    path: pathlib.Path
    corner: str
    vdd: list
    temp: list
    figures: dict = field(default_factory=dict)

    def at(self, name, vdd_index, temp_index):
        return self.figures[name][vdd_index * len(self.temp) + temp_index]


def read_table(path):
    """A model tables file: figures over VDD in axis order and, within each VDD, over temperature."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, rest = words[0], words[1:]
        if keyword not in TABLE_KEYWORDS:
            raise InputError(f"{path} line {number}: unknown keyword {keyword}")
        if keyword in found:
            raise InputError(f"{path} line {number}: {keyword} given twice")
        if keyword == "corner":
            if len(rest) != 1:
                raise InputError(f"{path} line {number}: corner needs one name")
            found[keyword] = rest[0]
            continue
        try:
            numbers = [float(word) for word in rest]
        except ValueError as error:
            raise InputError(f"{path} line {number}: {error}") from None
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise InputError(f"{path} line {number}: {keyword} has no values or one that is not finite")
        found[keyword] = numbers

    missing = [keyword for keyword in TABLE_KEYWORDS if keyword not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    for axis in TABLE_AXES:
        points = found[axis]
        if len(points) < 2 or any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise InputError(f"{path}: {axis} must hold two or more rising values")
    count = len(found["vdd_v"]) * len(found["temp_c"])
    for name in TABLE_FIGURES:
        if len(found[name]) != count:
            raise InputError(f"{path}: {name} has {len(found[name])} values, need {count}")
        if not all(value > 0 for value in found[name]):
            raise InputError(f"{path}: {name} has a value that is not positive")
    return Table(path, found["corner"], found["vdd_v"], found["temp_c"],
                 {name: found[name] for name in TABLE_FIGURES})


# ----------------------------------------------------------------------
# run folders and curves
# ----------------------------------------------------------------------

def parse_folder(name, corners):
    """Corner, conditions and sample of a run folder's name, as tt_vdd_0.8_vmax_1.14_sample_3."""
    corner = max((known for known in corners if name == known or name.startswith(known + "_")),
                 key=len, default=None)
    if corner is None:
        return None
    words = name[len(corner):].split("_")[1:]
    if len(words) % 2:
        return None
    conditions, sample = {}, None
    for key, text in zip(words[::2], words[1::2]):
        try:
            if key == "sample":
                sample = int(text)
            else:
                conditions[key] = float(text)
        except ValueError:
            return None
    return corner, conditions, sample


@dataclass
class RunFolder:
    path: pathlib.Path
    bench: str
    corner: str
    conditions: dict


def nominal_folder(runs, filename, corner, corners):
    """The one run folder without mismatch at the corner whose deck wrote filename."""
    found = []
    for run in runs:
        for folder in sorted((pathlib.Path(run) / "spec").glob(f"*/{corner}*/{filename}")):
            parsed = parse_folder(folder.parent.name, corners)
            if parsed and parsed[0] == corner and parsed[2] is None:
                found.append(RunFolder(folder.parent, folder.parent.parent.name, corner, parsed[1]))
    if not found:
        raise InputError(f"no run without mismatch at {corner} left {filename} in {', '.join(map(str, runs))}")
    if len(found) > 1:
        raise InputError(f"{len(found)} runs at {corner} left {filename}: "
                         + ", ".join(str(item.path) for item in found))
    return found[0]


def read_named_curves(path, names):
    """Sweep and two columns of an ngspice wrdata file, whose header must name exactly these vectors."""
    path = pathlib.Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if tuple(header) != tuple(names):
        raise InputError(f"{path}: header {' '.join(header) or '(empty)'}, need {' '.join(names)}")
    try:
        return butterfly.read_curves(path)
    except butterfly.CurveError as error:
        raise InputError(str(error)) from None


def write_flip(sweep, q, qb, side):
    """Wordline voltage at which a write overturns the cell, as benches/wm.sp takes it.

    Side 0 writes a 0 into Q, so the cell holds while Q is above QB; side 1
    writes into QB. The cell must start held and flip exactly once."""
    held = [(high > low) for high, low in (zip(q, qb) if side == 0 else zip(qb, q))]
    if not held[0]:
        raise InputError(f"side {side}: the cell does not start in the value to overturn")
    changes = sum(1 for before, after in zip(held, held[1:]) if before != after)
    if changes != 1:
        raise InputError(f"side {side}: {changes} changes of the cell's value, need one flip")
    return sweep[held.index(False)]


# ----------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------

@dataclass
class Series:
    points: list
    colour: str
    label: str = ""
    dashed: bool = False
    markers: bool = False
    width: float = 1.8


@dataclass
class Chart:
    title: str
    xlabel: str
    ylabel: str
    xrange: tuple
    yrange: tuple
    log_y: bool = False
    series: list = field(default_factory=list)
    # (value, colour, label)
    hlines: list = field(default_factory=list)
    vlines: list = field(default_factory=list)
    # (x, y, text, colour), in data coordinates
    notes: list = field(default_factory=list)
    # (x, height, width, colour) in data coordinates
    bars: list = field(default_factory=list)
    # dimension lines (x, y, width, text, colour) in data coordinates
    spans: list = field(default_factory=list)
    # categories on the x axis in place of numbers: (x, label)
    categories: list = field(default_factory=list)
    legend: str = "upper right"
    source: list = field(default_factory=list)
    # a square plot area, with the legend and these lines beside it
    square: bool = False
    side: list = field(default_factory=list)


# plot area margins in pixels; Series widths and marker sizes are in pixels too
LEFT, RIGHT, TOP, BOTTOM = 72, 18, 34, 84
DPI = 100
POINTS = 72 / DPI


def padded(low, high, share=0.05):
    span = high - low if high > low else max(abs(high), 1.0)
    return low - span * share, high + span * share


def tick_text(value, _position=None):
    return f"{value:g}"


def load_matplotlib():
    """Figure, Agg canvas and ticker of matplotlib; a missing matplotlib fails the drawing."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import ticker
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError as error:
        raise InputError(f"cannot draw: matplotlib is not installed ({error}); "
                         "install it with python3 -m pip install matplotlib") from None
    return Figure, FigureCanvasAgg, ticker


def check_ranges(chart):
    for axis, (low, high) in (("x", chart.xrange), ("y", chart.yrange)):
        if not high > low:
            raise InputError(f"{chart.title}: empty {axis} axis range {low:g} to {high:g}")
    if chart.log_y and chart.yrange[0] <= 0:
        raise InputError(f"{chart.title}: logarithmic y axis from {chart.yrange[0]:g}")


def figure(chart):
    """The chart as a matplotlib figure of WIDTH_PX by HEIGHT_PX pixels on the Agg canvas."""
    Figure, FigureCanvasAgg, ticker = load_matplotlib()
    check_ranges(chart)
    picture = Figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, facecolor="white")
    FigureCanvasAgg(picture)

    # plot area
    height = HEIGHT_PX - TOP - BOTTOM
    width = height if chart.square else WIDTH_PX - LEFT - RIGHT
    axes = picture.add_axes((LEFT / WIDTH_PX, BOTTOM / HEIGHT_PX, width / WIDTH_PX, height / HEIGHT_PX))
    if chart.log_y:
        axes.set_yscale("log")
    axes.set_xlim(*chart.xrange)
    axes.set_ylim(*chart.yrange)
    axes.set_axisbelow(True)
    axes.grid(True, color="#e2e2e2", linewidth=0.7)
    axes.tick_params(labelsize=8, length=3)

    # ticks
    steps = [1, 2, 2.5, 5, 10]
    if chart.categories:
        axes.set_xticks([value for value, _ in chart.categories], [label for _, label in chart.categories])
    else:
        axes.xaxis.set_major_locator(ticker.MaxNLocator(nbins=6, steps=steps))
        axes.xaxis.set_major_formatter(ticker.FuncFormatter(tick_text))
    if chart.log_y:
        axes.yaxis.set_major_locator(ticker.LogLocator(base=10))
        axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    else:
        axes.yaxis.set_major_locator(ticker.MaxNLocator(nbins=6, steps=steps))
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(tick_text))

    # bars, limit lines and curves
    for x, top, bar_width, colour in chart.bars:
        base = chart.yrange[0]
        axes.bar(x, top - base, bar_width, bottom=base, color=colour, linewidth=0)
    handles = []
    for series in chart.series:
        xs, ys = zip(*series.points) if series.points else ((), ())
        line, = axes.plot(xs, ys, color=series.colour, linewidth=series.width * POINTS,
                          linestyle="--" if series.dashed else "-", solid_joinstyle="round",
                          marker="o" if series.markers else None, markersize=6.4 * POINTS, markeredgewidth=0)
        if series.label:
            handles.append((line, series.label))
    for value, colour, label in chart.hlines:
        line = axes.axhline(value, color=colour, linewidth=1.2, linestyle="--")
        if label:
            handles.append((line, label))
    for value, colour, label in chart.vlines:
        line = axes.axvline(value, color=colour, linewidth=1.2, linestyle="--")
        if label:
            handles.append((line, label))

    # labels
    axes.set_title(chart.title, loc="left", fontsize=10)
    axes.set_xlabel(chart.xlabel, fontsize=9)
    axes.set_ylabel(chart.ylabel, fontsize=9)

    # notes and dimension lines in data coordinates
    for x, y, text, colour in chart.notes:
        axes.text(x, y, text, fontsize=8, color=colour, ha="left", va="baseline")
    for x, y, span, text, colour in chart.spans:
        axes.plot((x, x + span), (y, y), color=colour, linewidth=1.2 * POINTS, marker="|",
                  markersize=7, markeredgewidth=1.0)
        axes.annotate(text, (x + span / 2, y), xytext=(0, 3), textcoords="offset points",
                      fontsize=8, color=colour, ha="center", va="bottom")

    # legend, beside a square plot area
    legend = None
    if handles:
        style = dict(fontsize=8, framealpha=0.85, edgecolor="#999999", fancybox=False, handlelength=2.2)
        if chart.square:
            anchor = ((LEFT + width + 14) / WIDTH_PX, 1 - TOP / HEIGHT_PX)
            legend = axes.legend(*zip(*handles), loc="upper left", bbox_to_anchor=anchor,
                                 bbox_transform=picture.transFigure, borderaxespad=0, **style)
        else:
            legend = axes.legend(*zip(*handles), loc=chart.legend, **style)

    # lines beside a square plot, below its legend
    if chart.side:
        if legend is not None:
            below = legend.get_window_extent(picture.canvas.get_renderer()).y0 - 12
        else:
            below = HEIGHT_PX - TOP - 12
        picture.text((LEFT + width + 16) / WIDTH_PX, below / HEIGHT_PX, "\n".join(chart.side),
                     fontsize=8, ha="left", va="top", linespacing=1.6)

    # source, in the lower right corner of every picture
    picture.text(1 - 6 / WIDTH_PX, 5 / HEIGHT_PX, "\n".join(chart.source), fontsize=6.5, color="#555555",
                 ha="right", va="bottom", multialignment="right")
    return picture


def picture_texts(picture):
    """Every text of a figure, its axes' texts and legend included."""
    return [text.get_text() for text in picture.findobj(lambda artist: hasattr(artist, "get_text"))]


def render(chart, path):
    """Draw a chart into a PNG; the PNG's comment names this script and its source."""
    comment = f"Generated by {SCRIPT}; " + "; ".join(chart.source)
    picture = figure(chart)
    path.parent.mkdir(parents=True, exist_ok=True)
    # no software version, so that the same inputs give the same file
    picture.savefig(path, dpi=DPI, facecolor="white", metadata={"Comment": comment, "Software": None})
    if not path.is_file():
        raise InputError(f"matplotlib wrote no {path}")
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise InputError(f"{path} is {size} bytes, over {MAX_BYTES}")
    say(f"wrote {path} ({size / 1000:.1f} kB)")


# ----------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------

def source_lines(what, run_label):
    return [f"generated from {what}", f"run: {run_label}"]


TIME_CHARTS = {
    "tacc_ns": ("Read access time", "access time (ns)", "read path of the extracted column"),
    "twake_ns": ("Wake-up, RET fall to first read", "wake-up time (ns)", "selector run plus the read path of the extracted column"),
}


def time_chart(table, figure, run_label):
    """One of the table's times against VDD, a line for each temperature."""
    title, label, source = TIME_CHARTS[figure]
    points = [[(vdd, table.at(figure, vdd_index, temp_index)) for vdd_index, vdd in enumerate(table.vdd)]
              for temp_index in range(len(table.temp))]
    top = max(value for series in points for _, value in series)
    chart = Chart(f"{title}, corner {table.corner}", "VDD (V)", label,
                  padded(table.vdd[0], table.vdd[-1]), (0.0, top * 1.15), legend="upper right",
                  source=source_lines(f"model tables {table.path.name} ({source})", run_label))
    for index, (temp, series) in enumerate(zip(table.temp, points)):
        chart.series.append(Series(series, COLOURS[index % len(COLOURS)], f"{temp:g} C", markers=True))
    return chart


def retention_chart(table, run_label):
    values = table.figures["iret_ua"]
    low, high = min(values), max(values)
    chart = Chart(f"Retention current, corner {table.corner}", "temperature (C)", "retention current (uA)",
                  padded(table.temp[0], table.temp[-1]),
                  (10 ** math.floor(math.log10(low)), 10 ** math.ceil(math.log10(high) + 1e-9)), log_y=True,
                  legend="upper left",
                  source=source_lines(f"model tables {table.path.name} (block runs, extracted column)", run_label))
    for vdd_index, vdd in enumerate(table.vdd):
        series = [(temp, table.at("iret_ua", vdd_index, temp_index)) for temp_index, temp in enumerate(table.temp)]
        chart.series.append(Series(series, COLOURS[vdd_index % len(COLOURS)], f"VDD {vdd:g} V", markers=True))
    return chart


def butterfly_chart(folder, curves, title, supply_name, limits, run_label):
    filename, names = curves
    sweep, left, right = read_named_curves(folder.path / filename, names)
    try:
        q_high, q_low = butterfly.noise_margin(sweep, left, right)
    except butterfly.CurveError as error:
        raise InputError(f"{folder.path / filename}: {error}") from None
    supply = folder_conditions(folder, limits)[supply_name]
    say(f"{folder.path / filename}: {len(sweep)} points, lobes {q_high * 1e3:.1f} and {q_low * 1e3:.1f} mV")
    span = padded(0.0, supply, 0.03)
    chart = Chart(f"{title}, {folder.corner} without mismatch", "Q (V)", "QB (V)", span, span, square=True,
                  source=source_lines(f"schematic bitcell, {folder.bench}/{folder.path.name}", run_label))
    chart.series.append(Series(list(zip(left, sweep)), COLOURS[0], "Q from QB"))
    chart.series.append(Series(list(zip(sweep, right)), COLOURS[1], "QB from Q"))
    conditions = folder_conditions(folder, limits)
    chart.side = [f"noise margin {min(q_high, q_low) * 1e3:.1f} mV",
                  f"lobe Q high {q_high * 1e3:.1f} mV",
                  f"lobe Q low {q_low * 1e3:.1f} mV",
                  "",
                  f"{supply_name.upper()} {supply:g} V, VDD {conditions['vdd']:g} V",
                  f"{conditions['temp']:g} C"]
    return chart, min(q_high, q_low)


def folder_conditions(folder, limits):
    """Supplies and temperature of a run: its corner's, then those its folder name sets."""
    conditions = dict(limits.corners[folder.corner])
    conditions.update(folder.conditions)
    return conditions


def write_chart(folders, limits, run_label):
    """Q and QB against the wordline for both sides of a write, with the flip points and VMAX."""
    vmax = folder_conditions(folders[0], limits)["vmax"]
    chart = Chart(f"Write margin sweep, {folders[0].corner} without mismatch", "wordline (V)", "storage node (V)",
                  (0.0, 0.0), (0.0, 0.0), legend="upper left",
                  source=source_lines(f"schematic bitcell, {folders[0].bench}/{folders[0].path.name}", run_label))
    margins, flips, top, stop = [], [], 0.0, 0.0
    for side, (folder, (filename, names)) in enumerate(zip(folders, WRITE_CURVES)):
        sweep, q, qb = read_named_curves(folder.path / filename, names)
        try:
            flip = write_flip(sweep, q, qb, side)
        except InputError as error:
            raise InputError(f"{folder.path / filename}: {error}") from None
        margins.append(vmax - flip)
        say(f"{folder.path / filename}: {len(sweep)} points, flips at {flip:.3f} V, margin {(vmax - flip) * 1e3:.0f} mV")
        colour = COLOURS[side]
        written = "Q" if side == 0 else "QB"
        chart.series.append(Series(list(zip(sweep, q)), colour, f"0 into {written}: Q", dashed=False))
        chart.series.append(Series(list(zip(sweep, qb)), colour, f"0 into {written}: QB", dashed=True, width=1.4))
        flips.append(flip)
        top = max(top, max(q), max(qb))
        stop = max(stop, sweep[-1])
    chart.vlines.append((vmax, "#000000", f"VMAX {vmax:g} V"))
    chart.xrange = (0.0, stop)
    chart.yrange = (0.0, top * 1.45)
    for side, flip in enumerate(flips):
        chart.spans.append((flip, top * (1.12 + 0.14 * side), vmax - flip,
                            f"{(vmax - flip) * 1e3:.0f} mV", COLOURS[side]))
    return chart, min(margins)


def margin_chart(values, limits, run_label):
    """Worst value of each margin row at each corner, against its limit."""
    corners = list(limits.corners)
    width = 0.8 / len(MARGIN_ROWS)
    found = {}
    for row in MARGIN_ROWS:
        found[row] = worst_by_corner(values, row)
        if not found[row]:
            raise InputError(f"values.csv has no row {row}")
    present = [corner for corner in corners if any(corner in found[row] for row in MARGIN_ROWS)]
    netlists = sorted({value.netlist for value in values if value.row in MARGIN_ROWS})
    top = max(max(found[row].values()) for row in MARGIN_ROWS)
    chart = Chart("Cell margins, worst of each corner", "corner", "margin (mV)",
                  (-0.6, len(present) - 0.4), (0.0, top * 1.55), legend="upper right",
                  categories=[(index, corner) for index, corner in enumerate(present)],
                  source=source_lines(f"spec/values.csv, schematic bitcell ({', '.join(netlists)})", run_label))
    for row_index, row in enumerate(MARGIN_ROWS):
        bound, unit = margin_bound(limits, row)
        colour = COLOURS[row_index]
        for index, corner in enumerate(present):
            if corner in found[row]:
                middle = index + (row_index - 1) * width
                chart.bars.append((middle, found[row][corner], width * 0.9, colour))
                chart.notes.append((middle - width * 0.4, found[row][corner] + top * 0.02,
                                    f"{found[row][corner]:.0f}", "#333333"))
        chart.hlines.append((bound, colour, f"{row} limit {bound:g} {unit}"))
        say(f"{row}: " + ", ".join(f"{corner} {found[row][corner]:.1f}" for corner in present if corner in found[row]))
    statistics = sorted({value.statistic for value in values if value.row in MARGIN_ROWS and value.statistic})
    chart.notes.append((-0.5, top * 1.45, "worst of " + (", ".join(statistics) or "each run"), "#333333"))
    return chart


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and the model tables.")
    parser.add_argument("--run", action="append", help=f"run folder holding spec/ (default {DEFAULT_RUN}); repeat to join runs")
    parser.add_argument("--tables", action="append", help="model tables file; repeat for each corner "
                        f"(default {', '.join(DEFAULT_TABLES)})")
    parser.add_argument("--limits", default=DEFAULT_LIMITS, help="limits file with the corners and margin rows")
    parser.add_argument("--corner", default="tt", help="corner of the curves (default tt)")
    parser.add_argument("--label", help="name of the run printed on each plot (default: the run folders)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs (default doc/plots)")
    return parser.parse_args(argv)


def plots(options):
    runs = [pathlib.Path(run) for run in options.run or [DEFAULT_RUN]]
    tables = [pathlib.Path(path) for path in options.tables or DEFAULT_TABLES]
    out = pathlib.Path(options.out)
    run_label = options.label or ", ".join(str(run) for run in runs)

    # drawing library, before any input is read
    load_matplotlib()

    # specification
    say(f"reading {options.limits}")
    limits = read_limits(options.limits)
    if options.corner not in limits.corners:
        raise InputError(f"corner {options.corner} is not in {options.limits}")

    # model tables
    charts = []
    for path in tables:
        say(f"reading {path}")
        table = read_table(path)
        charts.append((f"access_time_{table.corner}.png", time_chart(table, "tacc_ns", run_label)))
        charts.append((f"wake_time_{table.corner}.png", time_chart(table, "twake_ns", run_label)))
        charts.append((f"retention_current_{table.corner}.png", retention_chart(table, run_label)))

    # margin rows
    values = []
    for run in runs:
        path = run / "spec" / "values.csv"
        say(f"reading {path}")
        values += read_values(path, limits.corners)
    charts.append(("margins.png", margin_chart(values, limits, run_label)))

    # cell curves without mismatch
    corners = list(limits.corners)
    read = nominal_folder(runs, READ_CURVES[0], options.corner, corners)
    chart, _ = butterfly_chart(read, READ_CURVES, "Read butterfly", "vmax", limits, run_label)
    charts.append(("read_butterfly.png", chart))
    hold = nominal_folder(runs, HOLD_CURVES[0], options.corner, corners)
    chart, _ = butterfly_chart(hold, HOLD_CURVES, "Hold butterfly", "vret", limits, run_label)
    charts.append(("hold_butterfly.png", chart))
    write = [nominal_folder(runs, filename, options.corner, corners) for filename, _ in WRITE_CURVES]
    if write[0].path != write[1].path:
        raise InputError(f"the two sides of the write sweep come from different runs: {write[0].path}, {write[1].path}")
    chart, _ = write_chart(write, limits, run_label)
    charts.append(("write_margin_sweep.png", chart))

    # pictures, only once every input has been read
    for name, chart in charts:
        render(chart, out / name)
    return len(charts)


def main(argv=None):
    options = arguments(argv)
    try:
        count = plots(options)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    say(f"{count} plots in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
