"""Logic check of the extracted netlist against the Verilog model.

The same fixed input sequence drives (1) ngspice on the klayout-pex netlist at
each corner and the nominal bias, one session per corner, and (2) the Verilog
model itself under Icarus Verilog (iverilog, with its specify delays).  Y is
sampled at fixed times, late in each bit period; every sample of every corner
must equal the model's.  A cell with a flop (views.verilog.CLOCKED) also gets a
clock that rises CLOCK_RISE_NS into each bit period and falls at its end, and
its flop output is sampled at the same times as Y.

Run as `python -m irtick.char.functional [CELL] --model build/CELL.v`.
"""
from __future__ import annotations

import argparse
import datetime
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit, paths
from ..views import verilog
from ..corners import CORNERS, NOMINAL_BIAS, Corner
from ..parallel import map_ordered
from . import bench, nldm, sim

# Both edges, both levels held, a single-period pulse of each polarity.
SEQUENCE = "0110100111001"
PERIOD_NS = 5.0
SAMPLE_AT_NS = 4.5           # after the start of each bit period
# Rising clock edge of a clocked cell, after the start of each bit period: A has
# settled through the delay stage by then, and the flop output has settled by
# the sample time.
CLOCK_RISE_NS = 2.5
# A clocked cell is also sampled this long into each bit period but the first,
# before the clock rises: its flop output still holds the previous bit there,
# which tells a flop from a latch or a buffer.
BEFORE_CLOCK_NS = 2.0
# Edges of A (20-80%, ns) and the load on Y: nldm.reference_point of the cell
# (0.0966 ns; 0.0234 pF at drive 1, 0.0468 pF at drive 2).
# A sample above HIGH*VDD reads 1, below LOW*VDD reads 0, anything else is X.
LOGIC_HIGH = 0.9
LOGIC_LOW = 0.1


class FunctionalMismatch(AssertionError):
    """The extracted netlist does not follow the Verilog model (or a sample is X)."""


def sample_times_ns(bits: str = SEQUENCE, clocked: bool = False) -> list[float]:
    """Sample times of each output; a clocked cell's add one before each clock
    edge but the first."""
    times = [k * PERIOD_NS + SAMPLE_AT_NS for k in range(len(bits))]
    if clocked:
        times += [k * PERIOD_NS + BEFORE_CLOCK_NS for k in range(1, len(bits))]
    return sorted(times)


def logic(v: float, vdd: float) -> str:
    if v >= LOGIC_HIGH * vdd:
        return "1"
    if v <= LOGIC_LOW * vdd:
        return "0"
    return "x"


def outputs(cell: str) -> tuple[str, ...]:
    """The outputs compared, in order: Y, then a flop's output."""
    family = cells.get(cell).family
    return ("Y", verilog.CLOCKED[family][2]) if family in verilog.CLOCKED else ("Y",)


def clock(cell: str) -> str | None:
    family = cells.get(cell).family
    return verilog.CLOCKED[family][0] if family in verilog.CLOCKED else None


def spice_samples(dut: bench.Dut, corner: Corner, work: Path, bias: float = NOMINAL_BIAS,
                  bits: str = SEQUENCE) -> list[float]:
    """Voltage of each output (outputs()) at each sample time, output by output
    (one ngspice session)."""
    times = sample_times_ns(bits, clock(dut.cell) is not None)
    slew_ns, load_pf = reference_point(dut.cell)
    if clock(dut.cell) is None:
        deck = bench.sequence_deck(dut, corner, bias, bits, PERIOD_NS, slew_ns, load_pf, times)
    else:
        deck = bench.clocked_sequence_deck(dut, corner, bias, bits, PERIOD_NS, CLOCK_RISE_NS,
                                           slew_ns, load_pf, times, outputs(dut.cell))
    out = sim.run(deck, work, f"sequence_{corner.name}")
    return parse_samples(out, len(times) * len(outputs(dut.cell)))


def reference_point(cell: str) -> tuple[float, float]:
    """Edge (20-80 %, ns) and load (pF) of the sequence: the cell's NLDM reference
    point; a clocked cell takes the drive-1 point."""
    if clock(cell) is not None:
        return nldm.SLEWS_NS[1], nldm.LOADS_PF_BY_DRIVE[1][1]
    return nldm.reference_point(cell)


def parse_samples(out: str, n: int) -> list[float]:
    return [sim.number(f[0]) for f in sim.indexed_records(out, "seq", 2, n, "sample")]


# --------------------------------------------------------------------------- model
def model_ports(text: str, cell: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of `module cell` in a Verilog text."""
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if m is None:
        raise kit.MissingInput(f"no module {cell} in the Verilog model")
    body = m.group(2)
    ins = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
    outs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
    return ins, outs


def testbench(cell: str, inputs: list[str], bits: str, data_in: str = "A",
              outs: tuple[str, ...] = ("Y",), clk: str | None = None) -> str:
    """Verilog testbench: `data_in` follows `bits`, `clk` (if any) rises
    CLOCK_RISE_NS into each bit and falls at its end, the other inputs are held
    at 1; each output is printed at each sample time as `IRTV k value`, k
    running over the outputs in order, then the times."""
    for p in (data_in, clk):
        if p is not None and p not in inputs:
            raise kit.MissingInput(f"the model of {cell} has no input {p}")
    wires = [f"o{i}" for i in range(len(outs))]
    conns = [f".{o}({w})" for o, w in zip(outs, wires)] + [f".{data_in}(a)"]
    conns += [f".{clk}(c)"] if clk else []
    conns += [f".{p}(1'b1)" for p in inputs if p not in (data_in, clk)]
    L = ["`timescale 1ns/1ps", "module irtick_tb;", "  reg a;", "  reg c;",
         f"  wire {', '.join(wires)};",
         f"  {cell} dut ({', '.join(conns)});",
         "  initial begin", f"    a = 1'b{bits[0]};"]
    for b in bits[1:]:
        L.append(f"    #{PERIOD_NS:g} a = 1'b{b};")
    L += ["  end", "  initial begin", "    c = 1'b0;"]
    if clk:
        for _ in bits:
            L += [f"    #{CLOCK_RISE_NS:g} c = 1'b1;", f"    #{PERIOD_NS - CLOCK_RISE_NS:g} c = 1'b0;"]
    L += ["  end", "  initial begin"]
    times = sample_times_ns(bits, clk is not None)
    prev = 0.0
    for t_i, t in enumerate(times):
        line = f"    #{t - prev:g}"
        for i, w in enumerate(wires):
            line += f" $display(\"IRTV {i * len(times) + t_i} %b\", {w});"
        L.append(line)
        prev = t
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def model_samples(model: Path, cell: str, work: Path, bits: str = SEQUENCE) -> list[str]:
    """Y of the Verilog model at each sample time, run with iverilog/vvp."""
    model = Path(model)
    if not model.is_file():
        raise kit.MissingInput(f"Verilog model missing: {model}")
    work.mkdir(parents=True, exist_ok=True)
    inputs, _outs = model_ports(model.read_text(), cell)
    tb = work / "tb.v"
    tb.write_text(testbench(cell, inputs, bits, outs=outputs(cell), clk=clock(cell)))
    n = len(sample_times_ns(bits, clock(cell) is not None)) * len(outputs(cell))
    return parse_model_output(run_testbench(model, tb, work), n)


def run_testbench(model: Path, tb: Path, work: Path) -> str:
    """vvp's output of testbench `tb` on `model` (iverilog -gspecify, kept in
    work/vvp.log); a missing model or a failed compile or run raises MissingInput."""
    if not Path(model).is_file():
        raise kit.MissingInput(f"Verilog model missing: {model}")
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "tb.vvp"
    comp = subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(exe), str(model), str(tb)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise kit.MissingInput(f"iverilog failed on {model}: {comp.stderr.strip()}")
    run = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    (work / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise kit.MissingInput(f"vvp failed (exit {run.returncode}) on {exe}")
    return run.stdout


def parse_model_output(text: str, n: int) -> list[str]:
    got = {}
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] != "IRTV":
            continue
        if len(f) != 3 or not f[1].isdigit() or f[2] not in ("0", "1", "x", "z"):
            raise kit.MissingInput(f"unparsed model output line {line!r}")
        k = int(f[1])
        if k in got or k >= n:
            raise kit.MissingInput(f"unexpected model sample {k}")
        got[k] = f[2]
    if len(got) != n:
        raise kit.MissingInput(f"{n - len(got)} of {n} model samples missing")
    return [got[k] for k in range(n)]


# --------------------------------------------------------------------------- verdict
def compare(corner: str, volts: list[float], vdd: float, model: list[str],
            outs: tuple[str, ...] = ("Y",), times: list[float] | None = None) -> list[str]:
    """Mismatches between sampled voltages and the model's values (output by
    output at `times`, as spice_samples orders them; by default one sample per
    bit); an X on either side is a mismatch."""
    if len(volts) != len(model):
        return [f"{corner}: {len(volts)} samples against {len(model)} from the model"]
    if len(volts) % len(outs):
        return [f"{corner}: {len(volts)} samples for {len(outs)} outputs"]
    times = times or sample_times_ns("0" * (len(volts) // len(outs)))
    if len(times) * len(outs) != len(volts):
        return [f"{corner}: {len(volts)} samples for {len(outs)} outputs at {len(times)} times"]
    fails = []
    for k, (v, m) in enumerate(zip(volts, model)):
        got = logic(v, vdd)
        if got == "x" or m not in ("0", "1") or got != m:
            o, t = outs[k // len(times)], times[k % len(times)]
            fails.append(f"{corner}: sample {k} at {t:g} ns: {o} = {v:.4f} V "
                         f"reads {got}, model {m}")
    return fails


@dataclass
class Result:
    model: list[str]
    volts: dict[str, list[float]]     # corner name -> samples


def check(dut: bench.Dut, corner_list: list[Corner], model: Path, work: Path,
          bias: float = NOMINAL_BIAS) -> Result:
    """Raise FunctionalMismatch unless every corner's samples equal the model's."""
    expect = model_samples(model, dut.cell, work / "model")
    volts = dict(zip((c.name for c in corner_list),
                     map_ordered(lambda c: spice_samples(dut, c, work / c.name, bias), corner_list)))
    fails = []
    for c in corner_list:
        fails += compare(c.name, volts[c.name], c.vdd, expect, outputs(dut.cell),
                         sample_times_ns(SEQUENCE, clock(dut.cell) is not None))
    if fails:
        raise FunctionalMismatch("; ".join(fails))
    return Result(expect, volts)


def main(argv=None) -> int:
    from .liberty_run import extract

    ap = argparse.ArgumentParser(prog="python -m irtick.char.functional", description=__doc__)
    ap.add_argument("cell", nargs="?", default="irt_dly_1")
    ap.add_argument("--model", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=paths.BUILD / "functional")
    a = ap.parse_args(argv)
    model = a.model or paths.BUILD / f"{a.cell}.v"
    dut, _ = extract(a.cell, a.out / a.cell)
    corner_list = [CORNERS["tt"], CORNERS["ss"]]
    try:
        r = check(dut, corner_list, model, a.out / a.cell)
        verdict = "all samples match the model"
        code = 0
    except FunctionalMismatch as e:
        verdict = f"MISMATCH: {e}"
        r, code = None, 1
    slew_ns, load_pf = reference_point(a.cell)
    print(f"{a.cell}: sequence {SEQUENCE}, {PERIOD_NS:g} ns a bit, samples {SAMPLE_AT_NS:g} ns "
          f"into each bit, BIAS {NOMINAL_BIAS} V, edges {slew_ns} ns, load {load_pf} pF; "
          f"{datetime.date.today().isoformat()}")
    if r is not None:
        print("model (iverilog): " + "".join(r.model))
        for n, v in r.volts.items():
            print(f"{n}: " + " ".join(f"{x:.3f}" for x in v))
    print(verdict)
    return code


if __name__ == "__main__":
    sys.exit(main())
