"""The committed Liberty at the second bias point (the specification, section
"Proof for this project": delay Liberty at the nominal bias and at one other
bias point): OpenSTA reads it with no Warning or Error, its header names the
bias, and on the files themselves every delay at the lower bias is larger than
the nominal one at the same table point, both edges, both corners; for every
built cell.  The slower-at-lower-bias verdict is also run on copies of
irt_dly_1's files changed at one point.

Regeneration and the independent re-simulation of one arc at this bias are in
test_char_regen.py and test_char_arc.py (parametrised over both biases)."""
from __future__ import annotations

import copy

import pytest

from irtick.char import libcheck, liberty_run, nldm
from irtick.char.liberty_run import SECOND_BIAS
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.views import liberty
from test_char_shared import CELL, CORNER_NAMES, DELAY_CELLS, committed_lib


def view(corner, bias, cell=CELL):
    return liberty.read_cell(committed_lib(corner, bias, cell), cell)


def test_second_bias_is_inside_the_stated_range_and_below_nominal():
    from irtick.char import sweep
    lo, hi = sweep.MONOTONIC_RANGE
    assert lo <= SECOND_BIAS < NOMINAL_BIAS <= hi


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DELAY_CELLS)
def test_committed_second_bias_files_exist_with_the_bias_in_name_and_header(cell, corner):
    p = committed_lib(corner, SECOND_BIAS, cell)
    assert p.name == f"{cell}_{CORNERS[corner].lib_suffix}_bias0p55V.lib"
    lib = liberty.parse(p.read_text())
    assert lib.args == [p.stem]
    assert f"{cell} at BIAS 0.550 V, {CORNERS[corner].model_section}" in lib.simple("comment")
    assert float(lib.simple("nom_voltage")) == CORNERS[corner].vdd
    assert float(lib.simple("nom_temperature")) == CORNERS[corner].temp


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DELAY_CELLS)
def test_opensta_reads_committed_second_bias_liberty_cleanly(cell, corner):
    out = libcheck.sta_read(committed_lib(corner, SECOND_BIAS, cell), cell)
    assert "A -> Y" in out
    for pin in (" A input", " BIAS input", " Y output function=A", " VDD power", " VSS ground"):
        assert pin in out


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DELAY_CELLS)
def test_second_bias_file_has_every_entry_of_the_nominal_one(cell, corner):
    a, b = view(corner, NOMINAL_BIAS, cell), view(corner, SECOND_BIAS, cell)
    assert set(a.pins) == set(b.pins) == {"A", "BIAS", "Y"}
    assert set(a.leakage) == set(b.leakage) == {"!A", "A"}
    assert [(x.related, x.output, x.sense, x.index_1, x.index_2) for x in a.arcs] == \
           [(x.related, x.output, x.sense, x.index_1, x.index_2) for x in b.arcs]
    assert (b.arcs[0].index_1, b.arcs[0].index_2) == nldm.grid(cell)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", DELAY_CELLS)
def test_every_delay_is_larger_at_the_lower_bias_both_edges(cell, corner):
    """On the committed files: all 49 points of cell_rise and of cell_fall."""
    nominal, lower = view(corner, NOMINAL_BIAS, cell), view(corner, SECOND_BIAS, cell)
    assert liberty_run.slower_at_lower_bias(nominal, lower) == []
    # and the other way round every point fails
    assert len(liberty_run.slower_at_lower_bias(lower, nominal)) == 2 * 49


# --------------------------------------------------------------------------- verdict cases
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("ij", [(0, 0), (6, 6), (3, 2)])
@pytest.mark.parametrize("how", ["equal", "below"])
def test_one_point_not_slower_fails_alone(table, ij, how):
    nominal, lower = view("tt", NOMINAL_BIAS), view("tt", SECOND_BIAS)
    lower = copy.deepcopy(lower)
    i, j = ij
    ref = nominal.arcs[0].tables[table][i][j]
    lower.arcs[0].tables[table][i][j] = ref if how == "equal" else ref * 0.999
    fails = liberty_run.slower_at_lower_bias(nominal, lower)
    assert len(fails) == 1 and table in fails[0], fails


def test_one_point_just_slower_passes():
    nominal, lower = view("ss", NOMINAL_BIAS), view("ss", SECOND_BIAS)
    lower = copy.deepcopy(lower)
    lower.arcs[0].tables["cell_fall"][2][5] = nominal.arcs[0].tables["cell_fall"][2][5] * 1.0001
    assert liberty_run.slower_at_lower_bias(nominal, lower) == []


def test_missing_arc_or_other_index_fails():
    nominal, lower = view("tt", NOMINAL_BIAS), view("tt", SECOND_BIAS)
    gone = copy.deepcopy(lower)
    gone.arcs.clear()
    assert liberty_run.slower_at_lower_bias(nominal, gone)
    assert liberty_run.slower_at_lower_bias(gone, gone)
    moved = copy.deepcopy(lower)
    moved.arcs[0].index_2 = tuple(x * 2 for x in moved.arcs[0].index_2)
    assert liberty_run.slower_at_lower_bias(nominal, moved)


def test_missing_second_bias_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read_cell(tmp_path / committed_lib("tt", SECOND_BIAS).name, CELL)
    with pytest.raises(liberty.LibertyError):
        libcheck.sta_read(tmp_path / committed_lib("tt", SECOND_BIAS).name, CELL)
