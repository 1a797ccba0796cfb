"""The highest clock of a TDC tap: the shortest clock period at which the tap
still samples correctly, found by a bisection on ngspice runs of its extracted
netlist.  The same measure for irt_tdctap_1 and for a tap of the kit's cells
(sg13g2_buf_1 driving sg13g2_dfrbp_1's D, RESET_B tied high).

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
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import kit
from ..corners import NOMINAL_BIAS, Corner
from ..signoff import lvs, pex
from ..char import bench, sim

# --------------------------------------------------------------------------- definition
CYCLES = 96                  # sampled clock edges a trial
RAMP_PS = 20.0               # 0-100% edge of CLK and of A (20-80%: 12 ps)
Q_LOAD_FF = 5.0              # on Q, and on the second tap's Q and Y
SETTLE_BAND = 0.10           # a read within this fraction of VDD of its rail
# Bisection: bounds and step count (resolution (HI - LO) / 2**STEPS = 1 ps).
# The upper bound lies above every period seen to pass in trial runs on both
# taps at ss (about 1 ns); the lower one below two edge ramps plus a gate delay.
LO_PS = 50.0
HI_PS = 2098.0
STEPS = 11
TMAX_PS = 2.0
# Calibration of the phase: A toggles with this period (edges 2 ns apart), and
# the A-to-Y delays of its CAL_EDGE-th rising and falling edges are taken.
CAL_PERIOD_PS = 4000.0
CAL_CYCLES = 4
CAL_EDGE = 2
WORKERS = 3                  # ngspice sessions at once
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
    """The measure could not be made (bounds not bracketing, missing input)."""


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


# --------------------------------------------------------------------------- bisection
class NoBoundary(MaxclockFailed):
    """The bounds do not bracket a pass/fail boundary."""


def bisect(passes: Callable[[float], bool], lo: float = LO_PS, hi: float = HI_PS,
           steps: int = STEPS) -> tuple[float, float]:
    """(shortest passing, longest failing period) after `steps` halvings of
    [lo, hi]; lo must fail and hi must pass (each is tried first)."""
    if not lo < hi:
        raise NoBoundary(f"lower bound {lo} not below upper bound {hi}")
    if passes(lo):
        raise NoBoundary(f"passes at the lower bound {lo} ps")
    if not passes(hi):
        raise NoBoundary(f"fails at the upper bound {hi} ps")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi, lo


# --------------------------------------------------------------------------- one tap, one corner
@dataclass
class Trial:
    period_ps: float
    failure: Failure | None
    volts: list[float]

    @property
    def passed(self) -> bool:
        return self.failure is None


def trial(tap: Tap, corner: Corner, period_ps: float, work: Path, bias: float = NOMINAL_BIAS,
          phase: Phase = AT_A, waves: bool = False) -> Trial:
    name = f"p{period_ps:g}"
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
            diagnose: bool = True) -> Measure:
    bias = bias_volts(bias_point, corner)
    phase = calibrate(tap, corner, work, bias)
    trials: dict[float, Trial] = {}

    def passes(p: float) -> bool:
        trials[p] = trial(tap, corner, p, work, bias, phase)
        return trials[p].passed

    best, worst = bisect(passes)
    m = Measure(tap.name, corner.name, bias_point, best, worst, trials[worst].failure,
                [trials[p] for p in trials], phase)
    if diagnose:
        trial(tap, corner, best, work / "waves", bias, phase, waves=True)
        m.at_pass = limit(work / "waves" / f"p{best:g}.waves", best, corner.vdd, phase.lead_ps)
        if trials[worst].volts:          # the failing period was run
            trial(tap, corner, worst, work / "waves", bias, phase, waves=True)
            m.at_fail = limit(work / "waves" / f"p{worst:g}.waves", worst, corner.vdd,
                              phase.lead_ps)
    return m


def measure_all(taps: list[Tap], corner_list: list[Corner], work: Path,
                diagnose: bool = True) -> list[Measure]:
    jobs = [(t, c, b) for t in taps for c in corner_list for b in bias_points(t)]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [ex.submit(measure, t, c, work / t.name / c.name / (b or "-"), b, diagnose)
                for t, c, b in jobs]
        return [f.result() for f in futs]
