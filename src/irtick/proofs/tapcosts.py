"""What irt_tdctap_1's flop costs beside the kit tap: area, clock load, leakage.

The kit tap is sg13g2_buf_1 driving sg13g2_dfrbp_1 (docs/irt_tdctap_1.md,
"Highest clock").  Every figure is read from files, none is simulated here:

- area: the SIZE of each macro in irtick's committed LEF and the kit's LEF;
- CLK load: the `capacitance` of pin CLK in irtick's committed Liberty and in
  the kit's Liberty for sg13g2_dfrbp_1 (the kit tap's only clocked cell);
  irtick's is the mean of its rise and fall capacitance, each the greatest
  over the states of A and the stored Q (a note in the Liberty lists each
  state's figure);
- input load at A: pin A of irt_tdctap_1, pin A of sg13g2_buf_1;
- leakage: `cell_leakage_power` of each file (the kit tap's is the sum of its
  two cells);
- the flop's timing: CLK to Q cell_rise and cell_fall at CLK slew CLK_Q_SLEW_NS
  and Q load CLK_Q_LOAD_PF, and the least CLK high and low pulse
  (min_pulse_width rise_constraint and fall_constraint) at CLK slew
  PULSE_SLEW_NS, each the table entry at exactly those indices (both files
  have them), irt_tdctap_1's against sg13g2_dfrbp_1's.

The committed Liberty figures are compared with independent simulations by
the sequential Liberty tests; the kit's are the kit's own.  Both corners of
the committed Liberty, tt 1.20 V 25 C and ss 1.08 V 125 C, against the kit's
Liberty of the same corner.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit, paths
from ..corners import CORNERS, NOMINAL_BIAS
from ..views import liberty
from ..char import compare, liberty_run

CELL = "irt_tdctap_1"
KIT_BUF, KIT_FLOP = "sg13g2_buf_1", "sg13g2_dfrbp_1"
CORNER_NAMES = ("tt", "ss")
DOC = paths.REPO / "docs" / "irt_tdctap_1.md"
BEGIN = "<!-- costs:begin -->"
END = "<!-- costs:end -->"


CLK_Q_SLEW_NS, CLK_Q_LOAD_PF = 0.0966, 0.0234
PULSE_SLEW_NS = 0.0186


@dataclass(frozen=True)
class Costs:
    corner: str
    area_um2: float
    clk_pf: float
    a_pf: float
    leakage_pw: float
    clk_q_ns: tuple[float, float] = (0.0, 0.0)      # rise, fall
    pulse_ns: tuple[float, float] = (0.0, 0.0)      # least high, least low


def _index(values, at: float, what: str) -> int:
    found = [i for i, v in enumerate(values) if abs(v - at) < 1e-9]
    if len(found) != 1:
        raise liberty.LibertyError(f"{what}: no index entry {at} in {list(values)}")
    return found[0]


def _floats(text: str) -> list[float]:
    return [float(x) for x in text.replace("\\", " ").replace(",", " ").split()]


def _table(g: liberty.Group, kind: str, where: str):
    """(index_1, index_2 or None, rows) of one table group of a kit timing group."""
    t = [x for x in g.groups(kind)]
    if len(t) != 1:
        raise liberty.LibertyError(f"{where}: {len(t)} {kind} tables, one expected")
    idx = [a for a in t[0].items if isinstance(a, liberty.Attr) and a.name in ("index_1", "index_2")]
    vals = [a for a in t[0].items if isinstance(a, liberty.Attr) and a.name == "values"]
    if len(vals) != 1 or not idx:
        raise liberty.LibertyError(f"{where}: {kind} without index or values")
    i1 = _floats(" ".join(next(a for a in idx if a.name == "index_1").args))
    i2a = [a for a in idx if a.name == "index_2"]
    i2 = _floats(" ".join(i2a[0].args)) if i2a else None
    rows = [_floats(r) for r in vals[0].args]
    return i1, i2, rows


def _kit_flop_timing(flop: liberty.Group, where: str) -> tuple[tuple[float, float], tuple[float, float]]:
    q = [p for p in flop.groups("pin") if p.args == ["Q"]]
    clk = [p for p in flop.groups("pin") if p.args == ["CLK"]]
    if len(q) != 1 or len(clk) != 1:
        raise liberty.LibertyError(f"{where}: pins Q and CLK of {KIT_FLOP}")
    arc = [t for t in q[0].groups("timing") if t.simple("related_pin") == "CLK"
           and t.simple("timing_type") == "rising_edge"]
    mpw = [t for t in clk[0].groups("timing") if t.simple("timing_type") == "min_pulse_width"]
    if len(arc) != 1 or len(mpw) != 1:
        raise liberty.LibertyError(f"{where}: {len(arc)} CLK->Q arcs, {len(mpw)} min_pulse_width groups")
    cq = []
    for kind in ("cell_rise", "cell_fall"):
        i1, i2, rows = _table(arc[0], kind, where)
        cq.append(rows[_index(i1, CLK_Q_SLEW_NS, where)][_index(i2, CLK_Q_LOAD_PF, where)])
    pw = []
    for kind in ("rise_constraint", "fall_constraint"):
        i1, _i2, rows = _table(mpw[0], kind, where)
        pw.append(rows[0][_index(i1, PULSE_SLEW_NS, where)])
    return (cq[0], cq[1]), (pw[0], pw[1])


def _our_flop_timing(v: liberty.CellView, where: str) -> tuple[tuple[float, float], tuple[float, float]]:
    arc = [a for a in v.arcs if (a.related, a.output, a.timing_type) == ("CLK", "Q", "rising_edge")]
    mpw = [c for c in v.constraints if c.timing_type == "min_pulse_width" and c.pin == "CLK"]
    if len(arc) != 1 or len(mpw) != 1:
        raise liberty.LibertyError(f"{where}: {len(arc)} CLK->Q arcs, {len(mpw)} min_pulse_width groups")
    a = arc[0]
    i, j = _index(a.index_1, CLK_Q_SLEW_NS, where), _index(a.index_2, CLK_Q_LOAD_PF, where)
    k = _index(mpw[0].index_1, PULSE_SLEW_NS, where)
    return ((a.tables["cell_rise"][i][j], a.tables["cell_fall"][i][j]),
            (mpw[0].tables["rise_constraint"][0][k], mpw[0].tables["fall_constraint"][0][k]))


def _kit_cell(lib: liberty.Group, cell: str, source: str) -> liberty.Group:
    found = [c for c in lib.groups("cell") if c.args == [cell]]
    if len(found) != 1:
        raise liberty.LibertyError(f"{source}: {len(found)} cell groups {cell}, one expected")
    return found[0]


def _pin_cap(cell: liberty.Group, pin: str, source: str) -> float:
    found = [p for p in cell.groups("pin") if p.args == [pin]]
    if len(found) != 1:
        raise liberty.LibertyError(f"{source}: {len(found)} pins {pin}, one expected")
    return found[0].number("capacitance")


def _area(areas: dict[str, float], cell: str, source: str) -> float:
    if cell not in areas:
        raise liberty.LibertyError(f"{source}: no LEF macro {cell}")
    return areas[cell]


def ours(corner: str, lib_dir: Path = paths.LIB) -> Costs:
    path = liberty_run.liberty_path(lib_dir, CELL, CORNERS[corner], NOMINAL_BIAS)
    v = liberty.read_cell(path, CELL)
    lef = lib_dir / f"{CELL}.lef"
    if not lef.is_file():
        raise liberty.LibertyError(f"LEF missing: {lef}")
    area = _area(compare.lef_areas(lef.read_text()), CELL, lef.name)
    cq, pw = _our_flop_timing(v, path.name)
    return Costs(corner, area, v.pins["CLK"].capacitance, v.pins["A"].capacitance, v.cell_leakage,
                 cq, pw)


def kit_tap(corner: str, kit_name: str = kit.KIT_NAME) -> Costs:
    path = compare.kit_liberty(corner, kit_name)
    lib = liberty.read_library(path)
    buf, flop = _kit_cell(lib, KIT_BUF, path.name), _kit_cell(lib, KIT_FLOP, path.name)
    areas = compare.lef_areas(kit.kit_file(compare.KIT_LEF, kit_name).read_text())
    area = _area(areas, KIT_BUF, "kit LEF") + _area(areas, KIT_FLOP, "kit LEF")
    cq, pw = _kit_flop_timing(flop, path.name)
    return Costs(corner, area, _pin_cap(flop, "CLK", path.name), _pin_cap(buf, "A", path.name),
                 buf.number("cell_leakage_power") + flop.number("cell_leakage_power"), cq, pw)


def markdown(rows: list[tuple[Costs, Costs]]) -> str:
    lines = ["| corner | | area (um2) | CLK load (fF) | A load (fF) | leakage (pW) |",
             "|---|---|---|---|---|---|"]
    for o, k in rows:
        for name, c in ((CELL, o), (f"{KIT_BUF} + {KIT_FLOP}", k)):
            lines.append(f"| {o.corner} | {name} | {c.area_um2:.2f} | {c.clk_pf * 1e3:.2f} | "
                         f"{c.a_pf * 1e3:.2f} | {c.leakage_pw:.1f} |")
        lines.append(f"| {o.corner} | ratio irtick / kit | {o.area_um2 / k.area_um2:.2f} | "
                     f"{o.clk_pf / k.clk_pf:.2f} | {o.a_pf / k.a_pf:.2f} | "
                     f"{o.leakage_pw / k.leakage_pw:.2f} |")
    lines += ["", f"| corner | | CLK to Q rise / fall (ps) | least CLK pulse high / low (ps) |",
              "|---|---|---|---|"]
    for o, k in rows:
        for name, c in ((CELL, o), (KIT_FLOP, k)):
            lines.append(f"| {o.corner} | {name} | {c.clk_q_ns[0] * 1e3:.1f} / {c.clk_q_ns[1] * 1e3:.1f} | "
                         f"{c.pulse_ns[0] * 1e3:.1f} / {c.pulse_ns[1] * 1e3:.1f} |")
    return "\n".join(lines) + "\n"


def section(kit_name: str = kit.KIT_NAME, lib_dir: Path = paths.LIB) -> str:
    rows = [(ours(c, lib_dir), kit_tap(c, kit_name)) for c in CORNER_NAMES]
    return (f"{BEGIN}\n"
            "Area, clock load, input load and leakage of the tap against the kit tap, "
            "read from the committed LEF and Liberty of irt_tdctap_1 (BIAS 0.70 V) and the "
            "kit's LEF and Liberty of the same corner (`src/irtick/proofs/tapcosts.py`; "
            "irt_tdctap_1's CLK load is the mean of its rise and fall capacitance, each the "
            "greatest over the states of A and the stored Q, whose figures a note of the "
            "Liberty cell lists; "
            "`tests/test_proof_tapcosts.py` checks that these tables equal what the files give); "
            f"the flop's CLK to Q at CLK slew {CLK_Q_SLEW_NS} ns and Q load {CLK_Q_LOAD_PF} pF, "
            f"its least CLK pulses at CLK slew {PULSE_SLEW_NS} ns:\n\n"
            + markdown(rows) + END)


def write_doc(text: str, doc: Path = DOC) -> Path:
    old = doc.read_text()
    pat = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pat.findall(old)) != 1:
        raise liberty.LibertyError(f"{doc}: the costs markers are not there exactly once")
    doc.write_text(pat.sub(lambda _m: text, old))
    return doc


def main() -> int:
    """`python -m irtick.proofs.tapcosts`: write the table into docs/irt_tdctap_1.md."""
    print(write_doc(section()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
