"""Model bench: its parsing and arithmetic against known answers, with no simulator."""
import importlib.util
import math
import os
import pathlib

import numpy
import pytest

from measure import patterns

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

POINT = {"vdd": 1.1, "temp": 27.0, "vmax": 1.2, "vret": 0.7}
READ_NAMES = bench.CONDITIONS + ["errors", "tacc_one_ns", "tacc_zero_ns", "tacc_ns"]


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# figures from a log
# ----------------------------------------------------------------------

def test_figures_reads_the_echoed_values():
    values = bench.figures(case("read_good.log"), READ_NAMES)
    assert values["tacc_one_ns"] == pytest.approx(2.18918)
    assert values["tacc_zero_ns"] == pytest.approx(2.28262)
    assert values["tacc_ns"] == pytest.approx(2.28262)
    assert values["temp_c"] == 125.0
    assert values["errors"] == 0.0


def test_figures_takes_the_last_value_of_a_name():
    values = bench.figures("arrival = 1.0\nArrival = 3.5\n", ["arrival"])
    assert values["arrival"] == 3.5


def test_figures_refuses_a_garbled_value():
    with pytest.raises(bench.BenchError, match="tacc_ns = '2.28,262' is not a number"):
        bench.figures(case("read_garbled.log"), READ_NAMES)


def test_figures_refuses_a_missing_value():
    with pytest.raises(bench.BenchError, match="no value for tacc_zero_ns"):
        bench.figures(case("read_missing.log"), READ_NAMES)


@pytest.mark.parametrize("text", ["tacc_ns = nan\n", "tacc_ns = inf\n", "tacc_ns = \n"])
def test_figures_refuses_a_value_that_is_not_finite(text):
    with pytest.raises(bench.BenchError):
        bench.figures(text, ["tacc_ns"])


def test_spice_faults_finds_an_error_and_a_stop():
    text = "Circuit: x\nError: unknown subckt: xbclk clk\ndoAnalyses: TRAN:  Timestep too small\nerror = 0.1\n"
    assert bench.spice_faults(text) == ["Error: unknown subckt: xbclk clk", "doAnalyses: TRAN:  Timestep too small"]
    assert bench.spice_faults(case("read_good.log")) == []


def test_check_conditions_refuses_another_point():
    values = {"vdd_v": 1.1, "vmax_v": 1.2, "vret_v": 0.7, "temp_c": 27.0}
    bench.check_conditions(values, POINT, "here")
    with pytest.raises(bench.BenchError, match="vdd_v 1, not 1.1"):
        bench.check_conditions(dict(values, vdd_v=1.0), POINT, "here")
    with pytest.raises(bench.BenchError, match="temp_c"):
        bench.check_conditions(dict(values, temp_c=-40.0), POINT, "here")


# ----------------------------------------------------------------------
# read path
# ----------------------------------------------------------------------

def test_read_result_gives_the_worse_read():
    values = bench.figures(case("read_good.log"), READ_NAMES)
    assert bench.read_result(values, "here") == (0, pytest.approx(2.28262))


def test_read_result_counts_a_wrong_read_and_gives_no_time():
    values = bench.figures(case("read_wrong.log"), READ_NAMES)
    assert bench.read_result(values, "here") == (1, None)


def test_read_result_refuses_impossible_values():
    values = bench.figures(case("read_good.log"), READ_NAMES)
    with pytest.raises(bench.BenchError, match="3 wrong reads of 2"):
        bench.read_result(dict(values, errors=3.0), "here")
    with pytest.raises(bench.BenchError, match="not the worse"):
        bench.read_result(dict(values, tacc_ns=2.18918), "here")
    with pytest.raises(bench.BenchError, match="access times"):
        bench.read_result(dict(values, tacc_one_ns=0.0), "here")


def synthetic_waves(pattern, flip=None):
    """clk and Q of a macro that gives each read's word 3 ns after its CLK rise; flip spoils reads by index."""
    time = numpy.arange(0, len(pattern.cycles) * patterns.PERIOD_NS + 0.25, 0.25)
    reads = pattern.reads()
    word = numpy.full(time.shape, patterns.inverse(reads[0][1]))
    for index, (cycle, expect) in enumerate(reads):
        word[time >= patterns.rise_ns(cycle) + 3.0] = expect ^ (flip or {}).get(index, 0)
    waves = {"time": time, "clk": numpy.where(numpy.mod(time, patterns.PERIOD_NS) >= 10.0, 1.0, 0.0)}
    for bit in range(patterns.BITS):
        waves[f"q{bit}"] = ((word >> bit) & 1).astype(float)
    return waves


def test_wrong_reads_counts_reads_not_bits():
    pattern = patterns.access()
    assert bench.wrong_reads(synthetic_waves(pattern), pattern, 1.0) == 0
    # three bits of the second read and one of the third
    assert bench.wrong_reads(synthetic_waves(pattern, flip={1: 0b111, 2: 0x8000}), pattern, 1.0) == 2


# ----------------------------------------------------------------------
# wake-up
# ----------------------------------------------------------------------

def wake_values(**change):
    values = {"vcs_retention_v": 0.7, "vcs_end_v": 1.198, "vcs_peak_v": 1.2, "cell_low_v": 0.001,
              "cell_high_v": 1.199, "vcs_settle_ns": 1.25}
    values.update(change)
    return values


def test_wake_settle_gives_the_settling_time():
    assert bench.wake_settle(wake_values(), POINT, "here") == 1.25


@pytest.mark.parametrize("change, words", [
    ({"vcs_retention_v": 0.75}, "in retention"),
    ({"vcs_end_v": 1.18}, "VCS ends at 1.180 V"),
    ({"vcs_peak_v": 1.22}, "peak 1.220 V"),
    ({"cell_low_v": 0.2}, "lost its data"),
    ({"cell_high_v": 1.0}, "lost its data"),
    ({"vcs_settle_ns": -0.1}, "settled -0.1 ns"),
])
def test_wake_settle_refuses_a_bad_wake(change, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.wake_settle(wake_values(**change), POINT, "here")


# ----------------------------------------------------------------------
# retention current
# ----------------------------------------------------------------------

# one selector and fifteen columns, each drawing its own current on each pin
SELECTOR = {"vdd": -1e-6, "vmax": -2e-6, "vret": -3e-7}
COLUMN = {"vdd": -1e-8, "vmax": 0.0, "vret": -2e-8}


def leak_values(selector=SELECTOR, column=COLUMN, late=None):
    values = {}
    for block, currents in (("dr_vsel", selector), ("dr_column_wired", column)):
        for pin, current in currents.items():
            values[f"{block}_{pin}_early_a"] = current
            values[f"{block}_{pin}_late_a"] = (late or {}).get((block, pin), current)
    return values


@pytest.mark.parametrize("counts", [{"dr_vsel": 1, "dr_column_wired": 15}, {"dr_column_wired": 15, "dr_vsel": 1}])
def test_retention_current_weights_each_block_by_its_count(counts):
    # VDD 1 uA + 15 x 10 nA, VMAX 2 uA, VRET 0.3 uA + 15 x 20 nA
    assert bench.retention_current(leak_values(), counts, "here") == pytest.approx(3.75e-6, rel=1e-9)


def test_retention_current_tells_the_counts_apart():
    # the same blocks with their counts swapped
    counts = {"dr_vsel": 15, "dr_column_wired": 1}
    assert bench.retention_current(leak_values(), counts, "here") == pytest.approx(49.53e-6, rel=1e-9)


def test_retention_current_sums_each_pin_before_its_magnitude():
    # a column that gives 20 nA back into VRET cancels the selector's 0.3 uA there
    column = dict(COLUMN, vret=2e-8)
    counts = {"dr_vsel": 1, "dr_column_wired": 15}
    assert bench.retention_current(leak_values(column=column), counts, "here") == pytest.approx(3.15e-6, rel=1e-9)


def test_retention_current_refuses_a_current_still_moving():
    counts = {"dr_vsel": 1, "dr_column_wired": 15}
    # each column's VDD current goes from 10 nA to 20 nA: 150 nA of 3.9 uA
    late = {("dr_column_wired", "vdd"): -2e-8}
    with pytest.raises(bench.BenchError, match="most in dr_column_wired VDD"):
        bench.retention_current(leak_values(late=late), counts, "here")


def test_retention_current_lets_a_small_block_drift():
    counts = {"dr_vsel": 1, "dr_column_wired": 15}
    # each column's VRET current moves by a tenth: 30 nA of 3.9 uA, inside 2%
    late = {("dr_column_wired", "vret"): -2.2e-8}
    figure = bench.retention_current(leak_values(late=late), counts, "here")
    assert figure == pytest.approx(3.75e-6 + 15 * 1e-9, rel=1e-9)


def test_leak_names_cover_every_block_pin_and_half():
    names = bench.leak_names({"dr_vsel": 1, "dr_rowdec": 1})
    assert len(names) == 12
    assert "dr_rowdec_vret_late_a" in names and "dr_vsel_vdd_early_a" in names


def state_values(**change):
    values = {"selector_sret_b_v": 0.0, "selector_smax_b_v": 1.2, "selector_vnw_v": 1.2, "selector_live_v": 1.2,
              "column_vcs_v": 0.7, "wired_vcs_v": 0.699}
    values.update(change)
    return values


def test_retention_state_passes_a_live_selector():
    bench.retention_state(state_values(), POINT, "here")


@pytest.mark.parametrize("change, words", [
    ({"selector_live_v": 0.42}, "live latch at 0.420 V"),
    ({"selector_sret_b_v": 0.5}, "retention switch gate"),
    ({"selector_smax_b_v": 0.9}, "read switch gate"),
    ({"selector_vnw_v": 0.8}, "well at 0.800 V"),
    ({"wired_vcs_v": 1.2}, "schematic column's VCS"),
])
def test_retention_state_refuses_a_selector_out_of_retention(change, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.retention_state(state_values(**change), POINT, "here")


# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------

def table_values():
    tacc = [float(value) for value in range(1, 13)]
    twake = [value + 20.0 for value in tacc]
    iret = [value / 10 for value in tacc]
    return tacc, twake, iret


def test_table_text_writes_the_model_format():
    text = bench.table_text("tt", 1.2, 0.7, *table_values())
    lines = text.splitlines()
    assert "scripts/model_bench.py" in lines[0]
    rows = {line.split()[0]: line.split()[1:] for line in lines if not line.startswith("#")}
    assert rows["corner"] == ["tt"]
    assert rows["vdd_v"] == ["0.8", "0.9", "1", "1.1"]
    assert rows["temp_c"] == ["-40", "27", "125"]
    # VDD-major: the second value is 0.8 V at 27 C
    assert [float(value) for value in rows["tacc_ns"]] == table_values()[0]
    assert rows["twake_ns"][1] == "22"
    assert rows["iret_ua"][-1] == "1.2"


@pytest.mark.parametrize("figure", [0, 1, 2])
def test_table_text_refuses_a_wrong_count(figure):
    values = list(table_values())
    values[figure] = values[figure][:-1]
    name = ("tacc_ns", "twake_ns", "iret_ua")[figure]
    with pytest.raises(bench.BenchError, match=f"{name} has 11 values, not 12"):
        bench.table_text("tt", 1.2, 0.7, *values)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, None])
def test_table_text_refuses_a_value_that_is_not_positive(bad):
    tacc, twake, iret = table_values()
    tacc[5] = bad
    with pytest.raises(bench.BenchError, match="tacc_ns has a value that is not a positive number"):
        bench.table_text("tt", 1.2, 0.7, tacc, twake, iret)


def test_grid_points_run_vdd_major_and_keep_the_corner():
    points = bench.grid_points(POINT)
    assert len(points) == 12
    assert [(point["vdd"], point["temp"]) for point in points[:4]] == [(0.8, -40.0), (0.8, 27.0), (0.8, 125.0),
                                                                       (0.9, -40.0)]
    assert (points[-1]["vdd"], points[-1]["temp"]) == (1.1, 125.0)
    assert all(point["vmax"] == 1.2 and point["vret"] == 0.7 for point in points)
    assert POINT == {"vdd": 1.1, "temp": 27.0, "vmax": 1.2, "vret": 0.7}


# ----------------------------------------------------------------------
# macro netlist
# ----------------------------------------------------------------------

def test_macro_counts_counts_each_kind():
    assert bench.macro_counts(case("macro.sp")) == {"selector": 1, "column": 1, "column_wired": 3}


def test_macro_counts_of_the_macro():
    counts = bench.macro_counts((ROOT / "spice" / "dr_macro.sp").read_text())
    assert counts["dr_column"] == 1
    assert counts["dr_column_wired"] == 15
    assert counts["dr_vsel"] == counts["dr_rowdec"] == counts["dr_replica"] == counts["dr_vslice"] == 1


def test_macro_counts_refuses_a_netlist_without_blocks():
    with pytest.raises(bench.BenchError, match="places no subcircuit"):
        bench.macro_counts(case("macro_empty.sp"))
    with pytest.raises(bench.BenchError, match="no .subckt dr_macro"):
        bench.macro_counts(".subckt other A\n.ends other\n")


# ----------------------------------------------------------------------
# model replay and agreement
# ----------------------------------------------------------------------

def test_replay_result_gives_the_worst_access():
    assert bench.replay_result(case("replay_good.log"), 2, "here") == pytest.approx(2.288)


@pytest.mark.parametrize("name, words", [
    ("replay_garbled.log", "'2.28.80' is not a number"),
    ("replay_count.log", "1 reads measured, the pattern has 2"),
    ("replay_twice.log", "found 2"),
])
def test_replay_result_refuses_a_bad_log(name, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.replay_result(case(name), 2, "here")


def test_replay_result_refuses_no_result():
    with pytest.raises(bench.BenchError, match="found 0"):
        bench.replay_result("dr_macro_model: tables of corner tt\n", 2, "here")


@pytest.mark.parametrize("model, transistor, error", [(2.3, 2.0, 15.0), (1.7, 2.0, 15.0), (2.0, 2.5, 20.0),
                                                     (2.5, 2.0, 25.0)])
def test_error_pct_is_taken_against_the_transistors(model, transistor, error):
    assert bench.error_pct(model, transistor) == pytest.approx(error)


@pytest.mark.parametrize("model, transistor", [(0.0, 2.0), (2.0, 0.0), (-1.0, 2.0), (math.nan, 2.0)])
def test_error_pct_refuses_a_time_that_is_not_positive(model, transistor):
    with pytest.raises(bench.BenchError):
        bench.error_pct(model, transistor)


def test_pattern_text_lists_every_cycle():
    pattern = patterns.access()
    lines = bench.pattern_text(pattern).splitlines()
    cycles = [line.split()[1:] for line in lines if line.startswith("cycle ")]
    assert len(cycles) == len(pattern.cycles)
    reads = [index for index, fields in enumerate(cycles) if int(fields[-1]) >= 0]
    assert reads == [cycle for cycle, _ in pattern.reads()]
    assert int(cycles[reads[0]][-1]) == patterns.ACCESS_WORD


# ----------------------------------------------------------------------
# the bench's order of work, with its runs stood in for
# ----------------------------------------------------------------------

@pytest.fixture
def stand_ins(tmp_path, monkeypatch):
    """Runs that return known figures; each call is logged by kind."""
    calls = []
    monkeypatch.setattr(bench, "environment", lambda: ("tt", dict(POINT), tmp_path / "header.spice",
                                                       tmp_path / "cells.spice", tmp_path))

    def read(folder, header, netlist, point):
        calls.append("read")
        return 0, 2.0 + point["temp"] / 1000

    def wake(folder, header, netlist, point):
        calls.append("wake")
        return 1.0

    def leak(folder, header, netlist, point, counts):
        calls.append("leak")
        return 1e-6

    def macro_run(folder, header, netlist, point):
        calls.append("macro")
        return 0, 2.4

    def replay(folder, tables, point):
        calls.append("replay")
        # the tables just written, with the read path's times
        assert "tacc_ns  1.96 2.027 2.125 1.96" in tables.read_text()
        return 2.3

    for name, function in (("read_point", read), ("wake_point", wake), ("leak_point", leak),
                           ("transistor_access", macro_run), ("model_access", replay)):
        monkeypatch.setattr(bench, name, function)
    return calls


def printed(capsys):
    return [line for line in capsys.readouterr().out.splitlines() if not line.startswith("model:")]


def test_bench_prints_every_figure_when_all_reads_are_right(stand_ins, tmp_path, capsys):
    assert bench.main() == 0
    assert printed(capsys) == ["read_errors = 0", "tacc_model_ns = 2.3000", "tacc_transistor_ns = 2.4000",
                               "tacc_error_pct = 4.167"]
    # the runs go three at once, so only their counts and the replay's place are fixed
    assert sorted(stand_ins[:-1]) == sorted(["read"] * 12 + ["wake"] * 12 + ["leak"] * 12 + ["macro"])
    assert stand_ins[-1] == "replay"
    assert (tmp_path / "dr_macro_tt.tab").is_file()


def test_bench_counts_wrong_reads_and_leaves_out_what_they_spoil(stand_ins, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "read_point", lambda *arguments: (stand_ins.append("read") or (1, None)))
    assert bench.main() == 0
    # every grid point's read of one value, and no tables, wake-up, leakage or model
    assert printed(capsys) == ["read_errors = 12", "tacc_transistor_ns = 2.4000"]
    assert sorted(stand_ins) == sorted(["read"] * 12 + ["macro"])
    assert not (tmp_path / "dr_macro_tt.tab").exists()


def test_bench_fails_when_a_run_fails(stand_ins, monkeypatch, capsys):
    def broken(*arguments):
        raise bench.BenchError("leak_03: timestep too small")
    monkeypatch.setattr(bench, "leak_point", broken)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "timestep too small" in output.err
    assert [line for line in output.out.splitlines() if " = " in line] == []


# ----------------------------------------------------------------------
# collecting the tables of sign-off runs
# ----------------------------------------------------------------------

collect_spec = importlib.util.spec_from_file_location("collect_tables", ROOT / "scripts" / "collect_tables.py")
collect_tables = importlib.util.module_from_spec(collect_spec)
collect_spec.loader.exec_module(collect_tables)


def place(runs, run, corner, case_name, mtime=None):
    """A case table as a run folder's tables of a corner."""
    folder = runs / run / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"dr_macro_{corner}.tab"
    path.write_text(case(case_name).replace("corner   tt", f"corner   {corner}"))
    if mtime is not None:
        os.utime(path, (mtime, mtime))
    return path


def test_check_table_reads_a_whole_table():
    figures = collect_tables.check_table(case("tables_tt.tab"), "tt", "here")
    assert figures["tacc_ns"][1] == 6.0
    assert figures["iret_ua"][-1] == 1.07
    assert len(figures["twake_ns"]) == 12


@pytest.mark.parametrize("name, words", [
    ("tables_garbled.tab", "iret_ua has a value that is not a number"),
    ("tables_short.tab", "tacc_ns needs 12 values, found 11"),
    ("tables_other_corner.tab", "tables of corner ff_hot, not tt"),
    ("tables_unsigned.tab", "does not name scripts/model_bench.py"),
    ("tables_zero.tab", "tacc_ns has a value that is not positive"),
])
def test_check_table_refuses_a_bad_table(name, words):
    with pytest.raises(collect_tables.TableError, match=words):
        collect_tables.check_table(case(name), "tt", "here")


def test_collect_copies_each_corner_and_names_its_run(tmp_path, capsys):
    runs, target = tmp_path / "signoff", tmp_path / "tables"
    place(runs, "demandrail", "tt", "tables_tt.tab")
    place(runs, "demandrail", "ss_cold", "tables_tt.tab")
    chosen = collect_tables.collect(runs, target, ["tt", "ss_cold"])
    assert [corner for corner, _ in chosen] == ["tt", "ss_cold"]
    assert (target / "dr_macro_ss_cold.tab").read_text().count("corner   ss_cold") == 1
    assert f"from run folder {runs / 'demandrail'}" in capsys.readouterr().out


def test_collect_takes_the_newest_run_of_a_corner(tmp_path):
    runs, target = tmp_path / "signoff", tmp_path / "tables"
    old = place(runs, "old_run", "tt", "tables_tt.tab", mtime=1000)
    new = place(runs, "new_run", "tt", "tables_tt.tab", mtime=2000)
    new.write_text(new.read_text().replace("6.8 6 5", "6.9 6 5"))
    assert collect_tables.collect(runs, target, ["tt"]) == [("tt", new)]
    assert "6.9 6 5" in (target / "dr_macro_tt.tab").read_text()
    assert old.is_file()


def test_collect_fails_on_a_missing_corner_and_copies_nothing(tmp_path):
    runs, target = tmp_path / "signoff", tmp_path / "tables"
    place(runs, "demandrail", "tt", "tables_tt.tab")
    # a faulted copy's tables are not a run's
    place(runs / "demandrail" / "faults" / "copy", "demandrail", "ff_hot", "tables_tt.tab")
    with pytest.raises(collect_tables.TableError, match="no dr_macro_ff_hot.tab"):
        collect_tables.collect(runs, target, ["tt", "ff_hot"])
    assert not target.exists()


def test_collect_fails_on_a_garbled_table(tmp_path):
    runs, target = tmp_path / "signoff", tmp_path / "tables"
    place(runs, "demandrail", "tt", "tables_garbled.tab")
    assert collect_tables.main(["--runs", str(runs), "--to", str(target), "tt"]) == 1
    assert not target.exists()
    assert collect_tables.main(["--runs", str(tmp_path / "absent"), "--to", str(target), "tt"]) == 1
