"""The cost table (tests/costs.py): every test module has a gate kind, the
greatest costs come first whatever the order of the records, costs are summed
by kind and by cell, and a garbled record fails the reading."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

import costs

TESTS = Path(__file__).parent


def test_every_test_module_has_a_gate_kind():
    loose = [p.name for p in sorted(TESTS.glob("test_*.py")) if costs.kind_of(p.name) is None]
    assert loose == []


def test_an_unknown_module_has_no_kind():
    assert costs.kind_of("test_nokit_thing.py") is None


@pytest.mark.parametrize("text,cell", [
    ("tests/test_drc.py::test_lone_cell_is_clean[irt_dly_1]", "irt_dly_1"),
    ("regen-irt_dly_2-bias0.55", "irt_dly_2"),
    ("tests/test_drc.py::test_pair[irt_dly_1-irt_dly_2]", costs.NO_CELL),
    ("tests/test_template.py::test_rails", costs.NO_CELL),
    ("pex-irt_dly_10", costs.NO_CELL),
])
def test_a_cost_goes_to_the_one_cell_it_names(text, cell):
    assert costs.cell_of(text, ("irt_dly_1", "irt_dly_2")) == cell


def _c(name: str, cpu: float, kind: str = "DRC", cell: str = "irt_dly_1") -> costs.Cost:
    return costs.Cost(name, kind, cell, cpu, cpu, False)


@pytest.mark.parametrize("order", [1, -1])
def test_the_most_expensive_come_first_in_either_order(order):
    cs = [_c("cheap", 1.0), _c("dear", 9.0), _c("middle", 5.0)][::order]
    assert [c.name for c in costs.most_expensive(cs, 2)] == ["dear", "middle"]


@pytest.mark.parametrize("order", [1, -1])
def test_totals_by_kind_and_cell_greatest_first(order):
    cs = [_c("a", 1.0, "DRC", "irt_dly_1"), _c("b", 2.0, "LVS", "irt_dly_2"),
          _c("c", 4.0, "DRC", "irt_dly_2")][::order]
    assert costs.totals(cs, "kind") == [("DRC", 5.0), ("LVS", 2.0)]
    assert costs.totals(cs, "cell") == [("irt_dly_2", 6.0), ("irt_dly_1", 1.0)]


def test_a_heavy_result_leaves_the_test_that_made_it(tmp_path):
    tid = "tests/test_char_regen.py::test_x[irt_dly_1]"
    (tmp_path / "1.jsonl").write_text(
        json.dumps({"test": tid, "cpu": 30.0, "wall": 31.0}) + "\n"
        + json.dumps({"shared": "regen-irt_dly_1", "test": tid, "cpu": 25.0, "wall": 26.0}) + "\n")
    got = {c.name: c for c in costs.read(tmp_path)}
    assert got[tid].cpu == pytest.approx(5.0) and not got[tid].shared
    assert got["regen-irt_dly_1"].cpu == 25.0 and got["regen-irt_dly_1"].kind == "characterisation"


@pytest.mark.parametrize("line", ['{"test": "x", "cpu": "many", "wall": 1}', '{"test": "x"}', "not json"])
def test_a_garbled_record_fails(tmp_path, line):
    (tmp_path / "1.jsonl").write_text(line + "\n")
    with pytest.raises(ValueError):
        costs.read(tmp_path)
