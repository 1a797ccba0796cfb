"""OpenSTA reads each committed Liberty file (every built cell, both corners,
every committed bias: liberty_run.liberty_biases) with no Warning or Error line; the same gate fails on damaged
copies of irt_dly_1's tt file and on a missing file."""
from __future__ import annotations

import re

import pytest

from irtick.char import libcheck
from irtick.views import liberty
from test_char_shared import CELL, CELL_BIASES, CORNER_NAMES, committed_lib


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell,bias", CELL_BIASES)
def test_opensta_reads_committed_liberty_cleanly(cell, corner, bias):
    out = libcheck.sta_read(committed_lib(corner, bias, cell), cell)
    assert "A -> Y" in out
    for pin in (" A input", " BIAS input", " Y output function=A", " VDD power", " VSS ground"):
        assert pin in out


def _copy(tmp_path, old, new):
    text = committed_lib("tt").read_text()
    assert old in text
    p = tmp_path / "garbled.lib"
    p.write_text(text.replace(old, new, 1))
    return p


def _first_row():
    return re.search(r'values \( \\\n\s*("[^"]*")', committed_lib("tt").read_text()).group(1)


def test_opensta_gate_fails_on_short_row(tmp_path):
    row = _first_row()
    with pytest.raises(libcheck.LibertyCheckFailed, match="Warning"):
        libcheck.sta_read(_copy(tmp_path, row, row.rsplit(",", 1)[0] + '"'), CELL)


def test_opensta_gate_fails_on_non_number(tmp_path):
    row = _first_row()
    with pytest.raises(libcheck.LibertyCheckFailed, match="Warning"):
        libcheck.sta_read(_copy(tmp_path, row, row.replace(".", "x", 1)), CELL)


def test_opensta_gate_fails_on_unknown_template(tmp_path):
    with pytest.raises(libcheck.LibertyCheckFailed, match="Warning"):
        libcheck.sta_read(_copy(tmp_path, "cell_rise (irt_delay_7x7)", "cell_rise (irt_delay_9x9)"), CELL)


def test_opensta_gate_fails_on_syntax_error(tmp_path):
    with pytest.raises(libcheck.LibertyCheckFailed, match="Error"):
        libcheck.sta_read(_copy(tmp_path, "    pin (BIAS) {", "    pin (BIAS) "), CELL)


def test_opensta_gate_fails_on_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        libcheck.sta_read(tmp_path / "none.lib", CELL)


def test_opensta_gate_fails_on_wrong_cell():
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.sta_read(committed_lib("tt"), "irt_nothing_1")


GOOD = "Cell irt_dly_1\nLibrary x\n A input 0.00\n\nTiming arcs\n A -> Y\n"


@pytest.mark.parametrize("rc,extra,fails", [
    (0, "", False),
    (0, "Warning 1259: x.lib line 90, cell_rise row has 6 columns but axis has 7.\n", True),
    (0, "Error: 164 x.lib line 142, syntax error\n", True),
    (1, "", True),
])
def test_sta_verdict_each_term_alone(rc, extra, fails):
    assert bool(libcheck.sta_verdict(rc, GOOD + extra, CELL)) == fails


def test_sta_verdict_fails_without_the_cell_report():
    assert libcheck.sta_verdict(0, "", CELL)
    assert libcheck.sta_verdict(0, GOOD.replace("Timing arcs", ""), CELL)
