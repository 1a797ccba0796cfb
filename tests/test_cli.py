"""The irtick command: errors name the known choices, exit 2 and write nothing."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from irtick import cells, corners
from conftest import ROOT, built

IRTICK = [sys.executable, "-m", "irtick.cli"]


def run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([*IRTICK, *args], capture_output=True, text=True)


@pytest.mark.parametrize("args", [
    ("build", "irt_nosuch_1"),
    ("build", "irt_dly_1", "irt_nosuch_1"),          # one bad name among good ones
    ("char", "--corner", "tt", "irt_nosuch_1"),
    ("char", "--corner", "tt,nokit", "irt_dly_1"),   # one bad corner among good ones
    ("char", "--corner", "ff", "irt_dly_1"),
    ("char", "--corner", ",", "irt_dly_1"),
    ("maxclock", "--corner", "tt,nokit"),
])
def test_unknown_name_or_corner_exits_2_and_writes_nothing(tmp_path: Path, args):
    out = tmp_path / "out"
    r = run(*args, "--out", str(out))
    assert r.returncode == 2, r.stderr
    assert not out.exists()
    known = cells.CELLS if "nosuch" in " ".join(args) else corners.CORNERS
    for k in known:
        assert k in r.stderr


LO, HI = corners.CHAR_BIAS_RANGE
STEP = corners.BIAS_STEP_V


@pytest.mark.parametrize("bias", [
    "99", "-5", "nan", "inf", "-inf", "0", "abc", "", "1e999",
    f"{LO - STEP:.3f}", f"{HI + STEP:.3f}",          # one step past each end
    f"{(LO + HI) / 2 + STEP / 2:.4f}",               # inside, between two steps
])
@pytest.mark.parametrize("form", ["apart", "joined"])      # --bias V, --bias=V
@pytest.mark.parametrize("cell", ["irt_dly_1", "irt_tdctap_1", "irt_rbias"])
def test_a_bias_irtick_char_does_not_take_exits_2_before_anything(tmp_path: Path, bias, form, cell):
    out = tmp_path / "out"
    given = ("--bias", bias) if form == "apart" else (f"--bias={bias}",)
    r = run("char", "--corner", "tt", *given, cell, "--out", str(out))
    assert r.returncode == 2, r.stderr
    assert r.stderr.strip().count("\n") == 0, r.stderr          # one line
    assert corners.accepted_bias_text() in r.stderr
    assert "Traceback" not in r.stderr and r.stdout == ""
    assert not out.exists()


@pytest.mark.parametrize("bias", [LO, HI, corners.NOMINAL_BIAS, 0.624, LO + STEP, HI - STEP])
def test_a_bias_on_a_step_inside_the_range_is_taken(bias):
    assert corners.check_bias(bias) == pytest.approx(bias, abs=1e-12)
    assert corners.check_bias(bias + 1e-12) == round(bias, 3)      # float noise: put on its step
    with pytest.raises(corners.BiasOutOfRange):
        corners.check_bias(bias + STEP / 10)


def test_the_api_refuses_the_bias_before_it_writes(tmp_path: Path):
    from irtick.char import liberty_run
    for bias in (99.0, float("nan"), LO - STEP):
        with pytest.raises(corners.BiasOutOfRange) as e:
            liberty_run.characterise(["irt_dly_1"], [corners.CORNERS["tt"]], tmp_path / "out", bias=bias)
        assert corners.accepted_bias_text() in str(e.value)
    assert not (tmp_path / "out").exists()


def test_each_taken_bias_has_a_file_name_of_its_own():
    from irtick.char import liberty_run
    tt = corners.CORNERS["tt"]
    steps = range(round(LO / STEP), round(HI / STEP) + 1)
    names = {liberty_run.library_name("irt_dly_1", tt, corners.check_bias(k * STEP)) for k in steps}
    assert len(names) == len(steps)
    assert liberty_run.library_name("irt_dly_1", tt, 0.62).endswith("_bias0p62V")
    assert liberty_run.library_name("irt_dly_1", tt, 0.624).endswith("_bias0p624V")
    assert liberty_run.library_name("irt_dly_1", tt, corners.NOMINAL_BIAS) == "irt_dly_1_tt_1p20V_25C"


def test_a_repeated_cell_or_corner_is_taken_once():
    from irtick import cli
    assert cli._names(["irt_dly_1", "irt_sati_1", "irt_dly_1"]) == ["irt_dly_1", "irt_sati_1"]
    assert [c.name for c in corners.parse("ss,tt,ss, tt")] == ["ss", "tt"]


def test_build_of_a_repeated_name_writes_its_views_once(tmp_path: Path):
    r = run("build", "irt_dly_1", "irt_dly_1", "--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    printed = r.stdout.split()
    assert sorted(printed) == sorted(str(tmp_path / f"irt_dly_1.{e}") for e in ("gds", "cdl", "lef", "v"))
    assert (tmp_path / "irt_dly_1.cdl").read_text() == built("irt_dly_1", "cdl").read_text()


def test_the_api_returns_the_drawn_component_when_asked_again():
    a, b = cells.dly(drive=1), cells.dly(drive=1)
    assert a is b and a.locked
    assert cells.component("irt_rbias") is cells.component("irt_rbias")


@pytest.mark.parametrize("args", [("build", "irt_dly_1"), ("char", "--corner", "tt", "irt_dly_1"),
                                  ("dctest",), ("maxclock", "--corner", "tt"), ("block",)])
def test_an_out_that_is_a_file_exits_2_and_leaves_it(tmp_path: Path, args):
    f = tmp_path / "taken"
    f.write_text("a file\n")
    r = run(*args, "--out", str(f))
    assert r.returncode == 2, r.stderr
    assert "is a file, not a folder" in r.stderr and "Traceback" not in r.stderr
    assert f.read_text() == "a file\n"


def test_a_tap_netlist_that_is_not_there_exits_2_before_anything(tmp_path: Path):
    out = tmp_path / "out"
    r = run("maxclock", "--corner", "tt", "--tap-netlist", str(tmp_path / "none.spice"), "--out", str(out))
    assert r.returncode == 2, r.stderr
    assert "none.spice is not a file" in r.stderr and "Traceback" not in r.stderr
    assert not out.exists()


def test_the_issue_case_c_cli_input_passes():
    """The case c-cli-input of the issue tracker (tests/fixtures/c-cli-input/,
    copied unchanged), run as it is written, from the project's root."""
    import os
    script = ROOT / "tests" / "fixtures" / "c-cli-input" / "run.sh"
    env = dict(os.environ, IRTICK=str(Path(sys.executable).with_name("irtick")))
    r = subprocess.run(["bash", str(script)], cwd=ROOT, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "c-cli-input: 4 passed, 0 failed" in r.stdout


def test_a_bias_for_the_cell_that_drives_it_exits_2_and_writes_nothing(tmp_path: Path):
    out = tmp_path / "out"
    r = run("char", "--corner", "tt", "--bias", "0.55", "irt_rbias", "--out", str(out))
    assert r.returncode == 2, r.stderr
    assert "irt_rbias" in r.stderr and "drive BIAS" in r.stderr
    assert not out.exists()


def test_build_writes_the_four_views(tmp_path: Path):
    r = run("build", *sorted(cells.CELLS), "--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    for name in sorted(cells.CELLS):
        for ext in ("gds", "cdl", "lef", "v"):
            assert (tmp_path / f"{name}.{ext}").stat().st_size > 0
        # the regenerated views equal the ones `make test` built
        for ext in ("cdl", "lef", "v"):
            assert (tmp_path / f"{name}.{ext}").read_text() == built(name, ext).read_text()


def test_python_api_draws_each_built_drive_and_names_them_for_another():
    import klayout.db as kdb
    from irtick import template as T
    from irtick.cells import delay

    for drive, sites in delay.SITES.items():
        c = cells.dly(drive=drive)
        assert c.name == f"irt_dly_{drive}"
        outline = c.kdb_cell.bbox_per_layer(c.kdb_cell.layout().layer(189, 4))
        assert outline == kdb.Box(0, 0, T.cell_width(sites), T.HEIGHT)
    with pytest.raises(cells.UnknownCell) as e:
        cells.dly(drive=3)
    assert "irt_dly_1" in str(e.value) and "irt_dly_2" in str(e.value)


def test_maxclock_without_the_kit_fails_and_leaves_the_page(tmp_path: Path):
    import os

    from irtick.proofs import maxreport
    before = maxreport.DOC.read_text() if maxreport.DOC.exists() else None
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = subprocess.run([*IRTICK, "maxclock", "--corner", "tt", "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 1, r.stderr
    assert "not found" in r.stderr
    after = maxreport.DOC.read_text() if maxreport.DOC.exists() else None
    assert after == before


@pytest.mark.parametrize("accessor,module,name", [
    ("sati", "sampler", "irt_sati_1"), ("tdctap", "tap", "irt_tdctap_1")])
def test_python_api_draws_a_drive_1_only_family(accessor, module, name):
    """cells.sati() and cells.tdctap() draw drive 1 (their generators are the
    modules cells.sampler and cells.tap) and name it when asked for another."""
    import importlib

    import klayout.db as kdb
    from irtick import template as T
    gen = importlib.import_module(f"irtick.cells.{module}")

    c = getattr(cells, accessor)(drive=1)
    assert c.name == name
    outline = c.kdb_cell.bbox_per_layer(c.kdb_cell.layout().layer(189, 4))
    assert outline == kdb.Box(0, 0, T.cell_width(gen.SITES[1]), T.HEIGHT)
    with pytest.raises(cells.UnknownCell) as e:
        getattr(cells, accessor)(drive=2)
    assert name in str(e.value)

