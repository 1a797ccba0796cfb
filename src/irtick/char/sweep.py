"""Delay A->Y of a delay cell versus the voltage on BIAS, and the monotonicity check.

Run as `python -m irtick.char.sweep [CELL]`: extracts the cell, sweeps BIAS at
tt and ss (one ngspice session per corner) and prints a Markdown table.
"""
from __future__ import annotations

import argparse
import datetime
import sys
from pathlib import Path

from .. import paths
from ..corners import CORNERS, NOMINAL_BIAS, Corner
from ..parallel import map_ordered
from . import bench, nldm, sim

# Bias points (V): 0.40 to 1.20 in 0.05 steps, plus the ss supply 1.08.
SWEEP_BIASES = tuple(sorted({round(0.40 + 0.05 * k, 3) for k in range(17)} | {1.08}))
# The stated range of monotonic control (V): delay falls with rising bias on
# both edges at both corners for every swept point inside it, ends included.
MONOTONIC_RANGE = (0.45, 1.08)
# Input slew (20-80%, ns) and load (pF) of the sweep: nldm.reference_point of
# the cell, the second entries of its Liberty grid, the same point as its
# Verilog specify delays (0.0966 ns; 0.0234 pF at drive 1, 0.0468 pF at drive 2).
# A is held this long after each edge; the slowest swept point (0.40 V) needs
# about 10 ns, and each run is checked to have settled.
SWEEP_HOLD_NS = 25.0

EPS_V = 1e-9


def point(cell: str) -> tuple[float, float]:
    """(input slew ns, load pF) of the sweep of `cell`."""
    return nldm.reference_point(cell)


def run_corner(dut: bench.Dut, corner: Corner, work: Path, biases=SWEEP_BIASES,
               hold: float = SWEEP_HOLD_NS) -> list[tuple[float, float, float]]:
    """[(bias V, rise delay ns, fall delay ns)] from one ngspice session, at the
    cell's sweep point."""
    biases = tuple(biases)
    slew_ns, load_pf = point(dut.cell)
    deck = bench.sweep_deck(dut, corner, biases, slew_ns, load_pf, hold)
    out = sim.run(deck, work, f"sweep_{corner.name}")
    return parse_corner(out, corner, biases)


def parse_corner(out: str, corner: Corner, biases) -> list[tuple[float, float, float]]:
    rows = []
    for bias, f in zip(biases, sim.indexed_records(out, "sweep", 5, len(biases), "sweep point")):
        dr, df, yh, yl = (sim.number(x) for x in f)
        if yh < (1 - bench.SETTLED) * corner.vdd or yl > bench.SETTLED * corner.vdd:
            raise sim.SimFailed(f"{corner.name} bias {bias} V: Y not settled "
                                f"(high {yh:.4g} V, low {yl:.4g} V)")
        if dr <= 0 or df <= 0:
            raise sim.SimFailed(f"{corner.name} bias {bias} V: delay {dr}, {df} s")
        rows.append((bias, dr * 1e9, df * 1e9))
    return rows


def run(dut: bench.Dut, corner_list: list[Corner], work: Path, **kw) -> dict[str, list]:
    """Both corners side by side, one session each."""
    return dict(zip((c.name for c in corner_list),
                    map_ordered(lambda c: run_corner(dut, c, work / c.name, **kw), corner_list)))


def judge(sweeps: dict[str, list[tuple[float, float, float]]], lo: float, hi: float) -> list[str]:
    """Failures of the monotonicity claim over [lo, hi]: for every corner and edge,
    the delay must fall strictly from each swept bias to the next one.  The
    range ends must be swept points.  An empty list means the claim holds."""
    if not sweeps:
        return ["no sweep data"]
    fails = []
    for corner, rows in sweeps.items():
        pts = sorted(r for r in rows if lo - EPS_V <= r[0] <= hi + EPS_V)
        biases = [r[0] for r in pts]
        if not pts or abs(biases[0] - lo) > EPS_V or abs(biases[-1] - hi) > EPS_V:
            fails.append(f"{corner}: range ends {lo} V and {hi} V are not both swept points")
            continue
        if len(pts) < 2:
            fails.append(f"{corner}: fewer than two points in the range")
            continue
        for edge, col in (("rise", 1), ("fall", 2)):
            for a, b in zip(pts, pts[1:]):
                if not b[col] < a[col]:
                    fails.append(f"{corner} {edge}: delay {a[col]:.4f} ns at {a[0]} V, "
                                 f"{b[col]:.4f} ns at {b[0]} V")
    return fails


def markdown(sweeps: dict[str, list[tuple[float, float, float]]]) -> str:
    names = list(sweeps)
    head = "| BIAS (V) | " + " | ".join(f"{n} rise (ns) | {n} fall (ns)" for n in names) + " |"
    sep = "|---" * (1 + 2 * len(names)) + "|"
    lines = [head, sep]
    for k, row in enumerate(sweeps[names[0]]):
        b = row[0]
        mark = " (nominal)" if abs(b - NOMINAL_BIAS) < EPS_V else ""
        cells = [f"{b:.2f}{mark}"]
        for n in names:
            _, r, f = sweeps[n][k]
            cells += [f"{r:.4f}", f"{f:.4f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from .liberty_run import extract

    ap = argparse.ArgumentParser(prog="python -m irtick.char.sweep", description=__doc__)
    ap.add_argument("cell", nargs="?", default="irt_dly_1")
    ap.add_argument("--out", type=Path, default=paths.BUILD / "sweep")
    a = ap.parse_args(argv)
    dut, _area = extract(a.cell, a.out / a.cell)
    sweeps = run(dut, [CORNERS["tt"], CORNERS["ss"]], a.out / a.cell)
    slew_ns, load_pf = point(a.cell)
    print(f"{a.cell}: delay A->Y versus BIAS, input slew {slew_ns} ns (20-80%), "
          f"load {load_pf} pF; {datetime.date.today().isoformat()}\n")
    print(markdown(sweeps))
    fails = judge(sweeps, *MONOTONIC_RANGE)
    print(f"monotonic over {MONOTONIC_RANGE[0]} to {MONOTONIC_RANGE[1]} V: "
          + ("yes" if not fails else "NO: " + "; ".join(fails)))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
