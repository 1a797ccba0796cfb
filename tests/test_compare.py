"""The comparison of the irtick cells with the kit's cells of their drive
(docs/compare.md: irt_dly_1 with the kit's drive-1 buffer and delay gates,
irt_dly_2 with sg13g2_buf_2): every reported figure against a plain ngspice
deck written in the tests (test_compare_shared), the written table against a
regeneration, area against the LEF, and the slower-edge column on real rows of
both orders.

Tolerances against the plain deck (test_compare_shared), each far inside a
factor of 2 (every figure doubled or halved fails, asserted below):

- kit cells, delay and transition: 25%.  The kit's tables come from the kit's
  own characterisation, the plain deck runs the kit's SPICE netlist without
  wiring capacitance and with an ideal linear ramp; the project's tool facts
  (section "ngspice with the kit models") put plain decks within about 5 to 20%
  of the kit's tables.  In a run on 2026-12-17 the largest difference here was
  10.5% (sg13g2_buf_2 cell_rise at ss).  A swapped rise and fall of a kit delay
  differs by only 2.7 to 7.7% at these points, so the order of rise and fall
  is asserted separately, for every pair.
- kit cells, A capacitance and leakage: 30%.  The plain deck counts the whole
  charge into A over a full swing (the kit's figures lay 12.6 to 21.5% below it
  in that run) and its leakage is an operating point of the kit's SPICE netlist
  (largest difference 27.5%, sg13g2_buf_1 with A high at tt; cell means within
  15%).
- kit cells, energy: the kit Liberty's internal energy 25%, this project's
  simulated energy 5% (largest seen 11.1% and 0.4%).
- irt_dly_1 and irt_dly_2 (the same extracted netlist in both decks): delay
  and transition within the specification's arc limit, 5% or 2 ps whichever is
  larger; A capacitance 10%; leakage 5%; energy 5% (largest seen 1.3%, the A
  capacitance of irt_dly_2 at 0.55 V and ss).
"""
from __future__ import annotations

import re

import pytest

from irtick import cells, kit, paths
from irtick.char import compare
from test_compare_shared import (CORNER_NAMES, ENERGY_REL, GROUPS, KIT_ENERGY_REL, TIMES, cap_ok,
                                 compare_rows, duts, independent, is_kit, leak_ok, order_fails,
                                 netlists, rel_ok, time_ok, written_near_the_limit)

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("compare")]

KEYS = [d[0] for d in duts()]
LOADS = {d[0]: d[3] for d in duts()}


def _row(corner, key):
    found = [r for r in compare_rows() if r.corner == corner and r.key == key]
    assert len(found) == 1, (corner, key)
    return found[0]


def _check(value, ref, ok):
    """value passes against ref, and value doubled or halved fails."""
    assert ok(value, ref), (value, ref)
    assert not ok(2 * value, ref) and not ok(value / 2, ref), (value, ref)


def test_every_compared_cell_has_a_row_at_each_corner():
    got = sorted((r.corner, r.key) for r in compare_rows())
    assert got == sorted((c, k) for c in CORNER_NAMES for k in KEYS)


def test_every_built_delay_cell_is_compared_with_the_kit_cells_of_its_drive():
    """Every cell of the delay family; the sampler is not compared (docs/irt_sati_1.md)."""
    assert sorted(compare.GROUPS) == cells.of_family("dly") == sorted(GROUPS)
    assert {c: tuple(ks) for c, ks in compare.GROUPS.items()} == {c: ks for c, (_l, ks) in GROUPS.items()}


def test_each_row_is_at_its_groups_load():
    """The load written in each row is the one the plain deck drives."""
    for r in compare_rows():
        assert r.load_pf == LOADS[r.key], (r.key, r.load_pf)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_delays_and_transitions_against_plain_deck(corner, key):
    r, s = _row(corner, key), independent()[corner][key]
    for sim_name, attr in TIMES:
        _check(getattr(r, attr), s[sim_name], lambda v, ref: time_ok(key, v, ref))


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_rise_and_fall_in_the_order_the_plain_deck_gives(corner, key):
    """Catches a swapped edge that the 25% limit alone would let through."""
    r, s = _row(corner, key), independent()[corner][key]
    assert order_fails(r, s) == []


def test_both_orders_of_rise_and_fall_occur_among_the_rows():
    """The slower-edge column is exercised on real rows of both orders."""
    rows = compare_rows()
    assert any(r.cell_rise_ns > r.cell_fall_ns for r in rows)
    assert any(r.cell_fall_ns > r.cell_rise_ns for r in rows)
    for r in rows:
        assert r.slower_ns == max(r.cell_rise_ns, r.cell_fall_ns)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_a_capacitance_against_plain_deck(corner, key):
    r, s = _row(corner, key), independent()[corner][key]
    _check(r.a_cap_pf, s["a_cap"], lambda v, ref: cap_ok(key, v, ref))


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_leakage_against_dc_run(corner, key):
    r, s = _row(corner, key), independent()[corner][key]
    ok = lambda v, ref: leak_ok(key, v, ref)  # noqa: E731
    _check(r.leakage_pw, s["leak_mean"], ok)
    # each state: the Liberty `when` with A low and with A high
    low = [v for w, v in r.leakage_states_pw.items() if w.startswith("!A")]
    high = [v for w, v in r.leakage_states_pw.items() if not w.startswith("!A")]
    assert len(low) == 1 and len(high) == 1, r.leakage_states_pw
    _check(low[0], s["leak_low"], ok)
    _check(high[0], s["leak_high"], ok)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_energy_against_plain_deck(corner, key):
    r, s = _row(corner, key), independent()[corner][key]
    _check(r.energy_fj, s["energy"], lambda v, ref: rel_ok(v, ref, ENERGY_REL))
    if is_kit(key):
        _check(r.kit_energy_fj, s["energy"], lambda v, ref: rel_ok(v, ref, KIT_ENERGY_REL))
    else:
        assert r.kit_energy_fj is None


def test_area_equals_the_lef_size_read_here():
    sizes = {}
    for path in (kit.kit_file(compare.KIT_LEF), *(paths.committed_lef(c) for c in GROUPS)):
        for m in re.finditer(r"MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text()):
            sizes.setdefault(m.group(1), float(m.group(2)) * float(m.group(3)))
    for r in compare_rows():
        assert abs(r.area_um2 - sizes[r.cell]) < 1e-3, (r.cell, r.area_um2, sizes[r.cell])
        assert r.lef_area_um2 == pytest.approx(sizes[r.cell], abs=1e-6)


# --------------------------------------------------------------------------- the document
DOC = paths.REPO / "docs" / "compare.md"


def test_written_table_equals_a_regeneration():
    table = compare.doc_table(DOC.read_text())
    assert compare.table_fails(compare.read_markdown(table), compare_rows()) == []


def test_written_table_names_command_date_and_point():
    table = compare.doc_table(DOC.read_text())
    assert re.search(r"Made by `python -m irtick\.char\.compare` on \d{4}-\d\d-\d\d\.", table)
    assert f"Point: {compare.point_text()}." in table
    for cell, (load, kit_cells) in GROUPS.items():
        assert f"{load} pF for {cell} and {', '.join(kit_cells)}" in table


@pytest.mark.parametrize("key", [("sg13g2_dlygate4sd3_1", "ss", "-"), ("irt_dly_2", "ss", "0.70"),
                                 ("sg13g2_buf_2", "tt", "-")])
@pytest.mark.parametrize("attr", ["cell_fall_ns", "leakage_pw", "energy_fj"])
@pytest.mark.parametrize("side", [+1, -1])
def test_one_written_figure_just_past_the_limit_fails_alone(key, attr, side):
    """One written figure of one real row just past the limit (each side) fails
    alone; just inside, nothing fails."""
    rows = compare_rows()
    doc = compare.read_markdown(compare.markdown(rows))
    assert compare.table_fails(doc, rows) == []
    made = getattr(next(r for r in rows if (r.cell, r.corner) == key[:2]
                        and ("-" if r.bias is None else f"{r.bias:.2f}") == key[2]), attr)
    past, inside = written_near_the_limit(made, attr, side)
    for value, n_fail in ((past, 1), (inside, 0)):
        changed = {k: dict(v) for k, v in doc.items()}
        changed[key][attr] = value
        fails = compare.table_fails(changed, rows)
        assert len(fails) == n_fail and all(attr in f for f in fails), (value, made, fails)


def test_energy_is_the_same_in_a_second_run(tmp_path):
    """The energy deck on the same extracted netlist, run again: the same figures
    to the last digit (the netlist's fixed form: irtick.signoff.pex.canonical)."""
    again = compare.simulate_energy(netlists(), tmp_path)
    first = {c: {r.key: r.energy_fj for r in compare_rows() if r.corner == c} for c in CORNER_NAMES}
    assert again == first


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("key", KEYS)
def test_a_swapped_edge_fails_the_order_check(corner, key):
    import dataclasses
    r, s = _row(corner, key), independent()[corner][key]
    for a, b in (("cell_rise_ns", "cell_fall_ns"), ("rise_transition_ns", "fall_transition_ns")):
        swapped = dataclasses.replace(r, **{a: getattr(r, b), b: getattr(r, a)})
        fails = order_fails(swapped, s)
        assert len(fails) == 1 and a in fails[0], fails


@pytest.mark.parametrize("key,corner,attr,name", [
    ("sg13g2_buf_1", "ss", "cell_rise_ns", "cell_rise"),
    ("sg13g2_dlygate4sd3_1", "tt", "fall_transition_ns", "fall_transition"),
    ("irt_dly_1@0.55", "ss", "cell_fall_ns", "cell_fall"),
    ("irt_dly_1@0.70", "tt", "rise_transition_ns", "rise_transition"),
    ("sg13g2_buf_2", "tt", "cell_fall_ns", "cell_fall"),
    ("irt_dly_2@0.70", "ss", "cell_rise_ns", "cell_rise"),
    ("irt_dly_2@0.55", "tt", "fall_transition_ns", "fall_transition"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_one_row_just_past_its_limit_fails_alone(key, corner, attr, name, side):
    """On the real rows: one figure of one row moved just past its limit (each
    side) fails alone; moved just inside, nothing fails."""
    import dataclasses
    from test_compare_shared import KIT_TIME_REL, time_fails
    ind = independent()
    rows = compare_rows()
    sim = ind[corner][key][name]
    if is_kit(key):     # 25% of the plain deck's figure
        edge = sim * (1 + side * KIT_TIME_REL)
    else:               # 5% of the Liberty figure (larger than 2 ps for all of these)
        edge = sim / (1 - side * 0.05)
        assert 0.05 * edge > 0.002
    inside, past = sim + (edge - sim) * 0.998, sim + (edge - sim) * 1.002
    for value, n_fail in ((inside, 0), (past, 1)):
        changed = [dataclasses.replace(r, **{attr: value}) if (r.corner, r.key) == (corner, key) else r
                   for r in rows]
        fails = [f for r in changed for f in time_fails(r, ind[r.corner][r.key])]
        assert len(fails) == n_fail, (value, sim, fails)
