"""The DC test (proofs/dctest.py) and the start-up and stability check
(proofs/loopstab.py) on made-up and damaged inputs, no simulation: the threshold
crossing, the sweep, loop, waveform and loop-gain readers, the per-point
verdict, spread/worst/mean_sigma, the probed sampler, the broken loop, the
loop gain and the start-up waveform, the mismatch gate, the mismatch runs'
table (proofs/dcreport.py) and the comparison of re-simulated runs with it.
Every limit is read from the modules."""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from irtick.proofs import dcreport, dctest, loopstab
from irtick.proofs.dctest import DcTestFailed, MismatchRun, NoCrossing, NotSettled, Row
from irtick.proofs.loopstab import LoopGain, LoopUnstable, Startup
from irtick.corners import DC_POINTS

CASES = Path(__file__).parent / "cases" / "dctest"
SATI = (CASES / "irt_sati_1_kpex.spice").read_text()
RBIAS = (CASES / "irt_rbias_kpex.spice").read_text()

# A margin past (or inside) a limit that survives the rounding of the figure
# the report writes: errors in mV with one decimal, peak to peak in mV with
# three, overshoot in % with one, settle time in ns with one, BIAS in V with four.
PAST_V = 0.15e-3            # threshold error
PAST_PP_V = 10e-6           # peak to peak in the settle window
PAST_FRACTION = 0.002       # overshoot
PAST_NS = 1.0               # settle time (also one sample of the made-up waveforms)
PAST_RAIL_V = 5e-3          # final BIAS against a rail
PAST_DEG = 0.15             # phase margin (written with one decimal)


def _write(path: Path, lines: list[str]) -> Path:
    path.write_text("\n".join(lines) + "\n")
    return path


# =========================================================================== crossing
def test_crossing_interpolates_between_the_two_bracketing_steps():
    a = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    x = [1.2, 1.15, 0.9, 0.3, 0.05, 0.0]
    # X - A: 1.2, 0.95, 0.5, -0.3, -0.75, -1.0; the sign changes between 0.4 and 0.6:
    # 0.4 + 0.2 * 0.5 / (0.5 + 0.3) = 0.525
    assert dctest.crossing(a, x) == pytest.approx(0.525, abs=1e-12)


@pytest.mark.parametrize("frac", [0.05, 0.5, 0.95])
@pytest.mark.parametrize("slope", [-1.0, 1.0])
def test_crossing_anywhere_within_a_step_either_direction(frac, slope):
    """X - A linear in A, zero at a fraction `frac` of the step from 0.3 to 0.4,
    falling or rising: the interpolation returns the zero itself."""
    a = [0.1 * k for k in range(11)]
    root = 0.3 + frac * 0.1
    x = [ai + slope * (ai - root) for ai in a]
    assert dctest.crossing(a, x) == pytest.approx(root, abs=1e-12)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_crossing_fails_when_x_minus_a_never_changes_sign(offset):
    a = [0.1 * k for k in range(11)]
    with pytest.raises(NoCrossing):
        dctest.crossing(a, [ai + offset for ai in a])


def test_crossing_fails_when_x_minus_a_changes_sign_twice():
    a = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    d = [0.2, 0.1, -0.1, -0.05, 0.1, 0.2]
    with pytest.raises(NoCrossing):
        dctest.crossing(a, [ai + di for ai, di in zip(a, d)])


# =========================================================================== read_sweep
SWEEP_OK = ["v-sweep v(x0) v(x1)",
            "0.0 1.2 1.19",
            "0.5e-3 1.1995 1.1894",
            "1.0e-3 1.199 1.1889"]


def test_read_sweep_parses_a_good_file(tmp_path):
    a, xs = dctest.read_sweep(_write(tmp_path / "s.txt", SWEEP_OK), 2)
    assert a == [0.0, 0.5e-3, 1.0e-3]
    assert xs == [[1.2, 1.1995, 1.199], [1.19, 1.1894, 1.1889]]


def test_read_sweep_fails_on_a_missing_file(tmp_path):
    with pytest.raises(DcTestFailed):
        dctest.read_sweep(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("count", [1, 3])
def test_read_sweep_fails_on_a_header_naming_another_number_of_probes(tmp_path, count):
    with pytest.raises(DcTestFailed):
        dctest.read_sweep(_write(tmp_path / "s.txt", SWEEP_OK), count)


@pytest.mark.parametrize("bad", ["0.5e-3 1.19x5 1.1894", "0.5e-3 nan 1.1894", "0.5e-3 1.1995 --"])
def test_read_sweep_fails_on_a_garbled_number(tmp_path, bad):
    lines = SWEEP_OK[:2] + [bad] + SWEEP_OK[3:]
    with pytest.raises(DcTestFailed):
        dctest.read_sweep(_write(tmp_path / "s.txt", lines), 2)


def test_read_sweep_fails_on_a_short_line(tmp_path):
    lines = SWEEP_OK[:2] + ["0.5e-3 1.1995"] + SWEEP_OK[3:]
    with pytest.raises(DcTestFailed):
        dctest.read_sweep(_write(tmp_path / "s.txt", lines), 2)


@pytest.mark.parametrize("lines", [[], SWEEP_OK[:2]])
def test_read_sweep_fails_on_an_empty_file_or_a_single_step(tmp_path, lines):
    with pytest.raises(DcTestFailed):
        dctest.read_sweep(_write(tmp_path / "s.txt", lines), 2)


# =========================================================================== read_loop
def _loop_out(pp: float, records: int = 1) -> str:
    lo = 0.612345
    return "\n".join(["ngspice banner", *[f"IRT loop {lo + pp / 2!r} {lo!r} {lo + pp!r} -3.5e-05"] * records, "done"])


def test_read_loop_passes_a_window_just_inside_the_settle_limit():
    pp = dctest.SETTLE_PP_V - PAST_PP_V
    state = dctest.read_loop(_loop_out(pp))
    assert state.pp == pytest.approx(pp, abs=1e-12)
    assert state.bias == pytest.approx(0.612345 + pp / 2, abs=1e-12)
    assert state.current == pytest.approx(3.5e-05)       # drawn from the supply: positive


def test_read_loop_fails_a_window_just_past_the_settle_limit():
    with pytest.raises(NotSettled):
        dctest.read_loop(_loop_out(dctest.SETTLE_PP_V + PAST_PP_V))


def test_read_loop_fails_on_a_missing_record():
    with pytest.raises(DcTestFailed):
        dctest.read_loop(_loop_out(0.0, records=0))


def test_read_loop_fails_on_a_second_record():
    with pytest.raises(DcTestFailed):
        dctest.read_loop(_loop_out(0.0, records=2))


@pytest.mark.parametrize("line", ["IRT loop 0.61 0.6o9 0.611 -3.5e-05", "IRT loop 0.61 inf 0.611 -3.5e-05",
                                  "IRT loop 0.61 0.609 0.611", "IRT loop 0.61 0.609 0.611 -3.5e-O5"])
def test_read_loop_fails_on_a_garbled_record(line):
    with pytest.raises(DcTestFailed):
        dctest.read_loop(f"banner\n{line}\n")


# =========================================================================== problems
def _rows(errors: dict[str, float]) -> list[Row]:
    """One Row per DC point, its threshold `errors[suffix]` from the midpoint."""
    return [Row(p, bias=0.7, threshold=dctest.midpoint(p) + errors[p.lib_suffix], open_threshold=None)
            for p in DC_POINTS]


def _inside() -> dict[str, float]:
    """Every point just inside the tolerance, alternately above and below the midpoint."""
    inside = dctest.TOLERANCE_V - PAST_V
    return {p.lib_suffix: inside * (1 if k % 2 else -1) for k, p in enumerate(DC_POINTS)}


def test_problems_pass_nine_points_just_inside_the_tolerance():
    assert len(DC_POINTS) == 9
    assert dctest.problems(_rows(_inside())) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("point", DC_POINTS, ids=[p.lib_suffix for p in DC_POINTS])
def test_problems_fail_one_point_just_past_the_tolerance(point, sign):
    """Done for each of the nine points in turn, above and below the midpoint."""
    errors = _inside()
    errors[point.lib_suffix] = sign * (dctest.TOLERANCE_V + PAST_V)
    got = dctest.problems(_rows(errors))
    assert len(got) == 1, got
    assert got[0].startswith(f"{point.lib_suffix}:")
    for other in DC_POINTS:
        if other != point:
            assert other.lib_suffix not in got[0]
    written = float(re.search(r"is ([+-]\d+\.\d) mV", got[0]).group(1))
    assert abs(written) > dctest.TOLERANCE_V * 1e3       # past the limit as written, too
    assert math.copysign(1, written) == sign


def test_problems_fail_a_row_with_a_failure_reason():
    rows = _rows(_inside())
    p = rows[3].point
    rows[3] = Row(p, bias=0.7, threshold=dctest.midpoint(p), failure="NotSettled: made up")
    got = dctest.problems(rows)
    assert len(got) == 1 and got[0].startswith(f"{p.lib_suffix}:") and "NotSettled" in got[0]


def test_problems_fail_a_row_without_a_threshold():
    rows = _rows(_inside())
    rows[5] = Row(rows[5].point, bias=0.7)
    assert len(dctest.problems(rows)) == 1


def test_problems_fail_a_missing_point():
    rows = _rows(_inside())
    assert dctest.problems(rows[:4] + rows[5:])


@pytest.mark.parametrize("extra", [False, True], ids=["replacing", "added"])
def test_problems_fail_a_duplicated_point(extra):
    rows = _rows(_inside())
    rows = rows + [rows[0]] if extra else [rows[0]] + rows[:8]
    assert dctest.problems(rows)


# =========================================================================== spread, worst, mean_sigma
@pytest.mark.parametrize("errors", [[0.003, -0.002, 0.001], [0.001, -0.002, 0.003]])
def test_spread_is_greatest_minus_least_in_both_orders(errors):
    assert dctest.spread(errors) == pytest.approx(0.005, abs=1e-15)


@pytest.mark.parametrize("errors,want", [
    ([-0.004, 0.003, 0.001], -0.004), ([0.001, 0.003, -0.004], -0.004),
    ([0.004, -0.003, 0.001], 0.004), ([0.001, -0.003, 0.004], 0.004)])
def test_worst_is_the_greatest_magnitude_with_its_sign_in_both_orders(errors, want):
    assert dctest.worst(errors) == want


@pytest.mark.parametrize("values", [[0.001, 0.004, 0.002, 0.009], [0.009, 0.002, 0.004, 0.001]])
def test_mean_sigma_in_both_orders(values):
    m, s = dctest.mean_sigma(values)
    # mean 0.004; deviations -3, 0, -2, 5 mV: sample sigma sqrt(38 / 3) mV
    assert m == pytest.approx(0.004, abs=1e-15)
    assert s == pytest.approx(math.sqrt(38 / 3) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("values", [[], [0.001]])
def test_mean_sigma_fails_below_two_values(values):
    with pytest.raises(DcTestFailed):
        dctest.mean_sigma(values)


# =========================================================================== probe_netlist
MP1 = r"X$1 \$3 A VDD VDD sg13_lv_pmos"


def _body(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if not re.match(r"\.(SUBCKT|ENDS)\b", ln, re.I)]


@pytest.mark.parametrize("mp1", [MP1, r"X$1 VDD A \$3 VDD sg13_lv_pmos"], ids=["drain-first", "source-first"])
def test_probe_netlist_adds_the_first_stage_output_as_the_last_port(mp1):
    text = SATI.replace(MP1, mp1)
    out = dctest.probe_netlist(text)
    heads = re.findall(r"^\.SUBCKT\s+(\S+)\s+(.*)$", out, re.M)
    assert heads == [("irt_sati_1_probe", r"A BIAS Y VDD VSS \$3")]
    assert re.findall(r"^\.ENDS.*$", out, re.M) == [".ENDS irt_sati_1_probe"]
    assert _body(out) == _body(text)


def test_probe_netlist_fails_without_a_pmos_gated_by_a():
    with pytest.raises(DcTestFailed):
        dctest.probe_netlist(SATI.replace(MP1, r"X$1 \$3 \$4 VDD VDD sg13_lv_pmos"))


def test_probe_netlist_fails_with_two_pmos_gated_by_a():
    second = r"X$6 \$3 A VDD VDD sg13_lv_pmos w=1.2e-06 l=1.3e-07"
    with pytest.raises(DcTestFailed):
        dctest.probe_netlist(SATI.replace(".ENDS", second + "\n.ENDS"))


def test_probe_netlist_fails_without_the_subckt():
    with pytest.raises(DcTestFailed):
        dctest.probe_netlist(SATI.replace(".SUBCKT irt_sati_1", ".SUBCKT irt_sati_9"))


def test_probe_netlist_fails_when_x_is_already_a_port():
    with pytest.raises(DcTestFailed):
        dctest.probe_netlist(SATI.replace(".SUBCKT irt_sati_1 A BIAS Y VDD VSS",
                                          r".SUBCKT irt_sati_1 A BIAS Y VDD VSS \$3"))


# =========================================================================== break_loop
MND = r"X$11 \$9 \$9 \$10 VSS sg13_lv_nmos"
MNBD = r"X$12 \$10 BIAS VSS VSS sg13_lv_nmos"


@pytest.mark.parametrize("mnd", [MND, r"X$11 \$10 \$9 \$9 VSS sg13_lv_nmos"], ids=["mnd-ds", "mnd-sd"])
@pytest.mark.parametrize("mnbd", [MNBD, r"X$12 VSS BIAS \$10 VSS sg13_lv_nmos"], ids=["mnbd-ds", "mnbd-sd"])
def test_break_loop_moves_exactly_the_dummys_n1_gate(mnd, mnbd):
    text = RBIAS.replace(MND, mnd).replace(MNBD, mnbd)
    out = loopstab.break_loop(text)
    g = loopstab.BREAK_GATE
    heads = re.findall(r"^\.SUBCKT\s+(\S+)\s+(.*)$", out, re.M)
    assert heads == [("irt_rbias_break", f"BIAS VDD VSS {g}")]
    assert re.findall(r"^\.ENDS.*$", out, re.M) == [".ENDS irt_rbias_break"]
    before, after = _body(text), _body(out)
    assert len(before) == len(after)
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert len(changed) == 1
    b, a = changed[0]
    assert b.startswith("X$12 ")
    fb, fa = b.split(), a.split()
    assert fa[2] == g and fb[2] == "BIAS"
    assert fa[:2] + fa[3:] == fb[:2] + fb[3:]
    # the MOS capacitor and the amplifier are the same lines as before
    for name in ["X$13", "X$14", "X$15", "X$16", "X$17", "X$18", "X$19",
                 "X$20", "X$21", "X$22", "X$23", "X$24"]:
        line = next(ln for ln in before if ln.startswith(name + " "))
        assert line in after


def test_break_loop_fails_without_a_candidate():
    with pytest.raises(DcTestFailed):           # the dummy's N1 gone
        loopstab.break_loop(RBIAS.replace(MNBD, r"X$12 \$10 \$4 VSS VSS sg13_lv_nmos"))
    with pytest.raises(DcTestFailed):           # MND no longer a diode: nothing marks the dummy
        loopstab.break_loop(RBIAS.replace(MND, r"X$11 \$9 \$4 \$10 VSS sg13_lv_nmos"))


def test_break_loop_fails_with_two_candidates():
    second = r"X$25 VSS BIAS \$10 VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07"
    with pytest.raises(DcTestFailed):
        loopstab.break_loop(RBIAS.replace(".ENDS", second + "\n.ENDS"))


def test_break_loop_fails_without_the_subckt():
    with pytest.raises(DcTestFailed):
        loopstab.break_loop(RBIAS.replace(".SUBCKT irt_rbias", ".SUBCKT irt_rbiasx"))


# =========================================================================== loop_gain
F1_HZ, F2_HZ, A0 = 1e4, 1e7, 1e3


def _two_pole() -> tuple[list[float], list[float], list[float]]:
    """A0 / ((1 + jf/F1)(1 + jf/F2)) on the bench's AC grid."""
    n = round(math.log10(loopstab.AC_STOP_HZ / loopstab.AC_START_HZ) * loopstab.AC_PER_DECADE) + 1
    f = [loopstab.AC_START_HZ * 10 ** (k / loopstab.AC_PER_DECADE) for k in range(n)]
    mag = [A0 / math.sqrt((1 + (x / F1_HZ) ** 2) * (1 + (x / F2_HZ) ** 2)) for x in f]
    ph = [-math.degrees(math.atan(x / F1_HZ) + math.atan(x / F2_HZ)) for x in f]
    return f, mag, ph


def test_loop_gain_phase_margin_of_a_two_pole_response():
    # Closed form: |L| = 1 where u = f^2 solves u^2/(F1 F2)^2 + u (1/F1^2 + 1/F2^2) + 1 - A0^2 = 0,
    # fu = 7.8615 MHz; phase margin 180 - atan(fu/F1) - atan(fu/F2) = 51.900 deg.
    qa, qb, qc = 1 / (F1_HZ * F2_HZ) ** 2, 1 / F1_HZ ** 2 + 1 / F2_HZ ** 2, 1 - A0 ** 2
    fu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fu / F1_HZ) + math.atan(fu / F2_HZ))
    g = loopstab.loop_gain(*_two_pole())
    assert g.phase_margin == pytest.approx(pm, abs=0.01)      # 50 points a decade: 0.0005 deg off
    assert g.unity_hz == pytest.approx(fu, rel=1e-3)
    assert g.dc_gain > 1 and abs(g.dc_phase) < 90
    assert loopstab.gain_problems(g, "made up") == []


def test_loop_gain_fails_a_dc_gain_below_one():
    f, mag, ph = _two_pole()
    with pytest.raises(LoopUnstable):
        loopstab.loop_gain(f, [m / A0 * 0.9 for m in mag], ph)


@pytest.mark.parametrize("dc_phase", [179.0, -179.0, 180.0])
def test_loop_gain_fails_positive_feedback(dc_phase):
    f, mag, ph = _two_pole()
    with pytest.raises(LoopUnstable):
        loopstab.loop_gain(f, mag, [p + dc_phase for p in ph])


def test_loop_gain_fails_a_response_that_never_drops_below_one():
    f, mag, ph = _two_pole()
    with pytest.raises(DcTestFailed):
        loopstab.loop_gain(f, [max(m, 1.5) for m in mag], ph)


@pytest.mark.parametrize("tail", [[0.5, 2.0, 0.5], [0.5, 2.0]], ids=["down-up-down", "down-up"])
def test_loop_gain_fails_a_response_crossing_unity_twice(tail):
    f = [1e3 * 10 ** k for k in range(2 + len(tail))]
    mag = [100.0, 10.0, *tail]
    ph = [-5.0, -90.0, *[-120.0] * len(tail)]
    with pytest.raises(DcTestFailed):
        loopstab.loop_gain(f, mag, ph)


@pytest.mark.parametrize("bad", [0.0, -0.5])
def test_loop_gain_fails_a_magnitude_of_zero_or_below(bad):
    """A garbled magnitude at the unity crossing is the module's failure, not a math error."""
    with pytest.raises(DcTestFailed):
        loopstab.loop_gain([1e3, 1e6, 1e9], [100.0, 2.0, bad], [-5.0, -90.0, -120.0])


def _margin(pm: float) -> LoopGain:
    """A made-up response whose phase at the unity crossing is pm - 180."""
    return loopstab.loop_gain([1e3, 1e6, 1e7], [100.0, 2.0, 0.5], [-5.0, pm - 180.0, pm - 180.0])


def test_gain_problems_fail_a_phase_margin_just_below_the_limit():
    g = _margin(loopstab.PHASE_MARGIN_LIMIT - PAST_DEG)
    assert g.phase_margin == pytest.approx(loopstab.PHASE_MARGIN_LIMIT - PAST_DEG, abs=1e-9)
    got = loopstab.gain_problems(g, "made up")
    assert len(got) == 1
    written = float(re.search(r"phase margin (\d+\.\d) deg", got[0]).group(1))
    assert written < loopstab.PHASE_MARGIN_LIMIT


def test_gain_problems_pass_a_phase_margin_just_above_the_limit():
    assert loopstab.gain_problems(_margin(loopstab.PHASE_MARGIN_LIMIT + PAST_DEG), "made up") == []


# =========================================================================== read_loop_gain
def _gain_lines() -> list[str]:
    f, mag, ph = _two_pole()
    return ["frequency lgmag lgph", *[f"{a!r} {b!r} {c!r}" for a, b, c in zip(f, mag, ph)]]


def test_read_loop_gain_reads_a_good_file(tmp_path):
    g = loopstab.read_loop_gain(_write(tmp_path / "g.txt", _gain_lines()))
    assert g == loopstab.loop_gain(*_two_pole())


def test_read_loop_gain_fails_on_a_missing_file(tmp_path):
    with pytest.raises(DcTestFailed):
        loopstab.read_loop_gain(tmp_path / "absent.txt")


@pytest.mark.parametrize("header", ["frequency lgmag", "frequency lgmag lgph lgre"])
def test_read_loop_gain_fails_on_a_bad_header(tmp_path, header):
    with pytest.raises(DcTestFailed):
        loopstab.read_loop_gain(_write(tmp_path / "g.txt", [header] + _gain_lines()[1:]))


@pytest.mark.parametrize("bad", ["1e6 2.0", "1e6 2.0 -90 0", "1e6 2.O -90", "1e6 nan -90"])
def test_read_loop_gain_fails_on_a_garbled_line(tmp_path, bad):
    lines = _gain_lines()
    lines[100] = bad
    with pytest.raises(DcTestFailed):
        loopstab.read_loop_gain(_write(tmp_path / "g.txt", lines))


# =========================================================================== startup
FINAL = 0.70
VDD = loopstab.STAB_POINTS[0].vdd


def _wave(settle_ns: float = loopstab.SETTLE_LIMIT_NS * 0.4, final: float = FINAL, bumps=(),
          end_ns: float = dctest.RUN_NS):
    """BIAS on a PAST_NS grid: a ramp from 0 that stays outside the settle band
    up to and including settle_ns, then `final`; each bump (t_ns, fraction)
    sets v = final * (1 + fraction) at t_ns."""
    n = round(end_ns / PAST_NS)
    t = [k * PAST_NS for k in range(n + 1)]
    low = final * (1 - 2 * loopstab.SETTLE_BAND)
    v = [low * min(1.0, tk / settle_ns) if tk <= settle_ns else final for tk in t]
    for tb, frac in bumps:
        v[round(tb / PAST_NS)] = final * (1 + frac)
    return [tk * 1e-9 for tk in t], v


def _problems(s: Startup) -> list[str]:
    return loopstab.startup_problems(s, VDD, "made up")


def test_startup_passes_a_waveform_settling_just_inside_the_limit():
    # the last sample outside the band and the first inside it both lie before the limit
    s = loopstab.startup(*_wave(loopstab.SETTLE_LIMIT_NS - 2 * PAST_NS))
    assert s.settle_ns == pytest.approx(loopstab.SETTLE_LIMIT_NS - 2 * PAST_NS, abs=1e-6)
    assert s.final == FINAL and s.overshoot == 0.0 and s.window_pp == 0.0
    assert _problems(s) == []


def test_startup_fails_a_waveform_settling_just_past_the_limit():
    s = loopstab.startup(*_wave(loopstab.SETTLE_LIMIT_NS + PAST_NS))
    got = _problems(s)
    assert len(got) == 1 and "settles" in got[0]


def test_startup_passes_an_overshoot_just_inside_the_limit():
    s = loopstab.startup(*_wave(bumps=[(loopstab.SETTLE_LIMIT_NS * 0.6, loopstab.OVERSHOOT_LIMIT - PAST_FRACTION)]))
    assert s.overshoot == pytest.approx(loopstab.OVERSHOOT_LIMIT - PAST_FRACTION, abs=1e-12)
    assert _problems(s) == []


def test_startup_fails_an_overshoot_just_past_the_limit():
    s = loopstab.startup(*_wave(bumps=[(loopstab.SETTLE_LIMIT_NS * 0.6, loopstab.OVERSHOOT_LIMIT + PAST_FRACTION)]))
    got = _problems(s)
    assert len(got) == 1 and "overshoots" in got[0]
    written = float(re.search(r"by (\d+\.\d)%", got[0]).group(1))
    assert written > loopstab.OVERSHOOT_LIMIT * 100


BIG, SMALL = 0.08, 0.03


@pytest.mark.parametrize("first,second", [(-SMALL, BIG), (BIG, -SMALL)], ids=["under-then-over", "over-then-under"])
def test_startup_reports_the_overshoot_beside_a_smaller_undershoot(first, second):
    s = loopstab.startup(*_wave(bumps=[(600.0, first), (800.0, second)]))
    assert s.overshoot == pytest.approx(BIG, abs=1e-12)
    assert s.settle_ns == pytest.approx(800.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(-BIG, SMALL), (SMALL, -BIG)], ids=["under-then-over", "over-then-under"])
def test_startup_overshoot_ignores_a_larger_undershoot(first, second):
    s = loopstab.startup(*_wave(bumps=[(600.0, first), (800.0, second)]))
    assert s.overshoot == pytest.approx(SMALL, abs=1e-12)
    assert s.settle_ns == pytest.approx(800.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(BIG, SMALL), (SMALL, BIG)], ids=["big-first", "big-last"])
def test_startup_two_overshoots_give_the_greater_and_the_last_exit(first, second):
    s = loopstab.startup(*_wave(bumps=[(600.0, first), (800.0, second)]))
    assert s.overshoot == pytest.approx(BIG, abs=1e-12)
    assert s.settle_ns == pytest.approx(800.0, abs=1e-6)


@pytest.mark.parametrize("final,ok", [
    (loopstab.RAIL_MARGIN_V - PAST_RAIL_V, False), (loopstab.RAIL_MARGIN_V + PAST_RAIL_V, True),
    (VDD - loopstab.RAIL_MARGIN_V + PAST_RAIL_V, False), (VDD - loopstab.RAIL_MARGIN_V - PAST_RAIL_V, True)],
    ids=["near-vss", "inside-vss", "near-vdd", "inside-vdd"])
def test_startup_final_value_against_the_rails(final, ok):
    got = _problems(loopstab.startup(*_wave(final=final)))
    if ok:
        assert got == []
    else:
        assert len(got) == 1 and "rail" in got[0]


@pytest.mark.parametrize("pp,ok", [(dctest.SETTLE_PP_V + PAST_PP_V, False),
                                   (dctest.SETTLE_PP_V - PAST_PP_V, True)], ids=["past", "inside"])
def test_startup_window_peak_to_peak(pp, ok):
    t, v = _wave()
    k = round((dctest.RUN_NS - dctest.SETTLE_WINDOW_NS / 2) / PAST_NS)   # inside the settle window
    v[k] = FINAL + pp
    s = loopstab.startup(t, v)
    assert s.window_pp == pytest.approx(pp, abs=1e-12)
    got = _problems(s)
    if ok:
        assert got == []
    else:
        assert len(got) == 1 and "not settled" in got[0]


@pytest.mark.parametrize("end_ns", [dctest.RUN_NS - 10 * PAST_NS, dctest.RUN_NS / 2])
def test_startup_fails_a_waveform_that_ends_early(end_ns):
    with pytest.raises(DcTestFailed):
        loopstab.startup(*_wave(end_ns=end_ns))


@pytest.mark.parametrize("n", [0, 1])
def test_startup_fails_fewer_than_two_samples(n):
    with pytest.raises(DcTestFailed):
        loopstab.startup([dctest.RUN_NS * 1e-9] * n, [FINAL] * n)


# =========================================================================== read_waveform
def _wave_lines() -> list[str]:
    t, v = _wave()
    return ["time v(bias)", *[f"{a!r} {b!r}" for a, b in zip(t, v)]]


def test_read_waveform_reads_a_good_file(tmp_path):
    t, v = loopstab.read_waveform(_write(tmp_path / "w.txt", _wave_lines()))
    assert (t, v) == _wave()


def test_read_waveform_fails_on_a_missing_file(tmp_path):
    with pytest.raises(DcTestFailed):
        loopstab.read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("header", ["time", "time v(bias) v(vdd)"])
def test_read_waveform_fails_on_a_bad_header(tmp_path, header):
    with pytest.raises(DcTestFailed):
        loopstab.read_waveform(_write(tmp_path / "w.txt", [header] + _wave_lines()[1:]))


@pytest.mark.parametrize("bad", ["1e-7", "1e-7 0.7 0.7", "1e-7 0.7V", "1e-7 inf"])
def test_read_waveform_fails_on_a_garbled_line(tmp_path, bad):
    lines = _wave_lines()
    lines[100] = bad
    with pytest.raises(DcTestFailed):
        loopstab.read_waveform(_write(tmp_path / "w.txt", lines))


# =========================================================================== the mismatch gate
def _mismatch_runs(mean: float, sigma: float, reverse: bool = False) -> list[MismatchRun]:
    """Every run of dctest.mismatch_keys(); the threshold errors of the gate's
    kind alternate mean + a and mean - a so that their mean and sample sigma are
    `mean` and `sigma`; the other kinds sit at the midpoint."""
    keys = dctest.mismatch_keys()
    n = sum(k[0] == dctest.MISMATCH_GATE_KIND for k in keys)
    a = sigma * math.sqrt((n - 1) / n)
    mid = dctest.midpoint(dctest.DC_REFERENCE)
    out, j = [], 0
    for kind, seed, index in keys:
        err = 0.0
        if kind == dctest.MISMATCH_GATE_KIND:
            err = mean + (a if (j % 2) != reverse else -a)
            j += 1
        out.append(MismatchRun(kind, seed, index, 0.62, mid + err))
    return out


def _gate_runs(margin: float, sign: int, reverse: bool = False) -> list[MismatchRun]:
    """|mean| + 3 sigma = half the swing - margin, the mean of sign `sign`."""
    mean = 0.02
    sigma = (dctest.half_swing() - margin - mean) / 3
    return _mismatch_runs(sign * mean, sigma, reverse)


def test_mismatch_runs_made_up_here_have_the_mean_and_sigma_asked():
    m, s = dctest.mean_sigma(dctest.mismatch_errors(_mismatch_runs(-0.004, 0.013), "all"))
    assert m == pytest.approx(-0.004, abs=1e-12) and s == pytest.approx(0.013, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
@pytest.mark.parametrize("sign", [1, -1], ids=["mean above", "mean below"])
def test_mismatch_gate_passes_just_inside_half_the_swing(sign, reverse):
    assert dctest.mismatch_problems(_gate_runs(PAST_V, sign, reverse)) == []


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
@pytest.mark.parametrize("sign", [1, -1], ids=["mean above", "mean below"])
def test_mismatch_gate_fails_just_past_half_the_swing(sign, reverse):
    got = dctest.mismatch_problems(_gate_runs(-PAST_V, sign, reverse))
    assert len(got) == 1 and "half the swing" in got[0], got
    m, s3 = (float(x) for x in re.findall(r"(\d+\.\d) mV", got[0])[:2])
    assert m + s3 > dctest.half_swing() * 1e3                # past the limit as written, too


def test_mismatch_gate_judges_the_gate_kind_only():
    """Runs of the other kinds far outside the limit do not move the verdict."""
    runs = [r if r.kind == dctest.MISMATCH_GATE_KIND else replace(r, threshold=r.threshold + 0.2 * (r.index % 2))
            for r in _gate_runs(PAST_V, 1)]
    assert dctest.mismatch_problems(runs) == []


@pytest.mark.parametrize("how", ["missing", "repeated", "other seed"])
def test_mismatch_gate_fails_without_every_run_once(how):
    runs = _gate_runs(PAST_V, 1)
    if how == "missing":
        runs = runs[:10] + runs[11:]
    elif how == "repeated":
        runs = runs[:10] + [runs[9]] + runs[11:]
    else:
        runs[10] = replace(runs[10], seed=99)
    got = dctest.mismatch_problems(runs)
    assert len(got) == 1 and "once" in got[0], got


# =========================================================================== the mismatch runs' table
def _table_runs() -> list[MismatchRun]:
    return [MismatchRun(k, s, i, round(0.6 + 1e-4 * n, 6), round(0.66 + 1e-5 * n, 6))
            for n, (k, s, i) in enumerate(dctest.mismatch_keys())]


def test_runs_table_reads_back_what_was_written(tmp_path):
    runs = _table_runs()
    dcreport.write_runs(runs, tmp_path / "runs.tsv")
    lines = (tmp_path / "runs.tsv").read_text().splitlines()
    assert lines[0] == dcreport.RUNS_HEADER and len(lines) == len(runs) + 1
    assert dcreport.read_runs(tmp_path / "runs.tsv") == runs


@pytest.mark.parametrize("how", ["missing", "out of order"])
def test_write_runs_refuses_runs_that_are_not_every_run_in_order(tmp_path, how):
    runs = _table_runs()
    runs = runs[1:] if how == "missing" else [runs[1], runs[0], *runs[2:]]
    with pytest.raises(DcTestFailed):
        dcreport.write_runs(runs, tmp_path / "runs.tsv")
    assert not (tmp_path / "runs.tsv").exists()


def _damaged_table(tmp_path: Path, line: int, text: str | None) -> Path:
    """The made-up table with line `line` (0: the header) replaced by `text`,
    or removed (None)."""
    path = tmp_path / "runs.tsv"
    dcreport.write_runs(_table_runs(), path)
    lines = path.read_text().splitlines()
    lines[line:line + 1] = [] if text is None else [text]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line,text", [
    (0, "kind seed run bias_V threshold_V"),                    # spaces, not tabs
    (0, None),                                                  # no header
    (5, "all\t11\t4\t0.6004"),                                 # a field short
    (5, "all\t11\t4\t0.6004\t0.66004\t1"),                     # a field more
    (5, "all\t11\t4\t0.6004\tnan"),
    (5, "all\t11\t4\t0.6004\t0.66004V"),
    (5, "all\t11\tfour\t0.6004\t0.66004"),
    (5, "al\t11\t4\t0.6004\t0.66004"),                          # no such kind
    (5, "all\t14\t4\t0.6004\t0.66004"),                         # no such seed
    (5, "all\t11\t3\t0.6004\t0.66004"),                         # run 3 twice, run 4 missing
    (5, None),                                                  # a run missing
    (5, ""),                                                    # a blank line
    (180, "res\t13\t20\t0.6179\t0.66179"),                      # a run past the last
], ids=["spaces", "no header", "short", "long", "nan", "unit", "index", "kind", "seed", "repeated",
        "missing", "blank", "extra"])
def test_read_runs_fails_on_a_damaged_table(tmp_path, line, text):
    with pytest.raises(DcTestFailed):
        dcreport.read_runs(_damaged_table(tmp_path, line, text))


def test_read_runs_fails_on_an_extra_line_at_the_end(tmp_path):
    path = tmp_path / "runs.tsv"
    dcreport.write_runs(_table_runs(), path)
    path.write_text(path.read_text() + "res\t13\t20\t0.6\t0.66\n")
    with pytest.raises(DcTestFailed):
        dcreport.read_runs(path)


def test_read_runs_fails_on_a_missing_table(tmp_path):
    with pytest.raises(DcTestFailed):
        dcreport.read_runs(tmp_path / "absent.tsv")


# =========================================================================== re-simulated runs against the table
def _fresh(runs: list[MismatchRun]) -> list[MismatchRun]:
    """The re-simulated runs: every committed run, copied."""
    return list(runs)


def test_run_differences_pass_equal_runs():
    runs = _table_runs()
    assert dcreport.run_differences(runs, _fresh(runs)) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field", ["bias", "threshold"])
def test_run_differences_pass_a_run_just_inside_the_tolerance(field, sign):
    runs = _table_runs()
    fresh = _fresh(runs)
    fresh[7] = replace(fresh[7], **{field: getattr(fresh[7], field) + sign * (dcreport.RUN_MATCH_V - 1e-7)})
    assert dcreport.run_differences(runs, fresh) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field", ["bias", "threshold"])
def test_run_differences_fail_a_run_just_past_the_tolerance(field, sign):
    runs = _table_runs()
    fresh = _fresh(runs)
    fresh[7] = replace(fresh[7], **{field: getattr(fresh[7], field) + sign * (dcreport.RUN_MATCH_V + 1e-7)})
    got = dcreport.run_differences(runs, fresh)
    assert len(got) == 1 and str(fresh[7].key) in got[0], got
    assert ("BIAS" if field == "bias" else "threshold") in got[0]


def test_run_differences_fail_a_run_that_is_not_in_the_table():
    runs = _table_runs()
    fresh = _fresh(runs)
    fresh[3] = replace(fresh[3], index=dctest.MISMATCH_RUNS)
    assert len(dcreport.run_differences(runs, fresh)) == 1


def test_run_differences_fail_without_a_fresh_run():
    assert dcreport.run_differences(_table_runs(), []) != []


def test_run_differences_fail_a_table_holding_a_run_twice():
    runs = _table_runs()
    assert dcreport.run_differences(runs + [runs[0]], _fresh(runs)) != []
