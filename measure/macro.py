#!/usr/bin/env python3
"""Whole-macro figures from a bench's waveforms, printed only when the macro did its job."""
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402

# Q is sampled this long before the CLK rise that ends its read cycle
SAMPLE_BEFORE_NS = 0.5


class MeasureError(Exception):
    """The waveforms cannot give the figure."""


def load(path, names):
    """Columns of a wrdata file as a dict of arrays, with 'time' in ns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} signals")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    waves = {"time": table[:, 0] * 1e9}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def value_at(waves, name, time_ns):
    time = waves["time"]
    if time_ns < time[0] or time_ns > time[-1]:
        raise MeasureError(f"{name} at {time_ns:g} ns is outside the run (0 to {time[-1]:g} ns)")
    return float(numpy.interp(time_ns, time, waves[name]))


def word_at(waves, time_ns, supply):
    word = 0
    for bit in range(patterns.BITS):
        if value_at(waves, f"q{bit}", time_ns) > supply / 2:
            word |= 1 << bit
    return word


rise_time = patterns.rise_ns


def wrong_bits(waves, cycle, expect, supply):
    """Bits of one read that are wrong, a missing sample counting each of its bits."""
    sample = rise_time(cycle + 1) - SAMPLE_BEFORE_NS
    try:
        word = word_at(waves, sample, supply)
    except MeasureError:
        return patterns.BITS
    return bin((word ^ expect) & patterns.MASK).count("1")


def read_errors(waves, pattern, supply):
    """Bits of every expected read that are wrong."""
    reads = pattern.reads()
    errors = sum(wrong_bits(waves, cycle, expect, supply) for cycle, expect in reads)
    return errors, len(reads) * patterns.BITS


def crossing(waves, name, level, start_ns, stop_ns, rising):
    """First time in (start, stop] at which a signal crosses a level in the given direction."""
    time = waves["time"]
    values = waves[name]
    inside = numpy.nonzero((time > start_ns) & (time <= stop_ns))[0]
    for index in inside:
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    return None


def data_arrival(waves, cycle, previous, expect, supply, check_bits=True):
    """CLK rise of a read and the time its last Q bit reached its new value; every bit must move."""
    start = rise_time(cycle)
    stop = rise_time(cycle + 1) - SAMPLE_BEFORE_NS
    clock = crossing(waves, "clk", supply / 2, start - patterns.PERIOD_NS / 4, stop, rising=True)
    if clock is None:
        raise MeasureError(f"no CLK rise near {start:g} ns")
    latest = clock
    if not check_bits:
        return clock, latest
    for bit in range(patterns.BITS):
        old, new = (previous >> bit) & 1, (expect >> bit) & 1
        if old == new:
            raise MeasureError(f"bit {bit} does not move in the read at {start:g} ns")
        arrival = crossing(waves, f"q{bit}", supply / 2, clock, stop, rising=bool(new))
        if arrival is None:
            raise MeasureError(f"Q{bit} never reached {new} in the read at {start:g} ns")
        if (value_at(waves, f"q{bit}", stop) > supply / 2) != bool(new):
            raise MeasureError(f"Q{bit} left {new} before the end of the read at {start:g} ns")
        latest = max(latest, arrival)
    return clock, latest


def access(folder, supply):
    waves = q_waves(folder, "access")
    reads = patterns.access().reads()
    errors, _ = read_errors(waves, patterns.access(), supply)
    if errors:
        raise MeasureError(f"{errors} bits read wrong")
    slowest = 0.0
    for (_, previous), (cycle, expect) in zip(reads, reads[1:]):
        clock, latest = data_arrival(waves, cycle, previous, expect, supply)
        print(f"access: read at {clock:.2f} ns, last bit {latest - clock:.3f} ns later")
        slowest = max(slowest, latest - clock)
    return {"tacc_ns": round(slowest, 4)}


def q_waves(folder, name):
    return load(folder / f"{name}.dat", ["clk"] + [f"q{bit}" for bit in range(patterns.BITS)])


def require_reads(waves, pattern, supply):
    errors, bits = read_errors(waves, pattern, supply)
    if errors:
        raise MeasureError(f"{errors} of {bits} bits read wrong")
    print(f"{pattern.name}: all {bits} bits read right")


def wake(folder, supply):
    """From the CLK rise that samples RET_REQ low to the last Q bit of the first read."""
    pattern = patterns.wake()
    waves = q_waves(folder, "wake")
    require_reads(waves, pattern, supply)
    request = pattern.marks["wake"]
    reads = dict(pattern.reads())
    before = max(cycle for cycle in reads if cycle < request)
    first = min(cycle for cycle in reads if cycle > request)
    clock, _ = data_arrival(waves, request, reads[before], reads[first], supply, check_bits=False)
    _, latest = data_arrival(waves, first, reads[before], reads[first], supply)
    return {"twake_ns": round(latest - clock, 4)}


def scalars(path, names):
    """name = value lines that ngspice printed to a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no file of measured values")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            found[parts[0].strip()] = float(parts[1].split()[0])
        except (ValueError, IndexError) as error:
            raise MeasureError(f"{path}: unreadable line {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


# the specification's settling bound for averaging retention current
DRIFT_LIMIT_MV_PER_US = 1.0


def iret(folder, supply):
    """Pin currents summed by magnitude, once the array has settled, and only if it kept its data."""
    values = scalars(folder / "iret.txt", [
        "from", "to", "vdd_current", "vmax_current", "vret_current",
        "vcs_from", "vcs_to", "bl_from", "bl_to", "blb_from", "blb_to"])
    span_us = (values["to"] - values["from"]) * 1e6
    if span_us <= 0:
        raise MeasureError("empty averaging window")
    for node in ("vcs", "bl", "blb"):
        drift = abs(values[f"{node}_to"] - values[f"{node}_from"]) * 1e3 / span_us
        print(f"iret: {node} drifts {drift:.3f} mV/us in the window")
        if drift >= DRIFT_LIMIT_MV_PER_US:
            raise MeasureError(f"{node} still moves {drift:.3f} mV/us; retention has not settled")
    require_reads(q_waves(folder, "iret"), patterns.retention(), supply)
    total = sum(abs(values[f"{pin}_current"]) for pin in ("vdd", "vmax", "vret"))
    return {"iret_ua": round(total * 1e6, 5), "vcs_mv": round(values["vcs_to"] * 1e3, 2)}


def power(folder, supply):
    """Energy from each macro pin over the alternating cycles, by magnitude, over their time."""
    values = scalars(folder / "power.txt", [
        "from", "to", "vdd_charge", "vmax_charge", "vret_charge", "vdd_level", "vmax_level", "vret_level"])
    span = values["to"] - values["from"]
    if span <= 0:
        raise MeasureError("empty power window")
    require_reads(q_waves(folder, "power"), patterns.power(), supply)
    energy = sum(abs(values[f"{pin}_charge"]) * values[f"{pin}_level"] for pin in ("vdd", "vmax", "vret"))
    return {"pact_uw": round(energy / span * 1e6, 4)}


# the architecture's power-up fault thresholds
PIN_CURRENT_LIMIT_A = 8e-6
WORDLINE_LIMIT_V = 0.3
WELL_LIMIT_V = 0.3
# partial supply states of the startup bench, in the order it holds them
STARTUP_STATES = {"alone": "VRET alone", "partial": "VRET and VMAX", "again": "VRET alone after power-down",
                  "swapped": "VRET and VDD, reset released"}
STARTUP_VALUES = [f"{state}_{pin}" for state in STARTUP_STATES for pin in ("vdd", "vmax", "vret")] + [
    "wlhigh", "wellmin", "rdyhigh"]


def startup_faults(values, wrong_reads, supply):
    """Each power-up hazard that the startup bench showed."""
    faults = []
    for state, words in STARTUP_STATES.items():
        for pin in ("vdd", "vmax", "vret"):
            current = abs(values[f"{state}_{pin}"])
            if current > PIN_CURRENT_LIMIT_A:
                faults.append(f"{pin.upper()} draws {current * 1e6:.2f} uA with {words}")
    if values["wlhigh"] > WORDLINE_LIMIT_V:
        faults.append(f"a wordline reached {values['wlhigh']:.3f} V before a first access")
    if values["wellmin"] < -WELL_LIMIT_V:
        faults.append(f"the n-well sat {-values['wellmin']:.3f} V below a p+ rail")
    if values["rdyhigh"] > supply / 2:
        faults.append("RDY rose while a supply was absent")
    for cycle, bits in wrong_reads:
        faults.append(f"the read at {patterns.rise_ns(cycle):g} ns had {bits} wrong bits")
    return faults


def startup(folder, supply):
    pattern = patterns.startup()
    values = scalars(folder / "startup.txt", STARTUP_VALUES)
    waves = q_waves(folder, "startup")
    wrong = [(cycle, wrong_bits(waves, cycle, expect, supply)) for cycle, expect in pattern.reads()]
    faults = startup_faults(values, [(cycle, bits) for cycle, bits in wrong if bits], supply)
    print(f"startup: {len(faults)} faults")
    for fault in faults:
        print(f"startup:   {fault}")
    return {"faults": len(faults)}


BENCHES = {"access": access, "wake": wake, "iret": iret, "power": power, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: macro.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[argv[1]](folder, supply)
    except (KeyError, ValueError) as error:
        print(f"macro.py: no supply voltage in SIGNOFF_VDD ({error})", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"macro.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
