"""The template's edge rule (irtick.signoff.edges) on every built cell, on
made-up geometry at and one grid past each limit, on planted patches and on
removed or garbled input."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from irtick import cells, kit, paths, rules as R, template as T
from irtick.kit import MissingInput
from irtick.signoff import edges, lefcheck
from irtick.layers import LAYERS
from conftest import CASES, built, patched_source, views_with

PATCHES = CASES / "edges"


# --- every cell, built and committed ---------------------------------------------------
@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_cell_obeys_the_edge_rule(name):
    assert edges.problems(built(name, "lef"), built(name, "gds"), name) == []


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_committed_lef_obeys_the_edge_rule(name):
    assert edges.lef_problems(paths.committed_lef(name), name) == []


# --- the rule's numbers against their sources -------------------------------------------
def _via1_metal1_halves(tech_lef: str) -> dict[str, int]:
    """{via name: largest |x| or |y| of its Metal1 shapes, nm} of the single-cut Via1 vias."""
    out = {}
    for m in re.finditer(r"^Via\s+(Via1_\S+)\s+DEFAULT(.*?)^\s*END\s+\1", tech_lef, re.M | re.S):
        layers = re.findall(r"LAYER\s+(\S+)\s*;\s*RECT\s+([-\d.\s]+);", m.group(2))
        cuts = [r for l, r in layers if l == "Via1"]
        if len(cuts) != 1:
            continue
        m1 = [r for l, r in layers if l == "Metal1"]
        out[m.group(1)] = max(round(abs(float(v)) * 1000) for r in m1 for v in r.split())
    return out


def test_router_via1_landing_equals_the_tech_lef():
    halves = _via1_metal1_halves(kit.stdcell("tech_lef").read_text())
    assert len(halves) >= 5, f"too few single-cut Via1 definitions read: {sorted(halves)}"
    assert T.ROUTER_V1_M1_HALF == max(halves.values())
    assert T.EDGE_PIN_METAL1 == R.M1_B // 2 + max(halves.values())


def kit_least_margins() -> dict[str, int]:
    """{kit cell: least distance (nm) of its Metal1 between the rails from a side edge}."""
    text = kit.stdcell("lef").read_text()
    out = {}
    for name in re.findall(r"^MACRO (\S+)", text, re.M):
        m = lefcheck.read_macro(text, name)
        boxes = [b for p, s in m.pins.items() if p not in edges.SUPPLY_PINS for l, b in s if l == "Metal1"]
        boxes += m.obs.get("Metal1", [])
        boxes = [b for b in boxes if b.top > T.RAIL_HALF and b.bottom < T.HEIGHT - T.RAIL_HALF]
        if boxes:
            out[name] = min(min(b.left, m.width - b.right) for b in boxes)
    return out


def test_docs_state_the_kit_margins():
    margins = kit_least_margins()
    keep = sum(1 for v in margins.values() if v >= T.EDGE_METAL1)
    doc = (paths.REPO / "docs" / "template.md").read_text()
    m = re.search(r"(\d+) of the (\d+) kit cells that have Metal1 between the rails keep all of it "
                  r"at least ([\d.]+) um from both side edges; the least is ([\d.]+) um", doc)
    assert m, "docs/template.md does not state the kit cells' Metal1 margins"
    assert (int(m.group(1)), int(m.group(2))) == (keep, len(margins))
    assert float(m.group(3)) == T.um(T.EDGE_METAL1)
    assert float(m.group(4)) == T.um(min(margins.values()))


# --- the verdict on made-up geometry: at each limit, and one grid past it -------------------
W = T.cell_width(10)


def _case(bias=(T.BIAS_PIN_INSET, W - T.BIAS_PIN_INSET), pin=(1000, 1230), metal=(2000, 2160)):
    track = edges.track_box(W)
    pin_box = kdb.Box(bias[0], track.bottom, bias[1], track.top)
    pins = {"BIAS": [("Metal2", pin_box)], "A": [("Metal1", kdb.Box(pin[0], 500, pin[1], 3000))],
            "VDD": [("Metal1", kdb.Box(0, T.HEIGHT - T.RAIL_HALF, W, T.HEIGHT + T.RAIL_HALF))]}
    obs_m2 = (kdb.Region(track) - kdb.Region(pin_box)).merged()
    m2 = [p.bbox() for p in obs_m2.each()]
    m1 = [kdb.Box(metal[0], 500, metal[1], 3000)]
    return edges.rule_problems(W, pins, m1, m2, "case")


def test_made_up_cell_at_every_limit_passes():
    assert _case() == []
    assert _case(pin=(T.EDGE_PIN_METAL1, T.EDGE_PIN_METAL1 + 230)) == []
    assert _case(pin=(W - T.EDGE_PIN_METAL1 - 230, W - T.EDGE_PIN_METAL1)) == []
    assert _case(metal=(T.EDGE_METAL1, 2000)) == []
    assert _case(metal=(2000, W - T.EDGE_METAL1)) == []


@pytest.mark.parametrize("kwargs,expect", [
    (dict(bias=(T.BIAS_PIN_INSET - T.GRID, W - T.BIAS_PIN_INSET)), "BIAS pin .* left edge"),
    (dict(bias=(T.BIAS_PIN_INSET, W - T.BIAS_PIN_INSET + T.GRID)), "BIAS pin .* right edge"),
    (dict(bias=(0, W - T.BIAS_PIN_INSET)), "BIAS pin .* left edge"),
    (dict(bias=(T.BIAS_PIN_INSET, W)), "BIAS pin .* right edge"),
    (dict(pin=(T.EDGE_PIN_METAL1 - T.GRID, T.EDGE_PIN_METAL1 + 230)), "pin A .* left edge"),
    (dict(pin=(W - T.EDGE_PIN_METAL1 - 230, W - T.EDGE_PIN_METAL1 + T.GRID)), "pin A .* right edge"),
    (dict(metal=(T.EDGE_METAL1 - T.GRID, 2000)), "Metal1 .* left edge"),
    (dict(metal=(2000, W - T.EDGE_METAL1 + T.GRID)), "Metal1 .* right edge"),
])
def test_made_up_cell_one_grid_past_one_limit_fails_alone(kwargs, expect):
    p = _case(**kwargs)
    assert len(p) == 1 and re.search(expect, p[0]), p


def test_bias_pin_without_obs_at_an_end_fails():
    track = edges.track_box(W)
    pin_box = kdb.Box(T.BIAS_PIN_INSET, track.bottom, W - T.BIAS_PIN_INSET, track.top)
    left_obs = kdb.Box(0, track.bottom, T.BIAS_PIN_INSET, track.top)
    p = edges.rule_problems(W, {"BIAS": [("Metal2", pin_box)]}, [], [left_obs], "case")
    assert len(p) == 1 and "not together the track" in p[0]


# --- planted patches on a copy of the generator, each alone ----------------------------------
PLANTED = [
    ("bias_pin_reaches_left_edge.patch", "irt_dly_1", r"BIAS pin .* left edge"),
    ("bias_pin_reaches_right_edge.patch", "irt_dly_1", r"BIAS pin .* right edge"),
    ("bias_pin_inside_left_inset.patch", "irt_dly_2", r"BIAS pin .* 475 nm from the left edge"),
    ("bias_pin_inside_right_inset.patch", "irt_dly_2", r"BIAS pin .* 475 nm from the right edge"),
    ("a_pin_inside_left_keepout.patch", "irt_dly_1", r"pin A .* 230 nm from the left edge"),
    ("y_pin_inside_right_keepout.patch", "irt_dly_1", r"pin Y .* 230 nm from the right edge"),
    ("metal1_inside_left_keepout.patch", "irt_dly_1", r"Metal1 .* 150 nm from the left edge"),
    ("metal1_inside_right_keepout.patch", "irt_dly_2", r"Metal1 .* 150 nm from the right edge"),
]


@pytest.mark.parametrize("patch,cell,expect", PLANTED)
def test_planted_patch_fails_the_edge_rule_alone(tmp_path, patch, cell, expect):
    src = patched_source(tmp_path, PATCHES / patch)
    gds, lef = views_with(src, cell, tmp_path / "views")
    p = edges.problems(lef, gds, cell)
    assert p, f"{patch} passed the edge rule"
    assert all(re.search(expect, x) for x in p), p
    assert {x.split(":")[0] for x in p} == {"LEF", "GDS"}, p     # seen in both views


def test_every_patch_is_planted():
    assert sorted(p.name for p in PATCHES.glob("*.patch")) == sorted(p for p, _, _ in PLANTED)


# --- removed or garbled input ------------------------------------------------------------------
def test_old_edge_to_edge_bias_pin_fails(tmp_path):
    """The LEF as it was before the rule: BIAS covers the whole track, no Metal2 OBS."""
    text = built("irt_dly_1", "lef").read_text()
    width = T.um(T.cell_width(11))
    old = re.sub(r"(PIN BIAS.*?RECT )[\d.]+( [\d.]+ )[\d.]+( [\d.]+ ;)",
                 lambda m: f"{m.group(1)}0{m.group(2)}{width:g}{m.group(3)}", text, count=1, flags=re.S)
    old = re.sub(r"    LAYER Metal2 ;\n(      RECT [^\n]*\n)+(?=  END\n)", "", old)
    assert old != text
    lef = tmp_path / "old.lef"
    lef.write_text(old)
    p = edges.lef_problems(lef, "irt_dly_1")
    assert any("left edge" in x for x in p) and any("right edge" in x for x in p), p


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MissingInput):
        edges.problems(tmp_path / "none.lef", built("irt_dly_1", "gds"), "irt_dly_1")
    with pytest.raises(MissingInput):
        edges.problems(built("irt_dly_1", "lef"), tmp_path / "none.gds", "irt_dly_1")
    with pytest.raises(MissingInput):
        edges.problems(built("irt_dly_1", "lef"), built("irt_dly_1", "gds"), "irt_dly_9")


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("SIZE ", "SIZ ", 1),
    lambda t: re.sub(r"(PIN BIAS.*?RECT [\d.]+) [\d.]+", r"\1 x", t, count=1, flags=re.S),
    lambda t: re.sub(r"(OBS.*?RECT [^\n]*?) ;", r"\1", t, count=1, flags=re.S),
])
def test_garbled_lef_fails(tmp_path, garble):
    text = built("irt_dly_1", "lef").read_text()
    bad = garble(text)
    assert bad != text
    lef = tmp_path / "bad.lef"
    lef.write_text(bad)
    with pytest.raises(MissingInput):
        edges.lef_problems(lef, "irt_dly_1")


def test_gds_with_a_removed_label_fails(tmp_path):
    ly = kdb.Layout()
    ly.read(str(built("irt_dly_1", "gds")))
    c = ly.cell("irt_dly_1")
    li = ly.find_layer(*LAYERS["Metal2.text"])
    c.shapes(li).clear()
    gds = tmp_path / "nolabel.gds"
    ly.write(str(gds))
    with pytest.raises(MissingInput):
        edges.gds_problems(gds, "irt_dly_1")


def test_gds_without_boundary_fails(tmp_path):
    ly = kdb.Layout()
    ly.read(str(built("irt_dly_1", "gds")))
    ly.cell("irt_dly_1").shapes(ly.find_layer(*LAYERS["prBoundary"])).clear()
    gds = tmp_path / "nobound.gds"
    ly.write(str(gds))
    with pytest.raises(MissingInput):
        edges.gds_problems(gds, "irt_dly_1")
