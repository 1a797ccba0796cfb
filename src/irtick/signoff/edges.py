"""The template's edge rule, read from a cell's LEF and GDS (no flow run).

docs/template.md, "Abutted cells route", states the rule and its reasons:
- the LEF pin BIAS lies on the bias track at least BIAS_PIN_INSET from both
  side edges, and the track's two end pieces are Metal2 OBS, so the pin and the
  OBS together are the drawn track, edge to edge;
- a Metal1 signal pin keeps EDGE_PIN_METAL1 from both side edges;
- every other Metal1 between the rails keeps EDGE_METAL1 from both side edges.
The same rule is applied to the LEF (what the router sees) and to the GDS
(what is drawn); `problems` lists every breach, each naming its source.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import template as T
from ..kit import MissingInput
from ..layers import LAYERS
from . import read_cell
from .lefcheck import read_macro

SUPPLY_PINS = ("VDD", "VSS")


def track_box(width: int) -> kdb.Box:
    half = T.BIAS_WIDTH // 2
    return kdb.Box(0, T.BIAS_Y - half, width, T.BIAS_Y + half)


def _between_rails(b: kdb.Box) -> bool:
    return b.top > T.VSS_Y + T.RAIL_HALF and b.bottom < T.VDD_Y - T.RAIL_HALF


def _keep_out(what: str, boxes, width: int, margin: int) -> list[str]:
    """Each box keeps `margin` from the left (x = 0) and right (x = width) edges."""
    out = []
    for b in boxes:
        if b.left < margin:
            out.append(f"{what} {b} is {b.left} nm from the left edge (< {margin})")
        if width - b.right < margin:
            out.append(f"{what} {b} is {width - b.right} nm from the right edge (< {margin})")
    return out


def rule_problems(width: int, pins: dict[str, list[tuple[str, kdb.Box]]],
                  metal1_other: list[kdb.Box], metal2: list[kdb.Box], source: str) -> list[str]:
    """The edge rule on one view: `pins` by name, the Metal1 that is not a pin
    (`metal1_other`) and all Metal2 that is not the BIAS pin (`metal2`)."""
    p: list[str] = []
    track = track_box(width)
    bias = pins.get(T.BIAS_PIN, [])
    if not bias:
        p.append(f"{source}: no {T.BIAS_PIN} pin")
    for layer, b in bias:
        if layer != T.BIAS_LAYER or not track.contains(b.p1) or not track.contains(b.p2):
            p.append(f"{source}: {T.BIAS_PIN} shape {layer} {b} is not on the bias track {track}")
    p += _keep_out(f"{source}: {T.BIAS_PIN} pin", [b for _, b in bias], width, T.BIAS_PIN_INSET)
    on_track = kdb.Region([b for _, b in bias]) + kdb.Region(metal2)
    if not (on_track ^ kdb.Region(track)).is_empty():
        p.append(f"{source}: {T.BIAS_PIN} pin and Metal2 OBS are not together the track {track} "
                 f"(differ by {(on_track ^ kdb.Region(track)).merged().bbox()})")
    for name, shapes in sorted(pins.items()):
        if name in SUPPLY_PINS or name == T.BIAS_PIN:
            continue
        m1 = [b for layer, b in shapes if layer == "Metal1"]
        p += _keep_out(f"{source}: pin {name}", [b for b in m1 if _between_rails(b)], width, T.EDGE_PIN_METAL1)
    p += _keep_out(f"{source}: Metal1", [b for b in metal1_other if _between_rails(b)], width, T.EDGE_METAL1)
    return p


def lef_problems(lef: Path, cell: str) -> list[str]:
    if not Path(lef).is_file():
        raise MissingInput(f"edge rule input missing: {lef}")
    m = read_macro(Path(lef).read_text(), cell)
    if m.height != T.HEIGHT or m.width <= 0 or m.width % T.SITE:
        return [f"LEF: SIZE {m.width} x {m.height} nm is not a row cell of the template"]
    other_m1 = m.obs.get("Metal1", [])
    return rule_problems(m.width, m.pins, other_m1, m.obs.get(T.BIAS_LAYER, []), "LEF")


def gds_problems(gds: Path, cell: str) -> list[str]:
    from ..views.lef import pins_from_gds

    ly, c = read_cell(gds, cell, "edge rule")
    li = ly.find_layer(*LAYERS["prBoundary"])
    if li is None or c.bbox_per_layer(li).empty():
        raise MissingInput(f"{gds}: {cell} has no prBoundary")
    width = c.bbox_per_layer(li).width()
    pins = pins_from_gds(c)

    def drawn(layer: str) -> kdb.Region:
        li = ly.find_layer(*LAYERS[layer])
        return kdb.Region() if li is None else kdb.Region(c.begin_shapes_rec(li)).merged()

    m1_pins = kdb.Region([b for shapes in pins.values() for layer, b in shapes if layer == "Metal1"])
    m1_other = (drawn("Metal1") - m1_pins).merged()
    other = [poly.bbox() for poly in m1_other.decompose_trapezoids_to_region().each()]
    bias_region = kdb.Region([b for _, b in pins.get(T.BIAS_PIN, [])])
    m2_other = (drawn(T.BIAS_LAYER) - bias_region).merged()
    m2 = [poly.bbox() for poly in m2_other.each()]
    p = rule_problems(width, pins, other, m2, "GDS")
    m2_all = drawn(T.BIAS_LAYER)
    if not (m2_all ^ kdb.Region(track_box(width))).is_empty():
        p.append(f"GDS: drawn {T.BIAS_LAYER} is not the track edge to edge")
    return p


def problems(lef: Path, gds: Path, cell: str) -> list[str]:
    """Every breach of the edge rule in the cell's LEF and GDS (empty: the cell obeys it)."""
    return lef_problems(lef, cell) + gds_problems(gds, cell)
