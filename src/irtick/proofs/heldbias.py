"""The Liberty figures of each bias-controlled cell at the BIAS that irt_rbias
holds, beside the committed ones (each cell's page, section "At the BIAS
irt_rbias holds").

The committed Liberty of these cells (the families of
liberty_run.LIBERTY_BIASES) is made with BIAS held by an ideal source at fixed
points, the nominal one NOMINAL_BIAS among them.  irt_rbias holds BIAS
elsewhere at every corner (docs/irt_rbias.md, "Closed loop", written by
`irtick dctest`), so a block biased by it (as `irtick block`'s) is timed at a
bias it does not have.  This module measures how far that moves each figure:

- the bias: the closed-loop BIAS of the DC test at the point of each Liberty
  corner (tt 1.20 V 25 C, ss 1.08 V 125 C), read from the committed report
  (dcreport.closed_loop_bias);
- the figures: the product's own characterisation benches (nldm.run_corner,
  seqchar.run_corner) on the cell's klayout-pex 2.5D netlist at that bias, at
  one point of each table (POINTS, by position in the cell's grid), with the
  pin capacitances and the mean leakage as the Liberty writes them;
- beside each, the committed nominal-bias Liberty's entry at the same point.

`python -m irtick.proofs.heldbias` runs every cell and corner and writes the
section into each cell's page; tests/test_proof_heldbias.py compares each
reported figure with a re-simulation of its own at the held BIAS.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import cells, parallel, paths
from ..char import libcheck, liberty_run, nldm, seqchar
from ..char.bench import Dut
from ..corners import CORNERS, DC_POINTS, NOMINAL_BIAS, Corner
from ..kit import MissingInput
from ..views import liberty
from . import dcreport, section

BEGIN = "<!-- heldbias report: begin (written by `python -m irtick.proofs.heldbias`) -->"
END = "<!-- heldbias report: end -->"
COMMAND = ".venv/bin/python -m irtick.proofs.heldbias"
LIBERTY_CORNERS = tuple(CORNERS)         # the corners of the committed Liberty: all `irtick char` knows


class HeldBiasFailed(MissingInput):
    """A run, the DC test's report or a page's section that cannot be read."""


def doc(cell: str) -> Path:
    return paths.REPO / "docs" / f"{cell}.md"


def bias_cells() -> list[str]:
    """The cells whose committed Liberty is made at a BIAS held by a source."""
    return [n for f in liberty_run.LIBERTY_BIASES for n in cells.of_family(f)]


def dc_point(corner: Corner) -> Corner:
    """The DC test's point of a Liberty corner (same models, supply, temperature)."""
    for p in DC_POINTS:
        if (p.model_section, p.vdd, p.temp) == (corner.model_section, corner.vdd, corner.temp):
            return p
    raise HeldBiasFailed(f"the DC test has no point at {corner.label}")


def held_bias(corner: Corner, report: dict[str, float] | None = None) -> float:
    """The BIAS irt_rbias holds at a Liberty corner (V), from docs/irt_rbias.md."""
    report = dcreport.closed_loop_bias() if report is None else report
    label = dc_point(corner).label
    if label not in report:
        raise HeldBiasFailed(f"docs/irt_rbias.md: no closed-loop BIAS at {label}")
    return report[label]


# --------------------------------------------------------------------------- points and figures
@dataclass(frozen=True)
class Points:
    """Where each table is read (ns, pF).  The clock fields are those of a
    sequential cell only."""
    ay_slew_ns: float
    ay_load_pf: float
    cq_slew_ns: float | None = None
    cq_load_pf: float | None = None
    constraint_a_slew_ns: float | None = None
    constraint_clk_slew_ns: float | None = None
    mpw_slew_ns: float | None = None
    mpw_wide_slew_ns: float | None = None


def sequential(cell: str) -> bool:
    return cells.get(cell).family in liberty_run.SEQUENTIAL_FAMILIES


def points(cell: str) -> Points:
    """By position in the cell's grid: A->Y at the last A slew and the first
    load; CLK->Q at the second CLK slew and the first load; setup and hold at
    the middle A slew and the first CLK slew; the CLK pulse widths at the
    second CLK slew, the high pulse also at the last.  The same points as the
    tests' re-simulation of the committed Liberty."""
    slews, loads = nldm.grid(cell)
    if not sequential(cell):
        return Points(slews[-1], loads[0])
    return Points(slews[-1], loads[0], seqchar.CLK_SLEWS_NS[1], loads[0],
                  seqchar.CONSTRAINT_SLEWS_NS[len(seqchar.CONSTRAINT_SLEWS_NS) // 2],
                  seqchar.CONSTRAINT_CLK_SLEWS_NS[0], seqchar.MPW_SLEWS_NS[1], seqchar.MPW_SLEWS_NS[-1])


@dataclass(frozen=True)
class Figure:
    key: str
    label: str          # as the page names it
    unit: str           # ns, fF or pW
    timing: bool        # a time: judged against the arc limit


ARC_FIGURES = tuple(Figure(f"ay_{t}", f"A->Y {t}", "ns", True) for t in liberty.TABLES)
CLOCK_FIGURES = tuple(Figure(f"cq_{t}", f"CLK->Q {t}", "ns", True) for t in liberty.TABLES) + (
    Figure("setup_rise", "setup_rising on A, A rising", "ns", True),
    Figure("setup_fall", "setup_rising on A, A falling", "ns", True),
    Figure("hold_rise", "hold_rising on A, A rising", "ns", True),
    Figure("hold_fall", "hold_rising on A, A falling", "ns", True),
    Figure("mpw_high", "min_pulse_width of CLK, high", "ns", True),
    Figure("mpw_low", "min_pulse_width of CLK, low", "ns", True),
    Figure("mpw_high_wide", "min_pulse_width of CLK, high", "ns", True))
PIN_FIGURES = (Figure("a_rise_cap", "A rise_capacitance", "fF", False),
               Figure("a_fall_cap", "A fall_capacitance", "fF", False))
CLOCK_PIN_FIGURES = (Figure("clk_rise_cap", "CLK rise_capacitance", "fF", False),
                     Figure("clk_fall_cap", "CLK fall_capacitance", "fF", False))
TAIL_FIGURES = (Figure("bias_cap", "BIAS capacitance", "fF", False),
                Figure("y_cap", "Y own capacitance", "fF", False),
                Figure("leakage", "cell_leakage_power", "pW", False))


def figures(cell: str) -> tuple[Figure, ...]:
    if sequential(cell):
        return ARC_FIGURES + CLOCK_FIGURES + PIN_FIGURES + CLOCK_PIN_FIGURES + TAIL_FIGURES
    return ARC_FIGURES + PIN_FIGURES + TAIL_FIGURES


def point_text(cell: str, key: str) -> str:
    """Where a figure is read, as the page writes it."""
    p = points(cell)
    if key.startswith("ay_"):
        return f"A {p.ay_slew_ns:g} ns, Y {p.ay_load_pf * 1e3:g} fF"
    if key.startswith("cq_"):
        return f"CLK {p.cq_slew_ns:g} ns, Q {p.cq_load_pf * 1e3:g} fF"
    if key.startswith(("setup", "hold")):
        return f"A {p.constraint_a_slew_ns:g} ns, CLK {p.constraint_clk_slew_ns:g} ns"
    if key == "mpw_high_wide":
        return f"CLK {p.mpw_wide_slew_ns:g} ns"
    if key.startswith("mpw"):
        return f"CLK {p.mpw_slew_ns:g} ns"
    return "-"


_CONSTRAINT = {"setup_rise": ("setup_rising", "rise_constraint"), "setup_fall": ("setup_rising", "fall_constraint"),
               "hold_rise": ("hold_rising", "rise_constraint"), "hold_fall": ("hold_rising", "fall_constraint")}
_MPW = {"mpw_high": "rise_constraint", "mpw_low": "fall_constraint", "mpw_high_wide": "rise_constraint"}


def _at(index: tuple[float, ...], value: float, where: str) -> int:
    for i, x in enumerate(index):
        if abs(x - value) <= 1e-9:
            return i
    raise HeldBiasFailed(f"{where}: no entry at {value} in {index}")


def from_view(v: liberty.CellView, p: Points) -> dict[str, float]:
    """{figure key: value in the page's units} read from a Liberty cell."""
    out: dict[str, float] = {}
    for arc in v.arcs:
        tag = {("A", "Y"): "ay", ("CLK", "Q"): "cq"}.get((arc.related, arc.output))
        if tag is None:
            continue
        slew, load = (p.ay_slew_ns, p.ay_load_pf) if tag == "ay" else (p.cq_slew_ns, p.cq_load_pf)
        i = _at(arc.index_1, slew, f"{v.name} {tag} slews")
        j = _at(arc.index_2, load, f"{v.name} {tag} loads")
        for t in liberty.TABLES:
            out[f"{tag}_{t}"] = arc.tables[t][i][j]
    checks = {k.timing_type: k for k in v.constraints}
    for key, (kind, table) in _CONSTRAINT.items():
        if kind in checks:
            k = checks[kind]
            i = _at(k.index_1, p.constraint_a_slew_ns, f"{v.name} {kind} A slews")
            j = _at(k.index_2, p.constraint_clk_slew_ns, f"{v.name} {kind} CLK slews")
            out[key] = k.tables[table][i][j]
    if "min_pulse_width" in checks:
        k = checks["min_pulse_width"]
        for key, table in _MPW.items():
            slew = p.mpw_wide_slew_ns if key.endswith("_wide") else p.mpw_slew_ns
            out[key] = k.tables[table][0][_at(k.index_1, slew, f"{v.name} min_pulse_width slews")]
    for pin, tag in (("A", "a"), ("CLK", "clk")):
        if pin in v.pins:
            out[f"{tag}_rise_cap"] = v.pins[pin].rise_capacitance * 1e3
            out[f"{tag}_fall_cap"] = v.pins[pin].fall_capacitance * 1e3
    out["bias_cap"] = v.pins["BIAS"].capacitance * 1e3
    out["y_cap"] = v.pins["Y"].intrinsic_capacitance * 1e3
    out["leakage"] = v.cell_leakage
    return out


def from_arc_run(res: nldm.CornerChar, p: Points) -> dict[str, float]:
    """{figure key: value} of a run of nldm.run_corner on `run_grid`."""
    i = _at(res.slews_ns, p.ay_slew_ns, "run slews")
    j = _at(res.loads_pf, p.ay_load_pf, "run loads")
    out = {f"ay_{t}": res.tables[t][i][j] for t in liberty.TABLES}
    out |= {"a_rise_cap": res.a_rise_cap_pf * 1e3, "a_fall_cap": res.a_fall_cap_pf * 1e3,
            "bias_cap": res.bias_cap_pf * 1e3, "y_cap": res.y_cap_pf * 1e3,
            "leakage": sum(res.leakage_pw.values()) / len(res.leakage_pw)}
    return out


def from_seq_run(res: seqchar.SeqChar, p: Points) -> dict[str, float]:
    """{figure key: value} of a run of seqchar.run_corner with `seq_plans`."""
    i = _at(res.slews_ns, p.ay_slew_ns, "run A slews")
    j = _at(res.loads_pf, p.ay_load_pf, "run loads")
    out = {f"ay_{t}": res.ay[t][i][j] for t in liberty.TABLES}
    i = _at(res.clk_slews_ns, p.cq_slew_ns, "run CLK slews")
    j = _at(res.loads_pf, p.cq_load_pf, "run loads")
    out |= {f"cq_{t}": res.cq[t][i][j] for t in liberty.TABLES}
    i = _at(seqchar.CONSTRAINT_SLEWS_NS, p.constraint_a_slew_ns, "constraint A slews")
    j = _at(seqchar.CONSTRAINT_CLK_SLEWS_NS, p.constraint_clk_slew_ns, "constraint CLK slews")
    for key in _CONSTRAINT:
        out[key] = res.constraints[key][i][j]
    for key in _MPW:
        slew = p.mpw_wide_slew_ns if key.endswith("_wide") else p.mpw_slew_ns
        out[key] = res.mpw[key.removesuffix("_wide")][_at(seqchar.MPW_SLEWS_NS, slew, "pulse-width slews")]
    c = res.caps
    out |= {"a_rise_cap": c["a_rise"] * 1e3, "a_fall_cap": c["a_fall"] * 1e3,
            "clk_rise_cap": c["clk_rise"] * 1e3, "clk_fall_cap": c["clk_fall"] * 1e3,
            "bias_cap": c["bias"] * 1e3, "y_cap": c["y"] * 1e3,
            "leakage": sum(res.leakage_pw.values()) / len(res.leakage_pw)}
    nan = [k for k, x in out.items() if x != x]
    if nan:
        raise HeldBiasFailed(f"{res.cell} {res.corner.name}: not measured: {nan}")
    return out


# --------------------------------------------------------------------------- the runs
def run_grid(cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(A slews, loads) of a run: the first point (where the A capacitances
    are measured, as in the Liberty) and the A->Y point."""
    slews, loads = nldm.grid(cell)
    p = points(cell)
    return tuple(dict.fromkeys((slews[0], p.ay_slew_ns))), (loads[0],)


def clock_slews(cell: str) -> tuple[float, ...]:
    """CLK slews of a sequential run: the first (where the CLK capacitances are
    measured) and the CLK->Q point."""
    return tuple(dict.fromkeys((seqchar.CLK_SLEWS_NS[0], points(cell).cq_slew_ns)))


def seq_plans(cell: str) -> list[seqchar.Bisection]:
    """The product's bisections at the constraint and pulse-width points only."""
    p = points(cell)
    i = seqchar.CONSTRAINT_SLEWS_NS.index(p.constraint_a_slew_ns)
    j = seqchar.CONSTRAINT_CLK_SLEWS_NS.index(p.constraint_clk_slew_ns)
    m, w = seqchar.MPW_SLEWS_NS.index(p.mpw_slew_ns), seqchar.MPW_SLEWS_NS.index(p.mpw_wide_slew_ns)
    wanted = {(k, i, j) for k in seqchar.CONSTRAINT_KINDS + seqchar.KEPT_KINDS}
    wanted |= {(k, new, m) for k in seqchar.MPW_KINDS for new in (0, 1)}
    wanted |= {("mpw_high", new, w) for new in (0, 1)}
    return [b for b in seqchar.bisections() if b.key in wanted]


def measure(dut: Dut, corner: Corner, bias: float, work: Path) -> dict[str, float]:
    """The figures of one cell at one corner and bias, from the product's benches."""
    p = points(dut.cell)
    slews, loads = run_grid(dut.cell)
    if sequential(dut.cell):
        res = seqchar.run_corner(dut, corner, bias, work, slews, loads, seq_plans(dut.cell),
                                 clock_slews(dut.cell))
        return from_seq_run(res, p)
    return from_arc_run(nldm.run_corner(dut, corner, bias, work, slews, loads), p)


def committed(cell: str, corner: Corner) -> dict[str, float]:
    """The figures of the committed nominal-bias Liberty at the points."""
    path = liberty_run.liberty_path(paths.LIB, cell, corner, NOMINAL_BIAS)
    return from_view(liberty.read_cell(path, cell), points(cell))


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    bias: float                 # V, the held BIAS
    figure: Figure
    liberty: float              # the committed entry (nominal bias)
    held: float                 # at the held BIAS

    @property
    def ratio(self) -> float:
        return ratio(self.held, self.liberty)

    @property
    def limit_share(self) -> float | None:
        """|held - entry| over the arc limit of the entry (times only)."""
        if not self.figure.timing:
            return None
        return abs(self.held - self.liberty) / libcheck.arc_limit(self.liberty)

    @property
    def outside(self) -> bool | None:
        """The held figure lies outside the arc limit of the entry (times only)."""
        return None if not self.figure.timing else not libcheck.arc_ok(self.liberty, self.held)


def ratio(held: float, entry: float) -> float:
    """held / entry; nan where the entry is 0 or the two differ in sign."""
    if entry == 0 or (held < 0) != (entry < 0):
        return math.nan
    return held / entry


def rows_of(cell: str, corner: Corner, bias: float, held: dict[str, float]) -> list[Row]:
    lib = committed(cell, corner)
    missing = [f.key for f in figures(cell) if f.key not in lib or f.key not in held]
    if missing:
        raise HeldBiasFailed(f"{cell} {corner.name}: no figure {missing}")
    return [Row(cell, corner.name, bias, f, lib[f.key], held[f.key]) for f in figures(cell)]



def collect(work: Path, workers: int | None = None) -> section.Report[Row]:
    t0 = time.monotonic()
    dc = dcreport.closed_loop_bias()
    names = bias_cells()
    duts = parallel.map_ordered(lambda n: liberty_run.extract(n, work / "cells" / n)[0], names, workers)
    jobs = [(dut, CORNERS[c], held_bias(CORNERS[c], dc)) for dut in duts for c in LIBERTY_CORNERS]

    def one(job) -> list[Row]:
        dut, corner, bias = job
        return rows_of(dut.cell, corner, bias, measure(dut, corner, bias, work / dut.cell / corner.name))

    rows = [r for part in parallel.map_ordered(one, jobs, workers) for r in part]
    return section.report(rows, t0, workers)


# --------------------------------------------------------------------------- the page
TABLE_HEAD = (f"| corner | BIAS held (V) | figure | point | Liberty, BIAS {NOMINAL_BIAS:.2f} V | at BIAS held "
              "| held / Liberty | held - Liberty | change / arc limit | outside the arc limit |")


def _value(v: float, unit: str) -> str:
    return f"{v:.4f}" if unit == "ns" else f"{v:.3f}" if unit == "fF" else f"{v:.1f}"


def row_line(r: Row) -> str:
    u = r.figure.unit
    rt = "-" if r.ratio != r.ratio else f"{r.ratio:.2f}"
    out = "-" if r.outside is None else "yes" if r.outside else "no"
    share = "-" if r.limit_share is None else f"{r.limit_share:.2f}"
    change = _value(r.held - r.liberty, u)
    if not change.startswith("-"):
        change = "+" + change
    return (f"| {CORNERS[r.corner].label} | {r.bias:.4f} | {r.figure.label} ({u}) | {point_text(r.cell, r.figure.key)} "
            f"| {_value(r.liberty, u)} | {_value(r.held, u)} | {rt} | {change} | {share} | {out} |")


def markdown(rep: section.Report[Row], cell: str) -> str:
    rows = [r for r in rep.rows if r.cell == cell]
    L = [BEGIN, "",
         f"Made by `{COMMAND}` on {rep.date} ({rep.seconds:.0f} s wall for all "
         f"{len(bias_cells())} cells, up to {rep.cores} ngspice sessions side by side).  {cell}: the "
         "klayout-pex 2.5D netlist of the cell drawn from the source, BIAS held by an ideal source at the "
         "closed-loop BIAS of irt_rbias at the corner's DC point (docs/irt_rbias.md, \"Closed loop\"), "
         "the product's characterisation benches at one point of each table (the rules of the section "
         "\"Liberty\" above), the pin capacitances and the mean leakage as the Liberty "
         f"writes them.  Beside each, the committed Liberty's entry at BIAS {NOMINAL_BIAS:.2f} V at the same "
         "point.  Arc limit: 5 % of the entry or 2 ps, whichever is larger (libcheck.arc_ok, the "
         "specification's limit for an arc); outside it, the entry does not describe the cell at the held "
         "BIAS.  Nothing else of the tables was run at the held BIAS.", "",
         TABLE_HEAD, "|" + "---|" * TABLE_HEAD.count(" | ") + "---|",
         *[row_line(r) for r in rows], "", END]
    return "\n".join(L)


def write_docs(rep: section.Report[Row]) -> list[Path]:
    written = []
    for cell in bias_cells():
        section.replace(doc(cell), BEGIN, END, markdown(rep, cell), HeldBiasFailed)
        written.append(doc(cell))
    return written


# --------------------------------------------------------------------------- reading the pages
@dataclass(frozen=True)
class ReportedRow:
    cell: str
    corner: str             # tt, ss
    bias: float
    key: str
    liberty: float
    held: float
    ratio: float | None
    change: float
    limit_share: float | None
    outside: bool | None


_N = r"[+-]?\d+\.\d+"
_ROW = re.compile(rf"^\| (\w+) (\d\.\d\d) V (-?\d+) C \| (\d\.\d{{4}}) \| (.+?) \((ns|fF|pW)\) \| (.+?) "
                  rf"\| ({_N}) \| ({_N}) \| (-|{_N}) \| ({_N}) \| (-|{_N}) \| (-|yes|no) \|$")


def read_report(cell: str, page: Path | None = None) -> list[ReportedRow]:
    """The committed section of a cell's page: one row per corner of
    LIBERTY_CORNERS and figure of figures(cell), in that order; a missing
    section or a garbled, missing or extra row raises HeldBiasFailed."""
    page = page or doc(cell)
    want = [(c, f) for c in LIBERTY_CORNERS for f in figures(cell)]
    rows = []
    lines = section.table_rows(page, BEGIN, END, "| corner ", HeldBiasFailed)
    if len(lines) != len(want):
        raise HeldBiasFailed(f"{page}: {len(lines)} rows in the held-bias report, {len(want)} expected")
    for line, (corner, f) in zip(lines, want):
        m = _ROW.match(line)
        if m is None:
            raise HeldBiasFailed(f"{page}: unparsed held-bias row {line!r}")
        name, vdd, temp, bias, label, unit, point, lib, held, rt, change, share, out = m.groups()
        c = CORNERS[corner]
        if (name, float(vdd), float(temp)) != (c.name, c.vdd, c.temp) or (label, unit) != (f.label, f.unit) \
                or point != point_text(cell, f.key):
            raise HeldBiasFailed(f"{page}: row {line!r} where {c.label}, {f.label} at "
                                 f"{point_text(cell, f.key)} is expected")
        rows.append(ReportedRow(cell, corner, float(bias), f.key, float(lib), float(held),
                                None if rt == "-" else float(rt), float(change),
                                None if share == "-" else float(share), None if out == "-" else out == "yes"))
    return rows


def main() -> int:
    rep = collect(paths.BUILD / "heldbias")
    for p in write_docs(rep):
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
