"""Start-up and stability of the replica-bias loop (docs/irt_rbias.md).

On the extracted netlists, at STAB_POINTS and with BIAS loaded by irt_sati_1
and by 1 or 64 irt_dly_1 bias tracks (TRACKS):

- start-up: the supply ramps from 0 V in dctest.RAMP_NS with every node at 0 V;
  BIAS must settle (dctest's settle window and peak-to-peak limit), end at
  least RAIL_MARGIN_V away from both rails (a loop that latches at a rail
  fails), come within SETTLE_BAND of its final value no later than
  SETTLE_LIMIT_NS after the ramp starts and stay there, and overshoot its
  final value by no more than OVERSHOOT_LIMIT;
- stability: the loop is broken at the gate of the dummy sampler's N1 (the
  one device that closes the loop from BIAS back to the amplifier's input);
  the gate is fed from BIAS through a 1 GH inductor (DC closed, AC open) and
  driven by a unit AC source through a 1 F capacitor.  The loop gain is
  -v(BIAS)/v(gate); at DC it must exceed 1 with the sign of negative feedback,
  and its phase margin at unity gain must be at least PHASE_MARGIN_LIMIT.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import MissingInput
from ..parallel import map_ordered
from ..char import sim
from ..char.bench import Dut
from .dctest import (RAMP_NS, RUN_NS, SETTLE_PP_V, SETTLE_WINDOW_NS, TMAX_NS, DcTestFailed,
                     Netlists, _g, _header, _number, _records, derived_dut, loop_circuit)

STAB_POINTS = (Corner("tt", "mos_tt", 1.20, 25.0), Corner("ss", "mos_ss", 1.08, 125.0),
               Corner("ss", "mos_ss", 1.08, -40.0))
TRACKS = (1, 64)
SETTLE_BAND = 0.01          # within 1% of the final value
SETTLE_LIMIT_NS = 500.0
OVERSHOOT_LIMIT = 0.05      # fraction of the final value
RAIL_MARGIN_V = 0.15
PHASE_MARGIN_LIMIT = 45.0   # degrees
BREAK_GATE = "BIAS_LOOP"    # the broken-out gate of the dummy's N1
AC_START_HZ, AC_STOP_HZ, AC_PER_DECADE = 1e3, 1e11, 50


class LoopUnstable(DcTestFailed):
    pass


# --- the loop broken at the dummy's N1 gate -----------------------------------------

_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos)\b(.*)$")


def break_loop(text: str, cell: str = "irt_rbias") -> str:
    """irt_rbias with the gate of the dummy sampler's N1 on a new last port BREAK_GATE.

    The dummy's N1 is the NMOS with gate BIAS and one side on VSS whose other
    side is the source of an NMOS with its gate tied to its drain (the dummy's
    input device, input and output joined).  Exactly one must exist.
    """
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if head is None:
        raise DcTestFailed(f"no .SUBCKT {cell} in the netlist")
    nmos = [m for m in (_DEV.match(ln) for ln in text.splitlines()) if m]
    diode_sources = set()
    for m in nmos:
        d, g, s = m.group(2), m.group(3), m.group(4)
        if g == d:
            diode_sources.add(s)
        if g == s:
            diode_sources.add(d)
    hits = [m for m in nmos if m.group(3) == "BIAS" and "VSS" in (m.group(2), m.group(4))
            and ({m.group(2), m.group(4)} - {"VSS"}) & diode_sources]
    if len(hits) != 1:
        raise DcTestFailed(f"{cell}: {len(hits)} candidates for the dummy's N1, 1 expected")
    m = hits[0]
    new = f"{m.group(1)} {m.group(2)} {BREAK_GATE} {m.group(4)} {m.group(5)} {m.group(6)}{m.group(7)}"
    name = f"{cell}_break"
    out = text.replace(m.group(0), new, 1)
    out = out[:head.start()] + f".SUBCKT {name} {head.group(1)} {BREAK_GATE}" + out[head.end():]
    return re.sub(rf"^\.ENDS\s+{re.escape(cell)}\b", f".ENDS {name}", out, flags=re.M | re.I)


def ac_deck(nets: Netlists, broken: Dut, point: Corner, tracks: int, data: str) -> str:
    line = (f"Xrbias " + " ".join({"BIAS": "bias", "VDD": "vddr", "VSS": "0"}[p]
                                  for p in nets.rbias.ports) + f" gate {broken.cell}")
    circuit = loop_circuit(nets, point, tracks, ramp=False, rbias_line=line)
    return "\n".join([
        *_header(f"irt_rbias loop gain at {point.lib_suffix}, {tracks} tracks", point,
                 [broken, nets.sati, nets.dly]),
        *circuit,
        "LBREAK bias gate 1e9", "CINJ inj gate 1", "VINJ inj 0 dc 0 ac 1",
        ".control", "op", "echo IRT acop $&v(bias)",
        f"ac dec {AC_PER_DECADE} {_g(AC_START_HZ)} {_g(AC_STOP_HZ)}",
        "let lg = -v(bias)/v(gate)",
        "let lgmag = abs(lg)", "let lgph = 180/pi*cph(lg)",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"wrdata {data} lgmag lgph",
        ".endc", ".end", ""])


@dataclass(frozen=True)
class LoopGain:
    dc_gain: float          # |LG| at the lowest frequency
    dc_phase: float         # degrees at the lowest frequency
    unity_hz: float
    phase_margin: float     # degrees


def read_loop_gain(path: Path) -> LoopGain:
    if not path.is_file():
        raise DcTestFailed(f"loop-gain data missing: {path}")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not rows or len(rows[0]) != 3:
        raise DcTestFailed(f"{path}: unexpected header {rows[0] if rows else None}")
    f, mag, ph = [], [], []
    for r in rows[1:]:
        if len(r) != 3:
            raise DcTestFailed(f"{path}: unparsed line {' '.join(r)!r}")
        a, b, c = (_number(v) for v in r)
        f.append(a), mag.append(b), ph.append(c)
    return loop_gain(f, mag, ph)


def loop_gain(freq: list[float], mag: list[float], phase: list[float]) -> LoopGain:
    """Unity-gain frequency (log interpolation) and phase margin 180 + phase there.

    The loop gain must start above 1 with a phase near 0 (negative feedback)
    and cross unity exactly once going down."""
    if len(freq) < 2:
        raise DcTestFailed("loop gain: fewer than two frequencies")
    # the unity crossing is interpolated on logarithms: both must be positive
    if not all(x > 0 for x in freq) or not all(m > 0 for m in mag):
        raise DcTestFailed("loop gain: a frequency or magnitude that is not positive")
    if not mag[0] > 1.0:
        raise LoopUnstable(f"loop gain {mag[0]:.3g} at {freq[0]:g} Hz: no gain to correct the threshold")
    if not abs(phase[0]) < 90.0:
        raise LoopUnstable(f"loop-gain phase {phase[0]:.1f} deg at {freq[0]:g} Hz: positive feedback")
    down = [k for k in range(len(mag) - 1) if mag[k] > 1.0 >= mag[k + 1]]
    up = [k for k in range(len(mag) - 1) if mag[k] <= 1.0 < mag[k + 1]]
    if len(down) != 1 or up:
        raise DcTestFailed(f"loop gain crosses unity {len(down)} times down and {len(up)} up, once down expected")
    k = down[0]
    t = math.log(mag[k]) / (math.log(mag[k]) - math.log(mag[k + 1]))
    fu = math.exp(math.log(freq[k]) + t * (math.log(freq[k + 1]) - math.log(freq[k])))
    ph = phase[k] + t * (phase[k + 1] - phase[k])
    return LoopGain(mag[0], phase[0], fu, 180.0 + ph)


# --- start-up ---------------------------------------------------------------------------

def startup_deck(nets: Netlists, point: Corner, tracks: int, data: str) -> str:
    end = RUN_NS * 1e-9
    return "\n".join([
        *_header(f"irt_rbias start-up at {point.lib_suffix}, {tracks} tracks", point,
                 [nets.rbias, nets.sati, nets.dly]),
        *loop_circuit(nets, point, tracks),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {_g(TMAX_NS * 1e-9)} {_g(end)} 0 {_g(TMAX_NS * 1e-9)}",
        f"wrdata {data} v(bias)",
        ".endc", ".end", ""])


@dataclass(frozen=True)
class Startup:
    final: float            # V
    settle_ns: float        # from t = 0 to the last exit from the settle band
    overshoot: float        # fraction of the final value (0 when BIAS never exceeds it)
    window_pp: float        # V, peak to peak in the settle window


def read_waveform(path: Path) -> tuple[list[float], list[float]]:
    if not path.is_file():
        raise DcTestFailed(f"waveform missing: {path}")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not rows or len(rows[0]) != 2:
        raise DcTestFailed(f"{path}: unexpected header {rows[0] if rows else None}")
    t, v = [], []
    for r in rows[1:]:
        if len(r) != 2:
            raise DcTestFailed(f"{path}: unparsed line {' '.join(r)!r}")
        t.append(_number(r[0]))
        v.append(_number(r[1]))
    return t, v


def startup(t: list[float], v: list[float]) -> Startup:
    if len(t) < 2 or t[-1] < RUN_NS * 1e-9 * (1 - 1e-9):
        raise DcTestFailed(f"waveform ends at {t[-1] if t else None} s, not at {RUN_NS} ns")
    final = v[-1]
    w0 = (RUN_NS - SETTLE_WINDOW_NS) * 1e-9
    window = [vi for ti, vi in zip(t, v) if ti >= w0]
    band = SETTLE_BAND * abs(final)
    outside = [ti for ti, vi in zip(t, v) if abs(vi - final) > band]
    settle = outside[-1] if outside else 0.0
    return Startup(final, settle * 1e9, max(0.0, (max(v) - final) / final) if final > 0 else math.inf,
                   max(window) - min(window))


def startup_problems(s: Startup, vdd: float, where: str) -> list[str]:
    out = []
    if not s.window_pp <= SETTLE_PP_V:
        out.append(f"{where}: BIAS moved {s.window_pp * 1e3:.3f} mV peak to peak in the last "
                   f"{SETTLE_WINDOW_NS:g} ns: not settled")
    if not RAIL_MARGIN_V <= s.final <= vdd - RAIL_MARGIN_V:
        out.append(f"{where}: BIAS ends at {s.final:.4f} V, within {RAIL_MARGIN_V} V of a rail")
    if not s.settle_ns <= SETTLE_LIMIT_NS:
        out.append(f"{where}: BIAS settles within {SETTLE_BAND:.0%} after {s.settle_ns:.1f} ns "
                   f"(limit {SETTLE_LIMIT_NS:g} ns)")
    if not s.overshoot <= OVERSHOOT_LIMIT:
        out.append(f"{where}: BIAS overshoots by {s.overshoot:.1%} (limit {OVERSHOOT_LIMIT:.0%})")
    return out


def gain_problems(g: LoopGain, where: str) -> list[str]:
    if not g.phase_margin >= PHASE_MARGIN_LIMIT:
        return [f"{where}: phase margin {g.phase_margin:.1f} deg (limit {PHASE_MARGIN_LIMIT:g} deg)"]
    return []


@dataclass(frozen=True)
class StabRow:
    point: Corner
    tracks: int
    startup: Startup | None
    gain: LoopGain | None
    op_bias: float | None
    failure: str | None = None

    @property
    def where(self) -> str:
        return f"{self.point.lib_suffix}, {self.tracks} tracks"


def _one(nets: Netlists, broken: Dut, point: Corner, tracks: int, work: Path) -> StabRow:
    tag = f"{point.lib_suffix}_{tracks}"
    try:
        sim.run(startup_deck(nets, point, tracks, f"startup_{tag}.txt"), work, f"startup_{tag}")
        s = startup(*read_waveform(work / f"startup_{tag}.txt"))
        out = sim.run(ac_deck(nets, broken, point, tracks, f"gain_{tag}.txt"), work, f"gain_{tag}")
        rows = _records(out, "acop", 1)
        if len(rows) != 1:
            raise DcTestFailed(f"{len(rows)} operating points, 1 expected")
        op = _number(rows[0][0])
        return StabRow(point, tracks, s, read_loop_gain(work / f"gain_{tag}.txt"), op)
    except MissingInput as e:           # DcTestFailed, sim.SimFailed
        return StabRow(point, tracks, None, None, None, f"{type(e).__name__}: {e}")


# The loop gain is taken about a DC operating point; it must be the state the
# start-up transient settled in (V).
OP_MATCH_V = 1e-3


def run(nets: Netlists, work: Path, workers: int | None = None) -> list[StabRow]:
    work = Path(work).resolve()
    broken = derived_dut(nets.rbias, work, "break", break_loop(nets.rbias.netlist.read_text(), nets.rbias.cell))
    cases = [(p, n) for p in STAB_POINTS for n in TRACKS]
    return map_ordered(lambda c: _one(nets, broken, c[0], c[1], work), cases, workers)


def problems(rows: list[StabRow]) -> list[str]:
    out = []
    want = sorted((p.lib_suffix, n) for p in STAB_POINTS for n in TRACKS)
    if sorted((r.point.lib_suffix, r.tracks) for r in rows) != want:
        out.append("start-up rows do not cover every stability point and load")
    for r in rows:
        if r.failure or r.startup is None or r.gain is None or r.op_bias is None:
            out.append(f"{r.where}: {r.failure or 'no result'}")
            continue
        out += startup_problems(r.startup, r.point.vdd, r.where)
        if not abs(r.op_bias - r.startup.final) <= OP_MATCH_V:
            out.append(f"{r.where}: the loop gain's operating point {r.op_bias:.4f} V is not the "
                       f"settled BIAS {r.startup.final:.4f} V")
        out += gain_problems(r.gain, r.where)
    return out
