"""LEF gate: every pin rectangle of a LEF macro lies on the GDS pin shape it names."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..kit import MissingInput
from . import read_cell
from ..views.lef import pins_from_gds


@dataclass
class Macro:
    """What a LEF macro says about its geometry, in nm."""
    width: int
    height: int
    pins: dict[str, list[tuple[str, kdb.Box]]]     # pin -> [(layer, box)]
    obs: dict[str, list[kdb.Box]]                  # layer -> boxes


def _rect(line: str) -> kdb.Box:
    f = line.split()
    try:
        if len(f) != 6 or f[-1] != ";":
            raise ValueError
        x0, y0, x1, y1 = (round(float(v) * 1000) for v in f[1:5])
    except ValueError:
        raise MissingInput(f"unparsed LEF line: {line.strip()}") from None
    return kdb.Box(x0, y0, x1, y1)


def read_macro(lef_text: str, cell: str) -> Macro:
    """Size, pin shapes and obstructions of MACRO `cell`; a RECT it can't place,
    a missing SIZE or a pin without shapes is an error."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text, re.M | re.S)
    if m is None:
        raise MissingInput(f"LEF has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), re.M)
    try:
        width, height = (round(float(v) * 1000) for v in size.groups())  # type: ignore[union-attr]
    except (AttributeError, ValueError):
        raise MissingInput(f"LEF macro {cell} has no readable SIZE") from None
    pins: dict[str, list[tuple[str, kdb.Box]]] = {}
    obs: dict[str, list[kdb.Box]] = {}
    pin = layer = None
    in_port = in_obs = False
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
            in_port, layer = True, None
        elif key == "OBS":
            in_obs, layer = True, None
        elif key == "END" and len(f) == 1 and (in_port or in_obs):
            in_port = in_obs = False
        elif key == "LAYER" and (in_port or in_obs):
            layer = f[1]
        elif key == "RECT":
            box = _rect(line)
            if layer is None or not (in_port and pin is not None or in_obs):
                raise MissingInput(f"unparsed LEF line: {line.strip()}")
            if in_port:
                pins[pin].append((layer, box))
            else:
                obs.setdefault(layer, []).append(box)
    if not pins or any(not shapes for shapes in pins.values()):
        raise MissingInput(f"LEF macro {cell} has a pin without shapes or no pins")
    return Macro(width, height, pins, obs)


def read_pins(lef_text: str, cell: str) -> dict[str, list[tuple[str, kdb.Box]]]:
    """{pin: [(layer, box nm)]} of MACRO `cell`; any line it can't place is an error."""
    return read_macro(lef_text, cell).pins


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
