"""ngspice deck of the sequential characterisation (irt_tdctap_1), written as text.

One session per corner holds every run: the A->Y table, the CLK->Q table, the
setup, hold and minimum-pulse-width bisections, the leakage states, then the
static circuit of the BIAS and Y capacitances (nldm's static deck is for cells
without CLK and Q, so this module writes its own).

The circuit has one cell and two piecewise-linear sources whose breakpoints are
parameters, changed by `alterparam` before each run:

- A: level a0, an edge whose 50% point is at ea1 to level a1, an edge at ea2 to
  level a2; each edge a linear ramp of ra (0-100%);
- CLK: low, then six edges e1..e6 (rise, fall, rise, fall, rise, fall) whose
  50% points are the e's, each a ramp of rc.  A pulse narrower than rc is a
  triangle with the same slopes whose two 50% crossings are still the two
  edges (used by the minimum-pulse-width runs); edges a run does not use lie
  after its end.

The rules that turn these runs into Liberty figures are in seqchar.py.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..corners import Corner
from . import bench

# Shift (s) of the second point of a pulse plateau: a triangle's two plateau
# points coincide, and a PWL source needs increasing times.
EPS_S = 1e-14
# Gap (ns) beyond the end of a run at which unused clock edges are placed.
FAR_NS = 5.0


def _g(v: float) -> str:
    return f"{v:.9g}"


def circuit(dut: bench.Dut, corner: Corner, bias: float) -> list[str]:
    """Sources, the cell and its loads; every time parameter in seconds."""
    vdd = corner.vdd
    params = {"vdd": vdd, "vb": bias, "cq": 1e-15, "cy": 1e-15, "a0": 0.0, "a1": 0.0, "a2": 0.0,
              "ra": 1e-11, "rc": 1e-11, "ea1": 1e-9, "ea2": 2e-9,
              **{f"e{k}": k * 1e-9 for k in range(1, 7)}}
    a = ("pwl(0 {a0} {ea1-ra/2} {a0} {ea1+ra/2} {a1} {ea2-ra/2} {a1} {ea2+ra/2} {a2})")
    pts = ["0 0", "{e1-rc/2} 0"]
    for k in range(1, 6):
        u = f"min(e{k + 1}-e{k},rc)"
        sign = "+" if k % 2 else "-"
        level = f"{{vdd/2{sign}{u}*vdd/(2*rc)}}"
        pts += [f"{{e{k}+{u}/2}} {level}", f"{{e{k + 1}-{u}/2+{EPS_S:g}}} {level}"]
    pts.append("{e6+rc/2} 0")
    return [
        ".param " + " ".join(f"{k}={_g(v)}" for k, v in params.items()),
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vbias bias 0 {vb}",
        f"Va a 0 {a}",
        f"Vc clk 0 pwl({' '.join(pts)})",
        dut.instance("dut", {"A": "a", "BIAS": "bias", "CLK": "clk", "Q": "q", "Y": "y",
                             "VDD": "vdd", "VSS": "vss"}),
        "Cq q 0 {cq}",
        "Cy y 0 {cy}",
    ]


@dataclass
class Run:
    """Waveform of one run, times in ns (50% points), levels in V."""
    a: tuple[float, float, float]
    ea: tuple[float, float]
    ra: float
    rc: float
    edges: list[float]          # the clock edges the run uses, in order (up to six)
    stop: float
    cq_pf: float
    cy_pf: float

    def params(self) -> dict[str, float]:
        edges = list(self.edges)
        last = self.stop + FAR_NS
        while len(edges) < 6:
            last += FAR_NS + self.rc
            edges.append(last)
        if any(b - a <= 0 for a, b in zip(edges, edges[1:])):
            raise ValueError(f"clock edges not increasing: {edges}")
        if self.ea[1] - self.ea[0] < self.ra:
            raise ValueError(f"A edges closer than their ramp: {self.ea}, {self.ra}")
        out = {"a0": self.a[0], "a1": self.a[1], "a2": self.a[2], "ra": self.ra * 1e-9,
               "rc": self.rc * 1e-9, "ea1": self.ea[0] * 1e-9, "ea2": self.ea[1] * 1e-9,
               "cq": self.cq_pf * 1e-12, "cy": self.cy_pf * 1e-12}
        out.update({f"e{k + 1}": t * 1e-9 for k, t in enumerate(edges)})
        return out


def alter(run: Run) -> list[str]:
    return [f"alterparam {k}={_g(v)}" for k, v in run.params().items()]


def tran(stop_ns: float) -> str:
    return f"tran 1p {_g(stop_ns * 1e-9)} 0 {_g(bench.TMAX_S)}"


def at(ns: float) -> str:
    return _g(ns * 1e-9)


# The states (A, CLK) of the static copies, in the order of the `IRT ac` record.
STATIC_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def static_deck(dut: bench.Dut, corner: Corner, bias: float) -> str:
    """Sourced at the end of the session: a copy in each state of STATIC_STATES
    (A and CLK held), whose BIAS (Vb<n>) and Y (Vy<n>) sources carry `ac 1`."""
    vdd = corner.vdd
    lines = bench.header(f"irtick static {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    lines += ["Vvss vss 0 0", f"Vvdd vdd 0 {_g(vdd)}", f"Vhi hi 0 {_g(vdd)}"]
    level = {0: "vss", 1: "hi"}
    for n, (a, c) in enumerate(STATIC_STATES):
        lines += [f"Vb{n} biasl{n} 0 dc {_g(bias)} ac 1",
                  f"Vy{n} yy{n} 0 dc {_g(vdd if a else 0.0)} ac 1",
                  dut.instance(f"S{n}", {"A": level[a], "BIAS": f"biasl{n}", "CLK": level[c],
                                         "Q": f"qs{n}", "Y": f"yy{n}", "VDD": "vdd", "VSS": "vss"})]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def static_runs() -> list[str]:
    """Control lines that run the static circuit: `IRT ac b<n>.. y<n>..`, the
    BIAS then the Y figures in the order of STATIC_STATES."""
    n = range(len(STATIC_STATES))
    return (["source static.cir", "op", f"ac lin 1 {_g(bench.AC_FREQ_HZ)} {_g(bench.AC_FREQ_HZ)}"]
            + [f"let b{k} = imag(i(Vb{k}))" for k in n] + [f"let y{k} = imag(i(Vy{k}))" for k in n]
            + ["echo \"IRT ac " + " ".join([f"$&b{k}" for k in n] + [f"$&y{k}" for k in n]) + "\""])
