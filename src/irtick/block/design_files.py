"""The block's design files (package data in block/design/) and what they state.

The design is a gate-level netlist, its SDC, two flow hooks and a config.mk
template.  This module reads them (the instances of the netlist, the
floorplan of the config, the values of the SDC, compared with docs/block.md
by a test) and states the forced cases: the groups of instances that the
placement hook puts edge to edge at fixed places.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

DESIGN_NAME = "irt_blk"
NETLIST = "irt_blk.v"
SDC = "irt_blk.sdc"
CONFIG_TEMPLATE = "config.mk.in"
HOOKS = ("pre_floorplan.tcl", "post_floorplan.tcl")
FILES = (NETLIST, SDC, CONFIG_TEMPLATE, *HOOKS)

EDGE_ON_TRACK = "on"     # the shared edge lies on a Metal2 routing track of the flow
EDGE_OFF_TRACK = "off"   # it lies between two Metal2 tracks
ROW_ORIENTS = ("R0", "MX")


@dataclass(frozen=True)
class ForcedGroup:
    """Instances at fixed positions (forced): edge to edge from left to right in
    one row, and FIXED there.  `row` counts the core's rows from the bottom (0);
    `edges` gives, for each shared edge from the left, whether it must lie on a
    Metal2 track.  The group starts at the site nearest the middle of the row at
    which every edge has its stated kind (irtick.block.placement computes it and
    writes the placements)."""
    name: str
    row: int
    orient: str
    cells: tuple[str, ...]
    edges: tuple[str, ...]


# The forced cases: every other irtick and kit instance is placed by the flow.
# Groups A to D hold irtick|irtick edges on and off a Metal2 track for each order
# of two of irt_dly_1 and irt_dly_2, kit|irtick and irtick|kit edges (kit buffer
# or flop on the left, the stage's tap flop on the right), in R0 and MX rows.
# Groups E, F and H to L hold the edges with a sampler or a TDC tap (irtick cells
# only).  A site edge lies on a track once every 7 sites and the cells are 11, 12,
# 6 and 18 sites wide (4, 5, 6 and 4 sites past a multiple of 7), so two on-track
# edges of one group are at least three cells apart; the 24 ordered kinds with
# irt_sati_1 or irt_tdctap_1 take these seven groups (docs/block.md).  Group G
# holds one of the block's two irt_rbias (102 sites of a 135-site row) between a
# stage (on a track) and a sampler (off the tracks: 102 sites is 4 sites past a
# multiple of 7); the other irt_rbias is left to the placers.  The other edges
# of irt_rbias with irtick cells are not forced (docs/block.md, and the listed
# miss in tests/test_block_units.py).
ON, OFF = EDGE_ON_TRACK, EDGE_OFF_TRACK
FORCED_GROUPS: tuple[ForcedGroup, ...] = (
    ForcedGroup("A", 2, "R0", ("launch", "dly0", "dly1", "dly2", "dly3", "tap1"), (OFF, ON, OFF, OFF, OFF)),
    ForcedGroup("B", 5, "MX", ("seg1", "dly8", "dly9", "dly10", "dly11", "tap5"), (OFF, OFF, ON, OFF, OFF)),
    ForcedGroup("C", 10, "R0", ("seg2", "dly16", "dly17", "dly18", "dly19", "tap9"), (ON, OFF, OFF, ON, OFF)),
    ForcedGroup("D", 13, "MX", ("seg3", "dly24", "dly25", "dly26", "dly27", "tap13"), (OFF, ON, OFF, OFF, ON)),
    ForcedGroup("E", 7, "MX", ("dly12", "smp5"), (ON,)),
    ForcedGroup("F", 15, "MX", ("smp10", "dly21", "ttap2", "dly13", "smp11", "ttap3", "ttap4", "dly23"),
                (ON, OFF, OFF, ON, OFF, OFF, ON)),
    ForcedGroup("G", 8, "R0", ("dly15", "rbias", "smp8"), (ON, OFF)),
    ForcedGroup("H", 0, "R0", ("dly20", "ttap5"), (ON,)),
    ForcedGroup("I", 3, "MX", ("ttap6", "smp4"), (ON,)),
    ForcedGroup("J", 18, "R0", ("smp12", "smp13", "dly22", "ttap8", "ttap9", "dly28", "smp14", "dly6"),
                (ON, OFF, OFF, ON, OFF, OFF, ON)),
    ForcedGroup("K", 20, "R0", ("dly7", "smp1", "ttap11", "smp6", "smp7", "dly31", "ttap12"),
                (OFF, ON, OFF, OFF, OFF, ON)),
    ForcedGroup("L", 23, "MX", ("ttap14", "dly14"), (ON,)),
)


# Forced kit cells that the flow could remove (a buffer reads as Y = A to the
# resizer's buffer removal): they are dont_touch.  Forced flops are not: a
# dont_touch load stops the resizer from buffering the reset net (RSZ-3006);
# the check on 6_final.def confirms that they kept their master and place.
FORCED_DONT_TOUCH_KIT_MASTERS = ("sg13g2_buf_1",)


# irtick cells with a clock pin are not dont_touch: clock tree synthesis must
# connect their CLK to the clock tree, and a dont_touch instance's pin cannot be
# moved to another net (ODB-0370, seen on this design on 2026-12-17).  Neither
# the resizer's buffer removal (three inputs, a flop) nor its resizing (they are
# on DONT_USE_CELLS and no other cell has their function) can change them; the
# netlist gate counts them in the routed block.
CLOCKED_IRTICK_MASTERS = ("irt_tdctap_1",)


def dont_touch_masters(irtick_cells) -> list[str]:
    """The irtick masters whose instances pre_floorplan.tcl marks dont_touch."""
    return sorted(c for c in irtick_cells if c not in CLOCKED_IRTICK_MASTERS)


def forced_instances(groups=FORCED_GROUPS) -> list[str]:
    return [name for g in groups for name in g.cells]


def forced_table(masters: dict[str, str], groups=FORCED_GROUPS) -> list[tuple[str, ...]]:
    """The forced cases as docs/block.md states them: one row per shared edge
    (group, row, orientation, left instance (master), right instance (master), edge)."""
    rows = []
    for g in groups:
        for (a, b), kind in zip(zip(g.cells, g.cells[1:]), g.edges):
            rows.append((g.name, str(g.row), g.orient, f"{a} ({masters.get(a, '?')})",
                         f"{b} ({masters.get(b, '?')})", kind))
    return rows


class DesignError(ValueError):
    """A design file says something this module cannot read: a failed check."""


def design_dir() -> Path:
    return Path(str(resources.files("irtick.block").joinpath("design")))


def read(name: str) -> str:
    p = design_dir() / name
    if not p.is_file():
        raise DesignError(f"design file missing: {p}")
    return p.read_text()


# --- the netlist --------------------------------------------------------------------

_INST = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(", re.M)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "endmodule", "assign"}


def instances(verilog: str) -> dict[str, str]:
    """Instance name -> master of a flat gate-level module."""
    out: dict[str, str] = {}
    for master, inst in _INST.findall(verilog):
        if master in _KEYWORDS:
            continue
        if inst in out:
            raise DesignError(f"instance {inst} appears twice")
        out[inst] = master
    if not out:
        raise DesignError("no instance found in the netlist")
    return out


def ports(verilog: str) -> list[str]:
    m = re.search(r"^\s*module\s+\w+\s*\(([^)]*)\)\s*;", verilog, re.M)
    if m is None:
        raise DesignError("no module header")
    return [p.strip() for p in m.group(1).split(",") if p.strip()]


# --- the SDC --------------------------------------------------------------------------

@dataclass
class SdcValues:
    design: str = ""
    clocks: dict[str, tuple[float, str]] = field(default_factory=dict)   # name -> (period ns, port)
    uncertainty: dict[str, float] = field(default_factory=dict)          # clock -> ns
    input_delay: dict[str, tuple[float, str]] = field(default_factory=dict)   # port -> (ns, clock)
    output_delay: dict[str, tuple[float, str]] = field(default_factory=dict)  # port -> (ns, clock)
    load: dict[str, float] = field(default_factory=dict)                 # port -> pF
    max_transition: float | None = None                                  # ns, whole design
    max_fanout: float | None = None                                      # whole design
    max_capacitance: float | None = None                                 # pF, whole design
    derates: list[str] = field(default_factory=list)                     # set_timing_derate lines
    false_from: list[str] = field(default_factory=list)                  # ports


def _objs(text: str) -> list[str]:
    m = re.fullmatch(r"\[get_(?:ports|clocks)\s+(?:\{([^}]*)\}|(\S+))\]", text.strip())
    if m is None:
        raise DesignError(f"unparsed object list {text!r}")
    return (m.group(1) or m.group(2)).split()


def _num(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise DesignError(f"not a plain number: {text!r}") from None


def parse_sdc(text: str) -> SdcValues:
    """The values of the block's SDC.  Every non-comment line must be one of the
    commands below with plain numbers; anything else raises DesignError."""
    v = SdcValues()
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        cmd, _, rest = line.partition(" ")
        rest = rest.strip()
        try:
            if cmd == "current_design":
                v.design = rest
            elif cmd == "create_clock":
                m = re.fullmatch(r"-name\s+(\S+)\s+-period\s+(\S+)\s+(\[.*\])", rest)
                if m is None:
                    raise DesignError("create_clock form")
                (port,) = _objs(m.group(3))
                v.clocks[m.group(1)] = (_num(m.group(2)), port)
            elif cmd == "set_clock_uncertainty":
                m = re.fullmatch(r"(\S+)\s+(\[.*\])", rest)
                if m is None:
                    raise DesignError("set_clock_uncertainty form")
                for c in _objs(m.group(2)):
                    v.uncertainty[c] = _num(m.group(1))
            elif cmd in ("set_input_delay", "set_output_delay"):
                m = re.fullmatch(r"(\S+)\s+-clock\s+(\S+)\s+(\[.*\])", rest)
                if m is None:
                    raise DesignError(f"{cmd} form")
                table = v.input_delay if cmd == "set_input_delay" else v.output_delay
                for p in _objs(m.group(3)):
                    if p in table:
                        raise DesignError(f"{cmd} twice on {p}")
                    table[p] = (_num(m.group(1)), m.group(2))
            elif cmd == "set_load":
                m = re.fullmatch(r"(\S+)\s+(\[.*\])", rest)
                if m is None:
                    raise DesignError("set_load form")
                for p in _objs(m.group(2)):
                    v.load[p] = _num(m.group(1))
            elif cmd in ("set_max_transition", "set_max_fanout", "set_max_capacitance"):
                m = re.fullmatch(r"(\S+)\s+\[current_design\]", rest)
                if m is None:
                    raise DesignError(f"{cmd} form")
                setattr(v, cmd[4:], _num(m.group(1)))
            elif cmd == "set_timing_derate":
                v.derates.append(rest)
            elif cmd == "set_false_path":
                m = re.fullmatch(r"-from\s+(\[.*\])", rest)
                if m is None:
                    raise DesignError("set_false_path form")
                v.false_from += _objs(m.group(1))
            else:
                raise DesignError(f"unknown command {cmd}")
        except DesignError as e:
            raise DesignError(f"SDC line {n}: {e}: {raw.strip()!r}") from None
    if not v.clocks:
        raise DesignError("SDC defines no clock")
    return v


def _fmt(x: float) -> str:
    return f"{x:g}"


def _ports_key(ports: list[str]) -> str:
    return " ".join(sorted(ports, key=lambda p: (re.sub(r"\d+$", "", p), int(re.search(r"(\d*)$", p).group(1) or 0))))


def stated_values(v: SdcValues, lib_corner_suffix: str, rc_source: str) -> dict[str, str]:
    """The timing set-up as key -> value strings, in the form docs/block.md states it:
    one entry per clock, per delay value (ports with equal values grouped) and per limit."""
    out: dict[str, str] = {"design": v.design}
    for name, (period, port) in v.clocks.items():
        out[f"clock {name} port"] = port
        out[f"clock {name} period"] = _fmt(period)
        out[f"clock {name} uncertainty"] = _fmt(v.uncertainty[name]) if name in v.uncertainty else "none"
    for label, table in (("input_delay", v.input_delay), ("output_delay", v.output_delay)):
        grouped: dict[tuple[float, str], list[str]] = {}
        for port, key in table.items():
            grouped.setdefault(key, []).append(port)
        for (value, clock), ports in grouped.items():
            out[f"{label} {_ports_key(ports)}"] = f"{_fmt(value)} {clock}"
    grouped_load: dict[float, list[str]] = {}
    for port, value in v.load.items():
        grouped_load.setdefault(value, []).append(port)
    for value, ports in grouped_load.items():
        out[f"load {_ports_key(ports)}"] = _fmt(value)
    for limit in ("max_transition", "max_fanout", "max_capacitance"):
        value = getattr(v, limit)
        out[limit] = "none" if value is None else _fmt(value)
    out["derates"] = "; ".join(v.derates) if v.derates else "none"
    out["false_path from"] = " ".join(sorted(v.false_from)) if v.false_from else "none"
    out["liberty corner"] = lib_corner_suffix
    out["rc"] = rc_source
    return out
