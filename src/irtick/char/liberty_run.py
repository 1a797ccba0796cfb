"""`irtick char`: extract each cell with klayout-pex, run one ngspice session per
corner on the extracted netlist at the nominal bias, write one Liberty file per
cell and corner."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import cells
from ..corners import BIAS_EPS_V, NOMINAL_BIAS, Corner, check_bias
from ..layers import LAYERS
from ..parallel import map_ordered
from ..signoff import pex
from ..views import liberty
from . import bench, nldm, pincap, seqchar, static

# The second bias point of the delay Liberty (V): the specification, section
# "Proof for this project", asks for delay Liberty at the nominal bias and at one
# other bias point.  0.55 V lies inside the stated monotonic range 0.45..1.08 V
# of docs/irt_dly_1.md; there the bias sweep's delays at the reference point are
# about 2.6 times (tt) and 2.3 times (ss) those at the nominal bias.
SECOND_BIAS = 0.55

# The bias points of each family's committed Liberty: the delay family at the
# nominal bias and at SECOND_BIAS (the specification, section "Proof for this
# project", asks this of delay Liberty); the sampler at the nominal bias only
# (docs/irt_sati_1.md, section "Liberty": its BIAS sets a threshold that the
# replica-bias generator holds, not a delay).
# The TDC tap at the nominal bias only: its stage is irt_dly_1's, whose Liberty
# at the second bias point already shows how the bias moves that delay.
# Every point is a BIAS held by an ideal source: none is the BIAS that
# irt_rbias holds at a corner (docs/irt_rbias.md, "Closed loop"; 0.6238 V at
# tt 1.20 V 25 C, 0.5696 V at ss 1.08 V 125 C), and each cell's page, section
# "At the BIAS irt_rbias holds" (`python -m irtick.proofs.heldbias`), gives
# how far that moves each figure.
LIBERTY_BIASES = {"dly": (NOMINAL_BIAS, SECOND_BIAS), "sati": (NOMINAL_BIAS,),
                  "tdctap": (NOMINAL_BIAS,)}
# Families characterised as sequential cells (seqchar.py).
SEQUENTIAL_FAMILIES = ("tdctap",)

# Logic function and timing sense of the A->Y arc of each family.
FAMILY_ARCS = {"dly": [("A", "Y", "A", "positive_unate")],
               "sati": [("A", "Y", "A", "positive_unate")]}


def write_layout(name: str, out_dir: Path) -> tuple[Path, Path, float]:
    """GDS (drawn with klayout.db, as `irtick build` draws it) and CDL of a cell;
    also its area in um2 from the prBoundary outline."""
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, _pins = cells.draw_into(ly, name)
    gds = out_dir / f"{name}.gds"
    ly.write(str(gds))
    cdl = out_dir / f"{name}.cdl"
    cdl.write_text(cells.schematic(name))
    layer, datatype = LAYERS["prBoundary"]
    li = ly.find_layer(layer, datatype)
    if li is None:
        raise ValueError(f"{name}: no prBoundary shape")
    area = kdb.Region(top.begin_shapes_rec(li)).area() * ly.dbu * ly.dbu
    return gds, cdl, round(area, 4)


def extract(name: str, work: Path) -> tuple[bench.Dut, float]:
    """Extracted netlist of `name` (klayout-pex 2.5D) as a Dut, and the cell area."""
    gds, cdl, area = write_layout(name, work / "layout")
    netlist = pex.extract(gds, name, cdl, work / "pex")
    return bench.Dut.from_netlist(netlist, name, cells.get(name).ports), area


def cell_view(res: nldm.CornerChar, area: float) -> liberty.CellView:
    """The Liberty figures of one cell at one corner from what ngspice measured."""
    d = cells.get(res.cell)
    if d.family not in FAMILY_ARCS:
        raise NotImplementedError(f"no characterisation for family {d.family}")
    arcs, pins = [], {}
    a_cap = (res.a_rise_cap_pf + res.a_fall_cap_pf) / 2
    pins["A"] = liberty.PinView("A", "input", a_cap, res.a_rise_cap_pf, res.a_fall_cap_pf,
                                max_transition=nldm.greatest(res.slews_ns))
    pins["BIAS"] = liberty.PinView("BIAS", "input", res.bias_cap_pf)
    for related, out, function, sense in FAMILY_ARCS[d.family]:
        pins[out] = liberty.PinView(out, "output", 0.0, function=function,
                                    max_capacitance=nldm.greatest(res.loads_pf),
                                    min_capacitance=nldm.least(res.loads_pf),
                                    intrinsic_capacitance=res.y_cap_pf)
        arcs.append(liberty.Arc(related, out, sense, res.slews_ns, res.loads_pf,
                                {t: res.tables[t] for t in liberty.TABLES}))
    leak = dict(res.leakage_pw)
    notes = [pincap.note("BIAS capacitance", res.cap_states["bias"]),
             pincap.note("Y own capacitance", res.cap_states["y"])]
    return liberty.CellView(res.cell, area, leak, sum(leak.values()) / len(leak), pins, arcs,
                            {"VDD": "primary_power", "VSS": "primary_ground"}, notes=notes)


def liberty_biases(cell: str) -> tuple[float, ...]:
    """The bias points (V) of the cell's committed Liberty files, nominal first."""
    family = cells.get(cell).family
    if family not in LIBERTY_BIASES:
        raise NotImplementedError(f"no Liberty bias points for family {family}")
    return LIBERTY_BIASES[family]


def bias_tag(bias: float) -> str:
    """The bias as the file name carries it: 0p55, or 0p624 where the mV digit is not 0."""
    text = f"{bias:.2f}" if abs(bias - round(bias, 2)) <= BIAS_EPS_V else f"{bias:.3f}"
    return text.replace(".", "p")


def library_name(cell: str, corner: Corner, bias: float) -> str:
    """<cell>_<corner suffix>, with _bias<V> appended when bias is not the nominal one."""
    name = f"{cell}_{corner.lib_suffix}"
    if abs(bias - NOMINAL_BIAS) > BIAS_EPS_V:
        name += f"_bias{bias_tag(bias)}V"
    return name


def liberty_path(folder: Path, cell: str, corner: Corner, bias: float = NOMINAL_BIAS) -> Path:
    """The file `characterise` writes for this cell, corner and bias in `folder`."""
    return Path(folder) / f"{library_name(cell, corner, bias)}.lib"


def slower_at_lower_bias(nominal: liberty.CellView, lower: liberty.CellView) -> list[str]:
    """Table points where the lower-bias view is not strictly slower than the
    nominal one: every cell_rise and cell_fall entry of every arc must be
    larger.  Both views must have the same arcs and indices."""
    fails = []
    arcs_n = {(a.related, a.output): a for a in nominal.arcs}
    arcs_l = {(a.related, a.output): a for a in lower.arcs}
    if not arcs_n or set(arcs_n) != set(arcs_l):
        return [f"arcs {sorted(arcs_n)} against {sorted(arcs_l)}"]
    for key, an in sorted(arcs_n.items()):
        al = arcs_l[key]
        if (an.index_1, an.index_2) != (al.index_1, al.index_2):
            fails.append(f"{key[0]}->{key[1]}: indices differ")
            continue
        for t in ("cell_rise", "cell_fall"):
            for i, s in enumerate(an.index_1):
                for j, c in enumerate(an.index_2):
                    if not al.tables[t][i][j] > an.tables[t][i][j]:
                        fails.append(f"{key[0]}->{key[1]} {t} at slew {s} ns, load {c} pF: "
                                     f"{al.tables[t][i][j]} at the lower bias, "
                                     f"{an.tables[t][i][j]} at the nominal one")
    return fails


def library_info(cell: str, corner: Corner, bias: float) -> liberty.LibraryInfo:
    return liberty.LibraryInfo(
        library_name(cell, corner, bias), corner.vdd, corner.temp,
        f"irtick char: {cell} at BIAS {bias:.3f} V, {corner.model_section}, ngspice on the "
        "klayout-pex 2.5D netlist; linear input ramps (20-80% slew), A capacitance from "
        "the charge of a full swing, BIAS and Y capacitance small-signal at "
        f"{bench.AC_FREQ_HZ:g} Hz, the greatest over A low and A high (each in a note of "
        f"the cell), leakage from VDD; {bench.bias_note(cell)}")


def info_for(cell: str, corner: Corner, bias: float = NOMINAL_BIAS) -> liberty.LibraryInfo:
    """The library name, conditions and comment that `characterise` writes for
    this cell, corner and bias (a cell that drives BIAS: the nominal bias only)."""
    family = cells.get(cell).family
    name = library_name(cell, corner, bias)
    if family in static.FAMILIES:
        return static.library_info(cell, corner, name)
    if family in SEQUENTIAL_FAMILIES:
        return seqchar.library_info(cell, corner, bias, name)
    return library_info(cell, corner, bias)


def run_corners(dut: bench.Dut, corner_list: list[Corner], bias: float, work: Path,
                slews_ns=None, loads_pf=None) -> list[nldm.CornerChar]:
    """One ngspice session per corner, the corners side by side; by default on
    the cell's grid (nldm.grid)."""
    return map_ordered(lambda c: nldm.run_corner(dut, c, bias, work / c.name, slews_ns, loads_pf),
                       corner_list)


class BiasNotApplied(ValueError):
    """--bias given for a cell that drives BIAS itself."""


def characterise_static(dut: bench.Dut, area: float, corner_list: list[Corner], out_dir: Path,
                        work: Path) -> list[Path]:
    """Liberty of a cell with no arc (static.py): one operating point per corner,
    the corners side by side."""
    results = map_ordered(lambda c: static.run_corner(dut, c, work / c.name), corner_list)
    written = []
    for res in results:
        path = liberty_path(out_dir, dut.cell, res.corner)
        liberty.write(path, info_for(dut.cell, res.corner), [static.cell_view(res, area)])
        written.append(path)
    return written


def characterise_sequential(dut: bench.Dut, area: float, corner_list: list[Corner], bias: float,
                            out_dir: Path, work: Path) -> list[Path]:
    """Liberty of a sequential cell (seqchar.py): one session per corner, the
    corners side by side."""
    results = map_ordered(lambda c: seqchar.run_corner(dut, c, bias, work / c.name), corner_list)
    written = []
    for res in results:
        path = liberty_path(out_dir, dut.cell, res.corner, bias)
        liberty.write(path, info_for(dut.cell, res.corner, bias), [seqchar.cell_view(res, area)])
        written.append(path)
    return written


def characterise(names: list[str], corner_list: list[Corner], out_dir: Path,
                 bias: float = NOMINAL_BIAS) -> list[Path]:
    """Liberty <cell>_<corner suffix>.lib for each cell and corner, in out_dir
    (at another bias than the nominal one, see library_name).  Nothing is
    written for a cell unless all its corners ran."""
    out_dir = Path(out_dir)
    bias = check_bias(bias)
    fixed = [n for n in names if cells.get(n).family in static.FAMILIES]
    if fixed and abs(bias - NOMINAL_BIAS) > BIAS_EPS_V:
        raise BiasNotApplied(f"{', '.join(fixed)} drive BIAS: no bias is applied to them")
    written = []
    for name in names:
        work = out_dir / "work" / name
        dut, area = extract(name, work)
        if name in fixed:
            written += characterise_static(dut, area, corner_list, out_dir, work)
            continue
        if cells.get(name).family in SEQUENTIAL_FAMILIES:
            written += characterise_sequential(dut, area, corner_list, bias, out_dir, work)
            continue
        results = run_corners(dut, corner_list, bias, work)
        for res in results:
            path = liberty_path(out_dir, name, res.corner, bias)
            liberty.write(path, info_for(name, res.corner, bias), [cell_view(res, area)])
            written.append(path)
    return written
