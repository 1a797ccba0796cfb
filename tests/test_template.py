"""The row template: docs/template.md equals template.py, and the built GDS carries it."""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from irtick import cells, rules as R, template as T
from irtick.layers import LAYERS
from conftest import ROOT, built

DOC = ROOT / "docs" / "template.md"


def doc_table() -> dict[str, float]:
    rows = re.findall(r"^\| ([A-Z_0-9]+) \| ([-0-9.]+) \|", DOC.read_text(), re.M)
    return {k: float(v) for k, v in rows}


def template_constants() -> dict[str, int]:
    return {k: v for k, v in vars(T).items() if k.isupper() and isinstance(v, int)
            and k not in ("GRID",)}


def test_doc_states_every_constant_with_its_value():
    doc = doc_table()
    consts = template_constants()
    missing = sorted(set(consts) - set(doc))
    assert not missing, f"docs/template.md does not state {missing}"
    wrong = {k: (doc[k], consts[k] / 1000) for k in consts if abs(doc[k] - consts[k] / 1000) > 1e-9}
    assert not wrong, f"docs/template.md differs from template.py: {wrong}"


def test_doc_table_check_catches_a_changed_value(monkeypatch):
    monkeypatch.setattr(T, "BIAS_Y", T.BIAS_Y + T.GRID)
    with pytest.raises(AssertionError):
        test_doc_states_every_constant_with_its_value()


def _region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    li = ly.find_layer(*LAYERS[name])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


def _load(name: str):
    ly = kdb.Layout()
    ly.read(str(built(name, "gds")))
    return ly, ly.cell(name)


def template_problems(ly: kdb.Layout, c: kdb.Cell) -> list[str]:
    """Every way the drawn cell departs from the template (empty when it conforms)."""
    p: list[str] = []
    outline = _region(ly, c, "prBoundary").bbox()
    if outline.empty():
        return ["no prBoundary"]
    W = outline.width()
    if (outline.left, outline.bottom, outline.height()) != (0, 0, T.HEIGHT):
        p.append(f"outline {outline}")
    if W % T.SITE:
        p.append(f"width {W} not a multiple of the site")
    box = lambda x0, y0, x1, y1: kdb.Region(kdb.Box(x0, y0, x1, y1))
    m1 = _region(ly, c, "Metal1")
    for y in (T.VSS_Y, T.VDD_Y):
        rail = box(0, y - T.RAIL_HALF, W, y + T.RAIL_HALF)
        if not (rail - m1).is_empty():
            p.append(f"rail at {y} incomplete")
    activ, psd = _region(ly, c, "Activ"), _region(ly, c, "pSD")
    ptap = box(0, T.VSS_Y - T.TAP_HALF, W, T.VSS_Y + T.TAP_HALF)
    ntap = box(0, T.VDD_Y - T.TAP_HALF, W, T.VDD_Y + T.TAP_HALF)
    if not (ptap - activ).is_empty() or not (ptap - psd).is_empty():
        p.append("p+ tap under VSS missing")
    if not (ntap - activ).is_empty() or not (ntap & psd).is_empty():
        p.append("n+ tap under VDD missing")
    conts = _region(ly, c, "Cont")
    for x in range(T.TAP_CONT_X0, W, T.TAP_CONT_PITCH):
        for y in (T.VSS_Y, T.VDD_Y):
            if not conts.interacting(box(x, y - 1, x + 1, y + 1)).count():
                p.append(f"tap contact missing at {x},{y}")
    want_nw = box(-T.NWELL_OVER_EDGE, T.NWELL_Y0, W + T.NWELL_OVER_EDGE, T.NWELL_Y1)
    if not (_region(ly, c, "NWell") ^ want_nw).is_empty():
        p.append("NWell edges differ from the template")
    want_psd = box(-T.PSD_OVER_EDGE, T.VSS_Y - T.PTAP_PSD_HALF, W + T.PSD_OVER_EDGE, T.VSS_Y + T.PTAP_PSD_HALF) \
        + box(-T.PSD_OVER_EDGE, T.PSD_Y0, W + T.PSD_OVER_EDGE, T.PSD_Y1)
    # rhigh resistors (irt_rbias) add their implant, pSD = nSD = EXTBlock, clear of the bands
    ext = _region(ly, c, "EXTBlock")
    if not (psd ^ (want_psd + ext).merged()).is_empty():
        p.append("pSD edges differ from the template (its bands and the rhigh implants)")
    if not (ext & want_psd).is_empty():
        p.append("a rhigh implant overlaps the template's pSD")
    track = box(0, T.BIAS_Y - T.BIAS_WIDTH // 2, W, T.BIAS_Y + T.BIAS_WIDTH // 2)
    if not (_region(ly, c, "Metal2") ^ track).is_empty():
        p.append("Metal2 is not exactly the bias track")
    if not (_region(ly, c, "Metal2.pin") ^ box(T.BIAS_PIN_INSET, T.BIAS_Y - T.BIAS_WIDTH // 2,
                                                W - T.BIAS_PIN_INSET, T.BIAS_Y + T.BIAS_WIDTH // 2)).is_empty():
        p.append("the BIAS pin shape is not the bias track less BIAS_PIN_INSET at each end")
    # keep-outs at the side edges (rails and taps excepted)
    core = box(0, T.VSS_Y + T.TAP_HALF + 1, W, T.VDD_Y - T.TAP_HALF - 1)
    inner = box(T.EDGE_ACTIV, -10**6, W - T.EDGE_ACTIV, 10**6)
    if not ((activ & core) - inner).is_empty():
        p.append("device Activ inside the edge keep-out")
    inner = box(T.EDGE_POLY, -10**6, W - T.EDGE_POLY, 10**6)
    if not (_region(ly, c, "GatPoly") - inner).is_empty():
        p.append("GatPoly inside the edge keep-out")
    core_m1 = box(0, T.VSS_Y + T.RAIL_HALF, W, T.VDD_Y - T.RAIL_HALF)
    inner = box(T.EDGE_METAL1, -10**6, W - T.EDGE_METAL1, 10**6)
    if not ((m1 & core_m1) - inner).is_empty():
        p.append("signal Metal1 inside the edge keep-out")
    return p


def pin_access_problems(ly: kdb.Layout, c: kdb.Cell) -> list[str]:
    """Each Metal1 signal pin is wide enough for a Via1 and crosses at least two
    Metal3 tracks clear of the bias track, in R0 and in MX rows."""
    from irtick.views.lef import pins_from_gds
    p = []
    pad_half = R.V1_A // 2 + R.V1_C1      # Via1 landing on Metal2, half height
    clear = T.BIAS_WIDTH // 2 + R.M2_B + pad_half
    for name, shapes in pins_from_gds(c).items():
        for layer, b in shapes:
            if layer != "Metal1" or name in ("VDD", "VSS"):
                continue
            if min(b.width(), b.height()) < T.PIN_WIDTH:
                p.append(f"{name}: narrower than {T.PIN_WIDTH}")
            if b.height() < T.PIN_MIN_HEIGHT:
                p.append(f"{name}: shorter than {T.PIN_MIN_HEIGHT}")
            for label, y_of in (("R0", lambda y: y), ("MX", lambda y: T.HEIGHT - y)):
                lo, hi = sorted((y_of(b.bottom), y_of(b.top)))
                bias = y_of(T.BIAS_Y)
                tracks = [y for y in range(0, T.HEIGHT + 1, T.ROUTE_TRACK_PITCH_Y)
                          if lo + pad_half <= y <= hi - pad_half and abs(y - bias) >= clear]
                if len(tracks) < 2:
                    p.append(f"{name} ({label}): reaches {len(tracks)} Metal3 tracks clear of the bias track")
    return p


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_cell_follows_the_template(name):
    ly, c = _load(name)
    assert template_problems(ly, c) == []


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_signal_pins_are_reachable(name):
    ly, c = _load(name)
    assert pin_access_problems(ly, c) == []


@pytest.mark.parametrize("layer,dx,dy", [("Metal2", 0, T.GRID), ("Metal2", 0, -T.GRID),
                                         ("NWell", 0, T.GRID), ("pSD", 0, -T.GRID)])
def test_template_check_catches_a_one_grid_shift(layer, dx, dy):
    ly, c = _load("irt_dly_1")
    li = ly.find_layer(*LAYERS[layer])
    shapes = kdb.Region(c.shapes(li))
    c.shapes(li).clear()
    c.shapes(li).insert(shapes.moved(dx, dy))
    assert template_problems(ly, c)


def test_pin_check_catches_a_short_pin():
    ly, c = _load("irt_dly_1")
    li = ly.find_layer(*LAYERS["Metal1.pin"])
    for s in list(c.shapes(li).each()):
        b = s.bbox()
        if b.width() > T.SITE:                 # a rail, not the A or Y bar
            continue
        y = b.center().y // T.GRID * T.GRID
        half = (T.PIN_MIN_HEIGHT - 2 * T.GRID) // 2
        s.box = kdb.Box(b.left, y - half, b.right, y + half)
    assert pin_access_problems(ly, c)


@pytest.mark.parametrize("layer", ["prBoundary", "Metal2", "NWell", "pSD", "Activ", "Cont"])
def test_template_check_fails_on_a_removed_layer(layer):
    ly, c = _load("irt_dly_1")
    c.shapes(ly.find_layer(*LAYERS[layer])).clear()
    assert template_problems(ly, c)


@pytest.mark.parametrize("layer", ["EXTBlock", "pSD"])
def test_template_check_fails_on_a_rhigh_implant_layer_removed(layer):
    """irt_rbias: pSD must be the template's bands plus the rhigh implant boxes."""
    ly, c = _load("irt_rbias")
    c.shapes(ly.find_layer(*LAYERS[layer])).clear()
    assert template_problems(ly, c)


def test_template_check_fails_on_a_rhigh_implant_over_a_band():
    ly, c = _load("irt_rbias")
    for name in ("EXTBlock", "pSD"):
        li = ly.find_layer(*LAYERS[name])
        c.shapes(li).insert(kdb.Box(1000, T.PSD_Y0 - T.GRID, 2000, T.PSD_Y0 + 400))
    assert template_problems(ly, c)
