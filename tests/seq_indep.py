"""Independent re-simulation of a sequential cell's Liberty figures (the cells of
liberty_run.SEQUENTIAL_FAMILIES, today irt_tdctap_1); this file holds no tests.

Written without the product's bench, deck or bisection code: its own deck
(PULSE sources only; a clock with two pulses of different widths is two PULSE
sources in series), its own measurements (`meas when` crossings, charge
integrals, current averages, a 100 MHz AC analysis), its own pass/fail rule for
a capture and its own runner (indep_ngspice).  It reads from the product only
the stated rules (seqchar.PUSHOUT, PUSHOUT_MIN_NS, VALID, CHECK_NS,
LONGEST_PHASE_NS, DATA_SLEW_NS, CONSTRAINT_LOAD_PF, the slew thresholds), the
cell's Liberty grid
(nldm.grid and seqchar's index tuples: where the points lie), the names
of the states (pincap.when, seqchar.when), the extracted netlist, and the
arc limit (libcheck.arc_limit).  The caller gives
the BIAS (for a committed file, the one its comment states) and the Liberty
entries of the figures the product finds by bisection.

What simulate runs: three ngspice runs per corner, side by side (RUNS).
- "fixed": the copies measured once: A->Y, CLK->Q, the pin charges in each
  state, the BIAS step, Y's AC current and leakage in each of the eight
  states (40 ns).
- "upper": a copy of the cell for each bounded figure (BOUNDED: setup and hold,
  rise and fall; min_pulse_width high and low, and high at a second CLK slew),
  one for each value it must store (two for a pulse width) and, for a hold,
  one after a first pulse of each value (stored()), each at L + m,
  where L is the committed entry and m = arc_limit(L), the limit of
  libcheck.arc_ok (5% of |L| or 2 ps, whichever is larger); the copies must
  pass.
- "lower": the same copies at L - m, where they must fail; and for each stored
  value of a pulse width, and each first pulse of a hold, a second copy
  BELOW_NS under L - m, which passes when that copy's figure lies under the
  band (the lesser of the two, which a min written for the max would put in
  the table).
Each boundary run (30 ns, time steps of at most 20 ps) holds two reference
copies (CLK->Q with a 3 ns setup) for the pushout limit of its setup and hold
copies.  After the sampling edge each copy's clock holds its phase for
seqchar.LONGEST_PHASE_NS, the longest the library allows (high after a rising
sampling edge, then low; low after a high pulse).  A copy passes
(trial_passes) when Q held the prior value before the sampling edge (the old
one; for a hold copy after a first pulse of the same value, that value),
stays within VALID of the new rail from CHECK_NS after it (after the pulse's
end for a high pulse) to the end of that phase (CHECK_NS past the falling
edge that ends a high phase), its least value for a new 1 and its greatest
for a new 0, and (setup, hold, where Q changes at the edge) its CLK->Q delay
is within the pushout limit of the reference's.  No bisection is run: the
product's bisection found the entries.

The boundary runs give each stored value's trials, (value, passed); interval()
makes of them the Interval where the independent figure lies (above the
greatest value that failed, at most the least that passed): L - m < figure
<= L + m when the upper copies pass and the lower ones fail, inside the band
of arc_ok.  greater() and lesser()
give the intervals of the greater and the lesser of two figures; shown_right()
and shown_wrong() judge any value against an interval (or a measured figure):
a value is shown wrong when no figure inside the interval would let arc_ok
pass, shown right when every one would, and neither is undecided.

The points (Points, each the same at tt and ss), taken from the cell's grid by
position (points(cell)); for irt_tdctap_1 the values in brackets:
- A->Y: the last A slew and the first Y load (2.5074 ns, 0.001 pF; as the other
  cells, test_char_arc);
- CLK->Q: the second CLK slew and the first Q load (0.0966 ns, 0.001 pF);
- setup and hold: the middle A slew and the first CLK slew (0.6408 ns, 0.0186 ns);
- min_pulse_width: the second CLK slew (0.174 ns), both new values (the greater
  written); the high pulse also at the last CLK slew (0.3294 ns), where its two
  new values lie further apart;
- A capacitance from the charge of each half of a pulse, with CLK low and
  with CLK high; CLK capacitance from the charge of the second of two clock
  pulses (CLK slew 0.0186 ns) in four copies: A held low, A held high, and A
  moved to the other level while CLK is low and back while it is high, so
  that each rising edge state (A, Q before the edge) and each falling edge
  state (A, Q) is met once; BIAS from a 20 mV step and Y's own capacitance
  at 100 MHz, each in every state of A and CLK.  Each figure is given by
  state and as the greatest of its states; leakage in each of the eight
  states.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import indep_ngspice
from irtick.char import libcheck, nldm, pincap, seqchar
from irtick.corners import CORNERS
from irtick.kit import MissingInput


@dataclass(frozen=True)
class Points:
    """Where one cell's figures are re-simulated (ns, pF)."""
    ay_slew_ns: float
    ay_load_pf: float
    cq_slew_ns: float
    cq_load_pf: float
    constraint_a_slew_ns: float
    constraint_slew_ns: float       # CLK slew of the setup and hold point
    mpw_slew_ns: float
    mpw_wide_slew_ns: float         # a second high-pulse point (figure mpw_high_wide)
    cap_clk_slew_ns: float          # CLK slew of the CLK capacitance copies


def points(cell: str) -> Points:
    """The points of `cell`, by their positions in its Liberty grid."""
    slews, loads = nldm.grid(cell)
    return Points(ay_slew_ns=slews[-1], ay_load_pf=loads[0],
                  cq_slew_ns=seqchar.CLK_SLEWS_NS[1], cq_load_pf=loads[0],
                  constraint_a_slew_ns=seqchar.CONSTRAINT_SLEWS_NS[len(seqchar.CONSTRAINT_SLEWS_NS) // 2],
                  constraint_slew_ns=seqchar.CONSTRAINT_CLK_SLEWS_NS[0],
                  mpw_slew_ns=seqchar.MPW_SLEWS_NS[1], mpw_wide_slew_ns=seqchar.MPW_SLEWS_NS[-1],
                  cap_clk_slew_ns=seqchar.CLK_SLEWS_NS[0])


# --------------------------------------------------------------------------- the boundary check
BOUNDED = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "mpw_high", "mpw_low", "mpw_high_wide")
# The separations (setup, hold) and widths (pulses) this deck can apply (ns):
# A moves while CLK is steady, between the first pulse and the sampling edge.
DECK_RANGE_NS = {"setup": (-0.4, 1.6), "hold": (-1.6, 0.4), "mpw": (0.005, 1.0)}
# A stored value's second copy sits this far under the band (ns): 10 fs, far
# under the step of the product's bisection (0.31 ps).
BELOW_NS = 1e-5
SIDES = ("upper", "lower")


# The distance from a table entry that libcheck.arc_ok allows (ns).
arc_limit = libcheck.arc_limit


def check_of(figure: str) -> str:
    """setup, hold, mpw_high or mpw_low."""
    return figure.rsplit("_", 1)[0] if figure.startswith(("setup", "hold")) else figure.removesuffix("_wide")


def stored(figure: str) -> tuple[tuple[str, int], ...]:
    """(key, the value the sampling edge must store) of each copy of `figure`:
    setup and hold store the value A moves to (rise: 1) before the edge, or
    holds (rise: 0 after the edge); a hold is checked after a first pulse that
    stores the opposite value and after one that stores the same value (key
    ending in KEPT); a pulse width is checked for both values."""
    if figure.startswith("setup"):
        return ((figure, int(figure.endswith("rise"))),)
    if figure.startswith("hold"):
        new = int(figure.endswith("fall"))
        return ((figure, new), (figure + KEPT, new))
    return tuple((f"{figure}_{new}", new) for new in (0, 1))


# The key suffix of a hold copy whose first pulse stores the value the edge stores.
KEPT = "_kept"


@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a boundary run."""
    name: str           # unique in its run: names its sources and nodes
    key: str            # the stored value's key (stored()); trials are kept by it
    figure: str
    new: int            # the value the sampling edge must store
    x_ns: float         # the separation or width applied

    @property
    def kept(self) -> bool:
        """The first pulse stores the value the edge stores: Q keeps it."""
        return self.key.endswith(KEPT)

    @property
    def prior(self) -> int:
        """The value Q holds before the sampling edge."""
        return self.new if self.kept else 1 - self.new


def copies(entries: dict[str, float], side: str) -> list[Copy]:
    """The copies of a boundary run: each stored value of each BOUNDED figure at
    its entry plus (upper) or minus (lower) arc_limit; in the lower run each
    stored value of a figure with two (a pulse width, a hold) also BELOW_NS
    under that."""
    if side not in SIDES:
        raise ValueError(f"no side {side!r}")
    out = []
    for figure in BOUNDED:
        entry = entries[figure]
        x = entry + arc_limit(entry) if side == "upper" else entry - arc_limit(entry)
        for key, new in stored(figure):
            out.append(Copy(key, key, figure, new, x))
            if side == "lower" and len(stored(figure)) > 1:
                out.append(Copy(f"{key}_below", key, figure, new, x - BELOW_NS))
    for c in out:
        lo, hi = DECK_RANGE_NS[c.figure.split("_")[0]]
        if not lo <= c.x_ns <= hi:
            raise ValueError(f"{c.name}: {c.x_ns} ns lies outside what the deck applies, {lo} to {hi} ns")
    return out


@dataclass(frozen=True)
class Interval:
    """Where an independent figure lies: above `above` (a value that failed;
    -inf when none did) and at most `at_most` (a value that passed; inf when
    none did)."""
    above: float
    at_most: float


class Undecided(RuntimeError):
    """Trials whose verdicts no single figure explains (a pass under a fail)."""


def interval(trials: list[tuple[float, bool]] | list[list]) -> Interval:
    """The Interval of one stored value's trials (value, passed)."""
    if not trials:
        raise Undecided("no trials")
    above = max((x for x, ok in trials if not ok), default=-math.inf)
    at_most = min((x for x, ok in trials if ok), default=math.inf)
    if above >= at_most:
        raise Undecided(f"a trial at {at_most} ns passed and one at {above} ns failed")
    return Interval(above, at_most)


def greater(a: Interval, b: Interval) -> Interval:
    """Where the greater of two figures lies."""
    return Interval(max(a.above, b.above), max(a.at_most, b.at_most))


def lesser(a: Interval, b: Interval) -> Interval:
    """Where the lesser of two figures lies."""
    return Interval(min(a.above, b.above), min(a.at_most, b.at_most))


def shown_wrong(value: float, truth: float | Interval) -> bool:
    """No figure inside `truth` (an Interval, or a measured figure) would let
    libcheck.arc_ok(value, figure) pass."""
    if not isinstance(truth, Interval):
        return not libcheck.arc_ok(value, truth)
    m = arc_limit(value)
    return value - m > truth.at_most or value + m <= truth.above


def shown_right(value: float, truth: float | Interval) -> bool:
    """Every figure inside `truth` would let libcheck.arc_ok(value, figure) pass."""
    if not isinstance(truth, Interval):
        return libcheck.arc_ok(value, truth)
    m = arc_limit(value)
    return value - m <= truth.above and truth.at_most <= value + m


def figure_intervals(trials: dict[str, list]) -> dict[str, Interval]:
    """{figure: Interval} of each BOUNDED figure; a pulse width's is the greater
    of its two stored values' (the written width is the greater)."""
    out = {}
    for figure in BOUNDED:
        each = [interval(trials[key]) for key, _new in stored(figure)]
        out[figure] = each[0] if len(each) == 1 else greater(*each)
    return out


def lesser_stored_value(trials: dict[str, list], figure: str) -> Interval:
    """Where the lesser of a pulse width's two stored values lies."""
    return lesser(*(interval(trials[key]) for key, _new in stored(figure)))


# --------------------------------------------------------------------------- the deck
T_CLK1 = 1.0        # 50% of the first clock edge (ns)
T_DATA = 3.6        # A's first edge where it follows the first pulse's fall (ns): A moves
                    # only while CLK is steady, as the stated rule (seqchar's docstring)
PERIOD = 6.0        # first to second clock edge (ns)
STATES = tuple((a, c, q) for a in (0, 1) for c in (0, 1) for q in (0, 1))
# The states (A, CLK) of the static copies (BIAS, Y) and the CLK copies
# (kind, A's level at the measured rising edge): see _fixed.
PIN_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
CLK_COPIES = (("hold", 0), ("hold", 1), ("flip", 0), ("flip", 1))


def ramp(slew_ns: float) -> float:
    return slew_ns / 0.6


def _ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        f = line.split()
        if len(f) > 2 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            return f[2:]
    raise MissingInput(f"no subcircuit {cell} in {netlist}")


class Deck:
    def __init__(self, netlist: Path, corner: str, cell: str, bias: float):
        self.cell, self.pts, self.bias = cell, points(cell), bias
        self.c = CORNERS[corner]
        self.v = self.c.vdd
        self.ports = _ports(netlist, cell)
        self.lines = [f"* independent re-simulation of {cell} at {corner}",
                      f".lib cornerMOSlv.lib {self.c.model_section}", f".include {netlist}",
                      f".temp {self.c.temp}", ".option reltol=1e-4",
                      f"VSUP sup 0 {self.v}", "VGND gnd2 0 0", f"VBN bn 0 {bias}"]
        self.meas: list[str] = []
        self.keys: list[str] = []

    def inst(self, name: str, **conn: str) -> None:
        conn.setdefault("BIAS", "bn")
        conn.setdefault("VDD", "sup")
        conn.setdefault("VSS", "gnd2")
        self.lines.append(f"X{name} " + " ".join(conn[p] for p in self.ports) + f" {self.cell}")

    def pulse(self, name: str, node: str, v0: float, v1: float, at_ns: float, slew_ns: float,
              width_ns: float = 1000.0) -> None:
        """One pulse whose first 50% crossing is at at_ns and second at at_ns + width_ns."""
        r = ramp(slew_ns)
        self.lines.append(f"V{name} {node} 0 PULSE({v0} {v1} {at_ns - r / 2}n {r}n {r}n "
                          f"{width_ns - r}n 4000n)")

    def shaped(self, name: str, n1: str, n2: str, sign: int, at_ns: float, width_ns: float,
               slew_ns: float) -> None:
        """A PULSE of `sign` times the supply whose 50% crossings are at_ns and
        at_ns + width_ns, edges of the slope of slew_ns; narrower than the
        ramp, a triangle of that slope whose swing is cut short."""
        r = ramp(slew_ns)
        if width_ns >= r:
            depth, tr, pw = self.v, r, width_ns - r
        else:
            depth = self.v / 2 + width_ns * self.v / (2 * r)
            tr, pw = depth * r / self.v, 0.0
        # the 50% crossing lies r/2 after the start of an edge of this slope;
        # ngspice reads a PW of 0 as the run's length, so a triangle gets 0.01 ps
        start = at_ns - r / 2
        pw = max(pw, 1e-5)
        self.lines.append(f"V{name} {n1} {n2} PULSE(0 {sign * depth} {start}n {tr}n {tr}n {pw}n 4000n)")

    def two_pulses(self, name: str, node: str, first: tuple[float, float], second: tuple[float, float],
                   slew_ns: float) -> None:
        """Two positive clock pulses (50% start, width), as two PULSE sources in series."""
        self.shaped(f"{name}a", node, f"{node}_m", 1, first[0], first[1], slew_ns)
        self.shaped(f"{name}b", f"{node}_m", "0", 1, second[0], second[1], slew_ns)

    def m(self, key: str, text: str) -> None:
        self.meas.append(f"meas tran {key} {text}")
        self.keys.append(key)

    def text(self, stop_ns: float, ac: bool, tmax_ps: float = 5.0) -> str:
        body = self.lines + [".control", f"tran 1p {stop_ns}n 0 {tmax_ps:g}p"] + self.meas
        body += [f'echo "INDEP {k} $&{k}"' for k in self.keys]
        if ac:
            body.append("ac lin 1 100meg 100meg")
            for n in range(len(PIN_STATES)):
                body += [f"let cy{n} = imag(i(VYF{n}))", f'echo "INDEP cy{n} $&cy{n}"']
        return "\n".join(body + [".endc", ".end"]) + "\n"


def _trial(d: Deck, c: Copy) -> None:
    """One copy at separation or width c.x_ns, sampled by the clock edge at
    T_CLK1 + PERIOD, with its measurements."""
    v, p, n, x = d.v, d.pts, c.name, c.x_ns
    check = check_of(c.figure)
    sa = p.constraint_a_slew_ns if check in ("setup", "hold") else seqchar.DATA_SLEW_NS
    sc = p.constraint_slew_ns if check in ("setup", "hold") else \
        p.mpw_wide_slew_ns if c.figure.endswith("_wide") else p.mpw_slew_ns
    t2 = T_CLK1 + PERIOD
    node_a, node_c, node_q = f"a_{n}", f"c_{n}", f"q_{n}"
    old, new = v * (1 - c.new), v * c.new
    phase = seqchar.LONGEST_PHASE_NS
    if check == "setup":
        d.pulse(f"A_{n}", node_a, old, new, t2 - x, sa)
        d.two_pulses(f"C_{n}", node_c, (T_CLK1, 1.5), (t2, phase), sc)
    elif check == "hold":
        if c.kept:
            # A holds the value to store from the start (the first pulse stores
            # it too) and leaves it x after the edge
            d.pulse(f"A_{n}", node_a, new, old, t2 + x, sa)
        else:
            # A holds the value to store from T_DATA and leaves it x after the edge
            d.pulse(f"A_{n}", node_a, old, new, T_DATA, sa, t2 + x - T_DATA)
        d.two_pulses(f"C_{n}", node_c, (T_CLK1, 1.5), (t2, phase), sc)
    elif check == "mpw_high":
        d.pulse(f"A_{n}", node_a, old, new, T_DATA, sa)
        d.two_pulses(f"C_{n}", node_c, (T_CLK1, 1.5), (t2, x), sc)
    else:
        d.pulse(f"A_{n}", node_a, old, new, T_CLK1 + 1.5, sa)
        # high from T_CLK1 to the end of the phase after t2, low for x ending
        # at t2: a high pulse minus a low one
        d.shaped(f"C_{n}a", node_c, f"{node_c}_m", 1, T_CLK1, t2 + phase - T_CLK1, sc)
        d.shaped(f"C_{n}b", f"{node_c}_m", "0", -1, t2 - x, x, sc)
    d.inst(f"B_{n}", A=node_a, CLK=node_c, Q=node_q, Y=f"y_{n}")
    d.lines.append(f"CQ_{n} {node_q} 0 {seqchar.CONSTRAINT_LOAD_PF}p")
    d.lines.append(f"CY_{n} y_{n} 0 0.001p")
    end = t2 + (max(x, 0.0) if check == "mpw_high" else 0.0)
    h = v / 2
    d.m(f"old_{n}", f"find v({node_q}) at={t2 - 0.1}n")
    # Q's worst over the window: the least for a new 1, the greatest for a new 0
    d.m(f"val_{n}", f"{'min' if c.new else 'max'} v({node_q}) from={end + seqchar.CHECK_NS + 0.02}n "
                    f"to={window_end(check, x)}n")
    d.m(f"tq_{n}", f"when v({node_q})={h} td={t2 - 0.1}n cross=1")
    d.m(f"tc_{n}", f"when v({node_c})={h} td={t2 - 0.1}n rise=1")


def _references(d: Deck) -> None:
    """CLK->Q with a 3 ns setup, both edges, at the setup and hold point."""
    v, h = d.v, d.v / 2
    for new in (0, 1):
        d.pulse(f"AR{new}", f"ar{new}", v * (1 - new), v * new, T_CLK1 + PERIOD - 3.0,
                d.pts.constraint_slew_ns)
        d.two_pulses(f"CR{new}", f"cr{new}", (T_CLK1, 1.5), (T_CLK1 + PERIOD, 3.0), d.pts.constraint_slew_ns)
        d.inst(f"R{new}", A=f"ar{new}", CLK=f"cr{new}", Q=f"qr{new}", Y=f"yr{new}")
        d.lines += [f"CQR{new} qr{new} 0 {seqchar.CONSTRAINT_LOAD_PF}p", f"CYR{new} yr{new} 0 0.001p"]
        d.m(f"ref{new}_tq", f"when v(qr{new})={h} td={T_CLK1 + PERIOD - 0.1}n cross=1")
        d.m(f"ref{new}_tc", f"when v(cr{new})={h} td={T_CLK1 + PERIOD - 0.1}n rise=1")


def window_end(check: str, x_ns: float) -> float:
    """The end (ns) of the window where a copy's Q must hold the new value: the
    low phase after a high pulse of width x_ns, else CHECK_NS past the falling
    edge that ends the high phase after the sampling edge."""
    t2 = T_CLK1 + PERIOD
    if check == "mpw_high":
        return t2 + x_ns + seqchar.LONGEST_PHASE_NS
    return t2 + seqchar.LONGEST_PHASE_NS + seqchar.CHECK_NS


def boundary_deck(netlist: Path, corner: str, cell: str, trial_copies: list[Copy], bias: float) -> str:
    """A boundary run: the references and `trial_copies`."""
    d = Deck(netlist, corner, cell, bias)
    _references(d)
    for c in trial_copies:
        _trial(d, c)
    stop = max([window_end(check_of(c.figure), c.x_ns) for c in trial_copies]
               + [window_end("setup", 0.0)]) + 0.5
    return d.text(stop, False, BOUNDARY_TMAX_PS)


# The boundary runs' longest time step: the sources' corners are breakpoints,
# so every edge starts on time; within an edge ngspice's error control sets
# the step.
BOUNDARY_TMAX_PS = 20.0


FIXED_STOP_NS = 40.0


def fixed_deck(netlist: Path, corner: str, cell: str, bias: float) -> str:
    """The run of the copies measured once (_fixed) and Y's AC analysis."""
    d = Deck(netlist, corner, cell, bias)
    _fixed(d)
    return d.text(FIXED_STOP_NS, True)


def _fixed(d: Deck) -> None:
    """Copies run once: A->Y, CLK->Q, pin charges, BIAS step, Y AC, leakage."""
    v, h = d.v, d.v / 2
    lo, hi = 0.2 * v, 0.8 * v
    # A->Y at the last slew, first load; CLK low
    ra = ramp(d.pts.ay_slew_ns)
    t_ay = 3.0                          # past half the ramp, so that the PULSE starts after 0
    d.pulse("AY", "ay_s", 0, v, t_ay, d.pts.ay_slew_ns, 15.0)
    d.lines += ["VPAY ay_s ay 0"]
    d.inst("AY", A="ay", CLK="gnd2", Q="qay", Y="yay")
    d.lines += [f"CYAY yay 0 {d.pts.ay_load_pf}p", "CQAY qay 0 0.001p"]
    for k, t in (("ay_ta_r", f"when v(ay)={h} rise=1"), ("ay_ty_r", f"when v(yay)={h} rise=1"),
                 ("ay_ta_f", f"when v(ay)={h} fall=1"), ("ay_ty_f", f"when v(yay)={h} fall=1"),
                 ("ay_20r", f"when v(yay)={lo} rise=1"), ("ay_80r", f"when v(yay)={hi} rise=1"),
                 ("ay_80f", f"when v(yay)={hi} fall=1"), ("ay_20f", f"when v(yay)={lo} fall=1"),
                 ("ay_qr", f"integ i(VPAY) from=0.2n to={t_ay + ra + 7.0}n"),
                 ("ay_qf", f"integ i(VPAY) from={t_ay + ra + 7.0}n to={FIXED_STOP_NS - 0.1}n")):
        d.m(k, t)
    # CLK->Q: a pulse stores 0, A rises, a pulse stores 1, A falls, a pulse stores 0
    sc = d.pts.cq_slew_ns
    # A rises at 4 ns and falls at 18.5 ns, each while CLK is steady (the stated rule)
    d.pulse("ACQ", "acq", 0, v, 4.0, seqchar.DATA_SLEW_NS, 14.5)
    r = ramp(sc)
    d.lines.append(f"VCCQ cq_s 0 PULSE(0 {v} {2.0 - r / 2}n {r}n {r}n {3.0 - r}n 12n)")
    d.lines.append("VPCQ cq_s cq 0")
    d.inst("CQ", A="acq", CLK="cq", Q="qcq", Y="ycq")
    d.lines += [f"CQCQ qcq 0 {d.pts.cq_load_pf}p", "CYCQ ycq 0 0.001p"]
    # clock rises at 2, 14, 26 ns and falls 3 ns after each
    for k, t in (("cq_tc_r", f"when v(cq)={h} td=13n rise=1"), ("cq_tq_r", f"when v(qcq)={h} td=13n rise=1"),
                 ("cq_tc_f", f"when v(cq)={h} td=25n rise=1"), ("cq_tq_f", f"when v(qcq)={h} td=25n fall=1"),
                 ("cq_20r", f"when v(qcq)={lo} td=13n rise=1"), ("cq_80r", f"when v(qcq)={hi} td=13n rise=1"),
                 ("cq_80f", f"when v(qcq)={hi} td=25n fall=1"), ("cq_20f", f"when v(qcq)={lo} td=25n fall=1")):
        d.m(k, t)
    # A with CLK high: as the A->Y copy, CLK held at the supply
    d.pulse("AH", "ah_s", 0, v, t_ay, d.pts.ay_slew_ns, 15.0)
    d.lines += ["VPAH ah_s ah 0"]
    d.inst("AH", A="ah", CLK="sup", Q="qah", Y="yah")
    d.lines += [f"CYAH yah 0 {d.pts.ay_load_pf}p", "CQAH qah 0 0.001p"]
    d.m("ah_qr", f"integ i(VPAH) from=0.2n to={t_ay + ra + 7.0}n")
    d.m("ah_qf", f"integ i(VPAH) from={t_ay + ra + 7.0}n to={FIXED_STOP_NS - 0.1}n")
    # CLK in each state: four copies under one clock shape, rising at 2 and 16 ns
    # and falling at 7 and 21 ns; the charge of the second pulse is measured.
    # "hold" copies keep A at v; "flip" copies start at 1 - v, move A to v at
    # 11 ns (CLK low) and back at 18.5 ns (CLK high).
    rc, ra_d = ramp(d.pts.cap_clk_slew_ns), ramp(seqchar.DATA_SLEW_NS)
    win = rc / 2 + 0.3
    for kind, first in CLK_COPIES:
        n = f"{kind}{first}"
        d.lines.append(f"VCK{n} ck{n}_s 0 PULSE(0 {v} {2.0 - rc / 2}n {rc}n {rc}n {5.0 - rc}n 14n)")
        d.lines.append(f"VPK{n} ck{n}_s ck{n} 0")
        if kind == "hold":
            a = "sup" if first else "gnd2"
        else:
            a = f"ak{n}"
            d.pulse(f"AK{n}", a, v * (1 - first), v * first, 11.0, seqchar.DATA_SLEW_NS, 7.5)
        d.inst(f"K{n}", A=a, CLK=f"ck{n}", Q=f"qk{n}", Y=f"yk{n}")
        d.lines += [f"CQK{n} qk{n} 0 {d.pts.cq_load_pf}p", f"CYK{n} yk{n} 0 0.001p"]
        d.m(f"k{n}_qr", f"integ i(VPK{n}) from={16.0 - win}n to={16.0 + win}n")
        d.m(f"k{n}_qf", f"integ i(VPK{n}) from={21.0 - win}n to={21.0 + win}n")
        d.m(f"k{n}_before", f"find v(qk{n}) at=15.5n")
        d.m(f"k{n}_after", f"find v(qk{n}) at=23n")
    # BIAS: a 20 mV step into static copies, one per state of A and CLK
    level = {0: "gnd2", 1: "sup"}
    for s, (a, c) in enumerate(PIN_STATES):
        d.lines += [f"VBS{s} bs{s} 0 PWL(0 {d.bias} 12n {d.bias} 13n {d.bias + 0.02})",
                    f"VPB{s} bs{s} pb{s} 0"]
        d.inst(f"S{s}", A=level[a], BIAS=f"pb{s}", CLK=level[c], Q=f"qs{s}", Y=f"ys{s}")
        d.m(f"ib{s}", f"avg i(VPB{s}) from=5n to=10n")
        d.m(f"qb{s}", f"integ i(VPB{s}) from=11n to=25n")
        d.lines.append(f"VYF{s} yf{s} 0 DC {v if a else 0} AC 1")
        d.inst(f"F{s}", A=level[a], CLK=level[c], Q=f"qf{s}", Y=f"yf{s}")
    # leakage: a pulse stores q, then CLK and A take the state's levels; the
    # stated timing (seqchar): A's edge AFTER_NS after the last clock ramp, the
    # window LEAK_WAIT_NS after A's ramp, LEAK_AVG_NS long
    r = ramp(seqchar.DATA_SLEW_NS)
    for n, (a, c, q) in enumerate(STATES):
        t_clk = 1.0 if c else 2.0
        t_a = t_clk + r / 2 + seqchar.AFTER_NS + r / 2
        w0 = t_a + r / 2 + seqchar.LEAK_WAIT_NS
        d.lines.append(f"VDL{n} supl{n} 0 {v}")
        d.pulse(f"AL{n}", f"al{n}", v * q, v * a, t_a, seqchar.DATA_SLEW_NS)
        d.pulse(f"CL{n}", f"cl{n}", 0, v, 1.0, seqchar.DATA_SLEW_NS, 1000.0 if c else 1.0)
        d.inst(f"L{n}", A=f"al{n}", CLK=f"cl{n}", Q=f"ql{n}", Y=f"yl{n}", VDD=f"supl{n}")
        d.lines += [f"CQL{n} ql{n} 0 0.001p", f"CYL{n} yl{n} 0 0.001p"]
        d.m(f"il{n}", f"avg i(VDL{n}) from={w0}n to={w0 + seqchar.LEAK_AVG_NS}n")
        d.m(f"ql{n}", f"find v(ql{n}) at={w0 + seqchar.LEAK_AVG_NS}n")


def parse(out: str) -> dict[str, float | None]:
    """`INDEP key value` lines; a measurement ngspice could not make is None."""
    got: dict[str, float | None] = {}
    for line in out.splitlines():
        f = line.split()
        if not f or f[0] != "INDEP":
            continue
        if len(f) == 2:
            got[f[1]] = None
            continue
        if len(f) != 3 or f[1] in got:
            raise ValueError(f"unparsed or repeated line {line!r}")
        got[f[1]] = float(f[2])
    return got


def run(deck: str, work: Path) -> dict[str, float | None]:
    out = indep_ngspice.run(deck, work, "indep")
    # the only errors allowed are crossings that a failing trial, or a copy
    # whose Q keeps its value, does not make
    for line in out.splitlines():
        if "rror" in line and "out of interval" not in line and "no such variable" not in line \
                and "meas" not in line.lower():
            raise RuntimeError(f"independent ngspice run: {line}; see {work / 'indep.log'}")
    return parse(out)


def trial_passes(c: Copy, r: dict, vdd: float) -> bool:
    """The stated rule: Q held the prior value (c.prior) before the edge, stays
    within VALID of the new rail over the window, and (setup, hold, where Q
    changes at the edge) its CLK->Q is at most the
    reference's (of the same run) plus PUSHOUT of it or PUSHOUT_MIN_NS,
    whichever is more."""
    n, new = c.name, c.new
    old = r[f"old_{n}"]
    if old is None or not (old > (1 - seqchar.VALID) * vdd if c.prior else old < seqchar.VALID * vdd):
        raise RuntimeError(f"{n}: Q {old} V before the sampling edge")
    val = r[f"val_{n}"]
    if val is None or not (val > (1 - seqchar.VALID) * vdd if new else val < seqchar.VALID * vdd):
        return False
    if c.figure.startswith("mpw") or c.kept:
        return True
    tq, tc = r[f"tq_{n}"], r[f"tc_{n}"]
    rq, rc = r[f"ref{new}_tq"], r[f"ref{new}_tc"]
    if tq is None or tc is None or rq is None or rc is None:
        raise RuntimeError(f"{n}: Q right but no crossing of it or of its reference")
    ref = rq - rc
    return tq - tc <= ref + max(abs(ref) * seqchar.PUSHOUT, seqchar.PUSHOUT_MIN_NS * 1e-9)


def clk_states(f: dict[str, float | None], vdd: float) -> dict[str, dict[str, float]]:
    """CLK's charge over the second pulse of each copy of CLK_COPIES, over the
    supply (pF), by edge and state (A, Q before the edge); Q must have held
    what the pulses store."""
    out: dict[str, dict[str, float]] = {"rise": {}, "fall": {}}
    for kind, first in CLK_COPIES:
        n = f"{kind}{first}"
        old, new = (first, first) if kind == "hold" else (1 - first, first)
        for key, want in ((f"k{n}_before", old), (f"k{n}_after", new)):
            if abs(f[key] - want * vdd) > 0.1 * vdd:
                raise RuntimeError(f"CLK copy {n}: Q {f[key]} V, {want} expected")
        a_fall = first if kind == "hold" else 1 - first
        out["rise"][pincap.when(A=first, Q=old)] = f[f"k{n}_qr"] / vdd * 1e12
        out["fall"][pincap.when(A=a_fall, Q=new)] = -f[f"k{n}_qf"] / vdd * 1e12
    return out


def _measured(f: dict[str, float | None], corner: str) -> dict:
    """The figures of the copies measured once, in Liberty units (ns, pF, pW).
    A pin capacitance in several states is given as "<figure>_states"
    ({state: pF}) and as "<figure>", the greatest of them."""
    vdd = CORNERS[corner].vdd
    need = (["ay_ta_r", "ay_ty_r", "cq_tq_r", "cq_tq_f", "ah_qr", "ah_qf"]
            + [f"cy{n}" for n in range(len(PIN_STATES))] + [f"il{n}" for n in range(8)]
            + [f"k{k}{v}_{x}" for k, v in CLK_COPIES for x in ("qr", "qf", "before", "after")])
    missing = [k for k in need if f.get(k) is None]
    if missing:
        raise RuntimeError(f"{corner}: no value for {missing}")
    for n, (a, c, q) in enumerate(STATES):
        if (f[f"ql{n}"] > vdd / 2) != bool(q):
            raise RuntimeError(f"{corner}: leakage state {n} lost Q")
    w = 2 * math.pi * 1e8
    clk = clk_states(f, vdd)
    pin_names = [pincap.when(A=a, CLK=c) for a, c in PIN_STATES]
    states = {
        "a_rise_cap": {"!CLK": f["ay_qr"] / vdd * 1e12, "CLK": f["ah_qr"] / vdd * 1e12},
        "a_fall_cap": {"!CLK": -f["ay_qf"] / vdd * 1e12, "CLK": -f["ah_qf"] / vdd * 1e12},
        "clk_rise_cap": clk["rise"], "clk_fall_cap": clk["fall"],
        "bias_cap": {nm: (f[f"qb{s}"] - f[f"ib{s}"] * 14e-9) / 0.02 * 1e12 for s, nm in enumerate(pin_names)},
        "y_cap": {nm: -f[f"cy{s}"] / w * 1e12 for s, nm in enumerate(pin_names)},
    }
    out = {
        "ay_cell_rise": (f["ay_ty_r"] - f["ay_ta_r"]) * 1e9,
        "ay_cell_fall": (f["ay_ty_f"] - f["ay_ta_f"]) * 1e9,
        "ay_rise_transition": (f["ay_80r"] - f["ay_20r"]) * 1e9,
        "ay_fall_transition": (f["ay_20f"] - f["ay_80f"]) * 1e9,
        "cq_cell_rise": (f["cq_tq_r"] - f["cq_tc_r"]) * 1e9,
        "cq_cell_fall": (f["cq_tq_f"] - f["cq_tc_f"]) * 1e9,
        "cq_rise_transition": (f["cq_80r"] - f["cq_20r"]) * 1e9,
        "cq_fall_transition": (f["cq_20f"] - f["cq_80f"]) * 1e9,
    }
    for figure, by_state in states.items():
        out[f"{figure}_states"] = by_state
        out[figure] = max(by_state.values())
    for n, st in enumerate(STATES):
        out["leak_" + seqchar.when(*st)] = -f[f"il{n}"] * vdd * 1e12
    return out


RUNS = ("fixed",) + SIDES


def simulate(netlist: Path, corner: str, work: Path, cell: str, entries: dict[str, float],
             bias: float) -> dict:
    """The three runs of one corner (RUNS: the measured copies, the upper and
    the lower boundary run), side by side, BIAS held at `bias` (V), the
    boundary runs at `entries` ({figure: entry (ns)} of every BOUNDED figure).  Returns
    {"measured": {figure: value} (ns, pF, pW), "trials": {stored-value key:
    [[value (ns), passed], ...]}}."""
    vdd = CORNERS[corner].vdd
    side_copies = {side: copies(entries, side) for side in SIDES}
    decks = {"fixed": fixed_deck(netlist, corner, cell, bias)}
    decks |= {side: boundary_deck(netlist, corner, cell, side_copies[side], bias) for side in SIDES}
    with ThreadPoolExecutor(len(RUNS)) as ex:
        results = dict(zip(RUNS, ex.map(lambda name: run(decks[name], work / name), RUNS)))
    trials: dict[str, list] = {}
    for side in SIDES:
        for c in side_copies[side]:
            trials.setdefault(c.key, []).append([c.x_ns, trial_passes(c, results[side], vdd)])
    return {"measured": _measured(results["fixed"], corner), "trials": trials}
