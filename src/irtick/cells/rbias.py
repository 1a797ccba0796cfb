"""The replica-bias generator irt_rbias (family "rbias"): it drives the bias track of its row.

Circuit (schematic written as source: schematics/irt_rbias.cdl): nine equal rhigh
segments from VDD to VSS with the tap MID four segments below VDD; a dummy copy
of irt_sati_1's input stage (the starved first stage of irt_dly_1: MNBD on BIAS,
MND and MPD with their gates on their own output T); a five-transistor
amplifier (pair MA1 on T / MA2 on MID, mirror MA3/MA4, tail MT on MID) whose
output is BIAS; and the NMOS gate capacitor MC on BIAS.

Layout, left to right (stick diagram; columns on Activ, `|` a contact column):

  lower band   R1 R2 R3 R4 . R5 R6 R7 R8 R9      (rhigh, horizontal, end to end, one implant)
               NMOS strip: VSS |MC| VSS |MC| ... VSS |MT| TAIL |MA2| BIAS |MA2| TAIL |MA1| DA |MA1| TAIL
               replica stage: VSS |MNBD| x |MND| T          (irt_dly_1's first stage)
  NWell band   PMOS over MA2/MA1:  BIAS |MA4| VDD |MA3| DA
               MPD over the replica stage: VDD | ... |MPD| T

Wires, all Metal1 (no Metal2 but the track):
- The segments lie end to end on one GatPoly strip; one contact bar sits between
  each two bodies (Rhi.d from both), so no Metal1 joins them.  R1's outer pad
  rises to VDD, R9's falls to VSS; MID rises from the R4-R5 pad to the upper gap
  row and runs right to MT.
- Gate rows: the lower row (under the bias track) holds the BIAS contacts (MC,
  MNBD, each with a Via1 up to the track) and the poly bars of MID (MT, MA2)
  and T (MA1); the upper row holds the replica stage's input contact and the
  bar of the mirror gates (DA).  The MID contact sits on MT's gate, the T
  contact right of MA1's second gate; T rises to the upper row and runs right
  over the replica stage's input contact to its output strap.
- The mirror's drain columns stand over MA2's and MA1's drains: BIAS runs
  straight from NMOS to PMOS through its Via1, DA straight up, and the mirror's
  gate contact joins the DA column.
- TAIL: a Metal1 bus under the strip joins the three TAIL columns; the drains
  between them (BIAS, DA) have one contact, at the top.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import rules as R
from .. import template as T
from .stages import BIAS_CONT_Y0, IN_CONT_X0, UPPER_CONT_Y0, Stage, place
from .draw import Canvas, frame

# --- device sizes of the schematic (nm) ------------------------------------------------
RES_SEGMENTS = 9        # R1..R9, equal, VDD to VSS
RES_W = 500             # rhigh width (Rhi.a)
RES_L = 2000            # rhigh body length
MID_AFTER = 4           # MID is the node after this many segments from VDD
AMP_L = 500             # MA1, MA2: the input pair, 2 fingers each
AMP_FINGERS = 2
MIRROR_L = 500          # MA3, MA4: the PMOS mirror, one finger each
TAIL_L = 2000           # MT
MC_L = 3000             # MC: gate capacitor on BIAS
MC_FINGERS = 5
# Every NMOS finger is the height of the template's NMOS band (0.64 um), every
# PMOS the PMOS band (1.2 um), as the schematic's sizes.
NMOS_W = T.NMOS_Y1 - T.NMOS_Y0
PMOS_W = T.PMOS_Y1 - T.PMOS_Y0

# --- rhigh segment geometry -----------------------------------------------------------
# Implant (pSD = nSD, Rhi.b) and EXTBlock: one box over the whole array, RHI_C /
# RHI_E beyond every poly edge.
IMP = max(R.RHI_C, R.RHI_E)
# the implant keeps half of pSD.b / EXTB.c from each side edge, so that two
# arrays abutted edge to edge keep the whole
EDGE_IMP = max(R.PSD_B, R.EXTB_C) // 2
# body bottom edge: the implant keeps pSD.b / EXTB.c from the tap's pSD below and
# from the PMOS band's pSD above; the body sits in the middle of that range
_SPC = max(R.PSD_B, R.EXTB_C)
BODY_Y0_MIN = T.VSS_Y + T.PTAP_PSD_HALF + _SPC + IMP
BODY_Y0_MAX = T.PSD_Y0 - _SPC - IMP - RES_W
BODY_Y0 = (BODY_Y0_MIN + BODY_Y0_MAX) // 2 // T.GRID * T.GRID
# The segments lie end to end on one GatPoly strip.  Between two bodies one
# contact bar serves both, exactly Rhi.d from each body's SalBlock (= the body
# end); at the two outer ends a head holds the bar and its poly enclosure.
JOINT = 2 * R.RHI_D + R.CNTB_A
SEG_PITCH = RES_L + JOINT
HEAD = R.RHI_D + R.CNTB_A + R.CNTB_D

# --- gate rows (y) ---------------------------------------------------------------------
# lower row: contacts centred on the bias track, as the BIAS contacts of irt_dly_1
LOW_CONT_Y0 = BIAS_CONT_Y0
LOW_POLY = (LOW_CONT_Y0 - R.CNT_D, LOW_CONT_Y0 + R.CNT_A + R.CNT_D)
# a horizontal Metal1 pad there: the Via1 with its side enclosure (it holds the contact too)
LOW_M1 = (T.BIAS_Y - R.V1_A // 2 - R.V1_C, T.BIAS_Y + R.V1_A // 2 + R.V1_C)
# upper row: the input-gate contacts of irt_dly_1
UP_CONT_Y0 = UPPER_CONT_Y0
UP_POLY = (UP_CONT_Y0 - R.CNT_D, UP_CONT_Y0 + R.CNT_A + R.CNT_D)
UP_M1 = (UP_CONT_Y0, UP_CONT_Y0 + R.CNT_A)
# contact spans of the device bands
N_C = (T.NMOS_Y0 + R.CNT_C, T.NMOS_Y1 - R.CNT_C)
P_C = (T.PMOS_Y0 + R.CNT_C, T.PMOS_Y1 - R.CNT_C)
# the TAIL bus under the strip: above the VSS rail by the space to a wide line (M1.e;
# the rail is 0.44 um wide and the bus runs along it for several um)
BUS = (T.VSS_Y + T.RAIL_HALF + R.M1_E, T.VSS_Y + T.RAIL_HALF + R.M1_E + R.M1_A)
# the drains between TAIL columns (BIAS, DA) keep Metal1 space above the bus:
# their contacts sit in the top of the NMOS contact span
TOP_CONT_Y0 = N_C[1] - R.CNT_A
# Metal1 pad of a Via1 on the track: at least the kit's Metal1 area (M1.d, 0.09 um2),
# as irt_dly_1's BIAS pads (0.44 x 0.21 um)
VIA_PAD_LEN = 440


@dataclass(frozen=True)
class Strip:
    """Columns of one diffusion strip: contact columns and gates, left edges."""
    x0: int
    cols: tuple[tuple[int, str], ...]          # (x, net)
    gates: tuple[tuple[int, int, str], ...]    # (x, length, gate net)
    x1: int


def strip(x0: int, seq: list[tuple[str, int, str]], first: str) -> Strip:
    """A strip from its Activ left edge: `first` contact column, then for each
    (gate net, length, next column net) a gate and a contact column."""
    col = x0 + R.CNT_C
    cols, gates = [(col, first)], []
    for g_net, length, c_net in seq:
        g = col + R.CNT_A + R.CNT_F
        gates.append((g, length, g_net))
        col = g + length + R.CNT_F
        cols.append((col, c_net))
    return Strip(x0, tuple(cols), tuple(gates), col + R.CNT_A + R.CNT_C)


def nmos_sequence() -> list[tuple[str, int, str]]:
    if AMP_FINGERS != 2:
        raise ValueError("the strip draws the input pair with 2 fingers each (source-drain-source)")
    seq = [("BIAS", MC_L, "VSS")] * MC_FINGERS
    seq += [("MID", TAIL_L, "TAIL"),
            ("MID", AMP_L, "BIAS"), ("MID", AMP_L, "TAIL"),
            ("T", AMP_L, "DA"), ("T", AMP_L, "TAIL")]
    return seq


# The replica stage: irt_dly_1's starved first stage, input and output tied (T).
REPLICA = Stage("T", "T", True)


@dataclass(frozen=True)
class Plan:
    width: int
    bodies: tuple[int, ...]      # left edge of each rhigh body
    imp: kdb.Box                 # implant / EXTBlock box of the array
    nmos: Strip
    pmos: Strip
    stage_x0: int


def plan(width: int | None = None) -> Plan:
    """Every x of the cell, from the left edge; width None: the least whole number of sites."""
    xh = EDGE_IMP + IMP                                  # first head's far edge
    bodies = tuple(xh + HEAD + k * SEG_PITCH for k in range(RES_SEGMENTS))
    imp_x1 = bodies[-1] + RES_L + HEAD + IMP
    imp = kdb.Box(EDGE_IMP, BODY_Y0 - IMP, imp_x1, BODY_Y0 + RES_W + IMP)
    nmos = strip(imp_x1 + R.PSD_D, nmos_sequence(), "VSS")
    # the mirror: its BIAS column over MA2's drain, its DA column over MA1's
    if MIRROR_L != AMP_L:
        raise ValueError("the mirror's drains stand over the pair's: MIRROR_L must equal AMP_L")
    b = next(x for x, n in nmos.cols if n == "BIAS")
    pmos = strip(b - R.CNT_C, [("DA", MIRROR_L, "VDD"), ("DA", MIRROR_L, "DA")], "BIAS")
    stage_x0 = nmos.x1 + R.ACT_B
    st = place(REPLICA, stage_x0)
    # right margin: the output strap keeps EDGE_METAL1, the Activ EDGE_ACTIV
    need = max(st.o + R.CNT_A + T.EDGE_METAL1, st.x1 + T.EDGE_ACTIV)
    least = -(-need // T.SITE) * T.SITE
    if width is None:
        width = least
    elif width < least:
        raise ValueError(f"irt_rbias needs {least} nm, cell is {width} nm")
    return Plan(width, bodies, imp, nmos, pmos, stage_x0)


def _rhigh_string(c: Canvas, bodies: tuple[int, ...]) -> list[kdb.Box]:
    """The rhigh segments with bodies starting at `bodies`, end to end on one GatPoly
    strip: a body marker and a SalBlock per body, a contact bar with its Metal1 pad
    at each end and between each two bodies.  Returns the pads, left to right."""
    y0, y1 = BODY_Y0, BODY_Y0 + RES_W
    c.box("GatPoly", bodies[0] - HEAD, y0, bodies[-1] + RES_L + HEAD, y1)
    for x in bodies:
        c.box("PolyRes", x, y0, x + RES_L, y1)
        c.box("SalBlock", x, y0 - R.SAL_C, x + RES_L, y1 + R.SAL_C)
    bars = [x - R.RHI_D - R.CNTB_A for x in bodies] + [bodies[-1] + RES_L + R.RHI_D]
    pads = []
    for bx in bars:
        bar = c.box("Cont", bx, y0 + R.CNTB_D, bx + R.CNTB_A, y1 - R.CNTB_D)
        pads.append(c.box("Metal1", bar.left - R.CNTB_H1, bar.bottom - R.CNTB_H1,
                          bar.right + R.CNTB_H1, bar.top + R.CNTB_H1))
    return pads


def _gate_contact(c: Canvas, cx: int, row: str) -> kdb.Box:
    """A contact on poly centred at x = cx in the lower or upper row, with its poly
    pad; returns the contact."""
    y0 = LOW_CONT_Y0 if row == "low" else UP_CONT_Y0
    c.box("GatPoly", cx - R.CNT_A // 2 - R.CNT_D, y0 - R.CNT_D, cx + R.CNT_A // 2 + R.CNT_D,
          y0 + R.CNT_A + R.CNT_D)
    return c.box("Cont", cx - R.CNT_A // 2, y0, cx + R.CNT_A // 2, y0 + R.CNT_A)


def _via_pad(c: Canvas, cx: int) -> kdb.Box:
    """Via1 to the track centred at x = cx, on a lower-row Metal1 pad centred on it."""
    c.via1(cx, T.BIAS_Y)
    return c.box("Metal1", cx - VIA_PAD_LEN // 2, LOW_M1[0], cx + VIA_PAD_LEN // 2, LOW_M1[1])


def _right_contact_cx(gate_right: int) -> int:
    """Centre of a gate contact right of a gate: the mirror image of irt_dly_1's
    input contact, which sits left of its gate and overlaps it by IN_CONT_OVER."""
    return gate_right - (R.CNT_A + IN_CONT_X0) + R.CNT_A // 2


def draw(c: Canvas, drive: int = 1) -> None:
    if drive != 1:
        raise ValueError(f"irt_rbias is built at drive 1 only, not {drive}")
    p = plan()
    frame(c, p.width, bias_direction="OUTPUT")

    # --- resistors --------------------------------------------------------------------
    pads = _rhigh_string(c, p.bodies)
    for layer in ("pSD", "nSD", "EXTBlock"):              # Rhi.b: pSD and nSD identical
        c.box(layer, p.imp.left, p.imp.bottom, p.imp.right, p.imp.top)
    first, last = pads[0], pads[-1]
    c.box("Metal1", first.left, first.bottom, first.right, T.VDD_Y)     # R1 to VDD
    c.box("Metal1", last.left, T.VSS_Y, last.right, last.top)           # R9 to VSS
    mid = pads[MID_AFTER]
    mid_x = mid.center().x - R.M1_A // 2
    c.box("Metal1", mid_x, mid.top - R.M1_A, mid_x + R.M1_A, UP_M1[1])  # MID riser

    # --- NMOS strip ---------------------------------------------------------------------
    s = p.nmos
    c.box("Activ", s.x0, T.NMOS_Y0, s.x1, T.NMOS_Y1)
    tails = []
    for x, net in s.cols:
        if net in ("BIAS", "DA"):                          # one contact, above the TAIL bus
            c.contact_column(x, TOP_CONT_Y0, N_C[1])
            c.box("Metal1", x - R.M1_C1, TOP_CONT_Y0, x + R.CNT_A + R.M1_C1, P_C[1])
            continue
        c.contact_column(x, *N_C)
        if net == "VSS":
            c.box("Metal1", x - R.M1_C1, 0, x + R.CNT_A + R.M1_C1, N_C[1])
        else:                                              # TAIL
            c.box("Metal1", x - R.M1_C1, BUS[0], x + R.CNT_A + R.M1_C1, N_C[1])
            tails.append(x)
    c.box("Metal1", tails[0] - R.M1_C1, BUS[0], tails[-1] + R.CNT_A + R.M1_C1, BUS[1])
    for g, length, net in s.gates:
        c.box("GatPoly", g, T.NMOS_Y0 - R.GAT_C, g + length, LOW_POLY[1])
        if net == "BIAS":                                  # MC: contact and Via1 on each gate
            cx = g + length // 2
            _gate_contact(c, cx, "low")
            _via_pad(c, cx)
    # MID bar over MT and MA2, contact on MT's gate; T bar over MA1, contact right of it
    mids = [(g, n) for g, n, net in s.gates if net == "MID"]
    ts = [(g, n) for g, n, net in s.gates if net == "T"]
    c.box("GatPoly", mids[0][0], LOW_POLY[0], mids[-1][0] + mids[-1][1], LOW_POLY[1])
    c.box("GatPoly", ts[0][0], LOW_POLY[0], ts[-1][0] + ts[-1][1], LOW_POLY[1])
    mt_cx = mids[0][0] + mids[0][1] // 2
    _gate_contact(c, mt_cx, "low")
    c.box("Metal1", mt_cx - R.CNT_A // 2 - R.M1_C1, LOW_M1[0], mt_cx + R.CNT_A // 2 + R.M1_C1, LOW_M1[1])
    c.box("Metal1", mt_cx - R.M1_A // 2, LOW_M1[0], mt_cx + R.M1_A // 2, UP_M1[1])     # MID down
    c.box("Metal1", mid_x, UP_M1[0], mt_cx + R.M1_A // 2, UP_M1[1])                 # MID wire
    t_cx = _right_contact_cx(ts[-1][0] + ts[-1][1])
    _gate_contact(c, t_cx, "low")
    c.box("Metal1", t_cx - R.CNT_A // 2 - R.M1_C1, LOW_M1[0], t_cx + R.CNT_A // 2 + R.M1_C1, LOW_M1[1])
    c.box("Metal1", t_cx - R.M1_A // 2, LOW_M1[0], t_cx + R.M1_A // 2, UP_M1[1])       # T up
    # Via1 of the BIAS drain column (NMOS MA2 and PMOS MA4)
    b = next(x for x, n in s.cols if n == "BIAS")
    c.via1(b + R.CNT_A // 2, T.BIAS_Y)

    # --- PMOS mirror over the pair ----------------------------------------------------
    m = p.pmos
    c.box("Activ", m.x0, T.PMOS_Y0, m.x1, T.PMOS_Y1)
    for x, net in m.cols:
        c.contact_column(x, *P_C)
        if net == "VDD":
            c.box("Metal1", x - R.M1_C1, P_C[0], x + R.CNT_A + R.M1_C1, T.HEIGHT)
        else:                                              # BIAS, DA: joined to the NMOS drains
            c.box("Metal1", x - R.M1_C1, UP_M1[0], x + R.CNT_A + R.M1_C1, P_C[1])
    for g, length, _net in m.gates:
        c.box("GatPoly", g, UP_POLY[0], g + length, T.PMOS_Y1 + R.GAT_C)
    g_last = m.gates[-1][0] + m.gates[-1][1]
    da_cx = _right_contact_cx(g_last)
    c.box("GatPoly", m.gates[0][0], UP_POLY[0], g_last, UP_POLY[1])
    _gate_contact(c, da_cx, "up")
    da_col = m.cols[-1][0]
    c.box("Metal1", da_cx - R.CNT_A // 2 - R.M1_C1, UP_M1[0], da_col, UP_M1[1])

    # --- replica stage (irt_dly_1's first stage, its input tied to its output T) ------
    st = place(REPLICA, p.stage_x0)
    c.box("Activ", st.x0, T.NMOS_Y0, st.x1, T.NMOS_Y1)
    c.box("Activ", st.x0, T.PMOS_Y0, st.x1, T.PMOS_Y1)
    for cx in st.supply:
        c.contact_column(cx, *N_C)
        c.contact_column(cx, *P_C)
        c.box("Metal1", cx - R.M1_C1, 0, cx + R.CNT_A + R.M1_C1, N_C[1])
        c.box("Metal1", cx - R.M1_C1, P_C[0], cx + R.CNT_A + R.M1_C1, T.HEIGHT)
    for o in st.outs:
        c.contact_column(o, *N_C)
        c.contact_column(o, *P_C)
        c.box("Metal1", o, N_C[0] - R.M1_C1, o + R.CNT_A, P_C[1] + R.M1_C1)
    c.box("GatPoly", st.g, T.NMOS_Y0 - R.GAT_C, st.g + R.GAT_A, T.PMOS_Y1 + R.GAT_C)
    cont_x0 = st.g + IN_CONT_X0
    c.box("GatPoly", cont_x0 - R.CNT_D, UP_POLY[0], max(cont_x0 + R.CNT_A + R.CNT_D, st.g + R.GAT_A),
          UP_POLY[1])
    c.box("Cont", cont_x0, UP_CONT_Y0, cont_x0 + R.CNT_A, UP_CONT_Y0 + R.CNT_A)
    # T: from MA1's contact riser over the input contact to the output strap
    c.box("Metal1", t_cx - R.M1_A // 2, UP_M1[0], st.o + R.CNT_A, UP_M1[1])
    # BIAS gate (MNBD): as irt_dly_1's, contact under the track and a Via1 up to it
    gb = st.gb
    c.box("GatPoly", gb, T.NMOS_Y0 - R.GAT_C, gb + R.GAT_A, LOW_POLY[1])
    gcx = gb + R.GAT_A // 2
    _gate_contact(c, gcx, "low")
    via = c.via1(gcx, T.BIAS_Y)
    c.box("Metal1", via.left - R.V1_C1, LOW_M1[0], via.left - R.V1_C1 + VIA_PAD_LEN, LOW_M1[1])
