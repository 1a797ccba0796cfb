"""irt_tdctap_1's Verilog model (build/irt_tdctap_1.v) carries the Liberty
reference delays of the committed tt file: A->Y and the rising-edge path
CLK->Q, cell_rise and cell_fall at liberty.REFERENCE_INDEX, to 4 decimals of a
ns; a changed delay, swapped rise and fall, and a clock path written without
its edge fail."""
from __future__ import annotations

import pytest

from irtick import paths
from irtick.char import libcheck
from irtick.corners import NOMINAL_BIAS
from irtick.views import liberty
from test_char_shared import committed_lib

CELL = "irt_tdctap_1"


def _lib():
    return committed_lib("tt", NOMINAL_BIAS, CELL)


def _model():
    return paths.BUILD / f"{CELL}.v"


def _table_point(related: str, timing_type: str) -> tuple[float, float]:
    v = liberty.read_cell(_lib(), CELL)
    a = [x for x in v.arcs if x.related == related and x.timing_type == timing_type]
    assert len(a) == 1
    i, j = liberty.REFERENCE_INDEX
    return round(a[0].tables["cell_rise"][i][j], 4), round(a[0].tables["cell_fall"][i][j], 4)


def test_model_specify_equals_the_liberty_reference_of_both_arcs():
    got = libcheck.check_specify(_model(), _lib(), CELL)
    assert got == {("A", "Y"): _table_point("A", "combinational"),
                   ("posedge CLK", "Q"): _table_point("CLK", "rising_edge")}


def _clock_line() -> tuple[str, float, float]:
    r, f = _table_point("CLK", "rising_edge")
    return f"(posedge CLK => (Q +: A)) = ({r:.4f}, {f:.4f});", r, f


def _copy(tmp_path, old, new):
    text = _model().read_text()
    assert old in text
    p = tmp_path / _model().name
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("damage", [
    lambda r, f: f"(posedge CLK => (Q +: A)) = ({r:.4f}, {f + 0.0002:.4f});",  # two of the last digit
    lambda r, f: f"(posedge CLK => (Q +: A)) = ({f:.4f}, {r:.4f});",           # rise and fall swapped
    lambda r, f: f"(CLK => Q) = ({r:.4f}, {f:.4f});",                          # the path without its edge
    lambda r, f: "",                                                            # the path missing
], ids=["changed", "swapped", "no-edge", "missing"])
def test_a_damaged_clock_path_fails(tmp_path, damage):
    line, r, f = _clock_line()
    assert r != f
    p = _copy(tmp_path, line, damage(r, f))
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(p, _lib(), CELL)
