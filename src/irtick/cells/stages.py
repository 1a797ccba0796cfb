"""The stage row: inverter stages drawn left to right on one row of the template.

A stage is one inverter from `inp` to `out`: a PMOS and an NMOS on their own
diffusion pair, or, when `starved`, an inverter whose pull-down runs through a
series NMOS with its gate on BIAS.  The delay family (delay.py) and the
sampler (sampler.py) are rows of such stages; this module places and draws them.

Layout, left to right, one diffusion pair per stage, columns on Activ:
  starved stage  NMOS: VSS | g BIAS | x | g IN | OUT     PMOS: VDD | ... | g IN | OUT
  plain stage    NMOS: VSS | g IN | OUT                  PMOS: VDD | g IN | OUT
  2 fingers      NMOS: VSS | g | OUT | g | VSS           PMOS: VDD | g | OUT | g | VDD
Each stage's input contact sits in the upper part of the N/P gap, left of its
first gate, and is reached by a Metal1 wire from the previous stage's output
strap; the fingers of one stage are joined by GatPoly on the same gap row.  The
BIAS gate contacts sit in the lower part of the gap under the Metal2 bias track
and reach it through one Via1 each.  The row's input A is a Metal1 pin bar on
the first stage's input contact; its output Y is the last stage's output strap,
widened to a pin bar.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from .. import template as T
from .draw import Canvas

# gap geometry (y), derived from the device bands and the rules
UPPER_CONT_Y0 = T.NMOS_Y1 + 620          # input-gate contacts: 1.76 .. 1.92
BIAS_CONT_Y0 = T.BIAS_Y - R.CNT_A // 2   # BIAS-gate contacts, centred on the track
SERIES_GAP = 270                         # poly space across the uncontacted node x
PIN_TOP = T.HEIGHT - T.RAIL_HALF - R.M1_B     # top of the A pin bar: 3.38
# the input contact overlaps its gate by IN_CONT_OVER and sits left of it
IN_CONT_OVER = 10
IN_CONT_X0 = IN_CONT_OVER - R.CNT_A      # contact left edge, from the gate's left edge

ROW_INPUT, ROW_OUTPUT = "A", "Y"


@dataclass(frozen=True)
class Stage:
    inp: str
    out: str
    starved: bool
    fingers: int = 1


@dataclass(frozen=True)
class StagePlace:
    x0: int                 # Activ left edge
    supply: tuple[int, ...]  # supply contact columns, left edges
    gb: int | None          # BIAS gate left edge
    gates: tuple[int, ...]  # input gates, left edges
    outs: tuple[int, ...]   # output contact columns, left edges
    x1: int                 # Activ right edge

    @property
    def cx(self) -> int:
        return self.supply[0]

    @property
    def g(self) -> int:
        return self.gates[0]

    @property
    def o(self) -> int:
        return self.outs[0]


def place(stage: Stage, x0: int) -> StagePlace:
    """Columns of one stage from its Activ left edge: contact, gate, contact, ..."""
    supply, gates, outs = [x0 + R.CNT_C], [], []
    x = supply[0] + R.CNT_A + R.CNT_F           # first gate
    gb = None
    if stage.starved:
        gb = x
        x += R.GAT_A + SERIES_GAP
    for i in range(stage.fingers):
        gates.append(x)
        col = x + R.GAT_A + R.CNT_F
        (outs if i % 2 == 0 else supply).append(col)
        x = col + R.CNT_A + R.CNT_F
    last = max(supply + outs)
    return StagePlace(x0, tuple(supply), gb, tuple(gates), tuple(outs), last + R.CNT_A + R.CNT_C)


# Side margins of the Activ row.  A supply column's Metal1 starts M1_C1 outside
# its contacts, which sit CNT_C inside the Activ; the output strap of Y is
# PIN_WIDTH wide from the left edge of its contacts.
LEFT_MARGIN = max(T.EDGE_ACTIV, T.EDGE_METAL1 - R.CNT_C + R.M1_C1)


def right_margin(last: Stage) -> int:
    if last.fingers % 2 == 1:          # the output column is the rightmost: the Y pin
        return max(T.EDGE_ACTIV, T.EDGE_PIN_METAL1 - (R.CNT_A + R.CNT_C - T.PIN_WIDTH))
    return LEFT_MARGIN                 # a supply column is the rightmost


def packed_width(stages: tuple[Stage, ...]) -> int:
    """Width (nm) of the row with every diffusion break at its least, Act.b."""
    x = LEFT_MARGIN
    for s in stages:
        x = place(s, x).x1 + R.ACT_B
    return x - R.ACT_B + right_margin(stages[-1])


def least_sites(stages: tuple[Stage, ...]) -> int:
    """The smallest whole number of sites that holds the row."""
    return -(-packed_width(stages) // T.SITE)


def row_places(stages: tuple[Stage, ...], width: int) -> list[StagePlace]:
    """Stages left to right; spare width goes evenly into the diffusion breaks."""
    need = packed_width(stages)
    if need > width:
        raise ValueError(f"stages need {need} nm, cell is {width} nm")
    extra = ((width - need) // max(1, len(stages) - 1)) // T.GRID * T.GRID
    places, x = [], LEFT_MARGIN
    for s in stages:
        p = place(s, x)
        places.append(p)
        x = p.x1 + R.ACT_B + extra
    return places


def draw_row(c: Canvas, stages: tuple[Stage, ...], width: int) -> list[StagePlace]:
    """Devices and wires of the row of `stages` in a cell `width` wide (its
    frame is drawn by the caller); returns the stage places."""
    if stages[0].inp != ROW_INPUT or stages[-1].out != ROW_OUTPUT:
        raise ValueError(f"a stage row runs from {ROW_INPUT} to {ROW_OUTPUT}")
    places = row_places(stages, width)
    n_c0, n_c1 = T.NMOS_Y0 + R.CNT_C, T.NMOS_Y1 - R.CNT_C     # contact span, NMOS
    p_c0, p_c1 = T.PMOS_Y0 + R.CNT_C, T.PMOS_Y1 - R.CNT_C     # contact span, PMOS
    up0, up1 = UPPER_CONT_Y0, UPPER_CONT_Y0 + R.CNT_A
    prev_out_x = None
    for s, p in zip(stages, places):
        # diffusion
        c.box("Activ", p.x0, T.NMOS_Y0, p.x1, T.NMOS_Y1)
        c.box("Activ", p.x0, T.PMOS_Y0, p.x1, T.PMOS_Y1)
        # supply contacts and their Metal1 to the rails
        # (the column is widened by the end cap on both sides, so the end
        # contact meets M1.c1 without growing towards the gap)
        for cx in p.supply:
            c.contact_column(cx, n_c0, n_c1)
            c.contact_column(cx, p_c0, p_c1)
            c.box("Metal1", cx - R.M1_C1, 0, cx + R.CNT_A + R.M1_C1, n_c1)
            c.box("Metal1", cx - R.M1_C1, p_c0, cx + R.CNT_A + R.M1_C1, T.HEIGHT)
        # output contacts and the N-to-P strap
        for o in p.outs:
            c.contact_column(o, n_c0, n_c1)
            c.contact_column(o, p_c0, p_c1)
            if s.out == ROW_OUTPUT:
                strap = c.box("Metal1", o, n_c0 - R.M1_C1, o + T.PIN_WIDTH, p_c1 + R.M1_C1)
                c.pin(ROW_OUTPUT, "Metal1", strap, "OUTPUT")
            else:
                c.box("Metal1", o, n_c0 - R.M1_C1, o + R.CNT_A, p_c1 + R.M1_C1)
        # input gates; their contact in the upper gap, left of the first gate;
        # the fingers joined by GatPoly on the contact row
        for g in p.gates:
            c.box("GatPoly", g, T.NMOS_Y0 - R.GAT_C, g + R.GAT_A, T.PMOS_Y1 + R.GAT_C)
        cont_x0 = p.g + IN_CONT_X0
        c.box("GatPoly", cont_x0 - R.CNT_D, up0 - R.CNT_D,
              max(cont_x0 + R.CNT_A + R.CNT_D, p.gates[-1] + R.GAT_A), up1 + R.CNT_D)
        c.box("Cont", cont_x0, up0, cont_x0 + R.CNT_A, up1)
        if s.inp == ROW_INPUT:
            bar = c.box("Metal1", cont_x0 - R.CNT_D, up0 - R.M1_C1, cont_x0 + R.CNT_A, PIN_TOP)
            c.pin(ROW_INPUT, "Metal1", bar, "INPUT")
        else:
            assert prev_out_x is not None
            c.box("Metal1", prev_out_x, up0, cont_x0 + R.CNT_A + R.M1_C1, up1)
        # BIAS gate (NMOS only), contact under the track, Via1 up to it
        if p.gb is not None:
            pad_y0 = BIAS_CONT_Y0 - R.CNT_D
            c.box("GatPoly", p.gb, T.NMOS_Y0 - R.GAT_C, p.gb + R.GAT_A, pad_y0 + 300)
            c.box("GatPoly", p.gb - 85, pad_y0, p.gb + 215, pad_y0 + 300)
            c.box("Cont", p.gb - 15, BIAS_CONT_Y0, p.gb + 145, BIAS_CONT_Y0 + R.CNT_A)
            via = c.via1(p.gb + 65, T.BIAS_Y)
            c.box("Metal1", p.gb - 80, via.bottom - R.V1_C, p.gb + 360, via.top + R.V1_C)
        prev_out_x = p.outs[0]
    return places
