"""The DC test of irt_rbias and irt_sati_1 on the extracted netlists, its report
in docs/irt_rbias.md, and the planted feedback swap (docs/irt_rbias.md)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
from conftest import CASES, draw_with, patched_source
from test_char_shared import shared

from irtick import cells
from irtick.char import dcreport, dctest, loopstab, sim
from irtick.char.bench import Dut
from irtick.corners import DC_POINTS, DC_REFERENCE
from irtick.kit import MissingInput, ngspice_dir
from irtick.signoff import lvs, pex

pytestmark = pytest.mark.xdist_group("dctest")
PATCHES = CASES / "rbias"


def _report() -> dict:
    def make(d: Path):
        rep = dcreport.collect(d)
        return {"markdown": dcreport.markdown(rep),
                "problems": dctest.problems(rep.rows),
                "stab_problems": loopstab.problems(rep.stability),
                "rows": [[r.point.lib_suffix, r.bias, r.threshold, r.open_threshold, r.failure]
                         for r in rep.rows],
                "mismatch": {k: dctest.mean_sigma([x.threshold - dctest.midpoint(DC_REFERENCE) for x in v])
                             for k, v in rep.mismatch.items()},
                "netlists": {n: str(d / "cells" / n / "pex" / f"{n}.pex.spice")
                             for n in ("irt_rbias", "irt_sati_1", "irt_dly_1")}}
    return shared("dctest-report", make)


@pytest.fixture(scope="module")
def report() -> dict:
    return _report()


def _nets(report: dict, **override: Path) -> dctest.Netlists:
    paths_ = {n: Path(p) for n, p in report["netlists"].items()} | override
    ports = {n: cells.get(n).ports for n in paths_}
    return dctest.Netlists(*(Dut.from_netlist(paths_[n], n, ports[n])
                             for n in ("irt_rbias", "irt_sati_1", "irt_dly_1")))


def test_dc_test_passes_at_every_point(report):
    assert report["problems"] == []
    assert sorted(r[0] for r in report["rows"]) == sorted(p.lib_suffix for p in DC_POINTS)


def test_the_open_loop_spreads_wider_than_the_closed_loop(report):
    mid = {p.lib_suffix: dctest.midpoint(p) for p in DC_POINTS}
    closed = [r[2] - mid[r[0]] for r in report["rows"]]
    opened = [r[3] - mid[r[0]] for r in report["rows"]]
    assert dctest.spread(opened) > 4 * dctest.spread(closed)


def test_start_up_and_stability_pass(report):
    assert report["stab_problems"] == []


def test_mismatch_three_sigma_fits_in_half_the_swing(report):
    half = (dctest.SWING_HIGH_FRACTION - dctest.SWING_LOW_FRACTION) / 2 * DC_REFERENCE.vdd
    mean, sigma = report["mismatch"]["all"]
    assert abs(mean) + 3 * sigma < half


def _numbers(line: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+\.\d+|[-+]?\d+", line)]


def _section(text: str) -> list[str]:
    body = text.split(dcreport.BEGIN)[1].split(dcreport.END)[0]
    return [ln for ln in body.splitlines() if ln.strip() and not ln.startswith("Made by")]


def test_committed_report_regenerates(report):
    """Each figure of docs/irt_rbias.md's report equals a new run within 1% or
    two units of its last written digit; the text around them is the same."""
    old = _section(dcreport.DOC.read_text())
    new = _section(report["markdown"])
    assert len(old) == len(new)
    for a, b in zip(old, new):
        assert re.sub(r"[-+]?\d+(\.\d+)?", "#", a) == re.sub(r"[-+]?\d+(\.\d+)?", "#", b), (a, b)
        for x, y, tok in zip(_numbers(a), _numbers(b), re.findall(r"[-+]?\d+(?:\.\d+)?", b)):
            unit = 10 ** -len(tok.split(".")[1]) if "." in tok else 1
            assert abs(x - y) <= max(0.01 * abs(y), 2 * unit), (a, b)


# --- damaged inputs -----------------------------------------------------------------------

def test_missing_netlist_fails(report, tmp_path):
    with pytest.raises(MissingInput):
        _nets(report, irt_rbias=tmp_path / "none.spice")


def test_garbled_netlist_fails_every_point(report, tmp_path):
    src = Path(report["netlists"]["irt_rbias"]).read_text()
    bad = tmp_path / "irt_rbias.pex.spice"
    # one device line loses its model name: ngspice cannot read the netlist
    bad.write_text(src.replace("sg13_lv_pmos", "sg13_lv_pmo", 1))
    rows = dctest.run(_nets(report, irt_rbias=bad), tmp_path / "run", tracks=1)
    probs = dctest.problems(rows)
    assert len(probs) == len(DC_POINTS) and all("SimFailed" in p for p in probs)
