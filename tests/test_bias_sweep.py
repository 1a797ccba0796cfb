"""Delay of every built cell versus BIAS at tt and ss on its extracted netlist,
at the cell's reference point; the table in docs/<cell>.md is the one the
sweep gives, and its nominal row is the Liberty reference point.  For the
delay cells the delay falls with rising bias on both edges over the stated
range and the nominal bias lies inside it; in the sampler only the rise of Y
follows BIAS (docs/irt_sati_1.md).  The monotonicity verdict is also
run on made-up sweeps that break it at one place, just inside or just past each
end of the range."""
from __future__ import annotations

import re

import pytest

from irtick import paths
from irtick.char import sim, sweep
from irtick.char.libcheck import time_ok
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.views import liberty
from test_char_shared import (CORNER_NAMES, DELAY_CELLS, SAMPLER_CELLS, cell_params, committed_lib,
                              sweeps)

LO, HI = sweep.MONOTONIC_RANGE


# --------------------------------------------------------------------------- real sweep
def _doc(cell):
    return paths.REPO / "docs" / f"{cell}.md"


@pytest.mark.slow
@pytest.mark.xdist_group("char-sweep")
@pytest.mark.parametrize("cell", cell_params("char-sweep", DELAY_CELLS))
def test_delay_falls_with_bias_over_the_stated_range_both_edges_both_corners(cell):
    data = sweeps(cell)
    assert sorted(data) == sorted(CORNER_NAMES)
    assert sweep.judge(data, LO, HI) == []


@pytest.mark.slow
@pytest.mark.xdist_group("char-sweep")
@pytest.mark.parametrize("cell", cell_params("char-sweep", DELAY_CELLS))
def test_both_edges_depend_on_bias(cell):
    """Across the range each edge slows by more than 2x from the top to the bottom end."""
    for corner, rows in sweeps(cell).items():
        at = {round(b, 3): (r, f) for b, r, f in rows}
        for k in (0, 1):
            assert at[LO][k] > 2 * at[HI][k], (corner, k, at[LO], at[HI])


@pytest.mark.slow
@pytest.mark.xdist_group("char-sweep")
@pytest.mark.parametrize("cell", cell_params("char-sweep"))
def test_sweep_at_nominal_bias_equals_liberty_reference_point(cell):
    """The sweep's slew and load are the Liberty reference point: at the nominal
    bias both must give the same delays (same bench, another session)."""
    slew, load = sweep.point(cell)
    assert (slew, load) == liberty_ref_point(cell)
    for corner, rows in sweeps(cell).items():
        row = [r for r in rows if abs(r[0] - NOMINAL_BIAS) < 1e-9]
        assert len(row) == 1
        a = liberty.read_cell(committed_lib(corner, cell=cell), cell).arcs[0]
        i = a.index_1.index(slew)
        j = a.index_2.index(load)
        assert time_ok(a.tables["cell_rise"][i][j], row[0][1])
        assert time_ok(a.tables["cell_fall"][i][j], row[0][2])


# docs/irt_sati_1.md: in the sampler only the rise of Y follows BIAS.  Across
# the range the rise delay slows by more than SAMPLER_RISE_RATIO from the top to
# the bottom end; the fall delay moves by less than SAMPLER_FALL_REL (its
# pull-up does not pass through the BIAS device).
SAMPLER_RISE_RATIO = 2.0
SAMPLER_FALL_REL = 0.05


def sampler_bias_fails(sweep_rows: dict[str, list]) -> list[str]:
    fails = []
    for corner, rows in sweep_rows.items():
        at = {round(b, 3): (r, f) for b, r, f in rows}
        if LO not in at or HI not in at:
            fails.append(f"{corner}: range ends not swept")
            continue
        (r_lo, f_lo), (r_hi, f_hi) = at[LO], at[HI]
        if not r_lo > SAMPLER_RISE_RATIO * r_hi:
            fails.append(f"{corner}: rise {r_lo} ns at {LO} V, {r_hi} ns at {HI} V")
        if not abs(f_lo - f_hi) < SAMPLER_FALL_REL * f_hi:
            fails.append(f"{corner}: fall {f_lo} ns at {LO} V, {f_hi} ns at {HI} V")
    return fails


@pytest.mark.slow
@pytest.mark.xdist_group("char-sweep")
@pytest.mark.parametrize("cell", cell_params("char-sweep", SAMPLER_CELLS))
def test_in_the_sampler_only_the_rise_follows_bias(cell):
    assert sampler_bias_fails(sweeps(cell)) == []


def _sampler_sweep(r_lo=1.0, f_lo=0.1, r_hi=0.3, f_hi=0.1):
    return {c: [(LO, r_lo, f_lo), (NOMINAL_BIAS, 0.5, 0.1), (HI, r_hi, f_hi)] for c in ("tt", "ss")}


@pytest.mark.parametrize("case,fails", [
    (dict(), 0),
    (dict(r_lo=0.6 * 1.0001), 0),                    # just over 2x
    (dict(r_lo=0.6), 2),                             # exactly 2x: both corners fail
    (dict(f_lo=0.1 * 1.0499), 0), (dict(f_lo=0.1 * 0.9501), 0),
    (dict(f_lo=0.1 * 1.0501), 2), (dict(f_lo=0.1 * 0.9499), 2),   # just past 5%, each side
])
def test_sampler_bias_verdict_at_its_limits(case, fails):
    assert len(sampler_bias_fails(_sampler_sweep(**case))) == fails


def test_sampler_bias_verdict_one_corner_one_term_fails_alone():
    data = _sampler_sweep()
    data["ss"] = [(LO, 1.0, 0.106), (NOMINAL_BIAS, 0.5, 0.1), (HI, 0.3, 0.1)]
    fails = sampler_bias_fails(data)
    assert len(fails) == 1 and fails[0].startswith("ss: fall")
    data = _sampler_sweep()
    data["tt"] = [(LO, 0.5, 0.1), (NOMINAL_BIAS, 0.4, 0.1), (HI, 0.3, 0.1)]
    fails = sampler_bias_fails(data)
    assert len(fails) == 1 and fails[0].startswith("tt: rise")
    assert sampler_bias_fails({"tt": [(NOMINAL_BIAS, 0.5, 0.1)]})


def liberty_ref_point(cell):
    """The second entry of each index of the cell's committed tt file."""
    a = liberty.read_cell(committed_lib("tt", cell=cell), cell).arcs[0]
    i, j = liberty.REFERENCE_INDEX
    return a.index_1[i], a.index_2[j]


def _doc_table(cell):
    text = _doc(cell).read_text()
    rows = {}
    for line in text.splitlines():
        m = re.match(r"\|\s*([0-9.]+)(?: \(nominal\))?\s*\|(.*)\|\s*$", line)
        if m:
            rows[float(m.group(1))] = [float(x) for x in m.group(2).split("|")]
    return text, rows


@pytest.mark.slow
@pytest.mark.xdist_group("char-sweep")
@pytest.mark.parametrize("cell", cell_params("char-sweep"))
def test_docs_table_equals_the_sweep(cell):
    text, rows = _doc_table(cell)
    data = sweeps(cell)
    assert f"python -m irtick.char.sweep {cell}" in text
    assert sorted(rows) == sorted(round(b, 3) for b, _, _ in data["tt"])
    for k, corner in enumerate(("tt", "ss")):
        for b, r, f in data[corner]:
            doc = rows[round(b, 3)]
            assert time_ok(doc[2 * k], r) and time_ok(doc[2 * k + 1], f), (corner, b, doc, r, f)


@pytest.mark.parametrize("cell", DELAY_CELLS)
def test_nominal_bias_and_range_are_stated_consistently(cell):
    assert LO < NOMINAL_BIAS < HI
    assert LO in sweep.SWEEP_BIASES and HI in sweep.SWEEP_BIASES and NOMINAL_BIAS in sweep.SWEEP_BIASES
    assert HI <= min(c.vdd for c in CORNERS.values())
    # points exist just past each end, to show what lies outside the claim
    assert min(sweep.SWEEP_BIASES) < LO and max(sweep.SWEEP_BIASES) > HI
    text = _doc(cell).read_text()
    assert f"{NOMINAL_BIAS:.2f} V" in text and f"{LO:.2f}" in text and f"{HI:.2f}" in text


# --------------------------------------------------------------------------- made-up sweeps
BIASES = [0.40, 0.45, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.05, 1.08, 1.10]


def _good():
    # strictly falling everywhere
    return {c: [(b, 2.0 / b + k, 2.2 / b + k) for b in BIASES] for k, c in enumerate(("tt", "ss"))}


def _bump(data, corner, edge, bias, factor):
    col = 1 if edge == "rise" else 2
    rows = []
    for r in data[corner]:
        r = list(r)
        if abs(r[0] - bias) < 1e-9:
            r[col] *= factor
        rows.append(tuple(r))
    data[corner] = rows
    return data


def test_judge_passes_a_falling_sweep():
    assert sweep.judge(_good(), LO, HI) == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_judge_fails_one_item_rising_just_inside_the_low_end(corner, edge):
    # the delay at 0.50 V rises above the one at 0.45 V: only this item fails
    data = _bump(_good(), corner, edge, 0.50, 1.2)
    fails = sweep.judge(data, LO, HI)
    assert len(fails) == 1 and fails[0].startswith(f"{corner} {edge}")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_judge_fails_one_item_rising_just_inside_the_high_end(corner, edge):
    # the delay at 1.08 V rises above the one at 1.05 V
    data = _bump(_good(), corner, edge, 1.08, 1.05)
    fails = sweep.judge(data, LO, HI)
    assert len(fails) == 1 and fails[0].startswith(f"{corner} {edge}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_judge_fails_a_flat_step(edge):
    data = _good()
    rows = [list(r) for r in data["tt"]]
    col = 1 if edge == "rise" else 2
    k = [r[0] for r in rows].index(0.80)
    rows[k][col] = rows[k - 1][col]
    data["tt"] = [tuple(r) for r in rows]
    assert len(sweep.judge(data, LO, HI)) == 1


def test_a_fault_just_past_each_end_is_outside_the_claim_and_fails_once_included():
    # rising between 0.40 and 0.45 V (below the range) and between 1.08 and 1.10 V
    data = _bump(_good(), "tt", "rise", 0.40, 0.5)
    data = _bump(data, "ss", "fall", 1.10, 1.5)
    assert sweep.judge(data, LO, HI) == []
    assert len(sweep.judge(data, 0.40, HI)) == 1
    assert len(sweep.judge(data, LO, 1.10)) == 1


def test_judge_fails_when_a_range_end_was_not_swept():
    assert sweep.judge(_good(), 0.42, HI)
    assert sweep.judge(_good(), LO, 1.09)
    data = _good()
    data["ss"] = [r for r in data["ss"] if r[0] != 1.08]
    assert sweep.judge(data, LO, HI)
    assert sweep.judge({}, LO, HI)


# --------------------------------------------------------------------------- unreadable runs
def _out(rows):
    return "\n".join(f"IRT sweep {k} " + " ".join(r) for k, r in enumerate(rows)) + "\n"


def test_sweep_parser_reads_a_good_run():
    rows = [["3e-10", "3.1e-10", "1.2", "1e-8"], ["2e-10", "2.1e-10", "1.2", "1e-8"]]
    got = sweep.parse_corner(_out(rows), CORNERS["tt"], (0.7, 0.8))
    assert got == [(0.7, 0.3, 0.31), (0.8, 0.2, 0.21)]


@pytest.mark.parametrize("rows,why", [
    ([["3e-10", "3.1e-10", "1.2", "1e-8"]], "missing"),                   # one point missing
    ([["3e-10", "", "1.2", "1e-8"], ["2e-10", "2.1e-10", "1.2", "1e-8"]], "fields"),   # failed meas
    ([["3e-10", "x.1e-10", "1.2", "1e-8"], ["2e-10", "2.1e-10", "1.2", "1e-8"]], "unparsed"),
    ([["3e-10", "3.1e-10", "0.9", "1e-8"], ["2e-10", "2.1e-10", "1.2", "1e-8"]], "settled"),
    ([["-3e-10", "3.1e-10", "1.2", "1e-8"], ["2e-10", "2.1e-10", "1.2", "1e-8"]], "delay"),
])
def test_sweep_parser_fails_on_garbled_output(rows, why):
    with pytest.raises(sim.SimFailed):
        sweep.parse_corner(_out(rows), CORNERS["tt"], (0.7, 0.8))


def test_ngspice_error_line_fails():
    with pytest.raises(sim.SimFailed):
        sim.check_output("...\nError: measure  dr  trig(TRIG) : out of interval\n")
    with pytest.raises(sim.SimFailed):
        sim.check_output("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n")
    with pytest.raises(sim.SimFailed):
        sim.check_output(" meas tran yl find v(y) at=6.274000e-09 failed!\n")
    with pytest.raises(sim.SimFailed):
        sim.check_output("Warning: singular matrix:  check node xdut.n1\n")
    sim.check_output("Note: Simulation executed from .control section\n")
