"""irt_tdctap_1's hold on a falling A holds for the whole clock phase: the case
c-tap-lateflip (tests/fixtures/c-tap-lateflip/README.md), both of its tables,
and the committed hold at each CLK slew of the case, with a deck written here
apart from the product's (irtick.char.seqchar).

The flop does not regenerate: an A edge that reaches D while CLK rises can
leave X1 part-way, and X2 then discharges slowly, so Q may change several
nanoseconds after the edge.  The product's setup, hold and pulse-width trials
judge Q over the whole clock phase after the sampling edge, up to
seqchar.LONGEST_PHASE_NS, the longest the library allows (seqchar's
docstring).  What is checked here:

- the case: each of its 30 trials in an ngspice session of its own, Q read at
  the case's times; the reads must agree with the case's table, and every
  trial whose A edge meets the committed hold must keep the old value at
  every read;
- the committed hold_rising fall_constraint at the first A slew and each CLK
  slew of the case (tt and ss) at its boundary, with CLK high for the longest
  phase: an A edge that meets the entry by its arc limit (libcheck.arc_limit,
  the specification's limit for an arc) keeps the old value from 1 ns after
  the edge to 1 ns after CLK falls; one that misses it by that limit does not;
- the hold is bisected from each value stored before the edge and the later
  limit written: at one point (tt, first A slew, CLK slew 0.3294 ns) probes
  with the case's history and CLK high for the longest phase bear out the
  committed entry and refute the earlier of the product's two limits (both
  in a note of the committed cell; a min written for the max) and the hold
  that a copy with the planted bug tests/cases/char/hold_read_once.patch (Q
  read once, 1 ns after the edge) finds.  That the committed entries are the
  product's own: the regeneration check of tests/test_char_seq.py.

The independent deck drives A and CLK with PWL sources whose breakpoints it
writes itself, asks ngspice for steps of at most 2 ps where A and CLK move (as
the case does throughout) and of at most 20 ps elsewhere, writes Q with
`wrdata` and reads it here by linear interpolation; it shares with the
product the extracted netlist (one extraction per test run) and the kit's
models, and runs on the tests' own runner (indep_ngspice).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

import indep_ngspice
from conftest import ROOT, assert_case_reader_refuses, patched_source
from seq_indep import _ports
from test_char_shared import committed_lib, extracted_netlist, hold_note_tables, result_in_copy, shared
from test_proof_boundary import _breaks, _pwl_ns, _waves
from test_proof_sampling import _interp

from irtick.char import libcheck, seqchar
from irtick.corners import CORNERS
from irtick.views import liberty

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hold-phase")]

CASE = ROOT / "tests" / "fixtures" / "c-tap-lateflip" / "README.md"
PATCH = ROOT / "tests" / "cases" / "char" / "hold_read_once.patch"
TAP = "irt_tdctap_1"

# The case's conditions, read from its README and written here again (ns, V, F).
A_SLEW_NS = 0.0186
OLD_HIGH_NS = (3.0, 5.0)
SAMPLE_NS = 10.0
LONG_HIGH_END_NS = 20.5         # the first table: CLK high until here
RUNNING_FALL_NS = 12.5          # the second table: CLK falls here (a 5 ns clock)
BIAS_V = 0.70
Q_LOAD_F, Y_LOAD_F = 23.4e-15, 1e-15
READS_LONG = (1.0, 2.0, 3.9, 9.9)
READS_RUNNING = (1.0, 2.4, 3.5, 4.9)
RUNNING_SLEW_NS = 0.3294
# This deck's numerics: where A and CLK move (from BREAK_BEFORE_NS before the
# earlier of their edges to BREAK_AFTER_NS after CLK's) a breakpoint every
# 2 ps (test_proof_boundary's _breaks), so that ngspice's steps there are at
# most 2 ps, as the case's are throughout (the charge the sample leaves on X1
# is set there); elsewhere steps of at most TMAX_PS.
BREAK_BEFORE_NS, BREAK_AFTER_NS = 0.08, 0.5
TMAX_PS = 20

# The case prints Q to 1 mV from another deck.  Where Q moves fast a shift of
# its change by a fraction of a picosecond moves the read far more: a read
# agrees when it lies within READ_TOL_V of the case's, or both lie on the same
# side of each of the limits VALID and 1 - VALID of VDD.
READ_TOL_V = 0.03
VALID = seqchar.VALID


@dataclass(frozen=True)
class Trial:
    table: str                  # "long" (CLK high to 20.5 ns) or "running" (a 5 ns clock)
    corner: str
    clk_slew_ns: float
    hold_ns: float              # the case's HOLD column (the Liberty it was run against)
    lead_ns: float
    q: tuple[float, ...]        # the case's reads (V)

    @property
    def id(self) -> str:
        return f"{self.table}-{self.corner}-{self.clk_slew_ns:g}-{self.lead_ns:g}"

    @property
    def reads(self) -> tuple[float, ...]:
        return READS_LONG if self.table == "long" else READS_RUNNING


_NUM = r"(\d+\.\d+)"
_LONG_ROW = re.compile(rf"^\| (tt|ss) \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \|$")
_RUNNING_ROW = re.compile(rf"^\| (tt|ss) \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \|$")


def case_trials(path: Path = CASE) -> list[Trial]:
    """Both tables of the case README: 19 rows with CLK high to 20.5 ns and 11
    with a running 5 ns clock (CLK slew 0.3294 ns)."""
    if not path.is_file():
        raise AssertionError(f"case file missing: {path}")
    out = []
    for line in path.read_text().splitlines():
        if not (line.startswith("| tt |") or line.startswith("| ss |")):
            continue
        m = _LONG_ROW.match(line)
        if m:
            c, slew, hold, lead, *q = m.groups()
            out.append(Trial("long", c, float(slew), float(hold), float(lead), tuple(map(float, q))))
            continue
        m = _RUNNING_ROW.match(line)
        if m is None:
            raise AssertionError(f"{path}: unparsed case row {line!r}")
        c, hold, lead, *q = m.groups()
        out.append(Trial("running", c, RUNNING_SLEW_NS, float(hold), float(lead), tuple(map(float, q))))
    counts = (sum(t.table == "long" for t in out), sum(t.table == "running" for t in out))
    if counts != (19, 11):
        raise AssertionError(f"{path}: {counts[0]} rows of the first table and {counts[1]} of the second, "
                             f"19 and 11 expected")
    return out


# --------------------------------------------------------------------------- the deck
def _edges(vdd: float, ramp: float, changes: list[tuple[float, float]], start: float) -> list[tuple[float, float]]:
    """A PWL of linear ramps of `ramp` (0-100 %), one per (50 % time, new level)."""
    pts, level = [(0.0, start)], start
    for t, v in changes:
        pts += [(t - ramp / 2, level), (t + ramp / 2, v)]
        level = v
    return pts


def deck(corner: str, clk_slew_ns: float, lead_ns: float, high_end_ns: float, stop_ns: float,
         data: str) -> str:
    """CLK stores 1 (high 3 to 5 ns), samples at 10 ns and falls at high_end_ns;
    A falls once lead_ns before the sampling edge."""
    c = CORNERS[corner]
    vdd, tap = c.vdd, extracted_netlist(TAP)
    clk = _edges(vdd, clk_slew_ns / 0.6, [(OLD_HIGH_NS[0], vdd), (OLD_HIGH_NS[1], 0.0), (SAMPLE_NS, vdd),
                                          (high_end_ns, 0.0)], 0.0)
    a = _edges(vdd, A_SLEW_NS / 0.6, [(SAMPLE_NS - lead_ns, 0.0)], vdd)
    t0 = min(SAMPLE_NS - lead_ns, SAMPLE_NS) - clk_slew_ns / 0.6 - BREAK_BEFORE_NS
    t1 = SAMPLE_NS + clk_slew_ns / 0.6 + BREAK_AFTER_NS
    marks = [(0.0, 0.0)] + [(t, 0.0) for t in _breaks(t0, t1)]
    nets = {"A": "a", "BIAS": "bn", "CLK": "clk", "Q": "q", "Y": "y", "VDD": "vdd", "VSS": "0"}
    return "\n".join([
        f"* tests: {TAP}, a falling A {lead_ns} ns before CLK, CLK high to {high_end_ns} ns",
        f".lib cornerMOSlv.lib {c.model_section}", f".include {tap}", f".temp {c.temp}",
        f"Vsupply vdd 0 dc {vdd}", f"Vbias bn 0 dc {BIAS_V}",
        f"Vclock clk 0 {_pwl_ns(clk)}", f"Va a 0 {_pwl_ns(a)}",
        f"Vmarks marks 0 {_pwl_ns(marks)}", "Rmarks marks 0 1k",
        "Xtap " + " ".join(nets[p] for p in _ports(tap, TAP)) + f" {TAP}",
        f"Cq q 0 {Q_LOAD_F}", f"Cy y 0 {Y_LOAD_F}",
        ".control", f"tran 1p {stop_ns}n 0 {TMAX_PS}p", f"wrdata {data} v(q)", ".endc", ".end", ""])


def simulate(corner: str, clk_slew_ns: float, lead_ns: float, high_end_ns: float, stop_ns: float,
             work: Path) -> tuple[list[float], list[float]]:
    """One trial in an ngspice session of its own, from the operating point."""
    work.mkdir(parents=True, exist_ok=True)
    indep_ngspice.run(deck(corner, clk_slew_ns, lead_ns, high_end_ns, stop_ns, "q.txt"), work)
    ts, (q,) = _waves(work / "q.txt", 1)
    return ts, q


def least_in_phase(corner: str, clk_slew_ns: float, lead_ns: float, work: Path) -> float:
    """CLK high for the longest phase after the sampling edge: Q's least value
    from CHECK_NS after the edge to CHECK_NS after CLK falls."""
    phase, check = seqchar.LONGEST_PHASE_NS, seqchar.CHECK_NS
    end = SAMPLE_NS + phase + check
    ts, q = simulate(corner, clk_slew_ns, lead_ns, SAMPLE_NS + phase, end + 0.05, work)
    return min(v for t, v in zip(ts, q) if SAMPLE_NS + check <= t <= end)


def _case_runs() -> dict[str, list[float]]:
    """Every trial of the case, once per test run: {trial id: Q at its reads}."""
    def make(d: Path):
        from irtick.parallel import map_ordered

        def one(t: Trial) -> list[float]:
            if t.table == "long":
                ts, q = simulate(t.corner, t.clk_slew_ns, t.lead_ns, LONG_HIGH_END_NS,
                                 SAMPLE_NS + READS_LONG[-1] + 0.1, d / t.id)
            else:
                ts, q = simulate(t.corner, t.clk_slew_ns, t.lead_ns, RUNNING_FALL_NS,
                                 SAMPLE_NS + READS_RUNNING[-1] + 0.05, d / t.id)
            return [_interp(ts, q, SAMPLE_NS + r) for r in t.reads]
        trials = case_trials()
        return dict(zip([t.id for t in trials], map_ordered(one, trials)))
    return shared("hold-phase-case", make)


def _side(q: float, vdd: float) -> int:
    return 0 if q < VALID * vdd else 2 if q > (1 - VALID) * vdd else 1


def agrees(got: float, case: float, vdd: float) -> bool:
    return abs(got - case) <= READ_TOL_V or _side(got, vdd) == _side(case, vdd)


def committed_hold(corner: str, clk_slew_ns: float, lib: Path | None = None) -> float:
    """-hold_rising fall_constraint (ns) at the first A slew and `clk_slew_ns`:
    a falling A that comes less than this before the clock edge meets the hold."""
    view = liberty.read_cell(lib or committed_lib(corner, cell=TAP), TAP)
    k = [c for c in view.constraints if c.timing_type == "hold_rising"][0]
    return -k.tables["fall_constraint"][k.index_1.index(A_SLEW_NS)][k.index_2.index(clk_slew_ns)]


def keeps_old(qs: list[float], vdd: float) -> bool:
    return all(q > (1 - VALID) * vdd for q in qs)


def misses(trials: list[Trial], reads: dict[str, list[float]], hold_of) -> list[str]:
    """The trials whose A edge meets the hold (hold_of(corner, CLK slew), ns)
    and whose Q leaves the old value at a read."""
    out = []
    for t in trials:
        vdd = CORNERS[t.corner].vdd
        if t.lead_ns < hold_of(t.corner, t.clk_slew_ns) and not keeps_old(reads[t.id], vdd):
            out.append(f"{t.id}: Q {reads[t.id]} V")
    return out


# --------------------------------------------------------------------------- the case
def test_case_tables_read_and_a_garbled_or_missing_one_fails(tmp_path):
    trials = case_trials()
    first = trials[0]
    assert (first.table, first.corner, first.clk_slew_ns, first.hold_ns, first.lead_ns) == \
        ("long", "tt", 0.0186, 0.1137, 0.1087)
    assert [t for t in trials if t.table == "running"][-1].q == (1.080, 1.025, 0.233, 0.093)
    assert_case_reader_refuses(case_trials, CASE, tmp_path, ("| 0.1112 | 1.200 |", "| 0.1112 | 1.2x0 |"),
                               "| 0.23200 |", "19 and 11 expected")


@pytest.mark.parametrize("trial", case_trials(), ids=lambda t: t.id)
def test_case_reproduced(trial):
    """The independent deck gives the case's reads."""
    got = _case_runs()[trial.id]
    vdd = CORNERS[trial.corner].vdd
    assert all(agrees(g, c, vdd) for g, c in zip(got, trial.q)), (got, trial.q)


def test_an_edge_that_meets_the_committed_hold_keeps_the_old_value():
    """Every trial of the case whose A edge meets the committed hold keeps Q
    within VALID of the old value at each read.  The committed hold is judged
    over a 20 ns phase from either stored value, and at five of the six groups
    it lies before the case's earliest A edge; at tt, CLK slew 0.3294 ns, the
    group's first trial (0.1253 ns) meets it, so the check is not empty (the
    hold's boundary at every group: test_committed_hold_holds_for_the_longest_phase)."""
    trials, reads = case_trials(), _case_runs()
    assert misses(trials, reads, committed_hold) == []
    met = [t.id for t in trials if t.lead_ns < committed_hold(t.corner, t.clk_slew_ns)]
    assert met == ["long-tt-0.3294-0.1253"], met


def test_the_case_fails_the_hold_it_was_filed_against():
    """The hold the case was run against (its HOLD column, the Liberty before the
    whole-phase rule) fails the check: 13 trials of the first table and 9 of
    the 11 of the second meet it and lose the old value (the first trial at
    each corner of the second table stays within VALID of it)."""
    trials, reads = case_trials(), _case_runs()
    stated = {(t.corner, t.clk_slew_ns): t.hold_ns for t in trials}
    found = misses(trials, reads, lambda c, s: stated[(c, s)])
    assert sum(f.startswith("long-") for f in found) == 13, found
    assert sum(f.startswith("running-") for f in found) == 9, found


def test_misses_is_judged_on_each_read_and_each_side_of_the_hold():
    """The verdict on made-up reads: a trial that meets the hold and leaves the
    old value at its last read only is a miss; the same trial just past the
    hold, or keeping the old value, is not."""
    t = Trial("long", "tt", 0.0186, 0.1, 0.0990, (0.0,) * 4)
    hold = {"tt": 0.1}
    late = {t.id: [1.2, 1.2, 1.2, 0.9]}
    kept = {t.id: [1.2, 1.2, 1.2, 1.1]}
    assert misses([t], late, lambda c, s: hold[c]) != []
    assert misses([t], kept, lambda c, s: hold[c]) == []
    assert misses([t], late, lambda c, s: 0.0985) == []


# --------------------------------------------------------------------------- the hold at its boundary
POINTS = [(c, s) for c in ("tt", "ss") for s in seqchar.CONSTRAINT_CLK_SLEWS_NS]


def _boundary_runs() -> dict[str, dict[str, float]]:
    """At each point of POINTS, an A edge inside and one outside the committed
    hold by its arc limit: Q's least value over the longest phase."""
    def make(d: Path):
        from irtick.parallel import map_ordered

        def one(job):
            (corner, slew), side = job
            hold = committed_hold(corner, slew)
            lead = hold - libcheck.arc_limit(hold) if side == "meets" else hold + libcheck.arc_limit(hold)
            return {"lead": lead, "least": least_in_phase(corner, slew, lead, d / f"{corner}-{slew}-{side}")}
        jobs = [(p, side) for p in POINTS for side in ("meets", "misses")]
        got = map_ordered(one, jobs)
        return {f"{c}-{s}-{side}": g for ((c, s), side), g in zip(jobs, got)}
    return shared("hold-phase-boundary", make)


@pytest.mark.parametrize("corner,slew", POINTS)
def test_committed_hold_holds_for_the_longest_phase(corner, slew):
    """An A edge that meets the entry by its arc limit keeps the old value over
    the whole phase; one that misses it by the limit does not."""
    vdd, runs = CORNERS[corner].vdd, _boundary_runs()
    inside, outside = runs[f"{corner}-{slew}-meets"], runs[f"{corner}-{slew}-misses"]
    assert inside["least"] > (1 - VALID) * vdd, inside
    assert outside["least"] <= (1 - VALID) * vdd, outside


# --------------------------------------------------------------------------- the product's bisection
# One point where the two stored values' holds lie apart (tt, first A slew, CLK
# slew 0.3294 ns): the case's history (Q already holds the value the edge
# stores) loses Q at A edges that the product's other bisection (Q changes at
# the edge) lets pass.  The probes: A edges LEAD ns before CLK, the case's
# history, CLK high for the longest phase; a hold H is refuted when a probe
# with LEAD under H - PROBE_TOL_NS loses the old value in the window.
PRODUCT_POINT = ("tt", 2)       # corner, index of the CLK slew (0.3294 ns)
PROBE_LEADS_NS = (0.1250, 0.1270, 0.1290, 0.1300, 0.1310, 0.1320)
# The product bisects on 0.31 ps steps with time steps of up to 50 ps; this
# deck takes steps of up to 2 ps: a hold is judged 1 ps short of its value.
PROBE_TOL_NS = 0.001


def _probe_runs() -> dict[str, float]:
    """{LEAD: Q's least value in the window} at PRODUCT_POINT."""
    corner, j = PRODUCT_POINT
    slew = seqchar.CONSTRAINT_CLK_SLEWS_NS[j]

    def make(d: Path):
        from irtick.parallel import map_ordered

        def one(lead: float) -> float:
            return least_in_phase(corner, slew, lead, d / f"lead-{lead:g}")
        return {f"{lead:g}": least for lead, least in zip(PROBE_LEADS_NS, map_ordered(one, PROBE_LEADS_NS))}
    return shared("hold-phase-probes", make)


def refuting_probes(hold_ns: float) -> list[str]:
    """The probes that meet `hold_ns` (ns before CLK) by PROBE_TOL_NS and lose Q."""
    vdd = CORNERS[PRODUCT_POINT[0]].vdd
    return [f"LEAD {lead}: least Q {least:.3f} V" for lead, least in _probe_runs().items()
            if float(lead) < hold_ns - PROBE_TOL_NS and least <= (1 - VALID) * vdd]


def test_committed_hold_at_the_product_point_is_borne_out_by_the_probes():
    """No probe that meets the committed hold loses Q; at least one probe meets
    it and at least one that does not loses Q (the probes bracket it)."""
    corner, j = PRODUCT_POINT
    hold = committed_hold(corner, seqchar.CONSTRAINT_CLK_SLEWS_NS[j])
    assert refuting_probes(hold) == []
    runs, vdd = _probe_runs(), CORNERS[corner].vdd
    assert any(float(lead) < hold - PROBE_TOL_NS for lead in runs)
    assert any(float(lead) > hold and least <= (1 - VALID) * vdd for lead, least in runs.items())


def _product_holds(src: Path, work: Path) -> dict[str, float]:
    """The product's hold_fall bisections at PRODUCT_POINT, first A slew, run
    from the source tree `src` (a planted copy): {"written": .., "changed":
    .., "kept": ..}, each as -hold (ns, the latest A edge before CLK that
    meets it)."""
    corner, j = PRODUCT_POINT
    code = f"""
import json
from pathlib import Path
from irtick import cells
from irtick.char import bench, seqchar
from irtick.corners import CORNERS
dut = bench.Dut.from_netlist(Path({str(extracted_netlist(TAP))!r}), {TAP!r}, cells.get({TAP!r}).ports)
plans = [b for b in seqchar.bisections() if b.key in (("hold_fall", 0, {j}), ("hold_fall_kept", 0, {j}))]
assert len(plans) == 2
r = seqchar.run_corner(dut, CORNERS[{corner!r}], {BIAS_V!r}, Path({str(work)!r}), ({A_SLEW_NS!r},), (0.001,),
                       plans, clk_slews_ns=(seqchar.CLK_SLEWS_NS[0],))
print("RESULT " + json.dumps({{"written": r.constraints["hold_fall"][0][{j}],
                              "changed": r.hold_each["hold_fall"][0][{j}],
                              "kept": r.hold_each["hold_fall_kept"][0][{j}]}}))
"""
    return {k: -v for k, v in result_in_copy(src, code).items()}


def note_holds(corner: str, j: int, lib: Path | None = None) -> dict[str, float]:
    """The two bisections of the falling A's hold at the first A slew and CLK
    slew j, from the note of the committed Liberty cell, as -hold (ns)."""
    changed, kept = hold_note_tables(lib or committed_lib(corner, cell=TAP), "fall_constraint")
    return {"changed": -changed[0][j], "kept": -kept[0][j]}


def test_committed_hold_is_the_later_of_its_two_and_the_earlier_is_refuted():
    """At PRODUCT_POINT the committed hold is the later of the product's two
    bisections (the cell's note), here the one after the same stored value;
    the other alone (a min written for the max) is refuted by the probes."""
    corner, j = PRODUCT_POINT
    both = note_holds(corner, j)
    written = committed_hold(corner, seqchar.CONSTRAINT_CLK_SLEWS_NS[j])
    assert abs(written - min(both.values())) <= 5e-5 and both["kept"] < both["changed"], (written, both)
    assert refuting_probes(written) == []
    assert refuting_probes(both["changed"]) != [], both


def test_a_missing_note_fails(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text(committed_lib("tt", cell=TAP).read_text().replace("the greater of two bisections", "x"))
    with pytest.raises(AssertionError, match="no note"):
        note_holds("tt", 0, bad)


def test_planted_single_read_gives_a_hold_the_probes_refute(tmp_path):
    """tests/cases/char/hold_read_once.patch: the product's trials read Q once,
    1 ns after the edge; its hold at PRODUCT_POINT lets A edges that lose Q in
    the phase meet it."""
    got = _product_holds(patched_source(tmp_path, PATCH), tmp_path / "run")
    assert refuting_probes(got["written"]) != [], got
