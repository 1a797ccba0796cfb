"""Our layer map and drawn rule values against the kit's own files."""
from __future__ import annotations

import json
import re

import pytest

from irtick import kit, rules
from irtick.kit import MissingInput
from irtick.layers import LAYERS


def kit_lyp_layers() -> dict[str, tuple[int, int]]:
    text = kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = src.split("/")
        out[name] = (int(layer), int(datatype))
    return out


def lyp_name(ours: str) -> str:
    base, _, purpose = ours.partition(".")
    return f"{base}.{purpose or 'drawing'}" if base != "prBoundary" else "prBoundary.boundary"


def test_layer_map_equals_the_kit_layer_file():
    kit_layers = kit_lyp_layers()
    assert len(kit_layers) > 50
    wrong = {n: (v, kit_layers.get(lyp_name(n))) for n, v in LAYERS.items() if kit_layers.get(lyp_name(n)) != v}
    assert not wrong


def test_layer_map_equals_ihp_gdsfactory():
    import ihp  # ihp-gdsfactory: its layer map (its cells are never used)
    wrong = {}
    for name, v in LAYERS.items():
        base, _, purpose = name.partition(".")
        attr = {"": f"{base}drawing", "pin": f"{base}pin", "text": f"{base}text"}[purpose]
        if base == "prBoundary":
            attr = "prBoundaryboundary"
        got = getattr(ihp.LAYER, attr, None)
        if got is None or tuple(got) != v:
            wrong[name] = (v, got)
    assert not wrong


def test_drawn_rule_values_equal_the_kit_rule_table():
    table = json.loads(kit.kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    rule = table["drc_rules"]
    wrong = {k: (v, rule.get(rules.kit_key(k))) for k, v in rules.drawn_rules().items()
             if rule.get(rules.kit_key(k)) is None or round(rule[rules.kit_key(k)] * 1000) != v}
    assert not wrong


def test_a_kit_that_is_not_there_fails():
    with pytest.raises(MissingInput):
        kit.kit_dir("nokit")


def test_a_missing_kit_file_fails():
    with pytest.raises(MissingInput):
        kit.kit_file("libs.ref/sg13g2_stdcell/gds/nokit.gds")
