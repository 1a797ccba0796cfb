"""ngspice decks for characterisation, written as text.

All decks use the extracted netlist of the cell (klayout-pex 2.5D), the kit's
cornerMOSlv.lib section of the corner, and ideal sources:

- the input A is a linear ramp; the kit's Liberty measures slews between 20%
  and 80% of the supply, so a ramp whose 20-80% time is `slew` lasts
  slew/0.6 from 0 to 100%;
- delays are taken between the 50% crossings of A and Y;
- Y drives only the load capacitor.

Results come back as `IRT <tag> ...` lines (see sim.records).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import MissingInput
from ..signoff import pex

# Slew thresholds (fraction of the supply) and the delay threshold, as the kit's Liberty.
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_THRESHOLD = 0.5
# Start of the first input edge (ns); the operating point at t=0 has A low.
T_START_NS = 0.1
# Frequency of the small-signal analysis that gives BIAS and Y capacitances (Hz).
AC_FREQ_HZ = 1e6
# Transient accuracy options and the cap on the internal time step (s).
RELTOL = 1e-5
TRTOL = 0.5
TMAX_S = 50e-12
# A settled output lies within this fraction of the supply of its rail.
SETTLED = 0.01


def bias_note(cell: str) -> str:
    """What a Liberty comment says of where the cell's BIAS comes from: an ideal
    source in every run, and where the BIAS that irt_rbias holds is found, with
    the figures there (the comment states the value itself)."""
    return ("BIAS from an ideal source, not from irt_rbias (the BIAS irt_rbias holds "
            f"at each corner: docs/irt_rbias.md, Closed loop; figures of {cell} at that BIAS: "
            f"docs/{cell}.md, At the BIAS irt_rbias holds)")


def ramp_ns(slew_ns: float) -> float:
    """0-100% duration of a linear ramp whose 20-80% time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def hold_ns(slew_ns: float, load_pf: float) -> float:
    """Time A is held after each edge of a table point, long enough for Y to
    settle at the nominal bias (checked after each run: see SETTLED)."""
    return 3.0 + ramp_ns(slew_ns) + 25.0 * load_pf


@dataclass(frozen=True)
class Dut:
    """The extracted subcircuit and its port order (which is not the CDL's)."""
    netlist: Path
    cell: str
    ports: tuple[str, ...]

    @classmethod
    def from_netlist(cls, netlist: Path, cell: str, expected_ports) -> "Dut":
        netlist = Path(netlist)
        if not netlist.is_file():
            raise MissingInput(f"extracted netlist missing: {netlist}")
        text = netlist.read_text()
        pex.check_netlist(text, cell)
        ports = tuple(pex.subckt_ports(text, cell))
        if sorted(ports) != sorted(expected_ports):
            raise MissingInput(f"{netlist}: ports {ports} differ from {tuple(expected_ports)}")
        return cls(netlist.resolve(), cell, ports)

    def instance(self, name: str, conn: dict[str, str]) -> str:
        """An X line connecting each port by name."""
        missing = set(self.ports) - set(conn)
        if missing:
            raise ValueError(f"no connection for {sorted(missing)}")
        return f"X{name} " + " ".join(conn[p] for p in self.ports) + f" {self.cell}"


def _g(v: float) -> str:
    """A number for the deck, in SI units, with enough digits."""
    return f"{v:.9g}"


def header(title: str, dut: Dut, corner: Corner) -> list[str]:
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.model_section}",
        f".include {dut.netlist}",
        f".temp {_g(corner.temp)}",
        # tighter time-step control than ngspice's default (reltol 1e-3, trtol 7):
        # with the default and a 0.1 ns step cap a delay moved by 6% against a
        # 1 ps cap, and with a cap of 1/500 of each run an 18 ps transition read
        # 44 ps at the largest input slew
        f".option reltol={_g(RELTOL)} trtol={_g(TRTOL)}",
    ]


def _edge_pair(vdd: float, slew_ns: float, hold: float) -> tuple[list[float], float]:
    """PWL times (s) of one rising then one falling edge of A, and the end time (s)."""
    r = ramp_ns(slew_ns)
    t1 = T_START_NS
    t2 = t1 + r
    t3 = t2 + hold
    t4 = t3 + r
    tend = t4 + hold
    return [x * 1e-9 for x in (t1, t2, t3, t4)], tend * 1e-9


def _tran(tend_s: float) -> str:
    # Runs 0.1 ns past the last sample time (a sample at the very end is not
    # found by meas).  Print step 1 ps; the internal step is set by ngspice's
    # error control, capped at TMAX_S.
    stop = tend_s + 0.1e-9
    return f"tran 1p {_g(stop)} 0 {_g(TMAX_S)}"


def _edge_measures(vdd: float, t3: float, tend: float) -> list[str]:
    mid, lo, hi = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    return [
        f"meas tran dr trig v(a) val={_g(mid)} rise=1 targ v(y) val={_g(mid)} rise=1",
        f"meas tran df trig v(a) val={_g(mid)} fall=1 targ v(y) val={_g(mid)} fall=1",
        f"meas tran tr trig v(y) val={_g(lo)} rise=1 targ v(y) val={_g(hi)} rise=1",
        f"meas tran tf trig v(y) val={_g(hi)} fall=1 targ v(y) val={_g(lo)} fall=1",
        f"meas tran yh find v(y) at={_g(t3)}",
        f"meas tran yl find v(y) at={_g(tend)}",
    ]


def _edge_circuit(dut: Dut, corner: Corner, bias: float) -> list[str]:
    vdd = corner.vdd
    return [
        f".param vdd={_g(vdd)} vb={_g(bias)} cl=1e-15 p1=1e-10 p2=2e-10 p3=3e-10 p4=4e-10",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vbias bias 0 {vb}",
        "Va a 0 pwl(0 0 {p1} 0 {p2} {vdd} {p3} {vdd} {p4} 0)",
        dut.instance("dut", {"A": "a", "BIAS": "bias", "Y": "y", "VDD": "vdd", "VSS": "vss"}),
        "Cload y 0 {cl}",
    ]


def _alter(**params: float) -> list[str]:
    return [f"alterparam {k}={_g(v)}" for k, v in params.items()]


def table_deck(dut: Dut, corner: Corner, bias: float, slews_ns, loads_pf) -> str:
    """The whole NLDM table at one corner: one transient per (slew, load) with a
    rising then a falling edge on A.  Each point echoes
    `IRT tab i j dr df tr tf qr qf yh yl` (seconds, coulombs, volts), where qr and
    qf are the charge into A during the rising and the falling half."""
    vdd = corner.vdd
    lines = header(f"irtick NLDM table {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    lines += _edge_circuit(dut, corner, bias)
    lines += [".control"]
    for i, s in enumerate(slews_ns):
        for j, c in enumerate(loads_pf):
            (p1, p2, p3, p4), tend = _edge_pair(vdd, s, hold_ns(s, c))
            lines += _alter(cl=c * 1e-12, p1=p1, p2=p2, p3=p3, p4=p4)
            lines += ["reset", _tran(tend)]
            lines += _edge_measures(vdd, p3, tend)
            lines += [f"meas tran qr integ i(Va) from={_g(p1)} to={_g(p3)}",
                      f"meas tran qf integ i(Va) from={_g(p3)} to={_g(tend)}",
                      f"echo \"IRT tab {i} {j} $&dr $&df $&tr $&tf $&qr $&qf $&yh $&yl\"",
                      "destroy all"]
    lines += ["source static.cir", "op",
              "let l0 = i(Vdd0)", "let l1 = i(Vdd1)",
              "echo \"IRT leak $&l0 $&l1\"",
              f"ac lin 1 {_g(AC_FREQ_HZ)} {_g(AC_FREQ_HZ)}",
              "let b0 = imag(i(Vb0))", "let b1 = imag(i(Vb1))",
              "let y0 = imag(i(Vy0))", "let y1 = imag(i(Vy1))",
              "echo \"IRT ac $&b0 $&b1 $&y0 $&y1\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_deck(dut: Dut, corner: Corner, bias: float) -> str:
    """Second circuit of the table session (sourced by it): four copies of the
    cell held static, A low (state 0) and A high (state 1).

    - L0, L1: own VDD sources Vdd0/Vdd1 for leakage; BIAS through Vb0/Vb1,
      which carry the small-signal stimulus for the BIAS capacitance;
    - Y0, Y1: Y held at its own logic level by Vy0/Vy1, which carry the
      small-signal stimulus for the Y capacitance.
    """
    vdd = corner.vdd
    lines = header(f"irtick static {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    lines += [f"Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}", f"Vahi ahi 0 {_g(vdd)}"]
    for s, a in (("0", "vss"), ("1", "ahi")):
        lines += [f"Vdd{s} vddl{s} 0 {_g(vdd)}",
                  f"Vb{s} biasl{s} 0 dc {_g(bias)} ac 1",
                  dut.instance(f"L{s}", {"A": a, "BIAS": f"biasl{s}", "Y": f"yl{s}",
                                         "VDD": f"vddl{s}", "VSS": "vss"}),
                  f"Vddy{s} vddy{s} 0 {_g(vdd)}",
                  f"Vy{s} yy{s} 0 dc {_g(vdd if s == '1' else 0.0)} ac 1",
                  dut.instance(f"Y{s}", {"A": a, "BIAS": "bias", "Y": f"yy{s}",
                                         "VDD": f"vddy{s}", "VSS": "vss"})]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(dut: Dut, corner: Corner, biases, slew_ns: float, load_pf: float,
               hold: float) -> str:
    """Delay A->Y (both edges) at each bias: `IRT sweep k dr df yh yl`."""
    vdd = corner.vdd
    lines = header(f"irtick bias sweep {dut.cell} {corner.lib_suffix}", dut, corner)
    lines += _edge_circuit(dut, corner, biases[0])
    (p1, p2, p3, p4), tend = _edge_pair(vdd, slew_ns, hold)
    lines += [".control"]
    for k, b in enumerate(biases):
        lines += _alter(vb=b, cl=load_pf * 1e-12, p1=p1, p2=p2, p3=p3, p4=p4)
        lines += ["reset", _tran(tend)]
        lines += _edge_measures(vdd, p3, tend)[:2] + _edge_measures(vdd, p3, tend)[4:]
        lines += [f"echo \"IRT sweep {k} $&dr $&df $&yh $&yl\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sequence_pwl(bits: str, vdd: float, period_ns: float, slew_ns: float) -> str:
    """PWL text of A for a bit sequence, one bit per period, edges at period starts."""
    r = ramp_ns(slew_ns)
    pts = [(0.0, vdd * int(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period_ns
            pts += [(t, vdd * int(bits[k - 1])), (t + r, vdd * int(bits[k]))]
    return "pwl(" + " ".join(f"{_g(t * 1e-9)} {_g(v)}" for t, v in pts) + ")"


def sequence_deck(dut: Dut, corner: Corner, bias: float, bits: str, period_ns: float,
                  slew_ns: float, load_pf: float, sample_ns) -> str:
    """A driven by `bits`; Y sampled at each time in sample_ns: `IRT seq k v`."""
    vdd = corner.vdd
    lines = header(f"irtick sequence {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    lines += [f"Vvdd vdd 0 {_g(vdd)}", "Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}",
              f"Va a 0 {sequence_pwl(bits, vdd, period_ns, slew_ns)}",
              dut.instance("dut", {"A": "a", "BIAS": "bias", "Y": "y", "VDD": "vdd", "VSS": "vss"}),
              f"Cload y 0 {_g(load_pf * 1e-12)}"]
    tend = (len(bits) * period_ns) * 1e-9
    lines += [".control", _tran(tend)]
    for k, t in enumerate(sample_ns):
        lines += [f"meas tran s{k} find v(y) at={_g(t * 1e-9)}",
                  f"echo \"IRT seq {k} $&s{k}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clocked_sequence_deck(dut: Dut, corner: Corner, bias: float, bits: str, period_ns: float,
                          clock_rise_ns: float, slew_ns: float, load_pf: float, sample_ns,
                          outputs: tuple[str, ...]) -> str:
    """A driven by `bits` as in sequence_deck; CLK rises `clock_rise_ns` into each
    bit period and falls at the period's end (edges of the same ramp as A); each
    output loaded by `load_pf` and sampled at each time in sample_ns:
    `IRT seq k v` with k running over the outputs in order, then the times."""
    vdd = corner.vdd
    r = ramp_ns(slew_ns)
    lines = header(f"irtick clocked sequence {dut.cell} {corner.lib_suffix} bias {bias} V", dut, corner)
    clk = (f"pulse(0 {_g(vdd)} {_g(clock_rise_ns * 1e-9)} {_g(r * 1e-9)} {_g(r * 1e-9)} "
           f"{_g((period_ns - clock_rise_ns - r) * 1e-9)} {_g(period_ns * 1e-9)})")
    conn = {"A": "a", "BIAS": "bias", "CLK": "clk", "VDD": "vdd", "VSS": "vss"}
    conn.update({o: o.lower() for o in outputs})
    lines += [f"Vvdd vdd 0 {_g(vdd)}", "Vvss vss 0 0", f"Vbias bias 0 {_g(bias)}",
              f"Va a 0 {sequence_pwl(bits, vdd, period_ns, slew_ns)}", f"Vclk clk 0 {clk}",
              dut.instance("dut", conn)]
    lines += [f"Cload{o} {o.lower()} 0 {_g(load_pf * 1e-12)}" for o in outputs]
    tend = (len(bits) * period_ns) * 1e-9
    lines += [".control", _tran(tend)]
    k = 0
    for o in outputs:
        for t in sample_ns:
            lines += [f"meas tran s{k} find v({o.lower()}) at={_g(t * 1e-9)}",
                      f"echo \"IRT seq {k} $&s{k}\""]
            k += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_from_ac(imag_current: float) -> float:
    """Capacitance (F) seen by a source that carries `ac 1` from the imaginary part
    of its branch current at AC_FREQ_HZ (ngspice's branch current flows into the
    + terminal, so charging the node gives a negative value)."""
    return -imag_current / (2 * math.pi * AC_FREQ_HZ)
