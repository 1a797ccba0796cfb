"""Process/voltage/temperature corners of characterisation, and the nominal bias."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    model_section: str   # section of the kit's cornerMOSlv.lib
    vdd: float           # V
    temp: float          # degC

    @property
    def lib_suffix(self) -> str:
        """Kit-style corner tag, e.g. tt_1p20V_25C."""
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{v}V_{t}C"

    @property
    def label(self) -> str:
        """The corner as the reports name it, e.g. `ss 1.08 V -40 C`."""
        return f"{self.name} {self.vdd:.2f} V {self.temp:g} C"


CORNERS: dict[str, Corner] = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
}

# Nominal voltage on the bias track for irt_dly_* (V), chosen from the bias
# sweep of irt_dly_1 in docs/irt_dly_1.md: delay falls with bias on both edges
# at tt and ss from 0.45 to 1.08 V, and at 0.70 V the starved pull-downs still
# set a large part of the delay while a 10 mV bias error moves it by about 4%.
# The Liberty of irt_dly_*, irt_sati_1 and irt_tdctap_1 is made at it from an
# ideal source.  In a block irt_rbias drives BIAS, and it holds other values
# (docs/irt_rbias.md, "Closed loop"; each cell's figures there: its page,
# "At the BIAS irt_rbias holds").
NOMINAL_BIAS = 0.70


# Points of the DC test of irt_rbias and irt_sati_1 (docs/irt_rbias.md): the
# kit's tt, ss and ff MOS sections at their supplies, each at -40, 25 and 125 C.
# The divider's rhigh resistors take the matching section of the kit's
# cornerRES.lib (typical, worst-case high, best-case low resistance).
DC_SUPPLY = {"tt": 1.20, "ss": 1.08, "ff": 1.32}
DC_TEMPS = (-40.0, 25.0, 125.0)
RES_SECTION = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
DC_POINTS: tuple[Corner, ...] = tuple(
    Corner(name, f"mos_{name}", vdd, temp) for name, vdd in DC_SUPPLY.items() for temp in DC_TEMPS)
# the open-loop comparison holds BIAS at its closed-loop value at this point
DC_REFERENCE = Corner("tt", "mos_tt", 1.20, 25.0)


class UnknownCorner(KeyError):
    pass


def parse(names: str) -> list[Corner]:
    out = []
    for n in [x.strip() for x in names.split(",") if x.strip()]:
        if n not in CORNERS:
            raise UnknownCorner(f"unknown corner {n!r}; known corners: {', '.join(CORNERS)}")
        out.append(CORNERS[n])
    if not out:
        raise UnknownCorner(f"no corner given; known corners: {', '.join(CORNERS)}")
    return out
