"""`irtick block`: place and route the test block with the OpenROAD flow scripts
(platform ihp-sg13g2), then run the kit's DRC and LVS on the merged GDS.

Before the flow starts, every irtick cell's LEF and GDS must pass the
template's edge gate (irtick.signoff.edges); a breach refuses the run
(CellRefused).  The flow runs in a work folder under the output folder, never
inside $FLOW_HOME.  Gates: the detailed router ends with 0 violations, the
kit's DRC (run_drc.py, no density) reports 0 items on 6_final.gds, the kit's
LVS (run_lvs.py, deep mode) matches 6_final.gds against a netlist written from
the routed database (OpenROAD write_cdl, fill and decap cells included) plus
the cells' CDL, the routed netlist and BIAS net are as designed, and the
forced cases sit in 6_final.def as design_files.FORCED_GROUPS states them.
`run` writes a report into the output folder and raises GateFailed if any
gate fails.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .. import corners, kit, paths
from ..kit import MissingInput
from ..signoff import drc as kit_drc
from ..signoff import edges
from ..signoff import lvs as kit_lvs
from . import checks, design_files, placement

PLATFORM = "ihp-sg13g2"
OR_SEED = 42                      # the detailed router's seed (the flow's only seed)
NUM_CORES_ENV = "IRTICK_NUM_CORES"
DEFAULT_NUM_CORES = 4
FLOW_TARGET = "finish"
LIB_CORNER = "tt"                 # the Liberty corner the flow times with (ADDITIONAL_TYP_LIBS)
FLOW_VARIANT = "base"
# Parasitics: the config sets neither SET_RC_TCL nor RCX_RULES, so the platform's
# files apply (a test reads the config template and the platform's config.mk).
RC_SOURCE = "platform setRC.tcl and rcx_patterns.rules"
FILL_PREFIXES = ("sg13g2_fill_", "sg13g2_decap_")    # the platform's FILL_CELLS


class FlowFailed(RuntimeError):
    """The OpenROAD flow or a tool it needs did not finish."""


class GateFailed(RuntimeError):
    """The block was routed but a gate (router, DRC, LVS, netlist, abutment) failed."""


class CellRefused(GateFailed):
    """A cell view given to the block fails the template's edge gate
    (irtick.signoff.edges): the flow is not started."""


@dataclass(frozen=True)
class CellViews:
    name: str
    lef: Path
    gds: Path
    cdl: Path
    lib_tt: Path


def irtick_cells_in_design() -> dict[str, int]:
    """irtick cell -> number of instances in the block's netlist."""
    from .. import cells

    counts: dict[str, int] = {}
    for master in design_files.instances(design_files.read(design_files.NETLIST)).values():
        if master in cells.CELLS:
            counts[master] = counts.get(master, 0) + 1
    return counts


def cell_views(names, build_dir: Path | None = None) -> list[CellViews]:
    """The views the flow reads for each irtick cell: the committed LEF and Liberty
    (lib/) and the GDS and CDL that `irtick build` writes (build/)."""
    build_dir = paths.BUILD if build_dir is None else Path(build_dir)
    suffix = corners.CORNERS[LIB_CORNER].lib_suffix
    views = []
    for n in sorted(names):
        v = CellViews(n, paths.committed_lef(n), build_dir / f"{n}.gds", build_dir / f"{n}.cdl",
                      paths.committed_liberty(n, suffix))
        for p in (v.lef, v.gds, v.cdl, v.lib_tt):
            if not p.is_file():
                hint = " (run `irtick build`)" if p.parent == build_dir else ""
                raise MissingInput(f"block input missing: {p}{hint}")
        views.append(v)
    return views


def num_cores() -> int:
    raw = os.environ.get(NUM_CORES_ENV, str(DEFAULT_NUM_CORES))
    try:
        n = int(raw)
    except ValueError:
        raise ValueError(f"{NUM_CORES_ENV}={raw!r} is not a whole number") from None
    if n < 1:
        raise ValueError(f"{NUM_CORES_ENV}={n} must be at least 1")
    return n


def edge_gate(views: list[CellViews]) -> None:
    """The template's edge gate (irtick.signoff.edges) on every LEF and GDS given to
    the block; CellRefused names each problem.  Runs before the flow starts."""
    found = []
    for v in views:
        found += [f"{v.name} ({v.lef.name}): {p}" for p in edges.problems(v.lef, v.gds, v.name)]
    if found:
        raise CellRefused("cell views refused by the edge gate, flow not started: " + "; ".join(found))


def cell_widths(views: list[CellViews]) -> dict[str, int]:
    """Master -> width in nm of the kit cells (the flow's LEF) and of the given irtick cells."""
    widths = placement.lef_widths(placement.kit_lef().read_text())
    for v in views:
        own = placement.lef_widths(v.lef.read_text())
        if v.name not in own:
            raise MissingInput(f"{v.lef}: no MACRO {v.name}")
        widths[v.name] = own[v.name]
    return widths


def forced_placement(views: list[CellViews]):
    """(placed instances, edges) of the forced cases, from design_files.FORCED_GROUPS."""
    masters = design_files.instances(design_files.read(design_files.NETLIST))
    return placement.place_all(masters, cell_widths(views))


def write_design(design: Path, views: list[CellViews], seed: int = OR_SEED) -> Path:
    """Copy the design files into `design`, write forced.tcl and fill the config
    template; return config.mk."""
    design.mkdir(parents=True, exist_ok=True)
    for name in design_files.FILES:
        (design / name).write_text(design_files.read(name))
    placed, _ = forced_placement(views)
    (design / "forced.tcl").write_text(
        placement.forced_tcl(placed, placement.floorplan(), [v.name for v in views]))
    fields = {
        "@DESIGN_DIR@": str(design),
        "@IRT_LEF@": " ".join(str(v.lef) for v in views),
        "@IRT_GDS@": " ".join(str(v.gds) for v in views),
        "@IRT_LIB_TT@": " ".join(str(v.lib_tt) for v in views),
        "@IRT_CELLS@": " ".join(v.name for v in views),
        "@OR_SEED@": str(seed),
    }
    text = design_files.read(design_files.CONFIG_TEMPLATE)
    for key, value in fields.items():
        if key not in text:
            raise design_files.DesignError(f"config template has no field {key}")
        text = text.replace(key, value)
    body = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("#"))
    left = re.findall(r"@[A-Z_]+@", body)
    if left:
        raise design_files.DesignError(f"config template fields left unfilled: {left}")
    config = design / "config.mk"
    config.write_text(text)
    return config


def results_dir(work: Path) -> Path:
    return work / "results" / PLATFORM / design_files.DESIGN_NAME / FLOW_VARIANT


def logs_dir(work: Path) -> Path:
    return work / "logs" / PLATFORM / design_files.DESIGN_NAME / FLOW_VARIANT


def reports_dir(work: Path) -> Path:
    return work / "reports" / PLATFORM / design_files.DESIGN_NAME / FLOW_VARIANT


def flow_command(config: Path, work: Path, cores: int) -> list[str]:
    return ["make", "-f", str(kit.flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", FLOW_TARGET]


def run_orfs(work: Path, config: Path, cores: int) -> Path:
    """Run the flow to the merged GDS; return 6_final.gds."""
    kit.tool("make")
    kit.tool("openroad")
    kit.tool("klayout")
    home = kit.flow_home()
    if work.resolve().is_relative_to(home.resolve()):
        raise FlowFailed(f"work folder {work} lies inside $FLOW_HOME")
    env = dict(os.environ, FLOW_HOME=str(home), TMPDIR="/tmp")
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    log = work / "flow.log"
    # No limit in seconds: the flow ends by its own iteration counts (the detailed
    # router stops after DETAILED_ROUTE_END_ITERATION iterations, 64 unless the
    # config says otherwise; a route left with violations fails the router gate).
    with log.open("w") as fh:
        proc = subprocess.run(flow_command(config, work, cores), cwd=work, env=env,
                              stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise FlowFailed(f"flow exit {proc.returncode}; see {log}")
    gds = results_dir(work) / "6_final.gds"
    if not gds.is_file():
        raise FlowFailed(f"flow ended without {gds}; see {log}")
    return gds


# -include_fillers: the fill and decap cells are in the layout, so they must be in
# the netlist (decap cells hold transistors).
CDL_TCL = """\
read_db {odb}
write_cdl -include_fillers -masters {{{masters}}} {out}
"""


def write_netlist(final_odb: Path, master_cdls: list[Path], out_dir: Path) -> tuple[Path, Path]:
    """The routed block's CDL (OpenROAD write_cdl) and the LVS netlist: that CDL
    followed by the cells' CDL.  Returns (block CDL, LVS netlist)."""
    for p in (final_odb, *master_cdls):
        if not Path(p).is_file():
            raise MissingInput(f"netlist input missing: {p}")
    out_dir.mkdir(parents=True, exist_ok=True)
    top_cdl = out_dir / f"{design_files.DESIGN_NAME}.cdl"
    script = out_dir / "write_cdl.tcl"
    script.write_text(CDL_TCL.format(odb=final_odb, masters=" ".join(map(str, master_cdls)),
                                     out=top_cdl))
    proc = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    (out_dir / "write_cdl.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not top_cdl.is_file():
        raise FlowFailed(f"write_cdl failed (exit {proc.returncode}); see {out_dir / 'write_cdl.log'}")
    netlist = out_dir / f"{design_files.DESIGN_NAME}_lvs.cdl"
    parts = [top_cdl.read_text()] + [Path(m).read_text() for m in master_cdls]
    netlist.write_text("\n".join(p.rstrip() + "\n" for p in parts))
    return top_cdl, netlist


# The deck logs the top-port switch on every run (empty or "false" when off).
_LVS_TOP_PORTS = re.compile(r"Selected IGNORE_TOP_PORTS_MISMATCH option:[ \t]*(\S*)")


def unconnected_cell_pins(lvsdb: Path, top: str) -> dict[str, tuple[str, str]]:
    """Pins of a kit or irtick cell that no net of the block reaches (a flop's
    unused Q_N, say).  KLayout pairs them as Match with no layout-side pin; the
    sign-off parser words each such pair as 'names differ'.  Returned in that
    wording (message -> (cell, pin)); the top circuit is never here."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    out: dict[str, tuple[str, str]] = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None or a.name == top:
            continue
        for pp in xref.each_pin_pair(cp):
            if (pp.first() is None and pp.second() is not None
                    and pp.status() == kdb.NetlistCrossReference.Match):
                pin = pp.second().name()
                out[f"pin {a.name}/{b.name} (none)/{pin}: names differ"] = (a.name, pin)
    return out


def lvs_compare(gds: Path, netlist: Path, run_dir: Path,
                open_pins: set[tuple[str, str]]) -> tuple[kit_lvs.LvsResult, list[str]]:
    """The kit's LVS of the merged block (irtick.signoff.lvs.run).

    Returns the result and the problems set apart from it: a cell pin that the
    LVS pairs with no layout pin is set apart only when the routed netlist
    leaves that pin open on every instance of the cell (`open_pins`, from
    checks.open_cell_pins).  A run in which the deck loosened the top-port
    compare on its own counts as a mismatch."""
    kit_lvs.run(gds, netlist, design_files.DESIGN_NAME, run_dir)
    return lvs_verdict(run_dir, Path(gds).stem, open_pins)


def lvs_verdict(run_dir: Path, stem: str,
                open_pins: set[tuple[str, str]]) -> tuple[kit_lvs.LvsResult, list[str]]:
    """The verdict of a finished LVS run in `run_dir` (log and lvsdb named after
    the layout's stem), read with irtick.signoff.lvs.judge; see lvs_compare."""
    top = design_files.DESIGN_NAME
    log, lvsdb = run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb"
    if not log.is_file():
        raise MissingInput(f"LVS log missing: {log}")
    text = log.read_text(errors="replace")
    result = kit_lvs.judge(top, text, lvsdb)
    switch = _LVS_TOP_PORTS.findall(text)
    if not switch:
        raise MissingInput(f"{log}: no IGNORE_TOP_PORTS_MISMATCH line; cannot tell how the compare ran")
    if any(v not in ("", "false") for v in switch):
        result.problems.append("the deck ignored top-port mismatches")
    floating = unconnected_cell_pins(lvsdb, top)
    set_apart = [p for p in result.problems
                 if p in floating and (floating[p][0].lower(), floating[p][1].upper()) in open_pins]
    result.problems[:] = [p for p in result.problems if p not in set_apart]
    return result, set_apart


def drc_verdict(run_dir: Path) -> kit_drc.DrcResult:
    """The verdict of a finished kit DRC run in `run_dir` (the runner's log
    run_drc.out and the one *_full.lyrdb), read with irtick.signoff.drc.judge."""
    log = run_dir / "run_drc.out"
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not log.is_file() or len(reports) != 1:
        raise MissingInput(f"{run_dir}: needs run_drc.out and one *_full.lyrdb")
    return kit_drc.judge(design_files.DESIGN_NAME, reports[0], log.read_text(errors="replace"))


@dataclass
class BlockResult:
    out_dir: Path
    gds: Path
    figures: dict[str, float]
    router: checks.RouterResult
    drc: kit_drc.DrcResult
    lvs: kit_lvs.LvsResult
    lvs_unconnected_pins: list[str]
    netlist: checks.NetlistCheck
    forced: list[str]                         # problems of the forced cases in 6_final.def
    unlabelled: list[str]
    forced_edges: list[placement.Edge] = field(default_factory=list)
    abutments: list[checks.Abutment] = field(default_factory=list)   # every shared edge in 6_final.def
    irtick_cells: tuple[str, ...] = ()
    fill_masters: dict[str, int] = field(default_factory=dict)       # fill and decap cells by master
    seconds: dict[str, float] = field(default_factory=dict)
    info: dict[str, str] = field(default_factory=dict)

    def gates(self) -> dict[str, bool]:
        return {
            "router: 0 violations": self.router.clean,
            "kit DRC: 0 items": self.drc.clean,
            "kit LVS: netlists match": self.lvs.match,
            "netlist: irtick cells and BIAS net as designed": self.netlist.ok,
            "forced cases placed, abutted and on or off the tracks as stated": not self.forced,
            "top ports labelled": not self.unlabelled,
        }

    def edge_counts(self) -> dict[str, int]:
        """Shared edges in the routed block by kind: the forced ones, those the
        placers made between irtick cells and between an irtick and a kit cell
        (fill and decap cells apart), and how many of each lie on a Metal2 track."""
        forced = {(e.left, e.right) for e in self.forced_edges}
        fill = {m for a in self.abutments for m in (a.left_master, a.right_master)
                if m.startswith(FILL_PREFIXES)}
        out: dict[str, int] = {}
        for a in self.abutments:
            sides = [a.left_master in self.irtick_cells, a.right_master in self.irtick_cells]
            if not any(sides):
                continue
            other = a.right_master if sides[0] else a.left_master
            if (a.left, a.right) in forced:
                kind = "forced"
            elif all(sides):
                kind = "placed irtick|irtick"
            elif other in fill:
                kind = "irtick|" + other if sides[0] else other + "|irtick"
            else:
                kind = "placed irtick|kit" if sides[0] else "placed kit|irtick"
            out[kind] = out.get(kind, 0) + 1
            if a.on_track:
                out[kind + " on a track"] = out.get(kind + " on a track", 0) + 1
        return dict(sorted(out.items()))

    @property
    def passed(self) -> bool:
        return all(self.gates().values())


def _version(cmd: list[str]) -> str:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except OSError:
        return "unknown"
    out = (p.stdout or p.stderr).strip().splitlines()
    return out[0].strip() if out else "unknown"


def run_flow(out_dir: Path, views: list[CellViews] | None = None, cores: int | None = None,
             seed: int = OR_SEED, command: str | None = None) -> BlockResult:
    """Flow, netlist, then DRC and LVS side by side; returns every verdict (raises
    only when a step cannot run)."""
    out_dir = Path(out_dir).resolve()
    expected = irtick_cells_in_design()
    views = cell_views(expected) if views is None else views
    cores = num_cores() if cores is None else cores
    edge_gate(views)
    work = out_dir / "work"
    if work.exists():
        shutil.rmtree(work)       # a stale result must never stand in for this run
    work.mkdir(parents=True)
    seconds: dict[str, float] = {}

    t0 = time.monotonic()
    config = write_design(work / "design", views, seed)
    gds = run_orfs(work, config, cores)
    seconds["flow"] = time.monotonic() - t0

    res, logs, reps = results_dir(work), logs_dir(work), reports_dir(work)
    router = checks.router_result(logs / "5_2_route.log", logs / "5_2_route.json",
                                  reps / "5_route_drc.rpt")
    figs = checks.figures(logs / "6_report.json")

    masters = [kit.stdcell("cdl"), *[v.cdl for v in views]]
    top_cdl, netlist = write_netlist(res / "6_final.odb", masters, out_dir / "lvs")
    net_check = checks.check_netlist(top_cdl, masters, design_files.DESIGN_NAME, expected)
    open_pins = checks.open_cell_pins(top_cdl, masters, design_files.DESIGN_NAME)
    widths = cell_widths(views)
    placed, forced_edges = forced_placement(views)
    final_def = res / "6_final.def"
    forced = checks.check_forced(final_def, placed, forced_edges, widths, placement.TRACK_LAYER,
                                 placement.flow_tracks(), placement.floorplan().die[0])
    shared = checks.abutments(final_def, widths, placement.TRACK_LAYER)
    fill: dict[str, int] = {}
    for master, *_ in checks.def_components(final_def.read_text())[1].values():
        if master.startswith(FILL_PREFIXES):
            fill[master] = fill.get(master, 0) + 1
    ports = design_files.ports(design_files.read(design_files.NETLIST))
    unlabelled = checks.unlabelled_ports(checks.top_labels(gds, design_files.DESIGN_NAME), ports)

    def timed(name, fn, *args):
        s = time.monotonic()
        try:
            return fn(*args)
        finally:
            seconds[name] = time.monotonic() - s

    with ThreadPoolExecutor(max_workers=2) as pool:
        f_drc = pool.submit(timed, "drc", kit_drc.run, gds, design_files.DESIGN_NAME, out_dir / "drc")
        f_lvs = pool.submit(timed, "lvs", lvs_compare, gds, netlist, out_dir / "lvs" / "run",
                            open_pins)
        drc_result, (lvs_result, lvs_unconnected) = f_drc.result(), f_lvs.result()
    seconds["total"] = time.monotonic() - t0

    info = {
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "command": command or f"irtick.block.flow.run_flow({str(out_dir)!r})",
        "flow_command": " ".join(flow_command(config, work, cores)),
        "num_cores": str(cores),
        "or_seed": str(seed),
        "openroad": _version([kit.tool("openroad"), "-version"]),
        "klayout": _version([kit.tool("klayout"), "-v"]),
        "liberty": " ".join(str(v.lib_tt) for v in views),
        "lef": " ".join(str(v.lef) for v in views),
        "gds_in": " ".join(str(v.gds) for v in views),
        "labels": "top-level labels on datatype 25 of the kit's metal layers",
    }
    return BlockResult(out_dir, gds, figs, router, drc_result, lvs_result, lvs_unconnected,
                       net_check, forced, unlabelled, forced_edges, shared,
                       tuple(v.name for v in views), dict(sorted(fill.items())), seconds, info)


def write_report(result: BlockResult) -> Path:
    """block_report.json and block_report.md in the output folder; returns the .md."""
    f = result.figures
    data = {
        "info": result.info,
        "seconds": {k: round(v, 1) for k, v in result.seconds.items()},
        "figures": f,
        "router_violations": result.router.violations,
        "drc_items": result.drc.total,
        "drc_categories": result.drc.categories,
        "drc_violated": result.drc.violated(),
        "lvs_match": result.lvs.match,
        "lvs_log_says_match": result.lvs.log_says_match,
        "lvs_problems": result.lvs.problems,
        "lvs_unconnected_cell_pins": result.lvs_unconnected_pins,
        "netlist_masters": result.netlist.masters,
        "netlist_problems": list(result.netlist.problems),
        "bias_pins": result.netlist.bias_pins,
        "bias_drivers": result.netlist.bias_drivers,
        "forced_problems": result.forced,
        "forced_edges": [{"left": e.left, "right": e.right, "x_um": e.x / 1000, "y_um": e.y / 1000,
                          "stated": e.kind} for e in result.forced_edges],
        "edge_counts": result.edge_counts(),
        "fill_masters": result.fill_masters,
        "unlabelled_ports": result.unlabelled,
        "gates": result.gates(),
        "passed": result.passed,
    }
    (result.out_dir / "block_report.json").write_text(json.dumps(data, indent=2) + "\n")
    lines = [
        f"# irtick block report ({design_files.DESIGN_NAME}, {PLATFORM})",
        "",
        f"Command: `{result.info['command']}` on {result.info['date']}; "
        f"NUM_CORES={result.info['num_cores']}, OR_SEED={result.info['or_seed']}.",
        f"Tools: {result.info['openroad']} (OpenROAD), {result.info['klayout']}.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| cells (without fill) | {f['cells']:.0f} |",
        f"| irtick cells | {sum(n for m, n in result.netlist.masters.items() if m.startswith('irt_'))} |",
        f"| fill cells | {f['fill_cells']:.0f} |",
        f"| cell area | {f['cell_area_um2']:.1f} um2 |",
        f"| core area / die area | {f['core_area_um2']:.1f} / {f['die_area_um2']:.1f} um2 |",
        f"| utilization | {100 * f['utilization']:.1f} % |",
        f"| setup worst slack | {f['setup_ws_ns']:.3f} ns |",
        f"| hold worst slack | {f['hold_ws_ns']:.3f} ns |",
        f"| worst slack | {f['worst_slack_ns']:.3f} ns |",
        f"| router violations | {result.router.violations} |",
        f"| kit DRC items | {result.drc.total} ({result.drc.categories} rule categories run) |",
        f"| kit LVS | {'netlists match' if result.lvs.match else 'NO MATCH'} |",
        f"| forced edges / on a Metal2 track | {len(result.forced_edges)} / "
        f"{sum(e.kind == design_files.ON for e in result.forced_edges)} |",
        f"| cell pins no net reaches (LVS pairs them without a layout pin) | "
        f"{len(result.lvs_unconnected_pins)} |",
        "",
        "Wall time: " + ", ".join(f"{k} {v:.0f} s" for k, v in result.seconds.items()) + ".",
        "",
        "Fill and decap cells: " + (", ".join(f"{n} {m}" for m, n in result.fill_masters.items()) or "none") + ".",
        "",
        "| forced edge | x (um) | y (um) | stated |",
        "|---|---|---|---|",
        *[f"| {e.group}: {e.left}\\|{e.right} | {e.x / 1000:.2f} | {e.y / 1000:.2f} | {e.kind} |"
          for e in result.forced_edges],
        "",
        "| shared edges in 6_final.def | count |",
        "|---|---|",
        *[f"| {k.replace('|', chr(92) + '|')} | {n} |" for k, n in result.edge_counts().items()],
        "",
        "| gate | verdict |",
        "|---|---|",
        *[f"| {g} | {'pass' if ok else 'FAIL'} |" for g, ok in result.gates().items()],
        "",
    ]
    problems = ([f"DRC: {r}" for r in result.drc.violated()] + [f"LVS: {p}" for p in result.lvs.problems]
                + [f"netlist: {p}" for p in result.netlist.problems]
                + [f"forced cases: {p}" for p in result.forced]
                + [f"unlabelled port: {p}" for p in result.unlabelled])
    if problems:
        lines += ["Problems:", "", *[f"- {p}" for p in problems[:200]], ""]
    md = result.out_dir / "block_report.md"
    md.write_text("\n".join(lines))
    return md


def run(out_dir: Path) -> Path:
    """Route the block, run the gates, write the report; GateFailed if a gate fails."""
    result = run_flow(Path(out_dir), command=f"irtick block --out {Path(out_dir).resolve()}")
    report = write_report(result)
    if not result.passed:
        failed = [g for g, ok in result.gates().items() if not ok]
        raise GateFailed(f"block gates failed: {', '.join(failed)}; see {report}")
    return report
