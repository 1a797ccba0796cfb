"""irt_sati_1 sampling its small swing with irt_rbias live on BIAS
(docs/irt_sati_1.md, "Sampling with the loop's BIAS").

Set-up, on the klayout-pex 2.5D netlists of both cells, at every point of
corners.DC_POINTS (the kit's tt, ss and ff sections at -40, 25 and 125 C, the
rhigh resistors in the matching resistor section):

- irt_rbias's BIAS drives irt_sati_1's BIAS and nothing else; Y carries LOAD_PF.
- The run starts from ngspice's operating point.  For the good loop that is the
  state that the DC test's supply ramp settles to: the tests compare each row's
  BIAS with the closed-loop table of docs/irt_rbias.md.
- A holds the swing's low level until LEAD_NS, then makes CYCLES periods of a
  square wave between the swing's low and high levels (dctest's 4/9 and 6/9 of
  VDD, midpoint 5/9), with EDGE_NS edges; the time step is at most
  period / STEPS_PER_PERIOD, or STEP_CAP_FLOOR_NS for periods under 2 ns.
- Y is read SAMPLE_BEFORE_NS before the end of every half period.  Pass when Y
  is above HIGH_LIMIT x VDD at the end of every high half and below
  LOW_LIMIT x VDD at the end of every low half.

The report gives, at each point, the verdict at CASE_PERIOD_NS and the least
period that passes (`least_period`): from CASE_PERIOD_NS the period is doubled
(or halved) until the verdict changes, within MIN_PERIOD_NS .. MAX_PERIOD_NS,
then the bracket is halved BISECTIONS times.  `python -m irtick.proofs.sampling`
runs it all and writes the section between BEGIN and END; the tests check each
row at its boundary (a pass at the least period, a fail at the greatest failing
one) with a deck of their own.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import parallel, paths
from ..char import sim
from ..char.bench import Dut
from ..char.liberty_run import extract
from ..corners import DC_POINTS, Corner
from ..kit import MissingInput
from . import section
from .dctest import SWING_HIGH_FRACTION, SWING_LOW_FRACTION, _g, _header
from .maxclock import bisect

DOC = paths.REPO / "docs" / "irt_sati_1.md"
BEGIN = "<!-- sampling report: begin (written by `python -m irtick.proofs.sampling`) -->"
END = "<!-- sampling report: end -->"
COMMAND = ".venv/bin/python -m irtick.proofs.sampling"

CASE_PERIOD_NS = 2.0        # the period every point is judged at
CYCLES = 20
LEAD_NS = 10.0              # A low before the first rising edge
EDGE_NS = 0.05              # 0-100 % time of each edge of A
STEPS_PER_PERIOD = 200      # time-step cap: period / this (10 ps at 2 ns) ...
STEP_CAP_FLOOR_NS = 0.01    # ... but never under 10 ps (ngspice still steps finely on A's edges)
SAMPLE_BEFORE_NS = 0.001    # Y read this long before the end of each half period
HIGH_LIMIT = 0.9            # fraction of VDD Y must exceed at the end of a high half
LOW_LIMIT = 0.1             # fraction of VDD Y must stay under at the end of a low half
LOAD_PF = 0.001

# The least-period search: the bracket's ends and its halvings.
MIN_PERIOD_NS = 0.25
MAX_PERIOD_NS = 256.0
BISECTIONS = 4

CELLS = ("irt_rbias", "irt_sati_1")


class SamplingFailed(MissingInput):
    """A run could not be read or the report is missing or garbled: the check fails."""


@dataclass(frozen=True)
class Verdict:
    least_high: float       # V, the least Y at the end of a high half
    greatest_low: float     # V, the greatest Y at the end of a low half
    passed: bool


@dataclass(frozen=True)
class Sample:
    point: Corner
    period_ns: float
    bias: float             # V at the start of the run (the loop's operating point)
    verdict: Verdict


@dataclass(frozen=True)
class Search:
    least_pass_ns: float | None     # None: no period up to MAX_PERIOD_NS passed
    greatest_fail_ns: float | None  # None: MIN_PERIOD_NS passed


@dataclass(frozen=True)
class Row:
    case: Sample
    search: Search


@dataclass(frozen=True)
class Netlists:
    rbias: Dut
    sati: Dut


def judge(highs: list[float], lows: list[float], vdd: float) -> Verdict:
    """Y at the end of each high half (`highs`) and each low half (`lows`): pass
    when every high is above HIGH_LIMIT x VDD and every low under LOW_LIMIT x VDD."""
    if len(highs) != CYCLES or len(lows) != CYCLES:
        raise SamplingFailed(f"{len(highs)} high and {len(lows)} low samples, {CYCLES} of each expected")
    least_high, greatest_low = min(highs), max(lows)
    return Verdict(least_high, greatest_low,
                   least_high > HIGH_LIMIT * vdd and greatest_low < LOW_LIMIT * vdd)


# --- the deck --------------------------------------------------------------------------

def levels(point: Corner) -> tuple[float, float]:
    """A's low and high level (V) at a point."""
    return SWING_LOW_FRACTION * point.vdd, SWING_HIGH_FRACTION * point.vdd


def a_pwl(point: Corner, period_ns: float) -> str:
    low, high = levels(point)
    pts = [(0.0, low), (LEAD_NS, low)]
    for k in range(CYCLES):
        t0 = LEAD_NS + k * period_ns
        half = t0 + period_ns / 2
        pts += [(t0 + EDGE_NS, high), (half, high), (half + EDGE_NS, low), (t0 + period_ns, low)]
    return "pwl(" + " ".join(f"{_g(t * 1e-9)} {_g(v)}" for t, v in pts) + ")"


def sample_times_ns(period_ns: float) -> tuple[list[float], list[float]]:
    """The times Y is read: the end of every high half, the end of every low half."""
    highs = [LEAD_NS + k * period_ns + period_ns / 2 - SAMPLE_BEFORE_NS for k in range(CYCLES)]
    lows = [LEAD_NS + (k + 1) * period_ns - SAMPLE_BEFORE_NS for k in range(CYCLES)]
    return highs, lows


def step_cap_ns(period_ns: float) -> float:
    return max(STEP_CAP_FLOOR_NS, period_ns / STEPS_PER_PERIOD)


def deck(nets: Netlists, point: Corner, period_ns: float) -> str:
    end_ns = LEAD_NS + CYCLES * period_ns
    tmax = step_cap_ns(period_ns) * 1e-9
    highs, lows = sample_times_ns(period_ns)
    meas, echo = [], []
    for k, (th, tl) in enumerate(zip(highs, lows)):
        meas += [f"meas tran yh{k} find v(y) at={_g(th * 1e-9)}",
                 f"meas tran yl{k} find v(y) at={_g(tl * 1e-9)}"]
        echo.append(f"echo IRT cyc {k} $&yh{k} $&yl{k}")
    return "\n".join([
        *_header(f"irt_sati_1 with irt_rbias live on BIAS at {point.lib_suffix}, period {period_ns:g} ns",
                 point, [nets.rbias, nets.sati]),
        f"VDD vdd 0 {_g(point.vdd)}",
        nets.rbias.instance("rbias", {"BIAS": "bias", "VDD": "vdd", "VSS": "0"}),
        nets.sati.instance("sati", {"A": "a", "BIAS": "bias", "Y": "y", "VDD": "vdd", "VSS": "0"}),
        f"CY y 0 {_g(LOAD_PF * 1e-12)}",
        f"VA a 0 {a_pwl(point, period_ns)}",
        ".control",
        f"tran {_g(tmax)} {_g(end_ns * 1e-9)} 0 {_g(tmax)}",
        "meas tran bias0 find v(bias) at=0",
        *meas,
        "echo IRT bias $&bias0",
        *echo,
        ".endc", ".end", ""])


def run_point(nets: Netlists, point: Corner, period_ns: float, work: Path) -> Sample:
    name = f"{point.lib_suffix}_{period_ns:g}ns".replace(".", "p")
    out = sim.run(deck(nets, point, period_ns), work, name)
    bias = sim.records(out, "bias", 1)
    if len(bias) != 1:
        raise SamplingFailed(f"{name}: {len(bias)} BIAS results, 1 expected")
    cyc = sim.indexed_records(out, "cyc", 3, CYCLES, "cycle")
    highs = [sim.number(f[0]) for f in cyc]
    lows = [sim.number(f[1]) for f in cyc]
    return Sample(point, period_ns, sim.number(bias[0][0]), judge(highs, lows, point.vdd))


def least_period(nets: Netlists, point: Corner, work: Path, first: Sample | None = None) -> Search:
    """The least period that passes, bracketed by doubling from CASE_PERIOD_NS and
    narrowed by BISECTIONS halvings (`first`: the run at CASE_PERIOD_NS, if made)."""
    def passes(period: float) -> bool:
        return run_point(nets, point, period, work).verdict.passed

    ok = first.verdict.passed if first else passes(CASE_PERIOD_NS)
    period = CASE_PERIOD_NS
    if ok:
        fail = None
        while period / 2 >= MIN_PERIOD_NS:
            if not passes(period / 2):
                fail = period / 2
                break
            period /= 2
        if fail is None:
            return Search(period, None)
        lo, hi = fail, period
    else:
        found = None
        while period * 2 <= MAX_PERIOD_NS:
            if passes(period * 2):
                found = period * 2
                break
            period *= 2
        if found is None:
            return Search(None, period)
        lo, hi = period, found
    return Search(*bisect(passes, lo, hi, BISECTIONS))


# --- the report --------------------------------------------------------------------------


def netlists(work: Path) -> Netlists:
    duts = {name: extract(name, work / name)[0] for name in CELLS}
    return Netlists(duts["irt_rbias"], duts["irt_sati_1"])


def collect(work: Path, workers: int | None = None, nets: Netlists | None = None) -> section.Report[Row]:
    t0 = time.monotonic()
    nets = nets or netlists(work / "cells")

    def one(point: Corner) -> Row:
        w = work / point.lib_suffix
        case = run_point(nets, point, CASE_PERIOD_NS, w)
        return Row(case, least_period(nets, point, w, case))

    rows = parallel.map_ordered(one, DC_POINTS, workers)
    return section.report(rows, t0, workers)


def _period(v: float | None) -> str:
    """A period of the search, written exactly: every period tried is CASE_PERIOD_NS
    times a whole power of two, or the mean of two periods tried, so it has few
    binary digits and seven significant figures hold it."""
    return "-" if v is None else f"{v:.7g}"


def _volts(v: float) -> str:
    return f"{v + 0.0:.3f}".replace("-0.000", "0.000")


def table(rows: list[Row]) -> list[str]:
    L = [f"| point | BIAS (V) | verdict at {CASE_PERIOD_NS:g} ns | least Y at a high half's end (V) "
         "| greatest Y at a low half's end (V) | least period that passes (ns) "
         "| greatest period found failing (ns) |",
         "|---|---|---|---|---|---|---|"]
    for r in rows:
        c = r.case
        L.append(f"| {c.point.label} | {c.bias:.4f} | {'pass' if c.verdict.passed else 'FAIL'} "
                 f"| {_volts(c.verdict.least_high)} | {_volts(c.verdict.greatest_low)} "
                 f"| {_period(r.search.least_pass_ns)} | {_period(r.search.greatest_fail_ns)} |")
    return L


def markdown(rep: section.Report[Row]) -> str:
    failing = [r.case.point.label for r in rep.rows if not r.case.verdict.passed]
    verdict = ("pass at every point" if not failing
               else f"FAIL at {len(failing)} of {len(rep.rows)} points: " + ", ".join(failing))
    L = [BEGIN, "",
         f"Made by `{COMMAND}` on {rep.date} ({rep.seconds:.0f} s wall, up to {rep.cores} ngspice "
         "sessions side by side), on the klayout-pex 2.5D netlists of irt_rbias and irt_sati_1 drawn "
         f"from the source.  A: {CYCLES} periods of a square wave from 4/9 to 6/9 of VDD, "
         f"{EDGE_NS * 1e3:g} ps edges; Y loaded by {LOAD_PF * 1e3:g} fF; pass when Y is above "
         f"{HIGH_LIMIT:.0%} of VDD {SAMPLE_BEFORE_NS * 1e3:g} ps before the end of every high half and "
         f"below {LOW_LIMIT:.0%} before the end of every low half.  The least period comes from "
         f"doubling or halving {CASE_PERIOD_NS:g} ns until the verdict changes (within "
         f"{MIN_PERIOD_NS:g} to {MAX_PERIOD_NS:g} ns), then {BISECTIONS} halvings of the bracket.", "",
         *table(rep.rows), "",
         f"Verdict at {CASE_PERIOD_NS:g} ns: **{verdict}**.", "", END]
    return "\n".join(L)


def write_doc(text: str, doc: Path = DOC) -> None:
    section.replace(doc, BEGIN, END, text, SamplingFailed)


# --- reading the committed report ---------------------------------------------------------

@dataclass(frozen=True)
class ReportedRow:
    point: str                      # Corner.label
    bias: float
    passed: bool
    least_high: float
    greatest_low: float
    least_pass_ns: float | None
    greatest_fail_ns: float | None


_NUM = r"(-?\d+\.\d+)"
_PER = r"(\d+(?:\.\d+)?|-)"
_ROW = re.compile(rf"^\| (\w+ \d\.\d\d V -?\d+ C) \| {_NUM} \| (pass|FAIL) \| {_NUM} \| {_NUM} "
                  rf"\| {_PER} \| {_PER} \|$")


def read_report(doc: Path = DOC) -> list[ReportedRow]:
    """The table of the committed section: one row per point of DC_POINTS, in
    their order; a missing section, a garbled or missing row fails."""
    lines = section.table_rows(doc, BEGIN, END, "| point ", SamplingFailed)
    rows = []
    for line in lines:
        m = _ROW.match(line)
        if m is None:
            raise SamplingFailed(f"{doc}: unparsed sampling report row {line!r}")
        p, b, v, h, lo, lp, gf = m.groups()
        rows.append(ReportedRow(p, float(b), v == "pass", float(h), float(lo),
                                None if lp == "-" else float(lp), None if gf == "-" else float(gf)))
    want = [p.label for p in DC_POINTS]
    if [r.point for r in rows] != want:
        raise SamplingFailed(f"{doc}: sampling report rows {[r.point for r in rows]}, expected {want}")
    return rows


def main() -> int:
    """Run every point and write the section into docs/irt_sati_1.md."""
    rep = collect(paths.BUILD / "sampling")
    write_doc(markdown(rep))
    for r in rep.rows:
        c = r.case
        print(f"{c.point.label}: BIAS {c.bias:.4f} V, {'pass' if c.verdict.passed else 'FAIL'} at "
              f"{CASE_PERIOD_NS:g} ns, least period {_period(r.search.least_pass_ns)} ns")
    print(DOC)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
