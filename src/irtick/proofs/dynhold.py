"""The longest clock phase of a cell whose flop is dynamic (irt_tdctap_1).

irt_tdctap_1's TSPC flop keeps its state on gate capacitance: with CLK held
high, X1 and X2 float once the data input has moved; with CLK held low, QB
floats.  Leakage moves those nodes, so each clock phase has a longest duration
after which Q may flip.  This gate simulates the worst cases and fails unless Q
holds through LONGEST_PHASE_NS:

- the extracted netlist, BIAS at the nominal bias, Q and Y loaded as in the
  logic check;
- each of the kit's tt, ss and ff MOS sections at its supply (corners.DC_SUPPLY)
  at HOLD_TEMP, where leakage is greatest;
- a slow clock: CYCLES periods, each phase (high, then low) LONGEST_PHASE_NS
  long.  A holds bit k at rising edge k and moves to the other value
  DATA_MOVE_NS after it, so the data input pulls against the stored state
  through both phases and the stored bit alternates, 1 0 1 0 ...;
- pass: in each cycle, from SETTLE_NS after its rising edge to the next rising
  edge, Q stays on the stored bit's side of the logic-check thresholds
  (functional.LOGIC_HIGH and LOGIC_LOW of VDD): its least value above
  LOGIC_HIGH * VDD for a stored 1, its greatest below LOGIC_LOW * VDD for a
  stored 0.

Each cycle echoes `IRT hold <k> <qmin> <qmax>` (volts over its window).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..parallel import map_ordered
from ..corners import DC_SUPPLY, NOMINAL_BIAS, Corner
from ..char import bench, functional, seqchar, sim

# Families whose flop is dynamic: this gate runs on each of their cells.
FAMILIES = ("tdctap",)
# Each clock phase may last this long (docs/irt_tdctap_1.md): the characterisation's
# setup, hold and pulse-width trials hold their phase this long too (seqchar).
LONGEST_PHASE_NS = seqchar.LONGEST_PHASE_NS
HOLD_TEMP = 125.0
CYCLES = 4
FIRST_BIT = 1
FIRST_EDGE_NS = 1.0          # the first rising edge of CLK
DATA_MOVE_NS = 0.5           # A moves to the other value this long after each rising edge
SETTLE_NS = 1.0              # each cycle's window starts this long after its rising edge
EDGE_NS = 0.02               # 0-100 % ramps of A and CLK
TMAX_NS = 0.05               # internal time step cap


def hold_corners() -> tuple[Corner, ...]:
    return tuple(Corner(n, f"mos_{n}", v, HOLD_TEMP) for n, v in DC_SUPPLY.items())


def bits() -> list[int]:
    """The bit stored in each cycle."""
    return [(FIRST_BIT + k) % 2 for k in range(CYCLES)]


def rise_ns(k: int) -> float:
    return FIRST_EDGE_NS + 2 * LONGEST_PHASE_NS * k


def window_ns(k: int) -> tuple[float, float]:
    return rise_ns(k) + SETTLE_NS, rise_ns(k + 1)


def _g(v: float) -> str:
    return f"{v:.9g}"


def _pwl(pts) -> str:
    return "pwl(" + " ".join(f"{_g(t * 1e-9)} {_g(v)}" for t, v in pts) + ")"


def deck(dut: bench.Dut, corner: Corner, bias: float = NOMINAL_BIAS) -> str:
    vdd = corner.vdd
    clk, a = [(0.0, 0.0)], [(0.0, vdd * FIRST_BIT)]
    for k, b in enumerate(bits()):
        t = rise_ns(k)
        clk += [(t, 0.0), (t + EDGE_NS, vdd), (t + LONGEST_PHASE_NS, vdd),
                (t + LONGEST_PHASE_NS + EDGE_NS, 0.0)]
        a += [(t + DATA_MOVE_NS, vdd * b), (t + DATA_MOVE_NS + EDGE_NS, vdd * (1 - b))]
    _slew, load_pf = functional.reference_point(dut.cell)
    lines = bench.header(f"irtick longest clock phase {dut.cell} {corner.lib_suffix}", dut, corner)
    lines += [f"Vvdd vdd 0 {_g(vdd)}", "Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}",
              f"Va a 0 {_pwl(a)}", f"Vclk clk 0 {_pwl(clk)}",
              dut.instance("dut", {"A": "a", "BIAS": "bias", "CLK": "clk", "Q": "q", "Y": "y",
                                   "VDD": "vdd", "VSS": "vss"}),
              f"Cq q 0 {_g(load_pf * 1e-12)}", f"Cy y 0 {_g(load_pf * 1e-12)}",
              ".control",
              f"tran 10p {_g((rise_ns(CYCLES) + 0.1) * 1e-9)} 0 {_g(TMAX_NS * 1e-9)}"]
    for k in range(CYCLES):
        w0, w1 = window_ns(k)
        lines += [f"meas tran qmin{k} min v(q) from={_g(w0 * 1e-9)} to={_g(w1 * 1e-9)}",
                  f"meas tran qmax{k} max v(q) from={_g(w0 * 1e-9)} to={_g(w1 * 1e-9)}",
                  f"echo \"IRT hold {k} $&qmin{k} $&qmax{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(out: str) -> list[tuple[float, float]]:
    """(qmin, qmax) of each cycle, in order."""
    rows = sim.indexed_records(out, "hold", 3, CYCLES, "cycle")
    return [(sim.number(r[0]), sim.number(r[1])) for r in rows]


def problems(corner: Corner, windows: list[tuple[float, float]]) -> list[str]:
    """Why Q did not hold the stored bit through each cycle (empty: it held)."""
    if len(windows) != CYCLES:
        return [f"{corner.lib_suffix}: {len(windows)} cycles, {CYCLES} expected"]
    out = []
    for k, (b, (qmin, qmax)) in enumerate(zip(bits(), windows)):
        if b == 1 and qmin <= functional.LOGIC_HIGH * corner.vdd:
            out.append(f"{corner.lib_suffix} cycle {k}: Q holding 1 fell to {qmin:.4f} V, at or "
                       f"below {functional.LOGIC_HIGH} x VDD")
        if b == 0 and qmax >= functional.LOGIC_LOW * corner.vdd:
            out.append(f"{corner.lib_suffix} cycle {k}: Q holding 0 rose to {qmax:.4f} V, at or "
                       f"above {functional.LOGIC_LOW} x VDD")
    return out


@dataclass(frozen=True)
class HoldResult:
    corner: str
    windows: tuple[tuple[float, float], ...]
    problems: tuple[str, ...]


def run(dut: bench.Dut, work: Path) -> list[HoldResult]:
    """Every corner, one ngspice session each; the caller fails on any result
    with problems."""
    def one(c: Corner) -> HoldResult:
        out = sim.run(deck(dut, c), Path(work), f"hold_{c.lib_suffix}")
        w = parse(out)
        return HoldResult(c.lib_suffix, tuple(w), tuple(problems(c, w)))

    return map_ordered(one, hold_corners())
