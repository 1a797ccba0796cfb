"""KLayout XOR of diffusion, poly and first metal against every kit cell.

A cell counts as a copy of a kit cell when Activ, GatPoly and Metal1 are equal
in some orientation (R0, MX, MY, R180 about the cell outline).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit
from . import read_cell
from ..layers import LAYERS

COMPARED = ("Activ", "GatPoly", "Metal1")


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    out = {}
    for name in COMPARED:
        li = layout.find_layer(*LAYERS[name])
        out[name] = (kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()).merged()
    return out


def _orientations(cell_box: kdb.Box) -> list[kdb.Trans]:
    w, h = cell_box.right + cell_box.left, cell_box.top + cell_box.bottom
    return [kdb.Trans(kdb.Trans.R0, 0, 0), kdb.Trans(kdb.Trans.M0, 0, h),
            kdb.Trans(kdb.Trans.M90, w, 0), kdb.Trans(kdb.Trans.R180, w, h)]


def equal_kit_cells(gds: Path, cell: str) -> list[str]:
    """Names of kit cells whose Activ, GatPoly and Metal1 equal those of `cell`."""
    ours, c = read_cell(gds, cell, "XOR")
    mine = _regions(ours, c)
    if all(r.is_empty() for r in mine.values()):
        raise kit.MissingInput(f"{cell} has no Activ, GatPoly or Metal1 to compare")
    pr = ours.find_layer(*LAYERS["prBoundary"])
    box = c.bbox_per_layer(pr) if pr is not None else c.bbox()
    lib = kdb.Layout()
    lib.read(str(kit.stdcell("gds")))
    kit_cells = [k for k in lib.each_cell() if k.name.startswith("sg13g2_")]
    if len(kit_cells) < 50:
        raise kit.MissingInput("kit stdcell GDS holds fewer than 50 cells")
    equal = []
    for k in kit_cells:
        theirs = _regions(lib, k)
        for t in _orientations(box):
            if all((mine[n].transformed(t) ^ theirs[n]).is_empty() for n in COMPARED):
                equal.append(k.name)
                break
    return equal
