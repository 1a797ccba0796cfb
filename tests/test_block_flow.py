"""The routed block: the OpenROAD flow runs once per session (build/test-block/),
then each gate is checked, and copies of each gate's input are damaged.

All tests here share one xdist group so that one worker runs the flow once.
"""
from __future__ import annotations

import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from irtick import cells, kit, paths
from irtick.block import checks, design_files, flow, placement
from irtick.kit import MissingInput
from irtick.signoff import drc as kit_drc
from irtick.signoff import lvs as kit_lvs

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("block")]

OUT = paths.BUILD / "test-block"
DOC = paths.REPO / "docs" / "block.md"
TOP = design_files.DESIGN_NAME


@pytest.fixture(scope="session")
def block() -> flow.BlockResult:
    result = flow.run_flow(OUT)
    flow.write_report(result)
    return result


def lvs_dir(block: flow.BlockResult) -> Path:
    return block.out_dir / "lvs"


def open_pins(block: flow.BlockResult) -> set[tuple[str, str]]:
    return checks.open_cell_pins(lvs_dir(block) / f"{TOP}.cdl",
                                 [kit.stdcell("cdl"), *(v.cdl for v in flow.cell_views(sorted(cells.CELLS)))], TOP)


def final_def(block: flow.BlockResult) -> Path:
    return flow.results_dir(block.out_dir / "work") / "6_final.def"


# --- the gates ------------------------------------------------------------------------------

def test_router_has_no_violations(block):
    assert block.router.violations == 0
    assert block.router.clean


def test_kit_drc_is_clean(block):
    assert block.drc.categories >= kit_drc.MIN_CATEGORIES
    assert block.drc.clean, block.drc.violated()


def test_kit_lvs_matches(block):
    assert block.lvs.log_says_match
    assert block.lvs.match, block.lvs.problems


def test_lvs_set_apart_only_open_pins(block):
    """Each LVS entry set apart is a cell pin left open on every instance."""
    pins = open_pins(block)
    for entry in block.lvs_unconnected_pins:
        m = re.fullmatch(r"pin (\S+)/\S+ \(none\)/(\S+): names differ", entry)
        assert m, entry
        assert (m.group(1).lower(), m.group(2).upper()) in pins, entry


def test_netlist_holds_the_stages_and_bias(block):
    """BIAS is no port: the two irt_rbias instances drive it in parallel, and it reaches
    the BIAS pin of every irtick instance (the generators' outputs included) and
    nothing else."""
    assert block.netlist.ok, block.netlist.problems
    expected = flow.irtick_cells_in_design()
    assert {m: block.netlist.masters.get(m, 0) for m in expected} == expected
    instances = design_files.instances(design_files.read(design_files.NETLIST))
    own = [n for n, m in instances.items() if m in cells.CELLS]
    generators = [n for n, m in instances.items() if m == checks.BIAS_DRIVER]
    assert len(generators) == 2, generators
    assert block.netlist.bias_drivers == sorted(f"{g}/BIAS" for g in generators)
    assert block.netlist.bias_pins == sorted(f"{n}/BIAS" for n in own)
    assert "BIAS" not in design_files.ports(design_files.read(design_files.NETLIST))
    top_ports = checks.subckts((lvs_dir(block) / f"{TOP}.cdl").read_text())[TOP][0]
    assert "BIAS" not in top_ports, top_ports


def _subckt_lines(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.S | re.M | re.I)
    assert m, f"no .SUBCKT {name}"
    return m.group(0).splitlines()


def test_lvs_netlist_carries_the_generator_resistors(block):
    """The LVS netlist holds irt_rbias's subcircuit with the rhigh resistors of its CDL."""
    in_cdl = [l for l in _subckt_lines(cells.schematic(checks.BIAS_DRIVER), checks.BIAS_DRIVER)
             if l.upper().startswith("R") and " rhigh " in l]
    assert len(in_cdl) == 9, in_cdl
    text = (lvs_dir(block) / f"{TOP}_lvs.cdl").read_text()
    used = [l for l in _subckt_lines(text, checks.BIAS_DRIVER) if l.upper().startswith("R") and " rhigh " in l]
    assert used == in_cdl


def test_lvs_compares_the_generator_resistors(block):
    """In the block's lvsdb, irt_rbias's circuit pairs with its schematic, and the
    schematic's rhigh devices (the deck joins series segments) each pair with a
    layout rhigh as a Match."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvs_dir(block) / "run" / "6_final.lvsdb"))
    xref = lvs.xref()
    pairs = [cp for cp in xref.each_circuit_pair()
             if cp.first() is not None and cp.first().name.lower() == checks.BIAS_DRIVER]
    assert len(pairs) == 1 and pairs[0].second() is not None
    assert pairs[0].status() == kdb.NetlistCrossReference.Match
    res = [dp for dp in xref.each_device_pair(pairs[0])
           if dp.second() is not None and dp.second().device_class().name.lower() == "rhigh"]
    assert res, "no rhigh device in irt_rbias's schematic circuit"
    for dp in res:
        assert dp.first() is not None and dp.first().device_class().name.lower() == "rhigh"
        assert dp.status() == kdb.NetlistCrossReference.Match


def test_forced_cases_as_stated(block):
    """Each forced edge is a shared edge of 6_final.def, on a Metal2 track where stated."""
    assert block.forced == []
    found = {(a.left, a.right): a for a in block.abutments}
    for e in block.forced_edges:
        a = found.get((e.left, e.right))
        assert a is not None, (e.left, e.right)
        assert a.x == e.x and a.on_track == (e.kind == design_files.ON), (a, e)
    assert {e.kind for e in block.forced_edges} == {design_files.ON, design_files.OFF}


def test_other_irtick_cells_were_placed_by_the_flow(block):
    """Every irtick instance outside the forced cases is PLACED (not FIXED) in 6_final.def."""
    _, comps = checks.def_components(final_def(block).read_text())
    forced = set(design_files.forced_instances())
    free = {n: c for n, c in comps.items() if c[0] in cells.CELLS and n not in forced}
    assert len(free) >= 16
    assert {c[1] for c in free.values()} == {"PLACED"}
    assert {c[0] for c in free.values()} == set(cells.CELLS)


def test_fill_is_the_platforms(block):
    """The platform's FILL_CELLS apply: fill and decap cells both sit in the block."""
    masters = set(block.fill_masters)
    assert any(m.startswith("sg13g2_decap_") for m in masters), masters
    assert any(m.startswith("sg13g2_fill_") for m in masters), masters


def test_top_ports_labelled(block):
    assert block.unlabelled == []


def test_gates_all_pass(block):
    assert block.passed, block.gates()


def test_flow_wrote_back_our_constraints(block):
    """The SDC that OpenSTA wrote after the flow (6_final.sdc) carries our values."""
    ours = design_files.parse_sdc(design_files.read(design_files.SDC))
    text = (flow.results_dir(block.out_dir / "work") / "6_final.sdc").read_text()
    text = text.replace("\\\n", " ")
    (period, port), = ours.clocks.values()
    m = re.search(r"create_clock -name clk -period (\S+) \[get_ports \{clk\}\]", text)
    assert m and float(m.group(1)) == period
    m = re.search(r"set_clock_uncertainty (\S+) clk", text)
    assert m and float(m.group(1)) == ours.uncertainty["clk"]
    for cmd, table in (("set_input_delay", ours.input_delay), ("set_output_delay", ours.output_delay)):
        for p, (value, clock) in table.items():
            m = re.search(rf"{cmd} (\S+) -clock \[get_clocks \{{{clock}\}}\] -add_delay \[get_ports \{{{p}\}}\]", text)
            assert m and float(m.group(1)) == value, (cmd, p)
    for p, value in ours.load.items():
        m = re.search(rf"set_load -pin_load (\S+) \[get_ports \{{{p}\}}\]", text)
        assert m and float(m.group(1)) == value, p
    m = re.search(r"set_max_transition (\S+) \[current_design\]", text)
    assert m and float(m.group(1)) == ours.max_transition
    m = re.search(r"set_max_fanout (\S+) \[current_design\]", text)
    assert m and float(m.group(1)) == ours.max_fanout
    assert not ours.false_from and "set_false_path" not in text
    assert "set_timing_derate" not in text


def test_report_files(block):
    md = flow.write_report(block)
    text = md.read_text()
    assert f"| router violations | {block.router.violations} |" in text
    assert f"| kit DRC items | {block.drc.total} " in text
    assert "| kit LVS | netlists match |" in text
    assert "FAIL" not in text
    assert (block.out_dir / "block_report.json").is_file()


def _doc_results() -> dict[str, str]:
    m = re.search(r"<!-- results -->(.*?)<!-- /results -->", DOC.read_text(), re.S)
    assert m, "docs/block.md has no results section"
    rows = {}
    for line in m.group(1).splitlines():
        parts = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(parts) == 2:
            rows[parts[0]] = parts[1]
    return rows


def test_docs_state_this_runs_figures(block):
    """docs/block.md's results were made by a run that gives the same counts and verdicts."""
    rows = _doc_results()
    f = block.figures
    assert rows.get("cells (without fill)") == f"{f['cells']:.0f}"
    assert rows.get("irtick cells") == str(sum(block.netlist.masters.get(m, 0) for m in cells.CELLS))
    assert rows.get("router violations") == str(block.router.violations)
    assert rows.get("kit DRC items", "").split()[0] == str(block.drc.total)
    assert rows.get("kit LVS") == ("netlists match" if block.lvs.match else "NO MATCH")
    on = sum(e.kind == design_files.ON for e in block.forced_edges)
    assert rows.get("forced edges / on a Metal2 track") == f"{len(block.forced_edges)} / {on}"
    stated = float(rows["worst slack"].split()[0])
    assert abs(stated - f["worst_slack_ns"]) <= 0.05, (stated, f["worst_slack_ns"])


# --- damaged inputs: each must raise or give a failing verdict ----------------------------------

def test_drc_without_gds_fails(tmp_path):
    with pytest.raises(MissingInput):
        kit_drc.run(tmp_path / "6_final.gds", TOP, tmp_path / "drc")


def test_drc_on_cut_gds_fails(block, tmp_path):
    cut = tmp_path / "6_final.gds"
    cut.write_bytes(block.gds.read_bytes()[:4096])
    with pytest.raises(MissingInput):
        kit_drc.run(cut, TOP, tmp_path / "drc")


def _dly_origin(block, name: str) -> tuple[int, int]:
    units, comps = checks.def_components((flow.results_dir(block.out_dir / "work") / "6_final.def").read_text())
    assert units == 1000
    _, _, x, y, orient = comps[name]
    assert orient == "N"
    return x, y


def test_drc_finds_one_planted_metal2_shape(block, tmp_path):
    """A 0.3 x 0.3 um Metal2 square 0.1 um above dly0's bias track (M2 spacing is
    larger): the kit's full deck must report it."""
    x, y = _dly_origin(block, "dly0")
    ly = kdb.Layout()
    ly.read(str(block.gds))
    top = ly.cell(TOP)
    bias_top = y + 1480
    top.shapes(ly.layer(10, 0)).insert(kdb.Box(x + 2000, bias_top + 100, x + 2300, bias_top + 400))
    damaged = tmp_path / "6_final.gds"
    ly.write(str(damaged))
    result = kit_drc.run(damaged, TOP, tmp_path / "drc")
    assert not result.clean
    assert any(r.startswith("M2") for r in result.violated()), result.violated()


def _lvs_netlist(block, tmp_path, edit) -> Path:
    text = (lvs_dir(block) / f"{TOP}_lvs.cdl").read_text()
    new = edit(text)
    assert new != text
    p = tmp_path / "damaged_lvs.cdl"
    p.write_text(new)
    return p


def test_lvs_fails_with_two_stage_nets_swapped(block, tmp_path):
    netlist = _lvs_netlist(block, tmp_path, lambda t: t.replace("Xdly2 l2 BIAS l3 ", "Xdly2 l3 BIAS l2 "))
    result, _ = flow.lvs_compare(block.gds, netlist, tmp_path / "lvs", open_pins(block))
    assert not result.match


def test_lvs_fails_with_stage_on_another_bias(block, tmp_path):
    """dly5's BIAS pin on a net of its own in the netlist: the layout joins it to BIAS."""
    netlist = _lvs_netlist(block, tmp_path, lambda t: t.replace("Xdly5 l5 BIAS l6 ", "Xdly5 l5 BIAS5 l6 "))
    result, _ = flow.lvs_compare(block.gds, netlist, tmp_path / "lvs", open_pins(block))
    assert not result.match


def test_lvs_fails_with_the_generator_on_a_net_of_its_own(block, tmp_path):
    """irt_rbias's BIAS output on a net of its own in the netlist: the layout joins it to BIAS."""
    netlist = _lvs_netlist(block, tmp_path, lambda t: t.replace("Xrbias BIAS VDD VSS ", "Xrbias BIAS0 VDD VSS "))
    result, _ = flow.lvs_compare(block.gds, netlist, tmp_path / "lvs", open_pins(block))
    assert not result.match


def test_lvs_fails_with_a_generator_resistor_lengthened(block, tmp_path):
    """R5 of irt_rbias (MID to VSS) twice as long in the LVS netlist: the resistors are compared."""
    netlist = _lvs_netlist(block, tmp_path, lambda t: re.sub(r"^(R5 MID D5R VSS rhigh w=0\.5u) l=2u",
                                                              r"\1 l=4u", t, flags=re.M))
    result, _ = flow.lvs_compare(block.gds, netlist, tmp_path / "lvs", open_pins(block))
    assert not result.match


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_lvs_without_cell_cdl_fails(block, tmp_path, cell):
    """The LVS netlist without one irtick cell's subcircuit must not match."""
    def drop(text: str) -> str:
        return re.sub(rf"^\.SUBCKT {cell} .*?^\.ENDS\s*$", "", text, flags=re.S | re.M)

    netlist = _lvs_netlist(block, tmp_path, drop)
    try:
        result, _ = flow.lvs_compare(block.gds, netlist, tmp_path / "lvs", open_pins(block))
    except MissingInput:
        return
    assert not result.match


def test_write_netlist_without_cell_cdl_fails(block, tmp_path):
    with pytest.raises(MissingInput):
        flow.write_netlist(flow.results_dir(block.out_dir / "work") / "6_final.odb",
                           [kit.stdcell("cdl"), tmp_path / "irt_dly_1.cdl"], tmp_path / "lvs")


@pytest.mark.parametrize("missing", ["gds", "netlist"])
def test_lvs_without_input_fails(block, tmp_path, missing):
    gds = tmp_path / "6_final.gds" if missing == "gds" else block.gds
    netlist = tmp_path / "none.cdl" if missing == "netlist" else lvs_dir(block) / f"{TOP}_lvs.cdl"
    with pytest.raises(MissingInput):
        flow.lvs_compare(gds, netlist, tmp_path / "lvs", set())


@pytest.fixture
def lvs_copy(block, tmp_path) -> Path:
    d = tmp_path / "run"
    shutil.copytree(lvs_dir(block) / "run", d)
    return d


@pytest.mark.parametrize("damage", ["no_verdict", "both_verdicts", "log_missing", "lvsdb_missing",
                                    "lvsdb_cut", "lvsdb_no_xref", "no_switch_line"])
def test_lvs_damaged_verdict_fails(block, lvs_copy, damage):
    log, db = lvs_copy / "6_final.log", lvs_copy / "6_final.lvsdb"
    text = log.read_text()
    assert kit_lvs.LOG_MATCH in text
    if damage == "no_verdict":
        log.write_text(text.replace(kit_lvs.LOG_MATCH, "INFO : compare finished."))
    elif damage == "both_verdicts":
        log.write_text(text + "\nERROR : Netlists don't match\n")
    elif damage == "log_missing":
        log.unlink()
    elif damage == "lvsdb_missing":
        db.unlink()
    elif damage == "no_switch_line":
        log.write_text("\n".join(l for l in text.splitlines() if "IGNORE_TOP_PORTS_MISMATCH" not in l))
    elif damage == "lvsdb_cut":
        db.write_text(db.read_text()[: len(db.read_text()) // 3])
    else:   # the lvsdb without its cross-reference section
        body = db.read_text()
        i = body.find("\nZ(")
        assert i > 0, "lvsdb without a Z( cross-reference section"
        db.write_text(body[:i] + "\n)\n")
    try:
        result, _ = flow.lvs_verdict(lvs_copy, "6_final", open_pins(block))
    except MissingInput:
        return
    assert not result.match, damage


def test_lvs_log_saying_mismatch_fails(block, lvs_copy):
    log = lvs_copy / "6_final.log"
    log.write_text(log.read_text().replace(kit_lvs.LOG_MATCH, "ERROR : Netlists don't match"))
    result, _ = flow.lvs_verdict(lvs_copy, "6_final", open_pins(block))
    assert not result.match


def test_lvs_log_with_loosened_compare_fails(block, lvs_copy):
    log = lvs_copy / "6_final.log"
    log.write_text(log.read_text().replace("Selected IGNORE_TOP_PORTS_MISMATCH option: ",
                                           "Selected IGNORE_TOP_PORTS_MISMATCH option: true"))
    result, _ = flow.lvs_verdict(lvs_copy, "6_final", open_pins(block))
    assert not result.match


def test_lvs_open_pin_not_open_in_netlist_is_a_problem(block, lvs_copy):
    """Without the netlist's word that Q_N is open everywhere, the entry stays a problem."""
    result, set_apart = flow.lvs_verdict(lvs_copy, "6_final", set())
    assert set_apart == []
    assert not result.match


@pytest.fixture
def drc_copy(block, tmp_path) -> Path:
    d = tmp_path / "drc"
    shutil.copytree(block.out_dir / "drc", d)
    return d


@pytest.mark.parametrize("damage", ["no_verdict", "claims_violation", "log_missing", "report_missing",
                                    "report_cut", "report_few_categories"])
def test_drc_damaged_verdict_fails(drc_copy, damage):
    log = drc_copy / "run_drc.out"
    (report,) = drc_copy.glob("*_full.lyrdb")
    if damage == "no_verdict":
        log.write_text("\n".join(l for l in log.read_text().splitlines() if "No DRC violations" not in l))
    elif damage == "claims_violation":
        log.write_text(log.read_text() + "\nViolated rules are : {'M2.b'}\n")
    elif damage == "log_missing":
        log.unlink()
    elif damage == "report_missing":
        report.unlink()
    elif damage == "report_cut":
        report.write_text(report.read_text()[:2000])
    else:   # a deck that ran ten rule categories only
        tree = ET.parse(report)
        cats = tree.getroot().find("categories")
        for cat in list(cats)[10:]:
            cats.remove(cat)
        tree.write(report)
    with pytest.raises(MissingInput):
        flow.drc_verdict(drc_copy)


def test_drc_verdict_of_the_run_reads_clean(drc_copy):
    assert flow.drc_verdict(drc_copy).clean
