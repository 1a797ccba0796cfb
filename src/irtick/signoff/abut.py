"""Abutment arrays: our cells placed against themselves and against kit cells.

The kit cells are read from the kit's GDS at run time; the array is written to
the build folder only.  Rows: row 0 in R0; row 1 flipped about X above it
(sharing VDD); row -1 flipped about X below it (sharing VSS), as the flow's
rows alternate.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import kit
from .. import template as T

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_fill_1")


def row_orders(cell: str, partners: tuple[str, ...] = ()) -> list[list[str]]:
    """Cell order of each row (bottom to top: row -1, row 0, row 1).

    Every kit neighbour sits on the left and on the right of `cell` in each row,
    and `cell` abuts itself; row 1 also stacks `cell` over `cell` and over kit cells.
    Each of `partners` (other irtick cells) follows the rows, left and right of `cell`.
    """
    inv, dff, fill = KIT_NEIGHBOURS
    rows = [
        [fill, cell, dff, cell, cell, inv, cell, fill],
        [fill, cell, inv, cell, cell, dff, cell, fill],
        [cell, cell, fill, cell, dff, cell, inv, cell],
    ]
    for p in partners:
        rows = [r + [p, cell, p] for r in rows]
    return rows


def _width(layout: kdb.Layout, cell: kdb.Cell) -> int:
    pr = layout.find_layer(189, 4)
    box = cell.bbox_per_layer(pr)
    if box.empty():
        raise kit.MissingInput(f"cell {cell.name} has no prBoundary")
    return box.width()


def build(cell_gds: Path, cell: str, out_gds: Path, top: str | None = None,
          partners: tuple[tuple[Path, str], ...] = ()) -> str:
    """Write an abutment array of `cell` with kit cells (and with the irtick cells
    `partners`, (gds, name) each); return the top cell name."""
    top = top or f"{cell}_abut"
    ly = kdb.Layout()
    ly.dbu = T.DBU_UM
    ly.read(str(kit.stdcell("gds")))
    if ly.cell(cell) is not None:
        raise ValueError(f"kit GDS already holds a cell named {cell}")
    for gds, name in ((cell_gds, cell), *partners):
        ly.read(str(gds))
        if ly.cell(name) is None:
            raise kit.MissingInput(f"{gds} has no cell {name}")
    top_cell = ly.create_cell(top)
    for row, order in zip((-1, 0, 1), row_orders(cell, tuple(n for _g, n in partners))):
        x = 0
        for name in order:
            c = ly.cell(name)
            if c is None:
                raise kit.MissingInput(f"kit GDS has no cell {name}")
            if row == 0:
                trans = kdb.Trans(kdb.Trans.R0, x, 0)
            elif row == 1:
                trans = kdb.Trans(kdb.Trans.M0, x, 2 * T.HEIGHT)
            else:
                trans = kdb.Trans(kdb.Trans.M0, x, 0)
            top_cell.insert(kdb.CellInstArray(c.cell_index(), trans))
            x += _width(ly, c)
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(top_cell.cell_index())
    ly.write(str(out_gds), opts)
    return top


def track_gate(array_gds: Path, top: str):
    """Bias-track rule on an abutment array (see signoff/track.py)."""
    from . import track
    return track.check(array_gds, top)
