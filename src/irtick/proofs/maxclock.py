"""The highest clock of a TDC tap: the shortest clock period at which the tap
still samples correctly, found by a bisection on ngspice runs of its extracted
netlist.  The same measure for irt_tdctap_1 and for a tap of the kit's cells
(sg13g2_buf_1 driving sg13g2_dfrbp_1's D, RESET_B tied high).

The proof has two shapes:
- `measure` / `measure_all`: the full search, run by `irtick maxclock`, which
  writes the report section (irtick.proofs.maxreport);
- `check_boundary`: for each row of the report (a tap at a bias point and a
  corner), one trial at the reported shortest passing period must pass and one
  at the reported first failing period must fail, each with the phase
  calibrated as the search calibrates it; the tests call it.

The phase: each bit is centred on its CLK rising edge at the tap's output Y
(the stage's output: the kit flop's D itself; in irt_tdctap_1 the sibling of
the flop's D, both driven from N1 by the same inverter).  A's edges are placed
so that Y's 50% crossings fall halfway between CLK rising edges: each rising
edge of A comes earlier by the tap's A-to-Y delay of a rising edge, each
falling edge by that of a falling edge, both measured first at the same
corner, loads and BIAS with isolated edges (`calibrate`, CAL_PERIOD_PS).  The
stage's own delay, a delay line's resolution and a latency of the tap, then
stays out of the sampling window; the flop's clocking and the stage's ability
to pass a bit one period long are what the figure measures.

One trial at period T (one ngspice session, `deck`):
- CLK: an ideal clock of period T, 50% duty at the 50% level, linear edges of
  RAMP_PS (0-100%); its 50% rising crossings at t_k = lead + T + k*T,
  k = 0..CYCLES-1, where lead is the longer of the two A-to-Y delays (so that
  A's first edge comes after time 0);
- A: data toggling every cycle (1, 0, 1, ...), linear edges of RAMP_PS, placed
  as above for the bit `expected(k)` at t_k.  A period whose A pulses would be
  shorter than one edge (the rise and fall delays differ by nearly T) leaves no
  room for the phase: the trial fails without a run;
- Y drives A of a second copy of the same tap (same CLK and BIAS); Q carries
  Q_LOAD_FF, and so do the second tap's Q and Y;
- Q is read at the end of each cycle, when CLK starts its next rise
  (t_{k+1} - RAMP_PS/2): `IRT mc k v` lines.

`verdict` passes a trial when every read lies within SETTLE_BAND * VDD of the
expected rail.  A read on the wrong side of VDD/2 is a wrong bit; one on the
right side but outside the band is a Q that did not settle in the cycle.

The search (`search`), a fixed count of trials:
1. The bracket starts from the Liberty (`liberty_bracket`): the lower bound is
   twice the longer of the flop's least CLK high and low pulses
   (min_pulse_width at CLK slew PULSE_SLEW_NS; irt_tdctap_1's committed
   Liberty at the nominal bias, sg13g2_dfrbp_1's in the kit's Liberty of the
   corner): with a 50% duty, a shorter period gives one clock phase less than
   the Liberty allows.  The upper bound is MULTIPLE times the lower one.
2. The lower bound must fail and the upper one pass (each is tried).  If not,
   the bracket moves, at most WIDENINGS times in all: a passing lower bound
   becomes the upper bound over half of it; a failing upper bound becomes the
   lower bound under twice it.  A bracket still not found fails (NoBoundary).
3. STEPS halvings of the bracket.  Its passing end is rounded up and its
   failing end down to ROUND_PS; those are the reported figures, at most
   RESOLUTION_PS apart (else TooCoarse), and `measure` runs each again: the
   one must pass and the other fail.
The widest bracket the rule reaches is 8 times the lower bound (two doublings
of the upper one); at STEPS halvings that keeps the figures within
RESOLUTION_PS for lower bounds up to about 500 ps.  The search assumes one
boundary in the bracket.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import kit, parallel
from ..corners import CORNERS, NOMINAL_BIAS, Corner
from ..signoff import lvs, pex
from ..char import bench, sim

# --------------------------------------------------------------------------- definition
CYCLES = 96                  # sampled clock edges a trial
RAMP_PS = 20.0               # 0-100% edge of CLK and of A (20-80%: 12 ps)
Q_LOAD_FF = 5.0              # on Q, and on the second tap's Q and Y
SETTLE_BAND = 0.10           # a read within this fraction of VDD of its rail
TMAX_PS = 2.0
# Calibration of the phase: A toggles with this period (edges 2 ns apart), and
# the A-to-Y delays of its CAL_EDGE-th rising and falling edges are taken.
CAL_PERIOD_PS = 4000.0
CAL_CYCLES = 4
CAL_EDGE = 2
# The search (module docstring): the bracket from the Liberty, how far it may
# move, the fixed count of halvings, and the figures' grid and resolution.
PULSE_SLEW_NS = 0.0186       # CLK slew of the least pulses read (both Liberty files have it)
MULTIPLE = 4.0               # upper bound over lower bound
WIDENINGS = 2                # moves of the bracket at most
STEPS = 12                   # halvings
ROUND_PS = 0.01              # the reported periods: passing end up, failing end down to this
RESOLUTION_PS = 1.0          # the reported periods at most this far apart
# The bias points of irt_tdctap_1's measure: the nominal bias of its Liberty,
# and BIAS tied to VDD, where the starved stage is at its fastest (the highest
# toggle rate the tap reaches).  The kit tap has no BIAS (its points: None).
BIAS_POINTS = ("nominal", "vdd")

OUR_CELL = "irt_tdctap_1"
OUR_PORTS = ("A", "BIAS", "CLK", "Q", "Y", "VDD", "VSS")
KIT_BUF, KIT_FLOP = "sg13g2_buf_1", "sg13g2_dfrbp_1"
KIT_PORTS = {KIT_BUF: ("A", "X", "VDD", "VSS"),
             KIT_FLOP: ("CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS")}
# ports of the wrapper subcircuit that both taps are given in the deck
TAP_PORTS = ("A", "CLK", "BIAS", "Q", "Y", "VDD", "VSS")


class MaxclockFailed(kit.MissingInput):
    """The measure could not be made or does not hold (bounds not bracketing,
    figures too far apart or not confirmed, missing input)."""


# --------------------------------------------------------------------------- taps
@dataclass(frozen=True)
class Tap:
    """A tap as a wrapper subcircuit `name` with ports TAP_PORTS."""
    name: str                    # "irt_tdctap_1" or "kit"
    includes: tuple[Path, ...]   # extracted netlists
    body: tuple[str, ...]        # instance lines of the wrapper
    note: str = ""               # how the netlist was made

    def subckt(self) -> list[str]:
        return [f".SUBCKT tap_{self.name} " + " ".join(TAP_PORTS), *self.body, ".ENDS"]


def _ordered(dut: bench.Dut, conn: dict[str, str]) -> str:
    return " ".join(conn[p] for p in dut.ports)


def our_tap(netlist: Path, note: str = "") -> Tap:
    dut = bench.Dut.from_netlist(netlist, OUR_CELL, OUR_PORTS)
    conn = {p: p for p in OUR_PORTS}
    return Tap(OUR_CELL, (dut.netlist,), (f"Xt {_ordered(dut, conn)} {OUR_CELL}",), note)


def kit_tap(buf: Path, flop: Path, note: str = "") -> Tap:
    """sg13g2_buf_1 from A to Y, and Y into sg13g2_dfrbp_1's D; RESET_B at VDD;
    Q_N left to the flop's own wiring.  BIAS is not used."""
    b = bench.Dut.from_netlist(buf, KIT_BUF, KIT_PORTS[KIT_BUF])
    f = bench.Dut.from_netlist(flop, KIT_FLOP, KIT_PORTS[KIT_FLOP])
    lines = (f"Xb {_ordered(b, {'A': 'A', 'X': 'Y', 'VDD': 'VDD', 'VSS': 'VSS'})} {KIT_BUF}",
             f"Xf {_ordered(f, {'CLK': 'CLK', 'D': 'Y', 'Q': 'Q', 'Q_N': 'qn', 'RESET_B': 'VDD', 'VDD': 'VDD', 'VSS': 'VSS'})} {KIT_FLOP}")
    return Tap("kit", (b.netlist, f.netlist), lines, note)


def extract_kit(work: Path) -> tuple[Tap, dict[str, lvs.LvsResult]]:
    """Each kit cell extracted on its own from the kit's GDS (read from $PDK_ROOT,
    written nowhere else), with the same klayout-pex run irtick uses for its own
    cells; each cell's kit LVS against the kit CDL comes back as a sanity check."""
    gds, cdl = kit.stdcell("gds"), kit.stdcell("cdl")
    nets, checks = {}, {}
    for cell in (KIT_BUF, KIT_FLOP):
        nets[cell] = pex.extract(gds, cell, cdl, work / "pex" / cell)
        checks[cell] = lvs.run(gds, cdl, cell, work / "lvs" / cell)
        if not checks[cell].match:
            raise MaxclockFailed(f"kit LVS of the extracted {cell}: {checks[cell].problems}")
    note = ("each kit cell extracted on its own from the kit GDS (klayout-pex 2.5D, "
            "irtick.signoff.pex.extract) and wired in the deck")
    return kit_tap(nets[KIT_BUF], nets[KIT_FLOP], note), checks


def extract_ours(work: Path) -> Tap:
    from ..char.liberty_run import extract
    dut, _area = extract(OUR_CELL, work)
    return our_tap(dut.netlist, "drawn by irtick and extracted as `irtick char` extracts it")


# --------------------------------------------------------------------------- the deck
def expected(k: int) -> int:
    """The bit centred on clock edge k (data toggling every cycle, 1 first)."""
    return 1 - k % 2


@dataclass(frozen=True)
class Phase:
    """A-to-Y delays (ps) of a rising and a falling edge of A: how much earlier
    than Y's crossing each edge of A is placed."""
    rise_ps: float
    fall_ps: float

    @property
    def lead_ps(self) -> float:
        """The clock starts this much later, so that A's first edge is after 0."""
        return max(self.rise_ps, self.fall_ps, 0.0)

    def before(self, bit: int) -> float:
        """How much earlier than Y's crossing A's edge to `bit` is placed."""
        return self.rise_ps if bit else self.fall_ps


AT_A = Phase(0.0, 0.0)          # the bit centred at A (the calibration runs so)


def edge_ps(period_ps: float, k: int, lead_ps: float = 0.0) -> float:
    """50% crossing of CLK's rising edge k."""
    return lead_ps + period_ps * (k + 1)


def read_ps(period_ps: float, k: int, lead_ps: float = 0.0) -> float:
    """When Q is read for edge k: the start of the next CLK rise."""
    return edge_ps(period_ps, k + 1, lead_ps) - RAMP_PS / 2


def _g(v: float) -> str:
    return f"{v:.9g}"


class NoRoom(MaxclockFailed):
    """A's edges for the phase overlap at this period."""


def a_crossings_ps(period_ps: float, phase: Phase, cycles: int = CYCLES) -> list[tuple[float, int]]:
    """(50% crossing, new bit) of each edge of A: from bit k to bit k+1 where Y
    must cross, halfway between CLK edges k and k+1, less the phase's delay."""
    out = []
    for k in range(cycles):
        y = edge_ps(period_ps, k, phase.lead_ps) + period_ps / 2
        new = expected(k + 1)
        out.append((y - phase.before(new), new))
    for (t0, _), (t1, _) in zip(out, out[1:]):
        if t1 - t0 < RAMP_PS:
            raise NoRoom(f"A edges {t1 - t0:.1f} ps apart at period {period_ps} ps: "
                         f"no room for {RAMP_PS:g} ps edges")
    return out


def _a_pwl(vdd: float, period_ps: float, phase: Phase, cycles: int) -> str:
    r = RAMP_PS / 2
    pts = [(0.0, vdd * expected(0))]
    for t, new in a_crossings_ps(period_ps, phase, cycles):
        pts += [(t - r, vdd * (1 - new)), (t + r, vdd * new)]
    return "pwl(" + " ".join(f"{_g(t * 1e-12)} {_g(v)}" for t, v in pts) + ")"


def _circuit(tap: Tap, corner: Corner, period_ps: float, bias: float, phase: Phase,
             cycles: int, title: str) -> list[str]:
    vdd, T, r = corner.vdd, period_ps * 1e-12, RAMP_PS * 1e-12
    t0 = edge_ps(period_ps, 0, phase.lead_ps) * 1e-12
    return [f"* irtick maxclock: tap {tap.name} {corner.lib_suffix} period {period_ps} ps {title}",
            f".lib cornerMOSlv.lib {corner.model_section}",
            *[f".include {p}" for p in tap.includes],
            f".temp {_g(corner.temp)}",
            f".option reltol={_g(bench.RELTOL)} trtol={_g(bench.TRTOL)}",
            *tap.subckt(),
            f"Vvdd vdd 0 {_g(vdd)}", "Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}",
            f"Vclk clk 0 pulse(0 {_g(vdd)} {_g(t0 - r / 2)} {_g(r)} {_g(r)} {_g(T / 2 - r)} {_g(T)})",
            f"Va a 0 {_a_pwl(vdd, period_ps, phase, cycles)}",
            f"Xdut a clk bias q y vdd vss tap_{tap.name}",
            f"Xnext y clk bias q2 y2 vdd vss tap_{tap.name}",
            f"Cq q 0 {_g(Q_LOAD_FF * 1e-15)}", f"Cq2 q2 0 {_g(Q_LOAD_FF * 1e-15)}",
            f"Cy2 y2 0 {_g(Q_LOAD_FF * 1e-15)}"]


def deck(tap: Tap, corner: Corner, period_ps: float, bias: float = NOMINAL_BIAS,
         phase: Phase = AT_A, waves: str | None = None) -> str:
    """One trial with A's edges placed for `phase`.  `waves`: file for
    v(clk) v(a) v(y) v(q)."""
    if period_ps <= 2 * RAMP_PS:
        raise MaxclockFailed(f"period {period_ps} ps leaves no flat part between {RAMP_PS} ps edges")
    stop = read_ps(period_ps, CYCLES - 1, phase.lead_ps) * 1e-12 + period_ps * 1e-12 / 2
    L = _circuit(tap, corner, period_ps, bias, phase, CYCLES, "trial")
    L += [".control", f"tran 1p {_g(stop)} 0 {_g(TMAX_PS * 1e-12)}"]
    for k in range(CYCLES):
        L += [f"meas tran q{k} find v(q) at={_g(read_ps(period_ps, k, phase.lead_ps) * 1e-12)}",
              f"echo \"IRT mc {k} $&q{k}\""]
    if waves:
        L += ["set wr_singlescale", f"wrdata {waves} v(clk) v(a) v(y) v(q)"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def calibration_deck(tap: Tap, corner: Corner, bias: float = NOMINAL_BIAS) -> str:
    """A toggling with CAL_PERIOD_PS, the bit centred at A; the A-to-Y delay of
    A's CAL_EDGE-th rising and falling edges: `IRT cal <rise> <fall>` (s)."""
    mid = corner.vdd / 2
    stop = edge_ps(CAL_PERIOD_PS, CAL_CYCLES) * 1e-12
    L = _circuit(tap, corner, CAL_PERIOD_PS, bias, AT_A, CAL_CYCLES, "calibration")
    L += [".control", f"tran 1p {_g(stop)} 0 {_g(TMAX_PS * 1e-12)}",
          f"meas tran dr trig v(a) val={_g(mid)} rise={CAL_EDGE} targ v(y) val={_g(mid)} rise={CAL_EDGE}",
          f"meas tran df trig v(a) val={_g(mid)} fall={CAL_EDGE} targ v(y) val={_g(mid)} fall={CAL_EDGE}",
          "echo \"IRT cal $&dr $&df\"", ".endc", ".end"]
    return "\n".join(L) + "\n"


def parse_calibration(out: str) -> Phase:
    rows = sim.records(out, "cal", 2)
    if len(rows) != 1:
        raise sim.SimFailed(f"{len(rows)} calibration lines, one expected")
    rise, fall = (sim.number(x) * 1e12 for x in rows[0])
    if not (0 < rise < CAL_PERIOD_PS / 2 and 0 < fall < CAL_PERIOD_PS / 2):
        raise sim.SimFailed(f"A-to-Y delays {rise:.1f} / {fall:.1f} ps outside (0, {CAL_PERIOD_PS / 2:g})")
    return Phase(round(rise, 1), round(fall, 1))


def calibrate(tap: Tap, corner: Corner, work: Path, bias: float = NOMINAL_BIAS) -> Phase:
    return parse_calibration(sim.run(calibration_deck(tap, corner, bias), work, "calibration"))


# --------------------------------------------------------------------------- verdict
@dataclass(frozen=True)
class Failure:
    cycle: int
    kind: str            # "wrong bit", "not settled" or "no room for A's edges"
    volts: float | None  # Q at the read; None when the trial was not run

    def __str__(self) -> str:
        if self.volts is None:
            return self.kind
        return f"{self.kind} at cycle {self.cycle} (Q {self.volts:.3f} V)"


def parse(out: str) -> list[float]:
    """Q at each of the CYCLES reads; a missing, repeated or garbled line fails."""
    return [sim.number(f[0]) for f in sim.indexed_records(out, "mc", 2, CYCLES, "cycle")]


def verdict(volts: list[float], vdd: float) -> Failure | None:
    """The first read that fails, or None when every read passes."""
    if len(volts) != CYCLES:
        raise sim.SimFailed(f"{len(volts)} reads of Q, {CYCLES} expected")
    for k, v in enumerate(volts):
        want = expected(k) * vdd
        if (v > vdd / 2) != (want > vdd / 2):
            return Failure(k, "wrong bit", v)
        if abs(v - want) > SETTLE_BAND * vdd:
            return Failure(k, "not settled", v)
    return None


# --------------------------------------------------------------------------- the search
class NoBoundary(MaxclockFailed):
    """The bounds do not bracket a pass/fail boundary, even after moving."""


class TooCoarse(MaxclockFailed):
    """The reported periods lie further apart than RESOLUTION_PS."""


def start_from_pulses(high_ns: float, low_ns: float, multiple: float = MULTIPLE) -> tuple[float, float]:
    """The starting bracket (ps) from a flop's least CLK high and low pulses
    (ns): twice the longer of the two, rounded down to ROUND_PS, and `multiple`
    times that."""
    if not (high_ns > 0 and low_ns > 0):
        raise MaxclockFailed(f"least CLK pulses {high_ns} / {low_ns} ns: both must be positive")
    lo = round_down(2 * max(high_ns, low_ns) * 1e3)
    return lo, round_up(multiple * lo)


def liberty_bracket(tap_name: str, corner_name: str) -> tuple[float, float]:
    """The starting bracket of a tap at a corner, from the least CLK pulses of
    its flop in the Liberty (irt_tdctap_1's committed file at the nominal bias;
    sg13g2_dfrbp_1's in the kit's file of the corner) at CLK slew PULSE_SLEW_NS."""
    from . import tapcosts
    try:
        if tap_name == OUR_CELL:
            pulses = tapcosts.ours(corner_name).pulse_ns
        elif tap_name == "kit":
            pulses = tapcosts.kit_tap(corner_name).pulse_ns
        else:
            raise MaxclockFailed(f"no Liberty for a tap named {tap_name!r}")
    except KeyError as e:
        raise MaxclockFailed(f"no Liberty of {tap_name} at corner {corner_name!r}: {e}") from e
    if tapcosts.PULSE_SLEW_NS != PULSE_SLEW_NS:
        raise MaxclockFailed(f"least pulses read at CLK slew {tapcosts.PULSE_SLEW_NS} ns, "
                             f"{PULSE_SLEW_NS} ns expected")
    return start_from_pulses(*pulses)


def round_up(ps: float) -> float:
    """Up to the ROUND_PS grid (a value on the grid, give or take float error, stays)."""
    return round(math.ceil(ps / ROUND_PS - 1e-6) * ROUND_PS, 6)


def round_down(ps: float) -> float:
    return round(math.floor(ps / ROUND_PS + 1e-6) * ROUND_PS, 6)


def gap_problem(shortest_ps: float, first_fail_ps: float) -> str | None:
    """Reported periods must have the passing one above the failing one by at
    most RESOLUTION_PS."""
    gap = shortest_ps - first_fail_ps
    if not gap > 0:
        return (f"shortest passing period {shortest_ps:g} ps not above the first failing "
                f"one {first_fail_ps:g} ps")
    if gap > RESOLUTION_PS + 1e-9:
        return (f"shortest passing {shortest_ps:g} ps and first failing {first_fail_ps:g} ps "
                f"are {gap:g} ps apart, more than {RESOLUTION_PS:g} ps")
    return None


def bracket(passes: Callable[[float], bool], lo: float, hi: float,
            widenings: int = WIDENINGS) -> tuple[float, float, int]:
    """(failing lo, passing hi, moves made): both ends are tried; a passing lo
    becomes hi over lo / 2, a failing hi becomes lo under 2 * hi, at most
    `widenings` moves in all."""
    if not 0 < lo < hi:
        raise NoBoundary(f"lower bound {lo} ps not above 0 and below the upper bound {hi} ps")
    lo_passes, hi_passes = passes(lo), passes(hi)
    if lo_passes and not hi_passes:
        raise NoBoundary(f"passes at the lower bound {lo} ps and fails at the upper one {hi} ps")
    moves = 0
    while lo_passes or not hi_passes:
        if moves == widenings:
            side = f"passes at the lower bound {lo} ps" if lo_passes else f"fails at the upper bound {hi} ps"
            raise NoBoundary(f"{side} after {moves} moves of the bracket")
        moves += 1
        if lo_passes:
            lo, hi = lo / 2, lo
            lo_passes = passes(lo)
        else:
            lo, hi = hi, hi * 2
            hi_passes = passes(hi)
    return lo, hi, moves


def bisect(passes: Callable[[float], bool], lo: float, hi: float,
           steps: int = STEPS) -> tuple[float, float]:
    """(passing end, failing end) after `steps` halvings of [lo, hi], where lo
    fails and hi passes (already tried)."""
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi, lo


@dataclass(frozen=True)
class Search:
    start: tuple[float, float]        # the bracket from the Liberty (ps)
    bracket: tuple[float, float]      # the bracket searched: failing lo, passing hi
    moves: int                        # how often the bracket moved
    ends: tuple[float, float]         # passing, failing end after STEPS halvings
    shortest_ps: float                # the passing end rounded up to ROUND_PS
    first_fail_ps: float              # the failing end rounded down


def search(passes: Callable[[float], bool], lo: float, hi: float) -> Search:
    """The search of the module docstring on a pass/fail function of the period."""
    blo, bhi, moves = bracket(passes, lo, hi)
    best, worst = bisect(passes, blo, bhi)
    shortest, first_fail = round_up(best), round_down(worst)
    bad = gap_problem(shortest, first_fail)
    if bad:
        raise TooCoarse(f"{bad} after {STEPS} halvings of [{blo:g}, {bhi:g}] ps")
    return Search((lo, hi), (blo, bhi), moves, (best, worst), shortest, first_fail)


# --------------------------------------------------------------------------- one tap, one corner
@dataclass
class Trial:
    period_ps: float
    failure: Failure | None
    volts: list[float]

    @property
    def passed(self) -> bool:
        return self.failure is None


def trial_name(period_ps: float) -> str:
    """The deck's file name for a period: distinct for periods 1e-6 ps apart."""
    return "p" + f"{period_ps:.6f}".rstrip("0").rstrip(".")


def trial(tap: Tap, corner: Corner, period_ps: float, work: Path, bias: float = NOMINAL_BIAS,
          phase: Phase = AT_A, waves: bool = False) -> Trial:
    name = trial_name(period_ps)
    wfile = f"{name}.waves" if waves else None
    try:
        text = deck(tap, corner, period_ps, bias, phase, wfile)
    except NoRoom as e:
        return Trial(period_ps, Failure(0, f"no room for A's edges ({e})", None), [])
    out = sim.run(text, work, name)
    volts = parse(out)
    return Trial(period_ps, verdict(volts, corner.vdd), volts)


@dataclass
class Limit:
    """What the waveforms say at one period (ps, from the 50% crossings)."""
    stage_ps: float          # A to Y, the longest
    slack_ps: float          # CLK edge minus the Y crossing of its bit, the least
    clk_q_ps: float | None   # CLK edge to Q crossing, the longest; None if Q missed one


@dataclass
class Measure:
    tap: str
    corner: str
    bias_point: str | None
    shortest_ps: float
    first_fail_ps: float
    fail: Failure
    trials: list[Trial] = field(default_factory=list)
    phase: Phase | None = None
    at_pass: Limit | None = None
    at_fail: Limit | None = None
    searched: Search | None = None     # how the figures were found


def crossings(t: list[float], v: list[float], level: float) -> list[float]:
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i])
    return out


def read_waves(path: Path) -> dict[str, list[float]]:
    cols: dict[str, list[float]] = {k: [] for k in ("t", "clk", "a", "y", "q")}
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if len(f) != 5:
            continue
        try:
            vals = [float(x) for x in f]
        except ValueError:
            continue
        for k, x in zip(cols, vals):
            cols[k].append(x)
    if not cols["t"]:
        raise sim.SimFailed(f"no waveform rows in {path}")
    return cols


def limit(waves: Path, period_ps: float, vdd: float, lead_ps: float = 0.0) -> Limit:
    w = read_waves(waves)
    ps = [x * 1e12 for x in w["t"]]
    ca, cy, cq = (crossings(ps, w[n], vdd / 2) for n in ("a", "y", "q"))
    # every A edge but those in the last cycle, where Y may not follow before the end
    last = edge_ps(period_ps, CYCLES - 1, lead_ps)
    stage = [min((y - a for y in cy if y >= a), default=float("inf")) for a in ca if a < last]
    slack, clkq = [], []
    for k in range(1, CYCLES):
        e = edge_ps(period_ps, k, lead_ps)
        before = [y for y in cy if y <= e]
        slack.append(e - before[-1] if before else float("-inf"))
        after = [q for q in cq if e <= q <= read_ps(period_ps, k, lead_ps)]
        clkq.append(after[0] - e if after else None)
    return Limit(max(stage), min(slack), None if None in clkq else max(clkq))


def bias_volts(point: str | None, corner: Corner) -> float:
    """BIAS of a bias point (the kit tap's deck carries the nominal bias, unused)."""
    if point in (None, "nominal"):
        return NOMINAL_BIAS
    if point == "vdd":
        return corner.vdd
    raise MaxclockFailed(f"unknown bias point {point!r}")


def bias_points(tap: Tap) -> tuple[str | None, ...]:
    return BIAS_POINTS if tap.name == OUR_CELL else (None,)


def measure(tap: Tap, corner: Corner, work: Path, bias_point: str | None = "nominal",
            diagnose: bool = True, start: tuple[float, float] | None = None) -> Measure:
    """The search for one tap at one bias point and corner (`start`: the
    bracket, by default `liberty_bracket`).  The two reported periods are run
    again (with waveforms when `diagnose`): the shortest passing one must pass
    and the first failing one fail, else MaxclockFailed."""
    bias = bias_volts(bias_point, corner)
    if start is None:
        start = liberty_bracket(tap.name, corner.name)
    phase = calibrate(tap, corner, work, bias)
    trials: dict[float, Trial] = {}

    def passes(p: float) -> bool:
        trials[p] = trial(tap, corner, p, work, bias, phase)
        return trials[p].passed

    s = search(passes, *start)
    report = work / "report"
    at_best = trial(tap, corner, s.shortest_ps, report, bias, phase, waves=diagnose)
    at_worst = trial(tap, corner, s.first_fail_ps, report, bias, phase, waves=diagnose)
    # the same verdict as the tests' boundary check of a report row
    row = Row(tap.name, bias_point, corner.name, s.shortest_ps, s.first_fail_ps)
    bad = Boundary(row, phase, at_best, at_worst).problems()
    if bad:
        raise MaxclockFailed("the reported periods do not hold: " + "; ".join(bad))
    m = Measure(tap.name, corner.name, bias_point, s.shortest_ps, s.first_fail_ps, at_worst.failure,
                list(trials.values()), phase, searched=s)
    if diagnose:
        m.at_pass = limit(report / f"{trial_name(s.shortest_ps)}.waves", s.shortest_ps,
                          corner.vdd, phase.lead_ps)
        if at_worst.volts:               # the failing period was run
            m.at_fail = limit(report / f"{trial_name(s.first_fail_ps)}.waves", s.first_fail_ps,
                              corner.vdd, phase.lead_ps)
    return m


def measure_all(taps: list[Tap], corner_list: list[Corner], work: Path,
                diagnose: bool = True) -> list[Measure]:
    """Every tap at each of its bias points and each corner, side by side
    (irtick.parallel: sized to the run's cores; results in this order)."""
    jobs = [(t, c, b) for t in taps for c in corner_list for b in bias_points(t)]
    return parallel.map_ordered(
        lambda j: measure(j[0], j[1], work / j[0].name / j[1].name / (j[2] or "-"), j[2], diagnose),
        jobs)


# --------------------------------------------------------------------------- the boundary check
@dataclass(frozen=True)
class Row:
    """One row of the report: a tap at a bias point and a corner, with its two periods."""
    tap: str
    bias_point: str | None
    corner: str
    shortest_ps: float
    first_fail_ps: float

    @property
    def key(self) -> tuple[str, str, str | None]:
        return self.tap, self.corner, self.bias_point


@dataclass
class Boundary:
    """The boundary check of one row: the trials at its two periods."""
    row: Row
    phase: Phase
    at_pass: Trial
    at_fail: Trial

    def problems(self) -> list[str]:
        r = self.row
        where = f"{r.tap} at {r.corner}, bias {r.bias_point}"
        out = []
        gap = gap_problem(r.shortest_ps, r.first_fail_ps)
        if gap:
            out.append(f"{where}: {gap}")
        if not self.at_pass.passed:
            out.append(f"{where}: fails at the reported shortest passing period "
                       f"{r.shortest_ps:g} ps: {self.at_pass.failure}")
        if self.at_fail.passed:
            out.append(f"{where}: passes at the reported first failing period {r.first_fail_ps:g} ps")
        return out


def check_boundary(taps: list[Tap], rows: list[Row], work: Path) -> list[Boundary]:
    """For each row, its tap's phase calibrated as the search calibrates it,
    then one trial at the shortest passing and one at the first failing period.
    The calibrations, then the trials, run side by side (irtick.parallel); a
    calibration or trial shared by two rows runs once.  Results in row order."""
    by_name = {t.name: t for t in taps}
    missing = sorted({r.tap for r in rows} - set(by_name))
    if missing:
        raise MaxclockFailed(f"no netlist for the taps {missing}")
    corners = {}
    for r in rows:
        if r.corner not in CORNERS:
            raise MaxclockFailed(f"unknown corner {r.corner!r} in a row of the report")
        corners[r.corner] = CORNERS[r.corner]

    def folder(key) -> Path:
        tap, corner, point = key
        return work / tap / corner / (point or "-")

    def bias(key) -> float:
        return bias_volts(key[2], corners[key[1]])

    keys = list(dict.fromkeys(r.key for r in rows))
    phases = dict(zip(keys, parallel.map_ordered(
        lambda k: calibrate(by_name[k[0]], corners[k[1]], folder(k), bias(k)), keys)))
    runs = list(dict.fromkeys((r.key, p) for r in rows for p in (r.shortest_ps, r.first_fail_ps)))
    done = dict(zip(runs, parallel.map_ordered(
        lambda kp: trial(by_name[kp[0][0]], corners[kp[0][1]], kp[1], folder(kp[0]), bias(kp[0]),
                         phases[kp[0]]), runs)))
    return [Boundary(r, phases[r.key], done[(r.key, r.shortest_ps)], done[(r.key, r.first_fail_ps)])
            for r in rows]
