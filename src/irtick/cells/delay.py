"""The bias-controlled delay-stage family (irt_dly_<drive>).

Circuit (hand-written schematic: schematics/irt_dly_1.cdl): two inverters
whose pull-down runs through an NMOS with its gate on BIAS (the current-starved
stages; they set the fall of N1 after A rises and the fall of N2 after A falls,
so both output edges follow BIAS), then two plain inverters that restore sharp
edges at Y.  A to Y does not invert.

Layout, left to right, one diffusion pair per stage:
  starved stage  NMOS: VSS | g BIAS | x | g IN | OUT     PMOS: VDD | ... | g IN | OUT
  plain stage    NMOS: VSS | g IN | OUT                  PMOS: VDD | g IN | OUT
Each stage's input contact sits in the upper part of the N/P gap, left of its
gate, and is reached by a Metal1 wire from the previous stage's output strap;
the BIAS gate contacts sit in the lower part of the gap under the Metal2 bias
track and reach it through one Via1 each.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from .. import template as T
from .draw import Canvas, frame

# gap geometry (y), derived from the device bands and the rules
UPPER_CONT_Y0 = T.NMOS_Y1 + 620          # input-gate contacts: 1.76 .. 1.92
BIAS_CONT_Y0 = T.BIAS_Y - R.CNT_A // 2   # BIAS-gate contacts, centred on the track
SERIES_GAP = 270                         # poly space across the uncontacted node x
PIN_TOP = T.HEIGHT - T.RAIL_HALF - R.M1_B     # top of the A pin bar: 3.38


@dataclass(frozen=True)
class Stage:
    inp: str
    out: str
    starved: bool


STAGES_1 = (Stage("A", "N1", True), Stage("N1", "N2", True),
            Stage("N2", "N3", False), Stage("N3", "Y", False))

SITES = {1: 11}         # cell width in sites, per drive


@dataclass(frozen=True)
class StagePlace:
    x0: int       # Activ left edge
    cx: int       # supply contact column left edge
    gb: int | None  # BIAS gate left edge
    g: int        # input gate left edge
    o: int        # output contact column left edge
    x1: int       # Activ right edge


def place(stage: Stage, x0: int) -> StagePlace:
    cx = x0 + R.CNT_C
    first_gate = cx + R.CNT_A + R.CNT_F
    gb = first_gate if stage.starved else None
    g = first_gate + R.GAT_A + SERIES_GAP if stage.starved else first_gate
    o = g + R.GAT_A + R.CNT_F
    return StagePlace(x0, cx, gb, g, o, o + R.CNT_A + R.CNT_C)


def _row_places(stages: tuple[Stage, ...], width: int) -> list[StagePlace]:
    """Stages left to right; spare width goes evenly into the diffusion breaks."""
    trial, x = [], T.EDGE_ACTIV
    for s in stages:
        p = place(s, x)
        trial.append(p)
        x = p.x1 + R.ACT_B
    spare = width - (trial[-1].x1 + T.EDGE_ACTIV)
    if spare < 0:
        raise ValueError(f"stages need {trial[-1].x1 + T.EDGE_ACTIV} nm, cell is {width} nm")
    extra = (spare // max(1, len(stages) - 1)) // T.GRID * T.GRID
    places, x = [], T.EDGE_ACTIV
    for s in stages:
        p = place(s, x)
        places.append(p)
        x = p.x1 + R.ACT_B + extra
    return places


def draw(c: Canvas, drive: int = 1) -> None:
    if drive not in SITES:
        raise ValueError(f"irt_dly drive {drive} is not built; built drives: {sorted(SITES)}")
    width = T.cell_width(SITES[drive])
    frame(c, width)
    stages = STAGES_1
    places = _row_places(stages, width)
    n_c0, n_c1 = T.NMOS_Y0 + R.CNT_C, T.NMOS_Y1 - R.CNT_C     # contact span, NMOS
    p_c0, p_c1 = T.PMOS_Y0 + R.CNT_C, T.PMOS_Y1 - R.CNT_C     # contact span, PMOS
    up0, up1 = UPPER_CONT_Y0, UPPER_CONT_Y0 + R.CNT_A
    prev_out_x = None
    for s, p in zip(stages, places):
        # diffusion
        c.box("Activ", p.x0, T.NMOS_Y0, p.x1, T.NMOS_Y1)
        c.box("Activ", p.x0, T.PMOS_Y0, p.x1, T.PMOS_Y1)
        # supply contacts and their Metal1 to the rails
        c.contact_column(p.cx, n_c0, n_c1)
        c.contact_column(p.cx, p_c0, p_c1)
        # (the column is widened by the end cap on both sides, so the end
        # contact meets M1.c1 without growing towards the gap)
        c.box("Metal1", p.cx - R.M1_C1, 0, p.cx + R.CNT_A + R.M1_C1, n_c1)
        c.box("Metal1", p.cx - R.M1_C1, p_c0, p.cx + R.CNT_A + R.M1_C1, T.HEIGHT)
        # output contacts and the N-to-P strap
        c.contact_column(p.o, n_c0, n_c1)
        c.contact_column(p.o, p_c0, p_c1)
        if s.out == "Y":
            strap = c.box("Metal1", p.o, n_c0 - R.M1_C1, p.o + T.PIN_WIDTH, p_c1 + R.M1_C1)
            c.pin("Y", "Metal1", strap, "OUTPUT")
        else:
            c.box("Metal1", p.o, n_c0 - R.M1_C1, p.o + R.CNT_A, p_c1 + R.M1_C1)
        # input gate, its contact in the upper gap, left of the gate
        c.box("GatPoly", p.g, T.NMOS_Y0 - R.GAT_C, p.g + R.GAT_A, T.PMOS_Y1 + R.GAT_C)
        c.box("GatPoly", p.g - 220, up0 - R.CNT_D, p.g + 80, up1 + R.CNT_D)
        c.box("Cont", p.g - 150, up0, p.g + 10, up1)
        if s.inp == "A":
            bar = c.box("Metal1", p.g - 220, up0 - R.M1_C1, p.g + 10, PIN_TOP)
            c.pin("A", "Metal1", bar, "INPUT")
        else:
            assert prev_out_x is not None
            c.box("Metal1", prev_out_x, up0, p.g + 10 + R.M1_C1, up1)
        # BIAS gate (NMOS only), contact under the track, Via1 up to it
        if p.gb is not None:
            pad_y0 = BIAS_CONT_Y0 - R.CNT_D
            c.box("GatPoly", p.gb, T.NMOS_Y0 - R.GAT_C, p.gb + R.GAT_A, pad_y0 + 300)
            c.box("GatPoly", p.gb - 85, pad_y0, p.gb + 215, pad_y0 + 300)
            c.box("Cont", p.gb - 15, BIAS_CONT_Y0, p.gb + 145, BIAS_CONT_Y0 + R.CNT_A)
            via = c.via1(p.gb + 65, T.BIAS_Y)
            c.box("Metal1", p.gb - 80, via.bottom - R.V1_C, p.gb + 360, via.top + R.V1_C)
        prev_out_x = p.o
