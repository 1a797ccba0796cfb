"""The irtick command: errors name the known choices, exit 2 and write nothing."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from irtick import cells, corners
from conftest import built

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

