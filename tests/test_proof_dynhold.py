"""The longest clock phase of a dynamic flop (proofs/dynhold.py), on every cell
of the families registered as dynamic (dynhold.FAMILIES): the extracted cell
holds Q through phases of LONGEST_PHASE_NS at tt, ss and ff 125 C; a clock
phase long enough to lose the state fails the gate; the verdict fails just past
each threshold, on one cycle alone, and on garbled output."""
from __future__ import annotations

import pytest

from irtick import cells
from irtick.char import bench, functional, sim
from irtick.proofs import dynhold
from irtick.corners import Corner
from test_char_shared import cell_params, extracted_netlist, shared

DYNAMIC_CELLS = tuple(n for f in dynhold.FAMILIES for n in cells.of_family(f))
FF = Corner("ff", "mos_ff", 1.32, 125.0)


def _dut(cell: str) -> bench.Dut:
    return bench.Dut.from_netlist(extracted_netlist(cell), cell, cells.get(cell).ports)


def _held(vdd: float) -> list[tuple[float, float]]:
    """Windows of a cell that holds every bit at the rail."""
    return [(vdd, vdd) if b else (0.0, 0.0) for b in dynhold.bits()]


@pytest.mark.slow
@pytest.mark.xdist_group("proof-dynhold")
@pytest.mark.parametrize("cell", cell_params("proof-dynhold", DYNAMIC_CELLS))
def test_extracted_cell_holds_through_the_longest_phase_at_every_corner(tmp_path, cell):
    got = shared(f"dynhold-{cell}", lambda d: [
        {"corner": r.corner, "problems": list(r.problems), "windows": [list(w) for w in r.windows]}
        for r in dynhold.run(_dut(cell), d)])
    assert sorted(r["corner"] for r in got) == sorted(c.lib_suffix for c in dynhold.hold_corners())
    assert all(r["problems"] == [] for r in got), got


@pytest.mark.slow
@pytest.mark.xdist_group("proof-dynhold")
@pytest.mark.parametrize("cell", cell_params("proof-dynhold", DYNAMIC_CELLS))
def test_a_phase_long_enough_to_lose_the_state_fails(tmp_path, monkeypatch, cell):
    """At ff 1.32 V 125 C phases of 200 ns (ten times the stated limit) lose a
    stored bit: the gate is able to fail on the extracted cell."""
    monkeypatch.setattr(dynhold, "LONGEST_PHASE_NS", 200.0)
    out = sim.run(dynhold.deck(_dut(cell), FF), tmp_path, "long")
    assert dynhold.problems(FF, dynhold.parse(out))


def test_the_stored_bits_alternate_and_cover_both_values():
    b = dynhold.bits()
    assert len(b) == dynhold.CYCLES >= 4 and set(b) == {0, 1}
    assert all(x != y for x, y in zip(b, b[1:]))


def test_each_window_ends_at_the_next_rising_edge_and_spans_both_phases():
    for k in range(dynhold.CYCLES):
        w0, w1 = dynhold.window_ns(k)
        assert w1 == dynhold.rise_ns(k + 1)
        assert w1 - w0 == pytest.approx(2 * dynhold.LONGEST_PHASE_NS - dynhold.SETTLE_NS)


def test_held_windows_pass():
    assert dynhold.problems(FF, _held(FF.vdd)) == []


@pytest.mark.parametrize("k", range(4))
def test_one_cycle_just_past_its_threshold_fails_alone(k):
    """One cycle's Q at its threshold (the verdict's limit is strict), all others
    at the rail; and 1 mV inside passes."""
    hi, lo = functional.LOGIC_HIGH * FF.vdd, functional.LOGIC_LOW * FF.vdd
    w = _held(FF.vdd)
    bit = dynhold.bits()[k]
    w[k] = (hi, FF.vdd) if bit else (0.0, lo)
    bad = dynhold.problems(FF, w)
    assert len(bad) == 1 and f"cycle {k}" in bad[0]
    w[k] = (hi + 1e-3, FF.vdd) if bit else (0.0, lo - 1e-3)
    assert dynhold.problems(FF, w) == []


def test_the_verdict_reads_the_least_value_for_a_one_and_the_greatest_for_a_zero():
    """Unequal (min, max) in both orders: a stored 1 is judged on its least value,
    a stored 0 on its greatest; min and max changing places fails."""
    hi, lo = functional.LOGIC_HIGH * FF.vdd, functional.LOGIC_LOW * FF.vdd
    k1, k0 = dynhold.bits().index(1), dynhold.bits().index(0)
    w = _held(FF.vdd)
    w[k1] = (hi - 0.01, FF.vdd)           # dipped below the threshold, ends high
    assert dynhold.problems(FF, w)
    w[k1] = (FF.vdd, hi - 0.01)           # the pair in the other order: read as held
    assert dynhold.problems(FF, w) == []
    w = _held(FF.vdd)
    w[k0] = (0.0, lo + 0.01)              # rose past the threshold
    assert dynhold.problems(FF, w)
    w[k0] = (lo + 0.01, 0.0)
    assert dynhold.problems(FF, w) == []


def test_a_missing_cycle_fails():
    assert dynhold.problems(FF, _held(FF.vdd)[:-1])


@pytest.mark.parametrize("out", [
    "",                                                     # nothing
    "IRT hold 0 1.3 1.3\nIRT hold 1 0 0\nIRT hold 2 1.3 1.3\n",   # a cycle missing
    "IRT hold 0 1.3 1.3\nIRT hold 1 0 0\nIRT hold 2 1.3\nIRT hold 3 0 0\n",  # a field missing
    "IRT hold 0 1.3 1.3\nIRT hold 1 0 0\nIRT hold 2 1.3 x\nIRT hold 3 0 0\n",  # not a number
    "IRT hold 0 1.3 1.3\nIRT hold 1 0 0\nIRT hold 1 0 0\nIRT hold 3 0 0\n",    # twice the same
])
def test_garbled_output_fails(out):
    with pytest.raises(sim.SimFailed):
        dynhold.parse(out)


def test_every_corner_is_at_the_hot_temperature_and_its_supply():
    cs = dynhold.hold_corners()
    assert {c.name for c in cs} == {"tt", "ss", "ff"}
    assert all(c.temp == 125.0 for c in cs)
    assert {c.name: c.vdd for c in cs} == {"tt": 1.20, "ss": 1.08, "ff": 1.32}
