"""The costs table of docs/irt_tdctap_1.md (area, CLK load, A load, leakage of
irt_tdctap_1 beside sg13g2_buf_1 + sg13g2_dfrbp_1) equals what the committed
and the kit's files give; missing or garbled inputs fail."""
from __future__ import annotations

import shutil

import pytest

from irtick import kit, paths
from irtick.char import tapcosts
from irtick.views import liberty


def test_doc_table_equals_the_files():
    text = tapcosts.DOC.read_text()
    i, j = text.index(tapcosts.BEGIN), text.index(tapcosts.END) + len(tapcosts.END)
    assert text[i:j] == tapcosts.section()


def test_kit_tap_sums_its_two_cells():
    """The kit tap's area and leakage are the sums of sg13g2_buf_1's and
    sg13g2_dfrbp_1's; its CLK load is the flop's, its A load the buffer's."""
    k = tapcosts.kit_tap("tt")
    lib = liberty.read_library(tapcosts.compare.kit_liberty("tt"))
    buf = tapcosts._kit_cell(lib, tapcosts.KIT_BUF, "kit")
    flop = tapcosts._kit_cell(lib, tapcosts.KIT_FLOP, "kit")
    assert k.leakage_pw == pytest.approx(buf.number("cell_leakage_power") + flop.number("cell_leakage_power"))
    assert k.area_um2 == pytest.approx(buf.number("area") + flop.number("area"), abs=1e-3)
    assert k.clk_pf == tapcosts._pin_cap(flop, "CLK", "kit")
    assert k.a_pf == tapcosts._pin_cap(buf, "A", "kit")


def test_a_kit_that_is_not_there_fails():
    with pytest.raises(kit.MissingInput):
        tapcosts.kit_tap("tt", "nokit")


def test_missing_liberty_fails(tmp_path):
    shutil.copy(paths.LIB / f"{tapcosts.CELL}.lef", tmp_path)
    with pytest.raises(liberty.LibertyError):
        tapcosts.ours("tt", tmp_path)


def test_missing_lef_fails(tmp_path):
    for p in paths.LIB.glob(f"{tapcosts.CELL}_*.lib"):
        shutil.copy(p, tmp_path)
    with pytest.raises(liberty.LibertyError):
        tapcosts.ours("tt", tmp_path)


def test_liberty_without_the_clk_pin_fails(tmp_path):
    shutil.copy(paths.LIB / f"{tapcosts.CELL}.lef", tmp_path)
    for p in paths.LIB.glob(f"{tapcosts.CELL}_*.lib"):
        (tmp_path / p.name).write_text(p.read_text().replace("pin (CLK)", "pin (CLX)"))
    with pytest.raises((liberty.LibertyError, KeyError)):
        tapcosts.ours("tt", tmp_path)


def test_doc_without_the_markers_fails(tmp_path):
    p = tmp_path / "doc.md"
    p.write_text("no markers\n")
    with pytest.raises(liberty.LibertyError):
        tapcosts.write_doc("x", p)
