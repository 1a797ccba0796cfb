"""Damaged copies of a built cell's GDS, for the gates' fault tests.

Positions come from the same generator code that drew the cell (cells/delay.py, cells/stages.py),
so each damage lands on the shape it names.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from irtick import rules as R, template as T
from irtick.cells import delay as dly, stages as st
from irtick.layers import LAYERS

CELL = "irt_dly_1"


def places() -> list[st.StagePlace]:
    return dly.row_places(1)


def _open(gds: Path, cell: str = CELL):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def _save(ly: kdb.Layout, out: Path) -> Path:
    ly.write(str(out))
    return out


def add_box(gds: Path, out: Path, layer: str, box: kdb.Box, cell: str = CELL) -> Path:
    ly, c = _open(gds, cell)
    c.shapes(_li(ly, layer)).insert(box)
    return _save(ly, out)


def cut_box(gds: Path, out: Path, layer: str, box: kdb.Box) -> Path:
    """Remove `box` from every shape of `layer` (shapes are replaced by the remainder)."""
    ly, c = _open(gds)
    li = _li(ly, layer)
    rest = kdb.Region(c.shapes(li)) - kdb.Region(box)
    c.shapes(li).clear()
    c.shapes(li).insert(rest)
    return _save(ly, out)


def delete_inside(gds: Path, out: Path, layer: str, box: kdb.Box) -> Path:
    """Delete the shapes of `layer` that lie inside `box`."""
    ly, c = _open(gds)
    li = _li(ly, layer)
    gone = [s for s in c.shapes(li).each() if s.bbox().inside(box)]
    assert gone, f"nothing on {layer} inside {box}"
    for s in gone:
        c.shapes(li).erase(s)
    return _save(ly, out)


def rename_labels(gds: Path, out: Path, mapping: dict[str, str]) -> Path:
    ly, c = _open(gds)
    for layer in ("Metal1.text", "Metal2.text"):
        for s in c.shapes(_li(ly, layer)).each():
            if s.is_text() and s.text_string in mapping:
                s.text_string = mapping[s.text_string]
    return _save(ly, out)


# --- the damages -----------------------------------------------------------------------
def metal1_spacing_cut(gds: Path, out: Path) -> Path:
    """Stage 2's input wire reaches 5 nm closer to its output strap: M1 space 0.175 < M1.b."""
    p = places()[1]
    y0 = st.UPPER_CONT_Y0
    return add_box(gds, out, "Metal1", kdb.Box(p.g + 10 + R.M1_C1, y0, p.g + 15 + R.M1_C1, y0 + R.CNT_A))


def metal1_width_cut(gds: Path, out: Path) -> Path:
    """Stage 2's output strap narrowed by 5 nm where it crosses the N/P gap: width 0.155 < M1.a."""
    p = places()[1]
    y0, y1 = T.NMOS_Y1 + 60, st.UPPER_CONT_Y0 - 60      # clear of every contact
    return cut_box(gds, out, "Metal1", kdb.Box(p.o + R.CNT_A - T.GRID, y0, p.o + R.CNT_A, y1))


def nmos_wider(gds: Path, out: Path, grid_steps: int = 1) -> Path:
    """Output NMOS (MN4) W grows by one grid: its Activ top edge moves up 5 nm."""
    p = places()[3]
    return add_box(gds, out, "Activ", kdb.Box(p.x0, T.NMOS_Y1, p.x1, T.NMOS_Y1 + grid_steps * T.GRID))


def nmos_narrower(gds: Path, out: Path) -> Path:
    """Output NMOS (MN4) W shrinks by one grid: its Activ top edge moves down 5 nm."""
    p = places()[3]
    return cut_box(gds, out, "Activ", kdb.Box(p.x0, T.NMOS_Y1 - T.GRID, p.x1, T.NMOS_Y1))


def nmos_shorter(gds: Path, out: Path) -> Path:
    """Output NMOS (MN4) L shrinks by one grid over its Activ."""
    p = places()[3]
    return cut_box(gds, out, "GatPoly", kdb.Box(p.g + R.GAT_A - T.GRID, T.NMOS_Y0, p.g + R.GAT_A, T.NMOS_Y1))


def nmos_longer(gds: Path, out: Path) -> Path:
    """Output NMOS (MN4) L grows by one grid over its Activ."""
    p = places()[3]
    return add_box(gds, out, "GatPoly", kdb.Box(p.g + R.GAT_A, T.NMOS_Y0, p.g + R.GAT_A + T.GRID, T.NMOS_Y1))


def input_contact_removed(gds: Path, out: Path) -> Path:
    """The only contact of the A gate node (its poly contact) removed."""
    p = places()[0]
    y0 = st.UPPER_CONT_Y0
    return delete_inside(gds, out, "Cont", kdb.Box(p.g - 150, y0, p.g + 10, y0 + R.CNT_A))


def inner_node_cut(gds: Path, out: Path) -> Path:
    """N1 cut: a 0.2 um gap in the wire from stage 1's output to stage 2's input."""
    p = places()[0]
    x = p.o + R.CNT_A + 100
    y0 = st.UPPER_CONT_Y0
    return cut_box(gds, out, "Metal1", kdb.Box(x, y0, x + 200, y0 + R.CNT_A))


def inputs_swapped(gds: Path, out: Path) -> Path:
    """The two inputs A and BIAS swapped at the pins (labels exchanged)."""
    return rename_labels(gds, out, {"A": "BIAS", "BIAS": "A"})


def bias_track_moved(gds: Path, out: Path, dy: int) -> Path:
    """The Metal2 track (and its pin shape) moved by dy; the vias stay."""
    ly, c = _open(gds)
    for layer in ("Metal2", "Metal2.pin"):
        li = _li(ly, layer)
        moved = kdb.Region(c.shapes(li)).moved(0, dy)
        c.shapes(li).clear()
        c.shapes(li).insert(moved)
    for s in c.shapes(_li(ly, "Metal2.text")).each():
        s.text = s.text.moved(0, dy)
    return _save(ly, out)
