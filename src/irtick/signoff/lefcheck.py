"""LEF gate: every pin rectangle of a LEF macro lies on the GDS pin shape it names."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..kit import MissingInput
from . import read_cell
from ..views.lef import pins_from_gds

_TOKEN = re.compile(r"[^\s;]+|;")


def read_pins(lef_text: str, cell: str) -> dict[str, list[tuple[str, kdb.Box]]]:
    """{pin: [(layer, box nm)]} of MACRO `cell`; any line it can't place is an error."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text, re.M | re.S)
    if m is None:
        raise MissingInput(f"LEF has no MACRO {cell}")
    pins: dict[str, list[tuple[str, kdb.Box]]] = {}
    pin = layer = None
    in_port = False
    for line in m.group(1).splitlines():
        f = line.split()
        if not f:
            continue
        key = f[0]
        if key == "PIN":
            pin, layer = f[1], None
            pins[pin] = []
        elif key == "END" and pin is not None and len(f) > 1 and f[1] == pin:
            pin = None
        elif key == "PORT":
            in_port = True
        elif key == "END" and len(f) == 1 and in_port:
            in_port = False
        elif key == "LAYER" and in_port:
            layer = f[1]
        elif key == "RECT" and in_port:
            try:
                x0, y0, x1, y1 = (round(float(v) * 1000) for v in f[1:5])
            except ValueError as e:
                raise MissingInput(f"unparsed LEF line: {line.strip()}") from e
            if pin is None or layer is None or f[-1] != ";":
                raise MissingInput(f"unparsed LEF line: {line.strip()}")
            pins[pin].append((layer, kdb.Box(x0, y0, x1, y1)))
    if not pins or any(not shapes for shapes in pins.values()):
        raise MissingInput(f"LEF macro {cell} has a pin without shapes or no pins")
    return pins


def problems(lef: Path, gds: Path, cell: str) -> list[str]:
    """Differences between the LEF pins and the GDS pin shapes of `cell`."""
    if not Path(lef).is_file():
        raise MissingInput(f"LEF check input missing: {lef}")
    _, c = read_cell(gds, cell, "LEF check")
    want = {p: sorted((l, b.to_s()) for l, b in s) for p, s in pins_from_gds(c).items()}
    have = {p: sorted((l, b.to_s()) for l, b in s) for p, s in read_pins(Path(lef).read_text(), cell).items()}
    out = []
    for p in sorted(set(want) | set(have)):
        if want.get(p) != have.get(p):
            out.append(f"pin {p}: LEF {have.get(p)} != GDS {want.get(p)}")
    return out
