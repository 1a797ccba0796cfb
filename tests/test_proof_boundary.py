"""irt_tdctap_1 sampling an edge of A close to its flip point: the case
c-tap-boundary (tests/fixtures/c-tap-boundary/README.md) at tt and ss, both
edges of A, and the report of docs/irt_tdctap_1.md ("At the boundary") checked
at its boundaries, with a deck written here apart from the product's
(irtick.proofs.boundary).

The independent deck drives A with a PULSE source (the product writes a PWL),
writes Q with `wrdata` and reads it at the read times by linear interpolation
here (the product uses `meas ... find ... at=`), and runs on the tests' own
runner.  It shares with the product the extracted netlist (one extraction per
test run), the kit's models and the kit's SPICE netlist of sg13g2_dfrbp_1, the
way it asks ngspice for short time steps (breakpoints every 2 ps around the
edges, at most 20 ps elsewhere), without which a flip point moves by tenths of
a picosecond, and one ngspice session per step, each from the operating point
(boundary.py says why).

The case, at each corner and edge: the flip point bisected to under 1 fs from
the committed Liberty's capture window at its first entry, widened by WIDEN_NS
on each side (the ends must store the old and the new value), then the 33
steps.  Where Q 1 ns after the edge has not reached the old value at the
first of them or the new value at the last, this deck looks beyond that end
in its own way: it bisects the steps of the same grid, out to the widened
window's end, for the two beside which Q 1 ns after the edge crosses VDD/2
(for a falling A at ss Q is still in the band past the 33 steps: the case
c-tap-fallband, tests/test_proof_boundary_fallband.py).  Listed misses
(strict xfail, UNMET.md): where a step of these leaves Q between 10 % and
90 % of VDD 1 ns after the edge (the flop does not regenerate).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

import indep_ngspice
from conftest import ROOT, assert_case_reader_refuses, patched_source
from seq_indep import _ports
from test_char_shared import committed_lib, extracted_netlist, shared
from test_proof_sampling import _interp

from irtick import kit
from irtick.corners import CORNERS, DC_POINTS, Corner
from irtick.proofs import boundary
from irtick.proofs.boundary import BoundaryFailed
from irtick.views import liberty

CASE = ROOT / "tests" / "fixtures" / "c-tap-boundary" / "README.md"
PATCHES = ROOT / "tests" / "cases" / "boundary"
TAP, KIT_FLOP = "irt_tdctap_1", "sg13g2_dfrbp_1"

# The case's conditions, read from its README and written here again.
RAMP_NS = 0.031                 # 0-100 % of 0.0186 ns 20-80 %
OLD_HIGH_NS = (3.0, 5.0)
SAMPLE_NS, CLK_LOW_NS = 10.0, 14.0
READ_AFTER_NS, FLIP_AFTER_NS = 1.0, 3.9
STEP_NS, HALF_STEPS = 0.00025, 16
RESOLUTION_NS = 1e-6
Q_LOAD_F, Y_LOAD_F = 23.4e-15, 1e-15
BIAS_V = 0.70
LOW, HIGH = 0.1, 0.9

# This deck's numerics.
CAP_NS, BREAK_NS = 0.020, 0.002
WIDEN_NS = 0.020
SECOND_EDGE_NS = 15.0           # the kit flop after the tap samples here

# The case prints its flip points to 0.1 ps and was made by another deck:
# they must agree to FLIP_CASE_NS, the in-band counts to one step.  The
# product's report and this deck ask ngspice for the same steps: flip points
# within FLIP_REPORT_NS (under a step of the grid); the line's step within 5 %
# or 2 ps (the specification's limit for a time).
FLIP_CASE_NS = 0.0003
FLIP_REPORT_NS = 0.0001
# At the case's points Q at a step agrees with the product's within 2.3 mV, but
# at a step where Q moves by 0.25 V per step a shift of S by a few
# hundredths of a picosecond moves Q by several millivolts: a read at an end
# of the band counts as agreeing if a shift of S by SHIFT_NS would bring it
# across the limit, the slope taken from the step beside it (and 1 mV more).
SHIFT_NS = 0.00005
COMBOS = [(c, r) for c in ("tt", "ss") for r in (True, False)]


def _combo_id(corner: str, rising: bool) -> str:
    return f"{corner}-{'rise' if rising else 'fall'}"


# --------------------------------------------------------------------------- the deck
def _ns(t: float) -> str:
    return f"{t:.9f}n"


def _pwl_ns(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{_ns(t)} {v:.6g}" for t, v in points) + ")"


def _clock(vdd: float, second: bool) -> str:
    times = [(OLD_HIGH_NS[0], vdd), (OLD_HIGH_NS[1], 0.0), (SAMPLE_NS, vdd), (CLK_LOW_NS, 0.0)]
    if second:
        times.append((SECOND_EDGE_NS, vdd))
    pts, level = [(0.0, 0.0)], 0.0
    for t, v in times:
        pts += [(t - RAMP_NS / 2, level), (t + RAMP_NS / 2, v)]
        level = v
    return _pwl_ns(pts)


def _breaks(t0: float, t1: float) -> list[float]:
    n = int((t1 - t0) / BREAK_NS) + 1
    return [t0 + k * BREAK_NS for k in range(n + 1)]


@dataclass(frozen=True)
class Bench:
    corner: Corner
    flop: str                   # TAP or KIT_FLOP
    rising: bool
    bias: float | None = BIAS_V     # None: BIAS tied to VDD (the tap)


def indep_deck(b: Bench, offset: float, data: str, tap: Path, second: bool = False,
               line: bool = False, cap_ns: float = CAP_NS) -> tuple[str, list[str]]:
    """The case's bench with A's edge `offset` before CLK: the flop (and, with
    `second`, a kit flop on its Q), or with `line` a line of two taps instead;
    time steps of at most `cap_ns` outside the breakpoints.  Returns the deck
    and the vectors wrdata writes."""
    vdd, spice = b.corner.vdd, kit.stdcell("spice")
    v1, v2 = (0.0, vdd) if b.rising else (vdd, 0.0)
    a_edge = SAMPLE_NS - offset
    marks = _breaks(min(SAMPLE_NS, a_edge) - RAMP_NS - 0.08, max(SAMPLE_NS, a_edge) + 0.5)
    if second:
        marks += _breaks(SECOND_EDGE_NS - 0.05, SECOND_EDGE_NS + 0.5)
    bias = "vdd" if b.bias is None else "bn"
    lines = [f"* tests: {b.flop} near its flip point", f".lib cornerMOSlv.lib {b.corner.model_section}",
             f".include {tap}" if b.flop == TAP else "", f".include {spice}" if b.flop == KIT_FLOP or second else "",
             f".temp {b.corner.temp}", f"Vsupply vdd 0 dc {vdd}", f"Vbias bn 0 dc {b.bias or 0}",
             f"Vclock clk 0 {_clock(vdd, second)}",
             f"Vmarks marks 0 {_pwl_ns([(0.0, 0.0)] + [(t, 0.0) for t in marks])}", "Rmarks marks 0 1k",
             f"Va in 0 pulse({v1} {v2} {_ns(a_edge - RAMP_NS / 2)} {_ns(RAMP_NS)} {_ns(RAMP_NS)} 100n 200n)"]
    tap_ports, kit_ports = _ports(tap, TAP), _ports(spice, KIT_FLOP)
    if line:
        for n, (a, y) in enumerate((("in", "ly0"), ("ly0", "ly1"))):
            nets = {"A": a, "BIAS": bias, "CLK": "clk", "Q": f"lq{n}", "Y": y, "VDD": "vdd", "VSS": "0"}
            lines += [f"Xl{n} " + " ".join(nets[p] for p in tap_ports) + f" {TAP}", f"Clq{n} lq{n} 0 {Q_LOAD_F}"]
        lines.append(f"Cly ly1 0 {Y_LOAD_F}")
        vectors = ["v(in)", "v(ly0)"]
    else:
        if b.flop == TAP:
            nets = {"A": "in", "BIAS": bias, "CLK": "clk", "Q": "out", "Y": "y", "VDD": "vdd", "VSS": "0"}
            lines += ["Xt " + " ".join(nets[p] for p in tap_ports) + f" {TAP}", f"Cy y 0 {Y_LOAD_F}"]
        else:
            nets = {"Q": "out", "Q_N": "nq", "CLK": "clk", "D": "in", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
            lines.append("Xf " + " ".join(nets[p] for p in kit_ports) + f" {KIT_FLOP}")
        lines.append(f"Cq out 0 {Q_LOAD_F}")
        vectors = ["v(out)"]
        if second:
            nets = {"Q": "sec", "Q_N": "nsec", "CLK": "clk", "D": "out", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
            lines += ["Xs " + " ".join(nets[p] for p in kit_ports) + f" {KIT_FLOP}", f"Cs sec 0 {Q_LOAD_F}"]
            vectors.append("v(sec)")
    end = (SECOND_EDGE_NS if second else SAMPLE_NS) + FLIP_AFTER_NS + 0.1
    lines += [".control", f"tran 1p {end}n 0 {cap_ns * 1e3:g}p", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(x for x in lines if x) + "\n", vectors


def _waves(path: Path, n: int) -> tuple[list[float], list[list[float]]]:
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(r) != 2 * n for r in rows):
        raise AssertionError(f"{path}: wrdata rows of {2 * n} columns expected")
    return [float(r[0]) * 1e9 for r in rows], [[float(r[2 * k + 1]) for r in rows] for k in range(n)]


def _cross(ts: list[float], ys: list[float], level: float, rising: bool) -> float:
    for i in range(1, len(ts)):
        a, b = ys[i - 1], ys[i]
        if (a < level <= b) if rising else (a > level >= b):
            return ts[i - 1] + (level - a) * (ts[i] - ts[i - 1]) / (b - a)
    raise AssertionError("no crossing")


@dataclass(frozen=True)
class Reads:
    q: list[float]              # READ_AFTER_NS after the sampling edge
    q_flip: list[float]         # FLIP_AFTER_NS after it
    second: list[float] | None  # the kit flop after the tap, READ_AFTER_NS after SECOND_EDGE_NS
    step_ns: float | None


def _one_session(b: Bench, offset: float, work: Path, second: bool, line: bool, cap_ns: float
                 ) -> tuple[list[float], list[list[float]]]:
    work.mkdir(parents=True, exist_ok=True)
    data = work / "q.txt"
    deck, vectors = indep_deck(b, offset, data.name, extracted_netlist(TAP), second, line, cap_ns)
    indep_ngspice.run(deck, work)
    return _waves(data, len(vectors))


def indep_run(b: Bench, offsets: list[float], work: Path, second: bool = False, line: bool = False,
              cap_ns: float = CAP_NS) -> Reads:
    """Each offset in an ngspice session of its own (as the product: with many
    copies in one deck ngspice's operating point at ss -40 C falls back to its
    last resort, and the charge a floating node of the flop starts with moves a
    falling A's flip point); the line of two taps in one more session."""
    q, q_flip, sec = [], [], []
    for k, s in enumerate(offsets):
        ts, ys = _one_session(b, s, work / f"s{k}", second, False, cap_ns)
        q.append(_interp(ts, ys[0], SAMPLE_NS + READ_AFTER_NS))
        q_flip.append(_interp(ts, ys[0], SAMPLE_NS + FLIP_AFTER_NS))
        if second:
            sec.append(_interp(ts, ys[1], SECOND_EDGE_NS + READ_AFTER_NS))
    step = None
    if line:
        ts, ys = _one_session(b, offsets[len(offsets) // 2], work / "line", False, True, cap_ns)
        half = b.corner.vdd / 2
        step = _cross(ts, ys[1], half, b.rising) - _cross(ts, ys[0], half, b.rising)
    return Reads(q, q_flip, sec if second else None, step)


def _agrees(q: float, in_band: bool, vdd: float, tol: float) -> bool:
    """Q read in the band (or out of it) as wanted, or within `tol` of the limit."""
    if in_band:
        return LOW * vdd - tol < q < HIGH * vdd + tol
    return q <= LOW * vdd + tol or q >= HIGH * vdd - tol


def _new(q: float, vdd: float, rising: bool) -> bool:
    return q > vdd / 2 if rising else q < vdd / 2


def _band(qs: list[float], vdd: float) -> list[int]:
    return [k for k, q in enumerate(qs) if LOW * vdd < q < HIGH * vdd]


def band_steps(steps: dict[int, float], vdd: float) -> list[int]:
    """The steps (k: Q) whose Q lies between LOW and HIGH of VDD, in order."""
    return [k for k, q in sorted(steps.items()) if LOW * vdd < q < HIGH * vdd]


def indep_flip(b: Bench, lo: float, hi: float, work: Path) -> float:
    vdd = b.corner.vdd
    ends = indep_run(b, [lo, hi], work / "ends").q_flip
    if _new(ends[0], vdd, b.rising) or not _new(ends[1], vdd, b.rising):
        raise AssertionError(f"the bracket [{lo}, {hi}] ns does not hold the flip point: Q {ends}")
    k = 0
    while hi - lo >= RESOLUTION_NS:
        mid = (lo + hi) / 2
        if _new(indep_run(b, [mid], work / f"b{k}").q_flip[0], vdd, b.rising):
            hi = mid
        else:
            lo = mid
        k += 1
    return (lo + hi) / 2


def liberty_bracket(corner: str, rising: bool) -> tuple[float, float]:
    """The committed Liberty's capture window of A at its first entry (S from
    -hold to setup), widened by WIDEN_NS on each side."""
    w = liberty.capture_window(committed_lib(corner, cell=TAP), TAP, "A", "CLK")
    setup, hold = w["rise" if rising else "fall"]
    return -hold - WIDEN_NS, setup + WIDEN_NS


def beyond_steps(b: Bench, flip: float, q: list[float], bracket: tuple[float, float], work: Path
                 ) -> dict[int, float]:
    """Q 1 ns after the edge at steps of the grid (k: S = flip + k * STEP_NS)
    beyond the 33 (`q`), where its first step does not read the old value or
    its last the new one: the steps out to the bracket's end on that side are
    bisected for the two beside which Q crosses VDD/2.  Every step run is
    returned; the bracket's end must read the value of its side."""
    vdd, out = b.corner.vdd, {}

    def new_at(k: int) -> bool:
        out[k] = indep_run(b, [flip + k * STEP_NS], work / f"k{k}").q[0]
        return _new(out[k], vdd, b.rising)

    sides = []
    if _new(q[0], vdd, b.rising):
        sides.append((math.floor((bracket[0] - flip) / STEP_NS), -HALF_STEPS))
    if not _new(q[-1], vdd, b.rising):
        sides.append((HALF_STEPS, math.ceil((bracket[1] - flip) / STEP_NS)))
    for lo, hi in sides:
        far = lo if hi == -HALF_STEPS else hi
        if new_at(far) != (far == hi):
            raise AssertionError(f"the bracket's end {flip + far * STEP_NS:.5f} ns reads Q {out[far]:.3f} V "
                                 "1 ns after the edge: not the value of its side")
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if new_at(mid):
                hi = mid
            else:
                lo = mid
    return out


def _case_runs() -> dict[str, dict]:
    """The case at tt and ss, both edges, by the independent deck, once per test run."""
    def make(d: Path):
        from irtick.parallel import map_ordered

        def one(combo):
            corner, rising = combo
            b = Bench(CORNERS[corner], TAP, rising)
            w = d / _combo_id(corner, rising)
            bracket = liberty_bracket(corner, rising)
            flip = indep_flip(b, *bracket, w / "flip")
            r = indep_run(b, [flip + k * STEP_NS for k in range(-HALF_STEPS, HALF_STEPS + 1)], w / "grid",
                          line=True)
            beyond = beyond_steps(b, flip, r.q, bracket, w / "beyond")
            return {"flip": flip, "q": r.q, "step": r.step_ns, "beyond": sorted(beyond.items())}
        return dict(zip([_combo_id(*c) for c in COMBOS], map_ordered(one, COMBOS)))
    return shared("boundary-case-indep", make)


def case_steps(got: dict) -> dict[int, float]:
    """Every step the case's run read (k from the flip point): the 33 and those beyond."""
    steps = {k - HALF_STEPS: q for k, q in enumerate(got["q"])}
    steps.update({int(k): q for k, q in got["beyond"]})
    return steps


# --------------------------------------------------------------------------- the case's table
_CASE_ROW = re.compile(r"^\| (tt|ss), A (rising|falling) \| (\d\.\d{4}) ns \| (\d+) of 33 \| (\d+\.\d\d) ps \|$")


def case_table(path: Path = CASE) -> dict[str, tuple[float, int, float]]:
    """The case README's table: combo -> (flip point ns, steps in band, span ps)."""
    if not path.is_file():
        raise AssertionError(f"case file missing: {path}")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.startswith("| tt,") and not line.startswith("| ss,"):
            continue
        m = _CASE_ROW.match(line)
        if m is None:
            raise AssertionError(f"{path}: unparsed case row {line!r}")
        c, edge, flip, n, span = m.groups()
        rows[_combo_id(c, edge == "rising")] = (float(flip), int(n), float(span))
    if sorted(rows) != ["ss-rise", "tt-fall", "tt-rise"]:
        raise AssertionError(f"{path}: case rows {sorted(rows)}")
    return rows


def test_case_table_reads_and_a_garbled_or_missing_one_fails(tmp_path):
    assert case_table()["tt-rise"] == (0.3596, 12, 2.75)
    assert_case_reader_refuses(case_table, CASE, tmp_path, ("| 12 of 33 |", "| 12 of 3x |"), "| ss,",
                               "case rows")


@pytest.mark.slow
@pytest.mark.parametrize("combo", ["tt-rise", "tt-fall", "ss-rise"])
def test_case_reproduced(combo):
    """The independent deck gives the case's flip point and count of steps in the band
    (the case's grid: 33 steps)."""
    flip, n, span = case_table()[combo]
    got = _case_runs()[combo]
    vdd = CORNERS[combo.split("-")[0]].vdd
    band = _band(got["q"], vdd)
    assert abs(got["flip"] - flip) <= FLIP_CASE_NS, f"flip point {got['flip']:.7f} ns, case {flip} ns"
    assert abs(len(band) - n) <= 1, f"{len(band)} steps in the band, case {n}"
    assert abs((band[-1] - band[0]) * STEP_NS * 1e3 - span) <= STEP_NS * 1e3 + 1e-9


def _regenerates_params() -> list:
    misses = {"tt-rise", "tt-fall", "ss-rise", "ss-fall"}
    return [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason="listed miss (UNMET.md): the TSPC flop "
                                                    "does not regenerate; Q stays between the rails"))
            if c in misses else c for c in (_combo_id(*x) for x in COMBOS)]


@pytest.mark.slow
@pytest.mark.parametrize("combo", _regenerates_params())
def test_no_step_leaves_q_between_10_and_90_percent(combo):
    """The case's expectation: as for the kit flop, no step of the grid leaves Q
    between 10 % and 90 % of VDD 1 ns after the edge; the grid's 33 steps and
    the steps beyond them that this deck's search ran."""
    steps = case_steps(_case_runs()[combo])
    vdd = CORNERS[combo.split("-")[0]].vdd
    band = band_steps(steps, vdd)
    assert not band, f"{len(band)} steps in the band (k from the flip point): " \
                     f"{[(k, round(steps[k], 3)) for k in band]} V"


# --------------------------------------------------------------------------- the committed report
@pytest.fixture(scope="module")
def reported() -> dict[str, boundary.ReportedRow]:
    return {r.key: r for r in boundary.read_report()}


def _key(corner: Corner, flop: str, bias: str, rising: bool) -> str:
    return f"{corner.label} | {flop} | {bias} | {'rise' if rising else 'fall'}"


@pytest.mark.slow
@pytest.mark.parametrize("corner,rising", COMBOS, ids=[_combo_id(*c) for c in COMBOS])
def test_report_equals_the_case_run(reported, corner, rising):
    """At the case's points the report's flip point, band and line step equal the
    independent run's: every step that run read (the 33 and those beyond) lies
    in the report's band if and only if it is in the band there, but at the
    ends of either band, where one step either way is allowed."""
    r = reported[_key(CORNERS[corner], TAP, f"{BIAS_V:.2f}", rising)]
    got = _case_runs()[_combo_id(corner, rising)]
    assert abs(r.flip_ns - got["flip"]) <= FLIP_REPORT_NS, (r.flip_ns, got["flip"])
    vdd, steps = CORNERS[corner].vdd, case_steps(got)
    band = set(band_steps(steps, vdd))
    want = set()
    if r.first_ps is not None:
        want = set(range(round(r.first_ps / (STEP_NS * 1e3)), round(r.last_ps / (STEP_NS * 1e3)) + 1))
    ends = {e + d for e in (min(band | want, default=0), max(band | want, default=0)) for d in (-1, 0, 1)}
    differ = sorted((band ^ want) & set(steps))
    assert all(k in ends for k in differ), f"steps read here {sorted(band)}, the report's band {sorted(want)}"
    assert bool(band) == bool(want), (sorted(band), sorted(want))
    assert abs(r.step_ps - got["step"] * 1e3) <= max(0.05 * r.step_ps, 2.0), (r.step_ps, got["step"])


def _boundary_rows() -> list:
    """Every reported row (the case's run covers only 33 steps of the four at its
    points, where the band may reach further)."""
    return [pytest.param(c, id=c.key.replace(" | ", "-").replace(" ", "")) for c in boundary.cases()]


@pytest.mark.slow
@pytest.mark.parametrize("case", _boundary_rows())
def test_report_row_at_its_boundary(reported, case, tmp_path):
    """The independent deck at the reported steps: Q 3.9 ns after the edge on the old
    side of VDD/2 one step before the flip point and on the new side one step after;
    the first and last in-band steps in the band and the steps beside them outside;
    where no step is in the band, the two steps of the grid beside the read point
    (where Q 1 ns after the edge crosses VDD/2) outside it; the line's step within
    5 % or 2 ps."""
    r = reported[case.key]
    b = Bench(case.point, case.flop, case.rising, case.bias)
    vdd = case.point.vdd
    offs = [r.flip_ns - STEP_NS, r.flip_ns + STEP_NS]
    inside, outside = [], []
    if r.first_ps is not None:
        first, last = r.first_ps * 1e-3, r.last_ps * 1e-3
        inside = [r.flip_ns + first, r.flip_ns + last]
        outside = [r.flip_ns + first - STEP_NS, r.flip_ns + last + STEP_NS]
    else:
        k = math.floor(r.read_ps / (STEP_NS * 1e3))
        outside = [r.flip_ns + k * STEP_NS, r.flip_ns + (k + 1) * STEP_NS]
    got = indep_run(b, offs + inside + outside, tmp_path, line=case.flop == TAP)
    q = got.q
    assert not _new(got.q_flip[0], vdd, case.rising) and _new(got.q_flip[1], vdd, case.rising), got.q_flip[:2]
    if inside:
        for q_in, q_out in ((q[2], q[4]), (q[3], q[5])):
            tol = abs(q_in - q_out) * SHIFT_NS / STEP_NS + 1e-3
            assert _agrees(q_in, True, vdd, tol) and _agrees(q_out, False, vdd, tol), \
                f"an end of the reported band reads {q_in:.4f} V, the step beside it {q_out:.4f} V"
    else:
        tol = abs(q[2] - q[3]) * SHIFT_NS / STEP_NS + 1e-3
        assert _agrees(q[2], False, vdd, tol) and _agrees(q[3], False, vdd, tol), \
            f"beside the read point Q reads {q[2]:.4f} and {q[3]:.4f} V 1 ns after the edge: in the band"
    if case.flop == TAP:
        assert abs(r.step_ps - got.step_ns * 1e3) <= max(0.05 * r.step_ps, 2.0), (r.step_ps, got.step_ns)


@pytest.mark.slow
@pytest.mark.parametrize("corner,rising", COMBOS, ids=[_combo_id(*c) for c in COMBOS])
def test_report_second_stage(reported, corner, rising, tmp_path):
    """A kit flop after the tap, on the next rising edge: at the first and last
    in-band steps its Q is at a rail 1 ns after that edge (the report: no step
    of the band in the band after it)."""
    r = reported[_key(CORNERS[corner], TAP, f"{BIAS_V:.2f}", rising)]
    if r.first_ps is None:
        assert r.after_kit_in_band == 0
        return
    b = Bench(CORNERS[corner], TAP, rising)
    offs = [r.flip_ns + r.first_ps * 1e-3, r.flip_ns + r.last_ps * 1e-3]
    got = indep_run(b, offs, tmp_path, second=True)
    assert r.after_kit_in_band == 0 and not _band(got.second, CORNERS[corner].vdd), got.second


def test_report_rows_are_consistent(reported):
    """Each row's figures agree with one another: the read point (where Q 1 ns
    after the edge crosses VDD/2) within a step of the band, the second stage
    run on the band of every tap row at the Liberty's bias."""
    for r in reported.values():
        vdd = next(p.vdd for p in DC_POINTS if r.key.startswith(p.label))
        step = STEP_NS * 1e3
        if f"| {TAP} | {BIAS_V:.2f} |" in r.key:
            assert r.after_kit_in_band is not None and 0 <= r.after_kit_in_band <= r.in_band, r.key
        else:
            assert r.after_kit_in_band is None, r.key
        if r.in_band == 0:
            assert r.first_ps is None and r.last_ps is None and r.span_ps == 0 and r.levels is None
            continue
        assert r.in_band == round((r.last_ps - r.first_ps) / step) + 1, r.key
        assert r.span_ps == pytest.approx(r.last_ps - r.first_ps, abs=1e-9)
        assert LOW * vdd < r.levels[0] <= r.levels[1] < HIGH * vdd
        assert r.steps >= 2 * HALF_STEPS + 1
        assert r.first_ps - step <= r.read_ps <= r.last_ps + step, (r.key, r.read_ps)
        if r.share_pct is not None:
            assert r.share_pct == pytest.approx(100 * r.in_band * step / r.step_ps, abs=0.01)


def test_missing_or_garbled_report_fails(tmp_path):
    doc = tmp_path / "doc.md"
    text = boundary.DOC.read_text()
    doc.write_text(text.replace(boundary.BEGIN, ""))
    with pytest.raises(BoundaryFailed, match="markers"):
        boundary.read_report(doc)
    rows = [x for x in text.splitlines() if x.startswith("| tt 1.20 V 25 C | irt_tdctap_1 | 0.70 | rise")]
    assert len(rows) == 1
    doc.write_text(text.replace(rows[0], rows[0].replace(" of ", " von ")))
    with pytest.raises(BoundaryFailed, match="unparsed"):
        boundary.read_report(doc)
    doc.write_text(text.replace(rows[0] + "\n", ""))
    with pytest.raises(BoundaryFailed, match="rows"):
        boundary.read_report(doc)
    with pytest.raises(BoundaryFailed, match="missing"):
        boundary.read_report(tmp_path / "none.md")


# --------------------------------------------------------------------------- the measure's parts
VDD = 1.2


@pytest.mark.parametrize("limit", [boundary.BAND_LOW, boundary.BAND_HIGH])
def test_band_limits(limit):
    assert boundary.in_band(limit * VDD + (1e-3 if limit < 0.5 else -1e-3), VDD)
    assert not boundary.in_band(limit * VDD + (-1e-3 if limit < 0.5 else 1e-3), VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_level_range_is_least_and_greatest(order):
    qs = [0.0, 0.2, 0.5, 0.9, 1.2][::order]
    assert boundary.level_range(qs, VDD) == (0.2, 0.9)
    assert boundary.level_range([0.0, 1.2], VDD) is None


def test_band_span_and_polarity():
    assert boundary.band_span_ns([3, 4, 5]) == pytest.approx(2 * boundary.STEP_NS)
    assert boundary.band_span_ns([]) == 0.0
    assert boundary.stores_new(0.7, VDD, True) and not boundary.stores_new(0.5, VDD, True)
    assert boundary.stores_new(0.5, VDD, False) and not boundary.stores_new(0.7, VDD, False)


def _fake_runs(monkeypatch, q_read, q_flip=None) -> list[float]:
    """boundary.run replaced: Q READ_NS after the edge is q_read(S), Q
    FLIP_READ_NS after it q_flip(S) (default the same).  Returns the list to
    which every offset of a second-stage run is added."""
    q_flip = q_flip or q_read
    second: list[float] = []

    def fake(nets, c, offsets, work, name, second_stage=False, line=False):
        if second_stage:
            second.extend(offsets)
        return boundary.Reads([q_read(s) for s in offsets], [q_flip(s) for s in offsets],
                              [0.0] * len(offsets) if second_stage else None, 0.1 if line else None)
    monkeypatch.setattr(boundary, "run", fake)
    return second


def _case(rising: bool = True) -> boundary.Case:
    return boundary.Case(DC_POINTS[1], TAP, BIAS_V, rising)


def test_grid_widens_where_the_band_reaches_an_end(monkeypatch, tmp_path):
    """A band from -20 to +3 steps: the grid widens once on the low side only."""
    step = boundary.STEP_NS
    _fake_runs(monkeypatch, lambda s: 0.6 if -20.5 * step < s < 3.5 * step else 0.0 if s < 0 else 1.2)
    g = boundary.grid(None, _case(), 0.0, 0.0, tmp_path)
    assert g.first == -2 * boundary.HALF_STEPS and len(g.q) == 3 * boundary.HALF_STEPS + 1
    band = boundary.band_indices(g.q, VDD)
    assert g.first + band[0] == -20 and g.first + band[-1] == 3


def test_grid_too_wide_fails(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, lambda s: 0.6)
    with pytest.raises(BoundaryFailed, match="widenings"):
        boundary.grid(None, _case(), 0.0, 0.0, tmp_path)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("band_at", [(18, 25), (-31, -24), (-3, 2)], ids=["after", "before", "around"])
def test_search_finds_the_band_where_q_read_crosses(monkeypatch, tmp_path, rising, band_at):
    """Q 3.9 ns after the edge flips at S = 0; Q 1 ns after it goes from the old
    to the new value through a band of steps that lies after the flip point,
    before it (each beyond HALF_STEPS) or around it: the measure finds every
    step of it, and the second stage runs on them."""
    step, (lo, hi) = boundary.STEP_NS, band_at
    old, new = (0.0, VDD) if rising else (VDD, 0.0)

    def q_read(s: float) -> float:
        k = round(s / step)
        return old if k < lo else new if k > hi else old + (new - old) * (k - lo + 1) / (hi - lo + 2)
    second = _fake_runs(monkeypatch, q_read, lambda s: old if s < 0 else new)
    row = boundary.measure(None, _case(rising), tmp_path)
    assert [row.grid.first + k for k in row.band] == list(range(lo, hi + 1))
    assert lo - 1 <= (row.read_ns - row.flip_ns) / step <= hi + 1
    assert [round((s - row.flip_ns) / step) for s in second] == list(range(lo, hi + 1))
    assert row.after_kit_in_band == 0
    line = boundary.parse_row(boundary.row_line(row))
    assert (line.in_band, line.first_ps, line.last_ps) == \
        (hi - lo + 1, round(lo * step * 1e3, 2), round(hi * step * 1e3, 2))
    assert line.read_ps == round((row.read_ns - row.flip_ns) * 1e3, 2)


def test_grid_whose_ends_do_not_read_old_and_new_fails(monkeypatch, tmp_path):
    """Q 1 ns after the edge reads the new value at both ends of the grid (it
    does not move one way as S grows): the measure fails."""
    _fake_runs(monkeypatch, lambda s: VDD, lambda s: 0.0 if s < 0 else VDD)
    with pytest.raises(BoundaryFailed, match="not the old and the new value"):
        boundary.grid(None, _case(), 0.0, 0.0, tmp_path)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_flip_and_read_points_bisect_and_a_bracket_without_them_fails(monkeypatch, tmp_path, rising):
    """The flip point from Q 3.9 ns after the edge, the read point from Q 1 ns
    after it, each where its own read crosses VDD/2."""
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    _fake_runs(monkeypatch, lambda s: new if s > 0.3150 else old, lambda s: new if s > 0.3125 else old)
    assert boundary.flip_point(None, _case(rising), tmp_path) == \
        pytest.approx(0.3125, abs=boundary.FLIP_RESOLUTION_NS)
    assert boundary.read_point(None, _case(rising), tmp_path) == \
        pytest.approx(0.3150, abs=boundary.READ_RESOLUTION_NS)
    _fake_runs(monkeypatch, lambda s: old)
    for find in (boundary.flip_point, boundary.read_point):
        with pytest.raises(BoundaryFailed, match="bracket"):
            find(None, _case(rising), tmp_path)


def test_grid_span_covers_the_flip_and_the_read_point():
    h, step = boundary.HALF_STEPS, boundary.STEP_NS
    assert boundary.grid_span(0.0, 0.0) == (-h, h)
    assert boundary.grid_span(0.0, 5.1 * step) == (-h, 6 + h)
    assert boundary.grid_span(0.0, -5.1 * step) == (-6 - h, h)


def test_planted_grid_at_the_flip_point_fails(tmp_path):
    """The planted bug tests/cases/boundary/grid_at_flip_point.patch (the grid
    HALF_STEPS to each side of the flip point only, as the search was before
    it looked for the read point) with a band 18 to 25 steps after the flip
    point: the measure fails, as the grid's last step does not read the new
    value; the same code on a plain copy finds the band's 8 steps."""
    code = f"""
import irtick
assert irtick.__file__.startswith(SRC), irtick.__file__
from pathlib import Path
from irtick.corners import DC_POINTS
from irtick.proofs import boundary
step = boundary.STEP_NS
def q_read(s):
    k = round(s / step)
    return {VDD} if k < 18 else 0.0 if k > 25 else {VDD} * (26 - k) / 9
def fake(nets, c, offsets, work, name, second_stage=False, line=False):
    return boundary.Reads([q_read(s) for s in offsets], [{VDD} if s < 0 else 0.0 for s in offsets],
                          [0.0] * len(offsets) if second_stage else None, 0.1 if line else None)
boundary.run = fake
try:
    row = boundary.measure(None, boundary.Case(DC_POINTS[1], "{TAP}", {BIAS_V}, False), Path({str(tmp_path)!r}))
    print("RESULT", len(row.band))
except boundary.BoundaryFailed as e:
    print("RESULT failed", "not the old and the new value" in str(e))
"""
    found = {}
    for name, patch in (("plain", None), ("planted", PATCHES / "grid_at_flip_point.patch")):
        src = patched_source(tmp_path / name, patch)
        out = subprocess.run([sys.executable, "-c", f"SRC = {str(src)!r}\n" + code], capture_output=True,
                             text=True, env={**os.environ, "PYTHONPATH": str(src)})
        lines = [x for x in out.stdout.splitlines() if x.startswith("RESULT ")]
        assert out.returncode == 0 and len(lines) == 1, out.stderr
        found[name] = lines[0].split(maxsplit=1)[1]
    assert found == {"plain": "8", "planted": "failed True"}, found


@pytest.mark.parametrize("corner,rising", COMBOS, ids=[_combo_id(*c) for c in COMBOS])
def test_band_lies_inside_the_liberty_window(reported, corner, rising):
    """docs/irt_tdctap_1.md: the band lies between the Liberty's hold and setup on A
    (at its first entry), so a design that meets them never samples in it."""
    r = reported[_key(CORNERS[corner], TAP, f"{BIAS_V:.2f}", rising)]
    lo, hi = liberty_bracket(corner, rising)
    lo, hi = lo + WIDEN_NS, hi - WIDEN_NS
    if r.first_ps is not None:
        assert lo < r.flip_ns + r.first_ps * 1e-3 and r.flip_ns + r.last_ps * 1e-3 < hi


@pytest.mark.parametrize("want_in", [True, False])
def test_agreement_at_a_band_end_is_judged_within_its_shift(want_in):
    limit = HIGH * VDD
    inside, outside = limit - 2e-3, limit + 2e-3
    assert _agrees(inside if want_in else outside, want_in, VDD, 0.0)
    assert not _agrees(outside if want_in else inside, want_in, VDD, 1e-3)
    assert _agrees(outside if want_in else inside, want_in, VDD, 3e-3)


@pytest.mark.slow
@pytest.mark.parametrize("corner,rising", [("tt", True), ("ss", True)], ids=["tt-rise", "ss-rise"])
def test_product_deck_gives_the_reported_row(reported, corner, rising, tmp_path):
    """The product's own deck (the command runs it only when it writes the report)
    still gives the committed row at its boundary: the flip point between the steps
    beside it, the band's ends in the band, the steps beside them outside, the
    line's step, and the second stage at the band's ends."""
    c = boundary.Case(CORNERS[corner], TAP, BIAS_V, rising)
    r = reported[c.key]
    nets = boundary.Netlists(boundary.Dut.from_netlist(extracted_netlist(TAP), TAP, boundary.TAP_PORTS),
                             kit.stdcell("spice"))
    first, last = r.flip_ns + r.first_ps * 1e-3, r.flip_ns + r.last_ps * 1e-3
    # the line runs at the middle offset, the flip point, as in the report
    offs = [r.flip_ns - STEP_NS, r.flip_ns + STEP_NS, first, r.flip_ns, last, first - STEP_NS, last + STEP_NS]
    got = boundary.run(nets, c, offs, tmp_path, "check", line=True)
    vdd = c.point.vdd
    assert not _new(got.q_flip[0], vdd, rising) and _new(got.q_flip[1], vdd, rising), got.q_flip[:2]
    assert _band([got.q[2], got.q[4]], vdd) == [0, 1] and not _band(got.q[5:7], vdd), got.q
    assert abs(got.step_ns * 1e3 - r.step_ps) <= 0.05, (got.step_ns, r.step_ps)
    second = boundary.run(nets, c, [first, last], tmp_path, "second", second_stage=True)
    assert not _band(second.kit_q, vdd) and r.after_kit_in_band == 0, second.kit_q
