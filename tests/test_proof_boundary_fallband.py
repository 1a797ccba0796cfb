"""irt_tdctap_1 sampling a falling A at ss 1.08 V, where the steps that leave Q
between 10 % and 90 % of VDD 1 ns after the clock edge lie 4.75 to 7.75 ps
after the flip point: the case c-tap-fallband
(tests/fixtures/c-tap-fallband/README.md), its 38 steps run with the deck of
tests/test_proof_boundary.py (the tests' own, apart from the product's
irtick.proofs.boundary), and the report of docs/irt_tdctap_1.md ("At the
boundary") compared with them at the case's four rows.

Each step runs in an ngspice session of its own, from the operating point,
with time steps of at most 2 ps throughout, as the case's do (the report's
deck and test_proof_boundary.py's row checks take steps of up to 20 ps away
from the edges; at ss -40 C that places the band about 0.2 ps later, less
than a step of the grid).  A step's S is the case's printed value, or the step of the
flip point's grid that it rounds from (the case prints S to 0.01 ps; its
first three rows step from the flip point, its fourth from 0.1720 ns).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT, assert_case_reader_refuses
from test_char_shared import shared
from test_proof_boundary import STEP_NS, TAP, Bench, _band, indep_run

from irtick.corners import DC_POINTS, Corner
from irtick.proofs import boundary

CASE = ROOT / "tests" / "fixtures" / "c-tap-fallband" / "README.md"
PRINTED_NS = 0.5e-5             # half the last printed digit of S (0.01 ps)
CASE_CAP_NS = 0.002             # the case's longest time step
# The case's deck and this one place Q at a step within a shift of S by
# SHIFT_NS (Q moves by up to 0.17 V a step here), plus EXTRA_V.
SHIFT_NS = 0.00005
EXTRA_V = 0.005


@dataclass(frozen=True)
class CaseRow:
    point: str                  # DC_POINTS label
    bias: float | None          # None: BIAS at VDD
    flip_ns: float
    first_ns: float             # the first and last step in the band, as printed
    last_ns: float
    q: list[float]              # Q 1 ns after the edge, from the step before the first to the one after the last
    in_band: int

    @property
    def corner(self) -> Corner:
        return next(p for p in DC_POINTS if p.label == self.point)

    @property
    def key(self) -> str:
        bias = "VDD" if self.bias is None else f"{self.bias:.2f}"
        return f"{self.point} | {TAP} | {bias} | fall"

    def offsets(self) -> list[float]:
        """S of each step of `q` (ns)."""
        k = round((self.first_ns - self.flip_ns) / STEP_NS)
        on_grid = self.flip_ns + k * STEP_NS
        first = on_grid if abs(on_grid - self.first_ns) <= PRINTED_NS else self.first_ns
        return [first + (j - 1) * STEP_NS for j in range(len(self.q))]


_ROW = re.compile(r"^\| ((?:tt|ss|ff) \d\.\d\d V -?\d+ C) \| (VDD|\d\.\d\d) \| (\d\.\d{7}) "
                  r"\| (\d\.\d{5}) to (\d\.\d{5}) \| (\d\.\d{3}(?:, \d\.\d{3})*) \| (\d+) \|$")


def case_rows(path: Path = CASE) -> list[CaseRow]:
    """The case README's table; a garbled or inconsistent row, a row missing or
    a missing file fails."""
    if not path.is_file():
        raise AssertionError(f"case file missing: {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not re.match(r"^\| (tt|ss|ff) ", line):
            continue
        m = _ROW.match(line)
        if m is None:
            raise AssertionError(f"{path}: unparsed case row {line!r}")
        point, bias, flip, first, last, qs, n = m.groups()
        r = CaseRow(point, None if bias == "VDD" else float(bias), float(flip), float(first), float(last),
                    [float(x) for x in qs.split(", ")], int(n))
        if len(r.q) != r.in_band + 2 or round((r.last_ns - r.first_ns) / STEP_NS) != r.in_band - 1:
            raise AssertionError(f"{path}: unparsed case row {line!r} (its counts disagree)")
        rows.append(r)
    keys = [r.key for r in rows]
    want = [f"ss 1.08 V {t} C | {TAP} | {b} | fall" for t, b in (("-40", "0.70"), ("25", "0.70"),
                                                                ("125", "0.70"), ("125", "VDD"))]
    if keys != want:
        raise AssertionError(f"{path}: case rows {keys}, expected {want}")
    return rows


def _runs() -> dict[str, list[float]]:
    """Q 1 ns after the edge at every step of the case, by the tests' deck, once per test run."""
    def make(d: Path):
        from irtick.parallel import map_ordered
        todo = [(r, j, s) for r in case_rows() for j, s in enumerate(r.offsets())]

        def one(item) -> float:
            r, j, s = item
            tag = r.key.replace(" | ", "_").replace(" ", "")
            return indep_run(Bench(r.corner, TAP, False, r.bias), [s], d / tag / f"s{j}", cap_ns=CASE_CAP_NS).q[0]
        qs = map_ordered(one, todo)
        out: dict[str, list[float]] = {}
        for (r, _j, _s), q in zip(todo, qs):
            out.setdefault(r.key, []).append(q)
        return out
    return shared(f"boundary-fallband-{TAP}", make)


def test_case_table_reads_and_a_garbled_or_missing_one_fails(tmp_path):
    rows = case_rows()
    assert [len(r.q) for r in rows] == [8, 9, 10, 11] and sum(len(r.q) for r in rows) == 38
    assert rows[0].offsets()[1] == pytest.approx(0.1800348 + 19 * STEP_NS, abs=1e-12)
    assert rows[2].offsets()[1] == pytest.approx(0.17550, abs=1e-12)
    assert_case_reader_refuses(case_rows, CASE, tmp_path, ("| 6 |", "| 6x |"), "| ss 1.08 V 25 C |",
                               "case rows")
    bad = tmp_path / "counts.md"
    bad.write_text(CASE.read_text().replace("| 6 |", "| 5 |", 1))
    with pytest.raises(AssertionError, match="counts disagree"):
        case_rows(bad)


@pytest.mark.slow
@pytest.mark.parametrize("row", case_rows(), ids=lambda r: r.key.replace(" | ", "-").replace(" ", ""))
def test_case_reproduced(row):
    """The tests' deck gives each of the case's Q within a shift of S by SHIFT_NS
    (the slope taken from the steps beside it) and EXTRA_V, and the same steps in
    the band."""
    got, vdd = _runs()[row.key], row.corner.vdd
    assert len(got) == len(row.q)
    for j, (mine, case) in enumerate(zip(got, row.q)):
        slope = max(abs(row.q[i] - row.q[j]) for i in (j - 1, j + 1) if 0 <= i < len(row.q))
        assert abs(mine - case) <= slope * SHIFT_NS / STEP_NS + EXTRA_V, \
            f"step {j} (S {row.offsets()[j]:.7f} ns): Q {mine:.4f} V here, {case:.3f} V in the case"
    band = _band(got, vdd)
    assert band == list(range(1, row.in_band + 1)), f"steps in the band here {band}, the case's 1..{row.in_band}"


@pytest.mark.slow
@pytest.mark.parametrize("row", case_rows(), ids=lambda r: r.key.replace(" | ", "-").replace(" ", ""))
def test_report_gives_the_case_band(row):
    """The report's row at the case's point gives the band that the tests' deck
    finds at the case's steps: its first and last step in the band within one
    step of this deck's, as many steps in it within one, and the second stage
    run on them at BIAS 0.70 V."""
    r = {x.key: x for x in boundary.read_report()}[row.key]
    got, offs = _runs()[row.key], row.offsets()
    band = [offs[j] for j in _band(got, row.corner.vdd)]
    assert band and r.first_ps is not None, f"the report gives no step in the band: {r}"
    first, last = r.flip_ns + r.first_ps * 1e-3, r.flip_ns + r.last_ps * 1e-3
    tol = STEP_NS + 1e-9
    assert abs(first - band[0]) <= tol and abs(last - band[-1]) <= tol, \
        f"the report's band {first:.6f} to {last:.6f} ns, here {band[0]:.6f} to {band[-1]:.6f} ns"
    assert abs(r.in_band - len(band)) <= 1, (r.in_band, len(band))
    if row.bias is not None:
        assert r.after_kit_in_band is not None and r.after_kit_in_band <= r.in_band
