"""Kit LVS (run_lvs.py, deep mode) against the CDL schematic, and the positional check,
on every built cell; the planted patches of tests/cases/lvs/, each registered
with its cell and the checks that must fail on it (PLANTED)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from irtick import cells
from irtick.kit import MissingInput
from irtick.signoff import lvs
from irtick.views import cdl as cdl_view
import layout_faults as F
from conftest import CASES, ROOT, built, draw_with, patched_source

pytestmark = pytest.mark.slow
CELL = "irt_dly_1"


def lone(gds: Path, cdl: Path, tmp: Path, cell: str = CELL) -> lvs.LvsResult:
    return lvs.run(gds, cdl, cell, tmp / "lvs")


def positional(gds: Path, cdl_text: str, tmp: Path, cell: str = CELL) -> lvs.LvsResult:
    return lvs.run_positional(gds, cell, cells.get(cell).ports, cdl_text, tmp / "pos")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_layout_matches_the_schematic(tmp_path, name):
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


def output_nmos(text: str) -> list[str]:
    """The NMOS whose drain is an output pin of the cell, one per output pin, read
    from the CDL schematic: MN4 of irt_dly_1 (one finger) and irt_dly_2 (two); MN2 of
    irt_sati_1; MA2 of irt_rbias (output BIAS); MNQ and MNY of irt_tdctap_1
    (outputs Q and Y)."""
    outs = [p for p, d in cdl_view.pin_info(text).items() if d == "O"]
    found = [d.name for d in cdl_view.devices(text) if d.drain in outs and d.model == "sg13_lv_nmos"]
    assert outs and len(found) == len(outs), (outs, found)
    assert {d.drain for d in cdl_view.devices(text) if d.name in found} == set(outs), (outs, found)
    return found


# each output NMOS of each cell, changed alone (read from the CDL schematic at collection)
OUTPUT_NMOS = [(n, dev) for n in sorted(cells.CELLS) for dev in output_nmos(cells.schematic(n))]


@pytest.mark.parametrize("name,device", OUTPUT_NMOS)
@pytest.mark.parametrize("factor,match", [(1 + 2e-6, False), (1 - 2e-6, False), (1 + 2e-7, True)])
def test_schematic_w_just_past_the_tolerance(tmp_path, name, device, factor, match):
    """W of one output NMOS changed just past, and just inside, the tolerance (the
    cell's other devices unchanged)."""
    text = built(name, "cdl").read_text()
    cdl = tmp_path / "w.cdl"
    cdl.write_text(_resize(text, device, factor))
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
SWAPS = [("A", "Y"), ("A", "BIAS"), ("VDD", "VSS"), ("BIAS", "VDD"), ("A", "CLK"), ("Q", "Y")]
# each swap on every cell that has both ports (irt_rbias: BIAS VDD VSS; CLK and Q:
# irt_tdctap_1 only)
SWAP_CASES = [(n, a, b) for n in sorted(cells.CELLS) for a, b in SWAPS
              if {a, b} <= set(cells.CELLS[n].ports)]


def _swap_header(text: str, a: str, b: str, cell: str = CELL) -> str:
    head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M)
    ports = head.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text.replace(head.group(0), f".SUBCKT {cell} {' '.join(ports)}")


@pytest.mark.parametrize("name,a,b", SWAP_CASES)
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


# --- irt_rbias: the rhigh resistors ------------------------------------------------------------
RBIAS = "irt_rbias"


def _relength(text: str, device: str, factor: float) -> str:
    def sub(m: re.Match) -> str:
        return f"{m.group(1)}l={float(m.group(2)) * factor:.9f}u"
    new, n = re.subn(rf"^({device} .*?)l=([0-9.]+)u", sub, text, flags=re.M)
    assert n == 1
    return new


@pytest.mark.parametrize("change,match", [(2e-6, False), (-2e-6, False), (2e-7, True)])
def test_schematic_resistor_l_just_past_the_tolerance(tmp_path, change, match):
    """The deck joins series resistors (its SERIES_RES option) on both sides, so it
    compares R5..R9, MID to VSS, as one rhigh of 5 x 2 um: R5's L changes by
    5 times `change`, which moves that sum by `change`, relative."""
    from irtick.cells import rbias
    below_mid = rbias.RES_SEGMENTS - rbias.MID_AFTER
    cdl = tmp_path / "l.cdl"
    cdl.write_text(_relength(built(RBIAS, "cdl").read_text(), "R5", 1 + below_mid * change))
    r = lone(built(RBIAS, "gds"), cdl, tmp_path, RBIAS)
    assert r.match is match, r.problems
    if not match:
        assert any(p.startswith("device") for p in r.problems)


def test_layout_resistor_one_grid_longer_fails(tmp_path):
    """R5's body (PolyRes and SalBlock) one grid longer at its right end."""
    from irtick.cells import rbias
    x1 = rbias.plan().bodies[rbias.MID_AFTER] + rbias.RES_L
    gds = tmp_path / "damaged.gds"
    F.add_box(built(RBIAS, "gds"), gds, "PolyRes",
              F.kdb.Box(x1, rbias.BODY_Y0, x1 + F.T.GRID, rbias.BODY_Y0 + rbias.RES_W), RBIAS)
    F.add_box(gds, gds, "SalBlock", F.kdb.Box(x1, rbias.BODY_Y0 - F.R.SAL_C, x1 + F.T.GRID,
                                             rbias.BODY_Y0 + rbias.RES_W + F.R.SAL_C), RBIAS)
    r = lone(gds, built(RBIAS, "cdl"), tmp_path, RBIAS)
    assert not r.match
    assert any(p.startswith("device") for p in r.problems), r.problems


def test_two_terminal_resistor_line_is_no_verdict(tmp_path):
    """A rhigh line without its substrate terminal makes the kit's LVS stop with
    an error while its summary table still says PASS: the gate finds no verdict
    line and fails (MissingInput), never a match."""
    text = built(RBIAS, "cdl").read_text()
    new, n = re.subn(r"^(R\d+ \S+ \S+) VSS rhigh", r"\1 rhigh", text, flags=re.M)
    assert n == 9
    cdl = tmp_path / "two_terminal.cdl"
    cdl.write_text(new)
    with pytest.raises(MissingInput, match="verdict"):
        lone(built(RBIAS, "gds"), cdl, tmp_path, RBIAS)


# --- planted patches (tests/cases/lvs/): a copy of the package with a deliberate bug -----------
# (cell, patch, the checks that must fail on the cell the patched copy draws and its CDL schematic):
# "lvs" the kit's LVS, "positional" the positional check.  The specification's fault "The TDC
# tap's clock and data swapped: LVS must fail" in the drawing; and A and CLK exchanged in the
# .SUBCKT line alone, which the kit's LVS lets through (pins matched by name), so only the
# positional check is asked to fail.
PATCHES = CASES / "lvs"
PLANTED = [
    ("irt_tdctap_1", "clk_data_swapped.patch", ("lvs", "positional")),
    ("irt_tdctap_1", "subckt_clk_a_swapped.patch", ("positional",)),
]


def _copy(tmp: Path, cell: str, patch: Path | None) -> tuple[Path, Path]:
    """The cell drawn by a (patched) copy of the package, and the copy's CDL schematic."""
    src = patched_source(tmp, patch)
    gds = draw_with(src, cell, tmp / f"{cell}.gds")
    return gds, src / "irtick" / "cells" / "schematics" / f"{cell}.cdl"


def _verdicts(gds: Path, cdl: Path, tmp: Path, cell: str, kinds) -> dict[str, lvs.LvsResult]:
    run = {"lvs": lambda: lone(gds, cdl, tmp, cell),
           "positional": lambda: positional(gds, cdl.read_text(), tmp, cell)}
    return {k: run[k]() for k in kinds}


@pytest.mark.parametrize("cell", sorted({c for c, _p, _k in PLANTED}))
def test_plain_copy_passes_lvs_and_the_positional_check(tmp_path, cell):
    for kind, r in _verdicts(*_copy(tmp_path, cell, None), tmp_path, cell, ("lvs", "positional")).items():
        assert r.match, (kind, r.problems)


@pytest.mark.parametrize("cell,patch,fails", PLANTED, ids=[f"{c}-{p[:-6]}" for c, p, _k in PLANTED])
def test_planted_patch_fails(tmp_path, cell, patch, fails):
    gds, cdl = _copy(tmp_path, cell, PATCHES / patch)
    touched = re.findall(r"^\+\+\+ b/(\S+)$", (PATCHES / patch).read_text(), re.M)
    assert touched and all((tmp_path / f).read_text() != (ROOT / f).read_text() for f in touched)
    for kind, r in _verdicts(gds, cdl, tmp_path, cell, fails).items():
        assert not r.match, f"{patch} passed the {kind} check"
        if kind == "lvs":
            assert r.problems, f"{patch}: the kit's LVS failed without a problem listed"


def test_every_planted_patch_is_in_the_registry():
    assert sorted(PATCHES.glob("*.patch")) == sorted(PATCHES / p for _c, p, _k in PLANTED)
    assert {c for c, _p, _k in PLANTED} <= set(cells.CELLS)
