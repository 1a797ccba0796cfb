"""The self-aligned threshold inverter sampler (irt_sati_<drive>).

Circuit (schematic written as source: schematics/irt_sati_1.cdl), after the
self-aligned threshold inverter of '0.5-um 3.3-V BiCMOS Standard Cells with
32-kilobyte Cache and Ten-Port Register File', section III-A: a three-MOSFET
inverter on A whose pull-down runs through an NMOS (the paper's N1, here MNB)
with its gate on BIAS, so that BIAS sets the inverter's logic threshold; then
one plain inverter that restores full CMOS levels at Y.  A to Y does not
invert.  The input stage has exactly the devices of irt_dly_1's first stage:
the replica-bias generator holds a copy of it.

Layout: a row of two stages, left to right (stages.py draws it):
  starved A->X | plain X->Y
in the least whole number of sites that holds them (stages.least_sites).
"""
from __future__ import annotations

from .. import template as T
from .draw import Canvas, frame
from .stages import Stage, StagePlace, draw_row, least_sites, row_places as _stage_places


def stages(drive: int) -> tuple[Stage, ...]:
    """The input stage (starved, gate on BIAS) and the output inverter of <drive> fingers."""
    return (Stage("A", "X", True), Stage("X", "Y", False, fingers=drive))


DRIVES = (1,)
SITES = {d: least_sites(stages(d)) for d in DRIVES}     # cell width in sites, per drive


def row_places(drive: int) -> list[StagePlace]:
    return _stage_places(stages(drive), T.cell_width(SITES[drive]))


def draw(c: Canvas, drive: int = 1) -> None:
    if drive not in SITES:
        raise ValueError(f"irt_sati drive {drive} is not built; built drives: {sorted(SITES)}")
    width = T.cell_width(SITES[drive])
    frame(c, width)
    draw_row(c, stages(drive), width)
