"""Process/voltage/temperature corners of characterisation, and the nominal bias."""
from __future__ import annotations

import math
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


# The BIAS that `irtick char --bias` takes (V), ends included, for every cell:
# the range over which `irtick char` has run to the end for every bias-controlled
# cell at tt and ss (README, "Use", names the runs; tests/test_char_bias_range.py
# runs the product's benches again at each end where its windows are shortest).
# The top end is the ss supply and the top of the range of control of
# docs/irt_dly_1.md.  The bottom end is irt_tdctap_1's and lies above that
# range's 0.45 V: the benches' windows are sized for the nominal bias.  At 0.55 V
# the tap's setup on a rising A (1.90 ns at ss, last A slew, first CLK slew)
# lies within 0.1 ns of the upper bound of its bisection
# (seqchar.SETUP_BOUNDS_NS, 2.0 ns), at 0.54 V it passes that bound, at 0.50 V
# the tap's CLK->Q run fails, and at 0.45 V every bias-controlled cell's A->Y
# table fails (a crossing of Y is not found).
CHAR_BIAS_RANGE = (0.55, 1.08)
# The step of an accepted BIAS (V): the Liberty header states BIAS in mV and the
# file name carries it (liberty_run.library_name).
BIAS_STEP_V = 0.001
# Two biases closer than this (V) are the same point.
BIAS_EPS_V = 1e-9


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
    """The corners of a comma-separated list, each once, in the order first given."""
    out = []
    for n in dict.fromkeys(x.strip() for x in names.split(",") if x.strip()):
        if n not in CORNERS:
            raise UnknownCorner(f"unknown corner {n!r}; known corners: {', '.join(CORNERS)}")
        out.append(CORNERS[n])
    if not out:
        raise UnknownCorner(f"no corner given; known corners: {', '.join(CORNERS)}")
    return out


class BiasOutOfRange(ValueError):
    """--bias not a voltage of CHAR_BIAS_RANGE in steps of BIAS_STEP_V."""


def accepted_bias_text() -> str:
    lo, hi = CHAR_BIAS_RANGE
    return f"{lo:.2f} V to {hi:.2f} V in steps of {BIAS_STEP_V * 1e3:g} mV"


def parse_bias(text: str) -> float:
    """The BIAS of `irtick char --bias TEXT`, checked by check_bias."""
    try:
        value = float(text)
    except ValueError:
        raise BiasOutOfRange(f"BIAS {text!r} is not a number; irtick char takes "
                             f"{accepted_bias_text()}") from None
    return check_bias(value)


def check_bias(bias: float) -> float:
    """`bias` on its mV step when `irtick char` accepts it, else BiasOutOfRange
    naming the range."""
    lo, hi = CHAR_BIAS_RANGE
    steps = bias / BIAS_STEP_V if math.isfinite(bias) else math.nan
    if not (lo - BIAS_EPS_V <= bias <= hi + BIAS_EPS_V) or abs(steps - round(steps)) > BIAS_EPS_V / BIAS_STEP_V:
        shown = f"{bias:g} V" if math.isfinite(bias) else f"{bias}"
        raise BiasOutOfRange(f"BIAS {shown} is not one irtick char takes: {accepted_bias_text()}")
    return round(round(steps) * BIAS_STEP_V, 3)
