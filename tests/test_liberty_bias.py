"""Which BIAS each committed Liberty file describes, and that it says so.

Every file in lib/ is one that `irtick char` writes (a cell, a corner of
CORNERS and, for a bias-controlled cell, a bias point of
liberty_run.LIBERTY_BIASES), and its header comment is the one `irtick char`
writes for it: the BIAS it was made at, held by an ideal source, and where the
BIAS that irt_rbias holds is (its figures there: each cell's page, "At the BIAS
irt_rbias holds", tests/test_proof_heldbias.py).  The independent
re-simulations of the committed files (tests/test_char_arc.py,
tests/test_char_seq.py) run at the BIAS the comment states (stated_bias), so
a comment that names another BIAS than the one the figures were made at fails
there; tests/test_proof_heldbias.py shows that the figures move beyond the
arc limit at the BIAS irt_rbias holds, so that a file made at it could not
pass for one made at 0.70 V.  No simulation here.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from irtick import cells, paths
from irtick.char import liberty_run, static
from irtick.corners import CORNERS
from test_char_shared import stated_bias


def expected_files() -> dict[str, tuple[str, str, float | None]]:
    """{file name: (cell, corner, bias or None for a cell that drives BIAS)}."""
    out = {}
    for cell in sorted(cells.CELLS):
        fixed = cells.get(cell).family in static.FAMILIES
        for corner in CORNERS.values():
            for bias in ((None,) if fixed else liberty_run.liberty_biases(cell)):
                path = liberty_run.liberty_path(paths.LIB, cell, corner, liberty_run.NOMINAL_BIAS
                                                if bias is None else bias)
                out[path.name] = (cell, corner.name, bias)
    return out


FILES = expected_files()


def comment_line(path: Path) -> str:
    lines = [x for x in path.read_text().splitlines() if x.strip().startswith("comment :")]
    assert len(lines) == 1, f"{path}: {len(lines)} comment lines"
    return lines[0].strip()


def test_lib_holds_exactly_the_files_irtick_char_writes():
    assert sorted(p.name for p in paths.LIB.glob("*.lib")) == sorted(FILES)


@pytest.mark.parametrize("name", sorted(FILES))
def test_header_is_the_one_irtick_char_writes(name):
    cell, corner, bias = FILES[name]
    info = liberty_run.info_for(cell, CORNERS[corner], liberty_run.NOMINAL_BIAS if bias is None else bias)
    assert comment_line(paths.LIB / name) == f'comment : "{info.comment}";'


@pytest.mark.parametrize("name", sorted(n for n, (_c, _k, b) in FILES.items() if b is not None))
def test_stated_bias_is_the_bias_of_the_files_name_and_point(name):
    cell, _corner, bias = FILES[name]
    assert stated_bias(paths.LIB / name, cell) == pytest.approx(bias, abs=5e-4)
    text = comment_line(paths.LIB / name)
    assert "from an ideal source, not from irt_rbias" in text
    assert f"docs/{cell}.md, At the BIAS irt_rbias holds" in text


@pytest.mark.parametrize("name", sorted(n for n, (_c, _k, b) in FILES.items() if b is None))
def test_a_cell_that_drives_bias_states_none(name):
    cell, *_ = FILES[name]
    with pytest.raises(AssertionError):
        stated_bias(paths.LIB / name, cell)
    assert "BIAS is the cell's output" in comment_line(paths.LIB / name)


# --------------------------------------------------------------------------- the reader fails
NOMINAL_TAP = liberty_run.liberty_path(paths.LIB, "irt_tdctap_1", CORNERS["tt"], liberty_run.NOMINAL_BIAS)


def _copy_with(tmp_path: Path, old: str, new: str) -> Path:
    out = tmp_path / NOMINAL_TAP.name
    shutil.copy(NOMINAL_TAP, out)
    text = out.read_text()
    assert old in text
    out.write_text(text.replace(old, new, 1))
    return out


def test_a_comment_stating_the_held_bias_is_read_as_such(tmp_path):
    """A file whose comment says 0.624 V is read as made at 0.624 V: the
    independent runs then run at 0.624 V, where these figures fail
    (tests/test_proof_heldbias.py), and its name's bias differs."""
    p = _copy_with(tmp_path, "at BIAS 0.700 V", "at BIAS 0.624 V")
    assert stated_bias(p, "irt_tdctap_1") == pytest.approx(0.624)
    assert stated_bias(p, "irt_tdctap_1") != pytest.approx(FILES[NOMINAL_TAP.name][2], abs=5e-4)


@pytest.mark.parametrize("old,new", [("at BIAS 0.700 V", "at BIAS 0.7 V"), ("at BIAS 0.700 V", "at 0.700 V"),
                                     ("irtick char: irt_tdctap_1", "irtick char: irt_dly_1")])
def test_a_garbled_or_foreign_comment_fails(tmp_path, old, new):
    with pytest.raises(AssertionError):
        stated_bias(_copy_with(tmp_path, old, new), "irt_tdctap_1")


def test_a_file_without_a_comment_fails(tmp_path):
    p = tmp_path / NOMINAL_TAP.name
    p.write_text("\n".join(x for x in NOMINAL_TAP.read_text().splitlines() if "comment :" not in x))
    with pytest.raises(Exception):
        stated_bias(p, "irt_tdctap_1")
