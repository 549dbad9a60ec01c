# test_crossings: reading signoff's verdicts at the supply crossings

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
SNM_ROW = {"name": "read_snm", "figure": "rsnm.snm_mv", "min": 100, "unit": "mV",
           "about": "Read static noise margin, cell at VMAX and wordline at VDD"}
ACCESS_ROW = {"name": "access_time", "figure": "access.tacc_ns", "max": 12, "unit": "ns",
              "about": "Read access time from clock to data at VDD 0.8 V", "at": {"vdd": 0.8}}
FAST_ROW = {"name": "access_time_fast", "figure": "access.tacc_ns", "max": 4, "unit": "ns",
            "about": "Read access time from clock to data at VDD 1.1 V", "at": {"vdd": 1.1}}
CROSSING = {"name": "sf_cold_vdd0.8_vmax1.26", "corner": "sf_cold", "process": "sf", "temp": -40,
            "vdd": 0.8, "vmax": 1.26, "vret": 0.665, "why": "skewed, widest gap"}
BOTH = {"vdd", "vmax"}


def table_line(about, worst, where, status, unit="mV"):
    return f"| {about} | at least 100 | {worst} | {unit} | {where} | {worst} | {worst} | {status} |\n"


def write_table(folder, text):
    path = folder / "table.md"
    path.write_text(text)
    return path


def snm_table(folder, worst="143.2", where="sf_cold vdd=0.8 vmax=1.26, 3sigma of 40 samples", status="met"):
    return write_table(folder, HEADER + table_line(SNM_ROW["about"], worst, where, status))


def case(status, figure, row="read_snm", crossing="a"):
    return {"row": row, "status": status, "figure": figure, "crossing": crossing}


# signoff's table

def test_table_gives_figure_and_status(tmp_path):
    table = crossings.read_table(snm_table(tmp_path))
    entry = table[SNM_ROW["about"]]
    assert float(entry["Worst"]) == 143.2
    assert entry["Status"] == "met"


def test_table_keeps_escaped_pipe(tmp_path):
    path = write_table(tmp_path, HEADER + table_line(r"cell \| column", "5", "tt", "met"))
    assert "cell | column" in crossings.read_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no table"):
        crossings.read_table(tmp_path / "table.md")


def test_table_garbled_header_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="header"):
        crossings.read_table(write_table(tmp_path, "| Row | Worst |\n|---|---|\n| a | 1 |\n"))


def test_table_short_line_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cells"):
        crossings.read_table(write_table(tmp_path, HEADER + "| read | at least 100 | 143.2 |\n"))


def test_table_line_without_pipes_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="not a table line"):
        crossings.read_table(write_table(tmp_path, HEADER + "Traceback (most recent call last):\n"))


def test_row_lines_by_name():
    output = ("rsnm sf_cold vdd=0.8 vmax=1.26 mismatch: snm_mv=150..170\n"
              "row read_snm, met: 143.2 mV (at least 100) at sf_cold\n"
              "row write_margin, not measured: 1 of 40 runs gave no value\n")
    lines = crossings.row_lines(output)
    assert set(lines) == {"read_snm", "write_margin"}
    assert lines["write_margin"].endswith("gave no value")


# the point that signoff ran

def test_where_at_the_crossing():
    crossings.check_where("sf_cold vdd=0.8 vmax=1.26, 3sigma of 40 samples", CROSSING, BOTH)
    crossings.check_where("sf_cold temp=125 vdd=0.8 vmax=1.26 vret=0.665", CROSSING, BOTH)
    crossings.check_where("sf_cold vdd=0.8 sample 3", CROSSING, {"vdd"})


def test_where_with_vdd_and_vmax_swapped_fails():
    with pytest.raises(crossings.CrossingError, match="vdd=0.8"):
        crossings.check_where("sf_cold vdd=1.26 vmax=0.8", CROSSING, BOTH)


def test_where_at_another_corner_fails():
    with pytest.raises(crossings.CrossingError, match="corner sf_cold"):
        crossings.check_where("fs_hot vdd=0.8 vmax=1.26", CROSSING, BOTH)


def test_where_without_vmax_fails():
    with pytest.raises(crossings.CrossingError, match="vmax"):
        crossings.check_where("sf_cold vdd=0.8", CROSSING, BOTH)


def test_where_garbled_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.check_where("sf_cold vdd=zero vmax=1.26", CROSSING, BOTH)
    with pytest.raises(crossings.CrossingError):
        crossings.check_where("", CROSSING, BOTH)


# verdicts

def test_margin_of_min_and_max_rows():
    assert crossings.margin(SNM_ROW, 143.2) == pytest.approx(43.2)
    assert crossings.margin(SNM_ROW, 50) == pytest.approx(-50)
    assert crossings.margin(ACCESS_ROW, 10.45) == pytest.approx(1.55)
    assert crossings.margin(ACCESS_ROW, 13) == pytest.approx(-1)


def test_verdict_met(tmp_path):
    table = crossings.read_table(snm_table(tmp_path))
    result = crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)
    assert (result["status"], result["figure"]) == ("met", 143.2)


def test_verdict_missed(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, worst="61.5", status="missed"))
    result = crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)
    assert (result["status"], result["figure"]) == ("missed", 61.5)


def test_verdict_met_on_schematic_and_stretch(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, status="met on the schematic (stretch)"))
    assert crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)["status"] == "met"


def test_verdict_not_measured_fails(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, worst="", where="", status="not measured"))
    output = "row read_snm, not measured: 1 of 40 runs gave no value: timestep too small\n"
    result = crossings.verdict(SNM_ROW, table, output, CROSSING, BOTH)
    assert result["status"] == "failed"
    assert "timestep too small" in result["detail"]


def test_verdict_without_figure_fails(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, worst="none"))
    assert crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)["status"] == "failed"


def test_verdict_at_another_point_fails(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, where="sf_cold vdd=1.1 vmax=1.26"))
    result = crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)
    assert result["status"] == "failed"
    assert "vdd=0.8" in result["detail"]


def test_verdict_against_its_own_figure_fails(tmp_path):
    table = crossings.read_table(snm_table(tmp_path, worst="61.5", status="met"))
    assert crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)["status"] == "failed"


def test_verdict_row_absent_fails(tmp_path):
    table = crossings.read_table(write_table(tmp_path, HEADER))
    assert crossings.verdict(SNM_ROW, table, "", CROSSING, BOTH)["status"] == "failed"


def test_judge_signoff_error_fails_every_row(tmp_path):
    path = snm_table(tmp_path)
    results = crossings.judge([SNM_ROW], "rsnm", CROSSING, BOTH, 2, path,
                              "SIGNOFF ERROR: the deck of bench rsnm never uses {vmax}\n")
    assert [result["status"] for result in results] == ["failed"]
    assert "never uses" in results[0]["detail"]


def test_judge_without_table_fails(tmp_path):
    results = crossings.judge([SNM_ROW], "rsnm", CROSSING, BOTH, 1, tmp_path / "table.md", "")
    assert results[0]["status"] == "failed"


def test_judge_takes_access_row_of_the_crossing_vdd(tmp_path):
    where = "sf_cold vdd=0.8 vmax=1.26"
    text = HEADER + table_line(ACCESS_ROW["about"], "10.4", where, "met", "ns") \
        + table_line(FAST_ROW["about"], "10.4", where, "missed (stretch)", "ns")
    results = crossings.judge([ACCESS_ROW, FAST_ROW], "access", CROSSING, BOTH, 1, write_table(tmp_path, text), "")
    assert [(result["row"], result["status"]) for result in results] == [("access_time", "met")]


def test_judge_bench_without_row_fails(tmp_path):
    results = crossings.judge([SNM_ROW], "vsel", CROSSING, BOTH, 0, snm_table(tmp_path), "")
    assert results[0]["status"] == "failed"


def test_missing_run_fails():
    results = crossings.results_of(None, "rsnm", [SNM_ROW], CROSSING, BOTH)
    assert [(result["row"], result["status"], result["detail"]) for result in results] == [("read_snm", "failed", "not run")]


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    record = crossings.run(str(tmp_path / "absent-signoff"), CROSSING, "rsnm", BOTH)
    assert record["exit"] != 0
    results = crossings.results_of(record, "rsnm", [SNM_ROW], CROSSING, BOTH)
    assert [result["status"] for result in results] == ["failed"]


# worst case

def test_worst_of_min_row_either_order():
    low, high = case("met", 120.0, crossing="low"), case("met", 300.0, crossing="high")
    assert crossings.worst([low, high], SNM_ROW)["crossing"] == "low"
    assert crossings.worst([high, low], SNM_ROW)["crossing"] == "low"


def test_worst_of_max_row_either_order():
    fast = case("met", 3.1, "access_time", "fast")
    slow = case("missed", 12.5, "access_time", "slow")
    assert crossings.worst([fast, slow], ACCESS_ROW)["crossing"] == "slow"
    assert crossings.worst([slow, fast], ACCESS_ROW)["crossing"] == "slow"


def test_worst_takes_failure_first():
    failed = case("failed", None, crossing="broken")
    assert crossings.worst([case("missed", 20.0), failed], SNM_ROW)["crossing"] == "broken"
    assert crossings.worst([failed, case("missed", 20.0)], SNM_ROW)["crossing"] == "broken"


def test_worst_of_unrun_row_is_none():
    assert crossings.worst([case("met", 150.0, "write_margin")], SNM_ROW) is None


# plan

def test_crossings_from_corners():
    corners, _, _ = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    planned = crossings.crossings(corners)
    assert len(planned) == 10
    least = planned[0]
    assert (least["corner"], least["vdd"], least["vmax"], least["temp"]) == ("ss_cold", 1.1, 1.14, -40)
    widest = planned[1]
    assert (widest["corner"], widest["vdd"], widest["vmax"], widest["temp"]) == ("ff_hot", 0.8, 1.26, 125)
    for corner in ("sf_cold", "fs_hot"):
        ends = {(one["vdd"], one["vmax"]) for one in planned if one["corner"] == corner}
        assert ends == {(0.8, 1.14), (0.8, 1.26), (1.1, 1.14), (1.1, 1.26)}


def test_crossings_without_corner_fail():
    with pytest.raises(crossings.CrossingError, match="sf_cold"):
        crossings.crossings({"ss_cold": {"process": "ss", "temp": -40}, "ff_hot": {"process": "ff", "temp": 125}})


def test_deck_parameters():
    deck = ("* title\nvdd vdd 0 {vdd}\nvwell vnw 0 {VMAX + 0}\n.control\nlet top = {vret}\n.endc\n.end\n")
    assert crossings.deck_parameters(deck) == {"vdd", "vmax"}
    assert crossings.deck_parameters("* title\nvsupply vdd 0 {vdd}\n.control\necho vmax\n.endc\n") == {"vdd"}


def test_command_passes_only_read_supplies():
    line = crossings.command("signoff", CROSSING, "ctrl_io", {"vdd"}, Path("build/crossings/x/ctrl_io"))
    assert line[line.index("--at") + 1] == "vdd=0.8"
    assert not any(word.startswith("vmax=") for word in line)
    line = crossings.command("signoff", CROSSING, "rsnm", BOTH, Path("build/crossings/x/rsnm"))
    assert "vmax=1.26" in line and "vdd=0.8" in line and line[-2:] == ["-j", "1"]


def test_run_name_shared_without_vmax():
    other = {**CROSSING, "vmax": 1.14}
    assert crossings.run_name(CROSSING, False) == crossings.run_name(other, False) == "sf_cold_vdd0.8"
    assert crossings.run_name(CROSSING, True) != crossings.run_name(other, True)


def test_open_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ndemandrail:spec:startup   reason\nmodel   not built\n")
    assert crossings.open_rows(path) == {"startup"}
    assert crossings.open_rows(tmp_path / "absent") == set()


# page

def test_page_keeps_failures(tmp_path):
    corners, _, _ = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    planned = crossings.crossings(corners)[:2]
    cases = [
        {**case("met", 143.2, crossing=planned[0]["name"]), "bench": "rsnm", "cpu_s": 11.0, "detail": ""},
        {**case("failed", None, crossing=planned[1]["name"]), "bench": "rsnm", "cpu_s": 0.0, "detail": "not run"},
    ]
    record = {"bench": "rsnm", "cpu_s": 11.0, "date": "2026-01-01 00:00 UTC", "netlists": {"spice/dr_bitcell.sp": "ab"}}
    page = tmp_path / "crossings.md"
    crossings.write_doc(page, planned, [SNM_ROW], cases, [record], set())
    text = page.read_text()
    assert "Generated by scripts/crossings.py" in text
    assert "1 cases met their row, 0 missed and 1 failed" in text
    assert f"| bitcell | rsnm | {planned[1]['name']} | read_snm | at least 100 mV | none | failed |" in text
    assert f"rsnm at {planned[1]['name']}: read_snm failed. not run" in text


def test_page_gives_miss_by_how_much(tmp_path):
    corners, _, _ = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    planned = crossings.crossings(corners)[:1]
    detail = "row read_snm, missed: 61.5 mV (at least 100) at ss_cold"
    cases = [{**case("missed", 61.5, crossing=planned[0]["name"]), "bench": "rsnm", "cpu_s": 11.0, "detail": detail}]
    page = tmp_path / "crossings.md"
    crossings.write_doc(page, planned, [SNM_ROW], cases, [], set())
    assert f"rsnm at {planned[0]['name']}: read_snm missed by 38.5 mV. 61.5 mV (at least 100) at ss_cold" in page.read_text()


# passives

CORNERS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 0.8, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                "params": {"vmax": 1.14, "vret": 0.665}},
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.1, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
               "params": {"vmax": 1.26, "vret": 0.735}},
    "sf_cold": {"name": "sf_cold", "process": "sf", "vdd": 0.8, "temp": -40, "params": {"vmax": 1.26, "vret": 0.665}},
    "fs_hot": {"name": "fs_hot", "process": "fs", "vdd": 1.1, "temp": 125, "params": {"vmax": 1.14, "vret": 0.665}},
}


def test_passive_crossings_take_the_corners_not_carried():
    planned = {one["name"]: one for one in crossings.passive_crossings(CORNERS, {"cap": ["spice/x.sp:3"]})}
    assert set(planned) == {"ss_cold_cap_bcs", "ff_hot_cap_wcs", "sf_cold_cap_wcs", "sf_cold_cap_bcs",
                            "fs_hot_cap_wcs", "fs_hot_cap_bcs"}
    slow = planned["ss_cold_cap_bcs"]
    assert (slow["vdd"], slow["vmax"], slow["temp"], slow["kit"]) == (0.8, 1.14, -40, {"cap": "bcs"})
    assert crossings.passive_crossings(CORNERS, {}) == []


def test_passive_config_reads_back():
    import tomllib

    planned = crossings.passive_crossings(CORNERS, {"cap": ["spice/x.sp:3"]})
    config = tomllib.loads(crossings.passive_config(CORNERS, planned))
    assert config["include"] == crossings.CONFIG
    added = {corner["name"]: corner for corner in config["corner"]}
    assert added["ss_cold_cap_bcs"]["cap"] == "bcs" and added["ss_cold_cap_bcs"]["res"] == "wcs"
    assert added["fs_hot_cap_wcs"]["params"] == {"vmax": 1.14, "vret": 0.665}
    assert "res" not in added["sf_cold_cap_wcs"]


def test_subcircuits_holding_a_passive():
    texts = {
        "spice/a.sp": ".subckt inner A B\nXC A B cap_cmim w=4u\n.ends inner\n.subckt lone A\nXM A A 0 0 sg13_lv_nmos\n.ends lone\n",
        "spice/b.sp": ".subckt outer A B\nXI A B inner\n.ends outer\n",
    }
    assert crossings.subcircuits_with(texts, {"spice/a.sp:2"}) == {"inner", "outer"}
    assert crossings.subcircuits_with(texts, set()) == set()


def test_deck_holds_subcircuit():
    assert crossings.holds_any("* deck\nXMACRO a b c dr_macro\n", {"dr_macro"})
    assert not crossings.holds_any("* deck\n* XMACRO a b dr_macro\nXBUF y a vdd 0 sg13g2_buf_2\n", {"dr_macro"})


def test_passives_found_by_kind(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "dr_part.sp").write_text(
        "* dr_part\n.subckt dr_part A B\nXC A B cap_cmim w=4u\n* XR A B rppd w=1u\nXR A B rsil w=1u\nCW A 0 5f\n.ends dr_part\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    kit, plain = crossings.passives()
    assert kit == {"cap": ["spice/dr_part.sp:3"], "res": ["spice/dr_part.sp:5"]}
    assert plain == {"spice/dr_part.sp": 1}
