"""Static characterisation of the cells that have no logic arc (irt_rbias).

One ngspice session per corner on the extracted netlist (klayout-pex 2.5D): the
operating point with VDD at the corner's supply and BIAS, the cell's output,
left unloaded.  The power drawn from VDD is the cell's leakage (for irt_rbias
the current of its divider and its amplifier).  The rhigh resistors take the
kit's cornerRES.lib section that corners.RES_SECTION pairs with the corner.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import cells
from ..corners import RES_SECTION, Corner
from ..views import liberty
from . import bench, sim

FAMILIES = ("rbias",)
OUTPUT = "BIAS"


@dataclass
class StaticChar:
    cell: str
    corner: Corner
    output_v: float           # BIAS at the operating point (V)
    power_pw: float           # drawn from VDD (pW)


def op_deck(dut: bench.Dut, corner: Corner) -> str:
    """Operating point: `IRT op <v(BIAS)> <VDD branch current>`."""
    lines = bench.header(f"irtick static {dut.cell} {corner.lib_suffix}", dut, corner)
    lines.insert(2, f".lib cornerRES.lib {RES_SECTION[corner.name]}")
    lines += [f"Vvdd vdd 0 {corner.vdd:.9g}", "Vvss vss 0 0",
              dut.instance("dut", {"BIAS": "out", "VDD": "vdd", "VSS": "vss"}),
              ".control", "op", 'echo "IRT op $&v(out) $&i(Vvdd)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(dut: bench.Dut, corner: Corner, work: Path) -> StaticChar:
    out = sim.run(op_deck(dut, corner), work, f"op_{corner.name}")
    return parse_op(out, dut.cell, corner)


def parse_op(out: str, cell: str, corner: Corner) -> StaticChar:
    rec = sim.records(out, "op", 2)
    if len(rec) != 1:
        raise sim.SimFailed(f"{cell} {corner.name}: {len(rec)} operating-point lines")
    v, i = (sim.number(x) for x in rec[0])
    # the branch current of a supply that delivers current is negative
    power = -i * corner.vdd * 1e12
    if not power > 0:
        raise sim.SimFailed(f"{cell} {corner.name}: power from VDD is {power} pW")
    if not 0 < v < corner.vdd:
        raise sim.SimFailed(f"{cell} {corner.name}: {OUTPUT} at {v} V, outside the supply")
    return StaticChar(cell, corner, v, power)


def cell_view(res: StaticChar, area: float) -> liberty.CellView:
    """Pins, area and leakage; no arcs.  BIAS is an output: `capacitance : 0`, as
    every output pin of irtick's Liberty (OpenSTA adds an output pin's
    capacitance to the load it drives)."""
    d = cells.get(res.cell)
    if d.family not in FAMILIES:
        raise NotImplementedError(f"{res.cell}: family {d.family} has no static characterisation")
    pins = {OUTPUT: liberty.PinView(OUTPUT, "output", 0.0)}
    return liberty.CellView(res.cell, area, {}, res.power_pw, pins, [],
                            {"VDD": "primary_power", "VSS": "primary_ground"})


def library_info(name: str, corner: Corner, library: str) -> liberty.LibraryInfo:
    return liberty.LibraryInfo(
        library, corner.vdd, corner.temp,
        f"irtick char: {name}, {corner.model_section} and {RES_SECTION[corner.name]}, "
        "ngspice operating point on the klayout-pex 2.5D netlist; BIAS is the cell's "
        "output, unloaded; leakage is the power drawn from VDD; no timing arcs")
