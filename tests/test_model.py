"""Timed model: its self-checking bench, bad tables files, and the logic bench's script."""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "dr_macro_model.sv"
BENCH = ROOT / "tests" / "model" / "dr_macro_model_tb.sv"
LOGIC_BENCH = ROOT / "scripts" / "logic_bench.sh"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    """The model and its bench, compiled once."""
    path = tmp_path_factory.mktemp("model") / "dr_macro_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dr_macro_model_tb", "-o", str(path), str(MODEL), str(BENCH)],
                   check=True)
    return path


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_model_bench_passes(image):
    status, output = run(image, f"+tables={CASES / 'grid.tab'}")
    assert status == 0, output
    assert re.findall(r"^failures = \d+$", output, re.MULTILINE) == ["failures = 0"], output


def test_garbled_table_stops_the_model(image):
    status, output = run(image, f"+tables={CASES / 'garbled.tab'}")
    assert status != 0
    assert "'25,5', is not a number" in output
    assert "failures = " not in output


def test_short_line_stops_the_model(image):
    status, output = run(image, f"+tables={CASES / 'short.tab'}")
    assert status != 0
    assert "iret_ua needs 12 values, found 11" in output
    assert "failures = " not in output


def test_missing_table_stops_the_model(image, tmp_path):
    status, output = run(image, f"+tables={tmp_path / 'absent.tab'}")
    assert status != 0
    assert "cannot open tables file" in output
    status, output = run(image)
    assert status != 0
    assert "no tables file" in output


def logic_bench(folder, tables):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(LOGIC_BENCH), str(tables)], capture_output=True, text=True,
                          env=environment, timeout=300)


def test_logic_bench_prints_its_count_last(tmp_path):
    result = logic_bench(tmp_path, CASES / "grid.tab")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert re.fullmatch(r"failures = \d+", lines[-1])
    assert sum(line.startswith("failures = ") for line in lines) == 1
    assert (tmp_path / "dr_ctrl_logic_tb.log").is_file()


def test_logic_bench_fails_without_good_tables(tmp_path):
    for tables in (tmp_path / "absent.tab", CASES / "garbled.tab"):
        result = logic_bench(tmp_path, tables)
        assert result.returncode != 0
        assert "failures = " not in result.stdout
