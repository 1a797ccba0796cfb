"""The highest clock of a TDC tap: the shortest clock period at which the tap
still samples correctly, found by a bisection on ngspice runs of its extracted
netlist.  The same measure for irt_tdctap_1 and for a tap of the kit's cells
(sg13g2_buf_1 driving sg13g2_dfrbp_1's D, RESET_B tied high).

One trial at period T (one ngspice session, `deck`):
- CLK: an ideal clock of period T, 50% duty at the 50% level, linear edges of
  RAMP_PS (0-100%); its 50% rising crossings at t_k = T + k*T, k = 0..CYCLES-1;
- A: data toggling every cycle (1, 0, 1, ...), edges of RAMP_PS, the bit
  `expected(k)` centred on t_k at the tap input A: A's 50% crossings fall
  halfway between CLK rising edges;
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
from . import bench, sim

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
WORKERS = 3                  # ngspice sessions at once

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
    from .liberty_run import extract
    dut, _area = extract(OUR_CELL, work)
    return our_tap(dut.netlist, "drawn by irtick and extracted as `irtick char` extracts it")


# --------------------------------------------------------------------------- the deck
def expected(k: int) -> int:
    """The bit centred on clock edge k (data toggling every cycle, 1 first)."""
    return 1 - k % 2


def edge_ps(period_ps: float, k: int) -> float:
    """50% crossing of CLK's rising edge k."""
    return period_ps * (k + 1)


def read_ps(period_ps: float, k: int) -> float:
    """When Q is read for edge k: the start of the next CLK rise."""
    return edge_ps(period_ps, k + 1) - RAMP_PS / 2


def _g(v: float) -> str:
    return f"{v:.9g}"


def deck(tap: Tap, corner: Corner, period_ps: float, bias: float = NOMINAL_BIAS,
         shift_ps: float = 0.0, waves: str | None = None) -> str:
    """One trial; A's edges moved `shift_ps` earlier than the centred phase
    (0 for the measure).  `waves`: file for v(clk) v(a) v(y) v(q)."""
    if period_ps <= 2 * RAMP_PS:
        raise MaxclockFailed(f"period {period_ps} ps leaves no flat part between {RAMP_PS} ps edges")
    vdd, T, r = corner.vdd, period_ps * 1e-12, RAMP_PS * 1e-12
    t0 = edge_ps(period_ps, 0) * 1e-12
    ta = t0 + T / 2 - shift_ps * 1e-12         # first A edge (1 -> 0), 50% crossing
    stop = read_ps(period_ps, CYCLES - 1) * 1e-12 + T / 2
    L = [f"* irtick maxclock: tap {tap.name} {corner.lib_suffix} period {period_ps} ps",
         f".lib cornerMOSlv.lib {corner.model_section}",
         *[f".include {p}" for p in tap.includes],
         f".temp {_g(corner.temp)}",
         f".option reltol={_g(bench.RELTOL)} trtol={_g(bench.TRTOL)}",
         *tap.subckt(),
         f"Vvdd vdd 0 {_g(vdd)}", "Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}",
         f"Vclk clk 0 pulse(0 {_g(vdd)} {_g(t0 - r / 2)} {_g(r)} {_g(r)} {_g(T / 2 - r)} {_g(T)})",
         f"Va a 0 pulse({_g(vdd)} 0 {_g(ta - r / 2)} {_g(r)} {_g(r)} {_g(T - r)} {_g(2 * T)})",
         f"Xdut a clk bias q y vdd vss tap_{tap.name}",
         f"Xnext y clk bias q2 y2 vdd vss tap_{tap.name}",
         f"Cq q 0 {_g(Q_LOAD_FF * 1e-15)}", f"Cq2 q2 0 {_g(Q_LOAD_FF * 1e-15)}",
         f"Cy2 y2 0 {_g(Q_LOAD_FF * 1e-15)}",
         ".control", f"tran 1p {_g(stop)} 0 {_g(TMAX_PS * 1e-12)}"]
    for k in range(CYCLES):
        L += [f"meas tran q{k} find v(q) at={_g(read_ps(period_ps, k) * 1e-12)}",
              f"echo \"IRT mc {k} $&q{k}\""]
    if waves:
        L += ["set wr_singlescale", f"wrdata {waves} v(clk) v(a) v(y) v(q)"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------- verdict
@dataclass(frozen=True)
class Failure:
    cycle: int
    kind: str            # "wrong bit" or "not settled"
    volts: float

    def __str__(self) -> str:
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
          shift_ps: float = 0.0, waves: bool = False) -> Trial:
    name = f"p{period_ps:g}" + (f"_s{shift_ps:g}" if shift_ps else "")
    wfile = f"{name}.waves" if waves else None
    out = sim.run(deck(tap, corner, period_ps, bias, shift_ps, wfile), work, name)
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
    shortest_ps: float
    first_fail_ps: float
    fail: Failure
    trials: list[Trial] = field(default_factory=list)
    at_pass: Limit | None = None
    at_fail: Limit | None = None
    d_centred_passes: bool | None = None   # the failing period with the bit centred at Y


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


def limit(waves: Path, period_ps: float, vdd: float) -> Limit:
    w = read_waves(waves)
    ps = [x * 1e12 for x in w["t"]]
    ca, cy, cq = (crossings(ps, w[n], vdd / 2) for n in ("a", "y", "q"))
    # every A edge but those in the last cycle, where Y may not follow before the end
    last = edge_ps(period_ps, CYCLES - 1)
    stage = [min((y - a for y in cy if y >= a), default=float("inf")) for a in ca if a < last]
    slack, clkq = [], []
    for k in range(1, CYCLES):
        e = edge_ps(period_ps, k)
        before = [y for y in cy if y <= e]
        slack.append(e - before[-1] if before else float("-inf"))
        after = [q for q in cq if e <= q <= read_ps(period_ps, k)]
        clkq.append(after[0] - e if after else None)
    return Limit(max(stage), min(slack), None if None in clkq else max(clkq))


def measure(tap: Tap, corner: Corner, work: Path, bias: float = NOMINAL_BIAS,
            diagnose: bool = True) -> Measure:
    trials: dict[float, Trial] = {}

    def passes(p: float) -> bool:
        trials[p] = trial(tap, corner, p, work, bias)
        return trials[p].passed

    best, worst = bisect(passes)
    m = Measure(tap.name, corner.name, best, worst, trials[worst].failure,
                [trials[p] for p in trials])
    if diagnose:
        trial(tap, corner, best, work / "waves", bias, waves=True)
        trial(tap, corner, worst, work / "waves", bias, waves=True)
        m.at_pass = limit(work / "waves" / f"p{best:g}.waves", best, corner.vdd)
        m.at_fail = limit(work / "waves" / f"p{worst:g}.waves", worst, corner.vdd)
        # the same failing period with the bit centred at Y (= the flop's D in the
        # kit tap; a copy of it in ours): A's edges earlier by the stage delay
        m.d_centred_passes = trial(tap, corner, worst, work / "waves", bias,
                                   shift_ps=round(m.at_fail.stage_ps, 1)).passed
    return m


def measure_all(taps: list[Tap], corner_list: list[Corner], work: Path,
                diagnose: bool = True) -> list[Measure]:
    jobs = [(t, c) for t in taps for c in corner_list]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [ex.submit(measure, t, c, work / t.name / c.name, NOMINAL_BIAS, diagnose)
                for t, c in jobs]
        return [f.result() for f in futs]
