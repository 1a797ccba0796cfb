"""The DC test of irt_rbias and irt_sati_1 (docs/irt_rbias.md).

irt_rbias drives the BIAS net, loaded by one irt_sati_1 and by the bias tracks
of DC_TRACKS irt_dly_1, all as extracted netlists (klayout-pex 2.5D).  At each
point of corners.DC_POINTS:

1. The loop's state comes from a transient that starts with every node at 0 V
   and ramps VDD from 0 to its value in RAMP_NS; BIAS must have settled in the
   last SETTLE_WINDOW_NS of the run (peak to peak at most SETTLE_PP_V).  A DC
   operating point is never used for the loop: with the amplifier's inputs
   swapped a DC solution can sit on the unstable balance point.
2. irt_sati_1's switching threshold is the input A at which its first stage's
   output X equals A (the point the replica loop zeroes in its dummy sampler,
   whose input is tied to its output).  It is found by a DC sweep of A from 0
   to VDD in steps of SWEEP_STEP_V, BIAS held by a source at the settled value,
   and a linear interpolation between the two steps where X - A changes sign.
   A sweep that never crosses, or crosses more than once, fails.
3. The threshold must lie within TOLERANCE_V of the swing midpoint
   MIDPOINT_FRACTION * VDD at every point.

Beside it, the loop open: BIAS held at the closed-loop value of
corners.DC_REFERENCE at every point, and the spread of the threshold then.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import DC_POINTS, DC_REFERENCE, RES_SECTION, Corner
from ..kit import MissingInput
from ..parallel import map_ordered
from ..char import sim
from ..char.bench import Dut

# The small swing irt_sati_1 is biased for runs from 4/9 to 6/9 of the supply
# (docs/irt_rbias.md, "The swing"); its midpoint 5/9 is what irt_rbias's
# divider makes: MID lies four of nine equal rhigh segments below VDD.
SWING_LOW_FRACTION = 4 / 9
SWING_HIGH_FRACTION = 6 / 9
MIDPOINT_FRACTION = (SWING_LOW_FRACTION + SWING_HIGH_FRACTION) / 2
# Pass: |threshold - midpoint| at every point (V).
TOLERANCE_V = 0.010
# Delay cells whose bias tracks load BIAS in the DC test (a TDC line of 32 taps).
DC_TRACKS = 32

# Transient of the loop (ns): supply ramp, run length, time-step cap, window
# in which BIAS must have settled, and its largest peak-to-peak there (V).
RAMP_NS = 100.0
RUN_NS = 3000.0
TMAX_NS = 0.5
# The DC test and the mismatch runs read the loop only once it has settled, so
# their transients cap the time step at SETTLED_TMAX_NS instead (ngspice's step
# control still shortens the steps wherever a node moves).  Compared on
# 2026-12-17 on the tt 1.20 V 25 C loop deck: the settled BIAS, its peak to
# peak and irt_rbias's current equal to every printed digit at caps of 0.5, 1,
# 2 and 5 ns (19.1, 9.7, 5.2 and 2.5 s of CPU); `irtick dctest` with 5 ns then
# rewrote every figure of docs/irt_rbias.md unchanged but one last digit (the
# current at ss 1.08 V 25 C, 19.3 to 19.2 uA) and one mismatch run's BIAS (1 uV
# in docs/irt_rbias_mismatch.tsv), in 325 CPU s instead of 697.  The start-up
# and stability runs (loopstab.py), whose figures are times, keep TMAX_NS.
SETTLED_TMAX_NS = 5.0
SETTLE_WINDOW_NS = 1000.0
SETTLE_PP_V = 0.2e-3
# DC sweep of the sampler's input (V).
SWEEP_STEP_V = 0.5e-3

PROBE = "X"            # the sampler's first-stage output, brought out as a port


class DcTestFailed(MissingInput):
    """The DC test could not decide (a missing or garbled input, a run that has
    not settled, a sweep that never crosses): the check fails."""


class NotSettled(DcTestFailed):
    pass


class NoCrossing(DcTestFailed):
    pass


def _number(text: str) -> float:
    """sim.number, an unparsed value failing the DC test (DcTestFailed, which
    `_attempt` and loopstab's rows keep as the point's failure)."""
    try:
        return sim.number(text)
    except sim.SimFailed as e:
        raise DcTestFailed(str(e)) from e


def _records(out: str, tag: str, nfields: int) -> list[list[str]]:
    """sim.records, a malformed result line failing the DC test."""
    try:
        return sim.records(out, tag, nfields)
    except sim.SimFailed as e:
        raise DcTestFailed(str(e)) from e


# --- netlists -------------------------------------------------------------------

_DEVICE = re.compile(r"^(X\S+)\s+(.*)$")


def probe_netlist(text: str, cell: str = "irt_sati_1") -> str:
    """The extracted sampler with its first-stage output as an extra, last port.

    X is the drain of the PMOS whose gate is A (irt_sati_1's MP1): the one of
    its source/drain nets that is not VDD.  Exactly one such PMOS must exist.
    """
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if head is None:
        raise DcTestFailed(f"no .SUBCKT {cell} in the sampler netlist")
    found = []
    for line in text.splitlines():
        m = _DEVICE.match(line)
        if not m:
            continue
        f = m.group(2).split()
        if len(f) >= 5 and f[4] == "sg13_lv_pmos" and f[1] == "A":
            others = [n for n in (f[0], f[2]) if n != "VDD"]
            if len(others) == 1:
                found.append(others[0])
    if len(found) != 1:
        raise DcTestFailed(f"{cell}: {len(found)} PMOS with gate A and one side on VDD, 1 expected")
    x = found[0]
    if x in head.group(1).split():
        raise DcTestFailed(f"{cell}: the first-stage output {x} is already a port")
    probe_cell = f"{cell}_probe"
    out = text[:head.start()] + f".SUBCKT {probe_cell} {head.group(1)} {x}" + text[head.end():]
    return re.sub(rf"^\.ENDS\s+{re.escape(cell)}\b", f".ENDS {probe_cell}", out, flags=re.M | re.I)


@dataclass(frozen=True)
class Netlists:
    rbias: Dut
    sati: Dut
    dly: Dut


def _g(v: float) -> str:
    return f"{v:.9g}"


def _header(title: str, point: Corner, nets: list[Dut]) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {point.model_section}",
            f".lib cornerRES.lib {RES_SECTION[point.name]}",
            *[f".include {d.netlist}" for d in nets], f".temp {_g(point.temp)}"]


def midpoint(point: Corner) -> float:
    return MIDPOINT_FRACTION * point.vdd


# --- 1. the loop, from a supply ramp ---------------------------------------------------

def loop_circuit(nets: Netlists, point: Corner, tracks: int, ramp: bool = True,
                 rbias_line: str | None = None) -> list[str]:
    """irt_rbias on BIAS, one irt_sati_1 with A at the midpoint, `tracks` irt_dly_1 with A low.

    irt_rbias has a supply source of its own (VDDR, the same ramp), so that its
    current can be read apart from the loads'."""
    supply = f"pwl(0 0 {_g(RAMP_NS * 1e-9)} {_g(point.vdd)})" if ramp else _g(point.vdd)
    lines = [f"VDD vdd 0 {supply}",
             rbias_line or nets.rbias.instance("rbias", {"BIAS": "bias", "VDD": "vddr", "VSS": "0"}),
             f"VDDR vddr 0 {supply}",
             f"EMID amid 0 vdd 0 {_g(MIDPOINT_FRACTION)}",
             nets.sati.instance("sati", {"A": "amid", "BIAS": "bias", "Y": "ys", "VDD": "vdd", "VSS": "0"})]
    for k in range(tracks):
        lines.append(nets.dly.instance(f"d{k}", {"A": "0", "BIAS": "bias", "Y": f"yd{k}",
                                                "VDD": "vdd", "VSS": "0"}))
    return lines


def loop_deck(nets: Netlists, point: Corner, tracks: int = DC_TRACKS) -> str:
    end = RUN_NS * 1e-9
    w0 = (RUN_NS - SETTLE_WINDOW_NS) * 1e-9
    return "\n".join([
        *_header(f"irt_rbias loop at {point.lib_suffix}, {tracks} tracks", point,
                 [nets.rbias, nets.sati, nets.dly]),
        *loop_circuit(nets, point, tracks),
        ".control",
        f"tran {_g(SETTLED_TMAX_NS * 1e-9)} {_g(end)} 0 {_g(SETTLED_TMAX_NS * 1e-9)}",
        f"meas tran bend find v(bias) at={_g(end)}",
        f"meas tran bmin min v(bias) from={_g(w0)} to={_g(end)}",
        f"meas tran bmax max v(bias) from={_g(w0)} to={_g(end)}",
        f"meas tran iend find i(VDDR) at={_g(end)}",
        "echo IRT loop $&bend $&bmin $&bmax $&iend",
        ".endc", ".end", ""])


@dataclass(frozen=True)
class LoopState:
    bias: float          # V at the end of the run
    pp: float            # V, peak to peak in the settle window
    current: float = 0.0  # A drawn by irt_rbias from its supply at the end of the run


def read_loop(out: str) -> LoopState:
    rows = _records(out, "loop", 4)
    if len(rows) != 1:
        raise DcTestFailed(f"{len(rows)} loop results, 1 expected")
    end, lo, hi, i = (_number(v) for v in rows[0])
    state = LoopState(end, hi - lo, -i)
    settled(state)
    return state


def settled(state: LoopState) -> None:
    if not state.pp <= SETTLE_PP_V:
        raise NotSettled(f"BIAS moved {state.pp * 1e3:.3f} mV peak to peak in the last "
                         f"{SETTLE_WINDOW_NS:g} ns (limit {SETTLE_PP_V * 1e3:g} mV): not settled")


# --- 2. the threshold, by a DC sweep with BIAS held ---------------------------------

def sweep_deck(sati: Dut, point: Corner, biases: list[float], data: str) -> str:
    """DC sweep of A from 0 to VDD; one probed sampler per held BIAS value."""
    lines = [*_header(f"irt_sati_1 threshold at {point.lib_suffix}", point, [sati]),
             f"VDD vdd 0 {_g(point.vdd)}", "VA a 0 0"]
    probes = []
    for k, b in enumerate(biases):
        lines.append(f"VB{k} b{k} 0 {_g(b)}")
        lines.append(f"Xs{k} " + " ".join({"A": "a", "BIAS": f"b{k}", "Y": f"y{k}", "VDD": "vdd",
                                           "VSS": "0"}[p] for p in sati.ports)
                     + f" x{k} {sati.cell}")
        probes.append(f"v(x{k})")
    return "\n".join([
        *lines, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"dc VA 0 {_g(point.vdd)} {_g(SWEEP_STEP_V)}",
        f"wrdata {data} {' '.join(probes)}",
        ".endc", ".end", ""])


def read_sweep(path: Path, count: int) -> tuple[list[float], list[list[float]]]:
    """The sweep values of A and, per probe, X at each step."""
    if not path.is_file():
        raise DcTestFailed(f"sweep data missing: {path}")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or len(lines[0]) != count + 1:
        raise DcTestFailed(f"{path}: header {lines[0] if lines else None} does not name {count} probes")
    a, xs = [], [[] for _ in range(count)]
    for f in lines[1:]:
        if len(f) != count + 1:
            raise DcTestFailed(f"{path}: unparsed line {' '.join(f)!r}")
        vals = [_number(v) for v in f]
        a.append(vals[0])
        for k in range(count):
            xs[k].append(vals[k + 1])
    if len(a) < 2:
        raise DcTestFailed(f"{path}: {len(a)} sweep steps")
    return a, xs


def crossing(a: list[float], x: list[float]) -> float:
    """The input where X - A changes sign, by linear interpolation; exactly one."""
    d = [xi - ai for ai, xi in zip(a, x)]
    found = [k for k in range(len(d) - 1) if (d[k] > 0) != (d[k + 1] > 0)]
    if len(found) != 1:
        raise NoCrossing(f"X - A changes sign {len(found)} times over the sweep, once expected")
    k = found[0]
    return a[k] + (a[k + 1] - a[k]) * d[k] / (d[k] - d[k + 1])


# --- the test -------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """One DC point: the closed-loop BIAS and threshold and the open-loop threshold,
    or why the point could not be decided (`failure`)."""
    point: Corner
    bias: float | None = None              # closed-loop BIAS (V)
    threshold: float | None = None         # closed-loop threshold (V)
    open_threshold: float | None = None    # threshold with BIAS at the reference point's value (V)
    failure: str | None = None
    current: float | None = None           # irt_rbias's supply current (A)

    @property
    def midpoint(self) -> float:
        return midpoint(self.point)

    @property
    def error(self) -> float:
        if self.threshold is None:
            raise DcTestFailed(f"{self.point.lib_suffix}: no threshold ({self.failure})")
        return self.threshold - self.midpoint

    @property
    def open_error(self) -> float:
        if self.open_threshold is None:
            raise DcTestFailed(f"{self.point.lib_suffix}: no open-loop threshold ({self.failure})")
        return self.open_threshold - self.midpoint


def derived_dut(dut: Dut, work: Path, suffix: str, text: str) -> Dut:
    """`text`, a rewritten copy of `dut`'s netlist whose subcircuit is named
    <cell>_<suffix>, written into `work`, as a Dut with `dut`'s ports."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{dut.cell}_{suffix}.spice"
    path.write_text(text)
    return Dut(path, f"{dut.cell}_{suffix}", dut.ports)


def probed_sampler(sati: Dut, work: Path) -> Dut:
    """irt_sati_1 with its first-stage output brought out (probe_netlist)."""
    return derived_dut(sati, work, "probe", probe_netlist(sati.netlist.read_text(), sati.cell))


def _run_loop(nets: Netlists, point: Corner, work: Path, tracks: int) -> LoopState:
    out = sim.run(loop_deck(nets, point, tracks), work, f"loop_{point.lib_suffix}")
    return read_loop(out)


def _thresholds(probe: Dut, point: Corner, biases: list[float], work: Path) -> list[float]:
    data = f"sweep_{point.lib_suffix}.txt"
    sim.run(sweep_deck(probe, point, biases, data), work, f"sweep_{point.lib_suffix}")
    a, xs = read_sweep(work / data, len(biases))
    return [crossing(a, x) for x in xs]


def _attempt(fn, *args):
    """(value, None) or (None, reason) when the step could not decide."""
    try:
        return fn(*args), None
    except MissingInput as e:           # DcTestFailed, sim.SimFailed
        return None, f"{type(e).__name__}: {e}"


def run(nets: Netlists, work: Path, tracks: int = DC_TRACKS, workers: int | None = None) -> list[Row]:
    """Closed and open loop at every DC point.  A point that cannot be decided
    keeps its reason; `problems` then fails it."""
    work = Path(work).resolve()
    probe = probed_sampler(nets.sati, work)
    loops = dict(zip(DC_POINTS, map_ordered(
        lambda p: _attempt(_run_loop, nets, p, work, tracks), DC_POINTS, workers)))
    ref_state, ref_failure = loops[DC_REFERENCE]

    def thresholds(p: Corner):
        state, failure = loops[p]
        if failure:
            return Row(p, failure=failure)
        biases = [state.bias] + ([ref_state.bias] if ref_state else [])
        got, failure = _attempt(_thresholds, probe, p, biases, work)
        if failure:
            return Row(p, state.bias, failure=failure, current=state.current)
        return Row(p, state.bias, got[0], got[1] if ref_state else None,
                   None if ref_state else f"reference point: {ref_failure}", state.current)
    return map_ordered(thresholds, DC_POINTS, workers)


def problems(rows: list[Row], tolerance: float = TOLERANCE_V) -> list[str]:
    """Every point that could not be decided or whose closed-loop threshold lies
    more than `tolerance` from the midpoint."""
    out = []
    if sorted(r.point.lib_suffix for r in rows) != sorted(p.lib_suffix for p in DC_POINTS):
        out.append(f"rows for {sorted(r.point.lib_suffix for r in rows)}, not the {len(DC_POINTS)} DC points")
    for r in rows:
        if r.failure or r.threshold is None:
            out.append(f"{r.point.lib_suffix}: {r.failure or 'no threshold'}")
        elif not abs(r.error) <= tolerance:
            out.append(f"{r.point.lib_suffix}: threshold {r.threshold:.4f} V is {r.error * 1e3:+.1f} mV "
                       f"from the midpoint {r.midpoint:.4f} V (tolerance {tolerance * 1e3:g} mV)")
    return out


def spread(errors: list[float]) -> float:
    """Greatest minus least error (V)."""
    return max(errors) - min(errors)


def worst(errors: list[float]) -> float:
    """The error of greatest magnitude, with its sign."""
    return max(errors, key=abs)


# --- what a DC operating point alone would say ----------------------------------------

def op_deck(nets: Netlists, point: Corner, tracks: int, seed: float | None = None) -> str:
    """The loop solved by a DC operating point only (no supply ramp): shown beside
    the test, never used by it.  `seed`: a starting guess for BIAS (.nodeset)."""
    circuit = loop_circuit(nets, point, tracks, ramp=False)
    nodeset = [f".nodeset v(bias)={_g(seed)}"] if seed is not None else []
    return "\n".join([*_header(f"irt_rbias operating point at {point.lib_suffix}", point,
                                [nets.rbias, nets.sati, nets.dly]),
                      *circuit, *nodeset, ".control", "op", "echo IRT op $&v(bias)", ".endc", ".end", ""])


def op_rows(nets: Netlists, work: Path, tracks: int = DC_TRACKS, workers: int | None = None,
            seeds: dict[str, float] | None = None) -> list[Row]:
    """The threshold at the BIAS of a DC operating point alone, at every DC point;
    `seeds`: a starting guess for BIAS per point (by lib_suffix)."""
    work = Path(work).resolve()
    probe = probed_sampler(nets.sati, work)

    def one(p: Corner) -> Row:
        out = sim.run(op_deck(nets, p, tracks, (seeds or {}).get(p.lib_suffix)), work, f"op_{p.lib_suffix}")
        rows = _records(out, "op", 1)
        if len(rows) != 1:
            raise DcTestFailed(f"{len(rows)} operating-point results, 1 expected")
        bias = _number(rows[0][0])
        got, failure = _attempt(_thresholds, probe, p, [bias], work)
        return Row(p, bias, got[0] if got else None, failure=failure)
    return map_ordered(one, DC_POINTS, workers)


# --- mismatch ---------------------------------------------------------------------------

# Mismatch runs at DC_REFERENCE with the kit's mismatch sections (mos_tt_mismatch,
# res_typ_mismatch): MISMATCH_RUNS runs in each of the sessions seeded by
# MISMATCH_SEEDS; `mc_source` draws new device values before every run.
MISMATCH_SEEDS = (11, 12, 13)
MISMATCH_RUNS = 20
# which devices vary: (MOS, rhigh resistors)
MISMATCH_KINDS = {"all": (True, True), "mos": (True, False), "res": (False, True)}


def mismatch_deck(rbias: Dut, probe: Dut, seed: int, runs: int, which: str = "all",
                  point: Corner = DC_REFERENCE) -> str:
    """irt_rbias and one probed irt_sati_1; per run: the loop from a supply ramp,
    then a DC sweep of A with BIAS held at its settled value (a source switched
    onto BIAS through a resistor that is altered from 1 Tohm to 1 mohm)."""
    end = RUN_NS * 1e-9
    w0 = (RUN_NS - SETTLE_WINDOW_NS) * 1e-9
    if which not in MISMATCH_KINDS:
        raise ValueError(f"mismatch of {which!r}; one of {', '.join(MISMATCH_KINDS)}")
    mos_mm, res_mm = MISMATCH_KINDS[which]
    sati = " ".join({"A": "a", "BIAS": "bias", "Y": "ys", "VDD": "vdd", "VSS": "0"}[p]
                    for p in probe.ports)
    return "\n".join([
        f"* irt_rbias mismatch ({which}) at {point.lib_suffix}, seed {seed}",
        f".lib cornerMOSlv.lib {point.model_section}{'_mismatch' if mos_mm else ''}",
        f".lib cornerRES.lib {RES_SECTION[point.name]}{'_mismatch' if res_mm else ''}",
        f".include {rbias.netlist}", f".include {probe.netlist}", f".temp {_g(point.temp)}",
        f"VDD vdd 0 dc {_g(point.vdd)} pwl(0 0 {_g(RAMP_NS * 1e-9)} {_g(point.vdd)})",
        rbias.instance("rbias", {"BIAS": "bias", "VDD": "vdd", "VSS": "0"}),
        f"VA a 0 {_g(midpoint(point))}",
        f"Xsati {sati} x {probe.cell}",
        "RHOLD bias bhold 1e12", "VHOLD bhold 0 0",
        ".control", f"setseed {seed}", "let k = 0", f"while k < {runs}",
        "  mc_source", "  alter RHOLD = 1e12",
        f"  tran {_g(SETTLED_TMAX_NS * 1e-9)} {_g(end)} 0 {_g(SETTLED_TMAX_NS * 1e-9)}",
        f"  meas tran bend find v(bias) at={_g(end)}",
        f"  meas tran bmin min v(bias) from={_g(w0)} to={_g(end)}",
        f"  meas tran bmax max v(bias) from={_g(w0)} to={_g(end)}",
        "  set bv = $&bend", "  set lo = $&bmin", "  set hi = $&bmax", "  set kv = $&k",
        "  alter VHOLD dc = $bv", "  alter RHOLD = 1e-3",
        f"  dc VA 0 {_g(point.vdd)} {_g(SWEEP_STEP_V)}",
        "  meas dc thr when v(x)=v(a)",
        "  echo IRT mc $kv $bv $lo $hi $&thr",
        "  let k = k + 1", "end", ".endc", ".end", ""])


@dataclass(frozen=True)
class MismatchRun:
    kind: str            # a key of MISMATCH_KINDS
    seed: int            # the session's seed
    index: int           # the run within its session, from 0
    bias: float          # settled BIAS (V)
    threshold: float     # irt_sati_1's threshold at that BIAS (V)

    @property
    def key(self) -> tuple[str, int, int]:
        return self.kind, self.seed, self.index


def read_mismatch(out: str, which: str, seed: int, runs: int) -> list[MismatchRun]:
    got = []
    for k, f in enumerate(sim.indexed_records(out, "mc", 5, runs, "mismatch run")):
        bias, lo, hi, thr = (sim.number(v) for v in f)
        settled(LoopState(bias, hi - lo))
        got.append(MismatchRun(which, seed, k, bias, thr))
    return got


def mismatch_kinds(nets: Netlists, work: Path, kinds=tuple(MISMATCH_KINDS), seeds=MISMATCH_SEEDS,
                   runs: int = MISMATCH_RUNS, workers: int | None = None) -> list[MismatchRun]:
    """Every mismatch run of each kind and seed, in the order of `kinds`, then
    `seeds`, then run; the sessions run side by side.  A session's runs depend
    on its kind and seed only, not on which other sessions run."""
    work = Path(work).resolve()
    probe = probed_sampler(nets.sati, work)
    sessions = [(k, s) for k in kinds for s in seeds]

    def one(ks: tuple[str, int]) -> list[MismatchRun]:
        which, seed = ks
        out = sim.run(mismatch_deck(nets.rbias, probe, seed, runs, which), work, f"mismatch_{which}_{seed}")
        return read_mismatch(out, which, seed, runs)
    return [r for chunk in map_ordered(one, sessions, workers) for r in chunk]


def mismatch_keys(kinds=tuple(MISMATCH_KINDS), seeds=MISMATCH_SEEDS,
                  runs: int = MISMATCH_RUNS) -> list[tuple[str, int, int]]:
    """(kind, seed, run) of every mismatch run, in the order mismatch_kinds gives them."""
    return [(k, s, i) for k in kinds for s in seeds for i in range(runs)]


def half_swing(point: Corner = DC_REFERENCE) -> float:
    """Half the swing irt_sati_1 is biased for (V)."""
    return (SWING_HIGH_FRACTION - SWING_LOW_FRACTION) / 2 * point.vdd


def mismatch_errors(runs: list[MismatchRun], kind: str, point: Corner = DC_REFERENCE) -> list[float]:
    """Threshold minus midpoint of every run of `kind` (V)."""
    return [r.threshold - midpoint(point) for r in runs if r.kind == kind]


# The mismatch gate: with MOS and rhigh varying, |mean| + 3 sigma of the
# threshold error over every run lies inside half the swing.
MISMATCH_GATE_KIND = "all"


def mismatch_problems(runs: list[MismatchRun]) -> list[str]:
    """The mismatch gate over the runs of MISMATCH_GATE_KIND; every run of
    mismatch_keys() must be there exactly once."""
    keys = [r.key for r in runs]
    if sorted(keys) != sorted(mismatch_keys()):
        return [f"{len(keys)} mismatch runs, not each of the {len(mismatch_keys())} runs "
                f"({', '.join(MISMATCH_KINDS)} x seeds {', '.join(map(str, MISMATCH_SEEDS))} "
                f"x {MISMATCH_RUNS}) once"]
    m, s = mean_sigma(mismatch_errors(runs, MISMATCH_GATE_KIND))
    half = half_swing()
    if not abs(m) + 3 * s < half:
        return [f"mismatch ({MISMATCH_GATE_KIND}): |mean| {abs(m) * 1e3:.1f} mV + 3 sigma "
                f"{3 * s * 1e3:.1f} mV is not inside half the swing {half * 1e3:.1f} mV"]
    return []


def mean_sigma(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation."""
    n = len(values)
    if n < 2:
        raise DcTestFailed(f"{n} values: no standard deviation")
    m = sum(values) / n
    return m, math.sqrt(sum((v - m) ** 2 for v in values) / (n - 1))
