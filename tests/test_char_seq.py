"""The committed sequential Liberty (tt and ss, the nominal bias) of every cell
of liberty_run.SEQUENTIAL_FAMILIES (today irt_tdctap_1): OpenSTA reads it with
the check arcs, it lies within the specification's limits of a regeneration
(`irtick char <cell>`), and each table type agrees at one point with an
independent re-simulation (tests/seq_indep.py: its own deck, stimulus,
measurement, pass rule and runner), three ngspice runs per corner:
- measured figures (A->Y, CLK->Q, pin capacitances, leakage): within 5% or
  2 ps, whichever is larger, of the entry (libcheck.arc_ok, the specification's
  limit for an arc); pin capacitances within CAP_REL of the greatest over
  the states the independent run measures them in, and under none of those
  states by more than CAP_REL (cap_misses); leakage within LEAK_REL;
- setup, hold and min_pulse_width, which the product finds by bisection: a
  boundary check at the committed entry L instead of a second bisection; the
  cell's copies pass at L plus arc_ok's limit and fail at L minus it (one run
  for each side, every figure of the corner in it), so the independent figure
  lies inside arc_ok's band.
The points lie at fixed positions of the cell's Liberty grid (seq_indep.points).

The wrong values below (half, twice, a swapped edge, the table's extremes, the
lesser stored value) are judged on what the runs establish: a measured figure
by arc_ok, a bounded one by its interval (seq_indep.shown_wrong: no figure
inside the interval would let arc_ok pass).  Why each point catches a factor
of 2, a swapped edge or sense, and a min for a max on irt_tdctap_1, at both
corners:
- CLK->Q at CLK slew 0.0966 ns and the first Q load, 0.001 pF: half or twice
  each figure is off by more than the limit; rise and fall delays and
  transitions differ by more than it (at larger loads the two transitions
  come within 5% of each other at ss); the table's greatest entries and its
  least delays lie beyond the limit of the point (the least transitions, at
  the first slew and the same load, lie within it: not used, as test_char_arc).
- Setup and hold at A slew 0.6408 ns and CLK slew 0.0186 ns: setup is positive
  and hold negative, each over 0.2 ns in size, so a setup written with the
  hold value (the planted patch) fails, as does half or twice either; rise and
  fall differ by more than the sum of their limits (an interval is as wide as
  its band); the greatest and least entries of each table lie further from the
  point than that too (at A slew 0.0186 ns the point would itself be the least
  setup_fall and the greatest hold_fall).  Each hold is the greater of two
  bisections (after a stored opposite value, after the same one; both copies
  run here): for a rising A the lesser fails; for a falling A the two lie
  within the limit of each other (listed misses, GREATER_NOT_TOLD).
- Minimum pulse width at CLK slew 0.174 ns: high and low differ by more than
  the sum of their limits; the written width is the greater over the stored
  value, and the lesser (the min written for the max) passes under the band
  (its copy seq_indep.BELOW_NS under it) for the low pulse at tt and ss and for
  the high pulse at tt (also at CLK slew 0.3294 ns); for the high pulse at ss
  the two stored values' widths lie within the limit of each other at both
  slews: listed misses (strict xfail, UNMET.md).  The greatest low-pulse entry
  at tt (0.1078 ns) is shown wrong by 1 ps: its band starts 1 ps above the
  interval.
- A->Y at the last A slew and first load, as the other cells (test_char_arc).
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

import seq_indep
from irtick import cells
from irtick.char import libcheck, liberty_run, nldm, seqchar
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.views import liberty
from test_char_shared import (CORNER_NAMES, cell_params, committed_lib, extracted_netlist, hold_note_tables,
                              regenerated_libs, result_in_copy, shared, stated_bias)

from conftest import patched_source

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("char-seq")]

SEQ_CELLS = tuple(n for f in liberty_run.SEQUENTIAL_FAMILIES for n in cells.of_family(f))
EACH_CELL = pytest.mark.parametrize("cell", cell_params("char-seq", SEQ_CELLS))
CASES = Path(__file__).parent / "cases" / "char"
CAP_REL = 0.10
LEAK_REL = 0.05


def lib(cell: str, corner: str) -> Path:
    return committed_lib(corner, NOMINAL_BIAS, cell)


def view(cell: str, corner: str) -> liberty.CellView:
    return liberty.read_cell(lib(cell, corner), cell)


def independent(cell: str) -> dict[str, dict]:
    """seq_indep.simulate at tt and ss (side by side), at the committed entries
    and at the BIAS each committed file states it was made at."""
    netlist = extracted_netlist(cell)

    def make(d: Path):
        from concurrent.futures import ThreadPoolExecutor
        entries = {c: {f: points(cell, c)[f][0] for f in seq_indep.BOUNDED} for c in CORNER_NAMES}
        with ThreadPoolExecutor(len(CORNER_NAMES)) as ex:
            futs = {c: ex.submit(seq_indep.simulate, netlist, c, d / c, cell, entries[c],
                                 stated_bias(lib(cell, c), cell)) for c in CORNER_NAMES}
            return {c: f.result() for c, f in futs.items()}

    return shared(f"independent-seq-{cell}", make)


def _arc(v, related, output):
    return [a for a in v.arcs if (a.related, a.output) == (related, output)][0]


def _check(v, kind):
    return [k for k in v.constraints if k.timing_type == kind][0]


def points(cell: str, corner: str) -> dict[str, tuple[float, list[float]]]:
    """{figure: (table entry at the point, every entry of its table)}."""
    v, pts = view(cell, corner), seq_indep.points(cell)
    out = {}
    ay = _arc(v, "A", "Y")
    i, j = ay.index_1.index(pts.ay_slew_ns), ay.index_2.index(pts.ay_load_pf)
    for t in liberty.TABLES:
        out[f"ay_{t}"] = (ay.tables[t][i][j], [x for r in ay.tables[t] for x in r])
    cq = _arc(v, "CLK", "Q")
    i, j = cq.index_1.index(pts.cq_slew_ns), cq.index_2.index(pts.cq_load_pf)
    for t in liberty.TABLES:
        out[f"cq_{t}"] = (cq.tables[t][i][j], [x for r in cq.tables[t] for x in r])
    for what in ("setup", "hold"):
        k = _check(v, f"{what}_rising")
        i = k.index_1.index(pts.constraint_a_slew_ns)
        j = k.index_2.index(pts.constraint_slew_ns)
        for edge in ("rise", "fall"):
            rows = k.tables[f"{edge}_constraint"]
            out[f"{what}_{edge}"] = (rows[i][j], [x for r in rows for x in r])
    k = _check(v, "min_pulse_width")
    i = k.index_1.index(pts.mpw_slew_ns)
    for edge, kind in (("rise", "high"), ("fall", "low")):
        row = k.tables[f"{edge}_constraint"][0]
        out[f"mpw_{kind}"] = (row[i], list(row))
    row = k.tables["rise_constraint"][0]
    out["mpw_high_wide"] = (row[k.index_1.index(pts.mpw_wide_slew_ns)], list(row))
    return out


def truth(cell: str, corner: str) -> dict[str, float | seq_indep.Interval]:
    """{figure: the independent figure}: a measured value, or for a bounded
    figure (setup, hold, pulse width) the Interval its boundary runs establish."""
    s = independent(cell)[corner]
    return {**s["measured"], **seq_indep.figure_intervals(s["trials"])}


CONSTRAINT_FIGURES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
FIGURES = ([f"ay_{t}" for t in liberty.TABLES] + [f"cq_{t}" for t in liberty.TABLES]
           + list(CONSTRAINT_FIGURES) + ["mpw_high", "mpw_low"])


# --------------------------------------------------------------------------- OpenSTA
@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_opensta_reads_committed_liberty_with_its_checks(cell, corner):
    out = libcheck.sta_read(lib(cell, corner), cell, expect=libcheck.SEQUENTIAL_ARCS)
    for pin in (" A input", " BIAS input", " CLK input", " Q output function=IQ", " Y output function=A"):
        assert pin in out


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_committed_liberty_has_every_entry_type(cell, corner):
    v = view(cell, corner)
    assert v.ff == liberty.Flop("IQ", "IQN", "CLK", "A")
    assert v.pins["CLK"].clock
    for p in ("A", "BIAS", "CLK"):
        assert v.pins[p].direction == "input" and v.pins[p].capacitance > 0
    assert sorted((a.related, a.output, a.timing_type) for a in v.arcs) == [
        ("A", "Y", "combinational"), ("CLK", "Q", "rising_edge")]
    assert sorted((k.pin, k.related, k.timing_type) for k in v.constraints) == [
        ("A", "CLK", "hold_rising"), ("A", "CLK", "setup_rising"), ("CLK", "CLK", "min_pulse_width")]
    assert _check(v, "setup_rising").index_1 == seqchar.CONSTRAINT_SLEWS_NS
    assert _check(v, "setup_rising").index_2 == seqchar.CONSTRAINT_CLK_SLEWS_NS
    assert _check(v, "min_pulse_width").index_1 == seqchar.MPW_SLEWS_NS
    assert _arc(v, "CLK", "Q").index_1 == seqchar.CLK_SLEWS_NS
    assert v.pins["CLK"].max_transition == max(seqchar.CLK_SLEWS_NS)
    assert set(v.leakage) == {seqchar.when(*s) for s in seqchar.LEAK_STATES}
    assert v.cell_leakage == pytest.approx(sum(v.leakage.values()) / 8, rel=1e-5)
    comment = liberty.read_library(lib(cell, corner)).simple("comment")
    assert "bisection" in comment
    text = lib(cell, corner).read_text()
    assert "next_state names A" in text and "sit on A" in text


# --------------------------------------------------------------------------- regeneration
@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_committed_liberty_matches_regeneration(cell, corner):
    libcheck.check_regenerated(lib(cell, corner), regenerated_libs(NOMINAL_BIAS, cell)[corner], cell)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_opensta_reads_regenerated_liberty(cell, corner):
    libcheck.sta_read(regenerated_libs(NOMINAL_BIAS, cell)[corner], cell, expect=libcheck.SEQUENTIAL_ARCS)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_setup_as_hold_fails_against_regeneration(tmp_path, cell, corner):
    """A copy of the committed file whose setup group carries the hold tables."""
    v = view(cell, corner)
    _check(v, "setup_rising").tables = copy.deepcopy(_check(v, "hold_rising").tables)
    c = CORNERS[corner]
    info = liberty.LibraryInfo(liberty.read_library(lib(cell, corner)).args[0], c.vdd, c.temp, "damaged copy")
    p = liberty.write(tmp_path / lib(cell, corner).name, info, [v])
    with pytest.raises(libcheck.LibertyCheckFailed, match="setup_rising"):
        libcheck.check_regenerated(p, regenerated_libs(NOMINAL_BIAS, cell)[corner], cell)


# --------------------------------------------------------------------------- independent re-simulation
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("figure", FIGURES)
@EACH_CELL
def test_entry_matches_independent_simulation(cell, corner, figure):
    """A measured figure within libcheck.arc_ok of the entry; a bounded figure
    passes at the entry plus the limit and fails at the entry minus it."""
    entry, _table = points(cell, corner)[figure]
    t = truth(cell, corner)[figure]
    assert seq_indep.shown_right(entry, t), (entry, t)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("figure", FIGURES)
@EACH_CELL
def test_the_point_catches_half_and_twice(cell, corner, figure):
    entry, _table = points(cell, corner)[figure]
    t = truth(cell, corner)[figure]
    assert seq_indep.shown_wrong(2 * entry, t) and seq_indep.shown_wrong(entry / 2, t), (entry, t)


SWAPS = [("cq_cell_rise", "cq_cell_fall"), ("cq_rise_transition", "cq_fall_transition"),
         ("ay_cell_rise", "ay_cell_fall"), ("ay_rise_transition", "ay_fall_transition"),
         ("setup_rise", "setup_fall"), ("hold_rise", "hold_fall"),
         ("setup_rise", "hold_rise"), ("setup_fall", "hold_fall"), ("mpw_high", "mpw_low")]


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("x,y", SWAPS)
@EACH_CELL
def test_the_point_tells_edges_and_checks_apart(cell, corner, x, y):
    """A swapped edge (rise for fall), a swapped check (setup for hold) or a
    swapped pulse (high for low) fails, both ways."""
    p, t = points(cell, corner), truth(cell, corner)
    assert seq_indep.shown_wrong(p[y][0], t[x]) and seq_indep.shown_wrong(p[x][0], t[y])


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("figure", FIGURES)
@EACH_CELL
def test_the_point_tells_least_from_greatest(cell, corner, figure):
    """The table's greatest and least entries fail against the simulated point
    (a writer that put that extreme in the point's place would fail).  The
    least transitions sit at the point's (first) load and lie within the
    limit of it, as for the other cells (test_char_arc), so they are not used."""
    entry, table = points(cell, corner)[figure]
    t = truth(cell, corner)[figure]
    sides = [("greatest", max(table))]
    if not figure.endswith("transition"):
        sides.append(("least", min(table)))
    for side, ext in sides:
        assert ext != entry and seq_indep.shown_wrong(ext, t), (side, ext, entry, t)


# (cell, corner, figure) where the lesser of the two stored values' figures is
# not shown to lie outside the limit of the entry: a listed miss (UNMET.md).
# irt_tdctap_1 at ss: the high pulse's two widths lie within the limit of each
# other, at CLK slew 0.174 ns (mpw_high) and 0.3294 ns (mpw_high_wide); at tt
# and ss the hold of a falling A after a stored opposite value and after the
# same value (0.3 to 0.6 ps apart at this point, under its 13 ps limit).
GREATER_NOT_TOLD = {("irt_tdctap_1", "ss", "mpw_high"), ("irt_tdctap_1", "ss", "mpw_high_wide"),
                    ("irt_tdctap_1", "tt", "hold_fall"), ("irt_tdctap_1", "ss", "hold_fall")}


def _greater_over_the_stored_value(request, cell: str, corner: str, figure: str) -> None:
    if (cell, corner, figure) in GREATER_NOT_TOLD:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: the two figures "
                                              "lie within the limit of each other (UNMET.md)"))
    entry = points(cell, corner)[figure][0]
    trials = independent(cell)[corner]["trials"]
    greatest, least = truth(cell, corner)[figure], seq_indep.lesser_stored_value(trials, figure)
    assert seq_indep.shown_right(entry, greatest), (entry, greatest)
    assert seq_indep.shown_wrong(entry, least), (entry, least)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("kind", ["high", "low"])
@EACH_CELL
def test_pulse_width_written_is_the_greater_over_the_stored_value(request, cell, corner, kind):
    """At the pulse-width point (irt_tdctap_1: CLK slew 0.174 ns) the entry
    matches the greater of the two stored values' widths, and the lesser (a min
    written for the max) is shown to fail: its copy passes under the limit."""
    _greater_over_the_stored_value(request, cell, corner, f"mpw_{kind}")


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@EACH_CELL
def test_hold_written_is_the_greater_over_the_stored_value(request, cell, corner, edge):
    """At the setup and hold point the hold entry matches the later of the two
    stored values' holds (after a stored opposite value, Q changes; after the
    same value, Q keeps it), and the earlier one (a min written for the max)
    is shown to fail.  A rising A: the changed value's is later by 36 ps (tt)
    and 51 ps (ss); a falling A: the two lie within the limit of each other,
    a listed miss (GREATER_NOT_TOLD, UNMET.md; tests/test_char_hold_phase.py
    tells them apart at another point with probes of its own)."""
    _greater_over_the_stored_value(request, cell, corner, f"hold_{edge}")


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_committed_hold_is_the_greater_of_its_two_bisections(cell, corner):
    """The cell's notes give both bisections of each hold table; every entry is
    the greater of the two, and each table has entries where either is the
    greater or they differ (so a min written for the max would show)."""
    hold = _check(view(cell, corner), "hold_rising")
    for table in ("rise_constraint", "fall_constraint"):
        changed, kept = hold_note_tables(lib(cell, corner), table)
        for row, rc, rk in zip(hold.tables[table], changed, kept):
            for entry, c, k in zip(row, rc, rk):
                assert abs(entry - max(c, k)) <= 5e-5, (table, entry, c, k)
        assert any(c != k for rc, rk in zip(changed, kept) for c, k in zip(rc, rk)), table


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_high_pulse_width_at_the_wider_slew_is_the_greater_over_the_stored_value(request, cell, corner):
    """At the table's last CLK slew (irt_tdctap_1: 0.3294 ns) the high pulse's two
    stored values lie further apart at tt: the entry matches the greater, and the
    lesser (a min written for the max) is shown to fail.  At ss they lie within
    the limit of each other: a listed miss (GREATER_NOT_TOLD, UNMET.md)."""
    _greater_over_the_stored_value(request, cell, corner, "mpw_high_wide")


def _rel_ok(lib_v, sim_v, rel):
    return abs(lib_v - sim_v) <= rel * abs(sim_v)


# The pin capacitances measured in several states, and the Liberty entry of each.
STATE_CAPS = {"a_rise_cap": ("A", "rise_capacitance"), "a_fall_cap": ("A", "fall_capacitance"),
              "clk_rise_cap": ("CLK", "rise_capacitance"), "clk_fall_cap": ("CLK", "fall_capacitance"),
              "bias_cap": ("BIAS", "capacitance"), "y_cap": ("Y", "intrinsic_capacitance")}


def cap_misses(written: dict[str, float], s: dict) -> list[str]:
    """The capacitance gate: each written figure (pF, keys of STATE_CAPS) lies
    within CAP_REL of the greatest over the states of the independent run
    (`s`, seq_indep's measured figures) and is at least each state's figure
    less CAP_REL of it.  Returns the figures that miss, with the state."""
    misses = []
    for figure, value in written.items():
        states = s[f"{figure}_states"]
        if not _rel_ok(value, max(states.values()), CAP_REL):
            misses.append(f"{figure}: {value} against the greatest {max(states.values())}")
        misses += [f"{figure}: {value} under state {st} ({x})" for st, x in states.items()
                   if value < x * (1 - CAP_REL)]
    return misses


def _written_caps(v: liberty.CellView) -> dict[str, float]:
    return {figure: getattr(v.pins[pin], attr) for figure, (pin, attr) in STATE_CAPS.items()}


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_pin_capacitances_match_independent_simulation(cell, corner):
    """Each written pin capacitance against the independent run's states (A and
    CLK: the other's level, and Q for CLK; BIAS and Y: A and CLK): within
    CAP_REL of the greatest and covering each state; twice or half of it fails,
    and so does CLK's mean of the written rise and fall figures."""
    v, s = view(cell, corner), independent(cell)[corner]["measured"]
    written = _written_caps(v)
    assert cap_misses(written, s) == []
    for figure, value in written.items():
        assert cap_misses({figure: 2 * value}, s) and cap_misses({figure: value / 2}, s)
    assert _rel_ok(v.pins["CLK"].capacitance, (s["clk_rise_cap"] + s["clk_fall_cap"]) / 2, CAP_REL)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("figure", ["clk_rise_cap", "clk_fall_cap"])
@EACH_CELL
def test_clk_capacitance_covers_each_state_of_a_and_q(cell, corner, figure):
    """CLK's load differs with A and the stored Q by more than CAP_REL at this
    point (irt_tdctap_1 at tt: about 5.7 fF with A and Q high, 7.9 fF with both
    low): the written figure passes the gate, and the least state's figure (a
    min written for the max) and the state of A held high that stores 1 or
    keeps it (the figure of a run with A high only) fail it."""
    v, s = view(cell, corner), independent(cell)[corner]["measured"]
    states = s[f"{figure}_states"]
    assert sorted(states) == ["!A&!Q", "!A&Q", "A&!Q", "A&Q"]
    assert cap_misses({figure: _written_caps(v)[figure]}, s) == []
    a_high = states["A&!Q"] if figure == "clk_rise_cap" else states["A&Q"]
    for wrong in (min(states.values()), a_high):
        assert cap_misses({figure: wrong}, s), (figure, wrong, states)


def _cap_point(src: Path, work: Path, cell: str) -> dict:
    """The pin capacitances of the product's run from `src` at tt (the grid's
    first A slew, first load and first CLK slew, no bisection), in pF."""
    slews, loads = nldm.grid(cell)
    code = f"""
import json
from pathlib import Path
from irtick import cells
from irtick.char import bench, seqchar
from irtick.corners import CORNERS, NOMINAL_BIAS
dut = bench.Dut.from_netlist(Path({str(extracted_netlist(cell))!r}), {cell!r}, cells.get({cell!r}).ports)
r = seqchar.run_corner(dut, CORNERS["tt"], NOMINAL_BIAS, Path({str(work)!r}), ({slews[0]!r},), ({loads[0]!r},),
                       [], clk_slews_ns=({seqchar.CLK_SLEWS_NS[0]!r},))
print("RESULT " + json.dumps(r.caps))
"""
    caps = result_in_copy(src, code)
    names = {"a_rise": "a_rise_cap", "a_fall": "a_fall_cap", "clk_rise": "clk_rise_cap",
             "clk_fall": "clk_fall_cap", "bias": "bias_cap", "y": "y_cap"}
    return {names[k]: v for k, v in caps.items()}


@pytest.mark.xdist_group("char-patch")
@EACH_CELL
def test_unpatched_copy_passes_the_capacitance_gate(tmp_path, cell):
    caps = _cap_point(patched_source(tmp_path, None), tmp_path / "run", cell)
    assert cap_misses(caps, independent(cell)["tt"]["measured"]) == []


@pytest.mark.xdist_group("char-patch")
@pytest.mark.parametrize("patch", ["clk_cap_a_high.patch", "pin_cap_least_state.patch"])
@EACH_CELL
def test_clk_capacitance_of_one_state_fails_the_capacitance_gate(tmp_path, cell, patch):
    caps = _cap_point(patched_source(tmp_path, CASES / patch), tmp_path / "run", cell)
    misses = cap_misses(caps, independent(cell)["tt"]["measured"])
    assert any(m.startswith("clk_rise_cap") for m in misses), misses
    assert any(m.startswith("clk_fall_cap") for m in misses), misses


@pytest.mark.parametrize("corner", CORNER_NAMES)
@EACH_CELL
def test_leakage_by_state_matches_independent_simulation(cell, corner):
    v, s = view(cell, corner), independent(cell)[corner]["measured"]
    for state in seqchar.LEAK_STATES:
        w = seqchar.when(*state)
        assert _rel_ok(v.leakage[w], s[f"leak_{w}"], LEAK_REL), (w, v.leakage[w], s[f"leak_{w}"])
        assert not _rel_ok(2 * v.leakage[w], s[f"leak_{w}"], LEAK_REL)
    mean = sum(s[f"leak_{seqchar.when(*st)}"] for st in seqchar.LEAK_STATES) / 8
    assert _rel_ok(v.cell_leakage, mean, LEAK_REL)


# --------------------------------------------------------------------------- planted patch
def _setup_hold_point(src: Path, work: Path, cell: str) -> dict:
    """The product's measurement and writer from `src` at the re-simulated point:
    the setup and hold bisections at the setup and hold point, hold from each
    value stored before the edge (irt_tdctap_1: A slew 0.6408 ns, CLK slew
    0.0186 ns), written by cell_view
    into Liberty and read back.  The A->Y and CLK->Q tables are measured at the
    grid's first slew and load only.  The harness (not the product) fills the
    tables this run does not measure with the measured entry, so that the
    writer runs on a complete result."""
    pts = seq_indep.points(cell)
    slews, loads = nldm.grid(cell)
    code = f"""
import json, math
from pathlib import Path
from irtick import cells
from irtick.char import bench, seqchar
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.views import liberty
dut = bench.Dut.from_netlist(Path({str(extracted_netlist(cell))!r}), {cell!r}, cells.get({cell!r}).ports)
i = seqchar.CONSTRAINT_SLEWS_NS.index({pts.constraint_a_slew_ns!r})
j = seqchar.CONSTRAINT_CLK_SLEWS_NS.index({pts.constraint_slew_ns!r})
plans = [b for b in seqchar.bisections()
         if b.key[0] in seqchar.CONSTRAINT_KINDS + seqchar.KEPT_KINDS and b.key[1:] == (i, j)]
assert len(plans) == 6
r = seqchar.run_corner(dut, CORNERS["tt"], NOMINAL_BIAS, Path({str(work)!r}), ({slews[0]!r},), ({loads[0]!r},),
                       plans, clk_slews_ns=({seqchar.CLK_SLEWS_NS[0]!r},))
for kind, rows in r.constraints.items():
    measured = rows[i][j]
    for row in rows:
        for n in range(len(row)):
            row[n] = measured
for kind in r.mpw:
    r.mpw[kind] = [1.0] * len(r.mpw[kind])
v = seqchar.cell_view(r, 10.0)
p = liberty.write(Path({str(work)!r}) / "x.lib", liberty.LibraryInfo("x", 1.2, 25.0, "x"), [v])
back = liberty.read_cell(p, {cell!r})
out = {{}}
for k in back.constraints:
    if k.timing_type in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            out[k.timing_type.split("_")[0] + "_" + edge] = k.tables[edge + "_constraint"][i][j]
print("RESULT " + json.dumps(out))
"""
    return result_in_copy(src, code)


def verdict(fig: dict, t: dict) -> list[str]:
    """The independent-simulation gate on the setup and hold entries: the
    figures not shown right by the boundary runs (shown wrong, or undecided)."""
    return [k for k in CONSTRAINT_FIGURES if not seq_indep.shown_right(fig[k], t[k])]


@pytest.mark.xdist_group("char-patch")
@EACH_CELL
def test_unpatched_copy_passes_the_setup_hold_gate(tmp_path, cell):
    fig = _setup_hold_point(patched_source(tmp_path, None), tmp_path / "run", cell)
    assert verdict(fig, truth(cell, "tt")) == []


@pytest.mark.xdist_group("char-patch")
@EACH_CELL
def test_setup_written_as_hold_fails_the_setup_hold_gate(tmp_path, cell):
    fig = _setup_hold_point(patched_source(tmp_path, CASES / "setup_as_hold.patch"), tmp_path / "run", cell)
    t = truth(cell, "tt")
    assert set(verdict(fig, t)) == {"setup_rise", "setup_fall"}
    assert all(seq_indep.shown_wrong(fig[k], t[k]) for k in ("setup_rise", "setup_fall")), (fig, t)
