"""The Verilog model's specify delays (build/<cell>.v, written by `irtick
build`, for every logic and clocked cell) are the Liberty reference delays of
the committed tt file: cell_rise and cell_fall of each delay arc (A->Y, and a
clocked cell's rising-edge path from its clock to its flop output) at the
cell's reference point (nldm.reference_point: input slew 0.0966 ns, load 0.0234
pF at drive 1 and 0.0468 pF at drive 2), to 4 decimals of a ns; a changed
delay, swapped rise and fall, and a clock path written without its edge or
left out fail."""
from __future__ import annotations

import re

import pytest

from irtick import cells, paths
from irtick.char import libcheck, nldm
from irtick.kit import MissingInput
from irtick.views import liberty, verilog
from test_char_shared import CELLS, committed_lib

CLOCKED_CELLS = tuple(n for f in sorted(verilog.CLOCKED) for n in cells.of_family(f))
TIMED_CELLS = CELLS + CLOCKED_CELLS
EACH_CELL = pytest.mark.parametrize("cell", TIMED_CELLS)


def _model(cell):
    return paths.BUILD / f"{cell}.v"


def _table_point(cell, related="A", timing_type="combinational"):
    v = liberty.read_cell(committed_lib("tt", cell=cell), cell)
    a = [x for x in v.arcs if x.related == related and x.timing_type == timing_type]
    assert len(a) == 1
    slew, load = nldm.reference_point(cell)
    i, j = a[0].index_1.index(slew), a[0].index_2.index(load)
    return round(a[0].tables["cell_rise"][i][j], 4), round(a[0].tables["cell_fall"][i][j], 4)


def _expected(cell):
    """{specify path: the table point}: A->Y, and a clocked cell's clock path."""
    want = {("A", "Y"): _table_point(cell)}
    family = cells.get(cell).family
    if family in verilog.CLOCKED:
        clk, _data, q = verilog.CLOCKED[family]
        want[(f"posedge {clk}", q)] = _table_point(cell, clk, "rising_edge")
    return want


@EACH_CELL
def test_built_model_specify_equals_liberty_reference(cell):
    got = libcheck.check_specify(_model(cell), committed_lib("tt", cell=cell), cell)
    assert got == _expected(cell)


def _copy(tmp_path, cell, old, new):
    text = _model(cell).read_text()
    assert old in text
    p = tmp_path / _model(cell).name
    p.write_text(text.replace(old, new))
    return p


def _line(cell):
    r, f = _table_point(cell)
    return f"(A => Y) = ({r:.4f}, {f:.4f});", r, f


@EACH_CELL
def test_model_with_a_changed_delay_fails(tmp_path, cell):
    line, r, f = _line(cell)
    p = _copy(tmp_path, cell, line, f"(A => Y) = ({r + 0.0002:.4f}, {f:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)


@EACH_CELL
def test_model_with_rise_and_fall_swapped_fails(tmp_path, cell):
    line, r, f = _line(cell)
    assert r != f
    p = _copy(tmp_path, cell, line, f"(A => Y) = ({f:.4f}, {r:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)


@EACH_CELL
def test_model_against_the_other_corner_fails(cell):
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(_model(cell), committed_lib("ss", cell=cell), cell)


@EACH_CELL
def test_missing_model_or_specify_or_liberty_fails(tmp_path, cell):
    with pytest.raises(MissingInput):
        libcheck.check_specify(tmp_path / "none.v", committed_lib("tt", cell=cell), cell)
    text = _model(cell).read_text()
    block = re.findall(r"^  specify\n(?:    .*\n)+  endspecify\n", text, re.M)
    assert len(block) == 1 and _line(cell)[0] in block[0]
    p = _copy(tmp_path, cell, block[0], "")
    with pytest.raises(MissingInput):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)
    with pytest.raises(MissingInput):
        libcheck.check_specify(_model(cell), tmp_path / "none.lib", cell)


# --------------------------------------------------------------------------- a clocked cell's clock path
def _clock_line(cell) -> tuple[str, float, float]:
    clk, data, q = verilog.CLOCKED[cells.get(cell).family]
    r, f = _table_point(cell, clk, "rising_edge")
    return f"(posedge {clk} => ({q} +: {data})) = ({r:.4f}, {f:.4f});", r, f


def _clock_damages(cell) -> list:
    clk, data, q = verilog.CLOCKED[cells.get(cell).family]
    path = f"(posedge {clk} => ({q} +: {data}))"
    return [
        ("changed", lambda r, f: f"{path} = ({r:.4f}, {f + 0.0002:.4f});"),   # two of the last digit
        ("swapped", lambda r, f: f"{path} = ({f:.4f}, {r:.4f});"),            # rise and fall swapped
        ("no-edge", lambda r, f: f"({clk} => {q}) = ({r:.4f}, {f:.4f});"),   # the path without its edge
        ("missing", lambda r, f: ""),                                          # the path missing
    ]


CLOCK_DAMAGES = [pytest.param(c, damage, id=f"{c}-{name}")
                 for c in CLOCKED_CELLS for name, damage in _clock_damages(c)]


@pytest.mark.parametrize("cell,damage", CLOCK_DAMAGES)
def test_a_damaged_clock_path_fails(tmp_path, cell, damage):
    line, r, f = _clock_line(cell)
    assert r != f
    p = _copy(tmp_path, cell, line, damage(r, f))
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)


# --------------------------------------------------------------------------- a clocked cell's capture window
def _window_line(cell, name):
    line = [ln for ln in _model(cell).read_text().splitlines() if f"parameter real {name} =" in ln]
    assert len(line) == 1
    return line[0]


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_built_model_window_equals_liberty_setup_and_hold(cell):
    clk, data, _q = verilog.CLOCKED[cells.get(cell).family]
    lib = committed_lib("tt", cell=cell)
    v = liberty.read_cell(lib, cell)
    i, j = liberty.WINDOW_INDEX
    want = {}
    for c in v.constraints:
        if (c.pin, c.related) == (data, clk) and c.timing_type in ("setup_rising", "hold_rising"):
            want[c.timing_type] = c
    assert (want["setup_rising"].index_1[i], want["setup_rising"].index_2[j]) == (0.0186, 0.0186)
    expected = {e: (round(want["setup_rising"].tables[f"{e}_constraint"][i][j], 4),
                    round(want["hold_rising"].tables[f"{e}_constraint"][i][j], 4)) for e in ("rise", "fall")}
    assert libcheck.check_window(_model(cell), lib, cell) == expected


WINDOW_DAMAGES = [
    ("changed", lambda t, w: t.replace(_window_line_text(w, "SETUP_RISE"),
                                       f"  parameter real SETUP_RISE = {w['rise'][0] + 0.0002:.4f};")),
    ("swapped", lambda t, w: t.replace(_window_line_text(w, "SETUP_RISE"), "@@").replace(
        _window_line_text(w, "SETUP_FALL"), f"  parameter real SETUP_FALL = {w['rise'][0]:.4f};").replace(
        "@@", f"  parameter real SETUP_RISE = {w['fall'][0]:.4f};")),
    ("sign", lambda t, w: t.replace(_window_line_text(w, "HOLD_FALL"),
                                    f"  parameter real HOLD_FALL = {-w['fall'][1]:.4f};")),
]


def _window_line_text(w, name):
    edge = "rise" if name.endswith("RISE") else "fall"
    value = w[edge][0 if name.startswith("SETUP") else 1]
    return f"  parameter real {name} = {value:.4f};"


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
@pytest.mark.parametrize("name,damage", WINDOW_DAMAGES, ids=[d[0] for d in WINDOW_DAMAGES])
def test_a_damaged_window_fails(tmp_path, cell, name, damage):
    text = _model(cell).read_text()
    w = libcheck.model_window(text, cell)
    p = tmp_path / _model(cell).name
    p.write_text(damage(text, w))
    assert p.read_text() != text
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_window(p, committed_lib("tt", cell=cell), cell)


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_window_against_the_other_corner_fails(cell):
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_window(_model(cell), committed_lib("ss", cell=cell), cell)


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_missing_or_repeated_window_parameter_fails(tmp_path, cell):
    text = _model(cell).read_text()
    line = _window_line(cell, "HOLD_RISE") + "\n"
    for bad in (text.replace(line, ""), text.replace(line, line + line),
                text.replace(line, line.replace("= ", "= x"))):
        p = tmp_path / _model(cell).name
        p.write_text(bad)
        with pytest.raises(MissingInput):
            libcheck.check_window(p, committed_lib("tt", cell=cell), cell)
    with pytest.raises(MissingInput):
        libcheck.check_window(tmp_path / "none.v", committed_lib("tt", cell=cell), cell)
