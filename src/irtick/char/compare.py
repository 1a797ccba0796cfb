"""The irtick delay cells beside the kit's own cells of the same drive: area,
delay, output transition, input capacitance, leakage and switching energy at
one slew/load point per drive, at tt and ss.

Run as `python -m irtick.char.compare`: it reads the figures of each irtick
cell from its committed Liberty (nominal bias and second bias point) and those
of the kit cells from the kit's own Liberty files, reads each cell's area a
second time from its LEF, simulates the switching energy of every cell with
one ngspice deck per corner, and writes the table between the markers of
docs/compare.md.

Figures read from Liberty tables are taken by bilinear interpolation at the
point of the irtick cell's group (point()): input slew POINT_SLEW_NS and the
second load of the cell's grid; the point is an entry of the irtick cell's grid
and of the kit cells' grids of that drive, so the interpolation returns the
table entry itself there.

Switching energy, for every cell the same deck and definition: the energy that
the cell's own VDD source delivers over one rising and one falling edge of A at
the point, less the static (leakage) energy over the same time and less
C_load * VDD^2 (what any driver of that load must deliver per cycle), halved:
the internal energy per output transition.  Kit cells run on the kit's SPICE
netlist (devices with junction areas, no wiring capacitance); the irtick cells
run on their klayout-pex 2.5D netlists, as their Liberty does.  The energy delivered by the
BIAS source is not counted (a DC source on a gate delivers no net charge over a
cycle), nor is the power of the bias generator that drives the track.
"""
from __future__ import annotations

import argparse
import datetime
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, kit, paths
from ..corners import CORNERS, NOMINAL_BIAS, Corner
from ..parallel import map_ordered
from ..signoff import pex
from ..views import liberty
from . import bench, libcheck, liberty_run, nldm, sim

BIASES = (NOMINAL_BIAS, liberty_run.SECOND_BIAS)
CORNER_NAMES = ("tt", "ss")

# Each irtick cell and the kit cells of its drive that a designer would place
# instead, compared at the irtick cell's point.  Drive 1: the plain buffer and
# the three delay gates.  Drive 2: sg13g2_buf_2, the kit's only non-inverting
# one-input cell of drive 2 (the kit's delay gates exist at drive 1 only, and
# its other drive-2 cells invert, have an enable, or are logic gates).
GROUPS: dict[str, tuple[str, ...]] = {
    "irt_dly_1": ("sg13g2_buf_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1",
                  "sg13g2_dlygate4sd3_1"),
    "irt_dly_2": ("sg13g2_buf_2",),
}
IRT_CELLS = tuple(GROUPS)
KIT_CELLS = tuple(k for ks in GROUPS.values() for k in ks)
KIT_INPUT, KIT_OUTPUT = "A", "X"
# The kit's Liberty files of the two CI corners (same supply and temperature as
# irtick.corners.CORNERS; checked when read).
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_LIBERTY_DIR = "libs.ref/sg13g2_stdcell/lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The compared input slew (20-80%, ns): the second slew of the kit's grid, the
# same at every drive.  The load is the second of the drive's grid (point()).
POINT_SLEW_NS = nldm.SLEWS_NS[liberty.REFERENCE_INDEX[0]]


def point(irt_cell: str) -> tuple[float, float]:
    """(input slew ns, load pF) at which an irtick cell and its kit cells are
    compared: the cell's Liberty reference point (nldm.reference_point), also the
    point of its Verilog specify delays and its bias sweep."""
    slew, load = nldm.reference_point(irt_cell)
    if slew != POINT_SLEW_NS:
        raise CompareFailed(f"{irt_cell}: reference slew {slew} ns, {POINT_SLEW_NS} ns expected")
    return slew, load

# Energy deck: A is held this long after each edge (ns); every output is checked
# to have settled within bench.SETTLED of its rail before the next edge.
ENERGY_HOLD_NS = 10.0
# Area read from Liberty and from the LEF SIZE must agree within this (um2).
AREA_TOL_UM2 = 1e-3

DOC = paths.REPO / "docs" / "compare.md"
BEGIN = "<!-- compare table: begin (written by python -m irtick.char.compare) -->"
END = "<!-- compare table: end -->"


class CompareFailed(kit.MissingInput):
    """An input of the comparison is missing, garbled or inconsistent."""


class OutsideGrid(ValueError):
    """A point outside a table's index: no extrapolation."""


# --------------------------------------------------------------------------- small rules
def worse(a: float, b: float) -> float:
    """The slower (larger) of two delays."""
    return a if a >= b else b


def _bracket(index, v: float) -> tuple[int, int, float]:
    if not index[0] <= v <= index[-1]:
        raise OutsideGrid(f"{v} outside the index {index[0]}..{index[-1]}")
    if len(index) == 1:
        return 0, 0, 0.0
    for k in range(len(index) - 1):
        if index[k] <= v <= index[k + 1]:
            return k, k + 1, (v - index[k]) / (index[k + 1] - index[k])
    raise OutsideGrid(f"{v} not bracketed by {index}")


def bilinear(index_1, index_2, rows, x: float, y: float) -> float:
    """Table value at (x on index_1, y on index_2), rows[i][j] belonging to
    (index_1[i], index_2[j]); on a grid point it is that entry."""
    i0, i1, u = _bracket(index_1, x)
    j0, j1, w = _bracket(index_2, y)
    return ((1 - u) * (1 - w) * rows[i0][j0] + (1 - u) * w * rows[i0][j1]
            + u * (1 - w) * rows[i1][j0] + u * w * rows[i1][j1])


# --------------------------------------------------------------------------- figures
@dataclass
class Figures:
    """One cell at one corner.  Times ns, capacitance pF, power pW, energy fJ."""
    cell: str
    corner: str
    bias: float | None                      # V on BIAS; None for a kit cell
    load_pf: float                          # load of the compared point
    source: str                             # the Liberty file read
    area_um2: float
    lef_area_um2: float
    a_cap_pf: float
    cell_rise_ns: float
    cell_fall_ns: float
    rise_transition_ns: float
    fall_transition_ns: float
    leakage_pw: float                       # cell_leakage_power
    leakage_states_pw: dict[str, float] = field(default_factory=dict)
    kit_energy_fj: float | None = None      # kit: mean of rise_power and fall_power at the point
    energy_fj: float | None = None          # simulated here (module docstring)

    @property
    def slower_ns(self) -> float:
        return worse(self.cell_rise_ns, self.cell_fall_ns)

    @property
    def key(self) -> str:
        return self.cell if self.bias is None else f"{self.cell}@{self.bias:.2f}"


def _one(items: list, what: str):
    if len(items) != 1:
        raise CompareFailed(f"{len(items)} {what}, one expected")
    return items[0]


def _check_units(lib: liberty.Group, where: str) -> None:
    want = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
    for k, v in want.items():
        if lib.simple(k) != v:
            raise CompareFailed(f"{where}: {k} is {lib.simple(k)!r}, {v!r} expected")
    cap = lib.attr("capacitive_load_unit")
    if cap is None or cap.args != ["1", "pf"]:
        raise CompareFailed(f"{where}: capacitive_load_unit is not (1,pf)")


def _check_corner(lib: liberty.Group, corner: str, where: str) -> None:
    c = CORNERS[corner]
    if abs(lib.number("nom_voltage") - c.vdd) > 1e-9 or abs(lib.number("nom_temperature") - c.temp) > 1e-9:
        raise CompareFailed(f"{where}: nominal {lib.number('nom_voltage')} V "
                            f"{lib.number('nom_temperature')} C, corner {corner} is {c.vdd} V {c.temp} C")


def _at_point(g: liberty.Group, kind: str, where: str, load_pf: float) -> float:
    i1, i2, rows = liberty._table(_one(g.groups(kind), f"{kind} tables in {where}"), f"{where} {kind}")
    return bilinear(i1, i2, rows, POINT_SLEW_NS, load_pf)


def kit_liberty(corner: str, kit_name: str = kit.KIT_NAME) -> Path:
    return kit.kit_file(f"{KIT_LIBERTY_DIR}/{KIT_LIBERTY[corner]}", kit_name)


def lef_areas(text: str) -> dict[str, float]:
    """{macro: width * height} from the SIZE line of each MACRO of a LEF text."""
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(2), re.M)
        if s is None:
            raise CompareFailed(f"LEF macro {m.group(1)} has no SIZE")
        out[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return out


def _lef_area(areas: dict[str, float], cell: str, liberty_area: float, where: str) -> float:
    if cell not in areas:
        raise CompareFailed(f"{where}: no LEF macro {cell}")
    if abs(areas[cell] - liberty_area) > AREA_TOL_UM2:
        raise CompareFailed(f"{cell}: area {liberty_area} um2 in Liberty, {areas[cell]:.4f} um2 in the LEF")
    return areas[cell]


def kit_figures(lib: liberty.Group, cell: str, corner: str, source: str,
                areas: dict[str, float], load_pf: float) -> Figures:
    """The figures of one kit cell from the kit's Liberty (already parsed), at
    input slew POINT_SLEW_NS and load load_pf."""
    where = f"{source} {cell}"
    g = _one([c for c in lib.groups("cell") if c.args == [cell]], f"cell groups {cell} in {source}")
    out = _one([p for p in g.groups("pin") if p.args == [KIT_OUTPUT]], f"pins {KIT_OUTPUT} of {where}")
    inp = _one([p for p in g.groups("pin") if p.args == [KIT_INPUT]], f"pins {KIT_INPUT} of {where}")
    if out.simple("function") != KIT_INPUT:
        raise CompareFailed(f"{where}: {KIT_OUTPUT} function is {out.simple('function')!r}")
    t = _one([x for x in out.groups("timing") if x.simple("related_pin") == KIT_INPUT],
             f"{KIT_INPUT}->{KIT_OUTPUT} timing groups of {where}")
    if t.simple("timing_sense") != "positive_unate":
        raise CompareFailed(f"{where}: timing_sense {t.simple('timing_sense')}")
    p = _one([x for x in out.groups("internal_power") if x.simple("related_pin") == KIT_INPUT],
             f"internal_power groups of {where}")
    if p.simple("when", required=False) is not None:
        raise CompareFailed(f"{where}: internal_power is state-dependent")
    states = {}
    for lp in g.groups("leakage_power"):
        states[lp.simple("when")] = lp.number("value")
    area = g.number("area")
    # rise_power/fall_power are energies in V^2 * pF = pJ per transition
    e_rise = _at_point(p, "rise_power", where, load_pf)
    e_fall = _at_point(p, "fall_power", where, load_pf)
    return Figures(cell, corner, None, load_pf, source, area, _lef_area(areas, cell, area, where),
                   inp.number("capacitance"),
                   _at_point(t, "cell_rise", where, load_pf), _at_point(t, "cell_fall", where, load_pf),
                   _at_point(t, "rise_transition", where, load_pf),
                   _at_point(t, "fall_transition", where, load_pf),
                   g.number("cell_leakage_power"), states,
                   kit_energy_fj=(e_rise + e_fall) / 2 * 1e3)


def irt_figures(cell: str, corner: str, bias: float, areas: dict[str, float],
                lib_dir: Path = paths.LIB) -> Figures:
    """The figures of an irtick cell from its committed Liberty at this corner
    and bias, at the cell's point."""
    _slew, load_pf = point(cell)
    path = liberty_run.liberty_path(lib_dir, cell, CORNERS[corner], bias)
    lib = liberty.read_library(path)
    _check_units(lib, path.name)
    _check_corner(lib, corner, path.name)
    v = liberty.read_cell(path, cell)
    a = _one([x for x in v.arcs if (x.related, x.output) == ("A", "Y")], f"A->Y arcs in {path.name}")
    pt = {t: bilinear(a.index_1, a.index_2, a.tables[t], POINT_SLEW_NS, load_pf)
          for t in liberty.TABLES}
    return Figures(cell, corner, bias, load_pf, path.name, v.area,
                   _lef_area(areas, cell, v.area, path.name), v.pins["A"].capacitance,
                   pt["cell_rise"], pt["cell_fall"], pt["rise_transition"], pt["fall_transition"],
                   v.cell_leakage, dict(v.leakage))


def read_figures(kit_name: str = kit.KIT_NAME, lib_dir: Path = paths.LIB) -> list[Figures]:
    """Every row of the table without the simulated energy: per corner, each
    irtick cell at each bias followed by its kit cells."""
    kit_areas = lef_areas(kit.kit_file(KIT_LEF, kit_name).read_text())
    irt_areas = {}
    for cell in IRT_CELLS:
        lef = paths.committed_lef(cell) if lib_dir == paths.LIB else Path(lib_dir) / f"{cell}.lef"
        if not lef.is_file():
            raise CompareFailed(f"LEF missing: {lef}")
        irt_areas.update(lef_areas(lef.read_text()))
    rows = []
    for corner in CORNER_NAMES:
        path = kit_liberty(corner, kit_name)
        lib = liberty.read_library(path)
        _check_units(lib, path.name)
        _check_corner(lib, corner, path.name)
        for cell, kit_cells in GROUPS.items():
            _slew, load_pf = point(cell)
            rows += [irt_figures(cell, corner, b, irt_areas, lib_dir) for b in BIASES]
            rows += [kit_figures(lib, c, corner, path.name, kit_areas, load_pf) for c in kit_cells]
    return rows


# --------------------------------------------------------------------------- energy
@dataclass(frozen=True)
class _Dut:
    key: str
    cell: str
    ports: tuple[str, ...]
    bias: float | None
    load_pf: float


def energy_duts(irt: dict[str, bench.Dut], kit_ports: dict[str, list[str]]) -> list[_Dut]:
    """Every compared cell in table order (per group: the irtick cell at each
    bias, then its kit cells), each with its group's load."""
    duts = []
    for cell, kit_cells in GROUPS.items():
        _slew, load_pf = point(cell)
        duts += [_Dut(f"{cell}@{b:.2f}", cell, irt[cell].ports, b, load_pf) for b in BIASES]
        duts += [_Dut(c, c, tuple(kit_ports[c]), None, load_pf) for c in kit_cells]
    return duts


def energy_deck(corner: Corner, irt: dict[str, bench.Dut], kit_spice: Path,
                kit_ports: dict[str, list[str]], slew_ns: float = POINT_SLEW_NS,
                hold_ns: float = ENERGY_HOLD_NS) -> tuple[str, list[_Dut]]:
    """One session: every kit cell and every irtick cell at each bias, side by
    side, each with its own VDD source and its group's load, all driven by one
    ideal A.  Echoes `IRT energy k q iqh iql yh yl` per cell: VDD charge over
    both edges (C), VDD current with A settled high and low (A), Y before the
    falling edge and at the end (V)."""
    g = bench._g
    vdd = corner.vdd
    missing = [c for c in IRT_CELLS if c not in irt]
    if missing:
        raise CompareFailed(f"no extracted netlist for {missing}")
    duts = energy_duts(irt, kit_ports)
    r = bench.ramp_ns(slew_ns)
    t1 = bench.T_START_NS
    t3 = t1 + r + hold_ns
    tend = t3 + r + hold_ns
    first, *others = [irt[c] for c in IRT_CELLS]
    lines = bench.header(f"irtick compare energy {corner.lib_suffix}", first, corner)
    lines += [f".include {d.netlist}" for d in others]
    lines += [f".include {kit_spice}",
              "Vvss vss 0 0",
              f"Va a 0 pwl(0 0 {g(t1 * 1e-9)} 0 {g((t1 + r) * 1e-9)} {g(vdd)} "
              f"{g(t3 * 1e-9)} {g(vdd)} {g((t3 + r) * 1e-9)} 0)"]
    for k, d in enumerate(duts):
        conn = {"VDD": f"vdd{k}", "VSS": "vss"}
        if d.bias is None:
            conn.update({KIT_INPUT: "a", KIT_OUTPUT: f"y{k}"})
        else:
            conn.update({"A": "a", "Y": f"y{k}", "BIAS": f"b{k}"})
            lines.append(f"Vb{k} b{k} 0 {g(d.bias)}")
        missing = set(d.ports) - set(conn)
        if missing:
            raise CompareFailed(f"{d.cell}: no connection for ports {sorted(missing)}")
        lines += [f"Vdd{k} vdd{k} 0 {g(vdd)}",
                  f"X{k} " + " ".join(conn[p] for p in d.ports) + f" {d.cell}",
                  f"Cl{k} y{k} 0 {g(d.load_pf * 1e-12)}"]
    lines += [".control", f"tran 1p {g((tend + 0.1) * 1e-9)} 0 {g(bench.TMAX_S)}"]
    for k in range(len(duts)):
        lines += [f"meas tran q{k} integ i(Vdd{k}) from=0 to={g(tend * 1e-9)}",
                  f"meas tran iqh{k} avg i(Vdd{k}) from={g((t3 - 1.0) * 1e-9)} to={g((t3 - 0.1) * 1e-9)}",
                  f"meas tran iql{k} avg i(Vdd{k}) from={g((tend - 1.0) * 1e-9)} to={g((tend - 0.1) * 1e-9)}",
                  f"meas tran yh{k} find v(y{k}) at={g(t3 * 1e-9)}",
                  f"meas tran yl{k} find v(y{k}) at={g(tend * 1e-9)}",
                  f"echo \"IRT energy {k} $&q{k} $&iqh{k} $&iql{k} $&yh{k} $&yl{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", duts


def parse_energy(out: str, corner: Corner, duts: list[_Dut],
                 slew_ns: float = POINT_SLEW_NS, hold_ns: float = ENERGY_HOLD_NS) -> dict[str, float]:
    """{dut key: internal energy per transition (fJ)}; every cell must report,
    once, and have settled."""
    vdd = corner.vdd
    r = bench.ramp_ns(slew_ns)
    t1 = bench.T_START_NS
    t3 = t1 + r + hold_ns
    tend = t3 + r + hold_ns
    got = {}
    for d, f in zip(duts, sim.indexed_records(out, "energy", 6, len(duts), "energy result")):
        q, iqh, iql, yh, yl = (sim.number(x) for x in f)
        if yh < (1 - bench.SETTLED) * vdd or yl > bench.SETTLED * vdd:
            raise sim.SimFailed(f"{d.key} {corner.name}: output not settled "
                                f"(high {yh:.4g} V, low {yl:.4g} V)")
        # a source that delivers current has a negative branch current
        e_total = -q * vdd
        e_static = -(iqh * t3 + iql * (tend - t3)) * 1e-9 * vdd
        e_load = d.load_pf * 1e-12 * vdd * vdd
        e = (e_total - e_static - e_load) / 2 * 1e15
        if not e > 0:
            raise sim.SimFailed(f"{d.key} {corner.name}: internal energy {e} fJ")
        got[d.key] = e
    return got


def kit_ports(kit_name: str = kit.KIT_NAME) -> tuple[Path, dict[str, list[str]]]:
    spice = kit.kit_file(KIT_SPICE, kit_name)
    text = spice.read_text()
    ports = {}
    for c in KIT_CELLS:
        p = pex.subckt_ports(text, c)
        if sorted(p) != sorted([KIT_INPUT, KIT_OUTPUT, "VDD", "VSS"]):
            raise CompareFailed(f"{spice.name}: {c} has ports {p}")
        ports[c] = p
    return spice, ports


def simulate_energy(irt_netlists: dict[str, Path], work: Path,
                    kit_name: str = kit.KIT_NAME) -> dict[str, dict[str, float]]:
    """{corner: {dut key: fJ}}; one ngspice session per corner, side by side.
    irt_netlists: {irtick cell: its extracted netlist}."""
    irt = {c: bench.Dut.from_netlist(Path(n), c, cells.get(c).ports) for c, n in irt_netlists.items()}
    spice, ports = kit_ports(kit_name)

    def one(corner: Corner):
        deck, duts = energy_deck(corner, irt, spice, ports)
        out = sim.run(deck, Path(work) / corner.name, f"energy_{corner.name}")
        return parse_energy(out, corner, duts)

    return dict(zip(CORNER_NAMES, map_ordered(lambda c: one(CORNERS[c]), CORNER_NAMES)))


def run(work: Path, irt_netlists: dict[str, Path] | None = None,
        kit_name: str = kit.KIT_NAME) -> list[Figures]:
    """Every row with its simulated energy.  Each irtick cell without a given
    netlist is drawn and extracted first (as `irtick char` does)."""
    work = Path(work)
    rows = read_figures(kit_name)
    netlists = dict(irt_netlists or {})
    for cell in IRT_CELLS:
        if cell not in netlists:
            dut, _area = liberty_run.extract(cell, work / "extract" / cell)
            netlists[cell] = dut.netlist
    energy = simulate_energy(netlists, work / "energy", kit_name)
    for r in rows:
        r.energy_fj = energy[r.corner][r.key]
    return rows


# --------------------------------------------------------------------------- table
COLUMNS = (
    # (heading, attribute, scale, digits)
    ("load (pF)", "load_pf", 1.0, 4),
    ("area (um2)", "area_um2", 1.0, 4),
    ("A capacitance (fF)", "a_cap_pf", 1e3, 3),
    ("delay rise (ns)", "cell_rise_ns", 1.0, 4),
    ("delay fall (ns)", "cell_fall_ns", 1.0, 4),
    ("slower edge (ns)", "slower_ns", 1.0, 4),
    ("transition rise (ns)", "rise_transition_ns", 1.0, 4),
    ("transition fall (ns)", "fall_transition_ns", 1.0, 4),
    ("leakage (pW)", "leakage_pw", 1.0, 1),
    ("energy per transition, ngspice (fJ)", "energy_fj", 1.0, 2),
    ("kit Liberty internal energy (fJ)", "kit_energy_fj", 1.0, 2),
)
TIME_ATTRS = {"cell_rise_ns", "cell_fall_ns", "slower_ns", "rise_transition_ns", "fall_transition_ns"}
NONE_TEXT = "n/a"


def markdown(rows: list[Figures]) -> str:
    head = "| cell | corner | BIAS (V) | " + " | ".join(c[0] for c in COLUMNS) + " |"
    lines = [head, "|---" * (3 + len(COLUMNS)) + "|"]
    for r in rows:
        vals = [r.cell, r.corner, "-" if r.bias is None else f"{r.bias:.2f}"]
        for _h, attr, scale, digits in COLUMNS:
            v = getattr(r, attr)
            vals.append(NONE_TEXT if v is None else f"{v * scale:.{digits}f}")
        lines.append("| " + " | ".join(vals) + " |")
    return "\n".join(lines) + "\n"


def read_markdown(text: str) -> dict[tuple[str, str, str], dict[str, float | None]]:
    """The table back: {(cell, corner, bias text): {attribute: value in the
    Figures units}}.  A row or cell that does not parse raises CompareFailed."""
    out = {}
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    if len(lines) < 3:
        raise CompareFailed("no comparison table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != ["cell", "corner", "BIAS (V)"] + [c[0] for c in COLUMNS]:
        raise CompareFailed(f"comparison table heading differs: {head}")
    for ln in lines[2:]:
        f = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(f) != 3 + len(COLUMNS):
            raise CompareFailed(f"table row with {len(f)} cells: {ln!r}")
        key = (f[0], f[1], f[2])
        if key in out:
            raise CompareFailed(f"table row {key} twice")
        vals = {}
        for (_h, attr, scale, _d), txt in zip(COLUMNS, f[3:]):
            if txt == NONE_TEXT:
                vals[attr] = None
                continue
            try:
                vals[attr] = float(txt) / scale
            except ValueError as e:
                raise CompareFailed(f"table cell {txt!r} in row {key} is not a number") from e
        out[key] = vals
    return out


def allowed(attr: str, made: float) -> float:
    """How far a written figure of the column `attr` may lie from a newly made
    one: the committed-against-regenerated limit, 1% of the made figure, or
    0.5 ps for times, or the rounding of the printed digits (0.6 of a unit of
    the last digit), whichever is larger."""
    _h, _a, scale, digits = next(c for c in COLUMNS if c[1] == attr)
    if attr in TIME_ATTRS:
        return max(libcheck.REGEN_REL * abs(made), libcheck.REGEN_ABS_NS)
    return max(libcheck.REGEN_REL * abs(made), 0.6 * 10 ** -digits / scale)


def table_fails(doc_rows: dict, rows: list[Figures]) -> list[str]:
    """The written table against newly made rows: the same rows, each figure
    within `allowed` of the made one."""
    fails = []
    new = {}
    for r in rows:
        new[(r.cell, r.corner, "-" if r.bias is None else f"{r.bias:.2f}")] = r
    if set(new) != set(doc_rows):
        fails.append(f"rows {sorted(doc_rows)} in the document, {sorted(new)} made")
    for key in sorted(set(new) & set(doc_rows)):
        for _h, attr, _scale, _digits in COLUMNS:
            a, b = doc_rows[key][attr], getattr(new[key], attr)
            if a is None or b is None:
                if a is not b:
                    fails.append(f"{key} {attr}: {a} written, {b} made")
                continue
            if not abs(a - b) <= allowed(attr, b):
                fails.append(f"{key} {attr}: {a} written, {b:.6g} made")
    return fails


def doc_table(text: str) -> str:
    """The text between the markers of docs/compare.md."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CompareFailed("docs/compare.md: table markers missing or out of order")
    return text[text.index(BEGIN) + len(BEGIN):text.index(END)]


def point_text() -> str:
    """The compared point of every group, as the table's heading line states it."""
    loads = ", ".join(f"{point(c)[1]} pF for {c} and {', '.join(ks)}" for c, ks in GROUPS.items())
    return (f"input slew {POINT_SLEW_NS} ns (20-80%) for every row; load (column 'load') "
            f"the second of each drive's grid: {loads}")


def table_block(rows: list[Figures], command: str, date: str) -> str:
    return (f"\nMade by `{command}` on {date}.  Point: {point_text()}.\n\n"
            + markdown(rows) + "\n")


def write_doc(doc: Path, rows: list[Figures], command: str, date: str) -> None:
    text = Path(doc).read_text()
    doc_table(text)
    head, rest = text.split(BEGIN, 1)
    _old, tail = rest.split(END, 1)
    Path(doc).write_text(head + BEGIN + table_block(rows, command, date) + END + tail)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m irtick.char.compare", description=__doc__.split("\n")[0])
    ap.add_argument("--doc", type=Path, default=DOC, help="document whose table is rewritten")
    ap.add_argument("--work", type=Path, default=paths.BUILD / "compare")
    ap.add_argument("--no-write", action="store_true", help="print the table only")
    a = ap.parse_args(argv)
    rows = run(a.work)
    date = datetime.date.today().isoformat()
    block = table_block(rows, "python -m irtick.char.compare", date)
    print(block)
    if not a.no_write:
        write_doc(a.doc, rows, "python -m irtick.char.compare", date)
        print(f"written: {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
