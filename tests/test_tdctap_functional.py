"""irt_tdctap_1's extracted netlist follows its Verilog model (build/irt_tdctap_1.v)
at tt and ss: Y follows A, and Q holds the bit A had at each rising edge of CLK,
sampled before and after each edge; damaged models and netlists fail."""
from __future__ import annotations

import re

import pytest

from irtick import cells, paths
from irtick.char import bench, functional, sim
from irtick.corners import CORNERS
from test_char_shared import CORNER_NAMES, extracted_netlist, shared

CELL = "irt_tdctap_1"
pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("tdctap-func")]


def _model():
    return paths.BUILD / f"{CELL}.v"


def _dut(netlist=None):
    return bench.Dut.from_netlist(netlist or extracted_netlist(CELL), CELL, cells.get(CELL).ports)


def expected() -> str:
    """Y then Q at each sample time: Y is the bit in force; Q the bit of the last
    rising edge (the previous bit before this period's edge)."""
    bits, times = functional.SEQUENCE, functional.sample_times_ns(functional.SEQUENCE, True)
    y = "".join(bits[int(t // functional.PERIOD_NS)] for t in times)
    q = ""
    for t in times:
        k, into = int(t // functional.PERIOD_NS), t % functional.PERIOD_NS
        q += bits[k] if into > functional.CLOCK_RISE_NS else bits[k - 1]
    return y + q


def test_extracted_tap_follows_the_verilog_model_at_tt_and_ss():
    r = shared(f"functional-{CELL}", lambda d: (lambda x: {"model": x.model, "volts": x.volts})(
        functional.check(_dut(), [CORNERS[c] for c in CORNER_NAMES], _model(), d)))
    assert "".join(r["model"]) == expected()
    assert sorted(r["volts"]) == sorted(CORNER_NAMES)


def test_q_is_sampled_before_and_after_each_edge():
    """Q differs between the sample before and after an edge in some period, so
    a model whose Q follows A without the clock gives another sequence."""
    e = expected()
    n = len(e) // 2
    assert e[n:] != e[:n]


@pytest.mark.parametrize("old,new", [
    ("buf (Q, iq);", "not (Q, iq);"),                      # Q inverted
    ("buf (Q, iq);", "buf (Q, A);"),                       # no flop: Q follows A
    ("always @(posedge CLK)", "always @(negedge CLK)"),    # the other edge
])
def test_a_damaged_model_fails(tmp_path, old, new):
    text = _model().read_text()
    assert old in text
    bad = tmp_path / f"{CELL}.v"
    bad.write_text(text.replace(old, new))
    with pytest.raises(functional.FunctionalMismatch):
        functional.check(_dut(), [CORNERS["tt"]], bad, tmp_path / "run")


@pytest.mark.parametrize("a,b", [("A", "CLK"), ("Q", "Y")])
def test_netlist_with_two_nets_exchanged_fails(tmp_path, a, b):
    """Two nets exchanged inside the subcircuit (its port line unchanged)."""
    src = extracted_netlist(CELL)
    out, inside = [], False
    for line in src.read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            inside = True
        elif inside and not line.upper().startswith(".ENDS"):
            line = " ".join({a: b, b: a}.get(t, t) for t in line.split())
        out.append(line)
    bad = tmp_path / src.name
    bad.write_text("\n".join(out) + "\n")
    assert bad.read_text() != src.read_text()
    with pytest.raises((functional.FunctionalMismatch, sim.SimFailed)):
        functional.check(_dut(bad), [CORNERS["tt"]], _model(), tmp_path / "run")
