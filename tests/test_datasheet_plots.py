# test_datasheet_plots: readers and plots of the datasheet

import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
MODEL_CASES = ROOT / "tests" / "cases" / "model"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLY = 1.2
STEP = 0.001


def curve_text(names, rows):
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def step_butterfly(folder, filename, supply, left_trip, right_trip):
    """Half-cells that switch at one input voltage each, swept from 0 to the supply."""
    count = round(supply / STEP)
    rows = []
    for index in range(count + 1):
        vin = index * STEP
        rows.append((vin, supply if vin < left_trip else 0.0, supply if vin < right_trip else 0.0))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / filename).write_text(curve_text(("v-sweep", "v(outleft)", "v(outright)"), rows))


def write_sweep(folder, side, flip, supply=1.1, stop=1.5):
    """A cell at the supply that holds until the wordline reaches flip, then takes the written value."""
    count = round(stop / STEP)
    rows = []
    for index in range(count + 1):
        wordline = index * STEP
        held = wordline < flip
        high, low = (supply, 0.0) if held else (0.0, supply)
        q, qb = (high, low) if side == 0 else (low, high)
        rows.append((wordline, q, qb))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"wm_curves_side{side}.txt").write_text(curve_text(("v-sweep", "v(xcell.q)", "v(xcell.qb)"), rows))


def fake_run(root, read_trips=(0.4, 0.7), write_flips=(0.90, 0.95)):
    """A run folder as signoff leaves it: values.csv, mismatch samples and runs without mismatch."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text((CASES / "values.csv").read_text())
    step_butterfly(spec / "rsnm" / "tt_vdd_1.1_vmax_1.14_sample_1", "rsnm_curves.txt", 1.14, 0.5, 0.5)
    step_butterfly(spec / "rsnm_curve" / "tt", "rsnm_curves.txt", SUPPLY, *read_trips)
    step_butterfly(spec / "hold_curve" / "tt", "hold_curves.txt", 0.7, 0.3, 0.35)
    for side, flip in enumerate(write_flips):
        write_sweep(spec / "wm_curve" / "tt", side, flip)
    return root


@pytest.fixture(scope="module")
def limits():
    return plots.read_limits(CASES / "limits.toml")


@pytest.fixture(scope="module")
def values(limits):
    return plots.read_values(CASES / "values.csv", limits.corners)


# ----------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------

def test_values_rows(values):
    print(f"{len(values)} rows read")
    assert len(values) == 16
    first = values[1]
    assert (first.row, first.corner, first.conditions, first.sample) == ("read_snm", "tt", (("vdd", 1.1), ("vmax", 1.14)), None)
    assert (first.statistic, first.value, first.unit, first.netlist) == ("3sigma of 40 samples", 230.0, "mV", "configured")
    assert (values[0].row, values[0].conditions, values[0].sample, values[0].statistic) == ("function", (), None, "")
    mismatch = [value for value in values if value.row == "read_mismatch"][0]
    assert (mismatch.corner, mismatch.sample) == ("tt", 7)


@pytest.mark.parametrize("where, expected", [
    ("tt", ("tt", (), None, "")),
    ("ss_cold vdd=0.8", ("ss_cold", (("vdd", 0.8),), None, "")),
    ("tt sample 3", ("tt", (), 3, "")),
    ("ff_hot temp=125 vret=0.665, 3sigma of 40 samples",
     ("ff_hot", (("temp", 125.0), ("vret", 0.665)), None, "3sigma of 40 samples")),
])
def test_where_forms(where, expected):
    assert plots.parse_where(where, CORNERS) == expected


@pytest.mark.parametrize("where", ["slow_warm vdd=0.8", "", "tt vdd", "tt vdd=abc", "tt sample", "tt 1.1"])
def test_where_garbled(where):
    with pytest.raises(plots.InputError):
        plots.parse_where(where, CORNERS)


def test_worst_in_both_orders(values):
    expected = {"read_snm": {"tt": 230.0, "ss_cold": 180.0},
                "write_margin": {"tt": 285.0, "ss_cold": 150.0},
                "hold_margin": {"tt": 215.0, "ff_hot": 90.0}}
    for row, worst in expected.items():
        assert plots.worst_by_corner(values, row) == worst
        assert plots.worst_by_corner(list(reversed(values)), row) == worst


def test_worst_against_an_upper_limit(values):
    later = [plots.Value("access_time", "ss_cold", (), None, "", 12.5, "ns", "configured")]
    assert plots.worst_by_corner(values + later, "access_time", lower_bound=False) == {"ss_cold": 12.5}
    assert plots.worst_by_corner(later + values, "access_time", lower_bound=False) == {"ss_cold": 12.5}
    assert plots.worst_by_corner(values + later, "access_time") == {"ss_cold": 11.5}


@pytest.mark.parametrize("name, message", [
    ("values_letter.csv", "is not a number"),
    ("values_nan.csv", "is not finite"),
    ("values_header.csv", "header"),
    ("values_corner.csv", "no known corner"),
    ("values_fields.csv", "4 fields"),
    ("values_missing.csv", "cannot read"),
])
def test_values_garbled_or_missing(limits, name, message):
    with pytest.raises(plots.InputError, match=message):
        plots.read_values(CASES / name, limits.corners)


# ----------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------

def test_limits(limits):
    assert list(limits.corners) == CORNERS
    assert limits.corners["ss_cold"] == {"vdd": 0.8, "temp": -40.0, "vmax": 1.14, "vret": 0.665}
    assert plots.margin_bound(limits, "write_margin") == (120.0, "mV")
    assert plots.margin_bound(limits, "hold_margin") == (60.0, "mV")


def test_limits_missing_or_garbled(limits, tmp_path):
    with pytest.raises(plots.InputError, match="no row"):
        plots.margin_bound(limits, "access_time")
    with pytest.raises(plots.InputError, match="cannot read"):
        plots.read_limits(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text((CASES / "limits.toml").read_text().replace("vdd = 0.8", "vdd = 0,8"))
    with pytest.raises(plots.InputError):
        plots.read_limits(broken)


# ----------------------------------------------------------------------
# model tables
# ----------------------------------------------------------------------

def test_table_known_answers():
    table = plots.read_table(MODEL_CASES / "grid.tab")
    assert (table.corner, table.vdd, table.temp) == ("madeup", [0.8, 0.9, 1.0, 1.1], [-40.0, 27.0, 125.0])
    assert table.at("tacc_ns", 1, 1) == 7.0
    assert table.at("tacc_ns", 2, 2) == 6.0
    assert table.at("tacc_ns", 0, 2) == 12.0
    assert table.at("twake_ns", 1, 1) == 25.5
    assert table.at("iret_ua", 3, 2) == 8.0
    assert table.at("iret_ua", 0, 0) == 0.5


@pytest.mark.parametrize("path, message", [
    (MODEL_CASES / "garbled.tab", "25,5"),
    (MODEL_CASES / "short.tab", "iret_ua has 11 values, need 12"),
    (CASES / "table_falling.tab", "vdd_v must hold"),
    (CASES / "table_twice.tab", "tacc_ns given twice"),
    (CASES / "table_missing.tab", "cannot read"),
])
def test_table_garbled_or_missing(path, message):
    with pytest.raises(plots.InputError, match=message):
        plots.read_table(path)


def test_table_chart_series():
    table = plots.read_table(MODEL_CASES / "grid.tab")
    chart = plots.time_chart(table, "tacc_ns", "test run")
    assert [series.label for series in chart.series] == ["-40 C", "27 C", "125 C"]
    assert chart.series[1].points == [(0.8, 10.0), (0.9, 7.0), (1.0, 5.0), (1.1, 4.0)]
    wake = plots.time_chart(table, "twake_ns", "test run")
    assert wake.series[2].points == [(0.8, 30.0), (0.9, 27.0), (1.0, 24.5), (1.1, 22.5)]
    retention = plots.retention_chart(table, "test run")
    assert retention.series[3].points == [(-40.0, 0.9), (27.0, 2.0), (125.0, 8.0)]


# ----------------------------------------------------------------------
# run folders and curves
# ----------------------------------------------------------------------

def test_folder_names():
    assert plots.parse_folder("tt", CORNERS) == ("tt", {}, None)
    sampled = plots.parse_folder("ss_cold_vdd_0.8_vmax_1.14_sample_12", ["ss", "ss_cold"])
    assert sampled == ("ss_cold", {"vdd": 0.8, "vmax": 1.14}, 12)
    assert plots.parse_folder("ff_hot_temp_125", CORNERS) == ("ff_hot", {"temp": 125.0}, None)
    assert plots.parse_folder("slow_warm", CORNERS) is None
    assert plots.parse_folder("tt_vdd", CORNERS) is None


def test_nominal_folder(tmp_path):
    run = fake_run(tmp_path / "run")
    folder = plots.nominal_folder([run], "rsnm_curves.txt", "tt", CORNERS)
    assert (folder.bench, folder.path.name, folder.conditions) == ("rsnm_curve", "tt", {})

    # none, then two
    with pytest.raises(plots.InputError, match="no run without mismatch"):
        plots.nominal_folder([run], "rsnm_curves.txt", "ss_cold", CORNERS)
    step_butterfly(run / "spec" / "rsnm" / "tt", "rsnm_curves.txt", SUPPLY, 0.5, 0.5)
    with pytest.raises(plots.InputError, match="2 runs"):
        plots.nominal_folder([run], "rsnm_curves.txt", "tt", CORNERS)


def test_curve_reader(tmp_path):
    write_sweep(tmp_path, 0, 0.9)
    names = plots.WRITE_CURVES[0][1]
    sweep, q, qb = plots.read_named_curves(tmp_path / "wm_curves_side0.txt", names)
    assert len(sweep) == 1501
    assert (sweep[100], q[100], qb[100]) == (pytest.approx(0.1), 1.1, 0.0)
    assert (q[1000], qb[1000]) == (0.0, 1.1)


def test_curve_reader_garbled_or_missing(tmp_path):
    write_sweep(tmp_path, 0, 0.9)
    path = tmp_path / "wm_curves_side0.txt"
    with pytest.raises(plots.InputError, match="header"):
        plots.read_named_curves(path, ("v-sweep", "v(xcell.qb)", "v(xcell.q)"))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="line 21"):
        plots.read_named_curves(path, plots.WRITE_CURVES[0][1])
    with pytest.raises(plots.InputError, match="cannot read"):
        plots.read_named_curves(tmp_path / "absent.txt", plots.WRITE_CURVES[0][1])


def test_write_flip():
    sweep = [index * 0.01 for index in range(150)]
    q = [1.1 if wordline < 0.9 else 0.0 for wordline in sweep]
    qb = [0.0 if wordline < 0.9 else 1.1 for wordline in sweep]
    assert plots.write_flip(sweep, q, qb, 0) == pytest.approx(0.9)
    assert plots.write_flip(sweep, qb, q, 1) == pytest.approx(0.9)

    # wrong side, no flip, two flips
    with pytest.raises(plots.InputError, match="does not start"):
        plots.write_flip(sweep, q, qb, 1)
    with pytest.raises(plots.InputError, match="0 changes"):
        plots.write_flip(sweep, [1.1] * 150, [0.0] * 150, 0)
    with pytest.raises(plots.InputError, match="2 changes"):
        plots.write_flip(sweep, q[:120] + [1.1] * 30, qb[:120] + [0.0] * 30, 0)


@pytest.mark.parametrize("flips, sides", [((0.90, 0.95), (300, 250)), ((0.95, 0.90), (250, 300))])
def test_write_margin_in_both_orders(tmp_path, limits, flips, sides):
    run = fake_run(tmp_path / "run", write_flips=flips)
    folders = [plots.nominal_folder([run], filename, "tt", CORNERS) for filename, _ in plots.WRITE_CURVES]
    chart, worst = plots.write_chart(folders, limits, "test run")
    assert worst == pytest.approx(0.250)
    assert [span[3] for span in chart.spans] == [f"{sides[0]} mV", f"{sides[1]} mV"]
    assert chart.vlines[-1][0] == 1.2


def test_butterfly_lobes(tmp_path, limits):
    run = fake_run(tmp_path / "run")
    folder = plots.nominal_folder([run], "rsnm_curves.txt", "tt", CORNERS)
    chart, worst = plots.butterfly_chart(folder, plots.READ_CURVES, "Read butterfly", "vmax", limits, "test run")

    # step half-cells: lobe Q high is min(1.2 - 0.7, 0.4), lobe Q low min(0.7, 1.2 - 0.4)
    assert worst == pytest.approx(0.4, abs=0.003)
    assert chart.side[1].startswith("lobe Q high ") and float(chart.side[1].split()[3]) == pytest.approx(400, abs=3)
    assert chart.side[2].startswith("lobe Q low ") and float(chart.side[2].split()[3]) == pytest.approx(700, abs=3)
    assert chart.xrange == chart.yrange and chart.xrange[1] == pytest.approx(1.2 * 1.03)

    # Q on the x axis: at the sweep's start QB is 0, so the left half-cell drives Q high
    assert chart.series[0].points[0] == (1.2, 0.0)
    assert chart.series[1].points[0] == (0.0, 1.2)


def test_margin_bars(values, limits):
    chart = plots.margin_chart(values, limits, "test run")
    assert [label for _, label in chart.categories] == ["tt", "ss_cold", "ff_hot"]
    assert [height for _, height, _, _ in chart.bars] == [230.0, 180.0, 285.0, 150.0, 215.0, 90.0]
    assert [value for value, _, _ in chart.hlines] == [100.0, 120.0, 60.0]


def test_margin_row_missing(values, limits):
    with pytest.raises(plots.InputError, match="no row hold_margin"):
        plots.margin_chart([value for value in values if value.row != "hold_margin"], limits, "test run")


def test_picture_names_its_source(values, limits):
    picture = plots.figure(plots.margin_chart(values, limits, "run 42"))
    lines = [line for text in plots.picture_texts(picture) for line in text.splitlines()]
    assert any(line.startswith("generated from spec/values.csv") for line in lines)
    assert "run: run 42" in lines
    assert "Cell margins, worst of each corner" in lines
    assert "write_margin limit 120 mV" in lines
    assert (picture.get_figwidth() * picture.dpi, picture.get_figheight() * picture.dpi) == (600, 400)


def test_empty_axis_range(limits, values):
    chart = plots.margin_chart(values, limits, "test run")
    chart.yrange = (0.0, 0.0)
    with pytest.raises(plots.InputError, match="empty y axis range"):
        plots.figure(chart)


def test_same_inputs_same_file(tmp_path, values, limits):
    chart = plots.margin_chart(values, limits, "test run")
    plots.render(chart, tmp_path / "first.png")
    plots.render(chart, tmp_path / "second.png")
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


# ----------------------------------------------------------------------
# whole script
# ----------------------------------------------------------------------

def png_facts(path):
    raw = path.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", raw[16:24])
    comments = []
    offset = 8
    while offset < len(raw):
        length, kind = struct.unpack(">I4s", raw[offset:offset + 8])
        data = raw[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            comments.append(data.decode("latin-1"))
        elif kind == b"zTXt":
            keyword, _, packed = data.partition(b"\0")
            comments.append(keyword.decode("latin-1") + "\0" + zlib.decompress(packed[1:]).decode("latin-1"))
        elif kind == b"iTXt":
            keyword, _, rest = data.partition(b"\0")
            packed, rest = rest[0], rest[2:]
            text = rest.split(b"\0", 2)[2]
            text = zlib.decompress(text) if packed else text
            comments.append(keyword.decode("latin-1") + "\0" + text.decode("utf-8"))
        offset += 12 + length
    return width, height, len(raw), comments


def run_script(run, out, environment=None):
    command = [sys.executable, str(SCRIPT), "--run", str(run), "--limits", str(CASES / "limits.toml"),
               "--tables", str(MODEL_CASES / "grid.tab"), "--out", str(out), "--label", "test run"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120, env=environment)


def test_script_writes_every_plot(tmp_path):
    run = fake_run(tmp_path / "run")
    done = run_script(run, tmp_path / "plots")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in (tmp_path / "plots").glob("*.png"))
    assert names == ["access_time_madeup.png", "hold_butterfly.png", "margins.png", "read_butterfly.png",
                     "retention_current_madeup.png", "wake_time_madeup.png", "write_margin_sweep.png"]
    for name in names:
        width, height, size, comments = png_facts(tmp_path / "plots" / name)
        assert (width, height) == (600, 400)
        assert size < 60_000
        comment = [text for text in comments if text.startswith("Comment\0")]
        assert len(comment) == 1
        assert comment[0].startswith("Comment\0Generated by scripts/datasheet_plots.py; generated from ")
        assert comment[0].endswith("; run: test run")


@pytest.mark.parametrize("damage", ["hold curves", "values", "write side"])
def test_script_fails_on_missing_input(tmp_path, damage):
    run = fake_run(tmp_path / "run")
    target = {"hold curves": run / "spec" / "hold_curve" / "tt" / "hold_curves.txt",
              "values": run / "spec" / "values.csv",
              "write side": run / "spec" / "wm_curve" / "tt" / "wm_curves_side1.txt"}[damage]
    target.unlink()
    done = run_script(run, tmp_path / "plots")
    assert done.returncode == 1
    assert target.name in done.stderr
    assert not list((tmp_path / "plots").glob("*.png"))


def test_script_fails_without_matplotlib(tmp_path):
    run = fake_run(tmp_path / "run")

    # a matplotlib package that cannot be imported, ahead of the installed one
    blocked = tmp_path / "blocked" / "matplotlib"
    blocked.mkdir(parents=True)
    (blocked / "__init__.py").write_text('raise ImportError("no matplotlib here")\n')
    environment = dict(os.environ, PYTHONPATH=str(blocked.parent))
    done = run_script(run, tmp_path / "plots", environment)
    print(done.stderr)
    assert done.returncode == 1
    assert "matplotlib is not installed" in done.stderr
    assert "Traceback" not in done.stderr
    assert not list((tmp_path / "plots").glob("*.png"))
