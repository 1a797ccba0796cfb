"""Drawing primitives on the kit's layers with klayout.db, and the row frame.

Every length is in nm (1 database unit).  Nothing here knows about a circuit:
the family generators (dly.py, ...) place devices and wires with these.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import rules as R
from .. import template as T
from ..layers import LAYERS, PIN_OF, TEXT_OF


def _snap(v: float) -> int:
    return int(round(v / T.GRID)) * T.GRID


@dataclass
class Pin:
    name: str
    layer: str            # routing layer: Metal1 or Metal2
    box: kdb.Box
    direction: str        # INPUT, OUTPUT, INOUT
    use: str = "SIGNAL"   # SIGNAL, POWER, GROUND


@dataclass
class Canvas:
    """A klayout.db cell being drawn, plus the pins declared on it."""
    cell: kdb.Cell
    pins: list[Pin] = field(default_factory=list)

    def _layer(self, name: str) -> int:
        layer, datatype = LAYERS[name]
        return self.cell.layout().layer(layer, datatype)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self._layer(layer)).insert(b)
        return b

    def pin(self, name: str, layer: str, b: kdb.Box, direction: str, use: str = "SIGNAL") -> None:
        """Pin shape on the layer's pin purpose and a label at its centre."""
        self.cell.shapes(self._layer(PIN_OF[layer])).insert(b)
        centre = b.center()
        self.cell.shapes(self._layer(TEXT_OF[layer])).insert(
            kdb.Text(name, kdb.Trans(centre.x, centre.y)))
        self.pins.append(Pin(name, layer, b, direction, use))

    # --- devices and vias -----------------------------------------------------------
    def contact_column(self, x: int, y0: int, y1: int) -> list[kdb.Box]:
        """Contacts of size Cnt.a, evenly spread in [y0, y1] (contact edges), left edge x."""
        n = max(1, (y1 - y0 + R.CNT_B) // (R.CNT_A + R.CNT_B))
        if n == 1:
            starts = [(y0 + y1 - R.CNT_A) // 2]
        else:
            step = (y1 - y0 - R.CNT_A) / (n - 1)
            starts = [y0 + _snap(i * step) for i in range(n)]
        return [self.box("Cont", x, s, x + R.CNT_A, s + R.CNT_A) for s in starts]

    def via1(self, cx: int, cy: int) -> kdb.Box:
        h = R.V1_A // 2
        return self.box("Via1", cx - h, cy - h, cx + h, cy + h)


def frame(c: Canvas, width: int, bias_direction: str = "INPUT") -> None:
    """Row frame of the template: outline, rails, taps, NWell, pSD and the bias track.

    bias_direction: INPUT for a cell that takes its bias from the track, OUTPUT
    for the cell that drives it (irt_rbias)."""
    H = T.HEIGHT
    c.box("prBoundary", 0, 0, width, H)
    # Metal1 rails
    vss = c.box("Metal1", 0, T.VSS_Y - T.RAIL_HALF, width, T.VSS_Y + T.RAIL_HALF)
    vdd = c.box("Metal1", 0, T.VDD_Y - T.RAIL_HALF, width, T.VDD_Y + T.RAIL_HALF)
    c.pin("VSS", "Metal1", vss, "INOUT", "GROUND")
    c.pin("VDD", "Metal1", vdd, "INOUT", "POWER")
    # p+ substrate tap under VSS, n+ well tap under VDD
    c.box("Activ", 0, T.VSS_Y - T.TAP_HALF, width, T.VSS_Y + T.TAP_HALF)
    c.box("pSD", -T.PSD_OVER_EDGE, T.VSS_Y - T.PTAP_PSD_HALF,
          width + T.PSD_OVER_EDGE, T.VSS_Y + T.PTAP_PSD_HALF)
    c.box("Activ", 0, T.VDD_Y - T.TAP_HALF, width, T.VDD_Y + T.TAP_HALF)
    half = R.CNT_A // 2
    for x in range(T.TAP_CONT_X0, width, T.TAP_CONT_PITCH):
        c.box("Cont", x, T.VSS_Y - half, x + R.CNT_A, T.VSS_Y + half)
        c.box("Cont", x, T.VDD_Y - half, x + R.CNT_A, T.VDD_Y + half)
    # NWell and the PMOS pSD band
    c.box("NWell", -T.NWELL_OVER_EDGE, T.NWELL_Y0, width + T.NWELL_OVER_EDGE, T.NWELL_Y1)
    c.box("pSD", -T.PSD_OVER_EDGE, T.PSD_Y0, width + T.PSD_OVER_EDGE, T.PSD_Y1)
    # the bias track: Metal2, edge to edge; its pin keeps BIAS_PIN_INSET from
    # both side edges (the LEF declares the two end pieces as OBS)
    half_w = T.BIAS_WIDTH // 2
    track = c.box(T.BIAS_LAYER, 0, T.BIAS_Y - half_w, width, T.BIAS_Y + half_w)
    if width <= 2 * T.BIAS_PIN_INSET:
        raise ValueError(f"a cell {width} nm wide has no room for a BIAS pin inset "
                         f"{T.BIAS_PIN_INSET} nm from each side")
    pin = track.enlarged(-T.BIAS_PIN_INSET, 0)
    c.pin(T.BIAS_PIN, T.BIAS_LAYER, pin, bias_direction)
