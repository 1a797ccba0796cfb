"""Sequential characterisation of irt_tdctap_1 at one corner: the plan of runs,
the bisections, and the Liberty figures read back from one ngspice session.

Measurement rules (every figure of the tap's Liberty; times between 50%
crossings, slews 20-80% of the supply, as bench.py):

- A->Y: as nldm.py, one transient per (A slew, Y load) of the cell's grid with
  a rising then a falling edge on A; CLK held low, Q loaded with the first load.
- CLK->Q (rising_edge): one transient per (CLK slew, Q load), CLK_SLEWS_NS x
  the cell's loads: a clock pulse stores 0, A rises, a pulse stores 1
  (cell_rise, rise_transition), A falls, a pulse stores 0 (cell_fall,
  fall_transition).  In every run A moves only while CLK is steady, AFTER_NS
  after a clock edge's ramp has ended; its edges lie SETTLE_NS before the clock
  edge that samples them (a long setup), A slew
  DATA_SLEW_NS, Y loaded with the first load.  Q must sit at its old rail before
  each sampling edge and settle within bench.SETTLED of the new one.
- Setup and hold (setup_rising, hold_rising on A related to CLK; rise_constraint
  for A rising, fall_constraint for A falling) over CONSTRAINT_SLEWS_NS (A slew)
  x CONSTRAINT_CLK_SLEWS_NS (CLK slew), Q load CONSTRAINT_LOAD_PF, Y the first load.
  A first clock pulse stores the value opposite to the one the measured clock
  edge must store.  Setup: A moves to the new value at `s` before the clock
  edge.  Hold: A moves to the value to be stored long before the edge (SETTLE_NS
  plus the hold bounds), and moves away again at `h` after the edge; each hold
  is bisected twice, once after a first pulse that stores the opposite value
  (Q changes at the edge) and once after one that stores the same value (Q
  keeps it: KEPT_KINDS), and the greater of the two is written.  CLK stays
  high after the measured edge for LONGEST_PHASE_NS, the longest clock phase the
  library allows.  A trial passes when Q lies within VALID of the stored value's
  rail over the whole window from CHECK_NS after the clock edge to CHECK_NS
  after the falling edge that ends that phase (the flop does not regenerate: a
  sample taken as D moves can leave X1 part-way, and X2 then discharges slowly,
  so Q may still change several nanoseconds after the edge), and, where Q
  changes at the edge, its CLK->Q delay is at most that of the trial at the upper
  bound plus PUSHOUT of it (the reference trial: a long setup, or a late
  hold), or plus PUSHOUT_MIN_NS, whichever is more (at slow clock
  slews the 50%-50% CLK->Q delay is near zero: the flop switches before CLK
  reaches half the supply).  The constraint is the least passing separation found by a bisection
  of BISECT_STEPS steps between the bounds SETUP_BOUNDS_NS or HOLD_BOUNDS_NS;
  the upper bound must pass and the lower bound must fail, else the bisection
  is undecided and the characterisation fails.  Setup and hold are written on
  A: the flop samples the internal node D (A through the stage and the D
  inverter), which Liberty cannot name; A is the pin the user drives, and the
  stage delay A->D lies inside the constraint.
- Minimum pulse width of CLK (timing_type min_pulse_width; rise_constraint for
  a high pulse, fall_constraint for a low pulse) over MPW_SLEWS_NS (CLK slew):
  high pulse: a pulse stores the old value, A moves to the new value, and a
  pulse of width w (50% to 50%) must store it; low pulse: CLK rises and stores
  the old value, A moves to the new value while CLK is high, CLK falls for w
  and rises again, and that edge must store the new value, CLK then high for
  LONGEST_PHASE_NS.  A trial passes when Q lies within VALID of the new value's
  rail over the window from CHECK_NS after the end of the widest pulse tried to
  the end of the phase after the pulse (high pulse: the low phase of
  LONGEST_PHASE_NS after its falling edge; low pulse: as setup and hold); no
  delay limit: "the flop still captures".  w is
  bisected as above between MPW_BOUNDS_NS in MPW_STEPS steps, once for each new
  value (0 and 1); the written width is the greater of the two.
- Pin capacitances, each measured in every state of the cell's other inputs
  and the stored value, the greatest written (pincap.py), at the first A slew,
  the first CLK slew and the first load:
  - A rise/fall: the charge into A over its rising and its falling half, over
    the supply (as nldm.py), with CLK low (the first A->Y point) and with CLK
    high (a run of its own, acap_run).
  - CLK rise/fall: the charge into CLK over a clock edge (from CAP_WINDOW_NS
    before its ramp to CAP_WINDOW_NS after), over the supply, in two runs
    (ccap_run), one for each first level of A.  They cover each rising edge
    state (A, the value stored before the edge: Q) and each falling edge state
    (A, Q), A moving only while CLK is steady, SETTLE_NS before the measured
    edge.
  - BIAS and Y's own capacitance: small-signal at bench.AC_FREQ_HZ in each
    state of A and CLK.
- Leakage by state (A, CLK, stored Q): a clock pulse stores Q, then CLK and A
  take the state's levels; the power is the mean current from VDD over
  LEAK_AVG_NS starting LEAK_WAIT_NS after A's last edge, times the supply; Q
  must still hold its value at the end of the window.  cell_leakage_power is the
  mean of the eight states.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..corners import Corner
from ..views import liberty
from . import bench, nldm, pincap, seqbench, sim
from .seqbench import Run

# Table sizes (the cost: about 100 table transients, 66 bisections of 14 or 15
# transients of at least LONGEST_PHASE_NS each, 8 leakage transients and 3
# pin-charge transients per corner).
# A slews of the setup and hold tables: the first, middle and last of nldm.SLEWS_NS.
CONSTRAINT_SLEWS_NS = (0.0186, 0.6408, 2.5074)
# CLK slews: the first four of nldm.SLEWS_NS for CLK->Q, and three of them for
# setup, hold and pulse width; CLK's max_transition is the greatest.  A trial of
# the whole grid on the schematic written as source (docs/irt_tdctap_1.md, section
# "Liberty") found the flop unfit for slower clocks: at a CLK slew of 2.5074 ns Q
# changed on a slow falling clock edge, and at 0.6408 ns a low pulse whose 50% width
# was the bisection's lower bound (0.02 ns) still stored the new value.
CLK_SLEWS_NS = nldm.SLEWS_NS[:4]
CONSTRAINT_CLK_SLEWS_NS = (0.0186, 0.174, 0.3294)
MPW_SLEWS_NS = CONSTRAINT_CLK_SLEWS_NS
DATA_SLEW_NS = nldm.SLEWS_NS[0]                  # A slew of the CLK->Q, pulse-width and leakage runs
CONSTRAINT_LOAD_PF = nldm.LOADS_PF_BY_DRIVE[1][1]  # Q load of constraint and pulse-width runs
# Bisection rules.
PUSHOUT = 0.10
PUSHOUT_MIN_NS = 0.01     # least allowed pushout, where 10% of CLK->Q is smaller
NO_DELAY_S = 1.0          # ngspice's CLK->Q (s) of a trial whose Q value is wrong
VALID = 0.10
CHECK_NS = 1.0
# The longest clock phase the library allows (docs/irt_tdctap_1.md, "Why a TSPC
# flop"; proofs/dynhold.py shows that Q holds through it).  Every bisection trial
# holds the phase after its sampling edge this long and judges Q over all of it.
LONGEST_PHASE_NS = 20.0
SETUP_BOUNDS_NS = (-0.5, 2.0)
HOLD_BOUNDS_NS = (-2.0, 0.5)
BISECT_STEPS = 13                                # 2.5 ns / 2**13 = 0.31 ps
MPW_BOUNDS_NS = (0.02, 1.3)
MPW_STEPS = 12                                   # 1.28 ns / 2**12 = 0.31 ps
# Timing of the runs (ns).
T0_NS = 0.5            # before the first clock edge
GAP_NS = 1.0           # plateau between clock edges (plus the ramp)
SETTLE_NS = 2.0        # A edge to the clock edge that samples it, beyond the ramps
AFTER_NS = 1.0         # after a sampling clock edge before A moves
LEAK_WAIT_NS = 3.0
LEAK_AVG_NS = 2.0
CAP_WINDOW_NS = 0.2    # a charge window runs this far beyond each end of the clock ramp

CONSTRAINT_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
# The hold bisections from a first pulse that stores the value the edge stores
# (Q keeps it); a hold entry is the greater of its kind's and its kept kind's.
HOLD_KEPT = {"hold_rise": "hold_rise_kept", "hold_fall": "hold_fall_kept"}
KEPT_KINDS = tuple(HOLD_KEPT.values())
MPW_KINDS = ("mpw_high", "mpw_low")
LEAK_STATES = tuple((a, c, q) for a in (0, 1) for c in (0, 1) for q in (0, 1))


class Undecided(sim.SimFailed):
    """A bisection whose bounds do not bracket the limit, or whose steps do not
    follow the rule."""


def when(a: int, c: int, q: int) -> str:
    """Liberty `when` of a leakage state."""
    return pincap.when(A=a, CLK=c, Q=q)


# --------------------------------------------------------------------------- plans
@dataclass(frozen=True)
class Bisection:
    """One bisection: `vary` names the parameter moved by x (ns) as base + sign*x."""
    key: tuple                      # (kind, i, j) or (kind, new value, j)
    run: Run
    vary: str
    base_ns: float
    sign: int
    lo: float
    hi: float
    steps: int
    new: int                        # the value the sampling edge must store
    prior: int                      # the value stored before it
    t_old: float                    # Q sampled here must hold the prior value (ns)
    t_check: float                  # from here Q must hold the new value (ns) ...
    t_end: float                    # ... to here, at x = 0 (ns)
    end_moves: bool                 # the window's end moves with x (base + sign*x) too
    pushout: bool

    def window_end(self, x_ns: float) -> float:
        """The end of the window where Q must hold the new value, at x (ns)."""
        return self.t_end + (self.sign * x_ns if self.end_moves else 0.0)


def _r(slew: float) -> float:
    return bench.ramp_ns(slew)


def constraint_plan(kind: str, a_slew: float, c_slew: float, key) -> Bisection:
    ra, rc = _r(a_slew), _r(c_slew)
    setup = kind.startswith("setup")
    kept = kind in KEPT_KINDS
    rising = kind.removesuffix("_kept").endswith("rise")
    e1 = T0_NS + rc / 2
    e2 = e1 + rc + GAP_NS
    if setup:
        lo, hi = SETUP_BOUNDS_NS
        new = 1 if rising else 0
        old = 1 - new
        e3 = max(e2 + rc + GAP_NS, e2 + rc / 2 + AFTER_NS + ra / 2 + hi)
        a = (old, new, new)
        prior = old
        ea = (e3 - hi, e3 + hi + 10.0)          # ea1 is moved: e3 - x
        vary, base, sign = "ea1", e3, -1
    else:
        lo, hi = HOLD_BOUNDS_NS
        # hold_rise: A rises after the edge, so the edge must store 0
        new = 0 if rising else 1
        old = 1 - new
        prior = new if kept else old
        ea1 = e2 + rc / 2 + AFTER_NS + ra / 2
        e3 = max(e2 + rc + GAP_NS, ea1 + ra + SETTLE_NS - lo)
        a = (prior, new, old)
        ea = (ea1, e3 + hi)                      # ea2 is moved: e3 + x
        vary, base, sign = "ea2", e3, 1
    e4 = e3 + LONGEST_PHASE_NS                  # the phase after the sampling edge
    t_check, t_end = e3 + CHECK_NS, e4 + rc / 2 + CHECK_NS
    run = Run(a, ea, ra, rc, [e1, e2, e3, e4], t_end + 0.1, CONSTRAINT_LOAD_PF,
              nldm.LOADS_PF_BY_DRIVE[1][0])
    return Bisection(key, run, vary, base, sign, lo, hi, BISECT_STEPS, new, prior, e3 - rc / 2 - 0.01,
                     t_check, t_end, False, not kept)


def mpw_plan(kind: str, new: int, c_slew: float, key) -> Bisection:
    ra, rc = _r(DATA_SLEW_NS), _r(c_slew)
    lo, hi = MPW_BOUNDS_NS
    old = 1 - new
    e1 = T0_NS + rc / 2
    if kind == "mpw_high":
        e2 = e1 + rc + GAP_NS
        ea1 = e2 + rc / 2 + AFTER_NS + ra / 2
        e3 = ea1 + ra / 2 + SETTLE_NS + rc
        edges = [e1, e2, e3, e3 + hi]           # e4 moved: e3 + x
        vary, base, sign = "e4", e3, 1
        t_check = e3 + hi + rc / 2 + CHECK_NS
        # the low phase after the pulse, from its falling edge e4 = e3 + x
        t_end, end_moves, stop = e3 + LONGEST_PHASE_NS, True, e3 + hi + LONGEST_PHASE_NS
    else:
        ea1 = e1 + rc / 2 + AFTER_NS + ra / 2
        e3 = ea1 + ra / 2 + SETTLE_NS + rc + hi
        e4 = e3 + LONGEST_PHASE_NS              # the high phase after the sampling edge
        edges = [e1, e3 - hi, e3, e4]           # e2 moved: e3 - x
        vary, base, sign = "e2", e3, -1
        t_check = e3 + rc / 2 + CHECK_NS
        t_end, end_moves = e4 + rc / 2 + CHECK_NS, False
        stop = t_end
    run = Run((old, new, new), (ea1, stop + 10.0), ra, rc, edges, stop + 0.1,
              CONSTRAINT_LOAD_PF, nldm.LOADS_PF_BY_DRIVE[1][0])
    return Bisection(key, run, vary, base, sign, lo, hi, MPW_STEPS, new, old, e3 - rc / 2 - 0.01,
                     t_check, t_end, end_moves, False)


def ay_run(slew: float, load: float) -> tuple[Run, float, float]:
    """A->Y point: the run, the start of A's falling edge and the end (ns)."""
    r = _r(slew)
    hold = bench.hold_ns(slew, load)
    t1 = bench.T_START_NS
    t3 = t1 + r + hold
    tend = t3 + r + hold
    run = Run((0, 1, 0), (t1 + r / 2, t3 + r / 2), r, _r(nldm.SLEWS_NS[0]), [], tend + 0.1,
              nldm.LOADS_PF_BY_DRIVE[1][0], load)
    return run, t3, tend


def cq_run(slew: float, load: float) -> tuple[Run, dict[str, float]]:
    """CLK->Q point: the run and its sampling times (ns)."""
    ra, rc = _r(DATA_SLEW_NS), _r(slew)
    s = bench.hold_ns(slew, load)
    e1 = T0_NS + rc / 2
    e2 = e1 + rc + GAP_NS
    ea1 = e2 + rc / 2 + AFTER_NS + ra / 2
    e3 = ea1 + ra / 2 + SETTLE_NS + rc / 2
    e4 = e3 + s
    ea2 = e4 + rc / 2 + AFTER_NS + ra / 2
    e5 = ea2 + ra / 2 + SETTLE_NS + rc / 2
    end = e5 + s
    run = Run((0, 1, 0), (ea1, ea2), ra, rc, [e1, e2, e3, e4, e5], end + 0.1, load,
              nldm.LOADS_PF_BY_DRIVE[1][0])
    return run, {"e3": e3, "e4": e4, "e5": e5, "end": end, "rc": rc}


def acap_run(slew: float, load: float, c_slew: float) -> tuple[Run, dict[str, float]]:
    """A's charge with CLK high: CLK rises (storing A low) and stays high, then
    A rises and falls as at an A->Y point.  The run and its times (ns): the
    start of A's rising half (t1), of its falling half (t3), the end."""
    r, rc = _r(slew), _r(c_slew)
    hold = bench.hold_ns(slew, load)
    e1 = T0_NS + rc / 2
    t1 = e1 + rc / 2 + AFTER_NS
    t3 = t1 + r + hold
    tend = t3 + r + hold
    run = Run((0, 1, 0), (t1 + r / 2, t3 + r / 2), r, rc, [e1], tend + 0.1,
              nldm.LOADS_PF_BY_DRIVE[1][0], load)
    return run, {"t1": t1, "t3": t3, "end": tend}


# The clock edges of a ccap_run whose charge is measured, and the state each
# meets: (edge, rising, A differs from A's first level, Q (before a rising
# edge) differs from it).
CCAP_EDGES = (("e3", True, 0, 0), ("e4", False, 0, 0), ("e5", True, 1, 0), ("e6", False, 0, 1))


def ccap_run(first: int, c_slew: float, load: float) -> tuple[Run, dict[str, float]]:
    """CLK's charge in each state: A starts at `first` and a pulse stores it
    (e1, e2); the next pulse meets A = Q = first (e3 rise, e4 fall); A moves
    while CLK is low and e5 stores it; A moves back while CLK is high and e6
    falls with A and Q apart.  The run and its times (ns)."""
    ra, rc = _r(DATA_SLEW_NS), _r(c_slew)
    e1 = T0_NS + rc / 2
    e2 = e1 + rc + GAP_NS
    e3 = e2 + rc + GAP_NS
    e4 = e3 + rc + GAP_NS
    ea1 = e4 + rc / 2 + AFTER_NS + ra / 2
    e5 = ea1 + ra / 2 + SETTLE_NS + rc / 2
    ea2 = e5 + rc / 2 + AFTER_NS + ra / 2
    e6 = ea2 + ra / 2 + SETTLE_NS + rc / 2
    end = e6 + rc / 2 + CHECK_NS
    run = Run((first, 1 - first, first), (ea1, ea2), ra, rc, [e1, e2, e3, e4, e5, e6], end + 0.1,
              load, nldm.LOADS_PF_BY_DRIVE[1][0])
    return run, {"e3": e3, "e4": e4, "e5": e5, "e6": e6, "end": end, "rc": rc}


def leak_run(a: int, c: int, q: int) -> tuple[Run, float]:
    ra = rc = _r(DATA_SLEW_NS)
    e1 = T0_NS + rc / 2
    edges = [e1]
    if not c:
        edges.append(e1 + rc + GAP_NS)
    ea1 = edges[-1] + rc / 2 + AFTER_NS + ra / 2
    w0 = ea1 + ra / 2 + LEAK_WAIT_NS
    run = Run((q, a, a), (ea1, w0 + LEAK_AVG_NS + 10.0), ra, rc, edges, w0 + LEAK_AVG_NS + 0.1,
              nldm.LOADS_PF_BY_DRIVE[1][0], nldm.LOADS_PF_BY_DRIVE[1][0])
    return run, w0


def bisections() -> list[Bisection]:
    out = []
    for kind in CONSTRAINT_KINDS + KEPT_KINDS:
        for i, sa in enumerate(CONSTRAINT_SLEWS_NS):
            for j, sc in enumerate(CONSTRAINT_CLK_SLEWS_NS):
                out.append(constraint_plan(kind, sa, sc, (kind, i, j)))
    for kind in MPW_KINDS:
        for new in (0, 1):
            for j, sc in enumerate(MPW_SLEWS_NS):
                out.append(mpw_plan(kind, new, sc, (kind, new, j)))
    return out


# --------------------------------------------------------------------------- deck
def _levels(run: Run, vdd: float) -> Run:
    return Run(tuple(x * vdd for x in run.a), run.ea, run.ra, run.rc, run.edges, run.stop,
               run.cq_pf, run.cy_pf)


def _bisection_lines(n: int, b: Bisection, vdd: float) -> list[str]:
    mid = bench.DELAY_THRESHOLD * vdd
    run = _levels(b.run, vdd)
    test = f"qv > {vdd * (1 - VALID):.9g}" if b.new else f"qv < {vdd * VALID:.9g}"
    # qv: Q's worst over the window (the least for a new 1, the greatest for a new 0)
    worst = "min" if b.new else "max"
    end = (f"{b.t_end * 1e-9:.12g} + ({b.sign}) * x" if b.end_moves else f"{b.t_end * 1e-9:.12g}")
    td = seqbench.at(b.t_old)
    L = [f"* bisection {n}: {b.key}"] + seqbench.alter(run) + [
        f"set lo = {b.lo * 1e-9:.6g}", f"set hi = {b.hi * 1e-9:.6g}", "set dmax = 1",
        "let k = 0", f"while k < {b.steps + 2}",
        "  if k < 0.5", "    let x = $hi", "  else", "    if k < 1.5", "      let x = $lo",
        "    else", "      let x = ($lo + $hi) / 2", "    end", "  end",
        f"  let pv = {b.base_ns * 1e-9:.12g} + ({b.sign}) * x",
        "  set xs = \"$&x\"", "  set pvs = \"$&pv\"",
        f"  alterparam {b.vary} = $pvs", "  reset", "  " + seqbench.tran(b.run.stop),
        f"  meas tran qold find v(q) at={td}",
        f"  let te = {end}", "  set tes = \"$&te\"",
        f"  meas tran qv {worst} v(q) from={seqbench.at(b.t_check)} to=$tes",
        f"  let dq = {NO_DELAY_S:g}", "  let ok = 0",
        f"  if {test}"]
    if b.prior != b.new:
        # Q changes at the edge: its CLK->Q (a kept value has none)
        L += [f"    meas tran dq trig v(clk) val={mid:.9g} td={td} rise=1 targ v(q) val={mid:.9g} "
              f"td={td} cross=1"]
    L += ["    let ok = 1", "  end"]
    if b.pushout:
        L += ["  if dq > $dmax", "    let ok = 0", "  end",
              "  if k < 0.5", f"    let dl = abs(dq) * {PUSHOUT:.9g}",
              f"    if dl < {PUSHOUT_MIN_NS * 1e-9:.9g}", f"      let dl = {PUSHOUT_MIN_NS * 1e-9:.9g}",
              "    end", "    let dl = dq + dl", "    set dmax = \"$&dl\"", "  end"]
    L += [f"  echo \"IRT bstep {n} $&k $xs $&qold $&qv $&dq $&ok\"",
          "  if k > 1.5", "    if ok > 0.5", "      set hi = $xs", "    else", "      set lo = $xs",
          "    end", "  end", "  destroy all", "  let k = k + 1", "end",
          f"echo \"IRT bend {n} $lo $hi\""]
    return L


def _cap_lines(a_slew: float, load: float, c_slew: float, vdd: float) -> list[str]:
    """The runs of the pin charges that no table run gives: A with CLK high
    (`IRT acap qr qf y_high y_low`) and CLK in each state (`IRT ccap v q3 q4 q5
    q6 Q_e3 Q_e5 Q_e6 Q_end`, the charges over the edges CCAP_EDGES and Q
    before e3, e5, e6 and at the end)."""
    run, t = acap_run(a_slew, load, c_slew)
    L = seqbench.alter(_levels(run, vdd)) + ["reset", seqbench.tran(run.stop)]
    L += [f"meas tran qr integ i(Va) from={seqbench.at(t['t1'])} to={seqbench.at(t['t3'])}",
          f"meas tran qf integ i(Va) from={seqbench.at(t['t3'])} to={seqbench.at(t['end'])}",
          f"meas tran yh find v(y) at={seqbench.at(t['t3'])}",
          f"meas tran yl find v(y) at={seqbench.at(t['end'])}",
          "echo \"IRT acap $&qr $&qf $&yh $&yl\"", "destroy all"]
    for first in (0, 1):
        run, t = ccap_run(first, c_slew, load)
        w = t["rc"] / 2 + CAP_WINDOW_NS
        L += seqbench.alter(_levels(run, vdd)) + ["reset", seqbench.tran(run.stop)]
        for e, _rise, _a, _q in CCAP_EDGES:
            L.append(f"meas tran q{e[1]} integ i(Vc) from={seqbench.at(t[e] - w)} to={seqbench.at(t[e] + w)}")
        for e in ("e3", "e5", "e6"):
            L.append(f"meas tran v{e[1]} find v(q) at={seqbench.at(t[e] - t['rc'] / 2 - 0.01)}")
        L += [f"meas tran vend find v(q) at={seqbench.at(t['end'])}",
              f"echo \"IRT ccap {first} $&q3 $&q4 $&q5 $&q6 $&v3 $&v5 $&v6 $&vend\"", "destroy all"]
    return L


def deck(dut: bench.Dut, corner: Corner, bias: float, slews_ns, loads_pf,
         plans: list[Bisection], clk_slews_ns=CLK_SLEWS_NS) -> str:
    vdd = corner.vdd
    mid, lo, hi = (x * vdd for x in (bench.DELAY_THRESHOLD, bench.SLEW_LOW, bench.SLEW_HIGH))
    L = bench.header(f"irtick sequential {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    L += seqbench.circuit(dut, corner, bias) + [".control"]
    for i, s in enumerate(slews_ns):
        for j, c in enumerate(loads_pf):
            run, t3, tend = ay_run(s, c)
            L += seqbench.alter(_levels(run, vdd)) + ["reset", seqbench.tran(run.stop)]
            L += bench._edge_measures(vdd, t3 * 1e-9, tend * 1e-9)
            p1 = (run.ea[0] - run.ra / 2) * 1e-9
            L += [f"meas tran qr integ i(Va) from={p1:.9g} to={t3 * 1e-9:.9g}",
                  f"meas tran qf integ i(Va) from={t3 * 1e-9:.9g} to={tend * 1e-9:.9g}",
                  f"echo \"IRT ay {i} {j} $&dr $&df $&tr $&tf $&qr $&qf $&yh $&yl\"", "destroy all"]
    for i, s in enumerate(clk_slews_ns):
        for j, c in enumerate(loads_pf):
            run, t = cq_run(s, c)
            L += seqbench.alter(_levels(run, vdd)) + ["reset", seqbench.tran(run.stop)]
            r_td = seqbench.at(t["e3"] - t["rc"] / 2 - 0.01)
            f_td = seqbench.at(t["e5"] - t["rc"] / 2 - 0.01)
            L += [f"meas tran dr trig v(clk) val={mid:.9g} td={r_td} rise=1 targ v(q) val={mid:.9g} td={r_td} rise=1",
                  f"meas tran df trig v(clk) val={mid:.9g} td={f_td} rise=1 targ v(q) val={mid:.9g} td={f_td} fall=1",
                  f"meas tran tr trig v(q) val={lo:.9g} td={r_td} rise=1 targ v(q) val={hi:.9g} td={r_td} rise=1",
                  f"meas tran tf trig v(q) val={hi:.9g} td={f_td} fall=1 targ v(q) val={lo:.9g} td={f_td} fall=1",
                  f"meas tran q0 find v(q) at={r_td}",
                  f"meas tran q1 find v(q) at={f_td}",
                  f"meas tran q2 find v(q) at={seqbench.at(t['end'])}",
                  f"echo \"IRT cq {i} {j} $&dr $&df $&tr $&tf $&q0 $&q1 $&q2\"", "destroy all"]
    L += _cap_lines(slews_ns[0], loads_pf[0], clk_slews_ns[0], vdd)
    for n, b in enumerate(plans):
        L += _bisection_lines(n, b, vdd)
    for n, (a, c, q) in enumerate(LEAK_STATES):
        run, w0 = leak_run(a, c, q)
        L += seqbench.alter(_levels(run, vdd)) + ["reset", seqbench.tran(run.stop)]
        L += [f"meas tran il avg i(Vvdd) from={seqbench.at(w0)} to={seqbench.at(w0 + LEAK_AVG_NS)}",
              f"meas tran ql find v(q) at={seqbench.at(w0 + LEAK_AVG_NS)}",
              f"echo \"IRT leak {n} $&il $&ql\"", "destroy all"]
    L += seqbench.static_runs() + [".endc", ".end"]
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------- results
@dataclass
class SeqChar:
    """What one session measured.  Times in ns, capacitances in pF, power in pW."""
    cell: str
    corner: Corner
    bias: float
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    clk_slews_ns: tuple[float, ...]
    ay: dict[str, list[list[float]]] = field(default_factory=dict)
    cq: dict[str, list[list[float]]] = field(default_factory=dict)
    # {"setup_rise": [[..]]} over [A slew][CLK slew]; a hold the greater of hold_each's
    constraints: dict[str, list[list[float]]] = field(default_factory=dict)
    # each hold bisection, by kind: "hold_fall" (Q changes at the edge), "hold_fall_kept"
    hold_each: dict[str, list[list[float]]] = field(default_factory=dict)
    # {"mpw_high": [greatest over the new values, per CLK slew]}
    mpw: dict[str, list[float]] = field(default_factory=dict)
    # each pulse-width bisection: {("mpw_high", new, j): width}
    mpw_each: dict[tuple, float] = field(default_factory=dict)
    # the written pin capacitances (pF): {"a_rise": .., "clk_fall": .., "bias": .., "y": ..},
    # each the greatest of its states in cap_states ({"clk_rise": {"!A&Q": ..}})
    caps: dict[str, float] = field(default_factory=dict)
    cap_states: dict[str, dict[str, float]] = field(default_factory=dict)
    leakage_pw: dict[str, float] = field(default_factory=dict)


def _sig6(v: float) -> float:
    """v as ngspice's echo writes it (six significant digits)."""
    return float(f"{v:.6g}")


def pushout_limit(dref_s: float) -> float:
    """The latest passing CLK->Q (s) after a reference delay dref_s, as ngspice
    echoes it (six digits)."""
    return _sig6(dref_s + max(abs(dref_s) * PUSHOUT, PUSHOUT_MIN_NS * 1e-9))


def judge(b: Bisection, qold: float, qv: float, dq: float, dmax: float | None, vdd: float) -> bool:
    """One bisection trial: Q held the prior value before the edge (else the run
    is not a trial: raises), Q within VALID of the new rail over the window (qv:
    its least for a new 1, its greatest for a new 0), and (for setup and hold
    where Q changes at the edge) the delay at most dmax."""
    prior_ok = qold > (1 - VALID) * vdd if b.prior else qold < VALID * vdd
    if not prior_ok:
        raise sim.SimFailed(f"bisection {b.key}: Q is {qold} V before the sampling edge, "
                            f"not the prior value {b.prior}")
    value_ok = qv > (1 - VALID) * vdd if b.new else qv < VALID * vdd
    if not value_ok:
        return False
    if b.prior == b.new:
        return True
    if dq == NO_DELAY_S:
        raise sim.SimFailed(f"bisection {b.key}: Q is right but no CLK->Q delay")
    return dmax is None or dq <= dmax


def replay(b: Bisection, steps: list[list[float]], end: tuple[float, float], vdd: float) -> float:
    """Re-judge every trial of one bisection by the rule (judge); each row is
    (x, Q before the edge, Q's worst over the window, CLK->Q, ngspice's verdict).  The trials
    must be the upper bound, the lower bound, then each midpoint of the bounds
    so far; the upper bound must pass and the lower fail; ngspice's verdict must
    be the rule's but on the limit to the echo's six digits.  Returns the least
    passing x found (ns)."""
    if len(steps) != b.steps + 2:
        raise Undecided(f"bisection {b.key}: {len(steps)} trials, {b.steps + 2} expected")
    lo, hi = _sig6(b.lo * 1e-9), _sig6(b.hi * 1e-9)
    dmax = None
    for k, (x, qold, qv, dq, said) in enumerate(steps):
        want = hi if k == 0 else lo if k == 1 else (lo + hi) / 2
        if abs(x - want) > 1e-5 * max(abs(want), 1e-12):
            raise Undecided(f"bisection {b.key}: trial {k} at {x}, the rule gives {want}")
        ok = judge(b, qold, qv, dq, dmax, vdd)
        if said not in (0.0, 1.0):
            raise Undecided(f"bisection {b.key}: trial {k} verdict {said}")
        if ok != bool(said):
            # the echo keeps six digits: a trial on the limit to that precision
            # may be judged either way, ngspice's verdict then stands
            thr = (1 - VALID) * vdd if b.new else VALID * vdd
            on_limit = abs(qv - thr) <= 1e-5 * vdd or (
                dmax is not None and abs(dq - dmax) <= 1e-5 * abs(dmax))
            if not on_limit:
                raise Undecided(f"bisection {b.key}: ngspice judged trial {k} {bool(said)}, the rule {ok}")
            ok = bool(said)
        if k == 0:
            if not ok:
                raise Undecided(f"bisection {b.key}: the upper bound {b.hi} ns fails")
            if b.pushout:
                dmax = pushout_limit(dq)
        elif k == 1:
            if ok:
                raise Undecided(f"bisection {b.key}: the lower bound {b.lo} ns passes")
        elif ok:
            hi = x
        else:
            lo = x
    if abs(end[0] - lo) > 1e-5 * max(abs(lo), 1e-12) or abs(end[1] - hi) > 1e-5 * max(abs(hi), 1e-12):
        raise Undecided(f"bisection {b.key}: ngspice ended at {end}, the rule at {(lo, hi)}")
    return hi * 1e9


def greatest_width(widths: list[float]) -> float:
    """The written minimum pulse width: the greatest over the stored values."""
    return nldm.greatest(widths)


def greatest_hold(changed: float, kept: float) -> float:
    """The written hold: the greater (the later limit) of the bisections from
    each value stored before the edge; NaN where either was not run."""
    if changed != changed or kept != kept:
        return float("nan")
    return nldm.greatest([changed, kept])


def parse(out: str, cell: str, corner: Corner, bias: float, slews_ns, loads_pf,
          plans: list[Bisection], clk_slews_ns=CLK_SLEWS_NS) -> SeqChar:
    """Read the session's output; every result must be there and pass its checks."""
    vdd = corner.vdd
    ns, nl = len(slews_ns), len(loads_pf)
    nc = len(clk_slews_ns)
    res = SeqChar(cell, corner, bias, tuple(slews_ns), tuple(loads_pf), tuple(clk_slews_ns))
    for t in nldm.TABLES:
        res.ay[t] = [[0.0] * nl for _ in range(ns)]
        res.cq[t] = [[0.0] * nl for _ in range(nc)]
    states: dict[str, dict[str, float]] = {}
    for (i, j), (dr, df, tr, tf, qr, qf, yh, yl) in sim.grid_records(out, "ay", 10, ns, nl, "A->Y").items():
        if yh < (1 - bench.SETTLED) * vdd or yl > bench.SETTLED * vdd:
            raise sim.SimFailed(f"{cell} {corner.name}: Y not settled at A->Y point {(i, j)}")
        for t, v in zip(nldm.TABLES, (dr, df, tr, tf)):
            if v <= 0:
                raise sim.SimFailed(f"{cell} {corner.name}: A->Y {t} {v} s at {(i, j)}")
            res.ay[t][i][j] = v * 1e9
        if (i, j) == (0, 0):
            states.setdefault("a_rise", {})["!CLK"] = -qr / vdd * 1e12
            states.setdefault("a_fall", {})["!CLK"] = qf / vdd * 1e12
    for (i, j), (dr, df, tr, tf, q0, q1, q2) in sim.grid_records(out, "cq", 9, nc, nl, "CLK->Q").items():
        if q0 > bench.SETTLED * vdd or q1 < (1 - bench.SETTLED) * vdd or q2 > bench.SETTLED * vdd:
            raise sim.SimFailed(f"{cell} {corner.name}: Q not at 0, 1, 0 at CLK->Q point {(i, j)} "
                                f"({q0:.4g}, {q1:.4g}, {q2:.4g} V)")
        # CLK->Q delays may be negative at slow clock slews (Q switches before CLK
        # reaches half the supply); transitions may not
        for t, v in zip(nldm.TABLES, (dr, df, tr, tf)):
            if t.endswith("transition") and v <= 0:
                raise sim.SimFailed(f"{cell} {corner.name}: CLK->Q {t} {v} s at {(i, j)}")
            res.cq[t][i][j] = v * 1e9
    _cap_states(out, cell, corner, states)
    steps: dict[int, dict[int, list[float]]] = {}
    for f in sim.records(out, "bstep", 7):
        try:
            n, k = int(f[0]), int(float(f[1]))
        except ValueError as e:
            raise sim.SimFailed(f"unparsed bisection step {f}") from e
        if not 0 <= n < len(plans) or k in steps.setdefault(n, {}):
            raise sim.SimFailed(f"unexpected bisection step {f}")
        steps[n][k] = [sim.number(x) for x in f[2:]]
    ends = sim.indexed_records(out, "bend", 3, len(plans), "bisection end")
    for kind in CONSTRAINT_KINDS + KEPT_KINDS:
        res.constraints[kind] = [[float("nan")] * len(CONSTRAINT_CLK_SLEWS_NS)
                                 for _ in CONSTRAINT_SLEWS_NS]
    for n, b in enumerate(plans):
        got = steps.get(n, {})
        trials = [got[k] for k in sorted(got)]
        if sorted(got) != list(range(len(got))):
            raise Undecided(f"bisection {b.key}: trials {sorted(got)}")
        x = replay(b, trials, tuple(sim.number(v) for v in ends[n]), vdd)
        kind = b.key[0]
        if kind in CONSTRAINT_KINDS + KEPT_KINDS:
            res.constraints[kind][b.key[1]][b.key[2]] = x
        else:
            res.mpw_each[b.key] = x
    # each hold entry: the greater over the value stored before the edge (an
    # entry with either bisection missing is not measured)
    for kind, kept in HOLD_KEPT.items():
        changed, same = res.constraints[kind], res.constraints.pop(kept)
        res.hold_each[kind], res.hold_each[kept] = changed, same
        res.constraints[kind] = [[greatest_hold(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(changed, same)]
    for kind in MPW_KINDS:
        res.mpw[kind] = [greatest_width([res.mpw_each[(kind, new, j)] for new in (0, 1)])
                         if all((kind, new, j) in res.mpw_each for new in (0, 1)) else float("nan")
                         for j in range(len(MPW_SLEWS_NS))]
    leak = sim.indexed_records(out, "leak", 3, len(LEAK_STATES), "leakage state")
    for (a, c, q), (il, ql) in zip(LEAK_STATES, leak):
        il, ql = sim.number(il), sim.number(ql)
        if (ql > (1 - VALID) * vdd) != bool(q) or (ql < VALID * vdd) != (not q):
            raise sim.SimFailed(f"{cell} {corner.name}: Q is {ql} V in leakage state {when(a, c, q)}")
        # the branch current of a supply that delivers current is negative
        res.leakage_pw[when(a, c, q)] = -il * vdd * 1e12
    ac = sim.records(out, "ac", 2 * len(seqbench.STATIC_STATES))
    if len(ac) != 1:
        raise sim.SimFailed(f"{cell} {corner.name}: {len(ac)} AC result lines")
    caps = [bench.cap_from_ac(sim.number(x)) * 1e12 for x in ac[0]]
    n = len(seqbench.STATIC_STATES)
    names = [pincap.when(A=a, CLK=c) for a, c in seqbench.STATIC_STATES]
    states["bias"] = dict(zip(names, caps[:n]))
    states["y"] = dict(zip(names, caps[n:]))
    for what, by_state in states.items():
        for state, v in by_state.items():
            if not v > 0:
                raise sim.SimFailed(f"{cell} {corner.name}: {what} capacitance in state {state} is {v}")
    res.cap_states = states
    res.caps = {what: pincap.written(by_state) for what, by_state in states.items()}
    for what, v in list(res.leakage_pw.items()):
        if not v > 0:
            raise sim.SimFailed(f"{cell} {corner.name}: {what} is {v}")
    return res


def _cap_states(out: str, cell: str, corner: Corner, states: dict[str, dict[str, float]]) -> None:
    """A with CLK high and CLK in each state, from the acap and ccap records,
    into `states`; each run must have done what it was meant to (Y followed A,
    Q held the values the edges store)."""
    vdd = corner.vdd
    acap = sim.records(out, "acap", 4)
    if len(acap) != 1:
        raise sim.SimFailed(f"{cell} {corner.name}: {len(acap)} acap result lines")
    qr, qf, yh, yl = (sim.number(x) for x in acap[0])
    if yh < (1 - bench.SETTLED) * vdd or yl > bench.SETTLED * vdd:
        raise sim.SimFailed(f"{cell} {corner.name}: Y not settled in the run of A with CLK high")
    states.setdefault("a_rise", {})["CLK"] = -qr / vdd * 1e12
    states.setdefault("a_fall", {})["CLK"] = qf / vdd * 1e12
    for first, rec in enumerate(sim.indexed_records(out, "ccap", 9, 2, "CLK charge run")):
        charges, q = [sim.number(x) for x in rec[:4]], [sim.number(x) for x in rec[4:]]
        want = (first, first, 1 - first, 1 - first)
        if any(abs(v - w * vdd) > bench.SETTLED * vdd for v, w in zip(q, want)):
            raise sim.SimFailed(f"{cell} {corner.name}: Q is {q} V in the CLK charge run from A={first}, "
                                f"not {want}")
        for (_e, rise, a_flip, q_flip), charge in zip(CCAP_EDGES, charges):
            key, sign = ("clk_rise", -1) if rise else ("clk_fall", 1)
            by_state = states.setdefault(key, {})
            state = pincap.when(A=first ^ a_flip, Q=first ^ q_flip)
            if state in by_state:
                raise sim.SimFailed(f"{cell} {corner.name}: CLK state {state} measured twice")
            by_state[state] = sign * charge / vdd * 1e12
    for key in ("clk_rise", "clk_fall"):
        got = sorted(states.get(key, {}))
        if len(got) != 4:
            raise sim.SimFailed(f"{cell} {corner.name}: {key} in states {got}, four expected")


def run_corner(dut: bench.Dut, corner: Corner, bias: float, work: Path, slews_ns=None,
               loads_pf=None, plans: list[Bisection] | None = None,
               clk_slews_ns=CLK_SLEWS_NS) -> SeqChar:
    """The whole corner in one ngspice session (the grid of nldm.grid unless given)."""
    grid_slews, grid_loads = nldm.grid(dut.cell)
    slews_ns = tuple(grid_slews if slews_ns is None else slews_ns)
    loads_pf = tuple(grid_loads if loads_pf is None else loads_pf)
    plans = bisections() if plans is None else plans
    text = deck(dut, corner, bias, slews_ns, loads_pf, plans, clk_slews_ns)
    out = sim.run(text, work, f"seq_{corner.name}",
                  {"static.cir": seqbench.static_deck(dut, corner, bias)})
    return parse(out, dut.cell, corner, bias, slews_ns, loads_pf, plans, clk_slews_ns)


# --------------------------------------------------------------------------- Liberty
NOTES = (
    "ff: the flop samples the internal node D, the stage A->N1 and the inverter N1->D "
    "after A (A to D does not invert), so next_state names A, the pin the user drives",
    "setup_rising and hold_rising sit on A for the same reason: D cannot be named in "
    "Liberty, and the stage delay A->D lies inside each constraint",
    "setup/hold: least passing separation of a bisection (irtick.char.seqchar); pass: "
    f"Q within {VALID * 100:g}% of its rail from {CHECK_NS:g} ns after the CLK edge to the end of "
    f"a clock phase of {LONGEST_PHASE_NS:g} ns (the longest this cell allows: Q may still change "
    f"ns after an edge near the window) and, where Q changes, CLK->Q within {PUSHOUT * 100:g}% "
    "of a long setup",
    "min_pulse_width: least width that still stores the new value, the greater of "
    "new value 0 and 1; Q judged as for setup and hold over the phase after the pulse",
)


def hold_note(kind: str, changed: list[list[float]], kept: list[list[float]]) -> str:
    """A Liberty comment: a hold table's two bisections, rows by A slew (ns)."""
    def rows(t):
        return " / ".join(" ".join(f"{v:.4f}" for v in r) for r in t)
    table = "rise_constraint" if kind.endswith("rise") else "fall_constraint"
    return (f"hold_rising {table}: the greater of two bisections, after a stored opposite value "
            f"(Q changes at the edge) and after the same value (Q kept); rows by A slew, CLK slew "
            f"across, ns: changed {rows(changed)}; kept {rows(kept)}")


# The pin capacitances whose states a note of the cell lists (Q: the value stored
# before a clock edge).
CAP_NOTES = (("a_rise", "A rise_capacitance"), ("a_fall", "A fall_capacitance"),
             ("clk_rise", "CLK rise_capacitance"), ("clk_fall", "CLK fall_capacitance"),
             ("bias", "BIAS capacitance"), ("y", "Y own capacitance"))


def cell_view(res: SeqChar, area: float) -> liberty.CellView:
    """The Liberty figures of the tap at one corner; every constraint and pulse
    width must have been measured (a run on part of the bisections writes none)."""
    missing = [f"{k}[{i}][{j}]" for k, rows in res.constraints.items() for i, r in enumerate(rows)
               for j, v in enumerate(r) if v != v]
    missing += [f"{k}[{j}]" for k, row in res.mpw.items() for j, v in enumerate(row) if v != v]
    if missing or set(res.constraints) != set(CONSTRAINT_KINDS) or set(res.mpw) != set(MPW_KINDS):
        raise sim.SimFailed(f"{res.cell} {res.corner.name}: not measured: {missing or 'tables'}")
    slews, loads = res.slews_ns, res.loads_pf
    c = res.caps
    pins = {
        "A": liberty.PinView("A", "input", (c["a_rise"] + c["a_fall"]) / 2, c["a_rise"], c["a_fall"],
                             max_transition=nldm.greatest(slews)),
        "BIAS": liberty.PinView("BIAS", "input", c["bias"]),
        "CLK": liberty.PinView("CLK", "input", (c["clk_rise"] + c["clk_fall"]) / 2, c["clk_rise"],
                               c["clk_fall"], max_transition=nldm.greatest(res.clk_slews_ns), clock=True),
        "Q": liberty.PinView("Q", "output", 0.0, function="IQ",
                             max_capacitance=nldm.greatest(loads), min_capacitance=nldm.least(loads)),
        "Y": liberty.PinView("Y", "output", 0.0, function="A", max_capacitance=nldm.greatest(loads),
                             min_capacitance=nldm.least(loads), intrinsic_capacitance=c["y"]),
    }
    arcs = [liberty.Arc("A", "Y", "positive_unate", slews, loads, {t: res.ay[t] for t in liberty.TABLES}),
            liberty.Arc("CLK", "Q", None, res.clk_slews_ns, loads, {t: res.cq[t] for t in liberty.TABLES},
                        timing_type="rising_edge")]
    cons = [liberty.Constraint("A", "CLK", f"{what}_rising", CONSTRAINT_SLEWS_NS, CONSTRAINT_CLK_SLEWS_NS,
                               {"rise_constraint": res.constraints[f"{what}_rise"],
                                "fall_constraint": res.constraints[f"{what}_fall"]})
            for what in ("setup", "hold")]
    cons.append(liberty.Constraint("CLK", "CLK", "min_pulse_width", MPW_SLEWS_NS, None,
                                   {"rise_constraint": [list(res.mpw["mpw_high"])],
                                    "fall_constraint": [list(res.mpw["mpw_low"])]}))
    leak = dict(res.leakage_pw)
    notes = list(NOTES) + [hold_note(k, res.hold_each[k], res.hold_each[kept]) for k, kept in HOLD_KEPT.items()]
    notes += [pincap.note(what, res.cap_states[key]) for key, what in CAP_NOTES]
    return liberty.CellView(res.cell, area, leak, sum(leak.values()) / len(leak), pins, arcs,
                            {"VDD": "primary_power", "VSS": "primary_ground"},
                            ff=liberty.Flop("IQ", "IQN", "CLK", "A"), constraints=cons,
                            notes=notes)


def library_info(cell: str, corner: Corner, bias: float, name: str) -> liberty.LibraryInfo:
    return liberty.LibraryInfo(
        name, corner.vdd, corner.temp,
        f"irtick char: {cell} at BIAS {bias:.3f} V, {corner.model_section}, ngspice on the "
        "klayout-pex 2.5D netlist; linear input ramps (20-80% slew); setup, hold and minimum "
        "pulse width by bisection (irtick.char.seqchar); A and CLK capacitance from the charge "
        f"of a full swing, BIAS and Y capacitance small-signal at {bench.AC_FREQ_HZ:g} Hz, each "
        "the greatest over the states of the other inputs and the stored Q (each in a note of "
        "the cell); "
        f"leakage from VDD by state of A, CLK and the stored Q; {bench.bias_note(cell)}")
