"""Readers and verdicts for the routed block's outputs.

Each reader raises irtick.kit.MissingInput when its input is missing or
cannot be read: a check that cannot run fails, it never counts as a zero.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import MissingInput


# --- the detailed router ---------------------------------------------------------------

_DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_DRT_DONE = "[INFO DRT-0198] Complete detail routing."
_RPT_ENTRY = re.compile(r"^violation type:", re.M)


@dataclass(frozen=True)
class RouterResult:
    log_count: int        # last "Number of violations" before "Complete detail routing"
    metric_count: int     # detailedroute__route__drc_errors of the stage's metrics
    report_count: int     # entries in the router's DRC report

    @property
    def violations(self) -> int:
        return self.log_count

    @property
    def clean(self) -> bool:
        return self.violations == 0


def router_result(log: Path, metrics: Path, report: Path) -> RouterResult:
    """The detailed router's final violation count, read three ways that must agree."""
    for p in (log, metrics, report):
        if not p.is_file():
            raise MissingInput(f"router output missing: {p}")
    text = log.read_text(errors="replace")
    end = text.rfind(_DRT_DONE)
    if end < 0:
        raise MissingInput(f"{log}: no '{_DRT_DONE}' line")
    counts = _DRT_COUNT.findall(text[:end])
    if not counts:
        raise MissingInput(f"{log}: no violation count before the end of detailed routing")
    try:
        data = json.loads(metrics.read_text())
        metric = int(data["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as e:
        raise MissingInput(f"{metrics}: no detailedroute__route__drc_errors: {e}") from e
    rpt = report.read_text(errors="replace")
    entries = len(_RPT_ENTRY.findall(rpt))
    if rpt.strip() and entries == 0:
        raise MissingInput(f"{report}: text without a 'violation type:' entry")
    result = RouterResult(int(counts[-1]), metric, entries)
    if not (result.log_count == result.metric_count == result.report_count):
        raise MissingInput(f"router counts disagree: log {result.log_count}, "
                           f"metrics {result.metric_count}, report {result.report_count}")
    return result


# --- flow metrics ---------------------------------------------------------------------------

FIGURE_KEYS = {
    "cells": "finish__design__instance__count",
    "cell_area_um2": "finish__design__instance__area",
    "fill_cells": "finish__design__instance__count__class:fill_cell",
    "die_area_um2": "finish__design__die__area",
    "core_area_um2": "finish__design__core__area",
    "utilization": "finish__design__instance__utilization",
    "setup_ws_ns": "finish__timing__setup__ws",
    "hold_ws_ns": "finish__timing__hold__ws",
    "setup_tns_ns": "finish__timing__setup__tns",
    "hold_tns_ns": "finish__timing__hold__tns",
}


def figures(report_metrics: Path) -> dict[str, float]:
    """The block's figures from the final report's metrics (6_report.json)."""
    if not report_metrics.is_file():
        raise MissingInput(f"flow metrics missing: {report_metrics}")
    try:
        data = json.loads(report_metrics.read_text())
    except ValueError as e:
        raise MissingInput(f"{report_metrics}: not JSON: {e}") from e
    out: dict[str, float] = {}
    for name, key in FIGURE_KEYS.items():
        if key not in data:
            raise MissingInput(f"{report_metrics}: no {key}")
        try:
            out[name] = float(data[key])
        except (TypeError, ValueError):
            raise MissingInput(f"{report_metrics}: {key} = {data[key]!r} is not a number") from None
    out["worst_slack_ns"] = worst_slack([out["setup_ws_ns"], out["hold_ws_ns"]])
    return out


def worst_slack(slacks: list[float]) -> float:
    """The worst (least) of several slacks."""
    if not slacks:
        raise MissingInput("no slack to judge")
    return min(slacks)


# --- the routed netlist (CDL from write_cdl) --------------------------------------------------

def _cdl_lines(text: str) -> list[str]:
    """CDL lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MissingInput("CDL continuation without a line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text: str) -> dict[str, tuple[list[str], list[tuple[str, list[str], str]]]]:
    """name -> (ports, [(instance, nets, master)]) of every .SUBCKT in a CDL text."""
    found: dict[str, tuple[list[str], list[tuple[str, list[str], str]]]] = {}
    current: str | None = None
    for line in _cdl_lines(text):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ENDS":
            current = None
        elif current is not None and head.startswith("X"):
            nets = [w for w in words[1:] if "=" not in w]
            found[current][1].append((words[0][1:], nets[:-1], nets[-1]))
    return found


@dataclass(frozen=True)
class NetlistCheck:
    masters: dict[str, int]        # master -> instance count in the top circuit
    bias_pins: list[str]           # instance/pin on the BIAS net (the generator's output included)
    bias_drivers: list[str]        # the generator's instance/pin on the BIAS net
    problems: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.problems


def _read_netlists(top_cdl: Path, master_cdls: list[Path], top: str):
    """(top ports, top instances, {master: ports}) of a routed netlist and its cell netlists."""
    blocks = subckts(Path(top_cdl).read_text())
    if top not in blocks:
        raise MissingInput(f"{top_cdl}: no .SUBCKT {top}")
    masters: dict[str, list[str]] = {}
    for m in master_cdls:
        for name, (ports, _) in subckts(Path(m).read_text()).items():
            masters[name] = ports
    top_ports, insts = blocks[top]
    return top_ports, insts, masters


BIAS_DRIVER = "irt_rbias"     # the cell whose BIAS output drives the block's bias net


def check_netlist(top_cdl: Path, master_cdls: list[Path], top: str,
                  irtick_cells: dict[str, int], bias_net: str = "BIAS",
                  driver: str = BIAS_DRIVER) -> NetlistCheck:
    """The routed block's netlist holds the expected irtick instances, and the bias
    net is no port of the block: it runs from the BIAS output of the generator
    (`driver`, whose instances irtick_cells counts) to the BIAS pin of every
    other irtick instance and to nothing else (no buffer, no other load)."""
    for p in (top_cdl, *master_cdls):
        if not Path(p).is_file():
            raise MissingInput(f"netlist missing: {p}")
    top_ports, insts, masters = _read_netlists(top_cdl, master_cdls, top)
    problems: list[str] = []
    counts: dict[str, int] = {}
    bias_pins: list[str] = []
    for inst, nets, master in insts:
        counts[master] = counts.get(master, 0) + 1
        if master not in masters:
            problems.append(f"{inst}: master {master} not in the cell netlists")
            continue
        pins = masters[master]
        if len(pins) != len(nets):
            problems.append(f"{inst}: {len(nets)} nets for {len(pins)} pins of {master}")
            continue
        bias_pins += [f"{inst}/{pin}" for pin, net in zip(pins, nets) if net == bias_net]
    if bias_net in top_ports:
        problems.append(f"{bias_net} is a port of {top}; {driver} must drive it")
    for cell, n in irtick_cells.items():
        if counts.get(cell, 0) != n:
            problems.append(f"{counts.get(cell, 0)} instances of {cell}, expected {n}")
    if irtick_cells.get(driver, 0) < 1:
        problems.append(f"no {driver} expected in the block: nothing drives {bias_net}")
    generators = sorted(f"{inst}/BIAS" for inst, _, master in insts if master == driver)
    drivers = sorted(p for p in bias_pins if p in generators)
    if not generators or drivers != generators:
        problems.append(f"net {bias_net} is driven by {drivers}, expected {generators or driver}")
    expected = sorted(f"{inst}/BIAS" for inst, _, master in insts if master in irtick_cells)
    if sorted(bias_pins) != expected:
        problems.append(f"net {bias_net} reaches {sorted(bias_pins)}, expected {expected}")
    return NetlistCheck(counts, sorted(bias_pins), drivers, tuple(problems))


OPEN_NET_PREFIX = "_unconnected_"   # write_cdl's name for a net on one open pin


def open_cell_pins(top_cdl: Path, master_cdls: list[Path], top: str) -> set[tuple[str, str]]:
    """(cell, PIN) pairs, cell in lower case and pin in upper case, that the routed
    netlist leaves open (a write_cdl '_unconnected_' net) on every instance of the cell."""
    top_ports, insts, masters = _read_netlists(top_cdl, master_cdls, top)
    uses: dict[str, int] = {}
    for _, nets, _ in insts:
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
    seen: dict[tuple[str, str], bool] = {}
    for _, nets, master in insts:
        pins = masters.get(master)
        if pins is None or len(pins) != len(nets):
            continue
        for pin, net in zip(pins, nets):
            key = (master.lower(), pin.upper())
            is_open = net.startswith(OPEN_NET_PREFIX) and uses[net] == 1 and net not in top_ports
            seen[key] = seen.get(key, True) and is_open
    return {k for k, v in seen.items() if v}


# --- placement in the final DEF: the forced cases and every abutment ------------------------------

_DEF_UNITS = re.compile(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
_DEF_COMPONENTS = re.compile(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", re.M | re.S)
_DEF_COMP = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+(.*?);", re.M | re.S)
_DEF_PLACE = re.compile(r"\+\s+(PLACED|FIXED|COVER|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")
_DEF_TRACKS = re.compile(r"^\s*TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;", re.M)
# DEF orientations of a cell in a row of the given OpenDB orientation
DEF_ORIENT = {"R0": {"N", "FN"}, "MX": {"FS", "S"}}


def def_components(def_text: str) -> tuple[int, dict[str, tuple[str, str, int, int, str]]]:
    """(database units per um, {instance: (master, status, x, y, orient)}) of a DEF.
    Every component the COMPONENTS header counts must be read, with its place."""
    m = _DEF_UNITS.search(def_text)
    if m is None:
        raise MissingInput("DEF without UNITS DISTANCE MICRONS")
    section = _DEF_COMPONENTS.search(def_text)
    if section is None:
        raise MissingInput("DEF without a COMPONENTS section")
    comps = {}
    for name, master, rest in _DEF_COMP.findall(section.group(2)):
        place = _DEF_PLACE.search(rest)
        if place is None:
            raise MissingInput(f"DEF component {name} has no place")
        status, x, y, orient = place.groups()
        comps[name] = (master, status, int(x), int(y), orient)
    if not comps or len(comps) != int(section.group(1)):
        raise MissingInput(f"DEF: read {len(comps)} components, its header says {section.group(1)}")
    return int(m.group(1)), comps


def def_tracks(def_text: str, layer: str, axis: str = "X") -> set[int]:
    """The positions of the routing tracks of `layer` along `axis` in a DEF."""
    found = [(int(s), int(n), int(step)) for a, s, n, step, l in _DEF_TRACKS.findall(def_text)
             if a == axis and l == layer]
    if not found:
        raise MissingInput(f"DEF without TRACKS {axis} on {layer}")
    return {s + i * step for s, n, step in found for i in range(n)}


def _read_def(def_path: Path) -> str:
    if not Path(def_path).is_file():
        raise MissingInput(f"DEF missing: {def_path}")
    return Path(def_path).read_text()


def check_forced(def_path: Path, placed, edges, widths: dict[str, int], track_layer: str,
                 tracks, die_x0: int = 0) -> list[str]:
    """Problems with the forced cases in a DEF (lengths in nm, 1000 DEF units per um):
    each instance FIXED at its stated place and in its row's orientation, each
    stated pair of instances sharing its edge, each edge on a track of
    `track_layer` or off the tracks as stated, and the DEF's tracks of that layer
    where the platform's make_tracks.tcl puts them (`tracks`: placement.Tracks,
    counted from the die's left edge `die_x0`)."""
    text = _read_def(def_path)
    units, comps = def_components(text)
    if units != 1000:
        raise MissingInput(f"{def_path}: {units} units per um, expected 1000")
    grid = def_tracks(text, track_layer)
    problems: list[str] = []
    wrong = sorted(t for t in grid if not tracks.on_track(t, die_x0))
    if wrong:
        problems.append(f"{track_layer} tracks at {wrong[:3]} nm are not where make_tracks.tcl puts them")
    for p in placed:
        if p.name not in comps:
            problems.append(f"{p.name} not placed")
            continue
        master, status, x, y, o = comps[p.name]
        if master != p.master:
            problems.append(f"{p.name} is a {master}, stated {p.master}")
        if status != "FIXED":
            problems.append(f"{p.name} is {status}, not FIXED")
        if (x, y) != (p.x, p.y):
            problems.append(f"{p.name} at ({x}, {y}), stated ({p.x}, {p.y})")
        if o not in DEF_ORIENT[p.orient]:
            problems.append(f"{p.name}: orientation {o} in a {p.orient} row")
    for e in edges:
        if e.left not in comps or e.right not in comps:
            continue
        lm, _, lx, ly, _ = comps[e.left]
        _, _, rx, ry, _ = comps[e.right]
        if lm not in widths:
            problems.append(f"{e.left}: master {lm} has no known width")
            continue
        if ly != ry or lx + widths[lm] != rx:
            problems.append(f"{e.left}|{e.right}: no shared edge ({e.left} ends at "
                            f"({lx + widths[lm]}, {ly}), {e.right} starts at ({rx}, {ry}))")
            continue
        if rx != e.x:
            problems.append(f"{e.left}|{e.right}: edge at x = {rx}, stated {e.x}")
        on = rx in grid
        if on != (e.kind == "on"):
            problems.append(f"{e.left}|{e.right}: edge at x = {rx} is {'on' if on else 'off'} a "
                            f"{track_layer} track, stated {e.kind}")
    return problems


@dataclass(frozen=True)
class Abutment:
    left: str
    right: str
    left_master: str
    right_master: str
    x: int
    y: int
    on_track: bool


def abutments(def_path: Path, widths: dict[str, int], track_layer: str) -> list[Abutment]:
    """Every pair of cells in a DEF that share a side edge in one row."""
    text = _read_def(def_path)
    units, comps = def_components(text)
    if units != 1000:
        raise MissingInput(f"{def_path}: {units} units per um, expected 1000")
    grid = def_tracks(text, track_layer)
    missing = sorted({m for m, *_ in comps.values()} - set(widths))
    if missing:
        raise MissingInput(f"no width for masters {missing}")
    by_left = {(x, y): n for n, (m, s, x, y, o) in comps.items()}
    out = []
    for name, (master, _, x, y, _) in sorted(comps.items()):
        right = by_left.get((x + widths[master], y))
        if right is not None:
            rx = x + widths[master]
            out.append(Abutment(name, right, master, comps[right][0], rx, y, rx in grid))
    return out


# --- top-level labels in the merged GDS ------------------------------------------------------------

def top_labels(gds: Path, top: str) -> dict[str, set[tuple[int, int]]]:
    """Text strings on the top cell -> the (layer, datatype) pairs they sit on."""
    from ..signoff import read_cell

    ly, cell = read_cell(gds, top, "label check")
    out: dict[str, set[tuple[int, int]]] = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, set()).add((info.layer, info.datatype))
    return out


def unlabelled_ports(labels: dict[str, set[tuple[int, int]]], ports: list[str],
                     text_datatype: int = 25) -> list[str]:
    """Ports without a label on a text layer (datatype 25) of the kit, which its LVS reads."""
    return sorted(p for p in ports if not any(dt == text_datatype for _, dt in labels.get(p, ())))
