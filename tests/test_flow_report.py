# test_flow_report: violations and worst slack from the flow's reports

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "flow_report.py"
CASES = ROOT / "tests" / "cases" / "flow"

# where each report lands in the flow's work folder
PLACES = {
    "route_report": "reports/ihp-sg13g2/dr_ctrl/base/5_route_drc.rpt",
    "route_log": "logs/ihp-sg13g2/dr_ctrl/base/5_2_route.log",
    "drc": "reports/ihp-sg13g2/dr_ctrl/base/6_drc.lyrdb",
    "slack": "reports/ihp-sg13g2/dr_ctrl/base/6_corner_slack.rpt",
}
CLEAN = {
    "route_report": "route_clean.rpt",
    "route_log": "route_clean.log",
    "drc": "drc_clean.lyrdb",
    "slack": "slack_slow_setup.rpt",
}
FIGURES = ["route_drc", "klayout_drc", "antenna", "violations", "slack_ns"]


def flow_folder(folder, **cases):
    """A work folder with the clean reports, some replaced by other cases,
    and any given as None left out."""
    chosen = dict(CLEAN, **cases)
    for key, case in chosen.items():
        if case is None:
            continue
        target = folder / PLACES[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                            timeout=60)
    print(result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES, result.stdout
    return {name: value for name, value in (line.split(" = ") for line in lines)}


def test_clean_run(tmp_path):
    found = figures(run(flow_folder(tmp_path)))
    assert found == {"route_drc": "0", "klayout_drc": "0", "antenna": "0", "violations": "0",
                     "slack_ns": "-0.2150"}


def test_known_answer(tmp_path):
    found = figures(run(flow_folder(tmp_path, route_report="route_two.rpt", route_log="route_two.log",
                                    drc="drc_three.lyrdb", slack="slack_fast_hold.rpt")))
    assert found == {"route_drc": "2", "klayout_drc": "3", "antenna": "1", "violations": "6",
                     "slack_ns": "0.0870"}


@pytest.mark.parametrize("case, worst", [
    ("slack_slow_setup.rpt", "-0.2150"),   # setup worse than hold, slow worse than fast
    ("slack_slow_hold.rpt", "-0.0310"),    # hold worse than setup, slow worse than fast
    ("slack_fast_setup.rpt", "0.1250"),    # setup worse than hold, fast worse than slow
    ("slack_fast_hold.rpt", "0.0870"),     # hold worse than setup, fast worse than slow
])
def test_worst_slack_in_each_order(tmp_path, case, worst):
    assert figures(run(flow_folder(tmp_path, slack=case)))["slack_ns"] == worst


@pytest.mark.parametrize("missing", sorted(PLACES))
def test_missing_report_fails(tmp_path, missing):
    result = run(flow_folder(tmp_path, **{missing: None}))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("key, case, message", [
    ("route_report", "route_garbled.rpt", "not a violation entry"),
    ("route_log", "route_garbled.log", "is not a count"),
    ("route_log", "route_unfinished.log", "did not complete"),
    ("route_log", "route_no_antenna.log", "no antenna check"),
    ("route_log", "route_two.log", "lists 0 violations"),
    ("drc", "drc_truncated.lyrdb", "not a report database"),
    ("drc", "drc_no_items.lyrdb", "no <items> section"),
    ("slack", "slack_garbled.rpt", "is not a number"),
    ("slack", "slack_no_fast_hold.rpt", "no slack for fast hold"),
    ("slack", "slack_twice.rpt", "given twice"),
    ("slack", "slack_unconstrained.rpt", "no timed path"),
])
def test_bad_report_fails(tmp_path, key, case, message):
    result = run(flow_folder(tmp_path, **{key: case}))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
