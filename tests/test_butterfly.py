# test_butterfly: static noise margin on synthetic curves

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import butterfly  # noqa: E402

SUPPLY = 1.2
STEP = 0.001
TOLERANCE = 0.002


def step_inverter(trip):
    return lambda vin: SUPPLY if vin < trip else 0.0


def ramp_inverter(start, stop):
    return lambda vin: min(SUPPLY, max(0.0, SUPPLY * (stop - vin) / (stop - start)))


def smooth_inverter(trip, gain):
    return lambda vin: SUPPLY / (1 + math.exp(gain * (vin - trip)))


def sweep_both(left, right):
    count = round(SUPPLY / STEP)
    sweep = [index * STEP for index in range(count + 1)]
    return sweep, [left(v) for v in sweep], [right(v) for v in sweep]


def write_curves(folder, name, sweep, left, right):
    lines = [" v-sweep  v(outleft)  v(outright)"]
    lines += [f" {s:.9e}  {l:.9e}  {r:.9e}" for s, l, r in zip(sweep, left, right)]
    (folder / f"{name}_curves.txt").write_text("\n".join(lines) + "\n")


def printed_figure(output):
    figures = [line for line in output.splitlines() if "=" in line]
    assert len(figures) == 1
    name, value = (part.strip() for part in figures[0].split("="))
    assert name == "snm_mv"
    return float(value)


def direct_search(left, right):
    """Q-high lobe by a plain search over the square's lower-left corner."""
    best = 0.0
    for index in range(1, 1200):
        q = index * STEP
        qb = right(q)
        low, high = 0.0, SUPPLY
        if left(qb) - q <= 0:
            continue
        for _ in range(60):
            side = (low + high) / 2
            if left(qb + side) - q - side >= 0:
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_ideal_steps_give_half_supply():
    print("ideal inverters tripping at mid-supply")
    high, low = butterfly.noise_margin(*sweep_both(step_inverter(0.6), step_inverter(0.6)))
    assert high == pytest.approx(0.6, abs=TOLERANCE)
    assert low == pytest.approx(0.6, abs=TOLERANCE)


def test_ramp_inverters_known_answer():
    print("ramp inverters from 0.4 to 0.8 V: 0.4 V in each lobe")
    high, low = butterfly.noise_margin(*sweep_both(ramp_inverter(0.4, 0.8),
                                                   ramp_inverter(0.4, 0.8)))
    assert high == pytest.approx(0.4, abs=TOLERANCE)
    assert low == pytest.approx(0.4, abs=TOLERANCE)


def test_q_high_lobe_smaller():
    print("left trips at 0.4 V, right at 0.5 V")
    high, low = butterfly.noise_margin(*sweep_both(step_inverter(0.4), step_inverter(0.5)))
    assert high == pytest.approx(0.4, abs=TOLERANCE)
    assert low == pytest.approx(0.5, abs=TOLERANCE)


def test_q_low_lobe_smaller():
    print("left trips at 0.8 V, right at 0.7 V")
    high, low = butterfly.noise_margin(*sweep_both(step_inverter(0.8), step_inverter(0.7)))
    assert high == pytest.approx(0.5, abs=TOLERANCE)
    assert low == pytest.approx(0.4, abs=TOLERANCE)


def test_smooth_curves_match_direct_search():
    print("finite-gain inverters against a direct search")
    left, right = smooth_inverter(0.55, 25), smooth_inverter(0.62, 15)
    high, _ = butterfly.noise_margin(*sweep_both(left, right))
    expected = direct_search(left, right)
    print(f"rotated {high:.4f} V, direct {expected:.4f} V")
    assert 0.2 < expected < 0.5
    assert high == pytest.approx(expected, abs=TOLERANCE)


def test_monostable_cell_has_no_lobe():
    print("right inverter stuck low: one lobe vanishes")
    high, low = butterfly.noise_margin(*sweep_both(step_inverter(0.6), lambda vin: 0.0))
    assert min(high, low) < 0.01


@pytest.mark.parametrize("order", [(0.4, 0.5), (0.8, 0.7)])
def test_main_prints_worse_lobe(tmp_path, monkeypatch, capsys, order):
    print(f"post script on trips {order}")
    write_curves(tmp_path, "rsnm", *sweep_both(step_inverter(order[0]), step_inverter(order[1])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["rsnm"]) == 0
    assert printed_figure(capsys.readouterr().out) == pytest.approx(400, abs=2)


def test_main_reads_hold_file(tmp_path, monkeypatch, capsys):
    print("hold reads its own file")
    write_curves(tmp_path, "hold", *sweep_both(step_inverter(0.3), step_inverter(0.3)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["hold"]) == 0
    assert printed_figure(capsys.readouterr().out) == pytest.approx(300, abs=2)


def test_missing_file_fails(tmp_path, monkeypatch):
    print("no curve file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["rsnm"]) == 1


def test_missing_folder_variable_fails(monkeypatch):
    print("SIGNOFF_DIR unset")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert butterfly.main(["rsnm"]) == 1


def test_unknown_bench_fails():
    print("unknown bench name")
    assert butterfly.main(["wm"]) != 0
    assert butterfly.main([]) != 0


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  v(outleft)  v(outright)\n",
    " v-sweep  v(outleft)  v(outright)\n" + " 0.1 1.2 1.2\n" * 5,
    "garbage\n" + " 0.1 1.2 1.2\n" * 100,
])
def test_short_or_empty_file_fails(tmp_path, monkeypatch, text):
    print(f"file of {len(text)} characters")
    (tmp_path / "rsnm_curves.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["rsnm"]) == 1


@pytest.mark.parametrize("bad_row", [" 0.5 1.2\n", " 0.5 nan 1.2\n", " 0.5 abc 1.2\n",
                                     " 0.0 1.2 1.2\n"])
def test_garbled_row_fails(tmp_path, monkeypatch, bad_row):
    print(f"garbled row {bad_row.strip()}")
    sweep, left, right = sweep_both(step_inverter(0.6), step_inverter(0.6))
    write_curves(tmp_path, "rsnm", sweep, left, right)
    path = tmp_path / "rsnm_curves.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(600, bad_row)
    path.write_text("".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(butterfly.CurveError):
        butterfly.read_curves(path)
    assert butterfly.main(["rsnm"]) == 1


def test_folded_curve_is_refused():
    print("curve that turns back on itself")
    folded = [(0.0, 1.2), (0.5, 0.6), (0.2, 0.9), (1.2, 0.0)]
    with pytest.raises(butterfly.CurveError):
        butterfly.largest_squares(folded, [(1.2, 0.0), (0.0, 1.2)])
