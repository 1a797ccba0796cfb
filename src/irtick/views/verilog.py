"""Verilog model: zero-delay function, specify delays read from the Liberty file."""
from __future__ import annotations

from pathlib import Path

from .. import cells
from . import cdl

# Logic function of each family, as a Verilog primitive on (output, input)
# (the sampler at a full-swing input: Y follows A)
FUNCTION = {"dly": "buf", "sati": "buf"}
# Families with a flop: Y follows A through the delay stage and Q takes A's value
# at each rising edge of CLK (the flop samples the stage's output, a delayed A;
# the setup and hold on A in Liberty account for the stage).  Liberty's next_state
# names A for the same reason.
CLOCKED = {"tdctap": ("CLK", "A", "Q")}      # family -> (clock, data, output)
# Families with no logic function: the module lists the ports and nothing else
# (irt_rbias drives BIAS, an analogue level).
NO_FUNCTION = ("rbias",)


def model(name: str, arc_delays_ns: dict[tuple[str, str], tuple[float, float]] | None) -> str:
    """Module text.  arc_delays_ns: {(input, output): (rise, fall)} from Liberty,
    written into the specify block; None writes no specify block."""
    d = cells.get(name)
    text = cells.schematic(name)
    info = cdl.pin_info(text)
    signal = [p for p in cdl.ports(text, name) if info[p] != "B"]
    outs = [p for p in signal if info[p] == "O"]
    ins = [p for p in signal if info[p] == "I"]
    lines = [f"// {name}: function of the hand schematic; power pins implicit, as the kit's models.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(outs + ins)});"]
    lines += [f"  output {p};" for p in outs] + [f"  input {p};" for p in ins]
    if d.family in NO_FUNCTION:
        lines.append("  // no logic function")
    elif d.family in FUNCTION:
        lines.append(f"  {FUNCTION[d.family]} (Y, A);")
    elif d.family in CLOCKED:
        clk, data, q = CLOCKED[d.family]
        lines += ["  buf (Y, A);", "  reg iq;", f"  always @(posedge {clk}) iq <= {data};",
                  f"  buf ({q}, iq);"]
    else:
        raise ValueError(f"no Verilog function for family {d.family}")
    if arc_delays_ns:
        lines.append("  specify")
        for (i, o), (rise, fall) in sorted(arc_delays_ns.items()):
            lines.append(f"    {path(d.family, i, o)} = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def path(family: str, inp: str, out: str) -> str:
    """The specify path of one arc: a plain path, or from the clock's rising edge
    to the flop's output (its data source named for the polarity)."""
    if family in CLOCKED and (inp, out) == CLOCKED[family][::2]:
        clk, data, q = CLOCKED[family]
        return f"(posedge {clk} => ({q} +: {data}))"
    return f"({inp} => {out})"


def write(name: str, path: Path, arc_delays_ns=None) -> Path:
    path.write_text(model(name, arc_delays_ns))
    return path
