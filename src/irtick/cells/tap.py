"""The TDC tap (irt_tdctap_<drive>): a delay stage and a TSPC flop on one row.

Circuit: the schematic written as source, schematics/irt_tdctap_1.cdl (18 devices):
irt_dly_1's starved stage A->N1 (pull-down through MNS, gate on BIAS), two
inverters reading N1 (Y, and the flop's input D), a true single-phase clock
flop (stages 1..3, nodes X1, X2, QB) and the output inverter QB->Q.

Layout, left to right, one Activ pair per island (x grows to the right; a
"-" is diffusion without a contact, "|" separates the columns):

  S   NMOS  VSS | g BIAS | x  | g A  | N1     PMOS  VDD | -    | g A   | N1
  R   NMOS  Y   | g N1   | VSS | g N1 | D     PMOS  Y   | g N1 | VDD   | g N1 | D
  F1  NMOS  VSS | g D    | X1                PMOS  VDD | g D  | M1    | g CLK | X1
  F2  NMOS  VSS | g CLK  | M2 | g X1 | X2     PMOS  VDD | g CLK | X2
  F3  NMOS  VSS | g CLK  | M3 | g X2 | QB     PMOS  VDD | -    | g X2  | QB
  FQ  NMOS  VSS | g QB   | Q                 PMOS  VDD | g QB | Q

Gates that are shared by the NMOS and the PMOS of an island are one GatPoly
column; a gate of one side only ends in the N/P gap.  The gap holds two rows
(the template's, as stages.py uses them): the upper row (contacts 1.76..1.92)
and the lower row (contacts centred on the bias track).

Wires (all Metal1 but where noted):
  A     pin bar on its gate contact, upper row, left of g A (stages.py's input)
  BIAS  g BIAS contact in the lower row, one Via1 up to the track
  N1    S's output strap, a contact right of it in the upper row, then GatPoly
        along the upper row under the Y strap to both N1 gates of R
  Y     R's left drain strap, the pin bar
  D     R's right drain strap, along the upper row to the contact left of g D
  X1    the NMOS drain (right of g D) rises to the lower row, the PMOS drain
        (right of g CLK) comes down to it; along the lower row, over F2's CLK
        gate, to a contact centred on g X1
  X2    F2's PMOS drain (right of its CLK gate) comes down to the upper row,
        joins the NMOS drain column there; that column carries X2 in the lower
        row, over F3's CLK gate, to a contact centred on g X2
  QB    F3's drain strap, along the upper row to the contact left of g QB
  Q     FQ's drain strap, the pin bar
  CLK   one GatPoly strip along the upper row from F1's CLK gate, through F2's
        CLK gate, to F3's, passing under the X1 and X2 straps; one contact on it
        in F3, its Metal1 joined to the CLK pin bar, which stands over F3's
        PMOS between its VDD column and g X2 (no contact under it)
Every node of the flop (X1, X2, QB, M1..M3) has its drain and source
diffusions at the least length the rules allow, except the X2 and QB drains
of the NMOS stacks: they keep M1.b from the contact on g X1 / g X2 beside
them (WIRED_DRAIN).  The cell is the least whole number of sites that holds
the islands packed at Act.b.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import rules as R
from .. import template as T
from . import stages as st
from .draw import Canvas, frame

# --- column steps (x), from the rules ---------------------------------------------------
CONT_TO_GATE = R.CNT_A + R.CNT_F          # contact column's left edge -> next gate's left edge
GATE_TO_CONT = R.GAT_A + R.CNT_F          # gate's left edge -> next contact column's left edge
GATE_TO_GATE = R.GAT_A + st.SERIES_GAP    # two gates in series, the node between uncontacted
GATE_CONT_X0 = (R.GAT_A - R.CNT_A) // 2   # a contact centred on its gate, from the gate's left edge
# a drain column beside a gate whose contact (centred on it) carries a wire:
# the column keeps M1.b from that contact's Metal1
WIRED_DRAIN = GATE_CONT_X0 + R.CNT_A + R.M1_B
BREAK = R.CNT_A + R.CNT_C + R.ACT_B + R.CNT_C   # an island's last contact column -> the next one's first

# --- rows (y) -----------------------------------------------------------------------------
N_C0, N_C1 = T.NMOS_Y0 + R.CNT_C, T.NMOS_Y1 - R.CNT_C      # contact span, NMOS
P_C0, P_C1 = T.PMOS_Y0 + R.CNT_C, T.PMOS_Y1 - R.CNT_C      # contact span, PMOS
UP0, UP1 = st.UPPER_CONT_Y0, st.UPPER_CONT_Y0 + R.CNT_A    # upper gap row (contacts)
LO0, LO1 = st.BIAS_CONT_Y0, st.BIAS_CONT_Y0 + R.CNT_A      # lower gap row (contacts)
STRIP0 = (UP0 + UP1 - R.GAT_A) // 2                        # GatPoly strip along the upper row
STRIP1 = STRIP0 + R.GAT_A
N_GATE0 = T.NMOS_Y0 - R.GAT_C                              # gate ends past the Activ
P_GATE1 = T.PMOS_Y1 + R.GAT_C

BIAS_M1_AREA = 90_000    # nm^2: the kit's M1.d, Metal1 minimum area 0.09 um^2 (an area:
                         # rules.py holds lengths only)

DRIVES = (1,)


@dataclass(frozen=True)
class Plan:
    """Left edges (x, nm) of every contact column and gate of the cell."""
    s: st.StagePlace        # the starved stage A->N1 (stages.place)
    n1_cont: int            # N1's contact in the upper row, right of S's output
    r_y: int                # R: Y column, N1 gate, supply column, N1 gate, D column
    r_ga: int
    r_sup: int
    r_gb: int
    r_d: int
    f1_sup: int             # F1: supply, D gate, CLK gate (PMOS only), X1 (NMOS, PMOS)
    f1_gd: int
    f1_gclk: int
    f1_xn: int
    f1_xp: int
    f2_sup: int             # F2: supply, CLK gate, X1 gate (NMOS only), X2 (PMOS, NMOS)
    f2_gclk: int
    f2_gx: int
    f2_xp: int
    f2_xn: int
    f3_sup: int             # F3: supply, CLK gate (NMOS only), X2 gate, QB
    f3_gclk: int
    f3_gx: int
    f3_qb: int
    clk_cont: int           # CLK's contact in the upper row, on the strip at F3
    clk_pin: int            # CLK pin bar's left edge
    fq_sup: int             # FQ: supply, QB gate, Q
    fq_g: int
    fq_q: int

    @property
    def width_needed(self) -> int:
        """Right end of the drawing plus its edge keep-out."""
        act = self.fq_q + R.CNT_A + R.CNT_C
        return max(self.fq_q + T.PIN_WIDTH + T.EDGE_PIN_METAL1, act + T.EDGE_ACTIV)


def plan() -> Plan:
    s = st.place(st.Stage("A", "N1", True), st.LEFT_MARGIN)
    # N1's contact: its GatPoly pad keeps Gat.b from the A gate
    n1_cont = s.g + R.GAT_A + R.GAT_B + R.CNT_D
    # R: its Y column keeps Act.b from S and M1.b from N1's contact
    r_y = max(s.o + BREAK, n1_cont + R.CNT_A + R.M1_B)
    r_ga = r_y + CONT_TO_GATE
    r_sup = r_ga + GATE_TO_CONT
    r_gb = r_sup + CONT_TO_GATE
    r_d = r_gb + GATE_TO_CONT
    # F1: the PMOS stack VDD | D | M1 | CLK | X1 is the longer side
    f1_sup = r_d + BREAK
    f1_gd = f1_sup + CONT_TO_GATE
    f1_gclk = f1_gd + GATE_TO_GATE
    f1_xn = f1_gd + GATE_TO_CONT
    f1_xp = f1_gclk + GATE_TO_CONT
    # F2: after F1's PMOS; the NMOS stack VSS | CLK | M2 | X1 | X2 is the longer side
    f2_sup = f1_xp + BREAK
    f2_gclk = f2_sup + CONT_TO_GATE
    f2_xp = f2_gclk + GATE_TO_CONT
    f2_gx = f2_gclk + GATE_TO_GATE
    f2_xn = f2_gx + WIRED_DRAIN
    # F3: after F2's NMOS
    f3_sup = f2_xn + BREAK
    f3_gclk = f3_sup + CONT_TO_GATE
    f3_gx = f3_gclk + GATE_TO_GATE
    f3_qb = f3_gx + WIRED_DRAIN
    # CLK's contact: its pad keeps Gat.b from g X2; the pin bar keeps M1.b from
    # F3's supply column (in the PMOS band) and overlaps the contact's Metal1
    clk_cont = f3_gx - R.GAT_B - R.CNT_D - R.CNT_A
    clk_pin = f3_sup + R.CNT_A + R.M1_C1 + R.M1_B
    fq_sup = f3_qb + BREAK
    fq_g = fq_sup + CONT_TO_GATE
    fq_q = fq_g + GATE_TO_CONT
    return Plan(s, n1_cont, r_y, r_ga, r_sup, r_gb, r_d, f1_sup, f1_gd, f1_gclk, f1_xn, f1_xp,
                f2_sup, f2_gclk, f2_gx, f2_xp, f2_xn, f3_sup, f3_gclk, f3_gx, f3_qb,
                clk_cont, clk_pin, fq_sup, fq_g, fq_q)


SITES = {d: -(-plan().width_needed // T.SITE) for d in DRIVES}   # cell width in sites, per drive


# --- drawing primitives on the rows -------------------------------------------------------
def _activ(c: Canvas, first: int, last: int, nmos: bool = True, pmos: bool = True) -> None:
    """Activ from the first contact column's left edge to the last one's right edge."""
    x0, x1 = first - R.CNT_C, last + R.CNT_A + R.CNT_C
    if nmos:
        c.box("Activ", x0, T.NMOS_Y0, x1, T.NMOS_Y1)
    if pmos:
        c.box("Activ", x0, T.PMOS_Y0, x1, T.PMOS_Y1)


def _supply(c: Canvas, x: int) -> None:
    """Supply contacts on both sides and their Metal1 into the rails (as stages.py)."""
    c.contact_column(x, N_C0, N_C1)
    c.contact_column(x, P_C0, P_C1)
    c.box("Metal1", x - R.M1_C1, 0, x + R.CNT_A + R.M1_C1, N_C1)
    c.box("Metal1", x - R.M1_C1, P_C0, x + R.CNT_A + R.M1_C1, T.HEIGHT)


def _drain(c: Canvas, x: int, y0: int, y1: int, nmos: bool = True, pmos: bool = True,
           width: int = R.CNT_A):
    """Drain contacts on one or both sides and a Metal1 strap from y0 to y1."""
    if nmos:
        c.contact_column(x, N_C0, N_C1)
    if pmos:
        c.contact_column(x, P_C0, P_C1)
    return c.box("Metal1", x, y0, x + width, y1)


def _gate(c: Canvas, g: int, y0: int, y1: int) -> None:
    c.box("GatPoly", g, y0, g + R.GAT_A, y1)


def _gate_contact(c: Canvas, x: int, y0: int, caps: str) -> None:
    """A contact (left edge x, bottom y0) on a GatPoly pad that encloses it by Cnt.d;
    its Metal1 end caps on the sides `caps` ("h": left and right, "v": top and bottom)."""
    c.box("GatPoly", x - R.CNT_D, y0 - R.CNT_D, x + R.CNT_A + R.CNT_D, y0 + R.CNT_A + R.CNT_D)
    c.box("Cont", x, y0, x + R.CNT_A, y0 + R.CNT_A)
    if caps == "h":
        c.box("Metal1", x - R.M1_C1, y0, x + R.CNT_A + R.M1_C1, y0 + R.CNT_A)
    else:
        c.box("Metal1", x, y0 - R.M1_C1, x + R.CNT_A, y0 + R.CNT_A + R.M1_C1)


def _wire(c: Canvas, x0: int, x1: int, y0: int) -> None:
    """Metal1 along a gap row, contact height."""
    c.box("Metal1", x0, y0, x1, y0 + R.CNT_A)


# --- the islands ------------------------------------------------------------------------------
def _starved_stage(c: Canvas, p: Plan) -> None:
    """S: irt_dly_1's first stage, drawn as stages.py draws it; A pin, BIAS via."""
    s = p.s
    _activ(c, s.cx, s.o)
    _supply(c, s.cx)
    _drain(c, s.o, N_C0 - R.M1_C1, P_C1 + R.M1_C1)                  # N1
    _gate(c, s.g, N_GATE0, P_GATE1)
    a = s.g + st.IN_CONT_X0
    c.box("GatPoly", a - R.CNT_D, UP0 - R.CNT_D, s.g + R.GAT_A, UP1 + R.CNT_D)
    c.box("Cont", a, UP0, a + R.CNT_A, UP1)
    bar = c.box("Metal1", a - R.CNT_D, UP0 - R.M1_C1, a + R.CNT_A, st.PIN_TOP)
    c.pin("A", "Metal1", bar, "INPUT")
    # BIAS: the gate rises into the lower row; its contact sits under the track
    # and reaches it through one Via1, whose Metal1 meets M1.d (area)
    _gate(c, s.gb, N_GATE0, LO0)
    bx = s.gb + GATE_CONT_X0
    _gate_contact(c, bx, LO0, "h")
    via = c.via1(bx + R.CNT_A // 2, T.BIAS_Y)
    m1_area_side = -(-(BIAS_M1_AREA // (via.height() + 2 * R.V1_C)) // T.GRID) * T.GRID
    c.box("Metal1", via.left - R.V1_C1, via.bottom - R.V1_C,
          via.left - R.V1_C1 + m1_area_side, via.top + R.V1_C)



def _readers(c: Canvas, p: Plan) -> None:
    """R: the two inverters on N1, sharing their supply column: Y left, D right."""
    _activ(c, p.r_y, p.r_d)
    _supply(c, p.r_sup)
    ybar = _drain(c, p.r_y, N_C0 - R.M1_C1, P_C1 + R.M1_C1, width=T.PIN_WIDTH)
    c.pin("Y", "Metal1", ybar, "OUTPUT")
    _drain(c, p.r_d, N_C0 - R.M1_C1, P_C1 + R.M1_C1)               # D
    for g in (p.r_ga, p.r_gb):
        _gate(c, g, N_GATE0, P_GATE1)
    # N1: contact right of S's output strap, GatPoly under the Y strap to both gates
    _gate_contact(c, p.n1_cont, UP0, "v")
    _wire(c, p.s.o, p.n1_cont + R.CNT_A, UP0)
    c.box("GatPoly", p.n1_cont, STRIP0, p.r_gb + R.GAT_A, STRIP1)


def _flop(c: Canvas, p: Plan) -> None:
    # F1: PMOS VDD | D | M1 | CLK | X1, NMOS VSS | D | X1
    _activ(c, p.f1_sup, p.f1_xp, nmos=False)
    _activ(c, p.f1_sup, p.f1_xn, pmos=False)
    _supply(c, p.f1_sup)
    _gate(c, p.f1_gd, N_GATE0, P_GATE1)
    _gate(c, p.f1_gclk, STRIP0, P_GATE1)
    d = p.f1_gd + st.IN_CONT_X0                                       # D: left of its gate
    c.box("GatPoly", d - R.CNT_D, UP0 - R.CNT_D, p.f1_gd + R.GAT_A, UP1 + R.CNT_D)
    c.box("Cont", d, UP0, d + R.CNT_A, UP1)
    _wire(c, p.r_d, d + R.CNT_A + R.M1_C1, UP0)
    _drain(c, p.f1_xn, N_C0 - R.M1_C1, LO1, pmos=False)              # X1, NMOS side
    _drain(c, p.f1_xp, LO0, P_C1 + R.M1_C1, nmos=False)              # X1, PMOS side
    # F2: NMOS VSS | CLK | M2 | X1 | X2, PMOS VDD | CLK | X2
    _activ(c, p.f2_sup, p.f2_xp, nmos=False)
    _activ(c, p.f2_sup, p.f2_xn, pmos=False)
    _supply(c, p.f2_sup)
    _gate(c, p.f2_gclk, N_GATE0, P_GATE1)
    _gate(c, p.f2_gx, N_GATE0, LO0)
    _gate_contact(c, p.f2_gx + GATE_CONT_X0, LO0, "v")
    _wire(c, p.f1_xn, p.f2_gx + GATE_CONT_X0 + R.CNT_A, LO0)          # X1 along the lower row
    _drain(c, p.f2_xp, UP0, P_C1 + R.M1_C1, nmos=False)              # X2, PMOS side
    _drain(c, p.f2_xn, N_C0 - R.M1_C1, UP1, pmos=False)              # X2, NMOS side
    _wire(c, p.f2_xp, p.f2_xn + R.CNT_A, UP0)                         # joined in the upper row
    # F3: NMOS VSS | CLK | M3 | X2 | QB, PMOS VDD | - | X2 | QB
    _activ(c, p.f3_sup, p.f3_qb)
    _supply(c, p.f3_sup)
    _gate(c, p.f3_gclk, N_GATE0, STRIP1)
    _gate(c, p.f3_gx, N_GATE0, P_GATE1)
    _gate_contact(c, p.f3_gx + GATE_CONT_X0, LO0, "v")
    _wire(c, p.f2_xn, p.f3_gx + GATE_CONT_X0 + R.CNT_A, LO0)          # X2 along the lower row
    _drain(c, p.f3_qb, N_C0 - R.M1_C1, P_C1 + R.M1_C1)               # QB
    # CLK: one GatPoly strip along the upper row joins the three clock gates
    c.box("GatPoly", p.f1_gclk, STRIP0, p.f3_gclk + R.GAT_A, STRIP1)
    _gate_contact(c, p.clk_cont, UP0, "h")
    bar = c.box("Metal1", p.clk_pin, UP0, p.clk_pin + T.PIN_WIDTH, st.PIN_TOP)
    c.pin("CLK", "Metal1", bar, "INPUT")
    # FQ: the output inverter
    _activ(c, p.fq_sup, p.fq_q)
    _supply(c, p.fq_sup)
    _gate(c, p.fq_g, N_GATE0, P_GATE1)
    qb = p.fq_g + st.IN_CONT_X0
    c.box("GatPoly", qb - R.CNT_D, UP0 - R.CNT_D, p.fq_g + R.GAT_A, UP1 + R.CNT_D)
    c.box("Cont", qb, UP0, qb + R.CNT_A, UP1)
    _wire(c, p.f3_qb, qb + R.CNT_A + R.M1_C1, UP0)
    qbar = _drain(c, p.fq_q, N_C0 - R.M1_C1, P_C1 + R.M1_C1, width=T.PIN_WIDTH)
    c.pin("Q", "Metal1", qbar, "OUTPUT")


def draw(c: Canvas, drive: int = 1) -> None:
    if drive not in SITES:
        raise ValueError(f"irt_tdctap drive {drive} is not built; built drives: {sorted(SITES)}")
    width = T.cell_width(SITES[drive])
    frame(c, width)
    p = plan()
    _starved_stage(c, p)
    _readers(c, p)
    _flop(c, p)
