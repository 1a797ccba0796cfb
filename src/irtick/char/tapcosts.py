"""What irt_tdctap_1's flop costs beside the kit tap: area, clock load, leakage.

The kit tap is sg13g2_buf_1 driving sg13g2_dfrbp_1 (docs/irt_tdctap_1.md,
"Highest clock").  Every figure is read from files, none is simulated here:

- area: the SIZE of each macro in irtick's committed LEF and the kit's LEF;
- CLK load: the `capacitance` of pin CLK in irtick's committed Liberty and in
  the kit's Liberty for sg13g2_dfrbp_1 (the kit tap's only clocked cell);
- input load at A: pin A of irt_tdctap_1, pin A of sg13g2_buf_1;
- leakage: `cell_leakage_power` of each file (the kit tap's is the sum of its
  two cells).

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
from . import compare, liberty_run

CELL = "irt_tdctap_1"
KIT_BUF, KIT_FLOP = "sg13g2_buf_1", "sg13g2_dfrbp_1"
CORNER_NAMES = ("tt", "ss")
DOC = paths.REPO / "docs" / "irt_tdctap_1.md"
BEGIN = "<!-- costs:begin -->"
END = "<!-- costs:end -->"


@dataclass(frozen=True)
class Costs:
    corner: str
    area_um2: float
    clk_pf: float
    a_pf: float
    leakage_pw: float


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
    return Costs(corner, area, v.pins["CLK"].capacitance, v.pins["A"].capacitance, v.cell_leakage)


def kit_tap(corner: str, kit_name: str = kit.KIT_NAME) -> Costs:
    path = compare.kit_liberty(corner, kit_name)
    lib = liberty.read_library(path)
    buf, flop = _kit_cell(lib, KIT_BUF, path.name), _kit_cell(lib, KIT_FLOP, path.name)
    areas = compare.lef_areas(kit.kit_file(compare.KIT_LEF, kit_name).read_text())
    area = _area(areas, KIT_BUF, "kit LEF") + _area(areas, KIT_FLOP, "kit LEF")
    return Costs(corner, area, _pin_cap(flop, "CLK", path.name), _pin_cap(buf, "A", path.name),
                 buf.number("cell_leakage_power") + flop.number("cell_leakage_power"))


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
    return "\n".join(lines) + "\n"


def section(kit_name: str = kit.KIT_NAME, lib_dir: Path = paths.LIB) -> str:
    rows = [(ours(c, lib_dir), kit_tap(c, kit_name)) for c in CORNER_NAMES]
    return (f"{BEGIN}\n"
            "Area, clock load, input load and leakage of the tap against the kit tap, "
            "read from the committed LEF and Liberty of irt_tdctap_1 (BIAS 0.70 V) and the "
            "kit's LEF and Liberty of the same corner (`src/irtick/char/tapcosts.py`; "
            "`tests/test_tapcosts.py` checks that this table equals what the files give):\n\n"
            + markdown(rows) + END)


def write_doc(text: str, doc: Path = DOC) -> Path:
    old = doc.read_text()
    pat = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pat.findall(old)) != 1:
        raise liberty.LibertyError(f"{doc}: the costs markers are not there exactly once")
    doc.write_text(pat.sub(lambda _m: text, old))
    return doc


def main() -> int:
    """`python -m irtick.char.tapcosts`: write the table into docs/irt_tdctap_1.md."""
    print(write_doc(section()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
