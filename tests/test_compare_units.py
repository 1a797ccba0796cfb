"""The comparison's rules and readers on made-up and damaged inputs (no
simulation): the slower-edge rule in both orders, bilinear interpolation, the
kit and LEF readers, the energy parser, the table reader and writer."""
from __future__ import annotations

import dataclasses
import re

import pytest

from irtick import kit
from irtick.char import compare, sim
from irtick.corners import CORNERS
from irtick.views import liberty

KIT_LIB_TT = kit.kit_file(f"{compare.KIT_LIBERTY_DIR}/{compare.KIT_LIBERTY['tt']}")
SD3 = "sg13g2_dlygate4sd3_1"


# --------------------------------------------------------------------------- worse
@pytest.mark.parametrize("a,b", [(0.3934, 0.3781), (0.3781, 0.3934), (1.0, 1e-3), (1e-3, 1.0)])
def test_worse_is_the_larger_in_both_orders(a, b):
    assert compare.worse(a, b) == max(a, b)
    assert compare.worse(b, a) == max(a, b)


def test_worse_of_equal_values():
    assert compare.worse(0.5, 0.5) == 0.5


# --------------------------------------------------------------------------- bilinear
I1 = (0.0, 1.0, 2.0)
I2 = (0.0, 10.0, 20.0)
ROWS = [[0.0, 1.0, 2.0], [10.0, 11.0, 12.0], [20.0, 21.0, 40.0]]


def test_bilinear_returns_each_grid_entry():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert compare.bilinear(I1, I2, ROWS, x, y) == ROWS[i][j]


@pytest.mark.parametrize("x,y,want", [
    (0.5, 15.0, 0.25 * (1 + 2 + 11 + 12)),          # slew between rows 0-1, load between 1-2
    (1.5, 5.0, 0.25 * (10 + 11 + 20 + 21)),
    (1.5, 15.0, 0.25 * (11 + 12 + 21 + 40)),
    (2.0, 15.0, 0.5 * (21 + 40)),                     # on the last slew entry
    (0.25, 0.0, 0.75 * 0 + 0.25 * 10),
])
def test_bilinear_inside_the_grid(x, y, want):
    assert compare.bilinear(I1, I2, ROWS, x, y) == pytest.approx(want, rel=1e-12)


def test_bilinear_axes_are_not_interchangeable():
    """(0.5, 15) and the transposed lookup give different values on this table."""
    transposed = [list(r) for r in zip(*ROWS)]
    assert compare.bilinear(I1, I2, ROWS, 0.5, 15.0) != compare.bilinear(I1, I2, transposed, 0.5, 15.0)


@pytest.mark.parametrize("x,y", [(-0.01, 5.0), (2.01, 5.0), (1.0, -0.1), (1.0, 20.1)])
def test_bilinear_refuses_points_outside_the_grid(x, y):
    with pytest.raises(compare.OutsideGrid):
        compare.bilinear(I1, I2, ROWS, x, y)


def _kit_index(cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    lib = liberty.parse(_kit_excerpt(cell))
    g = [c for c in lib.groups("cell") if c.args == [cell]][0]
    out = [p for p in g.groups("pin") if p.args == ["X"]][0]
    t = [x for x in out.groups("timing") if x.simple("related_pin") == "A"][0]
    i1, i2, _rows = liberty._table(t.groups("cell_rise")[0], cell)
    return tuple(i1), tuple(i2)


@pytest.mark.parametrize("irt,load", [("irt_dly_1", 0.0234), ("irt_dly_2", 0.0468)])
def test_the_compared_point_is_on_every_grid_of_its_group(irt, load):
    """The point of each group is an entry of the irtick cell's grid and of the
    grid of each of its kit cells (read from the kit's tt Liberty)."""
    from irtick.char import nldm
    assert compare.point(irt) == (0.0966, load)
    slews, loads = nldm.grid(irt)
    assert 0.0966 in slews and load in loads
    for kc in compare.GROUPS[irt]:
        i1, i2 = _kit_index(kc)
        assert 0.0966 in i1 and load in i2, (kc, i2)


# --------------------------------------------------------------------------- kit reader
def _kit_excerpt(cell: str = SD3) -> str:
    """The kit tt Liberty header and one cell group, as a small Liberty text."""
    text = KIT_LIB_TT.read_text()
    head = text[:text.index("  cell (")]
    start = text.index(f"  cell ({cell}) {{")
    nxt = text.find("\n  cell (", start + 10)
    return head + text[start:nxt + 1] + "}\n"


def _entry(text: str, table: str, i: int = 1, j: int = 1) -> float:
    """Entry (i, j) of the first `table` group of the text, read by a regex."""
    m = re.search(table + r" \([^)]*\) \{.*?values \( \\\n(.*?)\);", text, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    return float(rows[i].split(",")[j])


@pytest.mark.parametrize("cell,area", [(SD3, 16.3296), ("sg13g2_buf_2", 9.072)])
def test_kit_reader_takes_each_table_at_the_point(cell, area):
    """At each cell's own point (second load of its grid) the figure is that entry."""
    text = _kit_excerpt(cell)
    lib = liberty.parse(text)
    load = _kit_index(cell)[1][1]
    f = compare.kit_figures(lib, cell, "tt", "excerpt", {cell: area}, load)
    assert f.load_pf == load
    assert f.cell_rise_ns == _entry(text, "cell_rise")
    assert f.cell_fall_ns == _entry(text, "cell_fall")
    assert f.rise_transition_ns == _entry(text, "rise_transition")
    assert f.fall_transition_ns == _entry(text, "fall_transition")
    assert f.kit_energy_fj == pytest.approx((_entry(text, "rise_power") + _entry(text, "fall_power")) / 2 * 1e3)
    assert f.area_um2 == area


def test_kit_reader_figures_of_sd3():
    text = _kit_excerpt()
    lib = liberty.parse(text)
    areas = {SD3: 16.3296}
    f = compare.kit_figures(lib, SD3, "tt", "excerpt", areas, 0.0234)
    assert f.area_um2 == 16.3296 and f.leakage_pw == 399.858 and f.a_cap_pf == 0.00150175
    assert f.leakage_states_pw == {"!A&!X": 409.819, "A&X": 389.897}
    assert f.slower_ns == f.cell_fall_ns > f.cell_rise_ns


@pytest.mark.parametrize("old,new", [
    ("internal_power () {", "irt_no_power () {"),                   # no internal power group
    ('related_pin : "A";', 'related_pin : "B";'),                   # no A arc (first occurrence)
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;"),
    ('function : "A";', 'function : "!A";'),
    ("cell_rise (TIMING_DELAY_7x7ds1) {", "irt_no_table (TIMING_DELAY_7x7ds1) {"),
])
def test_kit_reader_fails_on_a_damaged_cell(old, new):
    text = _kit_excerpt()
    assert old in text
    lib = liberty.parse(text.replace(old, new, 1))
    with pytest.raises(compare.CompareFailed):
        compare.kit_figures(lib, SD3, "tt", "excerpt", {SD3: 16.3296}, 0.0234)


def test_kit_reader_fails_on_a_missing_cell_or_area_mismatch():
    lib = liberty.parse(_kit_excerpt())
    with pytest.raises(compare.CompareFailed):
        compare.kit_figures(lib, "sg13g2_buf_1", "tt", "excerpt", {"sg13g2_buf_1": 7.2576}, 0.0234)
    with pytest.raises(compare.CompareFailed, match="LEF"):
        compare.kit_figures(lib, SD3, "tt", "excerpt", {SD3: 16.3296 + 0.48 * 3.78}, 0.0234)
    with pytest.raises(compare.CompareFailed, match="LEF"):
        compare.kit_figures(lib, SD3, "tt", "excerpt", {}, 0.0234)


def test_kit_reader_refuses_a_load_outside_the_grid():
    """sg13g2_dlygate4sd3_1's grid ends at 0.3 pF: drive 2's largest load is past it."""
    lib = liberty.parse(_kit_excerpt())
    with pytest.raises(compare.OutsideGrid):
        compare.kit_figures(lib, SD3, "tt", "excerpt", {SD3: 16.3296}, 0.6)


def test_corner_and_unit_checks_fail_on_other_values():
    lib = liberty.parse(_kit_excerpt())
    compare._check_units(lib, "x")
    compare._check_corner(lib, "tt", "x")
    with pytest.raises(compare.CompareFailed):
        compare._check_corner(lib, "ss", "x")
    with pytest.raises(compare.CompareFailed):
        compare._check_units(liberty.parse(_kit_excerpt().replace('time_unit : "1ns"', 'time_unit : "1ps"')), "x")


def test_wrong_kit_name_fails():
    with pytest.raises(kit.MissingInput):
        compare.read_figures(kit_name="nokit")
    with pytest.raises(kit.MissingInput):
        compare.kit_ports("nokit")


def test_missing_irt_liberty_fails(tmp_path):
    import shutil
    from irtick import paths
    for cell in compare.IRT_CELLS:
        shutil.copy(paths.committed_lef(cell), tmp_path)
    with pytest.raises(liberty.LibertyError):
        compare.read_figures(lib_dir=tmp_path)


def test_missing_irt_lef_fails(tmp_path):
    """Every Liberty file there, the LEF of one irtick cell missing."""
    import shutil
    from irtick import paths
    for p in paths.LIB.glob("*.lib"):
        shutil.copy(p, tmp_path)
    shutil.copy(paths.committed_lef("irt_dly_1"), tmp_path)
    with pytest.raises(compare.CompareFailed, match="irt_dly_2.lef"):
        compare.read_figures(lib_dir=tmp_path)


# --------------------------------------------------------------------------- LEF reader
LEF = """MACRO a_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END a_1
MACRO b_1
  CLASS CORE ;
END b_1
"""


def test_lef_reader():
    with pytest.raises(compare.CompareFailed, match="b_1"):
        compare.lef_areas(LEF)
    assert compare.lef_areas(LEF.split("MACRO b_1")[0]) == {"a_1": pytest.approx(1.92 * 3.78)}


def test_kit_lef_areas_are_read():
    areas = compare.lef_areas(kit.kit_file(compare.KIT_LEF).read_text())
    assert areas["sg13g2_dlygate4sd3_1"] == pytest.approx(4.32 * 3.78)
    assert areas["sg13g2_buf_1"] == pytest.approx(1.92 * 3.78)


# --------------------------------------------------------------------------- energy parser
# two cells on unequal loads: each energy is taken less its own load's C*VDD^2
DUTS = [compare._Dut("k0", "k0", ("X", "A", "VDD", "VSS"), None, 0.0234),
        compare._Dut("k1", "k1", ("X", "A", "VDD", "VSS"), None, 0.0468)]
TT = CORNERS["tt"]


def _line(k, e_fj, iq=-1e-10, yh=1.2, yl=0.0):
    """An ngspice result line whose energy works out to e_fj."""
    r = 0.0966 / 0.6
    t3 = 0.1 + r + compare.ENERGY_HOLD_NS
    tend = t3 + r + compare.ENERGY_HOLD_NS
    vdd = TT.vdd
    e_static = -(iq * tend) * 1e-9 * vdd
    e_load = DUTS[k].load_pf * 1e-12 * vdd * vdd if k < len(DUTS) else 0.0
    q = -((2 * e_fj * 1e-15) + e_static + e_load) / vdd
    return f"IRT energy {k} {q:.9e} {iq:.6e} {iq:.6e} {yh} {yl}"


def test_energy_parser_gives_back_the_energy():
    out = "\n".join([_line(0, 5.0), _line(1, 20.0)])
    got = compare.parse_energy(out, TT, DUTS)
    assert got["k0"] == pytest.approx(5.0, rel=1e-6) and got["k1"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("out", [
    _line(0, 5.0),                                             # a cell missing
    "\n".join([_line(0, 5.0), _line(0, 5.0), _line(1, 5.0)]),  # repeated
    "\n".join([_line(0, 5.0), _line(1, 5.0).replace("e-", "x-", 1)]),  # non-number
    "\n".join([_line(0, 5.0), _line(1, 5.0, yh=1.18)]),        # not settled high
    "\n".join([_line(0, 5.0), _line(1, 5.0, yl=0.013)]),       # not settled low
    "\n".join([_line(0, 5.0), _line(1, -1.0)]),                # negative energy
    "\n".join([_line(0, 5.0), _line(1, 5.0) + " 7"]),          # extra field
    "\n".join([_line(0, 5.0), _line(2, 5.0)]),                 # out-of-range index
    "\n".join([_line(0, 5.0), _line(1, 5.0), "IRT"]),          # bare result line
])
def test_energy_parser_refuses(out):
    with pytest.raises(sim.SimFailed):
        compare.parse_energy(out, TT, DUTS)


# --------------------------------------------------------------------------- table
def _rows():
    f = compare.Figures("irt_dly_1", "tt", 0.7, 0.0234, "x.lib", 19.9584, 19.9584, 0.0044, 0.3781,
                        0.3934, 0.097, 0.0941, 224.3, {"!A": 235.0, "A": 213.7}, None, 16.45)
    g = compare.Figures(SD3, "tt", None, 0.0234, "y.lib", 16.3296, 16.3296, 0.0015, 0.4636, 0.4802,
                        0.1126, 0.1, 399.9, {}, 20.96, 20.55)
    return [f, g]


def test_table_round_trip():
    rows = _rows()
    doc = compare.read_markdown(compare.markdown(rows))
    assert compare.table_fails(doc, rows) == []
    assert doc[("irt_dly_1", "tt", "0.70")]["kit_energy_fj"] is None
    assert doc[(SD3, "tt", "-")]["slower_ns"] == 0.4802


def test_table_reader_refuses_garbled_tables():
    text = compare.markdown(_rows())
    with pytest.raises(compare.CompareFailed):
        compare.read_markdown(text.replace("0.3934", "0.39x4", 1))
    with pytest.raises(compare.CompareFailed):
        compare.read_markdown(text.replace("| area (um2) |", "| area |"))
    lines = text.splitlines()
    with pytest.raises(compare.CompareFailed):
        compare.read_markdown("\n".join(lines + [lines[-1]]))
    with pytest.raises(compare.CompareFailed):
        compare.read_markdown("\n".join(lines[:2]))
    with pytest.raises(compare.CompareFailed):
        compare.read_markdown(text.replace(" | 16.45 |", " |", 1))


def test_table_fails_on_a_missing_row_or_value():
    rows = _rows()
    doc = compare.read_markdown(compare.markdown(rows))
    assert compare.table_fails({k: v for k, v in doc.items() if k[0] != SD3}, rows)
    doc[("irt_dly_1", "tt", "0.70")]["energy_fj"] = None
    assert compare.table_fails(doc, rows)


@pytest.mark.parametrize("attr", ["cell_rise_ns", "fall_transition_ns", "slower_ns", "a_cap_pf",
                                  "leakage_pw", "energy_fj", "area_um2", "load_pf"])
@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (1.0098, False), (0.9902, False)])
def test_table_limit_just_inside_and_past_one_percent(attr, factor, fails):
    """Every figure of these rows is large enough for the 1% term to decide.
    The made-up figures are exact at the table's digits (asserted), so the
    written figure carries no rounding and no run-to-run spread: 0.02% of a
    figure clears the limit on every machine."""
    rows = _rows()
    doc = compare.read_markdown(compare.markdown(rows))
    made = getattr(rows[0], attr)
    assert doc[("irt_dly_1", "tt", "0.70")][attr] == pytest.approx(made, rel=1e-12)
    assert compare.allowed(attr, made) == pytest.approx(0.01 * made, rel=1e-12)
    doc[("irt_dly_1", "tt", "0.70")][attr] *= factor
    out = compare.table_fails(doc, rows)
    assert bool(out) == fails, out
    if fails:
        assert len(out) == 1 and attr in out[0]


@pytest.mark.parametrize("delta,fails", [(0.00051, True), (-0.00051, True), (0.00049, False), (-0.00049, False)])
def test_table_half_picosecond_term(delta, fails):
    """A 0.02 ns delay: 1% is 0.2 ps, so 0.5 ps decides."""
    rows = _rows()
    rows[0].cell_rise_ns = 0.02
    doc = compare.read_markdown(compare.markdown(rows))
    assert doc[("irt_dly_1", "tt", "0.70")]["cell_rise_ns"] == pytest.approx(0.02, rel=1e-12)
    assert compare.allowed("cell_rise_ns", 0.02) == 0.0005
    doc[("irt_dly_1", "tt", "0.70")]["cell_rise_ns"] += delta
    assert bool(compare.table_fails(doc, rows)) == fails


@pytest.mark.parametrize("attr", ["cell_fall_ns", "leakage_pw", "energy_fj", "a_cap_pf"])
@pytest.mark.parametrize("side", [+1, -1])
def test_planted_written_figures_clear_the_limit_for_any_made_figure(attr, side):
    """The planted figures of test_compare.py on made figures spread over two
    decades (fixed seed), among them the three energies that sg13g2_dlygate4sd3_1
    at ss read in runs on netlists of other forms (16.024102, 16.024750,
    16.025668 fJ): just past always fails, just inside always passes, whatever
    the rounding of the written figure."""
    import random
    from test_compare_shared import written_near_the_limit
    base = {"cell_fall_ns": 0.7, "leakage_pw": 1800.0, "energy_fj": 16.0, "a_cap_pf": 0.0015}[attr]
    rnd = random.Random(5)
    made_values = [base * 10 ** rnd.uniform(-1, 1) for _ in range(300)]
    if attr == "energy_fj":
        made_values += [16.024102, 16.024750, 16.025668]
    key = ("sg13g2_dlygate4sd3_1", "ss", "-")
    for made in made_values:
        row = dataclasses.replace(_rows()[1], corner="ss", **{attr: made})
        doc = compare.read_markdown(compare.markdown([row]))
        past, inside = written_near_the_limit(made, attr, side)
        for value, n_fail in ((past, 1), (inside, 0)):
            doc[key][attr] = value
            assert len(compare.table_fails(doc, [row])) == n_fail, (made, value)


def test_doc_markers(tmp_path):
    p = tmp_path / "c.md"
    p.write_text(f"intro\n{compare.BEGIN}\nold\n{compare.END}\ntail\n")
    compare.write_doc(p, _rows(), "python -m irtick.char.compare", "2026-12-17")
    text = p.read_text()
    assert text.startswith("intro\n") and text.endswith("tail\n") and "old" not in text
    assert compare.read_markdown(compare.doc_table(text))
    for bad in ("no markers\n", f"{compare.END}\n{compare.BEGIN}\n", f"{compare.BEGIN}\n{compare.BEGIN}\n{compare.END}\n"):
        p.write_text(bad)
        with pytest.raises(compare.CompareFailed):
            compare.write_doc(p, _rows(), "x", "y")


# --------------------------------------------------------------------------- plain-deck limits
import test_compare_shared as tcs  # noqa: E402


@pytest.mark.parametrize("ok,key,rel", [
    (tcs.time_ok, "sg13g2_buf_1", 0.25), (tcs.cap_ok, "sg13g2_buf_1", 0.30),
    (tcs.leak_ok, "sg13g2_buf_1", 0.30), (tcs.cap_ok, "irt_dly_1@0.70", 0.10),
    (tcs.leak_ok, "irt_dly_1@0.70", 0.05),
    (lambda k, v, r: tcs.rel_ok(v, r, tcs.ENERGY_REL), "any", 0.05),
    (lambda k, v, r: tcs.rel_ok(v, r, tcs.KIT_ENERGY_REL), "any", 0.25),
])
def test_plain_deck_limits_just_inside_and_past_both_sides(ok, key, rel):
    ref = 0.4
    assert ok(key, ref * (1 + rel * 0.999), ref) and ok(key, ref * (1 - rel * 0.999), ref)
    assert not ok(key, ref * (1 + rel * 1.001), ref) and not ok(key, ref * (1 - rel * 1.001), ref)


def test_irt_time_limit_is_the_arc_limit():
    """5% of the Liberty figure (the first argument) or 2 ps, whichever is larger."""
    key = "irt_dly_1@0.55"
    assert tcs.time_ok(key, 1.0, 1.0499) and tcs.time_ok(key, 1.0, 0.9501)
    assert not tcs.time_ok(key, 1.0, 1.0501) and not tcs.time_ok(key, 1.0, 0.9499)
    assert tcs.time_ok(key, 0.02, 0.0219) and tcs.time_ok(key, 0.02, 0.0181)
    assert not tcs.time_ok(key, 0.02, 0.0221) and not tcs.time_ok(key, 0.02, 0.0179)


def _fig(rise, fall, tr, tf):
    return compare.Figures("k", "tt", None, 0.0234, "x", 1.0, 1.0, 0.001, rise, fall, tr, tf, 1.0)


SIM = {"cell_rise": 0.40, "cell_fall": 0.42, "rise_transition": 0.10, "fall_transition": 0.08}


def test_order_check_each_pair_alone():
    assert tcs.order_fails(_fig(0.41, 0.43, 0.11, 0.09), SIM) == []
    one = tcs.order_fails(_fig(0.43, 0.41, 0.11, 0.09), SIM)
    assert len(one) == 1 and "cell_rise_ns" in one[0]
    one = tcs.order_fails(_fig(0.41, 0.43, 0.09, 0.11), SIM)
    assert len(one) == 1 and "rise_transition_ns" in one[0]
    assert len(tcs.order_fails(_fig(0.41, 0.41, 0.11, 0.09), SIM)) == 1   # equal in the row


@pytest.mark.parametrize("d,fails", [(0.0101, False), (0.0099, True), (-0.0101, False), (-0.0099, True)])
def test_order_check_needs_the_plain_deck_to_tell_the_edges_apart(d, fails):
    sim = dict(SIM, cell_rise=1.0 + d / 2, cell_fall=1.0 - d / 2)
    row = _fig(1.0 + d, 1.0 - d, 0.11, 0.09)
    assert bool(tcs.order_fails(row, sim)) == fails


def test_plain_deck_reader_refuses_garbled_output():
    good = "PLAIN a 1.0\nPLAIN b 2e-9\n"
    assert tcs.parse(good, ["a", "b"]) == {"a": 1.0, "b": 2e-9}
    for bad in ("PLAIN a 1.0\n", "PLAIN a 1.0\nPLAIN a 1.0\nPLAIN b 1\n", "PLAIN a 1.0 2\nPLAIN b 1\n",
                "PLAIN a x\nPLAIN b 1\n"):
        with pytest.raises(ValueError):
            tcs.parse(bad, ["a", "b"])


def test_plain_deck_needs_the_irt_subcircuit(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(".SUBCKT other A Y\n.ENDS\n")
    with pytest.raises(kit.MissingInput):
        tcs.deck("tt", {c: p for c in tcs.IRT})
    with pytest.raises(kit.MissingInput):
        tcs.deck("tt", {})
