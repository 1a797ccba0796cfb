"""NLDM tables, pin capacitances and leakage of one cell at one corner, from one
ngspice session on the extracted netlist."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import cells
from ..corners import Corner
from ..views import liberty
from . import bench, pincap, sim

# The kit's 7x7 grid of sg13g2_stdcell cells: input slew (ns, 20-80%), the
# same at every drive, and output load (pF) by drive, as the kit's own cells of
# that drive have it (drive 1: sg13g2_buf_1; drive 2: sg13g2_buf_2,
# sg13g2_inv_2): the first load 0.001 pF, the others scaled with the drive.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF_BY_DRIVE = {
    1: (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3),
    2: (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6),
}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def grid(cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(input slews, output loads) of the Liberty tables of `cell`, by its drive."""
    drive = cells.get(cell).drive
    if drive not in LOADS_PF_BY_DRIVE:
        raise NotImplementedError(f"{cell}: no Liberty grid for drive {drive}; "
                                  f"grids exist for drives {sorted(LOADS_PF_BY_DRIVE)}")
    return SLEWS_NS, LOADS_PF_BY_DRIVE[drive]


def reference_point(cell: str) -> tuple[float, float]:
    """(input slew ns, load pF) of the entry liberty.REFERENCE_INDEX of the
    cell's grid: the point of its Verilog specify delays, bias sweep, logic
    check and comparison with the kit."""
    slews, loads = grid(cell)
    i, j = liberty.REFERENCE_INDEX
    return slews[i], loads[j]


def greatest(values) -> float:
    """The largest of `values` (used for max_transition and max_capacitance)."""
    vals = list(values)
    if not vals:
        raise ValueError("greatest of nothing")
    out = vals[0]
    for v in vals[1:]:
        if v > out:
            out = v
    return out


def least(values) -> float:
    """The smallest of `values` (used for min_capacitance)."""
    vals = list(values)
    if not vals:
        raise ValueError("least of nothing")
    out = vals[0]
    for v in vals[1:]:
        if v < out:
            out = v
    return out


@dataclass
class CornerChar:
    """What one session measured.  Times in ns, capacitances in pF, power in pW."""
    cell: str
    corner: Corner
    bias: float
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    tables: dict[str, list[list[float]]] = field(default_factory=dict)   # [slew][load]
    a_rise_cap_pf: float = 0.0
    a_fall_cap_pf: float = 0.0
    bias_cap_pf: float = 0.0            # the greatest over the states of A (pincap)
    y_cap_pf: float = 0.0
    # each state's figure: {"bias": {"!A": .., "A": ..}, "y": {..}}
    cap_states: dict[str, dict[str, float]] = field(default_factory=dict)
    leakage_pw: dict[str, float] = field(default_factory=dict)   # {"!A": .., "A": ..}


def run_corner(dut: bench.Dut, corner: Corner, bias: float, work: Path,
               slews_ns=None, loads_pf=None) -> CornerChar:
    """One ngspice session: the table, then the static circuit (leakage, BIAS and Y
    capacitance).  The A capacitances are the charge into A over the rising and
    the falling half of the first table point (first slew, first load) over the
    supply; the BIAS and Y capacitances the greatest over A low and A high
    (pincap.py).  The grid is the cell's (grid()) unless given."""
    grid_slews, grid_loads = grid(dut.cell)
    slews_ns = tuple(grid_slews if slews_ns is None else slews_ns)
    loads_pf = tuple(grid_loads if loads_pf is None else loads_pf)
    deck = bench.table_deck(dut, corner, bias, slews_ns, loads_pf)
    static = bench.static_deck(dut, corner, bias)
    out = sim.run(deck, work, f"table_{corner.name}", {"static.cir": static})
    return parse_corner(out, dut.cell, corner, bias, slews_ns, loads_pf)


def parse_corner(out: str, cell: str, corner: Corner, bias: float, slews_ns, loads_pf) -> CornerChar:
    """Read the session's output; every table point and each static result must be there."""
    vdd = corner.vdd
    ns, nl = len(slews_ns), len(loads_pf)
    got = sim.grid_records(out, "tab", 10, ns, nl, f"{cell} {corner.name} table")
    res = CornerChar(cell, corner, bias, tuple(slews_ns), tuple(loads_pf))
    for name in TABLES:
        res.tables[name] = [[0.0] * nl for _ in range(ns)]
    for (i, j), (dr, df, tr, tf, qr, qf, yh, yl) in got.items():
        if yh < (1 - bench.SETTLED) * vdd or yl > bench.SETTLED * vdd:
            raise sim.SimFailed(f"{cell} {corner.name}: Y not settled at point {(i, j)} "
                                f"(high {yh:.4g} V, low {yl:.4g} V)")
        for name, v in zip(TABLES, (dr, df, tr, tf)):
            if v <= 0:
                raise sim.SimFailed(f"{cell} {corner.name}: {name} {v} s at point {(i, j)}")
            res.tables[name][i][j] = v * 1e9
        if (i, j) == (0, 0):
            res.a_rise_cap_pf = -qr / vdd * 1e12
            res.a_fall_cap_pf = qf / vdd * 1e12
    leak = sim.records(out, "leak", 2)
    ac = sim.records(out, "ac", 4)
    if len(leak) != 1 or len(ac) != 1:
        raise sim.SimFailed(f"{cell} {corner.name}: {len(leak)} leakage and {len(ac)} AC result lines")
    l0, l1 = (sim.number(x) for x in leak[0])
    # the branch current of a supply that delivers current is negative
    res.leakage_pw = {"!A": -l0 * vdd * 1e12, "A": -l1 * vdd * 1e12}
    b0, b1, y0, y1 = (bench.cap_from_ac(sim.number(x)) * 1e12 for x in ac[0])
    res.cap_states = {"bias": {"!A": b0, "A": b1}, "y": {"!A": y0, "A": y1}}
    res.bias_cap_pf = pincap.written(res.cap_states["bias"])
    res.y_cap_pf = pincap.written(res.cap_states["y"])
    for what, v in (("A rise capacitance", res.a_rise_cap_pf), ("A fall capacitance", res.a_fall_cap_pf),
                    ("BIAS capacitance", res.bias_cap_pf), ("Y capacitance", res.y_cap_pf),
                    ("leakage !A", res.leakage_pw["!A"]), ("leakage A", res.leakage_pw["A"])):
        if not v > 0:
            raise sim.SimFailed(f"{cell} {corner.name}: {what} is {v}")
    return res
