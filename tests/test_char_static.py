"""The Liberty (pins, area, leakage at tt and ss; no arcs) and Verilog model of
every cell characterised statically (char/static.py: the families of
static.FAMILIES, today irt_rbias).

The committed files against the product's regeneration (`irtick char <cell>`)
and against an independent simulation written here: a transient from a supply
ramp (not an operating point), the supply current read through a 0 V probe and
averaged over a late window, with its own runner.  The cell's output is
static.OUTPUT, its width the one its family's generator plans (PLANNED_WIDTH).
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from irtick import cells, paths, template as T
from irtick.cells import rbias
from irtick.char import libcheck, static
from irtick.corners import CORNERS, RES_SECTION
from irtick.views import liberty
import indep_ngspice
from test_char_shared import (CORNER_NAMES, cell_params, committed_lib, extracted_netlist, parse_tagged,
                              regenerated_libs, shared)

STATIC_CELLS = tuple(n for f in static.FAMILIES for n in cells.of_family(f))
CELL = STATIC_CELLS[0]   # the cell of the cases that test a gate itself (made-up verdict inputs)
OUT = static.OUTPUT
# family -> the cell width (nm) its generator plans, for a drive
PLANNED_WIDTH = {"rbias": lambda drive: rbias.plan().width}
LEAK_REL = 0.05          # as the logic cells' leakage against their independent run
pytestmark = pytest.mark.xdist_group("char-static")
EACH_CELL = pytest.mark.parametrize("cell", cell_params("char-static", STATIC_CELLS))


def view(corner: str, cell: str = CELL) -> liberty.CellView:
    return liberty.read_cell(committed_lib(corner, cell=cell), cell)


# --------------------------------------------------------------------------- committed files
@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_committed_liberty_has_every_entry_type(cell, corner):
    v = view(corner, cell)
    assert set(v.pins) == {OUT}
    b = v.pins[OUT]
    assert (b.direction, b.capacitance, b.function) == ("output", 0.0, None)
    assert v.arcs == [] and v.leakage == {}
    assert v.cell_leakage > 0
    assert v.pg_pins == {"VDD": "primary_power", "VSS": "primary_ground"}
    d = cells.get(cell)
    assert v.area == pytest.approx(T.um(PLANNED_WIDTH[d.family](d.drive)) * T.um(T.HEIGHT), rel=1e-9)
    lib = liberty.read_library(committed_lib(corner, cell=cell))
    assert lib.args == [f"{cell}_{CORNERS[corner].lib_suffix}"]
    assert float(lib.simple("nom_voltage")) == CORNERS[corner].vdd
    assert float(lib.simple("nom_temperature")) == CORNERS[corner].temp
    assert RES_SECTION[corner] in lib.simple("comment")


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_opensta_reads_committed_liberty_cleanly(cell, corner):
    out = libcheck.sta_read(committed_lib(corner, cell=cell), cell, arcs=False)
    for pin in (f" {OUT} output", " VDD power", " VSS ground"):
        assert pin in out


REPORT = f"Cell {CELL}\nLibrary x\n VDD power\n VSS ground\n {OUT} output\n"


def test_sta_verdict_on_a_cell_without_arcs():
    assert libcheck.sta_verdict(0, REPORT, CELL, arcs=False) == []
    assert libcheck.sta_verdict(0, REPORT + "\nTiming arcs\n A -> Y\n", CELL, arcs=False)
    assert libcheck.sta_verdict(0, REPORT, CELL, arcs=True)
    assert libcheck.sta_verdict(0, REPORT + "Warning: x.lib line 3, y\n", CELL, arcs=False)
    assert libcheck.sta_verdict(1, REPORT, CELL, arcs=False)


@EACH_CELL
def test_opensta_gate_fails_on_a_damaged_copy(tmp_path, cell):
    text = committed_lib("tt", cell=cell).read_text()
    p = tmp_path / "damaged.lib"
    assert f"    pin ({OUT}) {{" in text
    p.write_text(text.replace(f"    pin ({OUT}) {{", f"    pin ({OUT}) ", 1))
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.sta_read(p, cell, arcs=False)


# --------------------------------------------------------------------------- regeneration
@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_committed_liberty_matches_regeneration(cell, corner):
    regen = regenerated_libs(cell=cell)[corner]
    assert regen.name == committed_lib(corner, cell=cell).name
    libcheck.check_regenerated(committed_lib(corner, cell=cell), regen, cell)
    libcheck.sta_read(regen, cell, arcs=False)


@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (1.0098, False), (0.9902, False)])
@EACH_CELL
def test_leakage_just_past_one_percent(cell, factor, fails):
    ref = view("tt", cell)
    new = copy.deepcopy(ref)
    new.cell_leakage *= factor
    out = libcheck.compare_views(ref, new)
    assert bool(out) == fails, out
    if fails:
        assert len(out) == 1 and "cell_leakage_power" in out[0]


@EACH_CELL
def test_a_pin_changed_to_input_fails_the_comparison(cell):
    ref = view("ss", cell)
    new = copy.deepcopy(ref)
    new.pins[OUT].direction = "input"
    assert libcheck.compare_views(ref, new)


# --------------------------------------------------------------------------- independent run
WINDOW_US = (15.0, 20.0)      # averaging window, after the supply ramp (0..1 us) and settling


def _deck(netlist: Path, corner: str) -> str:
    """The deck of the one static cell whose subcircuit the netlist holds."""
    c = CORNERS[corner]
    heads = [ln.split() for ln in netlist.read_text().splitlines() if ln.upper().startswith(".SUBCKT")]
    (cell, ports), = [(h[1], h[2:]) for h in heads if h[1] in STATIC_CELLS]
    conn = {OUT: "b", "VDD": "vp", "VSS": "0"}
    return "\n".join([
        f"* independent run of {cell} at {corner}",
        f".lib cornerMOSlv.lib {c.model_section}",
        f".lib cornerRES.lib {RES_SECTION[corner]}",
        f".include {netlist}",
        f".temp {c.temp}",
        f"VS s 0 PWL(0 0 1u {c.vdd})",
        "VP s vp 0",
        f"X1 {' '.join(conn[p] for p in ports)} {cell}",
        ".control",
        "tran 10n 20u",
        f"meas tran iavg avg i(VP) from={WINDOW_US[0]}u to={WINDOW_US[1]}u",
        f"meas tran b0 find v(b) at={WINDOW_US[0]}u",
        f"meas tran b1 find v(b) at={WINDOW_US[1]}u",
        'echo "RB iavg $&iavg"', 'echo "RB b0 $&b0"', 'echo "RB b1 $&b1"',
        ".endc", ".end", ""])


def _run(netlist: Path, corner: str, work: Path) -> dict[str, float]:
    out = indep_ngspice.run(_deck(netlist, corner), work, "rb")
    if "rror" in out:
        raise RuntimeError(f"independent ngspice run failed; see {work / 'rb.log'}")
    r = parse_tagged(out, "RB", ["iavg", "b0", "b1"])
    return {"power_pw": r["iavg"] * CORNERS[corner].vdd * 1e12, "bias_v": (r["b0"], r["b1"])}


def independent(cell: str) -> dict[str, dict]:
    netlist = extracted_netlist(cell)
    return shared(f"independent-{cell}", lambda d: {c: _run(netlist, c, d / c) for c in CORNER_NAMES})


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_leakage_matches_independent_simulation(cell, corner):
    sim = independent(cell)[corner]
    b0, b1 = sim["bias_v"]
    assert abs(b1 - b0) < 1e-3, f"{OUT} still moving in the averaging window"
    lib = view(corner, cell).cell_leakage
    s = sim["power_pw"]
    assert s > 0 and abs(lib - s) <= LEAK_REL * s, (lib, s)
    assert abs(2 * lib - s) > LEAK_REL * s and abs(lib / 2 - s) > LEAK_REL * s


@pytest.mark.slow
@EACH_CELL
def test_leakage_order_of_the_corners_is_the_simulated_one(cell):
    """tt and ss differ (supply, temperature, resistor section): the committed
    files and the independent run put them in the same order."""
    sim = independent(cell)
    assert (view("tt", cell).cell_leakage > view("ss", cell).cell_leakage) == \
        (sim["tt"]["power_pw"] > sim["ss"]["power_pw"])
    assert view("tt", cell).cell_leakage != view("ss", cell).cell_leakage


# --------------------------------------------------------------------------- Verilog model
@EACH_CELL
def test_verilog_model_is_the_port_and_no_logic(cell):
    text = (paths.BUILD / f"{cell}.v").read_text()
    body = re.search(rf"module {cell} \((.*?)\);(.*?)endmodule", text, re.S)
    assert body and body.group(1) == OUT
    stmts = [ln.strip() for ln in body.group(2).splitlines() if ln.strip() and not ln.strip().startswith("//")]
    assert stmts == [f"output {OUT};"]
