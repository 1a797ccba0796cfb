"""Kit DRC (run_drc.py, maximal deck, --no_density) on each cell and on the abutment array."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from irtick import cells, paths
from irtick.kit import MissingInput
from irtick.signoff import abut, drc, track
import layout_faults as F
from conftest import CASES, built, draw_with, patched_source

pytestmark = pytest.mark.slow


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_lone_cell_is_clean(tmp_path, name):
    r = drc.run(built(name, "gds"), name, tmp_path / "drc")
    assert r.categories >= drc.MIN_CATEGORIES
    assert r.clean, r.violated()


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_abutment_array_is_clean(tmp_path, name):
    gds = tmp_path / "abut.gds"
    top = abut.build(built(name, "gds"), name, gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = {i.cell.name for i in ly.cell(top).each_inst()}
    assert placed == {name, *abut.KIT_NEIGHBOURS}
    assert track.check(gds, top) == []
    r = drc.run(gds, top, tmp_path / "drc")
    assert r.clean, r.violated()


def test_rbias_array_with_a_delay_stage_is_clean(tmp_path):
    """irt_rbias drives the track of its row: its abutment array also holds
    irt_dly_1 left and right of it in every row, beside the kit cells."""
    gds = tmp_path / "abut.gds"
    top = abut.build(built("irt_rbias", "gds"), "irt_rbias", gds, "irt_rbias_dly_abut",
                     partners=((built("irt_dly_1", "gds"), "irt_dly_1"),))
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = [i.cell.name for i in ly.cell(top).each_inst()]
    assert set(placed) == {"irt_rbias", "irt_dly_1", *abut.KIT_NEIGHBOURS}
    assert placed.count("irt_dly_1") == 6
    assert track.check(gds, top) == []
    r = drc.run(gds, top, tmp_path / "drc")
    assert r.clean, r.violated()


def test_tdctap_array_with_the_other_irtick_cells_is_clean(tmp_path):
    """irt_tdctap_1 beside every other irtick cell (left and right of it in every
    row, R0 and MX), beside the kit cells and beside itself."""
    others = tuple(n for n in sorted(cells.CELLS) if n != "irt_tdctap_1")
    gds = tmp_path / "abut.gds"
    top = abut.build(built("irt_tdctap_1", "gds"), "irt_tdctap_1", gds, "irt_tdctap_1_irtick_abut",
                     partners=tuple((built(n, "gds"), n) for n in others))
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = [i.cell.name for i in ly.cell(top).each_inst()]
    assert set(placed) == {"irt_tdctap_1", *others, *abut.KIT_NEIGHBOURS}
    assert all(placed.count(n) == 6 for n in others)
    assert track.check(gds, top) == []
    r = drc.run(gds, top, tmp_path / "drc")
    assert r.clean, r.violated()


@pytest.mark.parametrize("damage,rule", [(F.metal1_spacing_cut, "M1.b"), (F.metal1_width_cut, "M1.a")])
def test_one_grid_below_a_rule_fails(tmp_path, dly_gds, damage, rule):
    gds = damage(dly_gds, tmp_path / "damaged.gds")
    r = drc.run(gds, "irt_dly_1", tmp_path / "drc")
    assert not r.clean
    assert r.violated() == [rule]


# --- the bias track in an abutment array ----------------------------------------------
def _array_with_variant(tmp_path: Path, variant_gds: Path, variant: str) -> tuple[Path, str]:
    """The irt_dly_1 abutment array with its second row-0 copy replaced by `variant`."""
    gds = tmp_path / "abut.gds"
    top = abut.build(built("irt_dly_1", "gds"), "irt_dly_1", gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.read(str(variant_gds))
    t = ly.cell(top)
    row0 = sorted((i for i in t.each_inst() if i.cell.name == "irt_dly_1" and i.trans.rot == 0
                   and not i.trans.is_mirror()), key=lambda i: i.trans.disp.x)
    row0[1].cell_index = ly.cell(variant).cell_index()
    ly.write(str(gds))
    return gds, top


def test_bias_track_shift_patch_fails_the_abutment_gate(tmp_path):
    src = patched_source(tmp_path, CASES / "faults" / "bias_track_shift.patch")
    variant = draw_with(src, "irt_dly_1", tmp_path / "shifted.gds", rename="irt_dly_1_shifted")
    gds, top = _array_with_variant(tmp_path, variant, "irt_dly_1_shifted")
    assert track.check(gds, top), "a track one grid off passed the abutment gate"


@pytest.mark.parametrize("dy", [F.T.GRID, -F.T.GRID])
def test_a_track_moved_either_way_fails_the_track_rule(tmp_path, dly_gds, dy):
    moved = F.bias_track_moved(dly_gds, tmp_path / "moved.gds", dy)
    ly = kdb.Layout()
    ly.read(str(moved))
    ly.cell("irt_dly_1").name = "irt_dly_1_moved"
    ly.write(str(moved))
    gds, top = _array_with_variant(tmp_path, moved, "irt_dly_1_moved")
    assert track.check(gds, top)


def test_an_array_without_irtick_cells_fails_the_track_rule(tmp_path):
    ly = kdb.Layout()
    ly.create_cell("empty_top")
    ly.write(str(tmp_path / "e.gds"))
    with pytest.raises(MissingInput):
        track.check(tmp_path / "e.gds", "empty_top")


# --- the verdict parser on removed or garbled input ----------------------------------------
def _report(path: Path, violations: dict[str, int], n_categories: int) -> Path:
    db = rdb.ReportDatabase("drc")
    cell = db.create_cell("top")
    for i in range(n_categories):
        name = list(violations)[i] if i < len(violations) else f"R{i}.a"
        cat = db.create_category(name)
        for _ in range(violations.get(name, 0)):
            item = db.create_item(cell.rdb_id(), cat.rdb_id())
            item.add_value(kdb.DBox(0, 0, 1, 1))
    db.save(str(path))
    return path


CLEAN_LOG = "... No DRC violations detected in the layout ..."


def test_one_violation_among_clean_categories_fails(tmp_path):
    rep = _report(tmp_path / "a_full.lyrdb", {"M1.b": 1, "M1.a": 0}, 400)
    r = drc.judge("top", rep, "Violated rules are : {'M1.b'}")
    assert not r.clean and r.violated() == ["M1.b"] and r.total == 1


def test_missing_input_fails(tmp_path):
    with pytest.raises(MissingInput):
        drc.run(tmp_path / "none.gds", "irt_dly_1", tmp_path / "drc")
    with pytest.raises(MissingInput):
        drc.judge("top", tmp_path / "none.lyrdb", CLEAN_LOG)


def test_garbled_report_fails(tmp_path):
    rep = tmp_path / "a_full.lyrdb"
    rep.write_text("<report-database><categories><category><name>M1.b")
    with pytest.raises(MissingInput):
        drc.judge("top", rep, CLEAN_LOG)


def test_log_without_verdict_fails(tmp_path):
    rep = _report(tmp_path / "a_full.lyrdb", {}, 400)
    with pytest.raises(MissingInput):
        drc.judge("top", rep, "run ended")


def test_report_of_a_partial_deck_fails(tmp_path):
    rep = _report(tmp_path / "a_full.lyrdb", {}, drc.MIN_CATEGORIES - 1)
    with pytest.raises(MissingInput):
        drc.judge("top", rep, CLEAN_LOG)


def test_log_and_report_that_disagree_fail(tmp_path):
    rep = _report(tmp_path / "a_full.lyrdb", {"M1.b": 1}, 400)
    with pytest.raises(MissingInput):
        drc.judge("top", rep, CLEAN_LOG)
    rep = _report(tmp_path / "b_full.lyrdb", {}, 400)
    with pytest.raises(MissingInput):
        drc.judge("top", rep, "Violated rules are : {'M1.b'}")
