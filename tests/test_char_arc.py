"""One arc of every built cell re-simulated with a deck written in the tests
(see test_char_shared), at the last input slew and the first load, against the
committed Liberty at tt and ss, at each committed bias point (the delay
cells: the nominal bias and the second bias point; irt_sati_1: the nominal
bias): delays and transitions within 5% or 2 ps (whichever is larger); pin
capacitances and leakage from the same run."""
from __future__ import annotations

import pytest

from irtick.char import libcheck
from irtick.char.liberty_run import SECOND_BIAS
from irtick.views import liberty
from test_char_shared import (CORNER_NAMES, POINT_LOAD_PF, POINT_SLEW_NS, cell_bias_params,
                              committed_lib, independent, stated_bias)

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("char-arc")]

# Pin capacitance and leakage against the independent run: tight enough to
# catch a factor of 2 (and a wrong sign); the two runs measure them with
# different stimuli (A: another slew; BIAS: a 20 mV step against a 1 MHz
# small-signal analysis; Y: 100 MHz against 1 MHz; leakage: a transient average
# against an operating point).
CAP_REL = 0.10
LEAK_REL = 0.05


# every committed bias point of every built cell (the sampler: the nominal bias only)
CELL_BIASES = cell_bias_params("char-arc")
# (cell, corner, bias, table) where the re-simulated point itself holds the
# least entry of a delay table (there the delay falls with input slew), so the
# least-for-entry case cannot be run; each is a listed miss (UNMET.md).
POINT_IS_LEAST = {("irt_dly_1", "tt", SECOND_BIAS, "cell_fall"),
                  ("irt_dly_2", "tt", SECOND_BIAS, "cell_fall")}


def made_at(cell, corner, bias):
    """The BIAS the committed file at this bias point states it was made at: the
    independent run is made at that BIAS, so a file whose comment names another
    BIAS than its figures' fails against it."""
    return stated_bias(committed_lib(corner, bias, cell), cell)


def _point(cell, corner, bias):
    v = liberty.read_cell(committed_lib(corner, bias, cell), cell)
    a = v.arcs[0]
    i, j = a.index_1.index(POINT_SLEW_NS), a.index_2.index(POINT_LOAD_PF)
    return v, a, i, j


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
@pytest.mark.parametrize("table", liberty.TABLES)
def test_arc_entry_matches_independent_simulation(cell, corner, table, bias):
    _v, a, i, j = _point(cell, corner, bias)
    sim = independent(made_at(cell, corner, bias), cell)[corner][table]
    assert libcheck.arc_ok(a.tables[table][i][j], sim), (a.tables[table][i][j], sim)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_the_point_tells_edges_apart(cell, corner, bias):
    """At this point a swapped rise/fall, in delay or in transition, fails the arc limit."""
    _v, a, i, j = _point(cell, corner, bias)
    sim = independent(made_at(cell, corner, bias), cell)[corner]
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert not libcheck.arc_ok(a.tables[y][i][j], sim[x])
        assert not libcheck.arc_ok(a.tables[x][i][j], sim[y])


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_the_point_tells_least_from_greatest(cell, corner, bias):
    """The table's greatest entry of each kind, and the least of each delay,
    fail against the simulated point (a writer that put that extreme in its
    place would fail).  The least transitions sit at the same (first) load as
    the point and lie within the limit of it, so they are not used.  Where the
    point itself holds the least delay (POINT_IS_LEAST: there the delay falls
    with input slew), the least and the entry are one number and that case is
    left out; every greatest is still checked."""
    _v, a, i, j = _point(cell, corner, bias)
    sim = independent(made_at(cell, corner, bias), cell)[corner]
    for t in liberty.TABLES:
        flat = [x for r in a.tables[t] for x in r]
        assert max(flat) != a.tables[t][i][j]
        assert not libcheck.arc_ok(max(flat), sim[t])
    for t in ("cell_rise", "cell_fall"):
        flat = [x for r in a.tables[t] for x in r]
        if (cell, corner, bias, t) in POINT_IS_LEAST:
            assert min(flat) == a.tables[t][i][j]
            continue
        assert min(flat) != a.tables[t][i][j]
        assert not libcheck.arc_ok(min(flat), sim[t])


def _rel_ok(lib, sim, rel):
    return abs(lib - sim) <= rel * abs(sim)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_pin_capacitances_match_independent_simulation(cell, corner, bias):
    v, *_ = _point(cell, corner, bias)
    sim = independent(made_at(cell, corner, bias), cell)[corner]
    checks = [(v.pins["A"].rise_capacitance, sim["a_rise_cap"]),
              (v.pins["A"].fall_capacitance, sim["a_fall_cap"]),
              (v.pins["A"].capacitance, (sim["a_rise_cap"] + sim["a_fall_cap"]) / 2),
              (v.pins["BIAS"].capacitance, sim["bias_cap"]),
              (v.pins["Y"].intrinsic_capacitance, sim["y_cap"])]
    for lib, s in checks:
        assert s > 0 and _rel_ok(lib, s, CAP_REL), (lib, s)
        assert not _rel_ok(2 * lib, s, CAP_REL) and not _rel_ok(lib / 2, s, CAP_REL)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_leakage_matches_independent_simulation(cell, corner, bias):
    v, *_ = _point(cell, corner, bias)
    sim = independent(made_at(cell, corner, bias), cell)[corner]
    for when in ("!A", "A"):
        s = sim[f"leak_{when}"]
        assert s > 0 and _rel_ok(v.leakage[when], s, LEAK_REL), (when, v.leakage[when], s)
        assert not _rel_ok(2 * v.leakage[when], s, LEAK_REL)
    mean = (sim["leak_!A"] + sim["leak_A"]) / 2
    assert _rel_ok(v.cell_leakage, mean, LEAK_REL)
