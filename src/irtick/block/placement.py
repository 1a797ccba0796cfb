"""Where the block's forced cases go.

The rows come from the floorplan of the config template (DIE_AREA, CORE_AREA);
the Metal2 routing tracks from the flow platform's make_tracks.tcl (offset from
the die's lower left corner, and pitch); the cell widths from the LEF the flow
reads.  For each group of design_files.FORCED_GROUPS this module finds the
site, nearest the middle of its row, at which every shared edge falls on or off
a Metal2 track as the table states, and writes the placements into the Tcl
file that the flow's hooks read (forced.tcl).

All lengths are integers in nm (database units of the flow, 1000 per um).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit, template
from . import design_files
from .design_files import EDGE_OFF_TRACK, EDGE_ON_TRACK, DesignError, ForcedGroup

TRACK_LAYER = "Metal2"          # the kit's vertical routing layer
PLATFORM = "ihp-sg13g2"
DBU_PER_UM = 1000


def um(text: str) -> int:
    """um text -> nm, exactly (a value off the 1 nm grid is an error)."""
    value = float(text) * DBU_PER_UM
    if abs(value - round(value)) > 1e-6:
        raise DesignError(f"{text} um is not on the 1 nm grid")
    return round(value)


# --- the floorplan -----------------------------------------------------------------------

@dataclass(frozen=True)
class Floorplan:
    die: tuple[int, int, int, int]
    core: tuple[int, int, int, int]
    site: int = template.SITE
    row_height: int = template.HEIGHT

    @property
    def row_x(self) -> int:
        """The rows start on the first site boundary inside the core (from the die origin)."""
        x0 = self.die[0]
        return x0 + math.ceil((self.core[0] - x0) / self.site) * self.site

    @property
    def row_y0(self) -> int:
        y0 = self.die[1]
        return y0 + math.ceil((self.core[1] - y0) / self.row_height) * self.row_height

    @property
    def sites(self) -> int:
        return (self.core[2] - self.row_x) // self.site

    @property
    def rows(self) -> int:
        return (self.core[3] - self.row_y0) // self.row_height

    def row_y(self, row: int) -> int:
        if not 0 <= row < self.rows:
            raise DesignError(f"row {row} outside the core's {self.rows} rows")
        return self.row_y0 + row * self.row_height

    @staticmethod
    def row_orient(row: int) -> str:
        """The flow's rows alternate from the bottom: R0, MX, R0, ..."""
        return design_files.ROW_ORIENTS[row % 2]


def floorplan(config_text: str | None = None) -> Floorplan:
    """DIE_AREA and CORE_AREA of the config template."""
    text = design_files.read(design_files.CONFIG_TEMPLATE) if config_text is None else config_text
    areas = {}
    for var in ("DIE_AREA", "CORE_AREA"):
        m = re.search(rf"^\s*export\s+{var}\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M)
        if m is None:
            raise DesignError(f"config template sets no {var} of four numbers")
        areas[var] = tuple(um(v) for v in m.groups())
    return Floorplan(areas["DIE_AREA"], areas["CORE_AREA"])


# --- the Metal2 tracks -----------------------------------------------------------------------

@dataclass(frozen=True)
class Tracks:
    offset: int     # first track from the die's lower left corner
    pitch: int

    def on_track(self, x: int, die_x0: int = 0) -> bool:
        return (x - die_x0 - self.offset) % self.pitch == 0


def make_tracks_file() -> Path:
    return kit.flow_home() / "platforms" / PLATFORM / "make_tracks.tcl"


def read_tracks(text: str, layer: str = TRACK_LAYER) -> Tracks:
    """The x offset and pitch of `layer` in a make_tracks.tcl text."""
    lines = [l for l in text.splitlines() if re.match(rf"\s*make_tracks\s+{re.escape(layer)}\s", l)]
    if len(lines) != 1:
        raise DesignError(f"make_tracks.tcl: {len(lines)} lines for {layer}, expected 1")
    words = lines[0].split()
    opts = dict(zip(words[2::2], words[3::2]))
    try:
        return Tracks(um(opts["-x_offset"]), um(opts["-x_pitch"]))
    except KeyError as e:
        raise DesignError(f"make_tracks.tcl: {layer} has no {e.args[0]}") from None


def flow_tracks() -> Tracks:
    p = make_tracks_file()
    if not p.is_file():
        raise kit.MissingInput(f"platform track file missing: {p}")
    return read_tracks(p.read_text())


# --- the forced placements ---------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    x: int
    y: int
    orient: str
    width: int
    group: str


@dataclass(frozen=True)
class Edge:
    group: str
    left: str       # instance on the left
    right: str
    x: int
    y: int
    kind: str       # EDGE_ON_TRACK or EDGE_OFF_TRACK


def place_group(group: ForcedGroup, masters: dict[str, str], widths: dict[str, int],
                fp: Floorplan, tracks: Tracks) -> tuple[list[Placed], list[Edge]]:
    """The group's instances, edge to edge from the site nearest the middle of its row
    at which each shared edge has its stated kind."""
    if group.orient != fp.row_orient(group.row):
        raise DesignError(f"group {group.name}: row {group.row} is {fp.row_orient(group.row)}, "
                          f"not {group.orient}")
    if len(group.edges) != len(group.cells) - 1:
        raise DesignError(f"group {group.name}: {len(group.edges)} edge kinds for {len(group.cells)} cells")
    if set(group.edges) - {EDGE_ON_TRACK, EDGE_OFF_TRACK}:
        raise DesignError(f"group {group.name}: unknown edge kind in {group.edges}")
    w = []
    for name in group.cells:
        if name not in masters:
            raise DesignError(f"group {group.name}: no instance {name} in the netlist")
        if masters[name] not in widths:
            raise DesignError(f"group {group.name}: no width for {masters[name]}")
        if widths[masters[name]] % fp.site:
            raise DesignError(f"{masters[name]} is not a whole number of sites wide")
        w.append(widths[masters[name]])
    total = sum(w) // fp.site
    if total > fp.sites:
        raise DesignError(f"group {group.name} ({total} sites) is wider than a row ({fp.sites})")
    middle = (fp.sites - total) // 2
    # nearest the middle first: middle, middle+1, middle-1, ...
    order = sorted(range(fp.sites - total + 1), key=lambda s: (abs(s - middle), s))
    y = fp.row_y(group.row)
    for start in order:
        x = fp.row_x + start * fp.site
        xs = []
        for width in w:
            xs.append(x)
            x += width
        kinds = [EDGE_ON_TRACK if tracks.on_track(e, fp.die[0]) else EDGE_OFF_TRACK for e in xs[1:]]
        if tuple(kinds) == group.edges:
            placed = [Placed(n, masters[n], xi, y, group.orient, wi, group.name)
                      for n, xi, wi in zip(group.cells, xs, w)]
            edges = [Edge(group.name, a, b, e, y, k)
                     for a, b, e, k in zip(group.cells, group.cells[1:], xs[1:], kinds)]
            return placed, edges
    raise DesignError(f"group {group.name}: no site in row {group.row} gives the edges {group.edges}")


def place_all(masters: dict[str, str], widths: dict[str, int], fp: Floorplan | None = None,
              tracks: Tracks | None = None, groups=design_files.FORCED_GROUPS
              ) -> tuple[list[Placed], list[Edge]]:
    fp = floorplan() if fp is None else fp
    tracks = flow_tracks() if tracks is None else tracks
    seen: set[str] = set()
    rows: set[int] = set()
    placed: list[Placed] = []
    edges: list[Edge] = []
    for g in groups:
        if g.row in rows:
            raise DesignError(f"two forced groups in row {g.row}")
        rows.add(g.row)
        twice = seen & set(g.cells)
        if twice or len(set(g.cells)) != len(g.cells):
            raise DesignError(f"instance placed twice: {sorted(twice) or g.cells}")
        seen |= set(g.cells)
        p, e = place_group(g, masters, widths, fp, tracks)
        placed += p
        edges += e
    return placed, edges


def lef_widths(lef_text: str) -> dict[str, int]:
    """MACRO name -> SIZE width in nm of every macro in a LEF text."""
    out = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", lef_text, re.M | re.S):
        m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if m is None:
            raise DesignError(f"LEF macro {name} has no SIZE")
        out[name] = um(m.group(1))
    if not out:
        raise DesignError("LEF without a MACRO")
    return out


def kit_lef() -> Path:
    """The kit cells' LEF that the flow reads (the platform's SC_LEF)."""
    p = kit.flow_home() / "platforms" / PLATFORM / "lef" / "sg13g2_stdcell.lef"
    if not p.is_file():
        raise kit.MissingInput(f"platform cell LEF missing: {p}")
    return p


def forced_tcl(placed: list[Placed], fp: Floorplan, irtick_cells: list[str]) -> str:
    """forced.tcl: the irtick masters that are dont_touch, each forced instance
    with its place, and the forced kit instances that are dont_touch."""
    lines = ["# Written by irtick.block.flow from design_files.FORCED_GROUPS (irtick.block.placement).",
             f"set irt_dont_touch_cells {{{' '.join(design_files.dont_touch_masters(irtick_cells))}}}",
             f"set irt_row_x {fp.row_x}",
             f"set irt_site {fp.site}",
             "# instance master x y orient (nm)",
             "set irt_forced {"]
    lines += [f"  {p.name} {p.master} {p.x} {p.y} {p.orient}" for p in placed]
    lines.append("}")
    keep = [p.name for p in placed if p.master in design_files.FORCED_DONT_TOUCH_KIT_MASTERS]
    lines.append(f"set irt_forced_dont_touch {{{' '.join(keep)}}}")
    return "\n".join(lines) + "\n"
