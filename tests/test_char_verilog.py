"""The Verilog model's specify delays (build/irt_dly_1.v, written by `irtick
build`) are the Liberty reference delays of the committed tt file: cell_rise and
cell_fall at input slew 0.0966 ns and load 0.0234 pF, to 4 decimals of a ns."""
from __future__ import annotations

import pytest

from irtick import paths
from irtick.char import libcheck
from irtick.kit import MissingInput
from irtick.views import liberty
from test_char_shared import CELL, committed_lib

MODEL = paths.BUILD / f"{CELL}.v"


def _table_point():
    a = liberty.read_cell(committed_lib("tt"), CELL).arcs[0]
    i, j = a.index_1.index(0.0966), a.index_2.index(0.0234)
    return round(a.tables["cell_rise"][i][j], 4), round(a.tables["cell_fall"][i][j], 4)


def test_built_model_specify_equals_liberty_reference():
    got = libcheck.check_specify(MODEL, committed_lib("tt"), CELL)
    assert got == {("A", "Y"): _table_point()}


def _copy(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    p = tmp_path / MODEL.name
    p.write_text(text.replace(old, new))
    return p


def _line():
    r, f = _table_point()
    return f"(A => Y) = ({r:.4f}, {f:.4f});", r, f


def test_model_with_a_changed_delay_fails(tmp_path):
    line, r, f = _line()
    p = _copy(tmp_path, line, f"(A => Y) = ({r + 0.0002:.4f}, {f:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt"), CELL)


def test_model_with_rise_and_fall_swapped_fails(tmp_path):
    line, r, f = _line()
    assert r != f
    p = _copy(tmp_path, line, f"(A => Y) = ({f:.4f}, {r:.4f});")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, committed_lib("tt"), CELL)


def test_model_against_the_other_corner_fails():
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(MODEL, committed_lib("ss"), CELL)


def test_missing_model_or_specify_or_liberty_fails(tmp_path):
    with pytest.raises(MissingInput):
        libcheck.check_specify(tmp_path / "none.v", committed_lib("tt"), CELL)
    line, _, _ = _line()
    p = _copy(tmp_path, "  specify\n    " + line + "\n  endspecify\n", "")
    with pytest.raises(MissingInput):
        libcheck.check_specify(p, committed_lib("tt"), CELL)
    with pytest.raises(MissingInput):
        libcheck.check_specify(MODEL, tmp_path / "none.lib", CELL)
