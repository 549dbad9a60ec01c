"""March bench: its two parts against the whole march, and its counts against known answers, with no simulator."""
import importlib.util
import pathlib

import pytest

from measure import patterns
from test_macro import SUPPLY, synthetic, write

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("march_bench", ROOT / "scripts" / "march_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = patterns.WORDS * patterns.BITS


def accesses(pattern):
    return [(cycle.we, cycle.address, cycle.data, cycle.expect) for cycle in pattern.cycles if cycle.ce]


def replay(pattern, memory):
    """Writes into a copy of memory; each read's expected word against what memory holds then."""
    memory = list(memory)
    misses = []
    for cycle in pattern.cycles:
        if cycle.ce and cycle.we:
            memory[cycle.address] = cycle.data
        elif cycle.ce and memory[cycle.address] != cycle.expect:
            misses.append(cycle.label)
    return memory, misses


def held(contents, supply=SUPPLY, change=None):
    """Q and QB of every cell holding contents, with some cells' values changed."""
    values = {}
    for row in range(patterns.WORDS):
        for bit in range(patterns.BITS):
            one = (contents[row] >> bit) & 1
            values[f"cell_q_w{row}_b{bit}"] = supply * one
            values[f"cell_qb_w{row}_b{bit}"] = supply * (1 - one)
    values.update(change or {})
    return values


# ----------------------------------------------------------------------
# the parts against the whole march
# ----------------------------------------------------------------------

def test_parts_hold_every_access_of_the_march_in_order():
    whole = accesses(patterns.march())
    assert len(whole) == 64
    assert accesses(patterns.march_first()) + accesses(patterns.march_second()) == whole


def test_second_part_starts_from_reset_and_wake():
    first_cycles = patterns.march_second().cycles[:5]
    assert [cycle.rst_n for cycle in first_cycles] == [0, 0, 1, 1, 1]
    assert not any(cycle.ce for cycle in first_cycles)


def test_first_part_ends_with_an_idle_cycle_after_its_last_write():
    cycles = patterns.march_first().cycles
    assert cycles[-2].we and cycles[-2].address == patterns.SPLIT_WORD - 1
    assert not cycles[-1].ce


def test_split_contents_are_what_the_first_part_writes():
    memory, misses = replay(patterns.march_first(), [0] * patterns.WORDS)
    assert misses == []
    assert memory == patterns.march_split_contents()
    assert memory[0] == patterns.inverse(patterns.checkerboard(0)) and memory[15] == patterns.checkerboard(15)


def test_second_part_reads_what_it_starts_from_and_writes():
    memory, misses = replay(patterns.march_second(), patterns.march_split_contents())
    assert misses == []
    assert memory == [patterns.inverse(patterns.checkerboard(word)) for word in range(patterns.WORDS)]


def test_second_part_misses_a_wrong_start():
    start = patterns.march_split_contents()
    start[9] ^= 1
    assert replay(patterns.march_second(), start)[1] == ["read 9"]


def test_state_file_holds_the_split_contents():
    lines = (ROOT / "benches" / "state_march_second.inc").read_text().split("\n")
    levels = dict(line[len(".ic v("):].split(")=") for line in lines if line.startswith(".ic v("))
    # word 0 bit 0 holds 1 (drawn column, flat names), word 8 bit 3 holds 1 (schematic column)
    assert levels["xmacro.xcol0.xcell0_q"] == "{vmax}" and levels["xmacro.xcol0.xcell0_qb"] == "0"
    assert levels["xmacro.xcol3.xcell8.q"] == "{vmax}" and levels["xmacro.xcol3.xcell8.qb"] == "0"
    assert levels["xmacro.xcol3.xcell0.q"] == "0" and levels["xmacro.xcol3.xcell0.qb"] == "{vmax}"


def test_handover_measures_every_cell_at_the_end_of_the_first_part():
    lines = [line for line in (ROOT / "benches" / "march_handover.inc").read_text().split("\n")
             if line.startswith(".meas")]
    assert sorted(line.split()[2] for line in lines) == sorted(bench.handover_names())
    stop = len(patterns.march_first().cycles) * patterns.PERIOD_NS
    assert all(line.endswith(f"at={stop:g}n") for line in lines)


# ----------------------------------------------------------------------
# hand-over check
# ----------------------------------------------------------------------

def test_handover_counts_nothing_when_every_cell_holds():
    contents = patterns.march_split_contents()
    assert bench.handover_errors(held(contents), contents, SUPPLY) == []


def test_handover_counts_one_flipped_cell():
    contents = patterns.march_split_contents()
    # word 8 bit 3 holds 1; the cell holds 0
    values = held(contents, change={"cell_q_w8_b3": 0.0, "cell_qb_w8_b3": SUPPLY})
    assert bench.handover_errors(values, contents, SUPPLY) == [(8, 3, -SUPPLY)]


def test_handover_counts_every_cell_with_swapped_sides():
    contents = patterns.march_split_contents()
    swapped = [patterns.inverse(word) for word in contents]
    assert len(bench.handover_errors(held(swapped), contents, SUPPLY)) == CELLS


def test_handover_counts_a_cell_that_has_not_settled():
    contents = patterns.march_split_contents()
    # word 0 bit 0 holds 1: Q above QB, but by less than half of VDD
    values = held(contents, change={"cell_q_w0_b0": 0.6, "cell_qb_w0_b0": 0.3})
    assert [cell[:2] for cell in bench.handover_errors(values, contents, SUPPLY)] == [(0, 0)]
    values = held(contents, change={"cell_q_w0_b0": 0.8, "cell_qb_w0_b0": 0.2})
    assert bench.handover_errors(values, contents, SUPPLY) == []


def test_handover_refuses_a_missing_or_garbled_value():
    names = bench.handover_names()
    text = "\n".join(f"{name} = 1.0" for name in names[1:])
    with pytest.raises(bench.BenchError, match=f"no value for {names[0]}"):
        bench.spice_deck.figures(text, names)
    with pytest.raises(bench.BenchError, match="is not a number"):
        bench.spice_deck.figures(text + f"\n{names[0]} = 1,0", names)


# ----------------------------------------------------------------------
# reads of each part
# ----------------------------------------------------------------------

def test_part_errors_reads_right(tmp_path):
    for make in (patterns.march_first, patterns.march_second):
        pattern = make()
        write(tmp_path, "march", synthetic(pattern))
        assert bench.part_errors(tmp_path, pattern, SUPPLY) == (0, len(pattern.reads()) * patterns.BITS)


def test_part_errors_counts_each_wrong_bit(tmp_path):
    pattern = patterns.march_second()
    write(tmp_path, "march", synthetic(pattern, flip={3: 0b101, 20: 0x8000}))
    assert bench.part_errors(tmp_path, pattern, SUPPLY)[0] == 3


def test_part_errors_counts_a_word_never_read_as_sixteen(tmp_path):
    pattern = patterns.march_first()
    last = pattern.reads()[-1][0]
    write(tmp_path, "march", synthetic(pattern, stop_ns=patterns.rise_ns(last)))
    assert bench.part_errors(tmp_path, pattern, SUPPLY)[0] == 16


def test_part_errors_refuses_missing_and_garbled_files(tmp_path):
    pattern = patterns.march_first()
    with pytest.raises(bench.BenchError, match="no waveform file"):
        bench.part_errors(tmp_path, pattern, SUPPLY)
    (tmp_path / "march.dat").write_text("0 0 1\n2 x 3\n")
    with pytest.raises(bench.BenchError):
        bench.part_errors(tmp_path, pattern, SUPPLY)


# ----------------------------------------------------------------------
# the bench with stand-ins for the runs
# ----------------------------------------------------------------------

@pytest.fixture
def stand_ins(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "environment", lambda: (SUPPLY, tmp_path / "header.spice",
                                                       tmp_path / "cells.spice", tmp_path))
    runs = {}

    def run_part(deck, pattern, folder, header, netlist):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder, "march", synthetic(pattern, flip=runs.get(pattern.name, {}).get("flip")))
        if pattern.name == "march_first":
            return held(patterns.march_split_contents(), change=runs.get("handover"))
        return {}

    monkeypatch.setattr(bench, "run_part", run_part)
    return runs


def test_bench_adds_both_parts_and_the_handover(stand_ins, capsys):
    assert bench.bench() == {"errors": 0}
    stand_ins["march_first"] = {"flip": {0: 1}}
    stand_ins["march_second"] = {"flip": {5: 0b11}}
    # word 15 bit 0 holds 1; the cell holds 0
    stand_ins["handover"] = {"cell_q_w15_b0": 0.0, "cell_qb_w15_b0": SUPPLY}
    assert bench.bench() == {"errors": 4}
    assert "1 of 256 cells not holding" in capsys.readouterr().out


def test_bench_fails_when_a_run_fails(stand_ins, monkeypatch, capsys):
    def broken(deck, pattern, folder, header, netlist):
        raise bench.BenchError(f"{pattern.name}: timestep too small")

    monkeypatch.setattr(bench, "run_part", broken)
    assert bench.main() == 1
    assert "timestep too small" in capsys.readouterr().err


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDD"):
        bench.environment()
