"""The highest clock after extraction (docs/irt_tdctap_1.md, section written by
`irtick maxclock`), at tt: the page's figures against a fresh run of the
measure, and an independent deck written here (PWL sources, its own
calibration of the phase from a waveform file, Q read from the waveform file)
that re-simulates each tap one period just above its reported shortest
passing period (must pass) and one just below (must fail)."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick.proofs import maxclock as mc
from irtick.char import bench, sim
from irtick.proofs import maxreport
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


ROWS = [pytest.param(r, id=r[2]) for r in maxreport.ROWS]


@pytest.mark.parametrize("row", ROWS)
def test_page_equals_a_fresh_run(fresh, page, row):
    tap, point, name = row
    m = fresh.get(tap, "tt", point)
    best, worst = page[("tt", name)]
    assert abs(best - m.shortest_ps) <= SPREAD_PS, (name, best, m.shortest_ps)
    assert abs(worst - m.first_fail_ps) <= SPREAD_PS, (name, worst, m.first_fail_ps)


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


def _deck(tap: mc.Tap, clk: list, a: list, stop: float, wave: str, tag: str, bias: float) -> str:
    vdd = CORNER.vdd
    return "\n".join([
        f"* independent maxclock check {tap.name} {tag}",
        f".lib cornerMOSlv.lib {CORNER.model_section}",
        *[f".include {p}" for p in tap.includes],
        f".temp {CORNER.temp}",
        f"Vdd vdd 0 {vdd}", f"Vb bias 0 {bias}",
        f"Vclk clk 0 {_pwl(clk)}", f"Va a 0 {_pwl(a)}",
        *_instances(tap, "a", "y", "q", "1"), *_instances(tap, "y", "y2", "q2", "2"),
        f"C1 q 0 {mc.Q_LOAD_FF}f", f"C2 q2 0 {mc.Q_LOAD_FF}f", f"C3 y2 0 {mc.Q_LOAD_FF}f",
        f".option reltol={bench.RELTOL} trtol={bench.TRTOL}",
        ".control", f"tran 1p {stop:.6e} 0 2p", "set wr_singlescale",
        f"wrdata {wave} v(a) v(y) v(q)", ".endc", ".end"]) + "\n"


def _columns(path: Path) -> tuple[list[float], ...]:
    cols: tuple[list[float], ...] = ([], [], [], [])
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) == 4:
            for c, x in zip(cols, f):
                c.append(float(x))
    assert cols[0], f"no rows in {path}"
    return cols


def _cross(t: list[float], v: list[float], level: float, rising: bool) -> list[float]:
    out = []
    for i in range(1, len(t)):
        if (v[i - 1] < level <= v[i]) if rising else (v[i - 1] > level >= v[i]):
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def independent_phase(tap: mc.Tap, work: Path, bias: float) -> tuple[float, float]:
    """A-to-Y delays (s) of A's second rising and second falling edge, A
    toggling every 2 ns with the clock running at 4 ns."""
    vdd, r, half = CORNER.vdd, mc.RAMP_PS * 1e-12, 2e-9
    clk, a, level = [(0.0, 0.0)], [(0.0, vdd)], vdd
    for k in range(5):
        up = (k + 1) * 2 * half
        clk += [(up - r / 2, 0.0), (up + r / 2, vdd), (up + half - r / 2, vdd), (up + half + r / 2, 0.0)]
        t = up + half
        a += [(t - r / 2, level), (t + r / 2, vdd - level)]
        level = vdd - level
    sim.run(_deck(tap, clk, a, 11 * half, "cal.txt", "calibration", bias), work, "cal")
    t, va, vy, _vq = _columns(work / "cal.txt")
    delays = []
    for rising in (True, False):
        ta, ty = _cross(t, va, vdd / 2, rising)[1], _cross(t, vy, vdd / 2, rising)
        delays.append(next(x for x in ty if x >= ta) - ta)
    return delays[0], delays[1]


def independent_reads(tap: mc.Tap, period_ps: float, work: Path, bias: float) -> list[float] | None:
    vdd, T, r = CORNER.vdd, period_ps * 1e-12, mc.RAMP_PS * 1e-12
    rise, fall = independent_phase(tap, work, bias)
    lead = max(rise, fall)
    n = mc.CYCLES
    clk = [(0.0, 0.0)]
    for k in range(n + 1):                       # rising 50% at lead + (k+1)T
        up, down = lead + (k + 1) * T, lead + (k + 1.5) * T
        clk += [(up - r / 2, 0.0), (up + r / 2, vdd), (down - r / 2, vdd), (down + r / 2, 0.0)]
    a, level = [(0.0, vdd)], vdd                 # bit k centred at Y on rising edge k
    for k in range(n):
        new = vdd - level
        t = lead + (k + 1.5) * T - (rise if new > 0 else fall)
        a += [(t - r / 2, level), (t + r / 2, new)]
        level = new
    if any(t1 <= t0 for (t0, _), (t1, _) in zip(a, a[1:])):
        return None                              # A's edges overlap: the phase cannot be made
    stop = lead + (n + 1.5) * T
    sim.run(_deck(tap, clk, a, stop, "q.txt", f"{period_ps} ps", bias), work, "indep")
    t, _va, _vy, v = _columns(work / "q.txt")
    reads = []
    for k in range(n):                           # Q when CLK starts rising at lead + (k+2)T
        at = lead + (k + 2) * T - r / 2
        i = next(i for i in range(1, len(t)) if t[i] >= at)
        reads.append(v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / (t[i] - t[i - 1]))
    return reads


def independent_pass(reads: list[float] | None) -> bool:
    """Every read within the band of the expected rail; no reads (no room for
    the phase) or too few is a failure."""
    vdd = CORNER.vdd
    if reads is None or len(reads) != mc.CYCLES:
        return False
    for k, v in enumerate(reads):
        want = vdd if k % 2 == 0 else 0.0        # the first bit is high, then toggling
        if abs(v - want) > mc.SETTLE_BAND * vdd:
            return False
    return True


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("side", ["above", "below"])
def test_independent_deck_resimulates_the_page(fresh, page, row, side, tmp_path):
    tap, point, name = row
    best, worst = page[("tt", name)]
    taps = {t.name: t for t in fresh.taps}
    period = best + MARGIN_PS if side == "above" else worst - MARGIN_PS
    bias = CORNER.vdd if point == "vdd" else NOMINAL_BIAS
    ok = independent_pass(independent_reads(taps[tap], period, tmp_path, bias))
    assert ok == (side == "above"), (name, side, period)
