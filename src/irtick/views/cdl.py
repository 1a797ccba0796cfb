"""The CDL view: the schematic written as source, plus a reader for its header."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float


def _value_um(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if m is None:
        raise ValueError(f"unparsed size {text!r}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if m is None:
        raise ValueError(f"no .SUBCKT {cell}")
    return m.group(1).split()


def pin_info(text: str) -> dict[str, str]:
    """*.PININFO A:I Y:O ... as {pin: 'I'|'O'|'B'}."""
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if m is None:
        raise ValueError("no *.PININFO line")
    return dict(item.split(":") for item in m.group(1).split())


def devices(text: str) -> list[Device]:
    out = []
    for line in text.splitlines():
        if not line or line[0] not in "MmXx":
            continue
        f = line.split()
        params = dict(p.split("=") for p in f[6:])
        out.append(Device(f[0], f[1], f[2], f[3], f[4], f[5],
                          _value_um(params["w"]), _value_um(params["l"])))
    return out


def gate_area_um2(text: str, pin: str) -> float:
    return round(sum(d.w_um * d.l_um for d in devices(text) if d.gate == pin), 6)


def write(name: str, path: Path) -> Path:
    text = cells.schematic(name)
    if ports(text, name) != list(cells.get(name).ports):
        raise ValueError(f"{name}: .SUBCKT port order differs from the canonical one")
    path.write_text(text)
    return path
