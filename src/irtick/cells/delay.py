"""The bias-controlled delay-stage family (irt_dly_<drive>).

Circuit (hand-written schematics: schematics/irt_dly_<drive>.cdl): two
inverters whose pull-down runs through an NMOS with its gate on BIAS (the
current-starved stages; they set the fall of N1 after A rises and the fall of
N2 after A falls, so both output edges follow BIAS), then two plain inverters
that restore sharp edges at Y.  A to Y does not invert.  The drive is the
number of gate fingers of the output inverter; the bias control is the same
at every drive.

Layout, left to right, one diffusion pair per stage, columns on Activ:
  starved stage  NMOS: VSS | g BIAS | x | g IN | OUT     PMOS: VDD | ... | g IN | OUT
  plain stage    NMOS: VSS | g IN | OUT                  PMOS: VDD | g IN | OUT
  output, 2 fingers      VSS | g | Y | g | VSS                 VDD | g | Y | g | VDD
Each stage's input contact sits in the upper part of the N/P gap, left of its
first gate, and is reached by a Metal1 wire from the previous stage's output
strap; the fingers of one stage are joined by GatPoly on the same gap row.  The
BIAS gate contacts sit in the lower part of the gap under the Metal2 bias track
and reach it through one Via1 each.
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
# the input contact overlaps its gate by IN_CONT_OVER and sits left of it
IN_CONT_OVER = 10
IN_CONT_X0 = IN_CONT_OVER - R.CNT_A      # contact left edge, from the gate's left edge

SITES = {1: 11, 2: 12}         # cell width in sites, per drive


@dataclass(frozen=True)
class Stage:
    inp: str
    out: str
    starved: bool
    fingers: int = 1


def stages(drive: int) -> tuple[Stage, ...]:
    """The four stages of irt_dly_<drive>: the drive sets the output inverter's fingers."""
    return (Stage("A", "N1", True), Stage("N1", "N2", True),
            Stage("N2", "N3", False), Stage("N3", "Y", False, fingers=drive))


STAGES_1 = stages(1)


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


def _row_places(stages_: tuple[Stage, ...], width: int) -> list[StagePlace]:
    """Stages left to right; spare width goes evenly into the diffusion breaks."""
    trial, x = [], LEFT_MARGIN
    for s in stages_:
        p = place(s, x)
        trial.append(p)
        x = p.x1 + R.ACT_B
    need = trial[-1].x1 + right_margin(stages_[-1])
    if need > width:
        raise ValueError(f"stages need {need} nm, cell is {width} nm")
    extra = ((width - need) // max(1, len(stages_) - 1)) // T.GRID * T.GRID
    places, x = [], LEFT_MARGIN
    for s in stages_:
        p = place(s, x)
        places.append(p)
        x = p.x1 + R.ACT_B + extra
    return places


def row_places(drive: int) -> list[StagePlace]:
    return _row_places(stages(drive), T.cell_width(SITES[drive]))


def draw(c: Canvas, drive: int = 1) -> None:
    if drive not in SITES:
        raise ValueError(f"irt_dly drive {drive} is not built; built drives: {sorted(SITES)}")
    width = T.cell_width(SITES[drive])
    frame(c, width)
    stages_ = stages(drive)
    places = _row_places(stages_, width)
    n_c0, n_c1 = T.NMOS_Y0 + R.CNT_C, T.NMOS_Y1 - R.CNT_C     # contact span, NMOS
    p_c0, p_c1 = T.PMOS_Y0 + R.CNT_C, T.PMOS_Y1 - R.CNT_C     # contact span, PMOS
    up0, up1 = UPPER_CONT_Y0, UPPER_CONT_Y0 + R.CNT_A
    prev_out_x = None
    for s, p in zip(stages_, places):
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
            if s.out == "Y":
                strap = c.box("Metal1", o, n_c0 - R.M1_C1, o + T.PIN_WIDTH, p_c1 + R.M1_C1)
                c.pin("Y", "Metal1", strap, "OUTPUT")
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
        if s.inp == "A":
            bar = c.box("Metal1", cont_x0 - R.CNT_D, up0 - R.M1_C1, cont_x0 + R.CNT_A, PIN_TOP)
            c.pin("A", "Metal1", bar, "INPUT")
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
