# test_layout_rules: tie distance and wide-line spacing on small layouts

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, boxes):
    """A one-cell GDS of boxes {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), items in boxes.items():
        index = layout.layer(layer, datatype)
        for x1, y1, x2, y2 in items:
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tie(x1, x2):
    """A contacted p+ tie from x1 to x2, 0 to 2 um high."""
    return {ACTIV: [(x1, 0, x2, 2)], PSD: [(x1 - 0.03, -0.03, x2 + 0.03, 2.03)],
            CONT: [((x1 + x2) / 2 - 0.08, 0.92, (x1 + x2) / 2 + 0.08, 1.08)]}


def merge(*parts):
    boxes = {}
    for part in parts:
        for key, items in part.items():
            boxes.setdefault(key, []).extend(items)
    return boxes


def nplus(x1, x2):
    return {ACTIV: [(x1, 0.5, x2, 1.5)]}


# LU.b: the N+ area's far end 19.9 um from the tie passes, 20.1 um fails

def test_tie_just_inside(tmp_path):
    code, text = run(write(tmp_path, "inside", merge(tie(0, 0.3), nplus(5, 20.2))))
    assert code == 0, text
    assert "LU.b: 1 N+ areas outside an n-well, 1 substrate ties, 0 violations" in text


def test_tie_just_outside(tmp_path):
    code, text = run(write(tmp_path, "outside", merge(tie(0, 0.3), nplus(5, 20.4))))
    assert code == 1, text
    assert "LU.b violation" in text


def test_tie_on_the_other_side(tmp_path):
    code, text = run(write(tmp_path, "mirror_inside", merge(nplus(-20.2, -5), tie(-0.3, 0))))
    assert code == 0, text
    code, text = run(write(tmp_path, "mirror_outside", merge(nplus(-20.4, -5), tie(-0.3, 0))))
    assert code == 1, text
    assert "LU.b violation" in text


def test_area_in_a_well_needs_no_tie(tmp_path):
    code, text = run(write(tmp_path, "well", merge(nplus(5, 40), {NWELL: [(4, -1, 41, 3)]}, tie(0, 0.3))))
    assert code == 0, text
    assert "LU.b: 0 N+ areas" in text


def test_tie_without_contact_is_no_tie(tmp_path):
    open_tie = tie(0, 0.3)
    del open_tie[CONT]
    code, text = run(write(tmp_path, "open", merge(open_tie, nplus(5, 10))))
    assert code == 1, text
    assert "0 substrate ties" in text


# wide lines: Metal1 0.22 um beside a line wider than 0.3 um over a run above 1 um

def lines(layer, first_width, second_width, space, run, first_left=True):
    """Two parallel lines along y, the first first_width wide."""
    widths = (first_width, second_width) if first_left else (second_width, first_width)
    left = (0, 0, widths[0], run)
    right = (widths[0] + space, 0, widths[0] + space + widths[1], run)
    return {layer: [left, right]}


def test_metal1_space_beside_wide_line(tmp_path):
    for first_left in (True, False):
        code, text = run(write(tmp_path, f"m1_fail_{first_left}", lines(METAL1, 0.4, 0.16, 0.21, 2, first_left)))
        assert code == 1, text
        assert "M1.e violation: 0.210 um" in text
        code, text = run(write(tmp_path, f"m1_pass_{first_left}", lines(METAL1, 0.4, 0.16, 0.23, 2, first_left)))
        assert code == 0, text


def test_metal1_short_run_and_narrow_lines(tmp_path):
    code, text = run(write(tmp_path, "m1_short", lines(METAL1, 0.4, 0.16, 0.2, 0.9)))
    assert code == 0, text
    code, text = run(write(tmp_path, "m1_long", lines(METAL1, 0.4, 0.16, 0.2, 1.1)))
    assert code == 1, text
    # exactly 0.3 um is not wider than 0.3 um
    code, text = run(write(tmp_path, "m1_narrow", lines(METAL1, 0.3, 0.3, 0.2, 2)))
    assert code == 0, text
    code, text = run(write(tmp_path, "m1_wider", lines(METAL1, 0.31, 0.3, 0.2, 2)))
    assert code == 1, text


def test_metal2_space_beside_wide_line(tmp_path):
    for first_left in (True, False):
        code, text = run(write(tmp_path, f"m2_fail_{first_left}", lines(METAL2, 0.4, 0.2, 0.23, 2, first_left)))
        assert code == 1, text
        assert "M2.e violation: 0.230 um" in text
        code, text = run(write(tmp_path, f"m2_pass_{first_left}", lines(METAL2, 0.4, 0.2, 0.25, 2, first_left)))
        assert code == 0, text


def test_metal2_space_beside_very_wide_line(tmp_path):
    code, text = run(write(tmp_path, "m2_very_wide_fail", lines(METAL2, 10.5, 0.2, 0.59, 10.5)))
    assert code == 1, text
    assert "M2.f violation: 0.590 um" in text
    code, text = run(write(tmp_path, "m2_very_wide_pass", lines(METAL2, 10.5, 0.2, 0.61, 10.5)))
    assert code == 0, text
    # a run of 9.5 um leaves only the 0.24 um rule
    code, text = run(write(tmp_path, "m2_very_wide_short", lines(METAL2, 10.5, 0.2, 0.3, 9.5)))
    assert code == 0, text


def test_upper_metals_space_beside_wide_line(tmp_path):
    for rule, layer in (("M3.e", METAL3), ("M4.e", METAL4), ("M5.e", METAL5)):
        code, text = run(write(tmp_path, f"{rule}_fail", lines(layer, 0.4, 0.2, 0.23, 2)))
        assert code == 1, text
        assert f"{rule} violation: 0.230 um" in text
        code, text = run(write(tmp_path, f"{rule}_pass", lines(layer, 0.4, 0.2, 0.25, 2)))
        assert code == 0, text


def test_topmetal2_space_beside_wide_line(tmp_path):
    for first_left in (True, False):
        code, text = run(write(tmp_path, f"tm2_fail_{first_left}", lines(TOPMETAL2, 5.5, 2, 4.9, 51, first_left)))
        assert code == 1, text
        assert "TM2.bR violation: 4.900 um" in text
    code, text = run(write(tmp_path, "tm2_pass", lines(TOPMETAL2, 5.5, 2, 5.1, 51)))
    assert code == 0, text
    # a run of 49 um is below the rule's 50 um
    code, text = run(write(tmp_path, "tm2_short", lines(TOPMETAL2, 5.5, 2, 4.9, 49)))
    assert code == 0, text


# inputs that cannot be measured

def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code == 2
    assert "cannot measure" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all" * 7)
    code, text = run(path)
    assert code == 2
    assert "cannot measure" in text


def test_empty_layout_fails(tmp_path):
    code, text = run(write(tmp_path, "empty", {}))
    assert code == 2
    assert "no shapes" in text
