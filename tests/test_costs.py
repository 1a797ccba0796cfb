"""The cost table (tests/costs.py): every test module has a gate kind, the
greatest costs come first whatever the order of the records, costs are summed
by kind and by cell, and a garbled record fails the reading; the reference run
(tests/reference_run.py) and the cost in RU: its unit, the calibration, the
budget's verdict on each side, its inputs pinned, a part that fails, and the
test run failing when the table or the reference run cannot be made."""
from __future__ import annotations

import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import costs
import reference_run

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


# --------------------------------------------------------------------------- reference units
def test_the_reference_unit_is_the_mean_copy_in_either_order():
    for before, after in (((9.0, 11.0), (13.0,)), ((13.0,), (11.0, 9.0))):
        ref = costs.ReferenceTimes(before, after)
        assert ref.unit == pytest.approx(11.0)
        assert (ref.least, ref.greatest) == (9.0, 13.0)


@pytest.mark.parametrize("before,after", [((), ()), ((), (9.0,)), ((0.0,), (9.0,)), ((9.0,), (-1.0,))])
def test_a_reference_without_positive_times_fails(before, after):
    with pytest.raises(ValueError):
        costs.ReferenceTimes(before, after).unit


def test_the_calibration_maps_its_own_run_onto_the_slow_machine():
    cal = costs.Calibration(commit="abc1234", ru=200.0, slow_cpu_s=4000.0, slow_2core_s=2000.0)
    assert cal.slow_cpu(200.0) == pytest.approx(4000.0)
    assert cal.slow_2core(100.0) == pytest.approx(1000.0)
    assert cal.ru_of_2core(1200.0) == pytest.approx(120.0)


@pytest.mark.parametrize("factor,met", [(0.95, True), (1.05, False)])
def test_the_budget_verdict_on_each_side(factor, met):
    assert costs.verdict(100.0 * factor, 100.0).startswith("met" if met else "NOT MET")


def _reference_lines(run_cpu: float) -> str:
    cal = costs.Calibration(commit="abc1234", ru=200.0, slow_cpu_s=4000.0, slow_2core_s=2000.0)
    return "\n".join(costs.reference_lines(costs.ReferenceTimes((10.0,), (10.0,)), run_cpu, cal))


def test_the_reference_lines_state_ru_the_slow_machine_and_the_budget():
    text = _reference_lines(1300.0)              # 130 RU, budget 1200 s there = 120 RU
    assert "1 RU = 10.00 CPU s here" in text and "this run: 1300 CPU s = 130 RU" in text
    assert "about 2600 CPU s, about 1300 s on 2 cores" in text
    assert "= 120 RU: NOT MET (130 RU, 1.08 times the budget)" in text
    assert "80 s on 2 cores there = 8.0 RU" in text
    assert "= 120 RU: met (110 RU)" in _reference_lines(1100.0)


DOCS = TESTS.parent / "docs" / "ci.md"


def test_the_budget_and_the_calibration_are_those_docs_ci_states():
    text = DOCS.read_text()
    assert "**20 minutes on 2 cores**" in text and costs.BUDGET_2CORE_S == 20 * 60
    assert "**80 s on 2 cores**" in text and costs.PER_CELL_2CORE_S == 80
    cal = costs.CALIBRATION
    row = next((ln for ln in text.splitlines() if ln.startswith("| calibration |")), None)
    assert row is not None, "docs/ci.md has no calibration row"
    cells_ = [c.strip() for c in row.strip("|").split("|")]
    assert cells_[1] == cal.commit
    assert float(cells_[2]) == cal.ru
    assert float(cells_[3]) == cal.slow_cpu_s and float(cells_[4]) == cal.slow_2core_s


# The reference run's inputs are fixed: an edit changes what 1 RU is and voids
# CALIBRATION, which must then be measured again (docs/ci.md, "The reference run").
# After the calibration ring.cir's three comment lines were reworded (its circuit
# and analysis unchanged); three measurements after it gave 9.07 to 9.28 CPU s a
# copy, within the spread of those before (9.16 to 9.34).
REFERENCE_INPUTS = {
    "liberty.tcl": "c475ff96496c5e25d7603a1314509e5c6d0e926e345d4314c0751cb124e09357",
    "regions.rb": "99f229242aa3c60fc1264648f983eb5814911b4761f3ecc714b87a012551f76b",
    "ring.cir": "ae96d91549775cefd38c870d75cb08991d76dd7b82078f5de74649c32ab1d8d1",
    "words.py": "35a40d9a6eb06f67e80964807c63ed2928dbd0be5126803436c039fe785a89af",
}


def test_the_reference_inputs_are_unchanged():
    d = TESTS / "cases" / "reference"
    got = {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(d.iterdir())}
    assert got == REFERENCE_INPUTS


def _fake_tool(tmp_path: Path, name: str, script: str) -> dict:
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    (bin_dir / name).write_text("#!/bin/sh\n" + script + "\n")
    (bin_dir / name).chmod(0o755)
    return {"PATH": f"{bin_dir}:{os.environ['PATH']}"}


@pytest.mark.parametrize("script,message", [
    ("exit 3", "exit 3"),                                      # the tool fails
    ("echo 'reference ring period 0.5'", "expected line"),     # it ends without its line
    ("echo 'condition met: stop'; echo 'reference ring period 6.2E-10'", "count limit"),
])
def test_a_reference_part_that_does_not_end_as_expected_fails(tmp_path, monkeypatch, script, message):
    for k, v in _fake_tool(tmp_path, "ngspice", script).items():
        monkeypatch.setenv(k, v)
    with pytest.raises(reference_run.ReferenceFailed, match=message):
        reference_run.measure(2, tmp_path / "work")


def test_a_missing_reference_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))                  # no tool at all
    with pytest.raises(reference_run.ReferenceFailed, match="not found"):
        reference_run.measure(1, tmp_path / "work")


# The plugin's own verdict: a pytest run of one passing test, in a folder of its own.
def _inner_pytest(tmp_path: Path, body: str, env_extra: dict) -> tuple[int, str]:
    (tmp_path / "conftest.py").write_text('pytest_plugins = ("costs",)\n')
    (tmp_path / "test_inner.py").write_text(body)
    env = {k: v for k, v in os.environ.items() if k not in (costs.ENV, costs.REFERENCE_ENV)}
    env.update(PYTHONPATH=str(TESTS), **env_extra)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def test_a_cost_table_that_cannot_be_made_fails_the_run(tmp_path):
    body = ("import os, pathlib\n"
            "def test_garble():\n"
            f"    pathlib.Path(os.environ['{costs.ENV}'], 'x.jsonl').write_text('not json\\n')\n")
    rc, out = _inner_pytest(tmp_path, body, {})
    assert rc != 0 and "cost table: FAILED" in out and "1 passed" in out


def test_without_the_reference_the_table_says_so_and_passes(tmp_path):
    rc, out = _inner_pytest(tmp_path, "def test_ok():\n    pass\n", {})
    assert rc == 0 and "reference run: not run" in out


def test_a_reference_run_that_fails_fails_the_run(tmp_path):
    rc, out = _inner_pytest(tmp_path, "def test_ok():\n    pass\n",
                            {**_fake_tool(tmp_path, "ngspice", "exit 3"), costs.REFERENCE_ENV: "1"})
    assert rc != 0 and "ReferenceFailed" in out
