"""A flop sampling an edge of A close to its flip point: irt_tdctap_1 (extracted)
beside the kit's sg13g2_dfrbp_1 (docs/irt_tdctap_1.md, "At the boundary").

The bench (the project's issue case c-tap-boundary, tests/fixtures/c-tap-boundary/):

- Q stores the old value while CLK is high from STORE_OLD_NS; CLK is low until
  its sampling edge (50 % at SAMPLE_NS), then high until CLK_FALL_NS.  CLK and
  A have linear edges of RAMP_NS (0.0186 ns 20-80 %).
- A makes one edge, its 50 % point S before the sampling edge (the offset).
- The flip point: the S at which Q, read FLIP_READ_NS after the edge, crosses
  VDD/2, bisected from BRACKET_NS until its ends lie under FLIP_RESOLUTION_NS
  apart (the ends must store the old and the new value).
- The read point: the S at which Q, read READ_NS after the edge, crosses
  VDD/2, bisected from BRACKET_NS to under READ_RESOLUTION_NS (the ends must
  read the old and the new value then too).  There Q, READ_NS after the
  edge, is at VDD/2, inside the band (below); so the band lies around the
  read point, which need not lie near the flip point: for a falling A it lies
  several picoseconds after it, further at ss than at tt.
- The grid: S stepped by STEP_NS from the flip point, from HALF_STEPS steps
  below the lesser of the flip point and the read point to HALF_STEPS above
  the greater; Q read READ_NS after the edge; a step is in the band when Q
  lies strictly between BAND_LOW and BAND_HIGH of VDD.  A band that reaches an
  end of the grid widens the grid on that side by HALF_STEPS steps, at most
  MAX_WIDENINGS times, else the measure fails; so does a grid whose first step
  does not read the old value or whose last does not read the new one.  The
  search assumes that Q READ_NS after the edge moves one way as S grows: a
  second band beyond the grid's ends, with old and new values between, would
  not be found.
- irt_tdctap_1: BIAS at a fixed voltage or tied to VDD, Q loaded by Q_LOAD_PF,
  Y by Y_LOAD_PF.  The step of a TDC line (A to Y with Y driving a second tap's
  A, 50 % to 50 %) is measured in a session of its own, A's edge at the
  middle step of the grid.
- sg13g2_dfrbp_1 (the kit's SPICE netlist): A drives D, RESET_B at VDD, Q loaded
  by Q_LOAD_PF.  (Reads a few femtoseconds from a flip point are left out: a
  trial read the old value 1 fs past the kit flop's flip point 3.9 ns after
  the edge, because a deck of other offsets takes other time steps.)
- A second stage, for irt_tdctap_1 at the Liberty's bias: each in-band step
  again, with the tap's Q into the D of a kit sg13g2_dfrbp_1 on the same CLK,
  which samples it at a second rising edge (SECOND_EDGE_NS); the kit flop's Q
  is read READ_NS after it.

Time steps: at most STEP_CAP_NS; a breakpoint every FINE_NS from FINE_BEFORE_NS
before the earlier of A's edge and the sampling edge to FINE_AFTER_NS after the
later one (and after the second edge).  In a trial a uniform cap of 5 ps moved
Q at a given S as much as a shift of S by about 0.3 ps does, against a cap of
1 ps; breakpoints every 2 ps and every 1 ps agreed within 0.01 ps.

Each offset runs in an ngspice session of its own, from ngspice's operating
point.  With 35 copies in one deck at ss -40 C ngspice found the operating
point only by its last resort (its gmin and source stepping failed), which
sim.run counts as a failed run.  Starting from 0 V on every node instead
(`uic`) is not the same bench: the store phase does not set every node of the
flop.  M1, between MP1A and MP1B, floats near the PMOS threshold while D is
high and keeps what the start left there (0.34 V from 0 V, 0.19 V from the
operating point, at tt 9.5 ns); when a falling A turns MP1A on, that charge
moves X1, and the flip point for a falling A moved by 1.2 ps at tt.  So a
falling A's flip point depends on the flop's history by about a picosecond.

`python -m irtick.proofs.boundary` runs every row and writes the section
between BEGIN and END; tests/test_proof_boundary.py runs the case with a deck
of its own and checks every row at its boundary.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit, parallel, paths
from ..char import sim
from ..char.bench import Dut
from ..corners import DC_POINTS, NOMINAL_BIAS, Corner
from ..kit import MissingInput
from . import section

DOC = paths.REPO / "docs" / "irt_tdctap_1.md"
BEGIN = "<!-- boundary report: begin (written by `python -m irtick.proofs.boundary`) -->"
END = "<!-- boundary report: end -->"
COMMAND = ".venv/bin/python -m irtick.proofs.boundary"

TAP, KIT_FLOP = "irt_tdctap_1", "sg13g2_dfrbp_1"
TAP_PORTS = ("A", "BIAS", "CLK", "Q", "Y", "VDD", "VSS")
KIT_FLOP_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")   # the kit SPICE netlist's order

RAMP_NS = 0.031                 # 0-100 % of an edge of 0.0186 ns 20-80 %
STORE_OLD_NS = (3.0, 5.0)       # CLK high: Q stores the old value
SAMPLE_NS = 10.0                # the sampling edge (50 %)
CLK_FALL_NS = 14.0
READ_NS = 1.0                   # Q read this long after its sampling edge
FLIP_READ_NS = 3.9              # the flip point is judged this long after the edge
BRACKET_NS = (-0.5, 1.0)        # S: A's edge after / before the clock edge
FLIP_RESOLUTION_NS = 1e-6       # 1 fs
READ_RESOLUTION_NS = 1e-5       # 0.01 ps: the read point only places the grid
STEP_NS = 0.00025               # 0.25 ps
HALF_STEPS = 16                 # 33 steps
MAX_WIDENINGS = 4
BAND_LOW, BAND_HIGH = 0.1, 0.9  # of VDD
Q_LOAD_PF, Y_LOAD_PF = 0.0234, 0.001
SECOND_EDGE_NS = 15.0           # the kit flop's sampling edge (CLK low from CLK_FALL_NS)
# ohms from every node to ground in the second stage's deck only.  The tap's Q
# floats while CLK is low and the kit flop holds a state, so ngspice's operating
# point of the pair may fall back to its last resort (gmin stepping failed),
# which sim.run counts as a failed run.  One second-stage run at each of the
# nine points and both edges (the operating point does not depend on S), on
# 2026-12-19: with no shunt (and 1000 DC iterations) tt -40 C failed with a
# falling A; with 1e13 ohms ss 25 C failed with a falling A; with 3e12 and
# 1e12 ohms all 18 passed.  The tap's Q 1 ns after the edge at ss 25 C, a
# falling A, at its first in-band step read 0.976 V with 1e12 ohms and 0.961 V
# with no shunt (and 1000 DC iterations); the second stage judges only the kit
# flop's Q.
SECOND_STAGE_RSHUNT = 1e12
STEP_CAP_NS = 0.020
FINE_NS = 0.002
FINE_BEFORE_NS = 0.05
FINE_AFTER_NS = 0.5

# The rows: irt_tdctap_1 at the Liberty's bias at every point of DC_POINTS; with
# BIAS tied to VDD (where docs/irt_tdctap_1.md judges the highest clock) and the
# kit flop at the two points of the Liberty.  Each for a rising and a falling edge of A.
TWO_POINTS = ("tt 1.20 V 25 C", "ss 1.08 V 125 C")


class BoundaryFailed(MissingInput):
    """A run could not be made or read, or the report is missing or garbled: the check fails."""


@dataclass(frozen=True)
class Case:
    """One row's conditions.  bias: volts on BIAS, None for BIAS tied to VDD (the
    tap), or None for the kit flop, which has no BIAS."""
    point: Corner
    flop: str
    bias: float | None
    rising: bool

    @property
    def bias_text(self) -> str:
        return "-" if self.flop == KIT_FLOP else "VDD" if self.bias is None else f"{self.bias:.2f}"

    @property
    def edge(self) -> str:
        return "rise" if self.rising else "fall"

    @property
    def key(self) -> str:
        return f"{self.point.label} | {self.flop} | {self.bias_text} | {self.edge}"


def cases() -> list[Case]:
    out = []
    for p in DC_POINTS:
        for rising in (True, False):
            out.append(Case(p, TAP, NOMINAL_BIAS, rising))
            if p.label in TWO_POINTS:
                out.append(Case(p, TAP, None, rising))
                out.append(Case(p, KIT_FLOP, None, rising))
    return out


# --- judging ------------------------------------------------------------------------------

def in_band(q: float, vdd: float) -> bool:
    return BAND_LOW * vdd < q < BAND_HIGH * vdd


def stores_new(q: float, vdd: float, rising: bool) -> bool:
    """Q read FLIP_READ_NS after the edge holds the new value (past VDD/2)."""
    return q > vdd / 2 if rising else q < vdd / 2


def band_indices(qs: list[float], vdd: float) -> list[int]:
    return [k for k, q in enumerate(qs) if in_band(q, vdd)]


def band_span_ns(indices: list[int]) -> float:
    """From the first in-band step to the last (0 for one step or none)."""
    return (max(indices) - min(indices)) * STEP_NS if indices else 0.0


def level_range(qs: list[float], vdd: float) -> tuple[float, float] | None:
    """The least and greatest Q of the in-band steps."""
    band = [q for q in qs if in_band(q, vdd)]
    return (min(band), max(band)) if band else None


# --- the deck -----------------------------------------------------------------------------

def _g(v: float) -> str:
    return f"{v:.12g}"


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{_g(t * 1e-9)} {_g(v)}" for t, v in points) + ")"


def _edges(start: float, vdd: float, edges: list[tuple[float, bool]]) -> str:
    """A PWL from `start` (V) with linear edges of RAMP_NS whose 50 % points are at the times given."""
    pts, level = [(0.0, start)], start
    for t, rising in edges:
        new = vdd if rising else 0.0
        pts += [(t - RAMP_NS / 2, level), (t + RAMP_NS / 2, new)]
        level = new
    return _pwl(pts)


def _fine(regions: list[tuple[float, float]]) -> str:
    """A source on a node of its own, zero throughout, whose PWL corners set a
    breakpoint every FINE_NS inside each region (ns)."""
    times: set[float] = set()
    for t0, t1 in regions:
        n = int(round((t1 - t0) / FINE_NS))
        times |= {round(t0 + k * FINE_NS, 6) for k in range(n + 1)}
    pts = [(0.0, 0.0)] + [(t, 0.0) for t in sorted(times) if t > 0]
    return f"VFINE fine 0 {_pwl(pts)}\nRFINE fine 0 1k"


@dataclass(frozen=True)
class Netlists:
    tap: Dut
    kit_spice: Path


def _clock(vdd: float, second_edge: bool) -> str:
    lo, hi = STORE_OLD_NS
    edges = [(lo, True), (hi, False), (SAMPLE_NS, True), (CLK_FALL_NS, False)]
    if second_edge:
        edges.append((SECOND_EDGE_NS, True))
    return f"VCLK clk 0 {_edges(0.0, vdd, edges)}"


def _flop_line(nets: Netlists, c: Case) -> str:
    """The flop under test: A on `a`, Q on `q`."""
    if c.flop == TAP:
        bias = "vdd" if c.bias is None else "bias"
        return nets.tap.instance("t", {"A": "a", "BIAS": bias, "CLK": "clk", "Q": "q", "Y": "y",
                                       "VDD": "vdd", "VSS": "0"}) + f"\nCY y 0 {_g(Y_LOAD_PF * 1e-12)}"
    conn = {"Q": "q", "Q_N": "qn", "CLK": "clk", "D": "a", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    return "Xf " + " ".join(conn[p] for p in KIT_FLOP_PORTS) + f" {KIT_FLOP}"


def _head(nets: Netlists, c: Case, offset: float, second_stage: bool) -> list[str]:
    """Models, netlists, supplies, CLK and the breakpoints of a deck whose A edge is `offset` before CLK."""
    p, vdd = c.point, c.point.vdd
    a_edge = SAMPLE_NS - offset
    regions = [(min(a_edge, SAMPLE_NS) - RAMP_NS - FINE_BEFORE_NS, max(a_edge, SAMPLE_NS) + FINE_AFTER_NS)]
    if second_stage:
        regions.append((SECOND_EDGE_NS - RAMP_NS, SECOND_EDGE_NS + FINE_AFTER_NS))
    includes = [nets.tap.netlist] if c.flop == TAP else [nets.kit_spice]
    if second_stage:
        includes.append(nets.kit_spice)
    L = [f"* {c.flop} sampling an edge of A near its flip point, {p.label}, BIAS {c.bias_text}",
         f".lib cornerMOSlv.lib {p.model_section}", *[f".include {x}" for x in includes],
         f".temp {_g(p.temp)}", f"VDD vdd 0 {_g(vdd)}", _clock(vdd, second_stage), _fine(regions)]
    if c.flop == TAP and c.bias is not None:
        L.append(f"VBIAS bias 0 {_g(c.bias)}")
    if second_stage:
        L.append(f".option rshunt={_g(SECOND_STAGE_RSHUNT)}")
    return L


def _tail(end_ns: float, meas: list[str], echo: list[str]) -> list[str]:
    return [".control", f"tran 1p {_g(end_ns * 1e-9)} 0 {_g(STEP_CAP_NS * 1e-9)}", *meas, *echo,
            ".endc", ".end", ""]


def deck(nets: Netlists, c: Case, offset: float, second_stage: bool = False) -> str:
    """The flop with A's edge `offset` (ns) before the sampling edge.  Echoes
    `IRT q Q(READ) Q(FLIP_READ)`; with `second_stage` (a kit flop on Q, sampling
    at SECOND_EDGE_NS) also `IRT s kitQ(READ after that edge)`."""
    vdd = c.point.vdd
    old = 0.0 if c.rising else vdd
    L = _head(nets, c, offset, second_stage)
    L += [f"VA a 0 {_edges(old, vdd, [(SAMPLE_NS - offset, c.rising)])}", _flop_line(nets, c),
          f"CQ q 0 {_g(Q_LOAD_PF * 1e-12)}"]
    meas = [f"meas tran qa find v(q) at={_g((SAMPLE_NS + READ_NS) * 1e-9)}",
            f"meas tran qb find v(q) at={_g((SAMPLE_NS + FLIP_READ_NS) * 1e-9)}"]
    echo = ["echo IRT q $&qa $&qb"]
    if second_stage:
        conn = {"Q": "kq", "Q_N": "kqn", "CLK": "clk", "D": "q", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
        L += ["Xk " + " ".join(conn[x] for x in KIT_FLOP_PORTS) + f" {KIT_FLOP}",
              f"CK kq 0 {_g(Q_LOAD_PF * 1e-12)}"]
        meas.append(f"meas tran sk find v(kq) at={_g((SECOND_EDGE_NS + READ_NS) * 1e-9)}")
        echo.append("echo IRT s $&sk")
    end = (SECOND_EDGE_NS if second_stage else SAMPLE_NS) + max(READ_NS, FLIP_READ_NS) + 0.05
    return "\n".join(L + _tail(end, meas, echo))


def line_deck(nets: Netlists, c: Case, offset: float) -> str:
    """A line of two taps: the first one's A makes its edge `offset` before the
    sampling edge, its Y drives the second one's A.  Echoes `IRT step <A to Y, s>`."""
    vdd = c.point.vdd
    old = 0.0 if c.rising else vdd
    bias = "vdd" if c.bias is None else "bias"
    L = _head(nets, c, offset, False) + [f"VAL al 0 {_edges(old, vdd, [(SAMPLE_NS - offset, c.rising)])}"]
    for n, (a, y) in enumerate((("al", "yl0"), ("yl0", "yl1"))):
        L.append(nets.tap.instance(f"l{n}", {"A": a, "BIAS": bias, "CLK": "clk", "Q": f"ql{n}", "Y": y,
                                             "VDD": "vdd", "VSS": "0"}))
        L.append(f"CQL{n} ql{n} 0 {_g(Q_LOAD_PF * 1e-12)}")
    L.append(f"CYL yl1 0 {_g(Y_LOAD_PF * 1e-12)}")
    sense, td = "rise" if c.rising else "fall", _g(STORE_OLD_NS[1] * 1e-9)
    meas = [f"meas tran aty trig v(al) val={_g(vdd / 2)} td={td} {sense}=1 "
            f"targ v(yl0) val={_g(vdd / 2)} td={td} {sense}=1"]
    return "\n".join(L + _tail(SAMPLE_NS + READ_NS, meas, ["echo IRT step $&aty"]))


def _one(out: str, tag: str, nfields: int, where: str) -> list[float]:
    rec = sim.records(out, tag, nfields)
    if len(rec) != 1:
        raise BoundaryFailed(f"{where}: {len(rec)} '{tag}' results, 1 expected")
    return [sim.number(x) for x in rec[0]]


@dataclass(frozen=True)
class Reads:
    q: list[float]              # Q, READ_NS after the sampling edge
    q_flip: list[float]         # Q, FLIP_READ_NS after it
    kit_q: list[float] | None   # the kit flop's Q READ_NS after the second edge
    step_ns: float | None


def run(nets: Netlists, c: Case, offsets: list[float], work: Path, name: str,
        second_stage: bool = False, line: bool = False) -> Reads:
    """Each offset in a session of its own (see the module's docstring); with
    `line`, the line of two taps in one more, at the middle offset."""
    q, kit_q = [], []
    for k, offset in enumerate(offsets):
        where = f"{work / name}_{k}"
        out = sim.run(deck(nets, c, offset, second_stage), work, f"{name}_{k}")
        q.append(_one(out, "q", 2, where))
        if second_stage:
            kit_q += _one(out, "s", 1, where)
    step = None
    if line:
        out = sim.run(line_deck(nets, c, offsets[len(offsets) // 2]), work, f"{name}_line")
        step = _one(out, "step", 1, f"{work / name}_line")[0] * 1e9
    return Reads([x[0] for x in q], [x[1] for x in q], kit_q if second_stage else None, step)


# --- the measures -------------------------------------------------------------------------

def _crossing(nets: Netlists, c: Case, work: Path, name: str, at_flip_read: bool, resolution: float,
              bracket: tuple[float, float]) -> float:
    """The S at which Q, FLIP_READ_NS (`at_flip_read`) or READ_NS after the
    edge, crosses VDD/2: the middle of the last bracket, whose ends lie under
    `resolution` apart.  The bracket's ends must read the old and the new value."""
    vdd = c.point.vdd

    def q_at(offsets: list[float], tag: str) -> list[float]:
        r = run(nets, c, offsets, work, tag)
        return r.q_flip if at_flip_read else r.q

    lo, hi = bracket
    ends = q_at([lo, hi], f"{name}_ends")
    if stores_new(ends[0], vdd, c.rising) or not stores_new(ends[1], vdd, c.rising):
        read = FLIP_READ_NS if at_flip_read else READ_NS
        raise BoundaryFailed(f"{c.key}: the bracket {bracket} ns does not hold the crossing of VDD/2 "
                             f"{read:g} ns after the edge (Q {ends[0]:.3f} V at {lo} ns, "
                             f"{ends[1]:.3f} V at {hi} ns)")
    k = 0
    while hi - lo >= resolution:
        mid = (lo + hi) / 2
        if stores_new(q_at([mid], f"{name}{k}")[0], vdd, c.rising):
            hi = mid
        else:
            lo = mid
        k += 1
    return (lo + hi) / 2


def flip_point(nets: Netlists, c: Case, work: Path, bracket: tuple[float, float] = BRACKET_NS) -> float:
    """The S at which Q, FLIP_READ_NS after the edge, crosses VDD/2 (to under FLIP_RESOLUTION_NS)."""
    return _crossing(nets, c, work, "flip", True, FLIP_RESOLUTION_NS, bracket)


def read_point(nets: Netlists, c: Case, work: Path, bracket: tuple[float, float] = BRACKET_NS) -> float:
    """The S at which Q, READ_NS after the edge, crosses VDD/2 (to under READ_RESOLUTION_NS)."""
    return _crossing(nets, c, work, "read", False, READ_RESOLUTION_NS, bracket)


@dataclass(frozen=True)
class Grid:
    first: int                  # index of the first step (0 is the flip point)
    q: list[float]              # Q READ_NS after the edge, one per step
    step_ns: float | None       # A to Y of a line of two taps (irt_tdctap_1 only)

    def steps(self) -> list[int]:
        return list(range(self.first, self.first + len(self.q)))


def grid_span(flip: float, read: float) -> tuple[int, int]:
    """The first and last step of the grid before widening (0 is the flip point):
    HALF_STEPS beyond each of the flip point and the read point."""
    k = (read - flip) / STEP_NS
    return min(0, math.floor(k)) - HALF_STEPS, max(0, math.ceil(k)) + HALF_STEPS


def grid(nets: Netlists, c: Case, flip: float, read: float, work: Path) -> Grid:
    """The steps around the flip point and the read point, widened while the band
    reaches an end; the first step must read the old value and the last the new one."""
    vdd = c.point.vdd
    lo, hi = grid_span(flip, read)
    r = run(nets, c, [flip + k * STEP_NS for k in range(lo, hi + 1)], work, "grid", line=c.flop == TAP)
    q, step = r.q, r.step_ns
    for w in range(MAX_WIDENINGS + 1):
        band = band_indices(q, vdd)
        wider_low, wider_high = bool(band) and band[0] == 0, bool(band) and band[-1] == len(q) - 1
        if not wider_low and not wider_high:
            if stores_new(q[0], vdd, c.rising) or not stores_new(q[-1], vdd, c.rising):
                raise BoundaryFailed(f"{c.key}: Q {READ_NS:g} ns after the edge reads {q[0]:.3f} V at the "
                                     f"grid's first step and {q[-1]:.3f} V at its last: not the old and "
                                     "the new value")
            return Grid(lo, q, step)
        if w == MAX_WIDENINGS:
            break
        if wider_low:
            new = list(range(lo - HALF_STEPS, lo))
            q = run(nets, c, [flip + k * STEP_NS for k in new], work, f"widen_low{w}").q + q
            lo -= HALF_STEPS
        if wider_high:
            new = list(range(hi + 1, hi + 1 + HALF_STEPS))
            q = q + run(nets, c, [flip + k * STEP_NS for k in new], work, f"widen_high{w}").q
            hi += HALF_STEPS
    raise BoundaryFailed(f"{c.key}: the band reaches an end of the grid after {MAX_WIDENINGS} widenings")


@dataclass(frozen=True)
class Row:
    case: Case
    flip_ns: float
    read_ns: float                      # the read point
    grid: Grid
    after_kit_in_band: int | None       # second stage: the kit flop's Q in the band

    @property
    def band(self) -> list[int]:
        return band_indices(self.grid.q, self.case.point.vdd)


def measure(nets: Netlists, c: Case, work: Path) -> Row:
    flip = flip_point(nets, c, work)
    read = read_point(nets, c, work)
    g = grid(nets, c, flip, read, work)
    vdd, after = c.point.vdd, None
    if c.flop == TAP and c.bias == NOMINAL_BIAS:
        band = band_indices(g.q, vdd)
        if band:
            offs = [flip + (g.first + k) * STEP_NS for k in band]
            r = run(nets, c, offs, work, "second", second_stage=True)
            after = len(band_indices(r.kit_q, vdd))
        else:
            after = 0
    return Row(c, flip, read, g, after)


# --- the report ---------------------------------------------------------------------------


def netlists(work: Path) -> Netlists:
    from ..char.liberty_run import extract
    dut, _area = extract(TAP, work / "cells" / TAP)
    return Netlists(dut, kit.stdcell("spice"))


def collect(work: Path, workers: int | None = None, nets: Netlists | None = None,
            which: list[Case] | None = None) -> section.Report[Row]:
    t0 = time.monotonic()
    nets = nets or netlists(work)
    todo = which or cases()

    def one(c: Case) -> Row:
        tag = f"{c.point.lib_suffix}_{c.flop}_{c.bias_text}_{c.edge}".replace(".", "p")
        return measure(nets, c, work / tag)

    rows = parallel.map_ordered(one, todo, workers)
    return section.report(rows, t0, workers)


def _num(v: float | None, fmt: str) -> str:
    return "-" if v is None else format(v, fmt)


def row_line(r: Row) -> str:
    c, vdd = r.case, r.case.point.vdd
    band = r.band
    levels = level_range(r.grid.q, vdd)
    lv = "-" if levels is None else f"{levels[0]:.3f} to {levels[1]:.3f}"
    step_ps = None if r.grid.step_ns is None else r.grid.step_ns * 1e3
    span_ps = band_span_ns(band) * 1e3
    share = "-" if step_ps is None else f"{100 * len(band) * STEP_NS * 1e3 / step_ps:.2f}"
    first = "-" if not band else f"{(r.grid.first + band[0]) * STEP_NS * 1e3:+.2f}"
    last = "-" if not band else f"{(r.grid.first + band[-1]) * STEP_NS * 1e3:+.2f}"
    read = f"{(r.read_ns - r.flip_ns) * 1e3:+.2f}"
    return (f"| {c.key} | {r.flip_ns:.7f} | {read} | {len(band)} of {len(r.grid.q)} | {first} | {last} "
            f"| {span_ps:.2f} | {lv} | {_num(step_ps, '.1f')} | {share} "
            f"| {_num(r.after_kit_in_band, 'd')} |")


TABLE_HEAD = ("| point | flop | BIAS (V) | A | flip point S (ns) | read point (ps from the flip point) "
              "| steps in band | first in band (ps from "
              "the flip point) | last in band (ps) | band span (ps) | Q in band (V) | line step A to Y (ps) "
              "| band / step (%) | in band after a kit flop on the next edge |")


def markdown(rep: section.Report[Row]) -> str:
    L = [BEGIN, "",
         f"Made by `{COMMAND}` on {rep.date} ({rep.seconds:.0f} s wall, up to {rep.cores} ngspice sessions "
         "side by side).  irt_tdctap_1: the klayout-pex 2.5D netlist of the cell drawn from the source; "
         "sg13g2_dfrbp_1: the kit's SPICE netlist (not extracted), A into D, RESET_B at VDD.  "
         f"Q loaded by {Q_LOAD_PF * 1e3:g} fF (the tap's Y by {Y_LOAD_PF * 1e3:g} fF).  CLK high from "
         f"{STORE_OLD_NS[0]:g} to {STORE_OLD_NS[1]:g} ns (the old value), sampling edge at {SAMPLE_NS:g} ns, "
         f"high until {CLK_FALL_NS:g} ns; A makes one edge S before it; edges of 0.0186 ns 20-80 %.  "
         f"Flip point: the S at which Q, {FLIP_READ_NS:g} ns after the edge, crosses VDD/2 (bisected to "
         f"under {FLIP_RESOLUTION_NS * 1e6:g} fs).  Read point: the S at which Q, {READ_NS:g} ns after the "
         f"edge, crosses VDD/2 (bisected to under {READ_RESOLUTION_NS * 1e3:g} ps).  Grid: S in steps of "
         f"{STEP_NS * 1e3:g} ps from the flip point, from {HALF_STEPS} steps below the lesser of the flip "
         f"point and the read point to {HALF_STEPS} above the greater (widened by {HALF_STEPS} where the "
         f"band reaches an end; its first step must read the old value and its last the new one, "
         f"{READ_NS:g} ns after the edge); a step is in the band when Q, {READ_NS:g} ns after the edge, "
         f"lies between {BAND_LOW:.0%} and {BAND_HIGH:.0%} of VDD.  The search assumes that Q "
         f"{READ_NS:g} ns after the edge moves one way as S grows.  Line step: A to Y of a tap whose Y "
         "drives a second tap's A, 50 % to 50 %, in a run of its own at the middle step; band / step is "
         "the share of edges, arriving at random against the clock, that leave one tap of such a line in "
         f"the band, with the band taken as the steps in it times {STEP_NS * 1e3:g} ps (the span runs "
         "from the first to the last of them, so one step in the band has a span of 0).  Second stage (irt_tdctap_1 "
         f"at BIAS {NOMINAL_BIAS:.2f} V): the in-band steps again, the tap's Q into the D of a kit "
         f"sg13g2_dfrbp_1 on the same CLK, whose next rising edge is at {SECOND_EDGE_NS:g} ns; the kit "
         f"flop's Q read {READ_NS:g} ns after it.", "",
         TABLE_HEAD, "|" + "---|" * TABLE_HEAD.count(" | ") + "---|",
         *[row_line(r) for r in rep.rows], "", END]
    return "\n".join(L)


def write_doc(text: str, doc: Path = DOC) -> None:
    section.replace(doc, BEGIN, END, text, BoundaryFailed)


# --- reading the committed report ---------------------------------------------------------

@dataclass(frozen=True)
class ReportedRow:
    key: str
    flip_ns: float
    read_ps: float              # the read point, from the flip point
    in_band: int
    steps: int
    first_ps: float | None
    last_ps: float | None
    span_ps: float
    levels: tuple[float, float] | None
    step_ps: float | None
    share_pct: float | None
    after_kit_in_band: int | None


_D = r"(-|\d+)"
_F = r"(-|[+-]?\d+\.\d+)"
_ROW = re.compile(r"^\| (\w+ \d\.\d\d V -?\d+ C \| \w+ \| (?:-|VDD|\d\.\d\d) \| (?:rise|fall)) "
                  rf"\| (\d\.\d{{7}}|-\d\.\d{{7}}) \| ([+-]\d+\.\d\d) \| (\d+) of (\d+) \| {_F} \| {_F} "
                  rf"\| (\d+\.\d\d) "
                  rf"\| (-|\d\.\d{{3}} to \d\.\d{{3}}) \| {_F} \| {_F} \| {_D} \|$")


def _opt(s: str, kind=float):
    return None if s == "-" else kind(s)


def parse_row(line: str, where: str = "boundary report") -> ReportedRow:
    """One row of the table, as row_line writes it; a garbled row fails."""
    m = _ROW.match(line)
    if m is None:
        raise BoundaryFailed(f"{where}: unparsed boundary report row {line!r}")
    key, flip, read, n, of, first, last, span, lv, step, share, after = m.groups()
    levels = None if lv == "-" else tuple(float(x) for x in lv.split(" to "))
    return ReportedRow(key, float(flip), float(read), int(n), int(of), _opt(first), _opt(last),
                       float(span), levels, _opt(step), _opt(share), _opt(after, int))


def read_report(doc: Path = DOC) -> list[ReportedRow]:
    """The committed table: one row per case of `cases()`, in their order; a
    missing section or a garbled, missing or extra row fails."""
    rows = [parse_row(line, str(doc)) for line in section.table_rows(doc, BEGIN, END, "| point ", BoundaryFailed)]
    want = [c.key for c in cases()]
    if [r.key for r in rows] != want:
        raise BoundaryFailed(f"{doc}: boundary report rows {[r.key for r in rows]}, expected {want}")
    return rows


def main() -> int:
    """Run every row and write the section into docs/irt_tdctap_1.md."""
    rep = collect(paths.BUILD / "boundary")
    write_doc(markdown(rep))
    for r in rep.rows:
        print(row_line(r))
    print(DOC)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
