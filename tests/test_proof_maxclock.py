"""The highest clock after extraction (docs/irt_tdctap_1.md, section written by
`irtick maxclock`), checked at its boundary without repeating the search:

- each row of the page (tap x bias point) at tt and ss: one product trial
  (irtick.proofs.maxclock.check_boundary, the phase calibrated as the search
  calibrates it) at the reported shortest passing period must pass, one at
  the reported first failing period must fail, the two at most
  maxclock.RESOLUTION_PS apart;
- one row moved by its own gap to either side must fail that check;
- an independent deck written here (PWL sources, its own calibration of the
  phase from a waveform file, Q read from the waveform file) re-simulates each
  tap at tt one period just above its reported shortest passing period (must
  pass) and one just below its first failing one (must fail).

The taps are extracted once per pytest run (test_char_shared.shared); the
full search runs only in `irtick maxclock`."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick.proofs import maxclock as mc
from irtick.char import bench, sim
from irtick.proofs import maxreport
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.signoff import pex
from test_char_shared import extracted_netlist, shared

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("maxclock")]

CORNER = CORNERS["tt"]                 # of the independent deck
CHECK_CORNERS = ("tt", "ss")           # of the boundary check
# The independent deck runs this far above the shortest passing period and
# below the first failing one.
MARGIN_PS = 2.0
# The row moved to either side by its gap (the cheapest: the shortest periods).
MOVED = (mc.OUR_CELL, "vdd", "tt")
SIDES = ("down", "up")


def _kit_netlists(d: Path) -> list[str]:
    tap, _lvs = mc.extract_kit(d)
    return [str(p) for p in tap.includes]


@pytest.fixture(scope="module")
def taps() -> dict[str, mc.Tap]:
    """Both taps, extracted once per pytest run: irt_tdctap_1 as `irtick char`
    extracts it (shared with the char tests), the kit's two cells as
    `irtick maxclock` extracts them (with their kit LVS)."""
    ours = mc.our_tap(extracted_netlist(mc.OUR_CELL))
    buf, flop = shared("maxclock-kit-tap", _kit_netlists)
    kit = mc.kit_tap(Path(buf), Path(flop))
    return {ours.name: ours, kit.name: kit}


@pytest.fixture(scope="module")
def page() -> dict:
    return maxreport.doc_periods(maxreport.DOC.read_text())


def moved(row: mc.Row, side: str) -> mc.Row:
    """The row with both periods moved by its gap: down puts the shortest
    passing period on the first failing one, up the first failing on the
    shortest passing."""
    gap = row.shortest_ps - row.first_fail_ps
    d = -gap if side == "down" else gap
    return mc.Row(row.tap, row.bias_point, row.corner, row.shortest_ps + d, row.first_fail_ps + d)


@pytest.fixture(scope="module")
def boundary(taps, tmp_path_factory) -> dict:
    """check_boundary on every row of the page at CHECK_CORNERS and on the
    moved row, in one call (calibrations and trials side by side)."""
    rows = maxreport.page_rows(maxreport.DOC.read_text(), CHECK_CORNERS)
    base = next(r for r in rows if (r.tap, r.bias_point, r.corner) == MOVED)
    extra = [moved(base, s) for s in SIDES]
    found = mc.check_boundary(list(taps.values()), rows + extra, tmp_path_factory.mktemp("maxclock"))
    out = {(r.corner, maxreport.label(r.tap, r.bias_point)): b for r, b in zip(rows, found)}
    out.update({s: b for s, b in zip(SIDES, found[len(rows):])})
    return out


ROWS = [pytest.param(r, id=r[2]) for r in maxreport.ROWS]


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("corner", CHECK_CORNERS)
def test_page_holds_at_its_boundary(boundary, corner, row):
    b = boundary[(corner, row[2])]
    assert b.at_pass.passed, (corner, row[2], b.row.shortest_ps, str(b.at_pass.failure))
    assert not b.at_fail.passed, (corner, row[2], b.row.first_fail_ps)
    assert b.problems() == []


@pytest.mark.parametrize("side", SIDES)
def test_row_moved_by_its_gap_fails_the_check(boundary, side):
    """Just past the boundary on each side: moved down, the reported shortest
    passing period is the one that fails; moved up, the first failing one passes."""
    b = boundary[side]
    assert len(b.problems()) == 1, b.problems()
    if side == "down":
        assert not b.at_pass.passed and not b.at_fail.passed
    else:
        assert b.at_pass.passed and b.at_fail.passed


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
def test_independent_deck_resimulates_the_page(taps, page, row, side, tmp_path):
    tap, point, name = row
    best, worst = page[("tt", name)]
    period = best + MARGIN_PS if side == "above" else worst - MARGIN_PS
    bias = CORNER.vdd if point == "vdd" else NOMINAL_BIAS
    ok = independent_pass(independent_reads(taps[tap], period, tmp_path, bias))
    assert ok == (side == "above"), (name, side, period)
