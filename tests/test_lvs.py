"""Kit LVS (run_lvs.py, deep mode) against the hand CDL, and the positional check."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from irtick import cells
from irtick.kit import MissingInput
from irtick.signoff import lvs
from irtick.views import cdl as cdl_view
import layout_faults as F
from conftest import built

pytestmark = pytest.mark.slow
CELL = "irt_dly_1"


def lone(gds: Path, cdl: Path, tmp: Path, cell: str = CELL) -> lvs.LvsResult:
    return lvs.run(gds, cdl, cell, tmp / "lvs")


def positional(gds: Path, cdl_text: str, tmp: Path, cell: str = CELL) -> lvs.LvsResult:
    return lvs.run_positional(gds, cell, cells.get(cell).ports, cdl_text, tmp / "pos")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_layout_matches_the_hand_schematic(tmp_path, name):
    r = lvs.run(built(name, "gds"), built(name, "cdl"), name, tmp_path / "lvs")
    assert r.match, r.problems


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_positional_check_matches(tmp_path, name):
    r = lvs.run_positional(built(name, "gds"), name, cells.get(name).ports,
                           built(name, "cdl").read_text(), tmp_path)
    assert r.match, r.problems


# --- device size just past the deck's tolerance (exact compare, relative 1e-6) -----------
def _resize(text: str, device: str, factor: float) -> str:
    def sub(m: re.Match) -> str:
        w = float(m.group(2)) * factor
        return f"{m.group(1)}w={w:.9f}u"
    new, n = re.subn(rf"^({device} .*?)w=([0-9.]+)u", sub, text, flags=re.M)
    assert n == 1
    return new


def output_nmos(text: str) -> str:
    """The NMOS that drives Y (MN4 of irt_dly_1, one finger, and of irt_dly_2, two;
    MN2 of irt_sati_1), read from the hand CDL."""
    found = [d.name for d in cdl_view.devices(text) if d.drain == "Y" and d.model == "sg13_lv_nmos"]
    assert len(found) == 1, found
    return found[0]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
@pytest.mark.parametrize("factor,match", [(1 + 2e-6, False), (1 - 2e-6, False), (1 + 2e-7, True)])
def test_schematic_w_just_past_the_tolerance(tmp_path, name, factor, match):
    """W of the output NMOS changed just past, and just inside, the tolerance."""
    text = built(name, "cdl").read_text()
    cdl = tmp_path / "w.cdl"
    cdl.write_text(_resize(text, output_nmos(text), factor))
    r = lone(built(name, "gds"), cdl, tmp_path, name)
    assert r.match is match, r.problems
    if not match:
        assert any(p.startswith("device") for p in r.problems)


@pytest.mark.parametrize("damage", [F.nmos_wider, F.nmos_narrower, F.nmos_longer, F.nmos_shorter])
def test_layout_device_one_grid_off_fails(tmp_path, dly_gds, dly_cdl, damage):
    gds = damage(dly_gds, tmp_path / "damaged.gds")
    r = lone(gds, dly_cdl, tmp_path)
    assert not r.match
    assert any(p.startswith("device") for p in r.problems), r.problems


# --- ports swapped in the .SUBCKT line ------------------------------------------------------
SWAPS = [("A", "Y"), ("A", "BIAS"), ("VDD", "VSS")]


def _swap_header(text: str, a: str, b: str, cell: str = CELL) -> str:
    head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M)
    ports = head.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text.replace(head.group(0), f".SUBCKT {cell} {' '.join(ports)}")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
@pytest.mark.parametrize("a,b", SWAPS)
def test_ports_swapped_in_the_subckt_line_fail_the_positional_check(tmp_path, name, a, b):
    text = built(name, "cdl").read_text()
    r = positional(built(name, "gds"), _swap_header(text, a, b, name), tmp_path, name)
    assert not r.match


def test_lone_cell_compare_matches_pins_by_name(tmp_path, dly_gds, dly_cdl):
    """Why the positional check exists: the lone-cell compare lets a header swap through."""
    cdl = tmp_path / "swapped.cdl"
    cdl.write_text(_swap_header(dly_cdl.read_text(), "A", "Y"))
    assert lone(dly_gds, cdl, tmp_path).match


# --- layout faults of the specification -----------------------------------------------------------
@pytest.mark.parametrize("damage", [F.input_contact_removed, F.inner_node_cut, F.inputs_swapped])
def test_layout_fault_fails(tmp_path, dly_gds, dly_cdl, damage):
    gds = damage(dly_gds, tmp_path / "damaged.gds")
    assert not lone(gds, dly_cdl, tmp_path).match


# --- verdict parser on removed or garbled input ------------------------------------------------
def test_missing_inputs_fail(tmp_path, dly_gds, dly_cdl):
    with pytest.raises(MissingInput):
        lvs.run(tmp_path / "none.gds", dly_cdl, CELL, tmp_path / "a")
    with pytest.raises(MissingInput):
        lvs.run(dly_gds, tmp_path / "none.cdl", CELL, tmp_path / "b")


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lvs_good")
    lone(built(CELL, "gds"), built(CELL, "cdl"), tmp)
    return tmp / "lvs"


def test_log_without_a_verdict_fails(good_run):
    db = good_run / f"{CELL}.lvsdb"
    with pytest.raises(MissingInput):
        lvs.judge(CELL, "LVS run ended", db)
    with pytest.raises(MissingInput):
        lvs.judge(CELL, f"{lvs.LOG_MATCH}\n{lvs.LOG_MISMATCH}", db)


def test_missing_or_garbled_lvsdb_fails(good_run, tmp_path):
    with pytest.raises(MissingInput):
        lvs.judge(CELL, lvs.LOG_MATCH, tmp_path / "none.lvsdb")
    text = (good_run / f"{CELL}.lvsdb").read_text()
    bad = tmp_path / "garbled.lvsdb"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(MissingInput):
        lvs.judge(CELL, lvs.LOG_MATCH, bad)


def test_log_mismatch_alone_fails(good_run):
    r = lvs.judge(CELL, lvs.LOG_MISMATCH, good_run / f"{CELL}.lvsdb")
    assert not r.match and r.problems == []
