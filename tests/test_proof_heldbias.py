"""The figures of each bias-controlled cell at the BIAS irt_rbias holds (each
cell's page, section "At the BIAS irt_rbias holds", written by
`python -m irtick.proofs.heldbias`) against re-simulations written in the tests.

- The report reads: one row per Liberty corner and figure, the point of each
  figure where the tests' independent runs of the committed Liberty read it
  (tests/test_char_shared.py's point; tests/seq_indep.py's points).
- Its BIAS column is the closed-loop BIAS of docs/irt_rbias.md at the
  corner's DC point (read with the tests' parser, test_proof_sampling), its Liberty column
  the committed file's entry (read here by position in the file's indices).
- Its held column agrees with the tests' own decks at the held BIAS
  (test_char_shared.run_indep for the logic cells; seq_indep.simulate for the
  tap, whose setup, hold and pulse widths are checked at their boundary:
  copies at the held entry plus and minus the arc limit must pass and fail):
  times within 5 % or 2 ps, capacitances within CAP_REL, leakage within
  LEAK_REL.
- Its column "outside the arc limit" agrees with those runs where the change
  lies clear of the limit (SPREAD): where it says yes, the committed entry is
  shown wrong against the independent figure at the held BIAS (no figure the
  runs allow would let the arc limit pass); where it says no, it is not.
  Each cell has a figure clearly outside at each corner: its Liberty does not
  describe it at the BIAS irt_rbias holds.
- The product's own benches (heldbias.measure) at tt for irt_dly_1 and
  irt_tdctap_1 give the reported rows again.
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import seq_indep
from conftest import ROOT
from test_proof_sampling import _closed_loop_bias
from test_char_shared import (POINT_LOAD_PF, POINT_SLEW_NS, committed_lib, extracted_netlist, run_indep,
                              shared)

from irtick import cells
from irtick.char import bench, libcheck
from irtick.corners import CORNERS, DC_POINTS
from irtick.proofs import dcreport, heldbias
from irtick.proofs.heldbias import HeldBiasFailed
from irtick.views import liberty

CELLS = heldbias.bias_cells()
CORNER_NAMES = heldbias.LIBERTY_CORNERS
CAP_REL = 0.10
LEAK_REL = 0.05
# The verdict "outside the arc limit" is checked against the independent runs
# where the change lies at least this share of the limit away from it: the
# product's and the tests' decks read a transition of 20 ps up to 0.4 ps apart
# (irt_dly_2 at tt: 1.70 ps from the entry in the product's, 2.08 ps in the
# tests', against a limit of 2 ps), within the arc limit of each other.
SPREAD = 0.25
RBIAS_DOC = ROOT / "docs" / "irt_rbias.md"
EACH = [pytest.param(c, k, id=f"{c}-{k}", marks=pytest.mark.xdist_group(f"heldbias-{c}"))
        for c in CELLS for k in CORNER_NAMES]
# the product's benches are re-run at these
PRODUCT_RUNS = (("irt_dly_1", "tt"), ("irt_tdctap_1", "tt"))


def reported(cell: str, corner: str) -> dict[str, heldbias.ReportedRow]:
    return {r.key: r for r in heldbias.read_report(cell) if r.corner == corner}


def _sequential(cell: str) -> bool:
    return cells.get(cell).family == "tdctap"


# --------------------------------------------------------------------------- the report as written
@pytest.mark.parametrize("cell", CELLS)
def test_report_has_every_corner_and_figure(cell):
    rows = heldbias.read_report(cell)
    assert [r.corner for r in rows] == [c for c in CORNER_NAMES for _f in heldbias.figures(cell)]


@pytest.mark.parametrize("cell", CELLS)
def test_points_are_those_of_the_tests_independent_runs(cell):
    p = heldbias.points(cell)
    assert (p.ay_slew_ns, p.ay_load_pf) == (POINT_SLEW_NS, POINT_LOAD_PF)
    if _sequential(cell):
        q = seq_indep.points(cell)
        assert (p.cq_slew_ns, p.cq_load_pf, p.constraint_a_slew_ns, p.constraint_clk_slew_ns, p.mpw_slew_ns,
                p.mpw_wide_slew_ns) == (q.cq_slew_ns, q.cq_load_pf, q.constraint_a_slew_ns, q.constraint_slew_ns,
                                        q.mpw_slew_ns, q.mpw_wide_slew_ns)


@pytest.mark.parametrize("cell,corner", EACH)
def test_bias_column_is_the_closed_loop_bias(cell, corner):
    c = CORNERS[corner]
    want = _closed_loop_bias()[f"{c.name} {c.vdd:.2f} V {c.temp:g} C"]
    assert {r.bias for r in reported(cell, corner).values()} == {want}


def committed_entries(cell: str, corner: str) -> dict[str, float]:
    """The committed nominal-bias file's figures at the points, read here."""
    v = liberty.read_cell(committed_lib(corner, cell=cell), cell)
    out = {}
    arcs = {(a.related, a.output): a for a in v.arcs}
    a = arcs[("A", "Y")]
    i, j = a.index_1.index(POINT_SLEW_NS), a.index_2.index(POINT_LOAD_PF)
    out |= {f"ay_{t}": a.tables[t][i][j] for t in liberty.TABLES}
    if _sequential(cell):
        q = seq_indep.points(cell)
        a = arcs[("CLK", "Q")]
        i, j = a.index_1.index(q.cq_slew_ns), a.index_2.index(q.cq_load_pf)
        out |= {f"cq_{t}": a.tables[t][i][j] for t in liberty.TABLES}
        checks = {k.timing_type: k for k in v.constraints}
        for what in ("setup", "hold"):
            k = checks[f"{what}_rising"]
            i, j = k.index_1.index(q.constraint_a_slew_ns), k.index_2.index(q.constraint_slew_ns)
            out[f"{what}_rise"] = k.tables["rise_constraint"][i][j]
            out[f"{what}_fall"] = k.tables["fall_constraint"][i][j]
        k = checks["min_pulse_width"]
        out["mpw_high"] = k.tables["rise_constraint"][0][k.index_1.index(q.mpw_slew_ns)]
        out["mpw_low"] = k.tables["fall_constraint"][0][k.index_1.index(q.mpw_slew_ns)]
        out["mpw_high_wide"] = k.tables["rise_constraint"][0][k.index_1.index(q.mpw_wide_slew_ns)]
        out["clk_rise_cap"] = v.pins["CLK"].rise_capacitance * 1e3
        out["clk_fall_cap"] = v.pins["CLK"].fall_capacitance * 1e3
    out["a_rise_cap"] = v.pins["A"].rise_capacitance * 1e3
    out["a_fall_cap"] = v.pins["A"].fall_capacitance * 1e3
    out["bias_cap"] = v.pins["BIAS"].capacitance * 1e3
    out["y_cap"] = v.pins["Y"].intrinsic_capacitance * 1e3
    out["leakage"] = v.cell_leakage
    return out


def printed(unit: str) -> float:
    """Half a unit of the last digit the page writes."""
    return {"ns": 0.5e-4, "fF": 0.5e-3, "pW": 0.05}[unit]


def _unit(key: str) -> str:
    return "ns" if key.startswith(("ay_", "cq_", "setup", "hold", "mpw")) else "pW" if key == "leakage" else "fF"


@pytest.mark.parametrize("cell,corner", EACH)
def test_liberty_column_is_the_committed_entry(cell, corner):
    got, want = reported(cell, corner), committed_entries(cell, corner)
    assert sorted(got) == sorted(want)
    for key, r in got.items():
        assert abs(r.liberty - want[key]) <= printed(_unit(key)) * 1.001, key


@pytest.mark.parametrize("cell,corner", EACH)
def test_ratio_and_change_follow_from_the_two_figures(cell, corner):
    for key, r in reported(cell, corner).items():
        tol = printed(_unit(key))
        assert abs(r.change - (r.held - r.liberty)) <= 2.001 * tol + 1e-9, key
        if r.ratio is not None:
            assert r.ratio == pytest.approx(r.held / r.liberty, abs=0.006 + 2 * tol / abs(r.liberty)), key


@pytest.mark.parametrize("cell,corner", EACH)
def test_outside_is_the_share_of_the_limit_over_one(cell, corner):
    for key, r in reported(cell, corner).items():
        if r.outside is None:
            assert r.limit_share is None and _unit(key) != "ns", key
            continue
        assert r.limit_share == pytest.approx(abs(r.held - r.liberty) / libcheck.arc_limit(r.liberty),
                                              abs=0.006 + 2 * printed("ns") / libcheck.arc_limit(r.liberty))
        if abs(r.limit_share - 1) > 0.01:
            assert r.outside == (r.limit_share > 1), key


@pytest.mark.parametrize("cell,corner", EACH)
def test_each_cell_moves_clearly_outside_the_arc_limit_at_the_held_bias(cell, corner):
    assert any(r.outside and clear_of_the_limit(r) for r in reported(cell, corner).values())


# --------------------------------------------------------------------------- independent runs
def held_independent(cell: str) -> dict[str, dict]:
    """{corner: {figure key: independent figure (a value in the page's units,
    or for a bounded figure [above, at most])}} at the held BIAS, corners side
    by side."""
    netlist = extracted_netlist(cell)

    def one(corner: str, work: Path) -> dict:
        rows = reported(cell, corner)
        bias = rows["ay_cell_rise"].bias
        if not _sequential(cell):
            s = run_indep(netlist, corner, work, bias, cell)
            out = {f"ay_{t}": s[t] for t in liberty.TABLES}
            out |= {k: s[k] * 1e3 for k in ("a_rise_cap", "a_fall_cap", "bias_cap", "y_cap")}
            out["leakage"] = (s["leak_!A"] + s["leak_A"]) / 2
            return out
        entries = {f: rows[f].held for f in seq_indep.BOUNDED}
        s = seq_indep.simulate(netlist, corner, work, cell, entries, bias)
        m = s["measured"]
        out = {k: m[k] for k in m if k.startswith(("ay_", "cq_"))}
        out |= {k: m[k] * 1e3 for k in ("a_rise_cap", "a_fall_cap", "clk_rise_cap", "clk_fall_cap",
                                         "bias_cap", "y_cap")}
        leaks = [v for k, v in m.items() if k.startswith("leak_")]
        out["leakage"] = sum(leaks) / len(leaks)
        for f, iv in seq_indep.figure_intervals(s["trials"]).items():
            out[f] = [iv.above, iv.at_most]
        return out

    def make(d: Path):
        with ThreadPoolExecutor(len(CORNER_NAMES)) as ex:
            futs = {c: ex.submit(one, c, d / c) for c in CORNER_NAMES}
            return {c: f.result() for c, f in futs.items()}

    return shared(f"heldbias-indep-{cell}", make)


def _truth(v):
    return seq_indep.Interval(*v) if isinstance(v, list) else v


def _close(value: float, truth: float, key: str) -> bool:
    rel = LEAK_REL if key == "leakage" else CAP_REL
    return abs(value - truth) <= rel * abs(truth)


@pytest.mark.slow
@pytest.mark.parametrize("cell,corner", EACH)
def test_held_figures_match_the_independent_runs(cell, corner):
    ind = held_independent(cell)[corner]
    bad = []
    for key, r in reported(cell, corner).items():
        t = _truth(ind[key])
        ok = seq_indep.shown_right(r.held, t) if _unit(key) == "ns" else _close(r.held, t, key)
        if not ok:
            bad.append((key, r.held, ind[key]))
    assert not bad


def clear_of_the_limit(r: heldbias.ReportedRow) -> bool:
    """The row's change lies SPREAD of the arc limit or more away from the limit."""
    return abs(r.limit_share - 1) >= SPREAD


@pytest.mark.slow
@pytest.mark.parametrize("cell,corner", EACH)
def test_outside_column_matches_the_independent_runs(cell, corner):
    """Yes: the committed entry is shown wrong at the held BIAS; no: it is not.
    Judged where the change lies clear of the limit (clear_of_the_limit); a row
    nearer to it is decided by which of two simulations is taken."""
    ind = held_independent(cell)[corner]
    bad = []
    for key, r in reported(cell, corner).items():
        if r.outside is None:
            assert _unit(key) != "ns", key
            continue
        if clear_of_the_limit(r) and seq_indep.shown_wrong(r.liberty, _truth(ind[key])) != r.outside:
            bad.append((key, r.liberty, r.outside, ind[key]))
    assert not bad


@pytest.mark.slow
@pytest.mark.parametrize("cell,corner", [pytest.param(c, k, id=f"{c}-{k}",
                                                      marks=pytest.mark.xdist_group(f"heldbias-{c}"))
                                         for c, k in PRODUCT_RUNS])
def test_product_benches_give_the_reported_rows(cell, corner):
    netlist = extracted_netlist(cell)
    rows = reported(cell, corner)
    bias = rows["ay_cell_rise"].bias

    def make(d: Path):
        dut = bench.Dut.from_netlist(netlist, cell, cells.get(cell).ports)
        return heldbias.measure(dut, CORNERS[corner], bias, d)

    got = shared(f"heldbias-product-{cell}-{corner}", make)
    for key, r in rows.items():
        tol = printed(_unit(key))
        assert abs(got[key] - r.held) <= 2 * tol + 1e-4 * abs(r.held), (key, got[key], r.held)


# --------------------------------------------------------------------------- the readers fail
def _page_copy(tmp_path: Path, cell: str, old: str | None = None, new: str = "") -> Path:
    p = tmp_path / f"{cell}.md"
    shutil.copy(heldbias.doc(cell), p)
    if old is not None:
        text = p.read_text()
        assert old in text
        p.write_text(text.replace(old, new, 1))
    return p


def _first_row(cell: str) -> str:
    page = heldbias.doc(cell).read_text().split(heldbias.BEGIN)[1]
    return next(x for x in page.splitlines() if x.startswith("| tt "))


@pytest.mark.parametrize("cell", CELLS)
def test_a_missing_row_fails(tmp_path, cell):
    with pytest.raises(HeldBiasFailed):
        heldbias.read_report(cell, _page_copy(tmp_path, cell, _first_row(cell) + "\n"))


@pytest.mark.parametrize("garble", [("| yes |", "| maybe |"), (" ns, Y 1 fF |", " ns |"), ("(ns)", "(ps)")])
def test_a_garbled_row_fails(tmp_path, garble):
    cell = "irt_dly_1"
    row = _first_row(cell)
    assert garble[0] in row
    with pytest.raises(HeldBiasFailed):
        heldbias.read_report(cell, _page_copy(tmp_path, cell, row, row.replace(*garble)))


def test_a_missing_section_or_page_fails(tmp_path):
    with pytest.raises(HeldBiasFailed):
        heldbias.read_report("irt_dly_1", _page_copy(tmp_path, "irt_dly_1", heldbias.END))
    with pytest.raises(HeldBiasFailed):
        heldbias.read_report("irt_dly_1", tmp_path / "none.md")


def test_a_row_of_another_corner_fails(tmp_path):
    row = _first_row("irt_dly_1")
    with pytest.raises(HeldBiasFailed):
        heldbias.read_report("irt_dly_1", _page_copy(tmp_path, "irt_dly_1", row,
                                                     row.replace("tt 1.20 V 25 C", "ss 1.08 V 125 C")))


def test_the_closed_loop_reader_fails_on_a_garbled_or_missing_row(tmp_path):
    p = tmp_path / "irt_rbias.md"
    text = RBIAS_DOC.read_text()
    row = next(x for x in text.splitlines() if x.startswith("| tt 1.20 V 25 C | 0."))
    p.write_text(text.replace(row + "\n", "", 1))
    with pytest.raises(dcreport.DcTestFailed):
        dcreport.closed_loop_bias(p)
    p.write_text(text.replace(row, row.replace("| 0.", "| O.", 1), 1))
    with pytest.raises(dcreport.DcTestFailed):
        dcreport.closed_loop_bias(p)
    assert dcreport.closed_loop_bias() == _closed_loop_bias()


def test_a_corner_without_a_dc_point_fails():
    c = CORNERS["tt"]
    with pytest.raises(HeldBiasFailed):
        heldbias.dc_point(type(c)("nokit", "mos_nokit", 1.0, 0.0))
    with pytest.raises(HeldBiasFailed):
        heldbias.held_bias(c, {})


def test_ratio_of_unequal_signs_is_not_written():
    assert heldbias.ratio(0.5, 0.25) == 2.0
    assert heldbias.ratio(-0.6, -0.3) == 2.0
    assert heldbias.ratio(0.1, -0.3) != heldbias.ratio(0.1, -0.3)
    assert heldbias.ratio(0.1, 0.0) != heldbias.ratio(0.1, 0.0)


def test_outside_is_the_arc_limit_both_ways():
    f = heldbias.ARC_FIGURES[0]
    row = lambda lib, held: heldbias.Row("irt_dly_1", "tt", 0.6, f, lib, held)  # noqa: E731
    assert row(0.4, 0.4 * 1.06).outside and row(0.4 * 1.06, 0.4).outside
    assert not row(0.4, 0.4 * 1.04).outside and not row(0.4 * 1.04, 0.4).outside
    cap = heldbias.Row("irt_dly_1", "tt", 0.6, heldbias.PIN_FIGURES[0], 4.0, 8.0)
    assert cap.outside is None


def test_a_written_row_reads_back():
    """row_line and read_report agree on every column (one row of each unit)."""
    for f, lib, held in ((heldbias.ARC_FIGURES[0], 0.6587, 0.8681), (heldbias.PIN_FIGURES[0], 4.403, 4.405),
                         (heldbias.TAIL_FIGURES[2], 224.3, 230.1)):
        line = heldbias.row_line(heldbias.Row("irt_dly_1", "tt", 0.6238, f, lib, held))
        m = heldbias._ROW.match(line)
        assert m is not None, line
        assert float(m.group(8)) == pytest.approx(lib) and float(m.group(9)) == pytest.approx(held)
        share = m.group(12)
        assert (share == "-") == (not f.timing)


# --------------------------------------------------------------------------- the README quotes the report
def _readme_bullet() -> str:
    text = (ROOT / "README.md").read_text()
    start = text.index("- **The Liberty of irt_dly_1")
    return " ".join(text[start:text.index("\n\n", start)].split())


def test_readme_quotes_the_report():
    """Each `from X to Y ns` of README's bullet is a row's Liberty and held
    figure; the held BIAS and the tap's setup shortfall are the report's."""
    text = _readme_bullet()
    rows = [r for c in CELLS for r in heldbias.read_report(c)]
    pairs = re.findall(r"from (\d\.\d{4}) to (\d\.\d{4}) ns", text)
    assert len(set(pairs)) == 4, pairs
    for lib, held in set(pairs):
        assert any(abs(r.liberty - float(lib)) < 1e-9 and abs(r.held - float(held)) < 1e-9 for r in rows), (lib, held)
    tap = {r.corner: r for r in heldbias.read_report("irt_tdctap_1") if r.key == "setup_rise"}
    m = re.search(r"too short by about (\d\.\d\d) ns \(tt\) and (\d\.\d\d) ns \(ss\)", text)
    assert m and (float(m.group(1)), float(m.group(2))) == (round(tap["tt"].change, 2), round(tap["ss"].change, 2))
    m = re.search(r"holds (\d\.\d{4}) V at tt 1\.20 V 25 C and (\d\.\d{4}) V at ss 1\.08 V 125 C", text)
    assert m and (float(m.group(1)), float(m.group(2))) == (tap["tt"].bias, tap["ss"].bias)


def test_unmet_quotes_the_report():
    """Each `N.NN times` of UNMET.md's row on Liberty at the held BIAS is the
    ratio of a reported row of the cell it names."""
    row = next(x for x in (ROOT / "UNMET.md").read_text().splitlines()
               if x.startswith("| Liberty at the BIAS that irt_rbias delivers |"))
    quoted = re.findall(r"(irt_dly_1's A to Y rising|the tap's setup on a rising A) (\d\.\d\d) times at tt and "
                        r"(\d\.\d\d) times at ss", row)
    assert len(quoted) == 2, quoted
    key = {"irt_dly_1's A to Y rising": ("irt_dly_1", "ay_cell_rise"),
           "the tap's setup on a rising A": ("irt_tdctap_1", "setup_rise")}
    for what, tt, ss in quoted:
        cell, k = key[what]
        got = {r.corner: r.ratio for r in heldbias.read_report(cell) if r.key == k}
        assert (float(tt), float(ss)) == (got["tt"], got["ss"]), what
