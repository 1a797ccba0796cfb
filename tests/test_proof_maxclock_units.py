"""The highest-clock measure without a simulator: the verdict on made-up runs
(tests/cases/maxclock/), the bisection on a made-up pass/fail function, the
deck's phase and the report's ratio and page section."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick.proofs import maxclock as mc
from irtick.char import sim
from irtick.proofs import maxreport
from irtick.corners import CORNERS

CASES = Path(__file__).parent / "cases" / "maxclock"
VDD = CORNERS["tt"].vdd          # the made-up runs are at tt


def run(name: str) -> mc.Failure | None:
    return mc.verdict(mc.parse((CASES / name).read_text()), VDD)


# --------------------------------------------------------------------------- verdict
def test_all_settled_passes():
    assert run("pass_all.out") is None


def test_just_inside_the_band_passes():
    volts = mc.parse((CASES / "inside_band.out").read_text())
    # the planted reads lie inside the band by less than 10 mV, on both rails
    assert 0 < volts[56] - (1 - mc.SETTLE_BAND) * VDD < 0.01
    assert 0 < mc.SETTLE_BAND * VDD - volts[57] < 0.01
    assert run("inside_band.out") is None


@pytest.mark.parametrize("case,cycle", [("one_wrong_bit.out", 56), ("one_wrong_bit_0.out", 57)])
def test_one_wrong_bit_fails(case, cycle):
    volts = mc.parse((CASES / case).read_text())
    assert (volts[cycle] > VDD / 2) != (mc.expected(cycle) == 1)
    assert all(abs(v - mc.expected(k) * VDD) <= mc.SETTLE_BAND * VDD
               for k, v in enumerate(volts) if k != cycle)
    f = run(case)
    assert f is not None and f.kind == "wrong bit" and f.cycle == cycle


@pytest.mark.parametrize("case,cycle,rail", [("late_settle_high.out", 56, 1), ("late_settle_low.out", 57, 0)])
def test_q_settled_just_past_the_cycle_fails(case, cycle, rail):
    volts = mc.parse((CASES / case).read_text())
    limit = (1 - mc.SETTLE_BAND) * VDD if rail else mc.SETTLE_BAND * VDD
    past = limit - volts[cycle] if rail else volts[cycle] - limit
    # past the band by more than rounding to the mV and less than 10 mV
    assert 0.001 < past < 0.01
    # every other read is inside the band
    assert all(abs(v - mc.expected(k) * VDD) <= mc.SETTLE_BAND * VDD
               for k, v in enumerate(volts) if k != cycle)
    f = run(case)
    assert f is not None and f.kind == "not settled" and f.cycle == cycle


@pytest.mark.parametrize("case", ["no_results.out", "garbled_number.out", "short_line.out",
                                  "missing_cycle.out", "repeated_cycle.out"])
def test_garbled_or_missing_input_fails(case):
    with pytest.raises(sim.SimFailed):
        run(case)


def test_too_few_reads_fail():
    with pytest.raises(sim.SimFailed):
        mc.verdict([VDD] * (mc.CYCLES - 1), VDD)


def test_expected_bits_toggle_every_cycle():
    bits = [mc.expected(k) for k in range(mc.CYCLES)]
    assert all(a != b for a, b in zip(bits, bits[1:]))


# --------------------------------------------------------------------------- search
BOUNDARY = 300.3   # not the midpoint of any step, so a swap of the two ends shows
LO, HI = 100.0, 400.0


def counting(boundary: float):
    """A made-up pass/fail function (passes from `boundary` up) and its calls."""
    calls: list[float] = []

    def passes(p: float) -> bool:
        calls.append(p)
        return p >= boundary

    return passes, calls


def test_bisection_keeps_failing_lo_and_passing_hi_in_a_fixed_count():
    passes, calls = counting(BOUNDARY)
    best, worst = mc.bisect(passes, LO, HI)
    assert len(calls) == mc.STEPS
    assert worst < BOUNDARY <= best
    assert best - worst == pytest.approx((HI - LO) / 2 ** mc.STEPS)


@pytest.mark.parametrize("boundary", [LO + 0.01, 250.0, BOUNDARY, HI - 0.01])
def test_search_step_count_is_fixed(boundary):
    """Both ends tried, then STEPS halvings, wherever the boundary lies."""
    passes, calls = counting(boundary)
    s = mc.search(passes, LO, HI)
    assert calls[:2] == [LO, HI]
    assert len(calls) == 2 + mc.STEPS
    assert s.moves == 0 and s.bracket == (LO, HI) and s.start == (LO, HI)
    assert s.first_fail_ps < boundary <= s.shortest_ps
    assert s.ends[1] < boundary <= s.ends[0]


def test_search_reports_passing_end_rounded_up_and_failing_end_down():
    passes, _calls = counting(BOUNDARY)
    s = mc.search(passes, LO, HI)
    best, worst = s.ends
    assert s.shortest_ps == pytest.approx(mc.round_up(best)) and s.shortest_ps >= best
    assert s.first_fail_ps == pytest.approx(mc.round_down(worst)) and s.first_fail_ps <= worst
    assert 0 < s.shortest_ps - s.first_fail_ps <= mc.RESOLUTION_PS


@pytest.mark.parametrize("x,up,down", [(145.8371, 145.84, 145.83), (145.8321, 145.84, 145.83),
                                       (146.0, 146.0, 146.0), (146.0000000001, 146.0, 146.0)])
def test_rounding_to_the_grid(x, up, down):
    assert mc.round_up(x) == up and mc.round_down(x) == down


@pytest.mark.parametrize("boundary,moves,bracket", [
    (LO / 2 + 1, 1, (LO / 2, LO)),               # lo passes: [lo / 2, lo]
    (LO / 4 + 1, 2, (LO / 4, LO / 2)),           # twice
    (HI + 1, 1, (HI, 2 * HI)),                   # hi fails: [hi, 2 hi]
    (2 * HI + 1, 2, (2 * HI, 4 * HI)),           # twice
])
def test_bracket_moves_until_it_brackets(boundary, moves, bracket):
    passes, calls = counting(boundary)
    s = mc.search(passes, LO, HI)
    assert (s.moves, s.bracket, s.start) == (moves, bracket, (LO, HI))
    assert len(calls) == 2 + moves + mc.STEPS
    assert s.first_fail_ps < boundary <= s.shortest_ps


@pytest.mark.parametrize("boundary", [LO / 4 - 1, 4 * HI + 1])
def test_bracket_that_never_brackets_fails(boundary):
    """One move more than WIDENINGS would be needed: the search fails after
    trying both ends and WIDENINGS moves, with no halving."""
    passes, calls = counting(boundary)
    with pytest.raises(mc.NoBoundary):
        mc.search(passes, LO, HI)
    assert len(calls) == 2 + mc.WIDENINGS


@pytest.mark.parametrize("passes", [lambda p: p < BOUNDARY, lambda p: abs(p - LO) < 1e-9])
def test_passing_lo_with_failing_hi_fails_at_once(passes):
    with pytest.raises(mc.NoBoundary):
        mc.search(passes, LO, HI)


@pytest.mark.parametrize("lo,hi", [(HI, LO), (LO, LO), (0.0, HI), (-LO, HI)])
def test_bracket_refuses_swapped_or_empty_bounds(lo, hi):
    passes, calls = counting(BOUNDARY)
    with pytest.raises(mc.NoBoundary):
        mc.search(passes, lo, hi)
    assert calls == []


def test_resolution_just_inside_passes_and_just_past_fails():
    """A bracket whose halvings leave the failing end on the grid 0.99 ps below
    the passing one is reported; at 1.01 ps the search fails (TooCoarse)."""
    for step, ok in ((0.99, True), (1.01, False)):
        lo, hi = 100.0, 100.0 + step * 2 ** mc.STEPS
        boundary = lo + step * 1000 + step / 2          # between two trial periods
        passes, _calls = counting(boundary)
        if ok:
            s = mc.search(passes, lo, hi)
            assert s.shortest_ps - s.first_fail_ps == pytest.approx(step)
        else:
            with pytest.raises(mc.TooCoarse):
                mc.search(passes, lo, hi)


@pytest.mark.parametrize("high,low", [(0.066875, 0.0353125), (0.0353125, 0.066875)])
def test_bracket_from_the_longer_least_pulse(high, low):
    """Twice the longer pulse, both orders of unequal pulses; the upper bound
    MULTIPLE times it."""
    lo, hi = mc.start_from_pulses(high, low)
    assert lo == pytest.approx(133.75)
    assert hi == pytest.approx(mc.MULTIPLE * 133.75)


@pytest.mark.parametrize("high,low", [(0.0, 0.05), (0.05, -0.01)])
def test_bracket_from_a_missing_pulse_fails(high, low):
    with pytest.raises(mc.MaxclockFailed):
        mc.start_from_pulses(high, low)


def _page_rows() -> list[mc.Row]:
    return maxreport.page_rows(maxreport.DOC.read_text())


@pytest.mark.parametrize("row", _page_rows(), ids=lambda r: f"{r.corner}-{r.tap}-{r.bias_point}")
def test_liberty_bracket_holds_the_page_figures(row):
    """The bracket the search starts from (committed Liberty, kit Liberty)
    holds each row of the page without moving: below its first failing period,
    above its shortest passing one."""
    lo, hi = mc.liberty_bracket(row.tap, row.corner)
    assert lo < row.first_fail_ps < row.shortest_ps <= hi


@pytest.mark.parametrize("tap,corner", [("kit", "nokit"), (mc.OUR_CELL, "nokit"), ("nokit", "tt")])
def test_liberty_bracket_without_its_liberty_fails(tap, corner):
    with pytest.raises(mc.MaxclockFailed):
        mc.liberty_bracket(tap, corner)


# --------------------------------------------------------------------------- boundary check
@pytest.mark.parametrize("best,worst,ok", [
    (146.0, 145.0, True),                          # 1 ps: the limit
    (146.0, 145.99, True),
    (146.0, 144.99, False),                        # just past 1 ps
    (146.0, 146.0, False),                         # no gap
    (145.0, 146.0, False),                         # swapped
])
def test_gap_of_the_reported_periods(best, worst, ok):
    assert (mc.gap_problem(best, worst) is None) == ok


def _trial(period: float, passed: bool) -> mc.Trial:
    return mc.Trial(period, None if passed else mc.Failure(1, "not settled", 0.2), [])


@pytest.mark.parametrize("pass_ok,fail_ok,n", [(True, True, 0), (False, True, 1), (True, False, 1),
                                               (False, False, 2)])
def test_boundary_problems(pass_ok, fail_ok, n):
    """A row holds when its shortest passing period passes and its first
    failing one fails; each of the two that does not is a problem."""
    row = mc.Row(mc.OUR_CELL, "vdd", "tt", 146.0, 145.0)
    b = mc.Boundary(row, mc.Phase(98.0, 70.0), _trial(146.0, pass_ok), _trial(145.0, not fail_ok))
    got = b.problems()
    assert len(got) == n, got
    if not pass_ok:
        assert any("shortest passing period 146" in p for p in got)
    if not fail_ok:
        assert any("first failing period 145" in p for p in got)


def test_boundary_with_swapped_periods_fails_on_the_gap_alone():
    row = mc.Row("kit", None, "tt", 318.0, 319.0)
    b = mc.Boundary(row, mc.Phase(58.0, 63.0), _trial(318.0, True), _trial(319.0, False))
    assert len(b.problems()) == 1


def test_boundary_check_refuses_a_row_without_its_tap(tmp_path):
    with pytest.raises(mc.MaxclockFailed):
        mc.check_boundary([], [mc.Row("kit", None, "tt", 319.0, 318.0)], tmp_path)


def test_boundary_check_refuses_an_unknown_corner(tmp_path):
    tap = mc.Tap("kit", (Path("/dev/null"),), ("Xt A CLK Q Y VDD VSS x",))
    with pytest.raises(mc.MaxclockFailed):
        mc.check_boundary([tap], [mc.Row("kit", None, "nokit", 319.0, 318.0)], tmp_path)


def test_page_rows_are_every_row_at_each_corner():
    rows = _page_rows()
    assert [(r.corner, r.tap, r.bias_point) for r in rows] == [
        (c, tap, point) for c in ("tt", "ss") for tap, point, _ in maxreport.ROWS]


def _section(rows: list[str]) -> str:
    head = ("| corner | tap | shortest passing T (ps) | first failing T (ps) | a | b | c | d |\n"
            "|---|---|---|---|---|---|---|---|\n")
    return f"{maxreport.BEGIN}\n{head}" + "".join(r + "\n" for r in rows) + f"{maxreport.END}\n"


def _page_lines() -> list[str]:
    body = maxreport.DOC.read_text().split(maxreport.BEGIN)[1].split(maxreport.END)[0]
    return [ln for ln in body.splitlines() if ln.startswith("| tt ") or ln.startswith("| ss ")]


def test_page_rows_of_the_committed_lines():
    assert len(maxreport.page_rows(_section(_page_lines()))) == 6


@pytest.mark.parametrize("damage", ["drop", "garble", "twice", "no section"])
def test_page_rows_of_a_damaged_section_fail(damage):
    lines = _page_lines()
    if damage == "drop":
        lines = lines[1:]
    elif damage == "garble":
        f = lines[0].split("|")
        f[3] = " 1x6 "
        lines[0] = "|".join(f)
    elif damage == "twice":
        lines = lines + lines[:1]
    text = _section(lines) if damage != "no section" else "# no section\n"
    with pytest.raises(mc.MaxclockFailed):
        maxreport.page_rows(text)


# --------------------------------------------------------------------------- deck
def _pwl_crossings(text: str, name: str, vdd: float) -> list[tuple[float, float]]:
    """(50% crossing in ps, new level) of each ramp of a PWL source of the deck."""
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    vals = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    pts = list(zip(vals[0::2], vals[1::2]))
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 != v1:
            out.append(((t0 + t1) / 2 * 1e12, v1))
    return out


@pytest.mark.parametrize("rise,fall", [(80.0, 30.0), (30.0, 80.0)])
def test_deck_centres_the_bit_at_y(rise, fall):
    """Each edge of A comes earlier than halfway between CLK rising edges by the
    phase's delay for its direction (both orders of unequal delays); the clock
    starts after the longer one; one read per cycle."""
    tap = mc.Tap("made_up", (Path("/dev/null"),), ("Xt A CLK Q Y VDD VSS x",))
    T, vdd = 300.0, CORNERS["tt"].vdd
    ph = mc.Phase(rise, fall)
    text = mc.deck(tap, CORNERS["tt"], T, phase=ph)
    clk = next(ln for ln in text.splitlines() if ln.startswith("Vclk")).split("pulse(")[1].split()
    r = mc.RAMP_PS * 1e-12
    clk_edge_ps = (float(clk[2]) + r / 2) * 1e12
    assert clk_edge_ps == pytest.approx(max(rise, fall) + T)
    assert float(clk[6].rstrip(")")) == pytest.approx(T * 1e-12)
    a = _pwl_crossings(text, "Va", vdd)
    assert len(a) == mc.CYCLES
    for k, (t, level) in enumerate(a):
        y_at = clk_edge_ps + k * T + T / 2
        new = mc.expected(k + 1)
        assert level == pytest.approx(vdd * new)
        assert t == pytest.approx(y_at - (rise if new else fall), abs=1e-3)
    assert text.count("IRT mc ") == mc.CYCLES


def test_at_a_phase_centres_the_bit_at_a():
    tap = mc.Tap("made_up", (Path("/dev/null"),), ("Xt A CLK Q Y VDD VSS x",))
    T = 300.0
    text = mc.deck(tap, CORNERS["tt"], T)
    a = _pwl_crossings(text, "Va", CORNERS["tt"].vdd)
    assert [t for t, _ in a] == pytest.approx([T * (k + 1) + T / 2 for k in range(mc.CYCLES)])


def test_a_period_without_room_for_the_edges_fails_the_trial(tmp_path):
    """Rise and fall delays 200 ps apart: at a period of 200 + RAMP_PS - 1 ps A's
    low pulses would be shorter than one edge; the trial fails without a run."""
    tap = mc.Tap("made_up", (Path("/dev/null"),), ("Xt A CLK Q Y VDD VSS x",))
    ph = mc.Phase(250.0, 50.0)
    with pytest.raises(mc.NoRoom):
        mc.deck(tap, CORNERS["tt"], 200.0 + mc.RAMP_PS - 1, phase=ph)
    t = mc.trial(tap, CORNERS["tt"], 200.0 + mc.RAMP_PS - 1, tmp_path, phase=ph)
    assert not t.passed and t.failure.volts is None
    mc.deck(tap, CORNERS["tt"], 200.0 + mc.RAMP_PS, phase=ph)      # just room: written


@pytest.mark.parametrize("out", [
    "",                                                    # no line
    "IRT cal 1e-10\n",                                     # a field missing
    "IRT cal 1e-10 x\n",                                   # not a number
    "IRT cal 1e-10 5e-11\nIRT cal 1e-10 5e-11\n",          # twice
    "IRT cal -1e-11 5e-11\n",                              # Y before A
    "IRT cal 1e-10 3e-9\n",                                # longer than half the calibration period
])
def test_garbled_calibration_fails(out):
    with pytest.raises(sim.SimFailed):
        mc.parse_calibration(out)


def test_calibration_reads_rise_and_fall_in_order():
    ph = mc.parse_calibration("IRT cal 3.52e-10 1.5e-10\n")
    assert (ph.rise_ps, ph.fall_ps) == (352.0, 150.0)
    assert ph.before(1) == 352.0 and ph.before(0) == 150.0


# --------------------------------------------------------------------------- report
def test_ratio_both_orders():
    assert maxreport.ratio(400.0, 200.0) == 2.0
    assert maxreport.ratio(200.0, 400.0) == 0.5


def _measure(tap, corner, ps, point=None):
    return mc.Measure(tap, corner, point, ps, ps - 1, mc.Failure(3, "wrong bit", 0.0))


def _report(ours_vdd: dict, ours_nominal: dict, kit: dict) -> maxreport.Report:
    ms = []
    for c in ("tt", "ss"):
        ms += [_measure(mc.OUR_CELL, c, ours_vdd[c], "vdd"),
               _measure(mc.OUR_CELL, c, ours_nominal[c], "nominal"), _measure("kit", c, kit[c])]
    return maxreport.Report(ms, {}, {}, "made-up")


@pytest.mark.parametrize("short", ["tt", "ss"])
def test_short_of_aim_names_the_one_corner(short):
    """Ours at BIAS = VDD short at one corner only; at the nominal bias short at
    both, which the aim does not judge."""
    vdd = {c: 400.0 if c == short else 200.0 for c in ("tt", "ss")}
    rep = _report(vdd, {"tt": 500.0, "ss": 500.0}, {"tt": 400.0, "ss": 400.0})
    got = maxreport.short_of_aim(rep)
    assert len(got) == 1 and got[0].startswith(short)
    assert len(maxreport.short_of_aim(rep, "nominal")) == 2


def test_aim_is_judged_on_bias_at_vdd_not_the_nominal_bias():
    """Both orders: ours fast at VDD and slow at nominal passes the aim; the
    other way round fails it."""
    fast, slow, kit = {"tt": 200.0, "ss": 200.0}, {"tt": 500.0, "ss": 500.0}, {"tt": 400.0, "ss": 400.0}
    assert maxreport.short_of_aim(_report(fast, slow, kit)) == []
    assert len(maxreport.short_of_aim(_report(slow, fast, kit))) == 2


def test_every_row_has_one_measure_and_a_label():
    rep = _report({"tt": 1.0, "ss": 1.0}, {"tt": 2.0, "ss": 2.0}, {"tt": 3.0, "ss": 3.0})
    for tap, point, name in maxreport.ROWS:
        assert maxreport.label(tap, point) == name
        assert rep.get(tap, "tt", point).shortest_ps == {"vdd": 1.0, "nominal": 2.0, None: 3.0}[point]
    with pytest.raises(mc.MaxclockFailed):
        rep.get(mc.OUR_CELL, "tt")                     # ours has no row without a bias point


def test_bias_points_resolve_per_corner():
    ss = CORNERS["ss"]
    assert mc.bias_volts("vdd", ss) == ss.vdd
    assert mc.bias_volts("nominal", ss) == mc.NOMINAL_BIAS
    with pytest.raises(mc.MaxclockFailed):
        mc.bias_volts("half", ss)


def test_doc_section_written_between_markers(tmp_path):
    page = tmp_path / "p.md"
    page.write_text(f"# t\n\nbefore\n\n{maxreport.BEGIN}\nold\n{maxreport.END}\n\nafter\n")
    maxreport.write_doc(f"{maxreport.BEGIN}\nnew\n{maxreport.END}\n", page)
    assert page.read_text() == f"# t\n\nbefore\n\n{maxreport.BEGIN}\nnew\n{maxreport.END}\n\nafter\n"


def test_doc_created_with_only_the_section(tmp_path):
    page = tmp_path / "p.md"
    maxreport.write_doc(f"{maxreport.BEGIN}\nnew\n{maxreport.END}\n", page)
    assert page.read_text().count(maxreport.BEGIN) == 1


@pytest.mark.parametrize("bad", ["{B}\n{B}\n{E}\n", "{E}\n{B}\n", "{B}\nonly\n"])
def test_doc_with_broken_markers_is_refused(tmp_path, bad):
    page = tmp_path / "p.md"
    page.write_text(bad.format(B=maxreport.BEGIN, E=maxreport.END))
    with pytest.raises(ValueError):
        maxreport.write_doc(f"{maxreport.BEGIN}\nnew\n{maxreport.END}\n", page)


# --------------------------------------------------------------------------- waveform reading
def _made_up_waves(path: Path, period: float, stage: tuple[float, float], clk_q: tuple[float, float]):
    """v(clk) v(a) v(y) v(q) with step edges at 1 ps resolution: A toggles halfway
    between CLK rises, Y follows A after stage[k % 2], Q follows each CLK rise
    after clk_q[k % 2] (taking the bit of that edge)."""
    vdd = VDD
    n = mc.CYCLES
    ends = [(k + 1.5) * period for k in range(n + 1)]           # A edges
    rows = []
    for t in range(0, int((n + 1.5) * period)):
        clk = vdd if (t % period) < period / 2 and t >= period else 0.0
        a_edges = sum(1 for e in ends if e <= t)
        a = vdd if a_edges % 2 == 0 else 0.0
        y_edges = sum(1 for j, e in enumerate(ends) if e + stage[j % 2] <= t)
        y = vdd if y_edges % 2 == 0 else 0.0
        q_edges = sum(1 for j in range(n) if mc.edge_ps(period, j) + clk_q[j % 2] <= t)
        q = 0.0 if q_edges % 2 == 0 else vdd
        rows.append(f"{t * 1e-12:.6e} {clk} {a} {y} {q}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("stage,clk_q", [((50, 70), (100, 120)), ((70, 50), (120, 100))])
def test_limit_takes_the_longest_stage_least_slack_longest_clk_q(tmp_path, stage, clk_q):
    period = 300.0
    _made_up_waves(tmp_path / "w", period, stage, clk_q)
    lim = mc.limit(tmp_path / "w", period, VDD)
    assert lim.stage_ps == pytest.approx(70, abs=1.5)
    assert lim.slack_ps == pytest.approx(period / 2 - 70, abs=1.5)
    assert lim.clk_q_ps == pytest.approx(120, abs=1.5)


# --------------------------------------------------------------------------- page written and read back
def test_page_written_by_markdown_reads_back_exactly():
    """Periods of a search (on the ROUND_PS grid, unequal rows) come back from
    the written section as they were; the section states the search rule and
    how the page is checked."""
    ms = []
    for c, shift in (("tt", 0.0), ("ss", 100.0)):
        for k, (tap, point, _name) in enumerate(maxreport.ROWS):
            best = round(145.84 + shift + 37.5 * k, 2)
            s = mc.Search((133.75, 535.0), (133.75, 535.0), 0, (best - 0.001, best - 0.091),
                          best, round(best - 0.09, 2))
            ms.append(mc.Measure(tap, c, point, s.shortest_ps, s.first_fail_ps,
                                 mc.Failure(1, "not settled", 0.2), searched=s))
    text = maxreport.markdown(maxreport.Report(ms, {}, {}, "made-up"))
    rows = maxreport.page_rows(text)
    assert [(r.shortest_ps, r.first_fail_ps) for r in rows] == [(m.shortest_ps, m.first_fail_ps) for m in ms]
    assert maxreport.search_text() in text and maxreport.CHECK_TEXT in text
    assert "[133.75, 535]" in text


@pytest.mark.parametrize("ps,ok", [(145.84, True), (146.0, True), (145.845, False)])
def test_period_is_written_only_on_the_grid(ps, ok):
    if ok:
        assert float(maxreport.period(ps)) == ps
    else:
        with pytest.raises(mc.MaxclockFailed):
            maxreport.period(ps)
