"""The block gates' readers on small inputs, the SDC against docs/block.md, and the
design files.  No flow run here; tests/test_block_flow.py runs the flow."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from irtick import cells, corners, kit, paths
from irtick.block import checks, design_files, flow
from irtick.kit import MissingInput

CASES = paths.REPO / "tests" / "cases" / "block"
DOC = paths.REPO / "docs" / "block.md"


# --- the SDC and docs/block.md ------------------------------------------------------------

def doc_table(text: str) -> dict[str, str]:
    """key -> value of the table between <!-- sdc-table --> and <!-- /sdc-table -->."""
    m = re.search(r"<!-- sdc-table -->(.*?)<!-- /sdc-table -->", text, re.S)
    assert m, "docs/block.md has no sdc-table section"
    out: dict[str, str] = {}
    for line in m.group(1).strip().splitlines():
        cells_ = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells_) < 2 or cells_[0] in ("key", "") or set(cells_[0]) <= set("-: "):
            continue
        key = cells_[0].strip("`")
        assert key not in out, f"key {key} twice in docs/block.md"
        out[key] = cells_[1].strip("`")
    assert out, "empty sdc-table"
    return out


def _norm(value: str) -> tuple:
    out = []
    for tok in value.split():
        try:
            out.append(float(tok))
        except ValueError:
            out.append(tok)
    return tuple(out)


def compare(stated: dict[str, str], documented: dict[str, str]) -> list[str]:
    """Differences between the values the SDC and flow set and those the docs state."""
    diffs = []
    for key in sorted(set(stated) | set(documented)):
        if key not in documented:
            diffs.append(f"{key}: set to {stated[key]!r}, not in the docs")
        elif key not in stated:
            diffs.append(f"{key}: in the docs ({documented[key]!r}), not set")
        elif _norm(stated[key]) != _norm(documented[key]):
            diffs.append(f"{key}: set to {stated[key]!r}, docs say {documented[key]!r}")
    return diffs


def stated(sdc_text: str) -> dict[str, str]:
    return design_files.stated_values(design_files.parse_sdc(sdc_text),
                                      corners.CORNERS[flow.LIB_CORNER].lib_suffix, flow.RC_SOURCE)


def test_sdc_matches_docs():
    diffs = compare(stated(design_files.read(design_files.SDC)), doc_table(DOC.read_text()))
    assert not diffs, diffs


@pytest.mark.parametrize("side", ["sdc", "docs"])
@pytest.mark.parametrize("old,new", [
    ("-period 5.0 ", "-period 5.5 "),                       # clock period
    ("set_output_delay 1.0 ", "set_output_delay 1.2 "),     # IO delay
    ("set_max_transition 1.0 ", "set_max_transition 0.9 "),  # limit
])
def test_sdc_docs_compare_catches_one_changed_value(side, old, new):
    sdc = design_files.read(design_files.SDC)
    assert old in sdc
    doc = doc_table(DOC.read_text())
    if side == "sdc":
        diffs = compare(stated(sdc.replace(old, new)), doc)
    else:
        key = {"-period": "clock clk period", "set_output_delay": "output_delay q1 q2 q3 q4 q5 q6 q7 q8",
               "set_max_transition": "max_transition"}[old.split()[0]]
        changed = dict(doc)
        changed[key] = changed[key].replace(old.split()[1], new.split()[1], 1)
        assert changed != doc
        diffs = compare(stated(sdc), changed)
    assert len(diffs) == 1, diffs


def test_sdc_docs_compare_catches_a_derate_and_a_corner():
    sdc = design_files.read(design_files.SDC) + "\nset_timing_derate -late 1.05\n"
    diffs = compare(stated(sdc), doc_table(DOC.read_text()))
    assert [d for d in diffs if d.startswith("derates")], diffs
    values = design_files.stated_values(design_files.parse_sdc(design_files.read(design_files.SDC)),
                                        corners.CORNERS["ss"].lib_suffix, flow.RC_SOURCE)
    diffs = compare(values, doc_table(DOC.read_text()))
    assert [d for d in diffs if d.startswith("liberty corner")], diffs


@pytest.mark.parametrize("line", [
    "set_clock_latency 0.2 [get_clocks clk]",               # a command the reader does not know
    "create_clock -name clk -period [expr 2*2.5] [get_ports clk]",   # not a plain number
    "set_input_delay 1.0 -clock clk [all_inputs]",          # an object list it cannot read
])
def test_sdc_reader_refuses_what_it_cannot_read(line):
    with pytest.raises(design_files.DesignError):
        design_files.parse_sdc(design_files.read(design_files.SDC) + "\n" + line + "\n")


def test_sdc_without_clock_is_refused():
    with pytest.raises(design_files.DesignError):
        design_files.parse_sdc("current_design irt_blk\n")


def test_flow_config_leaves_rc_to_the_platform():
    """RC_SOURCE says the platform's RC files are used: the config must not set others."""
    text = design_files.read(design_files.CONFIG_TEMPLATE)
    for var in ("SET_RC_TCL", "RCX_RULES", "CORNERS", "SLOW_LIB_FILES", "LIB_FILES"):
        assert not re.search(rf"^\s*export\s+{var}\b", text, re.M), var
    platform = kit.flow_home() / "platforms" / flow.PLATFORM
    assert (platform / "setRC.tcl").is_file()
    assert re.search(r"RCX_RULES\s*=.*rcx_patterns\.rules", (platform / "config.mk").read_text())


# --- the design files ----------------------------------------------------------------------

def test_block_uses_every_irtick_cell():
    """The specification, section 'This is how we expect to use it': the block uses every cell."""
    used = set(flow.irtick_cells_in_design())
    assert used == set(cells.CELLS), f"cells not in the block: {sorted(set(cells.CELLS) - used)}"


def test_abutted_groups_name_irtick_instances():
    insts = design_files.instances(design_files.read(design_files.NETLIST))
    names = [n for _, group in design_files.ABUTTED_GROUPS for n in group]
    assert len(names) == len(set(names))
    assert all(insts.get(n) in cells.CELLS for n in names)
    assert {o for o, _ in design_files.ABUTTED_GROUPS} == {"R0", "MX"}
    assert all(len(g) >= 2 for _, g in design_files.ABUTTED_GROUPS)


def test_config_is_filled(tmp_path):
    v = flow.CellViews("irt_dly_1", tmp_path / "a.lef", tmp_path / "a.gds", tmp_path / "a.cdl",
                       tmp_path / "a.lib")
    config = flow.write_design(tmp_path / "design", [v], seed=7)
    text = config.read_text()
    assert not re.search(r"@[A-Z_]+@", text)
    assert re.search(r"^export OR_SEED = 7$", text, re.M)
    assert re.search(r"^export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2$", text, re.M)
    assert f"ADDITIONAL_TYP_LIBS = {tmp_path / 'a.lib'}" in text
    assert (tmp_path / "design" / "groups.tcl").read_text().count("dly") == 6


def test_config_template_with_a_lost_field_is_refused(tmp_path, monkeypatch):
    original = design_files.read

    def read(name):
        text = original(name)
        return text.replace("@OR_SEED@", "") if name == design_files.CONFIG_TEMPLATE else text

    monkeypatch.setattr(design_files, "read", read)
    v = flow.CellViews("irt_dly_1", *(tmp_path / f"a.{e}" for e in ("lef", "gds", "cdl", "lib")))
    with pytest.raises(design_files.DesignError):
        flow.write_design(tmp_path / "design", [v])


def test_work_folder_inside_flow_home_is_refused(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("")
    with pytest.raises(flow.FlowFailed):
        flow.run_orfs(kit.flow_home() / "irtick_block_work", config, 1)


def test_missing_cell_view_is_missing_input(tmp_path):
    with pytest.raises(MissingInput):
        flow.cell_views(["irt_dly_1"], build_dir=tmp_path)


@pytest.mark.parametrize("value", ["0", "-2", "four"])
def test_bad_core_count_is_refused(monkeypatch, value):
    monkeypatch.setenv(flow.NUM_CORES_ENV, value)
    with pytest.raises(ValueError):
        flow.num_cores()


def test_core_count_default(monkeypatch):
    monkeypatch.delenv(flow.NUM_CORES_ENV, raising=False)
    assert flow.num_cores() == flow.DEFAULT_NUM_CORES == 4


# --- worst slack --------------------------------------------------------------------------------

@pytest.mark.parametrize("slacks", [[2.75, 0.37], [0.37, 2.75]])
def test_worst_slack_is_the_least_in_either_order(slacks):
    assert checks.worst_slack(slacks) == 0.37


def test_worst_slack_of_nothing_is_refused():
    with pytest.raises(MissingInput):
        checks.worst_slack([])


def _metrics(tmp_path, **override):
    data = {key: 1.0 for key in checks.FIGURE_KEYS.values()}
    data.update(override)
    p = tmp_path / "6_report.json"
    p.write_text(json.dumps(data))
    return p


@pytest.mark.parametrize("setup,hold", [(2.5, -0.1), (-0.1, 2.5)])
def test_figures_worst_slack_in_either_order(tmp_path, setup, hold):
    p = _metrics(tmp_path, **{"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})
    assert checks.figures(p)["worst_slack_ns"] == -0.1


def test_figures_with_a_missing_metric_fail(tmp_path):
    p = _metrics(tmp_path)
    data = json.loads(p.read_text())
    del data["finish__timing__hold__ws"]
    p.write_text(json.dumps(data))
    with pytest.raises(MissingInput):
        checks.figures(p)


def test_figures_without_report_fail(tmp_path):
    with pytest.raises(MissingInput):
        checks.figures(tmp_path / "6_report.json")


# --- the router's verdict --------------------------------------------------------------------------

@pytest.fixture
def router_dir(tmp_path) -> Path:
    d = tmp_path / "router"
    shutil.copytree(CASES / "router_ok", d)
    # stored as .txt: the repository ignores *.log files
    (d / "5_2_route.log.txt").rename(d / "5_2_route.log")
    return d


def _router(d: Path) -> checks.RouterResult:
    return checks.router_result(d / "5_2_route.log", d / "5_2_route.json", d / "5_route_drc.rpt")


def test_router_clean_case(router_dir):
    r = _router(router_dir)
    assert r.clean and r.violations == 0


def test_router_one_violation_is_not_clean(router_dir):
    log = router_dir / "5_2_route.log"
    log.write_text(log.read_text().replace("Number of violations = 0.", "Number of violations = 1."))
    metrics = router_dir / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 0',
                                                   '"detailedroute__route__drc_errors": 1'))
    shutil.copy(CASES / "router_one.rpt", router_dir / "5_route_drc.rpt")
    r = _router(router_dir)
    assert r.violations == 1 and not r.clean


@pytest.mark.parametrize("damage", ["no_end_line", "no_count", "no_metric", "metric_not_json",
                                    "report_garbled", "counts_disagree", "log_missing",
                                    "report_missing", "metrics_missing"])
def test_router_damaged_input_fails(router_dir, damage):
    log, metrics, rpt = (router_dir / n for n in ("5_2_route.log", "5_2_route.json", "5_route_drc.rpt"))
    if damage == "no_end_line":
        log.write_text(log.read_text().replace("Complete detail routing.", "Detail routing stopped."))
    elif damage == "no_count":
        log.write_text("\n".join(l for l in log.read_text().splitlines() if "DRT-0199" not in l))
    elif damage == "no_metric":
        metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 4}')
    elif damage == "metric_not_json":
        metrics.write_text("detailedroute__route__drc_errors 0")
    elif damage == "report_garbled":
        rpt.write_text("\x00\x13 truncated\n")
    elif damage == "counts_disagree":
        metrics.write_text('{"detailedroute__route__drc_errors": 2}')
    else:
        {"log_missing": log, "report_missing": rpt, "metrics_missing": metrics}[damage].unlink()
    with pytest.raises(MissingInput):
        _router(router_dir)


# --- the routed netlist ---------------------------------------------------------------------------

def _masters(tmp_path) -> list[Path]:
    own = tmp_path / "irt_dly_1.cdl"
    own.write_text(cells.schematic("irt_dly_1"))
    return [kit.stdcell("cdl"), own]


def test_netlist_bias_ok(tmp_path):
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", _masters(tmp_path), "blk", {"irt_dly_1": 2})
    assert r.ok, r.problems
    assert r.bias_loads == ["dly0/BIAS", "dly1/BIAS"]
    assert r.masters == {"sg13g2_dfrbp_1": 2, "irt_dly_1": 2}


def test_netlist_bias_buffer_is_caught(tmp_path):
    r = checks.check_netlist(CASES / "netlist" / "bias_buffered.cdl", _masters(tmp_path), "blk",
                             {"irt_dly_1": 2})
    assert not r.ok
    assert any("BIAS" in p for p in r.problems)


@pytest.mark.parametrize("expected", [{"irt_dly_1": 1}, {"irt_dly_1": 3}])
def test_netlist_wrong_stage_count_is_caught(tmp_path, expected):
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", _masters(tmp_path), "blk", expected)
    assert not r.ok


def test_netlist_missing_cell_cdl_fails(tmp_path):
    with pytest.raises(MissingInput):
        checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", [kit.stdcell("cdl"), tmp_path / "irt_dly_1.cdl"],
                             "blk", {"irt_dly_1": 2})


def test_netlist_master_without_cdl_is_caught():
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", [kit.stdcell("cdl")], "blk", {"irt_dly_1": 2})
    assert not r.ok


def test_open_cell_pins(tmp_path):
    masters = _masters(tmp_path)
    assert checks.open_cell_pins(CASES / "netlist" / "bias_ok.cdl", masters, "blk") == {("sg13g2_dfrbp_1", "Q_N")}
    # the same '_unconnected_' name on two pins is a connection, not an open pin
    shared = tmp_path / "shared.cdl"
    shared.write_text((CASES / "netlist" / "bias_ok.cdl").read_text().replace("_unconnected_1", "_unconnected_0"))
    assert checks.open_cell_pins(shared, masters, "blk") == set()


# --- abutment ---------------------------------------------------------------------------------------

def _def(comps: list[tuple[str, int, int, str]]) -> str:
    lines = ["VERSION 5.8 ;", "DESIGN blk ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(comps)} ;"]
    lines += [f"    - {n} irt_dly_1 + FIXED ( {x} {y} ) {o} ;" for n, x, y, o in comps]
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


GROUPS = (("R0", ("a", "b", "c")), ("MX", ("d", "e")))
WIDTH = {"irt_dly_1": 5.28}
GOOD = [("a", 10000, 3780, "N"), ("b", 15280, 3780, "N"), ("c", 20560, 3780, "N"),
        ("d", 10000, 7560, "FS"), ("e", 15280, 7560, "FS")]


def test_abutment_ok(tmp_path):
    p = tmp_path / "ok.def"
    p.write_text(_def(GOOD))
    assert checks.check_abutment(p, GROUPS, WIDTH) == []


@pytest.mark.parametrize("index,change", [
    (1, (15760, 3780, "N")),     # one site of gap after the first cell
    (2, (20555, 3780, "N")),     # overlapping by one grid
    (4, (15280, 11340, "FS")),   # next row up
    (4, (15280, 7560, "N")),     # unflipped in a flipped group
])
def test_abutment_one_cell_off_is_caught(tmp_path, index, change):
    comps = list(GOOD)
    comps[index] = (comps[index][0], *change)
    p = tmp_path / "bad.def"
    p.write_text(_def(comps))
    problems = checks.check_abutment(p, GROUPS, WIDTH)
    assert problems and any(comps[index][0] in q for q in problems), problems


def test_abutment_missing_def_fails(tmp_path):
    with pytest.raises(MissingInput):
        checks.check_abutment(tmp_path / "none.def", GROUPS, WIDTH)


def test_abutment_def_without_units_fails(tmp_path):
    p = tmp_path / "nounits.def"
    p.write_text(_def(GOOD).replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
    with pytest.raises(MissingInput):
        checks.check_abutment(p, GROUPS, WIDTH)


# --- labels -------------------------------------------------------------------------------------------

def test_unlabelled_ports():
    labels = {"clk": {(10, 25)}, "q1": {(30, 2)}, "BIAS": {(10, 25), (10, 2)}}
    assert checks.unlabelled_ports(labels, ["clk", "q1", "BIAS", "start"]) == ["q1", "start"]


def test_top_labels_read(tmp_path):
    import klayout.db as kdb

    ly = kdb.Layout()
    top = ly.create_cell("blk")
    top.shapes(ly.layer(10, 25)).insert(kdb.Text("clk", kdb.Trans(0, 0)))
    top.shapes(ly.layer(30, 2)).insert(kdb.Box(0, 0, 10, 10))
    gds = tmp_path / "blk.gds"
    ly.write(str(gds))
    assert checks.top_labels(gds, "blk") == {"clk": {(10, 25)}}
    with pytest.raises(MissingInput):
        checks.top_labels(gds, "other")
    with pytest.raises(MissingInput):
        checks.top_labels(tmp_path / "none.gds", "blk")


# --- the flow run itself ----------------------------------------------------------------------------

class _Done:
    def __init__(self, rc):
        self.returncode = rc


@pytest.mark.parametrize("rc", [0, 2])
def test_flow_without_final_gds_fails(tmp_path, monkeypatch, rc):
    """make ending with an error, or ending without 6_final.gds, is a failed flow."""
    monkeypatch.setattr(flow.subprocess, "run", lambda *a, **k: _Done(rc))
    config = tmp_path / "config.mk"
    config.write_text("")
    with pytest.raises(flow.FlowFailed):
        flow.run_orfs(tmp_path, config, 1)


def test_flow_time_out_fails(tmp_path, monkeypatch):
    import subprocess

    def late(*a, **k):
        raise subprocess.TimeoutExpired("make", flow.FLOW_TIMEOUT_S)

    monkeypatch.setattr(flow.subprocess, "run", late)
    config = tmp_path / "config.mk"
    config.write_text("")
    with pytest.raises(flow.FlowFailed):
        flow.run_orfs(tmp_path, config, 1)


def _result(tmp_path, router=0, drc_counts=None, lvs_match=True) -> flow.BlockResult:
    from irtick.signoff import drc as kit_drc
    from irtick.signoff import lvs as kit_lvs

    figs = {name: 1.0 for name in checks.FIGURE_KEYS}
    figs["worst_slack_ns"] = 1.0
    return flow.BlockResult(
        out_dir=tmp_path, gds=tmp_path / "6_final.gds", figures=figs,
        router=checks.RouterResult(router, router, router),
        drc=kit_drc.DrcResult("irt_blk", drc_counts or {"M2.b": 0}, 862),
        lvs=kit_lvs.LvsResult("irt_blk", lvs_match, [] if lvs_match else ["net x: Mismatch"]),
        lvs_unconnected_pins=[], netlist=checks.NetlistCheck({"irt_dly_1": 8}, [], ()),
        abutment=[], unlabelled=[], seconds={"flow": 1.0}, info={
            "date": "d", "command": "c", "num_cores": "4", "or_seed": "42", "openroad": "o", "klayout": "k"})


@pytest.mark.parametrize("kind", ["router", "drc", "lvs"])
def test_run_raises_when_one_gate_fails(tmp_path, monkeypatch, kind):
    bad = {"router": dict(router=1), "drc": dict(drc_counts={"M2.b": 1}), "lvs": dict(lvs_match=False)}[kind]
    monkeypatch.setattr(flow, "run_flow", lambda out, **k: _result(tmp_path, **bad))
    with pytest.raises(flow.GateFailed):
        flow.run(tmp_path)
    text = (tmp_path / "block_report.md").read_text()
    assert "FAIL" in text
    assert json.loads((tmp_path / "block_report.json").read_text())["passed"] is False


def test_run_returns_the_report_when_all_gates_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run_flow", lambda out, **k: _result(tmp_path))
    report = flow.run(tmp_path)
    assert report == tmp_path / "block_report.md"
    assert "FAIL" not in report.read_text()
