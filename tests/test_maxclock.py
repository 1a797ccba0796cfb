"""The highest clock after extraction (docs/irt_tdctap_1.md, section written by
`irtick maxclock`), at tt: the page's figures against a fresh run of the
measure, and an independent deck written here (PWL sources, Q read from the
waveform file) that re-simulates each tap one period just above its reported
shortest passing period (must pass) and one just below (must fail)."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick.char import maxclock as mc
from irtick.char import bench, maxreport, sim
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.signoff import pex

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("maxclock")]

CORNER = CORNERS["tt"]
# The page's periods must equal a fresh run's within one bisection step: the
# extraction is written in one fixed form and each trial is one deterministic
# ngspice session, so a larger difference means the page is stale.
SPREAD_PS = (mc.HI_PS - mc.LO_PS) / 2 ** mc.STEPS
# The independent deck runs this far above the shortest passing period and
# below the first failing one.
MARGIN_PS = 2.0


@pytest.fixture(scope="module")
def fresh(tmp_path_factory) -> maxreport.Report:
    return maxreport.collect(tmp_path_factory.mktemp("maxclock"), corner_names=("tt",))


@pytest.fixture(scope="module")
def page() -> dict:
    return maxreport.doc_periods(maxreport.DOC.read_text())


@pytest.mark.parametrize("tap", [mc.OUR_CELL, "kit"])
def test_page_equals_a_fresh_run(fresh, page, tap):
    m = fresh.get(tap, "tt")
    best, worst = page[("tt", tap)]
    assert abs(best - m.shortest_ps) <= SPREAD_PS, (tap, best, m.shortest_ps)
    assert abs(worst - m.first_fail_ps) <= SPREAD_PS, (tap, worst, m.first_fail_ps)


# --------------------------------------------------------------------------- independent deck
def _instances(tap: mc.Tap, a: str, y: str, q: str, tag: str) -> list[str]:
    """The tap's devices with its own nets, from the port order of each netlist."""
    nets = {}
    for p in tap.includes:
        text = Path(p).read_text()
        for cell in (mc.OUR_CELL, mc.KIT_BUF, mc.KIT_FLOP):
            if f".SUBCKT {cell} " in text:
                nets[cell] = pex.subckt_ports(text, cell)
    if mc.OUR_CELL in nets:
        conn = {"A": a, "BIAS": "bias", "CLK": "clk", "Q": q, "Y": y, "VDD": "vdd", "VSS": "0"}
        return [f"X{tag} " + " ".join(conn[p] for p in nets[mc.OUR_CELL]) + f" {mc.OUR_CELL}"]
    b = {"A": a, "X": y, "VDD": "vdd", "VSS": "0"}
    f = {"CLK": "clk", "D": y, "Q": q, "Q_N": f"qn{tag}", "RESET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    return [f"X{tag}b " + " ".join(b[p] for p in nets[mc.KIT_BUF]) + f" {mc.KIT_BUF}",
            f"X{tag}f " + " ".join(f[p] for p in nets[mc.KIT_FLOP]) + f" {mc.KIT_FLOP}"]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def independent_reads(tap: mc.Tap, period_ps: float, work: Path) -> list[float]:
    vdd, T, r = CORNER.vdd, period_ps * 1e-12, mc.RAMP_PS * 1e-12
    n = mc.CYCLES
    clk = [(0.0, 0.0)]
    for k in range(n + 1):                       # rising 50% at (k+1)T, falling at (k+1.5)T
        up, down = (k + 1) * T, (k + 1.5) * T
        clk += [(up - r / 2, 0.0), (up + r / 2, vdd), (down - r / 2, vdd), (down + r / 2, 0.0)]
    a = [(0.0, vdd)]
    level = vdd
    for k in range(n + 1):                       # A toggles at (k+1.5)T; bit k centred on (k+1)T
        t = (k + 1.5) * T
        a += [(t - r / 2, level), (t + r / 2, vdd - level)]
        level = vdd - level
    stop = (n + 1.5) * T
    deck = [f"* independent maxclock check {tap.name} {period_ps} ps",
            f".lib cornerMOSlv.lib {CORNER.model_section}",
            *[f".include {p}" for p in tap.includes],
            f".temp {CORNER.temp}",
            f"Vdd vdd 0 {vdd}", f"Vb bias 0 {NOMINAL_BIAS}",
            f"Vclk clk 0 {_pwl(clk)}", f"Va a 0 {_pwl(a)}",
            *_instances(tap, "a", "y", "q", "1"), *_instances(tap, "y", "y2", "q2", "2"),
            f"C1 q 0 {mc.Q_LOAD_FF}f", f"C2 q2 0 {mc.Q_LOAD_FF}f", f"C3 y2 0 {mc.Q_LOAD_FF}f",
            f".option reltol={bench.RELTOL} trtol={bench.TRTOL}",
            ".control", f"tran 1p {stop:.6e} 0 2p", "set wr_singlescale",
            "wrdata q.txt v(q)", ".endc", ".end"]
    sim.run("\n".join(deck) + "\n", work, "indep")
    t, v = [], []
    for line in (work / "q.txt").read_text().splitlines():
        f = line.split()
        if len(f) == 2:
            t.append(float(f[0]))
            v.append(float(f[1]))
    reads = []
    for k in range(n):                           # Q when CLK starts rising at (k+2)T
        at = (k + 2) * T - r / 2
        i = next(i for i in range(1, len(t)) if t[i] >= at)
        reads.append(v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / (t[i] - t[i - 1]))
    return reads


def independent_pass(reads: list[float]) -> bool:
    vdd = CORNER.vdd
    for k, v in enumerate(reads):
        want = vdd if k % 2 == 0 else 0.0        # the first bit is high, then toggling
        if abs(v - want) > mc.SETTLE_BAND * vdd:
            return False
    return True


@pytest.mark.parametrize("tap", [mc.OUR_CELL, "kit"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_independent_deck_resimulates_the_page(fresh, page, tap, side, tmp_path):
    best, worst = page[("tt", tap)]
    taps = {t.name: t for t in fresh.taps}
    period = best + MARGIN_PS if side == "above" else worst - MARGIN_PS
    ok = independent_pass(independent_reads(taps[tap], period, tmp_path))
    assert ok == (side == "above"), (tap, side, period)
