"""The bias-controlled delay-stage family (irt_dly_<drive>).

Circuit (schematics written as source: schematics/irt_dly_<drive>.cdl): two
inverters whose pull-down runs through an NMOS with its gate on BIAS (the
current-starved stages; they set the fall of N1 after A rises and the fall of
N2 after A falls, so both output edges follow BIAS), then two plain inverters
that restore sharp edges at Y.  A to Y does not invert.  The drive is the
number of gate fingers of the output inverter; the bias control is the same
at every drive.

Layout: a row of the four stages, left to right (stages.py draws it):
  starved A->N1 | starved N1->N2 | plain N2->N3 | plain N3->Y, <drive> fingers
"""
from __future__ import annotations

from .. import template as T
from .draw import Canvas, frame
from .stages import Stage, StagePlace, draw_row, row_places as _stage_places

SITES = {1: 11, 2: 12}         # cell width in sites, per drive


def stages(drive: int) -> tuple[Stage, ...]:
    """The four stages of irt_dly_<drive>: the drive sets the output inverter's fingers."""
    return (Stage("A", "N1", True), Stage("N1", "N2", True),
            Stage("N2", "N3", False), Stage("N3", "Y", False, fingers=drive))


STAGES_1 = stages(1)


def row_places(drive: int) -> list[StagePlace]:
    return _stage_places(stages(drive), T.cell_width(SITES[drive]))


def draw(c: Canvas, drive: int = 1) -> None:
    if drive not in SITES:
        raise ValueError(f"irt_dly drive {drive} is not built; built drives: {sorted(SITES)}")
    width = T.cell_width(SITES[drive])
    frame(c, width)
    draw_row(c, stages(drive), width)
