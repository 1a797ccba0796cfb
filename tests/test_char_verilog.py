"""The Verilog model's specify delays (build/<cell>.v, written by `irtick
build`, for every built cell) are the Liberty reference delays of the committed
tt file: cell_rise and cell_fall at the cell's reference point
(nldm.reference_point: input slew 0.0966 ns, load 0.0234 pF at drive 1 and
0.0468 pF at drive 2), to 4 decimals of a ns."""
from __future__ import annotations

import pytest

from irtick import paths
from irtick.char import libcheck, nldm
from irtick.kit import MissingInput
from irtick.views import liberty
from test_char_shared import CELLS, committed_lib

pytestmark = pytest.mark.parametrize("cell", CELLS)


def _model(cell):
    return paths.BUILD / f"{cell}.v"


def _table_point(cell):
    a = liberty.read_cell(committed_lib("tt", cell=cell), cell).arcs[0]
    slew, load = nldm.reference_point(cell)
    i, j = a.index_1.index(slew), a.index_2.index(load)
    return round(a.tables["cell_rise"][i][j], 4), round(a.tables["cell_fall"][i][j], 4)


def test_built_model_specify_equals_liberty_reference(cell):
    got = libcheck.check_specify(_model(cell), committed_lib("tt", cell=cell), cell)
    assert got == {("A", "Y"): _table_point(cell)}


def _copy(tmp_path, cell, old, new):
    text = _model(cell).read_text()
    assert old in text
    p = tmp_path / _model(cell).name
    p.write_text(text.replace(old, new))
    return p


def _line(cell):
    r, f = _table_point(cell)
    return f"(A => Y) = ({r:.4f}, {f:.4f});", r, f


def test_model_with_a_changed_delay_fails(tmp_path, cell):
    line, r, f = _line(cell)
    p = _copy(tmp_path, cell, line, f"(A => Y) = ({r + 0.0002:.4f}, {f:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)


def test_model_with_rise_and_fall_swapped_fails(tmp_path, cell):
    line, r, f = _line(cell)
    assert r != f
    p = _copy(tmp_path, cell, line, f"(A => Y) = ({f:.4f}, {r:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)


def test_model_against_the_other_corner_fails(cell):
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(_model(cell), committed_lib("ss", cell=cell), cell)


def test_missing_model_or_specify_or_liberty_fails(tmp_path, cell):
    with pytest.raises(MissingInput):
        libcheck.check_specify(tmp_path / "none.v", committed_lib("tt", cell=cell), cell)
    line, _, _ = _line(cell)
    p = _copy(tmp_path, cell, "  specify\n    " + line + "\n  endspecify\n", "")
    with pytest.raises(MissingInput):
        libcheck.check_specify(p, committed_lib("tt", cell=cell), cell)
    with pytest.raises(MissingInput):
        libcheck.check_specify(_model(cell), tmp_path / "none.lib", cell)
