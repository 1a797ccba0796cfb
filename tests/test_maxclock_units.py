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


# --------------------------------------------------------------------------- bisection
BOUNDARY = 300.3   # not the midpoint of any step, so a swap of the two ends shows


def test_bisection_returns_the_boundary_in_a_fixed_count():
    calls = []

    def passes(p):
        calls.append(p)
        return p >= BOUNDARY

    best, worst = mc.bisect(passes)
    step = (mc.HI_PS - mc.LO_PS) / 2 ** mc.STEPS
    assert len(calls) == mc.STEPS + 2
    assert calls[:2] == [mc.LO_PS, mc.HI_PS]
    assert worst < BOUNDARY <= best
    assert best - worst == pytest.approx(step)


@pytest.mark.parametrize("boundary", [60.0, 1500.7])
def test_bisection_follows_the_boundary(boundary):
    best, worst = mc.bisect(lambda p: p >= boundary)
    assert worst < boundary <= best


def test_bisection_refuses_swapped_bounds():
    with pytest.raises(mc.NoBoundary):
        mc.bisect(lambda p: p >= BOUNDARY, lo=mc.HI_PS, hi=mc.LO_PS)


@pytest.mark.parametrize("passes", [lambda p: True, lambda p: False, lambda p: p < BOUNDARY])
def test_bisection_without_a_bracketed_boundary_fails(passes):
    with pytest.raises(mc.NoBoundary):
        mc.bisect(passes)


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
