"""Shared heavy results of the comparison tests; this file holds no tests.

- `compare_rows()`: the product's comparison (irtick.char.compare.run) made
  once per pytest run on the shared extracted netlists of the irtick cells.
- `independent()`: a plain ngspice deck written here, not with the product's
  bench or compare code: one session per corner with every compared cell side
  by side, a PULSE stimulus through a 0 V probe per cell, `meas when`
  crossings, the charge into A and from VDD by integrating the probes, and an
  operating point of static copies (A low, A high) for leakage.  Kit cells run
  on the kit's SPICE netlist, the irtick cells on their klayout-pex netlists.
  Each cell drives the load of its group (GROUPS, written here: the second
  load of the kit's grid of that drive).

Both are kept as JSON under build/test-char/<run id>/ (test_char_shared.shared).
"""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from irtick.char import libcheck
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.kit import MissingInput, kit_file
import indep_ngspice
from test_char_shared import extracted_netlist, shared

SECOND_BIAS = 0.55
# irtick cell: (load pF, the kit cells compared with it)
GROUPS = {
    "irt_dly_1": (0.0234, ("sg13g2_buf_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1",
                           "sg13g2_dlygate4sd3_1")),
    "irt_dly_2": (0.0468, ("sg13g2_buf_2",)),
}
KIT = tuple(k for _load, ks in GROUPS.values() for k in ks)
IRT = tuple(GROUPS)
CORNER_NAMES = ("tt", "ss")
SLEW_NS = 0.0966
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# Limits against the plain deck (why: tests/test_compare.py and docs/compare.md).
KIT_TIME_REL = 0.25
KIT_CAP_REL = 0.30
KIT_LEAK_REL = 0.30
KIT_ENERGY_REL = 0.25
IRT_CAP_REL = 0.10
IRT_LEAK_REL = 0.05
ENERGY_REL = 0.05
# A rise/fall pair is told apart only if the plain deck's two figures differ
# by more than this (in the run of 2026-12-17 two pairs were under 2% apart:
# irt_dly_2's transitions at tt and 0.70 V, 1.3%, and sg13g2_buf_2's delays at
# ss, 1.9%; every other pair 2% or more).
ORDER_MIN_REL = 0.01
TIMES = (("cell_rise", "cell_rise_ns"), ("cell_fall", "cell_fall_ns"),
         ("rise_transition", "rise_transition_ns"), ("fall_transition", "fall_transition_ns"))


def is_kit(key: str) -> bool:
    return "@" not in key


def rel_ok(value: float, ref: float, rel: float) -> bool:
    return abs(value - ref) <= rel * abs(ref)


def time_ok(key: str, value: float, ref: float) -> bool:
    return rel_ok(value, ref, KIT_TIME_REL) if is_kit(key) else libcheck.arc_ok(value, ref)


def cap_ok(key: str, value: float, ref: float) -> bool:
    return rel_ok(value, ref, KIT_CAP_REL if is_kit(key) else IRT_CAP_REL)


def leak_ok(key: str, value: float, ref: float) -> bool:
    return rel_ok(value, ref, KIT_LEAK_REL if is_kit(key) else IRT_LEAK_REL)


def time_fails(row, sim: dict) -> list[str]:
    return [f"{row.key} {row.corner} {attr} {getattr(row, attr)} against {sim[name]}"
            for name, attr in TIMES if not time_ok(row.key, getattr(row, attr), sim[name])]


def order_fails(row, sim: dict) -> list[str]:
    """Rise against fall (delay, transition) in the plain deck's order."""
    fails = []
    for (sr, ar), (sf, af) in ((TIMES[0], TIMES[1]), (TIMES[2], TIMES[3])):
        d_sim = sim[sr] - sim[sf]
        if not abs(d_sim) > ORDER_MIN_REL * (sim[sr] + sim[sf]) / 2:
            fails.append(f"{row.key} {row.corner}: the plain deck does not tell {sr} from {sf}")
        elif not (getattr(row, ar) - getattr(row, af)) * d_sim > 0:
            fails.append(f"{row.key} {row.corner}: {ar} {getattr(row, ar)}, {af} {getattr(row, af)}; "
                         f"plain deck {sim[sr]}, {sim[sf]}")
    return fails


def netlists() -> dict[str, Path]:
    """{irtick cell: its shared extracted netlist}."""
    return {c: extracted_netlist(c) for c in IRT}


def written_near_the_limit(made: float, attr: str, side: int) -> tuple[float, float]:
    """(just past, just inside) the table's limit on one side of a made figure,
    each a figure the table could hold (written to its column's digits).

    A figure as written is off by up to half a unit of its last digit, so each
    planted figure is aimed one unit of that digit beyond (or within) the limit
    and then written: it clears the limit by at least half a unit.  The
    run-to-run spread of the figure does not enter: the made figure and the
    planted one come from the same run (and a run repeats its figures to the
    last digit: test_compare.py, test_energy_is_the_same_in_a_second_run)."""
    from irtick.char import compare
    _h, _a, scale, digits = next(c for c in compare.COLUMNS if c[1] == attr)
    unit = 10.0 ** -digits
    # room for a written figure inside: the limit spans more than 1.5 units
    assert compare.allowed(attr, made) * scale >= 1.5 * unit, (attr, made)
    edge = (made + side * compare.allowed(attr, made)) * scale
    past = float(f"{edge + side * unit:.{digits}f}") / scale
    inside = float(f"{edge - side * unit:.{digits}f}") / scale
    return past, inside


def compare_rows():
    """[compare.Figures] of the product, made once per run."""
    from irtick.char import compare

    def make(d: Path):
        return [dataclasses.asdict(r) for r in compare.run(d, netlists())]

    return [compare.Figures(**r) for r in shared("compare", make)]


def _ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, re.M | re.I)
    if m is None:
        raise MissingInput(f"no subcircuit {cell}")
    return m.group(1).split()


def duts() -> list[tuple[str, str, float | None, float]]:
    """(key, cell, bias, load pF) in deck order; key as compare.Figures.key."""
    out = []
    for irt, (load, kit_cells) in GROUPS.items():
        out += [(c, c, None, load) for c in kit_cells]
        out += [(f"{irt}@{b:.2f}", irt, b, load) for b in (NOMINAL_BIAS, SECOND_BIAS)]
    return out


def deck(corner: str, irt_netlists: dict[str, Path]) -> tuple[str, dict]:
    c = CORNERS[corner]
    vdd = c.vdd
    spice = kit_file(KIT_SPICE)
    ports = {x: _ports(spice.read_text(), x) for x in KIT}
    for irt in IRT:
        if irt not in irt_netlists:
            raise MissingInput(f"no extracted netlist of {irt}")
        ports[irt] = _ports(Path(irt_netlists[irt]).read_text(), irt)
    ramp = SLEW_NS / 0.6
    td, pw = 1.0, 12.0
    t_fall = td + ramp + pw
    stop = t_fall + ramp + 12.0
    L = [f"* plain deck: compared cells at {corner}",
         f".lib cornerMOSlv.lib {c.model_section}",
         f".include {spice}"]
    L += [f".include {irt_netlists[irt]}" for irt in IRT]
    L += [f".temp {c.temp}",
          ".option reltol=1e-4",
          f"VSTIM stim 0 PULSE(0 {vdd} {td}n {ramp}n {ramp}n {pw}n {4 * stop}n)",
          f"VHI hi 0 {vdd}",
          "VGND g 0 0"]
    for k, (_key, cell, bias, load) in enumerate(duts()):
        def inst(name, a, y, sup, b):
            conn = {"A": a, "X": y, "Y": y, "VDD": sup, "VSS": "g", "BIAS": b}
            return f"{name} " + " ".join(conn[p] for p in ports[cell]) + f" {cell}"
        if bias is not None:
            L.append(f"VB{k} bb{k} 0 {bias}")
        L += [f"VP{k} stim in{k} 0",
              f"VS{k} s{k} 0 {vdd}",
              inst(f"XT{k}", f"in{k}", f"o{k}", f"s{k}", f"bb{k}"),
              f"CL{k} o{k} 0 {load}p"]
        for s, a in (("0", "g"), ("1", "hi")):
            L += [f"VL{k}{s} l{k}{s} 0 {vdd}", inst(f"XL{k}{s}", a, f"q{k}{s}", f"l{k}{s}", f"bb{k}")]
    L += [".control", "op"]
    keys = []
    for k in range(len(duts())):
        for s in "01":
            L += [f"let lk{k}{s} = i(VL{k}{s})", f'echo "PLAIN lk{k}{s} $&lk{k}{s}"']
            keys.append(f"lk{k}{s}")
    h = vdd / 2
    L += [f"tran 10p {stop}n 0 10p"]
    L += [f"meas tran ta_r when v(stim)={h} rise=1", f"meas tran ta_f when v(stim)={h} fall=1"]
    keys += ["ta_r", "ta_f"]
    for k in range(len(duts())):
        L += [f"meas tran ty_r{k} when v(o{k})={h} rise=1",
              f"meas tran ty_f{k} when v(o{k})={h} fall=1",
              f"meas tran y20_r{k} when v(o{k})={0.2 * vdd} rise=1",
              f"meas tran y80_r{k} when v(o{k})={0.8 * vdd} rise=1",
              f"meas tran y80_f{k} when v(o{k})={0.8 * vdd} fall=1",
              f"meas tran y20_f{k} when v(o{k})={0.2 * vdd} fall=1",
              f"meas tran qa_r{k} integ i(VP{k}) from=0.5n to={t_fall - 0.5}n",
              f"meas tran qa_f{k} integ i(VP{k}) from={t_fall - 0.5}n to={stop}n",
              f"meas tran qs{k} integ i(VS{k}) from=0 to={stop}n",
              f"meas tran yend{k} find v(o{k}) at={stop - 0.05}n",
              f"meas tran ymid{k} find v(o{k}) at={t_fall - 0.05}n"]
        keys += [f"{x}{k}" for x in ("ty_r", "ty_f", "y20_r", "y80_r", "y80_f", "y20_f",
                                     "qa_r", "qa_f", "qs", "yend", "ymid")]
    L += [f'echo "PLAIN {x} $&{x}"' for x in keys if not x.startswith("lk")]
    L += [".endc", ".end"]
    timing = {"td": td, "ramp": ramp, "t_fall": t_fall, "stop": stop}
    return "\n".join(L) + "\n", {"keys": keys, **timing}


def parse(out: str, keys: list[str]) -> dict[str, float]:
    from test_char_shared import parse_tagged
    return parse_tagged(out, "PLAIN", keys)


def run_corner(corner: str, irt_netlists: dict[str, Path], work: Path) -> dict[str, dict[str, float]]:
    """{key: figures in ns, pF, pW, fJ} at one corner."""
    text, info = deck(corner, irt_netlists)
    out = indep_ngspice.run(text, work, "plain")
    if re.search(r"^\s*(Error|Warning)\b", out, re.M | re.I):
        raise RuntimeError(f"plain ngspice run failed; see {work / 'plain.log'}")
    r = parse(out, info["keys"])
    vdd = CORNERS[corner].vdd
    res = {}
    for k, (key, _cell, _b, load) in enumerate(duts()):
        if r[f"ymid{k}"] < 0.99 * vdd or r[f"yend{k}"] > 0.01 * vdd:
            raise RuntimeError(f"{key} {corner}: output not settled")
        leak0 = -r[f"lk{k}0"] * vdd          # W, A low
        leak1 = -r[f"lk{k}1"] * vdd          # W, A high
        t_low = (info["td"] + info["stop"] - info["t_fall"]) * 1e-9
        t_high = (info["t_fall"] - info["td"]) * 1e-9
        e_cycle = -r[f"qs{k}"] * vdd - leak0 * t_low - leak1 * t_high
        res[key] = {
            "cell_rise": (r[f"ty_r{k}"] - r["ta_r"]) * 1e9,
            "cell_fall": (r[f"ty_f{k}"] - r["ta_f"]) * 1e9,
            "rise_transition": (r[f"y80_r{k}"] - r[f"y20_r{k}"]) * 1e9,
            "fall_transition": (r[f"y20_f{k}"] - r[f"y80_f{k}"]) * 1e9,
            "a_cap": (r[f"qa_r{k}"] - r[f"qa_f{k}"]) / 2 / vdd * 1e12,
            "leak_low": leak0 * 1e12,
            "leak_high": leak1 * 1e12,
            "leak_mean": (leak0 + leak1) / 2 * 1e12,
            "energy": (e_cycle - load * 1e-12 * vdd * vdd) / 2 * 1e15,
        }
    return res


def independent() -> dict[str, dict[str, dict[str, float]]]:
    """{corner: {key: figures}} from the plain deck, made once per run."""
    nets = netlists()

    def make(d: Path):
        with ThreadPoolExecutor(2) as ex:
            futs = {c: ex.submit(run_corner, c, nets, d / c) for c in CORNER_NAMES}
            return {c: f.result() for c, f in futs.items()}

    return shared("compare-plain", make)
