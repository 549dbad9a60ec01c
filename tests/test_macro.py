"""Whole-macro measurements against synthetic waveforms with known answers."""
import numpy
import pytest

from measure import macro, patterns

SUPPLY = 1.0
STEP_NS = 0.05


def synthetic(pattern, delays=None, flip=None, start_value=None, stop_ns=None):
    """clk and Q waveforms of a macro that reads each word a given delay after its CLK rise."""
    stop_ns = stop_ns or len(pattern.cycles) * patterns.PERIOD_NS
    time = numpy.arange(0, stop_ns + STEP_NS / 2, STEP_NS)
    phase = numpy.mod(time, patterns.PERIOD_NS)
    clock = numpy.where(phase >= patterns.PERIOD_NS / 2, SUPPLY, 0.0)
    reads = pattern.reads()
    word = numpy.full(time.shape, start_value if start_value is not None else patterns.inverse(reads[0][1]))
    for index, (cycle, expect) in enumerate(reads):
        delay = (delays or {}).get(index, 3.0)
        value = expect ^ (flip or {}).get(index, 0)
        word[time >= patterns.rise_ns(cycle) + delay] = value
    columns = [time * 1e-9, clock]
    for bit in range(patterns.BITS):
        columns += [time * 1e-9, ((word >> bit) & 1) * SUPPLY]
    return numpy.column_stack(columns)


def write(folder, name, table):
    numpy.savetxt(folder / f"{name}.dat", table)


def test_crossing_interpolates_in_the_given_direction():
    waves = {"time": numpy.array([0.0, 1.0, 2.0, 3.0]), "ramp": numpy.array([0.0, 0.0, 1.0, 0.0])}
    assert macro.crossing(waves, "ramp", 0.25, 0.0, 3.0, rising=True) == pytest.approx(1.25)
    assert macro.crossing(waves, "ramp", 0.25, 0.0, 3.0, rising=False) == pytest.approx(2.75)
    assert macro.crossing(waves, "ramp", 2.0, 0.0, 3.0, rising=True) is None


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_access_takes_the_slower_read(tmp_path, first, second):
    pattern = patterns.access()
    write(tmp_path, "access", synthetic(pattern, delays={1: first, 2: second}))
    figure = macro.access(tmp_path, SUPPLY)["tacc_ns"]
    # the clock crosses half supply at its rise; Q's half-supply crossing lies within a step of the delay
    assert figure == pytest.approx(5.0, abs=STEP_NS)


def test_access_fails_when_a_bit_never_moves(tmp_path):
    pattern = patterns.access()
    table = synthetic(pattern)
    # column 3 is Q0, after the time and clk columns and Q0's own time
    table[:, 3] = 0.0
    write(tmp_path, "access", table)
    with pytest.raises(macro.MeasureError):
        macro.access(tmp_path, SUPPLY)


def test_access_fails_on_wrong_data(tmp_path):
    write(tmp_path, "access", synthetic(patterns.access(), flip={2: 1}))
    with pytest.raises(macro.MeasureError):
        macro.access(tmp_path, SUPPLY)


def test_wake_counts_from_the_wake_request(tmp_path):
    pattern = patterns.wake()
    reads = pattern.reads()
    write(tmp_path, "wake", synthetic(pattern, delays={len(reads) - 1: 4.0}))
    # wake request rise, one period, then the read's own delay
    assert macro.wake(tmp_path, SUPPLY)["twake_ns"] == pytest.approx(patterns.PERIOD_NS + 4.0, abs=STEP_NS)


def test_wake_needs_the_read_to_move_every_bit(tmp_path):
    pattern = patterns.wake()
    reads = pattern.reads()
    # the first read after retention gives the old (inverse) word back
    write(tmp_path, "wake", synthetic(pattern, flip={len(reads) - 1: patterns.MASK}))
    with pytest.raises(macro.MeasureError):
        macro.wake(tmp_path, SUPPLY)


def retention_values(**change):
    values = {"from": 1e-6, "to": 1.5e-6, "vdd_current": -2e-6, "vmax_current": -3e-6, "vret_current": 0.5e-6,
              "vcs_from": 0.70, "vcs_to": 0.70, "bl_from": 0.30, "bl_to": 0.3002, "blb_from": 0.5, "blb_to": 0.5}
    values.update(change)
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def test_iret_sums_pin_magnitudes(tmp_path):
    (tmp_path / "iret.txt").write_text(retention_values())
    write(tmp_path, "iret", synthetic(patterns.retention()))
    figures = macro.iret(tmp_path, SUPPLY)
    assert figures["iret_ua"] == pytest.approx(5.5)
    assert figures["vcs_mv"] == pytest.approx(700)


@pytest.mark.parametrize("node, start", [("vcs", 0.70), ("bl", 0.30), ("blb", 0.5)])
def test_iret_refuses_an_unsettled_array(tmp_path, node, start):
    # 1 mV over 0.5 us is 2 mV/us, above the bound
    (tmp_path / "iret.txt").write_text(retention_values(**{f"{node}_to": start + 0.001}))
    write(tmp_path, "iret", synthetic(patterns.retention()))
    with pytest.raises(macro.MeasureError):
        macro.iret(tmp_path, SUPPLY)


def test_iret_refuses_lost_data(tmp_path):
    (tmp_path / "iret.txt").write_text(retention_values())
    write(tmp_path, "iret", synthetic(patterns.retention(), flip={5: 1 << 7}))
    with pytest.raises(macro.MeasureError):
        macro.iret(tmp_path, SUPPLY)


def test_iret_rejects_missing_and_garbled_values(tmp_path):
    write(tmp_path, "iret", synthetic(patterns.retention()))
    with pytest.raises(macro.MeasureError):
        macro.iret(tmp_path, SUPPLY)
    (tmp_path / "iret.txt").write_text(retention_values().replace("vret_current = ", "vret_current = x"))
    with pytest.raises(macro.MeasureError):
        macro.iret(tmp_path, SUPPLY)
    (tmp_path / "iret.txt").write_text("\n".join(retention_values().splitlines()[:-1]))
    with pytest.raises(macro.MeasureError):
        macro.iret(tmp_path, SUPPLY)


def power_values(**change):
    values = {"from": 0.0, "to": 100e-9, "vdd_charge": -5e-12, "vmax_charge": 2e-12, "vret_charge": 0.0,
              "vdd_level": 1.1, "vmax_level": 1.2, "vret_level": 0.7}
    values.update(change)
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def test_power_is_energy_over_time(tmp_path):
    (tmp_path / "power.txt").write_text(power_values())
    write(tmp_path, "power", synthetic(patterns.power()))
    # (5 pC x 1.1 V + 2 pC x 1.2 V) / 100 ns = 79 uW
    assert macro.power(tmp_path, SUPPLY)["pact_uw"] == pytest.approx(79.0)


def test_power_needs_every_read_right(tmp_path):
    (tmp_path / "power.txt").write_text(power_values())
    write(tmp_path, "power", synthetic(patterns.power(), flip={4: 1}))
    with pytest.raises(macro.MeasureError):
        macro.power(tmp_path, SUPPLY)


def test_main_needs_a_known_bench_and_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert macro.main(["macro.py", "nobench"]) == 2
    assert macro.main(["macro.py", "access"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    write(tmp_path, "access", synthetic(patterns.access()))
    assert macro.main(["macro.py", "access"]) == 0
    assert "tacc_ns = 3" in capsys.readouterr().out


def startup_values(**change):
    values = {name: 0.0 for name in macro.STARTUP_VALUES}
    values.update({"again_vret": -2e-9, "swapped_vdd": -1e-6, "wlhigh": 0.01, "wellmin": -0.05})
    values.update(change)
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def write_startup(folder, text=None, flip=None):
    (folder / "startup.txt").write_text(text or startup_values())
    write(folder, "startup", synthetic(patterns.startup(), flip=flip))


def test_startup_clean(tmp_path):
    write_startup(tmp_path)
    assert macro.startup(tmp_path, SUPPLY) == {"faults": 0}


def test_startup_counts_each_hazard(tmp_path):
    # a sinking pin counts by magnitude; the well and wordline bounds are 0.3 V
    text = startup_values(partial_vmax=9e-6, again_vret=-8.5e-6, wlhigh=0.31, wellmin=-0.31, rdyhigh=SUPPLY)
    write_startup(tmp_path, text, flip={0: 1, 1: 0x8001})
    assert macro.startup(tmp_path, SUPPLY) == {"faults": 7}


def test_startup_passes_just_inside_bounds(tmp_path):
    write_startup(tmp_path, startup_values(swapped_vdd=-7.9e-6, wlhigh=0.29, wellmin=-0.29, rdyhigh=0.49 * SUPPLY))
    assert macro.startup(tmp_path, SUPPLY) == {"faults": 0}


def test_startup_needs_every_value(tmp_path):
    write_startup(tmp_path, "\n".join(startup_values().splitlines()[1:]))
    with pytest.raises(macro.MeasureError):
        macro.startup(tmp_path, SUPPLY)
    (tmp_path / "startup.txt").unlink()
    with pytest.raises(macro.MeasureError):
        macro.startup(tmp_path, SUPPLY)
