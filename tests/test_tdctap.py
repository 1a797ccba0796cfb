"""irt_tdctap_1: the specification's fault "The TDC tap's clock and data swapped:
LVS must fail", planted as patches (tests/cases/tdctap/) on a copy of the
package, and the plain copy beside each, which must pass."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick import cells
from irtick.signoff import lvs
from conftest import CASES, draw_with, patched_source

pytestmark = pytest.mark.slow
CELL = "irt_tdctap_1"
PATCHES = CASES / "tdctap"
CLK_DATA = PATCHES / "clk_data_swapped.patch"
SUBCKT = PATCHES / "subckt_clk_a_swapped.patch"


def _copy(tmp: Path, patch: Path | None) -> tuple[Path, Path]:
    """The cell drawn by a (patched) copy of the package, and the copy's hand CDL."""
    src = patched_source(tmp, patch)
    gds = draw_with(src, CELL, tmp / f"{CELL}.gds")
    return gds, src / "irtick" / "cells" / "schematics" / f"{CELL}.cdl"


def _verdicts(gds: Path, cdl: Path, tmp: Path) -> tuple[lvs.LvsResult, lvs.LvsResult]:
    lone = lvs.run(gds, cdl, CELL, tmp / "lvs")
    pos = lvs.run_positional(gds, CELL, cells.get(CELL).ports, cdl.read_text(), tmp / "pos")
    return lone, pos


def test_plain_copy_passes_lvs_and_the_positional_check(tmp_path):
    lone, pos = _verdicts(*_copy(tmp_path, None), tmp_path)
    assert lone.match, lone.problems
    assert pos.match, pos.problems


def test_clock_and_data_swapped_in_the_drawing_fail_lvs(tmp_path):
    gds, cdl = _copy(tmp_path, CLK_DATA)
    lone, pos = _verdicts(gds, cdl, tmp_path)
    assert not lone.match and lone.problems, "clock and data swapped passed the kit's LVS"
    assert not pos.match, "clock and data swapped passed the positional check"


def test_a_and_clk_swapped_in_the_subckt_line_fail_the_positional_check(tmp_path):
    gds, cdl = _copy(tmp_path, SUBCKT)
    assert ".SUBCKT irt_tdctap_1 CLK BIAS A " in cdl.read_text()      # the patch applied
    pos = lvs.run_positional(gds, CELL, cells.get(CELL).ports, cdl.read_text(), tmp_path / "pos")
    assert not pos.match


def test_every_patch_is_applied():
    assert sorted(PATCHES.glob("*.patch")) == sorted([CLK_DATA, SUBCKT])
