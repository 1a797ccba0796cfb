"""Bias-track rule of the row template, checked on an abutment array.

The kit's deck knows nothing of our track.  Here each run of abutted irtick
cells must carry exactly one Metal2 rectangle: as tall as the template's track,
centred at the template's y in its row (3.78 - y in a row flipped about X), and
running from the first cell's left edge to the last cell's right edge.  A track
shifted by one grid in one cell makes the merged shape a non-rectangle or moves
its centre, and fails.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T
from ..kit import MissingInput
from . import read_cell
from ..layers import LAYERS

PREFIX = "irt_"


def check(gds: Path, top: str) -> list[str]:
    """Violations of the bias-track rule in `top` (empty when it holds)."""
    ly, t = read_cell(gds, top, "bias-track rule")
    pr = ly.find_layer(*LAYERS["prBoundary"])
    m2 = ly.find_layer(*LAYERS[T.BIAS_LAYER])
    if pr is None or m2 is None:
        raise MissingInput(f"{gds} has no prBoundary or {T.BIAS_LAYER} layer")
    rows: dict[tuple[int, int], kdb.Region] = {}      # outlines per row (y span)
    for inst in t.each_inst():
        child = inst.cell
        if child.name.startswith(PREFIX):
            box = child.bbox_per_layer(pr).transformed(inst.trans)
            rows.setdefault((box.bottom, box.top), kdb.Region()).insert(box)
    if not rows:
        raise MissingInput(f"{top} holds no {PREFIX}* cell")
    runs = [r for region in rows.values() for r in region.merged().each()]
    tracks = kdb.Region(t.begin_shapes_rec(m2)).merged()
    problems: list[str] = []
    allowed = {T.BIAS_Y, 2 * T.HEIGHT - T.BIAS_Y}
    for poly in tracks.each():
        b = poly.bbox()
        where = f"Metal2 {b}"
        if not poly.is_box():
            problems.append(f"{where}: not one rectangle")
            continue
        if b.height() != T.BIAS_WIDTH:
            problems.append(f"{where}: height {b.height()} nm, template {T.BIAS_WIDTH} nm")
        if (b.bottom + b.top) % 2 or ((b.bottom + b.top) // 2) % (2 * T.HEIGHT) not in allowed:
            problems.append(f"{where}: centre off the template's bias y")
        row = [r.bbox() for r in runs if r.bbox().contains(b.center())]
        if len(row) != 1 or (row[0].left, row[0].right) != (b.left, b.right):
            problems.append(f"{where}: does not run edge to edge over its cells")
    for r in runs:
        if (tracks & kdb.Region(r.bbox())).is_empty():
            problems.append(f"cells at {r.bbox()}: no bias track")
    return problems
