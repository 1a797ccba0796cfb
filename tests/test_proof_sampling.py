"""irt_sati_1 sampling its small swing with irt_rbias live on BIAS: the case
c-sampler-live (tests/fixtures/c-sampler-live/README.md) at its nine points,
and the report of docs/irt_sati_1.md ("Sampling with the loop's BIAS") checked
at its boundaries, with a deck written here apart from the product's
(irtick.proofs.sampling).

The independent deck drives A with a PULSE source (the product writes a PWL),
writes Y and BIAS with `wrdata` and reads Y at the sampling times by linear
interpolation here (the product uses `meas ... find ... at=`).  It shares with
the product the extracted netlists (one extraction per test run) and the
kit's models.  The product's own deck runs at two points only,
against the committed rows.

Listed misses (strict xfail, UNMET.md): at ss 1.08 V, -40, 25 and 125 C, the
sampler does not resolve the swing at a 2 ns period.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
import indep_ngspice
from conftest import ROOT, assert_case_reader_refuses
from sampling_decks import bias_faults
from seq_indep import _ports
from test_char_shared import extracted_netlist, shared

from irtick import cells
from irtick.char.bench import Dut
from irtick.corners import DC_POINTS, RES_SECTION, Corner
from irtick.proofs import sampling
from irtick.proofs.sampling import SamplingFailed

CASE = ROOT / "tests" / "fixtures" / "c-sampler-live" / "README.md"
RBIAS_DOC = ROOT / "docs" / "irt_rbias.md"
LABELS = [p.label for p in DC_POINTS]

# The case's conditions, read from its README and written here again.
PERIOD_NS, CYCLES, LEAD_NS, EDGE_NS, LOAD_F = 2.0, 20, 10.0, 0.05, 1e-15
LOW_FRACTION, HIGH_FRACTION = 4 / 9, 6 / 9
READ_BEFORE_NS = 0.001
# The case's table prints BIAS to 0.1 mV and Y to 1 mV.  BIAS must agree to
# the printed digit plus half a digit of rounding; Y within 10 mV (Y lies at a
# rail or, where it is judged close, 40 mV from the limit: ss 125 C).
BIAS_MATCH_V = 0.15e-3
Y_MATCH_V = 0.010
LISTED_MISSES = {"ss 1.08 V -40 C", "ss 1.08 V 25 C", "ss 1.08 V 125 C"}


@dataclass(frozen=True)
class IndepResult:
    bias: float
    least_high: float
    greatest_low: float
    passed: bool


def _x(name: str, netlist: Path, cell: str, nets: dict[str, str]) -> str:
    return f"X{name} " + " ".join(nets[p] for p in _ports(netlist, cell)) + f" {cell}"


def indep_deck(point: Corner, period_ns: float, rbias: Path, sati: Path, data: str) -> str:
    vdd = point.vdd
    low, high = LOW_FRACTION * vdd, HIGH_FRACTION * vdd
    stop_ns = LEAD_NS + CYCLES * period_ns
    step_ns = max(0.01, period_ns / 200)     # at most 10 ps at 2 ns, as the case says
    width_ns = period_ns / 2 - EDGE_NS
    return "\n".join([
        "* tests: irt_sati_1 sampling with irt_rbias on BIAS",
        f".lib cornerMOSlv.lib mos_{point.name}",
        f".lib cornerRES.lib {RES_SECTION[point.name]}",
        f".include {rbias}", f".include {sati}",
        f".temp {point.temp}",
        f"Vsupply vdd 0 dc {vdd}",
        _x("gen", rbias, "irt_rbias", {"BIAS": "bias", "VDD": "vdd", "VSS": "0"}),
        _x("smp", sati, "irt_sati_1", {"A": "in", "BIAS": "bias", "Y": "out", "VDD": "vdd", "VSS": "0"}),
        f"Cload out 0 {LOAD_F}",
        f"Vin in 0 pulse({low} {high} {LEAD_NS}n {EDGE_NS}n {EDGE_NS}n {width_ns}n {period_ns}n)",
        ".control",
        f"tran {step_ns}n {stop_ns}n 0 {step_ns}n",
        f"wrdata {data} v(out) v(bias)",
        ".endc", ".end", ""])


def _interp(ts: list[float], ys: list[float], t: float) -> float:
    lo, hi = 0, len(ts) - 1
    if not ts[0] <= t <= ts[-1]:
        raise AssertionError(f"time {t} outside the run ({ts[0]} .. {ts[-1]})")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
    return ys[lo] + f * (ys[hi] - ys[lo])


def extractions() -> dict[str, Path]:
    """The run's shared extraction of each cell the proof runs."""
    return {n: extracted_netlist(n) for n in sampling.CELLS}


def indep_run(point: Corner, period_ns: float, work: Path, deck=indep_deck) -> IndepResult:
    """`deck` (indep_deck, or a change of it) run and read."""
    rbias, sati = extracted_netlist("irt_rbias"), extracted_netlist("irt_sati_1")
    work.mkdir(parents=True, exist_ok=True)
    data = work / "wave.txt"
    indep_ngspice.run(deck(point, period_ns, rbias, sati, data.name), work)
    rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    if not rows or any(len(r) != 4 for r in rows):
        raise AssertionError(f"{data}: wrdata rows of 4 columns expected")
    ts = [float(r[0]) for r in rows]
    ys = [float(r[1]) for r in rows]
    highs = [_interp(ts, ys, (LEAD_NS + k * period_ns + period_ns / 2 - READ_BEFORE_NS) * 1e-9)
             for k in range(CYCLES)]
    lows = [_interp(ts, ys, (LEAD_NS + (k + 1) * period_ns - READ_BEFORE_NS) * 1e-9) for k in range(CYCLES)]
    least_high, greatest_low = min(highs), max(lows)
    return IndepResult(float(rows[0][3]), least_high, greatest_low,
                       least_high > 0.9 * point.vdd and greatest_low < 0.1 * point.vdd)


def _point(label: str) -> Corner:
    return next(p for p in DC_POINTS if p.label == label)


def _case_runs() -> dict[str, list]:
    """The case at its nine points, by the independent deck, once per test run."""
    def make(d: Path):
        from irtick.parallel import map_ordered
        res = map_ordered(lambda p: indep_run(p, PERIOD_NS, d / p.lib_suffix), DC_POINTS)
        return {p.label: [r.bias, r.least_high, r.greatest_low, r.passed]
                for p, r in zip(DC_POINTS, res)}
    return shared("sampling-case-indep", make)


# --- the case's own table -------------------------------------------------------------------

_CASE_ROW = re.compile(r"^\| (tt|ss|ff) (\d\.\d\d) V (-?\d+) C \| (\d\.\d{4}) \| \**(pass|fail)\** "
                       r"\| (-?\d\.\d{3}) V[^|]*\| (-?\d\.\d{3}) V \|$")


def case_table(path: Path = CASE) -> dict[str, tuple[float, bool, float, float]]:
    """The case README's table: point -> (BIAS, passed, least high Y, greatest low Y)."""
    if not path.is_file():
        raise AssertionError(f"case file missing: {path}")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| point") or line.startswith("|---"):
            continue
        m = _CASE_ROW.match(line)
        if m is None:
            raise AssertionError(f"{path}: unparsed case row {line!r}")
        name, vdd, temp, bias, verdict, high, low = m.groups()
        rows[f"{name} {vdd} V {temp} C"] = (float(bias), verdict == "pass", float(high), float(low))
    if sorted(rows) != sorted(LABELS):
        raise AssertionError(f"{path}: case rows {sorted(rows)}, expected {sorted(LABELS)}")
    return rows


def test_case_table_reads_and_a_garbled_or_missing_one_fails(tmp_path):
    assert len(case_table()) == 9
    assert_case_reader_refuses(case_table, CASE, tmp_path, ("| 0.6238 |", "| 0.62x8 |"), "ff 1.32 V 125 C",
                               "case rows")


@pytest.mark.parametrize("label", LABELS)
def test_case_reproduced(label):
    """The independent deck gives the case's BIAS, verdict and Y figures at each point."""
    bias, passed, high, low = case_table()[label]
    got = _case_runs()[label]
    assert abs(got[0] - bias) <= BIAS_MATCH_V, f"BIAS {got[0]:.5f} V, case {bias} V"
    assert got[3] == passed
    assert abs(got[1] - high) <= Y_MATCH_V and abs(got[2] - low) <= Y_MATCH_V, (got, high, low)


@pytest.mark.parametrize("label", [
    pytest.param(x, marks=pytest.mark.xfail(strict=True, reason="listed miss (UNMET.md): irt_sati_1 "
                                            "does not resolve the swing at 2 ns at ss 1.08 V"))
    if x in LISTED_MISSES else x for x in LABELS])
def test_sampler_resolves_the_swing_at_2_ns(label):
    """What a sampler is for: Y at full levels at the end of every half period."""
    bias, high, low, passed = _case_runs()[label]
    assert passed, f"{label}: least Y at a high half's end {high:.3f} V, greatest at a low half's end {low:.3f} V"


# --- the committed report -------------------------------------------------------------------

@pytest.fixture(scope="module")
def reported() -> dict[str, sampling.ReportedRow]:
    return {r.point: r for r in sampling.read_report()}


def _closed_loop_bias(doc: Path = RBIAS_DOC) -> dict[str, float]:
    text = doc.read_text().split("### Closed loop", 1)
    if len(text) != 2:
        raise AssertionError(f"{doc}: no closed-loop table")
    rows = {}
    for line in text[1].split("###", 1)[0].splitlines():
        m = re.match(r"^\| (\w+ \d\.\d\d V -?\d+ C) \| (\d\.\d{4}) \|", line)
        if m:
            rows[m.group(1)] = float(m.group(2))
    if sorted(rows) != sorted(LABELS):
        raise AssertionError(f"{doc}: closed-loop rows {sorted(rows)}")
    return rows


def test_report_has_every_point_once(reported):
    assert list(reported) == LABELS


@pytest.mark.parametrize("label", LABELS)
def test_report_bias_is_the_dc_tests_settled_bias(reported, label):
    """The run starts from ngspice's operating point: for the good loop that is the
    state of the DC test's supply ramp (its closed-loop table, docs/irt_rbias.md)."""
    assert abs(reported[label].bias - _closed_loop_bias()[label]) <= BIAS_MATCH_V


@pytest.mark.parametrize("label", LABELS)
def test_report_at_2_ns_equals_the_independent_run(reported, label):
    r, got = reported[label], _case_runs()[label]
    assert abs(r.bias - got[0]) <= BIAS_MATCH_V
    assert r.passed == got[3]
    assert abs(r.least_high - got[1]) <= Y_MATCH_V and abs(r.greatest_low - got[2]) <= Y_MATCH_V


@pytest.mark.parametrize("label", LABELS)
def test_report_least_period_is_consistent(reported, label):
    r = reported[label]
    assert r.least_pass_ns is not None and r.greatest_fail_ns is not None, \
        "the search found no boundary inside its range"
    assert r.greatest_fail_ns < r.least_pass_ns
    assert r.passed == (r.least_pass_ns <= sampling.CASE_PERIOD_NS)
    # the bracket after the search: a sixteenth of an octave
    assert r.least_pass_ns - r.greatest_fail_ns <= r.greatest_fail_ns / 2 ** sampling.BISECTIONS + 1e-9


@pytest.mark.parametrize("label", LABELS)
@pytest.mark.parametrize("side", ["least passing", "greatest failing"])
def test_report_least_period_at_its_boundary(reported, label, side, tmp_path):
    """The independent deck passes at the reported least period and fails at the
    greatest failing period beside it."""
    r = reported[label]
    period = r.least_pass_ns if side == "least passing" else r.greatest_fail_ns
    if period == PERIOD_NS:        # the case's run at this point is that run
        passed = _case_runs()[label][3]
    else:
        passed = indep_run(_point(label), period, tmp_path).passed
    assert passed == (side == "least passing"), period


@pytest.mark.parametrize("label", ["tt 1.20 V 25 C", "ss 1.08 V 125 C"])
def test_product_deck_gives_the_reported_row(reported, label, tmp_path):
    """The product's own run at 2 ns (the command runs it only when it writes the
    report) still gives the committed row: a pass and a fail, at two points.
    The deck that ngspice ran holds irt_rbias live on BIAS and nothing else on it
    (sampling_decks.bias_faults)."""
    nets = sampling.Netlists(*(Dut.from_netlist(p, n, cells.get(n).ports) for n, p in extractions().items()))
    got = sampling.run_point(nets, _point(label), sampling.CASE_PERIOD_NS, tmp_path)
    ran = list(tmp_path.glob("*.cir"))
    assert len(ran) == 1, ran
    assert bias_faults(ran[0].read_text(), tmp_path, extractions()) == []
    r = reported[label]
    assert got.verdict.passed == r.passed
    assert abs(got.bias - r.bias) <= BIAS_MATCH_V
    assert abs(got.verdict.least_high - r.least_high) <= 1e-3
    assert abs(got.verdict.greatest_low - r.greatest_low) <= 1e-3


# --- the gate's parts, without simulation -----------------------------------------------------

VDD = 1.2


def _samples(high: float = VDD, low: float = 0.0) -> tuple[list[float], list[float]]:
    return [high] * sampling.CYCLES, [low] * sampling.CYCLES


@pytest.mark.parametrize("cycle", [0, 7, sampling.CYCLES - 1])
def test_one_high_just_under_its_limit_fails(cycle):
    highs, lows = _samples()
    assert sampling.judge(highs, lows, VDD).passed
    highs[cycle] = sampling.HIGH_LIMIT * VDD - 1e-3
    assert not sampling.judge(highs, lows, VDD).passed
    highs[cycle] = sampling.HIGH_LIMIT * VDD + 1e-3
    assert sampling.judge(highs, lows, VDD).passed


@pytest.mark.parametrize("cycle", [0, 7, sampling.CYCLES - 1])
def test_one_low_just_over_its_limit_fails(cycle):
    highs, lows = _samples()
    lows[cycle] = sampling.LOW_LIMIT * VDD + 1e-3
    assert not sampling.judge(highs, lows, VDD).passed
    lows[cycle] = sampling.LOW_LIMIT * VDD - 1e-3
    assert sampling.judge(highs, lows, VDD).passed


@pytest.mark.parametrize("order", [1, -1])
def test_least_high_and_greatest_low_are_min_and_max(order):
    highs = [VDD - 0.01 * k for k in range(sampling.CYCLES)][::order]
    lows = [0.002 * k for k in range(sampling.CYCLES)][::order]
    v = sampling.judge(highs, lows, VDD)
    assert v.least_high == pytest.approx(VDD - 0.01 * (sampling.CYCLES - 1))
    assert v.greatest_low == pytest.approx(0.002 * (sampling.CYCLES - 1))


def test_missing_samples_fail():
    highs, lows = _samples()
    with pytest.raises(SamplingFailed):
        sampling.judge(highs[:-1], lows, VDD)
    with pytest.raises(SamplingFailed):
        sampling.judge(highs, [], VDD)


@pytest.mark.parametrize("point", [DC_POINTS[0], DC_POINTS[5]], ids=lambda p: p.label)
def test_product_reads_y_inside_each_half(point):
    """The product's read times fall on the flat top of each high half and the flat
    bottom of each low half of its own A waveform."""
    pwl = sampling.a_pwl(point, sampling.CASE_PERIOD_NS)
    nums = [float(x) for x in pwl[4:-1].split()]
    ts, vs = [t * 1e9 for t in nums[0::2]], nums[1::2]
    low, high = sampling.levels(point)
    highs, lows = sampling.sample_times_ns(sampling.CASE_PERIOD_NS)
    for t in highs:
        assert _interp(ts, vs, t) == pytest.approx(high)
        assert _interp(ts, vs, t + 2 * sampling.SAMPLE_BEFORE_NS) == pytest.approx(high, abs=0.1 * (high - low))
    for t in lows:
        assert _interp(ts, vs, t) == pytest.approx(low)


def test_report_missing_or_garbled_fails(tmp_path):
    page = sampling.DOC.read_text()
    gone = tmp_path / "gone.md"
    gone.write_text(page.replace(sampling.BEGIN, ""))
    with pytest.raises(SamplingFailed, match="markers"):
        sampling.read_report(gone)
    garbled = tmp_path / "garbled.md"
    garbled.write_text(re.sub(r"(\| tt 1\.20 V 25 C \| )(\d\.\d{4})", r"\g<1>0.6x38", page))
    with pytest.raises(SamplingFailed, match="unparsed"):
        sampling.read_report(garbled)
    short = tmp_path / "short.md"
    short.write_text("\n".join(x for x in page.splitlines() if not x.startswith("| ff 1.32 V 125 C")))
    with pytest.raises(SamplingFailed, match="rows"):
        sampling.read_report(short)
    assert not (tmp_path / "absent.md").exists()
    with pytest.raises(SamplingFailed, match="missing"):
        sampling.read_report(tmp_path / "absent.md")


def test_report_verdict_line_matches_its_rows():
    page = sampling.DOC.read_text()
    body = page.split(sampling.BEGIN)[1].split(sampling.END)[0]
    failing = [r.point for r in sampling.read_report() if not r.passed]
    want = (f"**FAIL at {len(failing)} of 9 points: " + ", ".join(failing) + "**" if failing
            else "**pass at every point**")
    assert want in body
