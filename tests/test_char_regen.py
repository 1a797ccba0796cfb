"""`irtick char --corner tt,ss <cell>` regenerates the Liberty files of every
built cell (and with `--bias 0.55` those of the delay cells at the second bias
point); the
committed figures lie within the specification's limits of the regeneration
(1%, or 0.5 ps for times), and OpenSTA reads the regenerated files cleanly."""
from __future__ import annotations

import re

import pytest

from irtick.char import libcheck
from irtick.char.liberty_run import SECOND_BIAS
from irtick.corners import NOMINAL_BIAS
from irtick.views import liberty
from test_char_shared import (CELL, CORNER_NAMES, DELAY_CELLS, cell_bias_params, cell_params,
                              committed_lib, regenerated_libs)

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("char-regen")]



@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", cell_bias_params("char-regen"))
def test_committed_liberty_matches_regeneration(cell, corner, bias):
    libcheck.check_regenerated(committed_lib(corner, bias, cell), regenerated_libs(bias, cell)[corner], cell)


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", cell_bias_params("char-regen"))
def test_opensta_reads_regenerated_liberty(cell, corner, bias):
    libcheck.sta_read(regenerated_libs(bias, cell)[corner], cell)


@pytest.mark.parametrize("cell,bias", cell_bias_params("char-regen"))
def test_regeneration_writes_one_file_per_corner_named_by_suffix(cell, bias):
    tag = "" if bias == NOMINAL_BIAS else "_bias0p55V"
    libs = regenerated_libs(bias, cell)
    assert sorted(p.name for p in libs.values()) == sorted(
        f"{cell}_{s}{tag}.lib" for s in ("tt_1p20V_25C", "ss_1p08V_125C"))
    assert all(p.is_file() for p in libs.values())
    for c, p in libs.items():
        assert f"{cell} at BIAS {bias:.3f} V" in p.read_text().splitlines()[1]


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", cell_bias_params("char-regen"))
def test_halved_delay_fails_against_regeneration(tmp_path, cell, corner, bias):
    """A damaged copy of the committed file, one cell_fall entry halved."""
    text = committed_lib(corner, bias, cell).read_text()
    block = re.search(r"cell_fall \(.*?values \( \\\n\s*\"([^\"]*)\"", text, re.S)
    first = block.group(1).split(",")[0].strip()
    start = block.start(1)
    damaged = text[:start] + f"{float(first) / 2:.6g}" + text[start + len(first):]
    p = tmp_path / committed_lib(corner, bias, cell).name
    p.write_text(damaged)
    with pytest.raises(libcheck.LibertyCheckFailed, match="cell_fall"):
        libcheck.check_regenerated(p, regenerated_libs(bias, cell)[corner], cell)


@pytest.mark.parametrize("cell", cell_params("char-regen", DELAY_CELLS))
def test_nominal_file_fails_against_the_second_bias_regeneration(cell):
    """The regeneration gate tells the two bias points apart."""
    with pytest.raises(libcheck.LibertyCheckFailed, match="cell_rise"):
        libcheck.check_regenerated(committed_lib("tt", cell=cell), regenerated_libs(SECOND_BIAS, cell)["tt"],
                                   cell)


def test_missing_committed_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        libcheck.check_regenerated(tmp_path / "irt_dly_1_tt_1p20V_25C.lib", regenerated_libs()["tt"], CELL)
