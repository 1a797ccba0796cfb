"""LEF macro writer: pin shapes are read from the GDS pin layers and labels."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import cells
from ..kit import MissingInput
from ..layers import LAYERS, PIN_OF, TEXT_OF
from . import cdl

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def _rect(b: kdb.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def pins_from_gds(cell: kdb.Cell) -> dict[str, list[tuple[str, kdb.Box]]]:
    """{pin name: [(routing layer, box), ...]} from pin shapes that carry a label.

    Each pin shape must hold exactly one label of its layer: a shape without a
    label, or with two (the same name twice or two names), is a missing input."""
    ly = cell.layout()
    out: dict[str, list[tuple[str, kdb.Box]]] = {}
    for routing in PIN_OF:
        pin_li = ly.find_layer(*LAYERS[PIN_OF[routing]])
        txt_li = ly.find_layer(*LAYERS[TEXT_OF[routing]])
        if pin_li is None:
            continue
        labels = [] if txt_li is None else [s.text for s in cell.shapes(txt_li).each() if s.is_text()]
        for shape in cell.shapes(pin_li).each():
            box = shape.bbox()
            names = sorted(t.string for t in labels if box.contains(kdb.Point(t.x, t.y)))
            if not names:
                raise MissingInput(f"{cell.name}: pin shape {box} on {routing} has no label "
                                   f"(layer {TEXT_OF[routing]})")
            if len(names) > 1:
                raise MissingInput(f"{cell.name}: pin shape {box} on {routing} has "
                                   f"{len(names)} labels {names}, one expected")
            out.setdefault(names[0], []).append((routing, box))
    return out


def obstructions(cell: kdb.Cell, pins: dict[str, list[tuple[str, kdb.Box]]]) -> dict[str, list[kdb.Box]]:
    """{routing layer: rectangles} of the metal that is not part of a pin: the
    inner Metal1, and on Metal2 the ends of the bias track outside its pin."""
    ly = cell.layout()
    out: dict[str, list[kdb.Box]] = {}
    for routing in PIN_OF:
        li = ly.find_layer(*LAYERS[routing])
        if li is None:
            continue
        drawn = kdb.Region(cell.shapes(li))
        pin_region = kdb.Region([b for shapes in pins.values() for layer, b in shapes if layer == routing])
        rest = (drawn.merged() - pin_region).merged()
        boxes = sorted((p.bbox() for p in rest.decompose_trapezoids_to_region().each()),
                       key=lambda b: (b.left, b.bottom))
        if boxes:
            out[routing] = boxes
    return out


def drawn_directions(name: str) -> dict[str, str]:
    """{pin: INPUT / OUTPUT / INOUT} as the cell's generator declares its pins."""
    _cell, pins = cells.draw_into(kdb.Layout(), name)
    return {p.name: p.direction for p in pins}


def macro(gds: Path, name: str) -> str:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"{gds} has no cell {name}")
    boundary = cell.bbox_per_layer(ly.find_layer(*LAYERS["prBoundary"]))
    text = cells.schematic(name)
    info = cdl.pin_info(text)
    pins = pins_from_gds(cell)
    if set(pins) != set(info):
        raise ValueError(f"{name}: GDS pins {sorted(pins)} differ from CDL pins {sorted(info)}")
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
             "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    drawn = drawn_directions(name)
    for pin in cdl.ports(text, name):
        if drawn.get(pin) != DIRECTION[info[pin]]:
            raise ValueError(f"{name}: pin {pin} is drawn {drawn.get(pin)}, the schematic "
                             f"says {DIRECTION[info[pin]]}")
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTION[info[pin]]} ;",
                  f"    USE {USE.get(pin, 'SIGNAL')} ;"]
        if pin in USE:
            lines.append("    SHAPE ABUTMENT ;")
        area = cdl.gate_area_um2(text, pin)
        if info[pin] == "I" and area > 0:
            layer = pins[pin][0][0]
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area:g} LAYER {layer} ;"]
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in pins[pin]}):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(b)}" for lay, b in pins[pin] if lay == layer]
        lines += ["    END", f"  END {pin}"]
    obs = obstructions(cell, pins)
    if obs:
        lines.append("  OBS")
        for layer, boxes in obs.items():
            lines += [f"    LAYER {layer} ;"] + [f"      {_rect(b)}" for b in boxes]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write(gds: Path, name: str, path: Path) -> Path:
    header = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    path.write_text("\n".join(header) + macro(gds, name) + "\nEND LIBRARY\n")
    return path

