"""Bugs planted in a copy of the source tree (patch files in
tests/cases/compare/, each saying in its first lines that it is a deliberate
test bug) must make a check of the comparison fail.  Each case runs the
comparison code from the patched copy and applies the check that must catch
it; the same harness on an unpatched copy passes."""
from __future__ import annotations

import json
import shutil

import pytest

from test_char_shared import REPO, run_in_copy
from test_compare_shared import (CORNER_NAMES, KIT_ENERGY_REL, ENERGY_REL, duts, independent, is_kit,
                                 netlists, order_fails, rel_ok, time_fails)

from conftest import patched_source

CASES = REPO / "tests" / "cases" / "compare"
PATCHES = {"worse_returns_smaller", "kit_rise_fall_swapped", "bilinear_axes_swapped",
           "energy_keeps_load", "kit_energy_not_halved"}

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("compare-patch")]


def _copy(tmp_path, name):
    return patched_source(tmp_path, None if name is None else CASES / f"{name}.patch")


def _json(src, code: str):
    out = run_in_copy(src, "import json\n" + code)
    line = [ln for ln in out.splitlines() if ln.startswith("RESULT ")]
    assert len(line) == 1, out
    return json.loads(line[0][len("RESULT "):])


def _rows(src):
    from irtick.char import compare
    data = _json(src, f"""
import dataclasses
from pathlib import Path
from irtick.char import compare
rows = compare.read_figures(lib_dir=Path({str(REPO / "lib")!r}))
print("RESULT " + json.dumps([dataclasses.asdict(r) for r in rows]))
""")
    return [compare.Figures(**d) for d in data]


def _energy(src, work):
    nets = {c: str(p) for c, p in netlists().items()}
    return _json(src, f"""
from pathlib import Path
from irtick.char import compare
nets = {{c: Path(p) for c, p in {nets!r}.items()}}
print("RESULT " + json.dumps(compare.simulate_energy(nets, Path({str(work)!r}))))
""")


# --------------------------------------------------------------------------- checks
def worse_check(src) -> list[str]:
    got = _json(src, """
from irtick.char import compare
print("RESULT " + json.dumps([compare.worse(0.3934, 0.3781), compare.worse(0.3781, 0.3934)]))
""")
    return [f"worse gave {g}" for g in got if g != 0.3934]


def bilinear_check(src) -> list[str]:
    got = _json(src, """
from irtick.char import compare
rows = [[0.0, 1.0, 2.0], [10.0, 11.0, 12.0], [20.0, 21.0, 40.0]]
print("RESULT " + json.dumps(compare.bilinear((0.0, 1.0, 2.0), (0.0, 10.0, 20.0), rows, 0.5, 15.0)))
""")
    return [] if abs(got - 6.5) < 1e-12 else [f"bilinear gave {got}, 6.5 expected"]


def order_check(rows) -> list[str]:
    ind = independent()
    return [f for r in rows for f in order_fails(r, ind[r.corner][r.key])]


def kit_energy_check(rows) -> list[str]:
    ind = independent()
    return [f"{r.key} {r.corner}" for r in rows if is_kit(r.key)
            and not rel_ok(r.kit_energy_fj, ind[r.corner][r.key]["energy"], KIT_ENERGY_REL)]


def energy_check(energy: dict) -> list[str]:
    ind = independent()
    return [f"{k} {c}" for c, per in energy.items() for k, e in per.items()
            if not rel_ok(e, ind[c][k]["energy"], ENERGY_REL)]


# --------------------------------------------------------------------------- tests
def test_every_patch_says_it_is_a_deliberate_test_bug_and_is_run():
    found = {p.stem for p in CASES.glob("*.patch")}
    assert found == PATCHES
    for p in CASES.glob("*.patch"):
        assert p.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG"), p.name


def test_unpatched_copy_passes_every_check(tmp_path):
    src = _copy(tmp_path, None)
    assert worse_check(src) == [] and bilinear_check(src) == []
    rows = _rows(src)
    assert order_check(rows) == [] and kit_energy_check(rows) == []
    assert energy_check(_energy(src, tmp_path / "e")) == []


def test_planted_worse_bug_fails_the_both_orders_check(tmp_path):
    src = _copy(tmp_path, "worse_returns_smaller")
    assert len(worse_check(src)) == 2          # the smaller one in both orders
    # and on the real rows the slower-edge column holds the faster edge
    got = _json(src, f"""
from pathlib import Path
from irtick.char import compare
rows = compare.read_figures(lib_dir=Path({str(REPO / "lib")!r}))
print("RESULT " + json.dumps([(r.slower_ns, r.cell_rise_ns, r.cell_fall_ns) for r in rows]))
""")
    assert all(s == min(r, f) != max(r, f) for s, r, f in got)


def test_planted_kit_edge_swap_fails_the_order_check(tmp_path):
    rows = _rows(_copy(tmp_path, "kit_rise_fall_swapped"))
    fails = order_check(rows)
    kit_rows = [r for r in rows if is_kit(r.key)]
    assert len(fails) == len(kit_rows) and all("cell_rise_ns" in f for f in fails), fails
    # the 25% limit alone lets the swap through (the reason for the order check)
    ind = independent()
    assert all(time_fails(r, ind[r.corner][r.key]) == [] for r in kit_rows)


def test_planted_bilinear_axes_swap_fails_the_interpolation_check(tmp_path):
    src = _copy(tmp_path, "bilinear_axes_swapped")
    assert bilinear_check(src)
    # as the patch says: at the compared point the figures do not change
    from irtick.char import compare
    assert _rows(src) == compare.read_figures()


def test_planted_energy_with_load_fails_against_the_plain_deck(tmp_path):
    src = _copy(tmp_path, "energy_keeps_load")
    fails = energy_check(_energy(src, tmp_path / "e"))
    assert len(fails) == len(duts()) * len(CORNER_NAMES), fails


def test_planted_kit_energy_sum_fails_against_the_plain_deck(tmp_path):
    fails = kit_energy_check(_rows(_copy(tmp_path, "kit_energy_not_halved")))
    assert len(fails) == len([d for d in duts() if d[2] is None]) * len(CORNER_NAMES), fails
