"""ngspice on the extracted netlist of every logic and clocked cell (the families
of cells.LOGIC_FAMILIES and views.verilog.CLOCKED) at tt and ss, nominal bias,
follows its Verilog model (build/<cell>.v, written by `irtick build`, run with
iverilog) on a fixed input sequence: Y follows A, and a clocked cell's flop
output holds the bit A had at each rising edge of its clock, sampled before and
after each edge.  Damaged models and netlists of each cell, and garbled
outputs, fail the same check."""
from __future__ import annotations

import pytest

from irtick import cells, paths
from irtick.char import bench, functional, sim
from irtick.corners import CORNERS
from irtick.kit import MissingInput
from irtick.views import verilog
from test_char_shared import CELL, CORNER_NAMES, cell_params, extracted_netlist, shared

CLOCKED_CELLS = tuple(n for f in sorted(verilog.CLOCKED) for n in cells.of_family(f))
CHECKED_CELLS = tuple(sorted(cells.LOGIC_CELLS)) + CLOCKED_CELLS


def _model(cell):
    return paths.BUILD / f"{cell}.v"


def _dut(netlist=None, cell=CELL):
    return bench.Dut.from_netlist(netlist or extracted_netlist(cell), cell, cells.get(cell).ports)


def _check_result(cell):
    def make(d):
        r = functional.check(_dut(cell=cell), [CORNERS[c] for c in CORNER_NAMES], _model(cell), d)
        return {"model": r.model, "volts": r.volts}
    return shared(f"functional-{cell}", make)


def expected(cell: str) -> str:
    """Each output (functional.outputs) at each sample time, output after output:
    Y is the bit in force; a flop's output the bit of the last rising edge of the
    clock (the previous bit before this period's edge)."""
    clocked = functional.clock(cell) is not None
    bits, times = functional.SEQUENCE, functional.sample_times_ns(functional.SEQUENCE, clocked)
    y = "".join(bits[int(t // functional.PERIOD_NS)] for t in times)
    if not clocked:
        return y
    q = ""
    for t in times:
        k, into = int(t // functional.PERIOD_NS), t % functional.PERIOD_NS
        q += bits[k] if into > functional.CLOCK_RISE_NS else bits[k - 1]
    return y + q


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("cell", cell_params("char-func", CHECKED_CELLS))
def test_extracted_netlist_follows_the_verilog_model_at_tt_and_ss(cell):
    r = _check_result(cell)
    if functional.clock(cell) is None:
        assert expected(cell) == functional.SEQUENCE      # the model is a buffer
    assert "".join(r["model"]) == expected(cell)
    assert sorted(r["volts"]) == sorted(CORNER_NAMES)


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
def test_sequence_has_both_edges_and_both_levels_held():
    s = functional.SEQUENCE
    assert "01" in s and "10" in s and "00" in s and "11" in s


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_q_is_sampled_before_and_after_each_edge(cell):
    """Q differs between the sample before and after an edge in some period, so
    a model whose Q follows A without the clock gives another sequence."""
    e = expected(cell)
    n = len(e) // 2
    assert e[n:] != e[:n]


def _damages(cell: str) -> list[tuple[str, str, str]]:
    """(id, old, new) text changes of the cell's model that the check must catch:
    a logic cell's Y inverted; a clocked cell's flop output inverted, following
    the data input without the clock, or taken at the other edge."""
    family = cells.get(cell).family
    if family not in verilog.CLOCKED:
        return [("y-inverted", "buf (Y, A);", "not (Y, A);")]
    clk, data, q = verilog.CLOCKED[family]
    return [("q-inverted", f"buf ({q}, iq);", f"not ({q}, iq);"),
            ("no-flop", f"buf ({q}, iq);", f"buf ({q}, {data});"),
            ("other-edge", f"always @(posedge {clk})", f"always @(negedge {clk})")]


MODEL_DAMAGES = [pytest.param(c, old, new, id=f"{c}-{i}", marks=pytest.mark.xdist_group(f"char-func-{c}"))
                 for c in CHECKED_CELLS for i, old, new in _damages(c)]


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("cell,old,new", MODEL_DAMAGES)
def test_a_damaged_model_fails(tmp_path, cell, old, new):
    text = _model(cell).read_text()
    assert old in text
    bad = tmp_path / f"{cell}.v"
    bad.write_text(text.replace(old, new))
    with pytest.raises(functional.FunctionalMismatch):
        functional.check(_dut(cell=cell), [CORNERS["tt"]], bad, tmp_path / "run")


def _net_swaps(cell: str) -> list[tuple[str, str]]:
    """Pairs of nets exchanged inside the subcircuit: input and output; a clocked
    cell's data and clock, and its two outputs."""
    family = cells.get(cell).family
    if family not in verilog.CLOCKED:
        return [("A", "Y")]
    clk, data, q = verilog.CLOCKED[family]
    return [(data, clk), (q, "Y")]


NET_SWAPS = [pytest.param(c, a, b, id=f"{c}-{a}-{b}", marks=pytest.mark.xdist_group(f"char-func-{c}"))
             for c in CHECKED_CELLS for a, b in _net_swaps(c)]


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("cell,a,b", NET_SWAPS)
def test_netlist_with_two_nets_exchanged_fails(tmp_path, cell, a, b):
    """Two nets exchanged inside the subcircuit (its port line unchanged)."""
    src = extracted_netlist(cell)
    lines = src.read_text().splitlines()
    out, inside = [], False
    for line in lines:
        if line.upper().startswith(".SUBCKT"):
            inside = True
        elif inside and not line.upper().startswith(".ENDS"):
            line = " ".join({a: b, b: a}.get(t, t) for t in line.split())
        out.append(line)
    bad = tmp_path / src.name
    bad.write_text("\n".join(out) + "\n")
    assert bad.read_text() != src.read_text()
    with pytest.raises((functional.FunctionalMismatch, sim.SimFailed)):
        functional.check(_dut(bad, cell), [CORNERS["tt"]], _model(cell), tmp_path / "run")


def test_missing_model_fails(tmp_path):
    with pytest.raises(MissingInput):
        functional.model_samples(tmp_path / "none.v", CELL, tmp_path)


def test_model_without_the_module_fails(tmp_path):
    p = tmp_path / "x.v"
    p.write_text("module other (Y, A);\n output Y;\n input A;\n buf (Y, A);\nendmodule\n")
    with pytest.raises(MissingInput):
        functional.model_samples(p, CELL, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MissingInput):
        _dut(tmp_path / "none.spice")


def test_netlist_without_transistors_fails(tmp_path):
    p = tmp_path / "empty.spice"
    p.write_text(f".SUBCKT {CELL} Y BIAS A VDD VSS\nCext_1 A VSS 1f\n.ENDS\n")
    with pytest.raises(MissingInput):
        _dut(p)


@pytest.mark.parametrize("out", [
    "IRT seq 0 0.001\n",                                   # a sample missing
    "IRT seq 0 0.001\nIRT seq 1\n",                        # failed meas: no value
    "IRT seq 0 0.001\nIRT seq 1 1.2x\n",                   # not a number
    "IRT seq 0 0.001\nIRT seq 0 1.2\n",                    # twice the same
])
def test_sample_parser_fails_on_garbled_output(out):
    with pytest.raises(sim.SimFailed):
        functional.parse_samples(out, 2)


@pytest.mark.parametrize("out", ["IRTV 0 1\n", "IRTV 0 1\nIRTV 1 q\n", "IRTV 0 1\nIRTV one 1\n"])
def test_model_output_parser_fails_on_garbled_output(out):
    with pytest.raises(MissingInput):
        functional.parse_model_output(out, 2)


# --------------------------------------------------------------------------- verdict
VDD = 1.2


def test_logic_levels_just_past_each_threshold():
    assert functional.logic(functional.LOGIC_HIGH * VDD, VDD) == "1"
    assert functional.logic(functional.LOGIC_HIGH * VDD - 1e-4, VDD) == "x"
    assert functional.logic(functional.LOGIC_LOW * VDD, VDD) == "0"
    assert functional.logic(functional.LOGIC_LOW * VDD + 1e-4, VDD) == "x"


@pytest.mark.parametrize("k,v", [(0, 0.1 * VDD + 1e-4), (1, 0.9 * VDD - 1e-4), (1, 0.0), (0, VDD)])
def test_one_sample_off_fails_alone(k, v):
    model = ["0", "1", "0"]
    good = [0.0, VDD, 0.0]
    assert functional.compare("tt", good, VDD, model) == []
    volts = list(good)
    volts[k] = v
    fails = functional.compare("tt", volts, VDD, model)
    assert len(fails) == 1 and f"sample {k}" in fails[0]


def test_model_x_fails():
    assert functional.compare("ss", [0.0, VDD], VDD, ["0", "x"])


def test_sample_count_mismatch_fails():
    assert functional.compare("tt", [0.0], VDD, ["0", "1"])
