"""The block gates' readers on small inputs, the SDC against docs/block.md, and the
design files.  No flow run here; tests/test_block_flow.py runs the flow."""
from __future__ import annotations

import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irtick import cells, corners, kit, paths
from irtick.block import checks, design_files, flow, placement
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


OUTPUT_DELAY_KEY = "output_delay code0 code1 code2 code3 tcode0 tcode1 tcode2 tcode3"


@pytest.mark.parametrize("side", ["sdc", "docs"])
@pytest.mark.parametrize("old,new", [
    ("-period 20.0 ", "-period 20.5 "),                     # clock period
    ("set_output_delay 4.0 ", "set_output_delay 4.2 "),     # IO delay
    ("set_max_transition 1.0 ", "set_max_transition 0.9 "),  # limit
])
def test_sdc_docs_compare_catches_one_changed_value(side, old, new):
    sdc = design_files.read(design_files.SDC)
    assert old in sdc
    doc = doc_table(DOC.read_text())
    if side == "sdc":
        diffs = compare(stated(sdc.replace(old, new)), doc)
    else:
        key = {"-period": "clock clk period", "set_output_delay": OUTPUT_DELAY_KEY,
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


def _block_masters() -> dict[str, str]:
    return design_files.instances(design_files.read(design_files.NETLIST))


def _kind(master: str) -> str:
    return master if master in cells.CELLS else "kit"


# The listed miss of the forced cases: the ordered irtick|irtick edge kinds with
# irt_rbias that no forced group holds.  The block drives its one BIAS net from
# two irt_rbias, one forced (group G: dly15|rbias on a track, rbias|smp8 off) and
# one left to the placers; one forced instance has one left and one right
# neighbour.  Every edge kind with irt_rbias would take about twelve generators on
# the one BIAS net and rows of more than 204 sites (two abutted irt_rbias; a row
# of this core holds 135), see docs/block.md, "What the forced cases leave out".
# test_forced_cases_cover_every_edge_kind asserts that exactly these are missing;
# test_forced_cases_cover_every_edge_kind_with_irt_rbias (strict xfail) that none is.
ON_, OFF_ = design_files.ON, design_files.OFF
RBIAS_EDGES_NOT_FORCED: frozenset[tuple[str, str, str]] = frozenset({
    ("irt_dly_1", "irt_rbias", ON_), ("irt_dly_1", "irt_rbias", OFF_),
    ("irt_dly_2", "irt_rbias", OFF_),
    ("irt_sati_1", "irt_rbias", ON_), ("irt_sati_1", "irt_rbias", OFF_),
    ("irt_tdctap_1", "irt_rbias", ON_), ("irt_tdctap_1", "irt_rbias", OFF_),
    ("irt_rbias", "irt_dly_1", ON_), ("irt_rbias", "irt_dly_1", OFF_),
    ("irt_rbias", "irt_dly_2", ON_), ("irt_rbias", "irt_dly_2", OFF_),
    ("irt_rbias", "irt_sati_1", ON_),
    ("irt_rbias", "irt_tdctap_1", ON_), ("irt_rbias", "irt_tdctap_1", OFF_),
    ("irt_rbias", "irt_rbias", ON_), ("irt_rbias", "irt_rbias", OFF_),
})


def _forced_edge_kinds(groups=design_files.FORCED_GROUPS) -> set[tuple[str, ...]]:
    """(left, right, on/off) and (left, right, on/off, orientation) of every forced
    edge, a kit cell's side named "kit"."""
    masters = _block_masters()
    names = design_files.forced_instances(groups)
    assert len(names) == len(set(names)), "an instance in two forced groups"
    assert all(n in masters for n in names)
    seen = set()
    for g in groups:
        assert len(g.edges) == len(g.cells) - 1, g.name
        for (a, b), kind in zip(zip(g.cells, g.cells[1:]), g.edges):
            left, right = _kind(masters[a]), _kind(masters[b])
            seen.add((left, right, kind))
            seen.add((left, right, kind, g.orient))
    return seen


def _missing_irtick_edge_kinds(seen: set[tuple[str, ...]]) -> set[tuple[str, str, str]]:
    """The ordered irtick|irtick edge kinds, on and off a track, that no forced edge holds."""
    own = sorted(cells.CELLS)
    return {(a, b, kind) for a in own for b in own for kind in (design_files.ON, design_files.OFF)
            if (a, b, kind) not in seen}


def _edge_kind_problems(groups=design_files.FORCED_GROUPS) -> list[str]:
    """What the forced groups lack: irtick|irtick edges on and off a Metal2 track for
    every order of two irtick cells (but exactly the listed miss
    RBIAS_EDGES_NOT_FORCED), kit|irtick and irtick|kit, R0 and MX rows, and an
    on-track irtick|irtick edge in each row orientation."""
    seen = _forced_edge_kinds(groups)
    missing = _missing_irtick_edge_kinds(seen)
    problems = [f"missing beyond the listed miss: {e}" for e in sorted(missing - RBIAS_EDGES_NOT_FORCED)]
    problems += [f"listed as missing but forced: {e}" for e in sorted(RBIAS_EDGES_NOT_FORCED - missing)]
    own = sorted(cells.CELLS)
    for kind in (design_files.ON, design_files.OFF):
        if not any(k[:3] == ("kit", a, kind) for k in seen for a in own):
            problems.append(f"no kit|irtick edge {kind}")
        if not any(k[:3] == (a, "kit", kind) for k in seen for a in own):
            problems.append(f"no irtick|kit edge {kind}")
    for orient in design_files.ROW_ORIENTS:
        if not any(len(k) == 4 and k[3] == orient and k[2] == design_files.ON
                   and k[0] in own and k[1] in own for k in seen):
            problems.append(f"no on-track irtick|irtick edge in an {orient} row")
    return problems


def test_forced_cases_cover_every_edge_kind():
    """The forced cases hold every edge kind but exactly the listed miss."""
    assert all(checks.BIAS_DRIVER in e[:2] for e in RBIAS_EDGES_NOT_FORCED), "the list names only irt_rbias edges"
    assert _edge_kind_problems() == []


def _groups_changed(change: str) -> tuple[design_files.ForcedGroup, ...]:
    groups = {g.name: g for g in design_files.FORCED_GROUPS}
    if change == "rbias_right_kit":      # group G as before: a kit XOR right of rbias, rbias|irt_sati_1 off lost
        groups["G"] = dataclasses.replace(groups["G"], cells=("dly15", "rbias", "hot7"))
    elif change == "listed_edge_forced":     # a listed edge forced: smp9|rbias1 on a track
        groups["X"] = design_files.ForcedGroup("X", 11, "MX", ("smp9", "rbias1"), (design_files.ON,))
    elif change == "kit_left_on_lost":   # group C without seg2: no kit|irtick edge on a track
        c = groups["C"]
        groups["C"] = dataclasses.replace(c, cells=c.cells[1:], edges=c.edges[1:])
    elif change == "stage_pair_lost":    # group E without dly12: irt_dly_1|irt_sati_1 on a track lost
        e = groups["E"]
        groups["E"] = dataclasses.replace(e, cells=e.cells[1:], edges=e.edges[1:])
    elif change == "tap_pair_lost":      # group L without dly14: irt_tdctap_1|irt_dly_1 on a track lost
        g = groups["L"]
        groups["L"] = dataclasses.replace(g, cells=g.cells[:-1], edges=g.edges[:-1])
    return tuple(groups.values())


@pytest.mark.parametrize("change, problem", [
    ("rbias_right_kit", "missing beyond the listed miss: ('irt_rbias', 'irt_sati_1', 'off')"),
    ("listed_edge_forced", "listed as missing but forced: ('irt_sati_1', 'irt_rbias', 'on')"),
    ("kit_left_on_lost", "no kit|irtick edge on"),
    ("stage_pair_lost", "missing beyond the listed miss: ('irt_dly_1', 'irt_sati_1', 'on')"),
    ("tap_pair_lost", "missing beyond the listed miss: ('irt_tdctap_1', 'irt_dly_1', 'on')"),
])
def test_forced_edge_kind_check_catches_one_change(change, problem):
    """The coverage check fails on one more missing edge kind (irt_rbias's or another's),
    on a listed edge kind that is now forced, and on a lost kit edge."""
    assert _edge_kind_problems(_groups_changed(change)) == [problem]


@pytest.mark.xfail(strict=True, reason="listed miss (UNMET.md): 16 ordered edge kinds between irt_rbias and "
                   "an irtick cell are in no forced group (RBIAS_EDGES_NOT_FORCED); they would take about twelve "
                   "generators on one BIAS net and rows of more than 204 sites")
def test_forced_cases_cover_every_edge_kind_with_irt_rbias():
    """Every ordered irtick|irtick edge kind, irt_rbias's included, on and off a track, is forced."""
    assert sorted(_missing_irtick_edge_kinds(_forced_edge_kinds())) == []


def test_free_stages_are_enough_and_use_every_cell():
    """At least 16 irtick instances are left to the placer, of every irtick cell."""
    masters = _block_masters()
    forced = set(design_files.forced_instances())
    free = [m for n, m in masters.items() if m in cells.CELLS and n not in forced]
    assert len(free) >= 16
    assert set(free) == set(cells.CELLS)


def doc_forced_rows(text: str) -> list[tuple[str, ...]]:
    m = re.search(r"<!-- forced-table -->(.*?)<!-- /forced-table -->", text, re.S)
    assert m, "docs/block.md has no forced-table section"
    rows = []
    for line in m.group(1).strip().splitlines():
        cols = tuple(c.strip().replace("\\|", "|") for c in line.strip().strip("|").split("|"))
        if cols[0] in ("group", "") or set(cols[0]) <= set("-: "):
            continue
        rows.append(cols)
    return rows


def test_docs_show_the_forced_cases():
    assert doc_forced_rows(DOC.read_text()) == design_files.forced_table(_block_masters())


@pytest.mark.parametrize("index", [1, 0])     # an on edge stated off, an off edge stated on
def test_docs_forced_table_compare_catches_one_change(index):
    rows = design_files.forced_table(_block_masters())
    flipped = design_files.OFF if rows[index][-1] == design_files.ON else design_files.ON
    changed = list(rows)
    changed[index] = rows[index][:-1] + (flipped,)
    assert doc_forced_rows(DOC.read_text()) != changed


# --- placement of the forced cases -----------------------------------------------------------

def _widths() -> dict[str, int]:
    w = placement.lef_widths(placement.kit_lef().read_text())
    for name in cells.CELLS:
        w.update(placement.lef_widths(paths.committed_lef(name).read_text()))
    return w


def test_tracks_read_from_make_tracks():
    t = placement.flow_tracks()
    text = placement.make_tracks_file().read_text()
    m = re.search(r"make_tracks Metal2 -x_offset (\S+) -x_pitch (\S+)", text)
    assert (t.offset, t.pitch) == (round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000))


@pytest.mark.parametrize("text", [
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n",       # no Metal2
    "make_tracks Metal2 -x_offset 0.0 -y_offset 0.0 -y_pitch 0.42\n",                    # no x pitch
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42\nmake_tracks Metal2 -x_offset 0.1 -x_pitch 0.42\n",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.4205\n",                                 # off the 1 nm grid
])
def test_make_tracks_reader_refuses_what_it_cannot_read(text):
    with pytest.raises(design_files.DesignError):
        placement.read_tracks(text)


def test_on_track_is_exact():
    t = placement.Tracks(offset=0, pitch=420)
    assert t.on_track(20160) and t.on_track(20160 + 420)
    assert not t.on_track(20160 + 480) and not t.on_track(20160 - 480)
    assert placement.Tracks(offset=210, pitch=420).on_track(630)
    assert not placement.Tracks(offset=210, pitch=420).on_track(420)


def test_floorplan_of_the_config():
    fp = placement.floorplan()
    assert fp.row_x % fp.site == 0 and fp.row_x >= fp.core[0]
    assert fp.sites > 0 and fp.rows > 0
    assert fp.row_orient(0) == "R0" and fp.row_orient(1) == "MX"
    with pytest.raises(design_files.DesignError):
        placement.floorplan("export DIE_AREA = 0 0 10 10\n")


def test_forced_places_meet_the_stated_edges():
    """Each stated edge kind holds at the computed place, and the groups fit their rows."""
    fp, tracks = placement.floorplan(), placement.flow_tracks()
    placed, edges = placement.place_all(_block_masters(), _widths(), fp, tracks)
    assert [p.name for p in placed] == design_files.forced_instances()
    stated = [k for g in design_files.FORCED_GROUPS for k in g.edges]
    assert [e.kind for e in edges] == stated
    for e in edges:
        assert tracks.on_track(e.x) == (e.kind == design_files.ON), e
        assert (e.x - fp.row_x) % fp.site == 0
    for p in placed:
        assert fp.row_x <= p.x and p.x + p.width <= fp.row_x + fp.sites * fp.site


def test_forced_places_follow_the_tracks():
    """Moving the tracks by one pitch leaves the places; moving them by a fraction of a
    pitch moves the places (they are computed from the tracks, not fixed)."""
    fp = placement.floorplan()
    t = placement.flow_tracks()
    base, _ = placement.place_all(_block_masters(), _widths(), fp, t)
    same, _ = placement.place_all(_block_masters(), _widths(), fp, placement.Tracks(t.offset + t.pitch, t.pitch))
    moved, _ = placement.place_all(_block_masters(), _widths(), fp, placement.Tracks(t.offset + 60, t.pitch))
    assert [p.x for p in same] == [p.x for p in base]
    assert [p.x for p in moved] != [p.x for p in base]


@pytest.mark.parametrize("change", ["impossible_edges", "wrong_orient", "row_outside", "unknown_instance",
                                    "edge_count", "same_row"])
def test_forced_table_errors_are_refused(change):
    g = design_files.FORCED_GROUPS[0]
    other = design_files.FORCED_GROUPS[1]
    if change == "impossible_edges":     # two neighbouring edges on the track: 11 or 12 sites apart
        bad = [dataclasses.replace(g, edges=(design_files.ON,) * len(g.edges))]
    elif change == "wrong_orient":
        bad = [dataclasses.replace(g, orient="MX" if g.orient == "R0" else "R0")]
    elif change == "row_outside":
        bad = [dataclasses.replace(g, row=g.row + 2 * placement.floorplan().rows)]
    elif change == "unknown_instance":
        bad = [dataclasses.replace(g, cells=g.cells[:-1] + ("nosuch",))]
    elif change == "edge_count":
        bad = [dataclasses.replace(g, edges=g.edges[:-1])]
    else:
        bad = [g, dataclasses.replace(other, row=g.row, orient=g.orient)]
    with pytest.raises(design_files.DesignError):
        placement.place_all(_block_masters(), _widths(), groups=bad)


def test_lef_widths_reads_every_macro():
    w = placement.lef_widths(paths.committed_lef("irt_dly_1").read_text())
    assert w == {"irt_dly_1": 5280}
    with pytest.raises(design_files.DesignError):
        placement.lef_widths("VERSION 5.7 ;\n")


def _fake_lefs(tmp_path) -> list[flow.CellViews]:
    views = []
    for name in sorted(cells.CELLS):
        lef = tmp_path / f"{name}.lef"
        shutil.copy(paths.committed_lef(name), lef)
        views.append(flow.CellViews(name, lef, tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl",
                                    tmp_path / f"{name}.lib"))
    return views


def test_config_is_filled(tmp_path):
    views = _fake_lefs(tmp_path)
    config = flow.write_design(tmp_path / "design", views, seed=7)
    text = config.read_text()
    assert not re.search(r"@[A-Z_]+@", text)
    assert re.search(r"^export OR_SEED = 7$", text, re.M)
    assert not re.search(r"^\s*export\s+FILL_CELLS\b", text, re.M), "the platform's fill must apply"
    own = sorted(cells.CELLS)
    assert re.search(rf"^export DONT_USE_CELLS = {' '.join(own)}$", text, re.M)
    assert f"ADDITIONAL_TYP_LIBS = {' '.join(str(tmp_path / f'{n}.lib') for n in own)}" in text
    forced = (tmp_path / "design" / "forced.tcl").read_text()
    for name in design_files.forced_instances():
        assert re.search(rf"^  {name} \S+ \d+ \d+ (R0|MX)$", forced, re.M), name
    assert re.search(r"^set irt_forced_dont_touch \{seg1 seg2 seg3\}$", forced, re.M)
    # every irtick master dont_touch but the clocked ones, whose CLK the clock tree must reach
    m = re.search(r"^set irt_dont_touch_cells \{([^}]*)\}$", forced, re.M)
    assert m and m.group(1).split() == [c for c in own if c not in design_files.CLOCKED_IRTICK_MASTERS]
    assert "irt_tdctap_1" in design_files.CLOCKED_IRTICK_MASTERS and "irt_tdctap_1" in own


@pytest.mark.parametrize("field", ["@OR_SEED@", "@IRT_CELLS@"])
def test_config_template_with_a_lost_field_is_refused(tmp_path, monkeypatch, field):
    original = design_files.read

    def read(name):
        text = original(name)
        return text.replace(field, "") if name == design_files.CONFIG_TEMPLATE else text

    monkeypatch.setattr(design_files, "read", read)
    with pytest.raises(design_files.DesignError):
        flow.write_design(tmp_path / "design", _fake_lefs(tmp_path))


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
    out = [kit.stdcell("cdl")]
    for name in ("irt_dly_1", "irt_rbias"):
        own = tmp_path / f"{name}.cdl"
        own.write_text(cells.schematic(name))
        out.append(own)
    return out


SMALL = {"irt_dly_1": 2, "irt_rbias": 1}     # the irtick instances of the small netlists


def test_netlist_bias_ok(tmp_path):
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", _masters(tmp_path), "blk", SMALL)
    assert r.ok, r.problems
    assert r.bias_pins == ["dly0/BIAS", "dly1/BIAS", "rbias/BIAS"]
    assert r.bias_drivers == ["rbias/BIAS"]
    assert r.masters == {"sg13g2_dfrbp_1": 2, "irt_dly_1": 2, "irt_rbias": 1}


def test_netlist_bias_buffer_is_caught(tmp_path):
    r = checks.check_netlist(CASES / "netlist" / "bias_buffered.cdl", _masters(tmp_path), "blk", SMALL)
    assert not r.ok
    assert any("BIAS" in p for p in r.problems)


def test_netlist_bias_port_is_caught(tmp_path):
    """The old top-level BIAS pin beside the generator: one problem, naming the port."""
    r = checks.check_netlist(CASES / "netlist" / "bias_port.cdl", _masters(tmp_path), "blk", SMALL)
    assert len(r.problems) == 1 and "port" in r.problems[0], r.problems
    assert r.bias_drivers == ["rbias/BIAS"]


def test_netlist_bias_without_generator_is_caught(tmp_path):
    """irt_rbias on a net of its own: nothing drives the stages' BIAS."""
    r = checks.check_netlist(CASES / "netlist" / "bias_undriven.cdl", _masters(tmp_path), "blk", SMALL)
    assert not r.ok
    assert r.bias_drivers == []
    assert any("driven by []" in p for p in r.problems), r.problems


TWO = {"irt_dly_1": 2, "irt_rbias": 2}       # the irtick instances of the netlists with two generators


def test_netlist_two_generators_in_parallel_ok(tmp_path):
    """Two irt_rbias on BIAS, as in the block: both are drivers, and the gate passes."""
    r = checks.check_netlist(CASES / "netlist" / "bias_two.cdl", _masters(tmp_path), "blk", TWO)
    assert r.ok, r.problems
    assert r.bias_drivers == ["rbias/BIAS", "rbias1/BIAS"]
    assert r.bias_pins == ["dly0/BIAS", "dly1/BIAS", "rbias/BIAS", "rbias1/BIAS"]


def test_netlist_second_generator_apart_is_caught(tmp_path):
    """Two irt_rbias, the second on a net of its own: one problem, naming the drivers."""
    r = checks.check_netlist(CASES / "netlist" / "bias_two_one_apart.cdl", _masters(tmp_path), "blk", TWO)
    assert r.bias_drivers == ["rbias/BIAS"]
    assert any("driven by ['rbias/BIAS']" in p for p in r.problems), r.problems


@pytest.mark.parametrize("expected", [{"irt_dly_1": 1, "irt_rbias": 1}, {"irt_dly_1": 3, "irt_rbias": 1},
                                      {"irt_dly_1": 2, "irt_rbias": 0}, {"irt_dly_1": 2, "irt_rbias": 2},
                                      {"irt_dly_1": 2}])
def test_netlist_wrong_cell_count_is_caught(tmp_path, expected):
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", _masters(tmp_path), "blk", expected)
    assert not r.ok


def test_netlist_missing_cell_cdl_fails(tmp_path):
    with pytest.raises(MissingInput):
        checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", [kit.stdcell("cdl"), tmp_path / "irt_dly_1.cdl"],
                             "blk", SMALL)


def test_netlist_master_without_cdl_is_caught():
    r = checks.check_netlist(CASES / "netlist" / "bias_ok.cdl", [kit.stdcell("cdl")], "blk", SMALL)
    assert not r.ok


def test_open_cell_pins(tmp_path):
    masters = _masters(tmp_path)
    assert checks.open_cell_pins(CASES / "netlist" / "bias_ok.cdl", masters, "blk") == {("sg13g2_dfrbp_1", "Q_N")}
    # the same '_unconnected_' name on two pins is a connection, not an open pin
    shared = tmp_path / "shared.cdl"
    shared.write_text((CASES / "netlist" / "bias_ok.cdl").read_text().replace("_unconnected_1", "_unconnected_0"))
    assert checks.open_cell_pins(shared, masters, "blk") == set()


# --- the forced cases and the shared edges in the final DEF ------------------------------------------

TRACK_LINE = "TRACKS X {start} DO 240 STEP 420 LAYER Metal2 ;"


def _forced():
    return placement.place_all(_block_masters(), _widths(), placement.floorplan(), placement.flow_tracks())


def _def(comps, tracks: str | None = TRACK_LINE.format(start=420)) -> str:
    """A DEF of components (name, master, status, x, y, DEF orientation)."""
    lines = ["VERSION 5.8 ;", "DESIGN blk ;", "UNITS DISTANCE MICRONS 1000 ;",
             "DIEAREA ( 0 0 ) ( 100320 102060 ) ;"]
    if tracks:
        lines.append(tracks)
    lines.append(f"COMPONENTS {len(comps)} ;")
    lines += [f"    - {n} {m} + {st} ( {x} {y} ) {o} ;" for n, m, st, x, y, o in comps]
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def _good_comps(placed):
    return [(p.name, p.master, "FIXED", p.x, p.y, "N" if p.orient == "R0" else "FS") for p in placed]


def _check(tmp_path, comps, placed, edges, tracks=TRACK_LINE.format(start=420)):
    d = tmp_path / "6_final.def"
    d.write_text(_def(comps, tracks))
    return checks.check_forced(d, placed, edges, _widths(), "Metal2", placement.flow_tracks())


def test_forced_ok(tmp_path):
    placed, edges = _forced()
    assert _check(tmp_path, _good_comps(placed), placed, edges) == []


@pytest.mark.parametrize("what", ["one_site_right", "unflipped_in_mx", "placed_not_fixed", "other_master",
                                  "missing"])
def test_forced_one_instance_off_is_caught(tmp_path, what):
    placed, edges = _forced()
    comps = _good_comps(placed)
    i = next(k for k, p in enumerate(placed) if p.orient == "MX" and p.master in cells.CELLS)
    n, m, st, x, y, o = comps[i]
    if what == "one_site_right":
        comps[i] = (n, m, st, x + 480, y, o)
    elif what == "unflipped_in_mx":
        comps[i] = (n, m, st, x, y, "N")
    elif what == "placed_not_fixed":
        comps[i] = (n, m, "PLACED", x, y, o)
    elif what == "other_master":
        comps[i] = (n, "irt_dly_2" if m == "irt_dly_1" else "irt_dly_1", st, x, y, o)
    else:
        del comps[i]
    problems = _check(tmp_path, comps, placed, edges)
    assert problems and all(n in q for q in problems), problems


@pytest.mark.parametrize("stated", [design_files.ON, design_files.OFF])
def test_forced_edge_on_the_other_side_of_a_track_is_caught(tmp_path, stated):
    """One edge stated on a track that lies off it, or the other way round: one problem."""
    placed, edges = _forced()
    i = next(k for k, e in enumerate(edges) if e.kind != stated)
    edges = list(edges)
    edges[i] = dataclasses.replace(edges[i], kind=stated)
    problems = _check(tmp_path, _good_comps(placed), placed, edges)
    assert len(problems) == 1 and f"{edges[i].left}|{edges[i].right}" in problems[0], problems


def test_forced_def_tracks_elsewhere_are_caught(tmp_path):
    placed, edges = _forced()
    problems = _check(tmp_path, _good_comps(placed), placed, edges, TRACK_LINE.format(start=630))
    assert any("make_tracks" in q for q in problems), problems


@pytest.mark.parametrize("damage", ["missing", "no_units", "no_tracks", "no_components"])
def test_forced_unreadable_def_fails(tmp_path, damage):
    placed, edges = _forced()
    d = tmp_path / "6_final.def"
    text = _def(_good_comps(placed))
    if damage == "no_units":
        d.write_text(text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
    elif damage == "no_tracks":
        d.write_text(text.replace(TRACK_LINE.format(start=420) + "\n", ""))
    elif damage == "no_components":
        d.write_text(_def([]))
    with pytest.raises(MissingInput):
        checks.check_forced(d, placed, edges, _widths(), "Metal2", placement.flow_tracks())


def test_abutments_found_with_their_track(tmp_path):
    comps = [("a", "irt_dly_1", "PLACED", 14880, 18900, "N"),      # a|b at 20160: on a track
             ("b", "irt_dly_2", "PLACED", 20160, 18900, "N"),
             ("c", "sg13g2_inv_1", "PLACED", 25920, 18900, "N"),   # b|c at 25920: off
             ("d", "irt_dly_1", "PLACED", 27840, 18900, "N"),      # one site after c: no edge
             ("e", "irt_dly_1", "PLACED", 20160, 22680, "FS")]     # another row
    d = tmp_path / "6_final.def"
    d.write_text(_def(comps))
    found = checks.abutments(d, _widths(), "Metal2")
    assert [(a.left, a.right, a.x, a.on_track) for a in found] == [("a", "b", 20160, True),
                                                                    ("b", "c", 25920, False)]


def test_abutments_unknown_master_fails(tmp_path):
    d = tmp_path / "6_final.def"
    d.write_text(_def([("a", "nocell", "PLACED", 14880, 18900, "N")]))
    with pytest.raises(MissingInput):
        checks.abutments(d, _widths(), "Metal2")


def test_edge_counts_by_kind():
    ab = [checks.Abutment("dly0", "dly1", "irt_dly_1", "irt_dly_1", 43680, 0, True),   # forced
          checks.Abutment("dly5", "dly6", "irt_dly_2", "irt_dly_1", 20160, 0, True),
          checks.Abutment("dly6", "tap3", "irt_dly_1", "sg13g2_dfrbp_1", 25440, 0, False),
          checks.Abutment("FILLER_1", "dly7", "sg13g2_decap_4", "irt_dly_2", 30000, 0, False),
          checks.Abutment("tap3", "hot2", "sg13g2_dfrbp_1", "sg13g2_xor2_1", 40000, 0, False)]
    forced = [placement.Edge("A", "dly0", "dly1", 43680, 0, design_files.ON)]
    r = dataclasses.replace(_result(Path("/tmp")), abutments=ab, forced_edges=forced,
                            irtick_cells=("irt_dly_1", "irt_dly_2"))
    assert r.edge_counts() == {"forced": 1, "forced on a track": 1, "placed irtick|irtick": 1,
                               "placed irtick|irtick on a track": 1, "placed irtick|kit": 1,
                               "sg13g2_decap_4|irtick": 1}


# --- the edge gate before the flow --------------------------------------------------------------------

class _FlowStarted(Exception):
    pass


def _no_flow(*a, **k):
    raise _FlowStarted


def _old_style_lef(tmp_path) -> Path:
    """A copy of irt_dly_1's LEF with the planted old BIAS declaration."""
    (tmp_path / "lib").mkdir()
    shutil.copy(paths.committed_lef("irt_dly_1"), tmp_path / "lib" / "irt_dly_1.lef")
    patch = CASES / "bias_pin_edge_to_edge.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "lib" / "irt_dly_1.lef"


def test_block_refuses_a_lef_with_the_bias_pin_to_the_edges(tmp_path, monkeypatch):
    """The planted old BIAS pin (edge to edge, no Metal2 OBS): refused before the flow starts."""
    monkeypatch.setattr(flow, "run_orfs", _no_flow)
    views = flow.cell_views(sorted(cells.CELLS))
    old = _old_style_lef(tmp_path)
    views = [dataclasses.replace(v, lef=old) if v.name == "irt_dly_1" else v for v in views]
    with pytest.raises(flow.CellRefused) as e:
        flow.run_flow(tmp_path / "out", views=views, cores=1)
    assert "irt_dly_1" in str(e.value) and "BIAS" in str(e.value)
    assert not (tmp_path / "out" / "work" / "design").exists()


def test_block_starts_the_flow_with_the_committed_lefs(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run_orfs", _no_flow)
    with pytest.raises(_FlowStarted):
        flow.run_flow(tmp_path / "out", cores=1)


def test_block_refusal_is_a_failed_run_on_the_command_line(tmp_path, monkeypatch, capsys):
    from irtick import cli

    monkeypatch.setattr(flow, "run_orfs", _no_flow)
    views = flow.cell_views(sorted(cells.CELLS))
    old = _old_style_lef(tmp_path)
    monkeypatch.setattr(flow, "cell_views", lambda names, build_dir=None: [
        dataclasses.replace(v, lef=old) if v.name == "irt_dly_1" else v for v in views])
    assert cli.main(["block", "--out", str(tmp_path / "out")]) == 1
    assert "edge gate" in capsys.readouterr().err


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



def _result(tmp_path, router=0, drc_counts=None, lvs_match=True, forced=()) -> flow.BlockResult:
    from irtick.signoff import drc as kit_drc
    from irtick.signoff import lvs as kit_lvs

    figs = {name: 1.0 for name in checks.FIGURE_KEYS}
    figs["worst_slack_ns"] = 1.0
    return flow.BlockResult(
        out_dir=tmp_path, gds=tmp_path / "6_final.gds", figures=figs,
        router=checks.RouterResult(router, router, router),
        drc=kit_drc.DrcResult("irt_blk", drc_counts or {"M2.b": 0}, 862),
        lvs=kit_lvs.LvsResult("irt_blk", lvs_match, [] if lvs_match else ["net x: Mismatch"]),
        lvs_unconnected_pins=[], netlist=checks.NetlistCheck({"irt_dly_1": 8}, [], [], ()),
        forced=list(forced), unlabelled=[], seconds={"flow": 1.0}, info={
            "date": "d", "command": "c", "num_cores": "4", "or_seed": "42", "openroad": "o", "klayout": "k"})


@pytest.mark.parametrize("kind", ["router", "drc", "lvs", "forced"])
def test_run_raises_when_one_gate_fails(tmp_path, monkeypatch, kind):
    bad = {"router": dict(router=1), "drc": dict(drc_counts={"M2.b": 1}), "lvs": dict(lvs_match=False),
           "forced": dict(forced=["dly0|dly1: edge at x = 43680 is off a Metal2 track, stated on"])}[kind]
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
