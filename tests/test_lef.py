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


# --- labels: a pin shape without its label, or with two, is a missing input ----------------
def _relabelled(gds: Path, out: Path, name: str, doubled: bool) -> Path:
    """A copy of the built GDS with the label `name` deleted, or written a second time."""
    import klayout.db as kdb

    from irtick.layers import LAYERS, TEXT_OF
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell("irt_dly_1")
    found = []
    for routing in TEXT_OF:
        li = ly.find_layer(*LAYERS[TEXT_OF[routing]])
        if li is not None:
            found += [(li, s) for s in c.shapes(li).each() if s.is_text() and s.text.string == name]
    assert len(found) == 1, found
    li, shape = found[0]
    if doubled:
        t = shape.text
        c.shapes(li).insert(kdb.Text(name, kdb.Trans(t.x + 5, t.y)))
    else:
        c.shapes(li).erase(shape)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("doubled", [False, True], ids=["deleted", "doubled"])
@pytest.mark.parametrize("name", ["A", "Y", "BIAS", "VDD", "VSS"])
def test_a_deleted_or_doubled_label_is_a_missing_input(tmp_path, dly_gds, name, doubled):
    from irtick.views import lef
    gds = _relabelled(dly_gds, tmp_path / "relabelled.gds", name, doubled)
    with pytest.raises(MissingInput, match="no label" if not doubled else "2 labels"):
        lef.write(gds, "irt_dly_1", tmp_path / "irt_dly_1.lef")
    assert not (tmp_path / "irt_dly_1.lef").exists()
    with pytest.raises(MissingInput, match="no label" if not doubled else "2 labels"):
        lefcheck.problems(built("irt_dly_1", "lef"), gds, "irt_dly_1")


def test_an_unchanged_copy_of_the_gds_passes_both(tmp_path, dly_gds):
    """The same harness, nothing deleted: the writer gives the committed LEF."""
    import shutil

    from irtick.views import lef
    gds = Path(shutil.copy(dly_gds, tmp_path / "copy.gds"))
    lef.write(gds, "irt_dly_1", tmp_path / "irt_dly_1.lef")
    assert (tmp_path / "irt_dly_1.lef").read_text() == paths.committed_lef("irt_dly_1").read_text()
    assert lefcheck.problems(built("irt_dly_1", "lef"), gds, "irt_dly_1") == []


# --- pin directions: the generator's against the schematic's ---------------------------------
def test_rbias_bias_pin_is_an_output():
    text = built("irt_rbias", "lef").read_text()
    block = text[text.index("  PIN BIAS"):text.index("  END BIAS")]
    assert "DIRECTION OUTPUT ;" in block and "ANTENNA" not in block


@pytest.mark.parametrize("name,direction", [("irt_rbias", "INPUT"), ("irt_dly_1", "OUTPUT")])
def test_a_bias_direction_unlike_the_schematic_fails(tmp_path, monkeypatch, name, direction):
    """A generator that declares BIAS with the other direction: the LEF writer refuses."""
    import dataclasses

    from irtick.views import lef
    d = cells.CELLS[name]

    def draw(c, drive):
        d.draw(c, drive)
        for p in c.pins:
            if p.name == "BIAS":
                p.direction = direction
    monkeypatch.setitem(cells.CELLS, name, dataclasses.replace(d, draw=draw))
    with pytest.raises(ValueError, match="BIAS is drawn"):
        lef.write(built(name, "gds"), name, tmp_path / f"{name}.lef")
