"""KLayout XOR of Activ, GatPoly and Metal1: no irtick cell equals a kit cell."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from irtick import cells, kit
from irtick.kit import MissingInput
from irtick.signoff import xor
from conftest import built


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_no_cell_equals_a_kit_cell(name):
    assert xor.equal_kit_cells(built(name, "gds"), name) == []


@pytest.mark.parametrize("orientation", ["R0", "MX", "MY"])
def test_a_renamed_kit_cell_is_found(tmp_path, orientation):
    lib = kdb.Layout()
    lib.read(str(kit.stdcell("gds")))
    src = lib.cell("sg13g2_dfrbp_1")
    out = kdb.Layout()
    out.dbu = lib.dbu
    top = out.create_cell("irt_copy_1")
    flat = out.create_cell("flat")
    flat.copy_tree(src)
    w = src.bbox_per_layer(lib.find_layer(189, 4)).width()
    trans = {"R0": kdb.Trans(), "MX": kdb.Trans(kdb.Trans.M0, 0, 3780),
             "MY": kdb.Trans(kdb.Trans.M90, w, 0)}[orientation]
    top.insert(kdb.CellInstArray(flat.cell_index(), trans))
    top.flatten(True)
    gds = tmp_path / "copy.gds"
    out.write(str(gds))
    assert xor.equal_kit_cells(gds, "irt_copy_1") == ["sg13g2_dfrbp_1"]


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(MissingInput):
        xor.equal_kit_cells(tmp_path / "none.gds", "irt_dly_1")
    ly = kdb.Layout()
    ly.create_cell("irt_empty_1")
    ly.write(str(tmp_path / "empty.gds"))
    with pytest.raises(MissingInput):
        xor.equal_kit_cells(tmp_path / "empty.gds", "irt_empty_1")
    with pytest.raises(MissingInput):
        xor.equal_kit_cells(tmp_path / "empty.gds", "irt_dly_1")


def test_a_missing_kit_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MissingInput):
        xor.equal_kit_cells(built("irt_dly_1", "gds"), "irt_dly_1")
