"""Liberty writer, parser and reader, and the verdicts of the Liberty gates, on the
committed files and on copies that the tests change.  No simulation here."""
from __future__ import annotations

import copy
import re

import pytest

from irtick.char import libcheck, nldm
from irtick.views import liberty
from irtick.corners import NOMINAL_BIAS
from test_char_shared import CELL, CELL_BIASES, CELLS, CORNER_NAMES, committed_lib


def view(corner="tt", bias=NOMINAL_BIAS, cell=CELL):
    return liberty.read_cell(committed_lib(corner, bias, cell), cell)


# --------------------------------------------------------------------------- committed files
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_committed_liberty_has_every_entry_type(cell, corner, bias):
    v = view(corner, bias, cell)
    assert set(v.pins) == {"A", "BIAS", "Y"}
    assert v.pg_pins == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert v.pins["A"].direction == "input" and v.pins["BIAS"].direction == "input"
    assert v.pins["Y"].direction == "output" and v.pins["Y"].function == "A"
    assert [(a.related, a.output, a.sense) for a in v.arcs] == [("A", "Y", "positive_unate")]
    a = v.arcs[0]
    assert (a.index_1, a.index_2) == nldm.grid(cell)
    for t in liberty.TABLES:
        assert len(a.tables[t]) == 7 and all(len(r) == 7 for r in a.tables[t])
        assert all(x > 0 for r in a.tables[t] for x in r)
    for p in ("A", "BIAS"):
        assert v.pins[p].capacitance > 0
    assert v.pins["Y"].intrinsic_capacitance > 0
    assert set(v.leakage) == {"!A", "A"} and all(x > 0 for x in v.leakage.values())
    assert v.cell_leakage == pytest.approx(sum(v.leakage.values()) / 2, rel=1e-5)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", CELLS)
def test_committed_liberty_header_kit_style(cell, corner):
    from irtick.corners import CORNERS
    text = committed_lib(corner, cell=cell).read_text()
    lib = liberty.parse(text)
    assert lib.args == [f"{cell}_{CORNERS[corner].lib_suffix}"]
    for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert lib.simple(k) == "20"
    for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert lib.simple(k) == "80"
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert lib.simple(k) == "50"
    assert lib.simple("time_unit") == "1ns"
    assert lib.attr("capacitive_load_unit").args == ["1", "pf"]
    assert lib.simple("leakage_power_unit") == "1pW"
    assert float(lib.simple("nom_voltage")) == CORNERS[corner].vdd
    assert float(lib.simple("nom_temperature")) == CORNERS[corner].temp
    # BIAS is an input with no arc
    cell = lib.groups("cell")[0]
    bias = [p for p in cell.groups("pin") if p.args == ["BIAS"]][0]
    assert bias.groups("timing") == []


def test_write_then_read_gives_the_same_figures(tmp_path):
    v = view()
    info = liberty.LibraryInfo("x_tt", 1.2, 25.0, "round trip")
    p = liberty.write(tmp_path / "x.lib", info, [v])
    assert libcheck.compare_views(v, liberty.read_cell(p, CELL)) == []


# --------------------------------------------------------------------------- reader failures
def _damaged(tmp_path, old, new, count=1):
    text = committed_lib("tt").read_text()
    assert old in text
    p = tmp_path / "damaged.lib"
    p.write_text(text.replace(old, new, count))
    return p


def _first_row():
    text = committed_lib("tt").read_text()
    return re.search(r'values \( \\\n\s*("[^"]*")', text).group(1)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read_cell(tmp_path / "none.lib", CELL)


def test_reader_fails_on_short_row(tmp_path):
    row = _first_row()
    short = row.rsplit(",", 1)[0] + '"'
    with pytest.raises(liberty.LibertyError, match="values"):
        liberty.read_cell(_damaged(tmp_path, row, short), CELL)


def test_reader_fails_on_non_number(tmp_path):
    row = _first_row()
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.read_cell(_damaged(tmp_path, row, row.replace(".", "x", 1)), CELL)


def test_reader_fails_on_syntax_error(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read_cell(_damaged(tmp_path, "    pin (BIAS) {", "    pin (BIAS) "), CELL)


def test_reader_fails_on_missing_table(tmp_path):
    text = committed_lib("tt").read_text()
    cut = re.sub(r"        fall_transition \(.*?\n        \}\n", "", text, count=1, flags=re.S)
    assert cut != text
    p = tmp_path / "cut.lib"
    p.write_text(cut)
    with pytest.raises(liberty.LibertyError, match="fall_transition"):
        liberty.read_cell(p, CELL)


def test_reader_fails_on_missing_cell():
    with pytest.raises(liberty.LibertyError):
        liberty.read_cell(committed_lib("tt"), "irt_nothing_1")


def test_reader_fails_on_decreasing_index(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not increasing"):
        liberty.read_cell(_damaged(tmp_path, '"0.001, 0.0234', '"0.0234, 0.001', -1), CELL)


# --------------------------------------------------------------------------- grids and reference points
KIT_GRID_CELL = {1: "sg13g2_buf_1", 2: "sg13g2_buf_2"}


@pytest.mark.parametrize("drive", sorted(nldm.LOADS_PF_BY_DRIVE))
def test_grid_of_each_drive_is_the_kit_cells_grid(drive):
    """The indices of the kit's own cell of that drive, read from the kit's tt Liberty."""
    from irtick import kit
    from irtick.char import compare
    lib = liberty.parse(kit.kit_file(f"{compare.KIT_LIBERTY_DIR}/{compare.KIT_LIBERTY['tt']}").read_text())
    cell = [c for c in lib.groups("cell") if c.args == [KIT_GRID_CELL[drive]]][0]
    pin = [p for p in cell.groups("pin") if p.args == ["X"]][0]
    timing = [t for t in pin.groups("timing") if t.simple("related_pin") == "A"][0]
    i1, i2, _rows = liberty._table(timing.groups("cell_rise")[0], "kit cell_rise")
    assert (tuple(i1), tuple(i2)) == (nldm.SLEWS_NS, nldm.LOADS_PF_BY_DRIVE[drive])


def test_reference_points_are_the_stated_ones():
    """docs/irt_dly_1.md and docs/irt_dly_2.md: 0.0966 ns, and 0.0234 pF at
    drive 1, 0.0468 pF at drive 2."""
    assert liberty.REFERENCE_INDEX == (1, 1)
    assert nldm.reference_point("irt_dly_1") == (0.0966, 0.0234)
    assert nldm.reference_point("irt_dly_2") == (0.0966, 0.0468)


@pytest.mark.parametrize("cell", CELLS)
def test_reference_delays_are_the_stated_table_point(cell):
    v = view(cell=cell)
    a = v.arcs[0]
    slew, load = nldm.reference_point(cell)
    i = a.index_1.index(slew)
    j = a.index_2.index(load)
    assert (i, j) == (1, 1)
    got = liberty.reference_delays(committed_lib("tt", cell=cell), cell)
    assert got == {("A", "Y"): (a.tables["cell_rise"][1][1], a.tables["cell_fall"][1][1])}
    # not the transition, not another point
    assert got[("A", "Y")][0] != a.tables["rise_transition"][1][1]
    assert got[("A", "Y")][0] != a.tables["cell_rise"][0][0]


def test_reference_delays_fail_without_the_reference_index(tmp_path):
    """A 1x1 table has no second entry."""
    text = committed_lib("tt").read_text()
    lib = liberty.parse(text)
    v = liberty.read_cell(committed_lib("tt"), CELL)
    for a in v.arcs:
        a.index_1, a.index_2 = a.index_1[:1], a.index_2[:1]
        a.tables = {k: [r[:1] for r in rows[:1]] for k, rows in a.tables.items()}
    info = liberty.LibraryInfo(lib.args[0], 1.2, 25.0, "one point")
    p = liberty.write(tmp_path / "one.lib", info, [v])
    with pytest.raises(liberty.LibertyError, match="reference"):
        liberty.reference_delays(p, CELL)


# --------------------------------------------------------------------------- greatest / least
@pytest.mark.parametrize("vals", [[0.3, 0.001], [0.001, 0.3], [0.0234, 0.3, 0.001]])
def test_greatest_and_least_on_unequal_inputs_in_both_orders(vals):
    assert nldm.greatest(vals) == 0.3
    assert nldm.least(vals) == 0.001
    assert nldm.greatest(list(reversed(vals))) == 0.3
    assert nldm.least(list(reversed(vals))) == 0.001


def test_greatest_and_least_of_nothing_fail():
    with pytest.raises(ValueError):
        nldm.greatest([])
    with pytest.raises(ValueError):
        nldm.least([])


@pytest.mark.parametrize("cell", CELLS)
def test_written_limits_are_greatest_and_least_of_the_grid(cell):
    v = view(cell=cell)
    slews, loads = nldm.grid(cell)
    assert v.pins["A"].max_transition == max(slews)
    assert v.pins["Y"].max_capacitance == max(loads)
    assert v.pins["Y"].min_capacitance == min(loads)


# --------------------------------------------------------------------------- regeneration verdict
def test_time_tolerance_uses_the_larger_term_both_orders():
    # relative term larger (1 ns: 10 ps > 0.5 ps)
    assert libcheck.time_ok(1.0, 1.0099)
    assert not libcheck.time_ok(1.0, 1.0101)
    assert libcheck.time_ok(1.0, 0.9901)
    assert not libcheck.time_ok(1.0, 0.9899)
    # absolute term larger (0.01 ns: 0.1 ps < 0.5 ps)
    assert libcheck.time_ok(0.01, 0.01049)
    assert not libcheck.time_ok(0.01, 0.01051)
    assert libcheck.time_ok(0.01, 0.00951)
    assert not libcheck.time_ok(0.01, 0.00949)


def test_value_tolerance_both_sides():
    assert libcheck.value_ok(100.0, 100.99) and libcheck.value_ok(100.0, 99.01)
    assert not libcheck.value_ok(100.0, 101.01)
    assert not libcheck.value_ok(100.0, 98.99)


def _one_changed(mutate):
    ref = view()
    new = copy.deepcopy(ref)
    mutate(new)
    return libcheck.compare_views(ref, new)


@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (1.0098, False), (0.9902, False)])
def test_one_table_entry_just_past_one_percent(table, factor, fails):
    # entry (6, 6) is above 0.05 ns, so the 1% term is the larger one.  Both
    # figures are the committed entry (one read, no rounding between them,
    # no second run), so 0.02% of it clears the limit on every machine.
    assert libcheck.REGEN_REL * view().arcs[0].tables[table][6][6] > libcheck.REGEN_ABS_NS

    def m(v):
        v.arcs[0].tables[table][6][6] *= factor
    out = _one_changed(m)
    assert bool(out) == fails, out
    if fails:
        assert len(out) == 1 and table in out[0]


@pytest.mark.parametrize("delta,fails", [(0.00051, True), (-0.00051, True), (0.00049, False), (-0.00049, False)])
def test_small_entry_just_past_half_a_picosecond(delta, fails):
    # rise_transition (0, 0) is about 0.02 ns: 1% of it is 0.2 ps, so 0.5 ps decides
    def m(v):
        v.arcs[0].tables["rise_transition"][0][0] += delta
    ref = view().arcs[0].tables["rise_transition"][0][0]
    assert 0.01 * ref < 0.0005
    assert bool(_one_changed(m)) == fails


@pytest.mark.parametrize("what", ["A.capacitance", "A.rise_capacitance", "A.fall_capacitance",
                                  "BIAS.capacitance", "Y.intrinsic_capacitance"])
@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (1.0098, False)])
def test_one_pin_capacitance_just_past_one_percent(what, factor, fails):
    pin, attr = what.split(".")

    def m(v):
        setattr(v.pins[pin], attr, getattr(v.pins[pin], attr) * factor)
    out = _one_changed(m)
    assert bool(out) == fails, out


@pytest.mark.parametrize("when", ["!A", "A"])
@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (0.9902, False)])
def test_one_leakage_just_past_one_percent(when, factor, fails):
    def m(v):
        v.leakage[when] *= factor
    assert bool(_one_changed(m)) == fails


def test_missing_entries_fail_the_comparison():
    assert _one_changed(lambda v: v.pins.pop("BIAS"))
    assert _one_changed(lambda v: v.leakage.pop("A"))
    assert _one_changed(lambda v: v.arcs.clear())
    assert _one_changed(lambda v: setattr(v.pins["Y"], "intrinsic_capacitance", None))


def test_halved_delay_fails_against_the_committed_file(tmp_path):
    row = _first_row()
    first = float(row.strip('"').split(",")[0])
    p = _damaged(tmp_path, row, row.replace(f"{first:.6g}", f"{first / 2:.6g}", 1))
    with pytest.raises(libcheck.LibertyCheckFailed, match="cell_rise"):
        libcheck.check_regenerated(p, committed_lib("tt"), CELL)
    with pytest.raises(libcheck.LibertyCheckFailed, match="cell_rise"):
        libcheck.check_regenerated(committed_lib("tt"), p, CELL)


def test_regeneration_check_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(liberty.LibertyError):
        libcheck.check_regenerated(tmp_path / "none.lib", committed_lib("tt"), CELL)
    with pytest.raises(liberty.LibertyError):
        libcheck.check_regenerated(committed_lib("tt"), tmp_path / "none.lib", CELL)
    row = _first_row()
    garbled = _damaged(tmp_path, row, row.rsplit(",", 1)[0] + '"')
    with pytest.raises(liberty.LibertyError):
        libcheck.check_regenerated(garbled, committed_lib("tt"), CELL)


# --------------------------------------------------------------------------- arc verdict
def test_arc_tolerance_terms_and_sides():
    # 5% term larger (1 ns: 50 ps > 2 ps)
    assert libcheck.arc_ok(1.0, 1.049) and libcheck.arc_ok(1.0, 0.951)
    assert not libcheck.arc_ok(1.0, 1.051) and not libcheck.arc_ok(1.0, 0.949)
    # 2 ps term larger (0.02 ns: 1 ps < 2 ps)
    assert libcheck.arc_ok(0.02, 0.0219) and libcheck.arc_ok(0.02, 0.0181)
    assert not libcheck.arc_ok(0.02, 0.0221) and not libcheck.arc_ok(0.02, 0.0179)


# --------------------------------------------------------------------------- specify parsing
def test_specify_parser_reads_and_refuses():
    text = ("module irt_dly_1 (Y, A, BIAS);\n  buf (Y, A);\n  specify\n"
            "    (A => Y) = (0.3781, 0.3934);\n  endspecify\nendmodule\n")
    assert libcheck.specify_delays(text, CELL) == {("A", "Y"): (0.3781, 0.3934)}
    with pytest.raises(Exception):
        libcheck.specify_delays(text.replace("(A => Y) = (0.3781, 0.3934);", "(A => Y) = 0.3781;"), CELL)
    with pytest.raises(Exception):
        libcheck.specify_delays(text.replace("specify\n", "").replace("endspecify\n", ""), CELL)


# --------------------------------------------------------------------------- committed set
def test_lib_holds_the_files_of_each_cells_bias_points_and_no_other():
    """lib/ holds one Liberty file per built cell, corner and committed bias
    point (liberty_run.liberty_biases): both biases for the delay cells, the
    nominal bias alone for irt_sati_1; irt_rbias, which drives BIAS, one file
    per corner (its pins, area and leakage); irt_tdctap_1 the nominal bias."""
    from irtick import cells, paths
    from irtick.char import liberty_run
    want = {committed_lib(c, b, cell).name for cell in CELLS for b in liberty_run.liberty_biases(cell)
            for c in CORNER_NAMES}
    want |= {committed_lib(c, NOMINAL_BIAS, cell).name for cell in cells.of_family("rbias")
             for c in CORNER_NAMES}
    # the TDC tap: the nominal bias only (liberty_run.LIBERTY_BIASES)
    want |= {committed_lib(c, b, cell).name for cell in cells.of_family("tdctap")
             for b in liberty_run.liberty_biases(cell) for c in CORNER_NAMES}
    got = {p.name for p in paths.LIB.glob("*.lib")}
    assert got == want
    assert liberty_run.liberty_biases("irt_sati_1") == (NOMINAL_BIAS,)
    for cell in cells.of_family("dly"):
        assert liberty_run.liberty_biases(cell) == (NOMINAL_BIAS, liberty_run.SECOND_BIAS)
