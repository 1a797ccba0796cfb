"""LEF: the committed copy equals the regenerated one; pins lie on the GDS pin shapes."""
from __future__ import annotations

from pathlib import Path

import pytest

from irtick import cells, paths
from irtick.kit import MissingInput
from irtick.signoff import lefcheck
from conftest import built


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_committed_lef_equals_regenerated(name):
    committed = paths.committed_lef(name)
    assert committed.is_file(), f"{committed} is not committed"
    assert committed.read_text() == built(name, "lef").read_text()


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_lef_pins_lie_on_gds_pin_shapes(name):
    assert lefcheck.problems(built(name, "lef"), built(name, "gds"), name) == []


def _damaged(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "damaged.lef"
    p.write_text(text)
    return p


@pytest.mark.parametrize("dx,dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_a_pin_moved_off_its_shape_fails(tmp_path, dly_gds, dx, dy):
    lef = built("irt_dly_1", "lef").read_text()
    lines = lef.splitlines()
    i = next(i for i, l in enumerate(lines) if l.strip() == "PIN A")
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
    v = [float(x) for x in lines[j].split()[1:5]]
    v = [v[0] + dx / 1000, v[1] + dy / 1000, v[2] + dx / 1000, v[3] + dy / 1000]
    lines[j] = "        RECT " + " ".join(f"{x:.3f}" for x in v) + " ;"
    problems = lefcheck.problems(_damaged(tmp_path, "\n".join(lines)), dly_gds, "irt_dly_1")
    assert len(problems) == 1 and problems[0].startswith("pin A")


def test_a_pin_missing_from_the_lef_fails(tmp_path, dly_gds):
    lef = built("irt_dly_1", "lef").read_text()
    start = lef.index("  PIN Y")
    end = lef.index("  END Y") + len("  END Y\n")
    problems = lefcheck.problems(_damaged(tmp_path, lef[:start] + lef[end:]), dly_gds, "irt_dly_1")
    assert problems == [problems[0]] and "pin Y" in problems[0]


@pytest.mark.parametrize("garble", ["RECT 0.63 x 0.86 3.38 ;", "RECT 0.63 1.71 0.86"])
def test_a_garbled_rect_line_fails(tmp_path, dly_gds, garble):
    lef = built("irt_dly_1", "lef").read_text()
    lines = lef.splitlines()
    j = next(k for k, l in enumerate(lines) if l.strip().startswith("RECT"))
    lines[j] = "        " + garble
    with pytest.raises(MissingInput):
        lefcheck.problems(_damaged(tmp_path, "\n".join(lines)), dly_gds, "irt_dly_1")


def test_missing_lef_or_macro_fails(tmp_path, dly_gds):
    with pytest.raises(MissingInput):
        lefcheck.problems(tmp_path / "none.lef", dly_gds, "irt_dly_1")
    with pytest.raises(MissingInput):
        lefcheck.problems(_damaged(tmp_path, "VERSION 5.7 ;\n"), dly_gds, "irt_dly_1")
