"""Bugs planted in a copy of the source tree (patch files in tests/cases/char/,
each saying in its first lines that it is a deliberate test bug) must make a
gate fail.  Each simulated case runs the product's table code from the patched
copy at the re-simulated point only (one 1x1 table at tt), and compares it with
the independent re-simulation; the same harness on an unpatched copy passes."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick.char import libcheck
from irtick.views import liberty
from test_char_shared import (CELL, POINT_LOAD_PF, POINT_SLEW_NS, REPO, committed_lib,
                              extracted_netlist, independent, result_in_copy, run_in_copy,
                              src_copy_with_patch)

from conftest import patched_source

CASES = REPO / "tests" / "cases" / "char"
CAP_REL = 0.10
LEAK_REL = 0.05


def _copy(tmp_path, name):
    return patched_source(tmp_path, None if name is None else CASES / f"{name}.patch")


def test_every_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(CASES.glob("*.patch"))
    assert patches
    for p in patches:
        assert p.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG"), p.name


def _point_run(src: Path, work: Path) -> dict:
    code = f"""
import json
from pathlib import Path
import irtick
assert irtick.__file__.startswith({str(src)!r}), irtick.__file__
from irtick import cells
from irtick.char import bench, nldm
from irtick.corners import CORNERS, NOMINAL_BIAS
dut = bench.Dut.from_netlist(Path({str(extracted_netlist())!r}), {CELL!r}, cells.get({CELL!r}).ports)
r = nldm.run_corner(dut, CORNERS["tt"], NOMINAL_BIAS, Path({str(work)!r}),
                    slews_ns=({POINT_SLEW_NS},), loads_pf=({POINT_LOAD_PF},))
out = {{t: r.tables[t][0][0] for t in nldm.TABLES}}
out.update(a_rise_cap=r.a_rise_cap_pf, a_fall_cap=r.a_fall_cap_pf, bias_cap=r.bias_cap_pf,
           y_cap=r.y_cap_pf, **{{"leak_" + k: v for k, v in r.leakage_pw.items()}})
print("RESULT " + json.dumps(out))
"""
    return result_in_copy(src, code)


def verdict(fig: dict, ref: dict) -> list[str]:
    """The independent-simulation gate on one table point and the pin figures."""
    fails = [t for t in liberty.TABLES if not libcheck.arc_ok(fig[t], ref[t])]
    for k in ("a_rise_cap", "a_fall_cap", "bias_cap", "y_cap"):
        if not abs(fig[k] - ref[k]) <= CAP_REL * abs(ref[k]):
            fails.append(k)
    for k in ("leak_!A", "leak_A"):
        if not abs(fig[k] - ref[k]) <= LEAK_REL * abs(ref[k]):
            fails.append(k)
    return fails



@pytest.mark.slow
@pytest.mark.xdist_group("char-patch")
def test_unpatched_copy_passes_the_point_gate(tmp_path):
    fig = _point_run(_copy(tmp_path, None), tmp_path / "run")
    assert verdict(fig, independent()["tt"]) == []


@pytest.mark.slow
@pytest.mark.xdist_group("char-patch")
@pytest.mark.parametrize("patch,caught", [
    ("swap_rise_fall", {"cell_rise", "cell_fall"}),
    ("a_cap_half", {"a_rise_cap", "a_fall_cap"}),
    ("leak_half_supply", {"leak_!A", "leak_A"}),
    ("slew_10_90", {"rise_transition", "fall_transition"}),
])
def test_planted_bug_fails_the_point_gate(tmp_path, patch, caught):
    fig = _point_run(_copy(tmp_path, patch), tmp_path / "run")
    fails = verdict(fig, independent()["tt"])
    assert caught <= set(fails), fails


def test_planted_reference_point_bug_fails_the_specify_check(tmp_path):
    """The patched code writes a Verilog model; its delays are not the stated point."""
    src = _copy(tmp_path, "reference_first_point")
    model = tmp_path / f"{CELL}.v"
    run_in_copy(src, f"""
from pathlib import Path
from irtick.views import liberty, verilog
verilog.write({CELL!r}, Path({str(model)!r}),
              liberty.reference_delays(Path({str(committed_lib('tt'))!r}), {CELL!r}))
""")
    a = liberty.read_cell(committed_lib("tt"), CELL).arcs[0]
    want = (round(a.tables["cell_rise"][1][1], 4), round(a.tables["cell_fall"][1][1], 4))
    got = libcheck.specify_delays(model.read_text(), CELL)[("A", "Y")]
    assert got != want
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_specify(model, committed_lib("tt"), CELL)


def test_planted_greatest_bug_fails_the_both_orders_check(tmp_path):
    src = _copy(tmp_path, "greatest_is_least")
    out = run_in_copy(src, "from irtick.char import nldm\n"
                           "print(nldm.greatest([0.3, 0.001]), nldm.greatest([0.001, 0.3]))\n")
    assert [float(x) for x in out.split()] != [0.3, 0.3]


def test_planted_non_strict_monotonic_verdict_fails_the_flat_case(tmp_path):
    src = _copy(tmp_path, "monotonic_not_strict")
    out = run_in_copy(src, """
from irtick.char import sweep
lo, hi = sweep.MONOTONIC_RANGE
rows = [(b, 1.0 / b, 1.0 / b) for b in (0.45, 0.6, 0.8, 1.0, 1.08)]
rows[2] = (0.8, rows[1][1], rows[2][2])        # rise delay flat from 0.6 to 0.8 V
print(len(sweep.judge({"tt": rows}, lo, hi)))
""")
    assert int(out) == 0          # the planted verdict lets the flat step through


def test_planted_no_x_band_bug_fails_the_threshold_case(tmp_path):
    src = _copy(tmp_path, "functional_no_x_band")
    out = run_in_copy(src, """
from irtick.char import functional
print(len(functional.compare("tt", [0.0, 1.2 * 0.9 - 1e-4], 1.2, ["0", "1"])))
""")
    assert int(out) == 0          # a sample just below the 1 threshold passes with the bug
