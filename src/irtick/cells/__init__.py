"""Cell generators, one per family, and the registry of built cells."""
from __future__ import annotations

from dataclasses import dataclass
from importlib import resources
from typing import Callable

import klayout.db as kdb

from . import delay as _delay
from . import rbias as _rbias
from . import sampler as _sati
from . import tap as _tdctap
from .draw import Canvas, Pin


@dataclass(frozen=True)
class CellDef:
    name: str
    family: str
    drive: int
    draw: Callable[[Canvas, int], None]
    ports: tuple[str, ...]          # canonical pin order of the .SUBCKT line


PORTS = ("A", "BIAS", "Y", "VDD", "VSS")

CELLS: dict[str, CellDef] = {
    **{f"irt_dly_{d}": CellDef(f"irt_dly_{d}", "dly", d, _delay.draw, PORTS) for d in sorted(_delay.SITES)},
    **{f"irt_sati_{d}": CellDef(f"irt_sati_{d}", "sati", d, _sati.draw, PORTS) for d in sorted(_sati.SITES)},
}
CELLS["irt_rbias"] = CellDef("irt_rbias", "rbias", 1, _rbias.draw, ("BIAS", "VDD", "VSS"))
CELLS["irt_tdctap_1"] = CellDef("irt_tdctap_1", "tdctap", 1, _tdctap.draw,
                                ("A", "BIAS", "CLK", "Q", "Y", "VDD", "VSS"))

# Families whose cells are logic cells (an input A, an output Y and the arc A->Y):
# the timing characterisation, the logic check and the Verilog function cover these.
LOGIC_FAMILIES = ("dly", "sati")
LOGIC_CELLS: dict[str, CellDef] = {n: d for n, d in CELLS.items() if d.family in LOGIC_FAMILIES}


class UnknownCell(KeyError):
    pass


def get(name: str) -> CellDef:
    if name not in CELLS:
        raise UnknownCell(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]


def of_family(family: str) -> list[str]:
    """The built cells of one family, sorted by name."""
    return sorted(n for n, d in CELLS.items() if d.family == family)


def draw_into(layout: kdb.Layout, name: str) -> tuple[kdb.Cell, list[Pin]]:
    """Draw a cell into a klayout.db layout (dbu 1 nm); return it with its pins."""
    d = get(name)
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    d.draw(canvas, d.drive)
    return cell, canvas.pins


def schematic(name: str) -> str:
    """The CDL schematic of a cell, written as source (never extracted from the layout)."""
    get(name)
    return resources.files(__package__).joinpath("schematics", f"{name}.cdl").read_text()


def dly(drive: int = 1):
    """The delay stage of the given drive as a gdsfactory Component."""
    return component(f"irt_dly_{drive}")


def sati(drive: int = 1):
    """The threshold-inverter sampler of the given drive as a gdsfactory Component."""
    return component(f"irt_sati_{drive}")


def tdctap(drive: int = 1):
    """The TDC tap (delay stage and TSPC flop) of the given drive as a gdsfactory Component."""
    return component(f"irt_tdctap_{drive}")


# Components drawn in this process, by name: gdsfactory's layout holds one cell
# of a name, so a cell asked for again is the one drawn first.
_drawn: dict[str, object] = {}


def component(name: str):
    """The cell as a gdsfactory Component, drawn on its first call and locked;
    every later call returns that same Component (copy it to change it)."""
    d = get(name)
    if name not in _drawn:
        import gdsfactory as gf  # heavy import: only where a Component is asked for

        c = gf.Component(name)
        d.draw(Canvas(c.kdb_cell), d.drive)
        c.lock()
        _drawn[name] = c
    return _drawn[name]
