"""Verilog model: the function, specify delays read from the Liberty file, and
for a cell with a flop the capture window of its data input from the same file."""
from __future__ import annotations

from pathlib import Path

from .. import cells
from . import cdl

# Logic function of each family, as a Verilog primitive on (output, input)
# (the sampler at a full-swing input: Y follows A)
FUNCTION = {"dly": "buf", "sati": "buf"}
# Families with a flop: Y follows A through the delay stage, and the flop samples
# the stage's output, a delayed A.  So the model does not take A's value at the
# clock edge: it takes the value A held at the hold limit, which for a negative
# hold lies before the edge, and x when A moved inside its setup-hold window
# (capture_lines).  Liberty's next_state names A for the same reason.
CLOCKED = {"tdctap": ("CLK", "A", "Q")}      # family -> (clock, data, output)
# A's edges the model keeps for the look-back at a clock edge; more edges than
# this inside one window give x.
KEPT_EDGES = 4
# Families with no logic function: the module lists the ports and nothing else
# (irt_rbias drives BIAS, an analogue level).
NO_FUNCTION = ("rbias",)


Window = dict[str, tuple[float, float]]      # "rise"/"fall" -> (setup, hold) in ns


def model(name: str, arc_delays_ns: dict[tuple[str, str], tuple[float, float]] | None,
          window_ns: Window | None = None) -> str:
    """Module text.  arc_delays_ns: {(input, output): (rise, fall)} from Liberty,
    written into the specify block; None writes no specify block.  window_ns:
    a clocked cell's capture window (liberty.capture_window); None writes a
    window of 0 (the data input's value at the clock edge), for a cell that has
    no Liberty yet, and says so."""
    d = cells.get(name)
    text = cells.schematic(name)
    info = cdl.pin_info(text)
    signal = [p for p in cdl.ports(text, name) if info[p] != "B"]
    outs = [p for p in signal if info[p] == "O"]
    ins = [p for p in signal if info[p] == "I"]
    lines = [f"// {name}: function of the schematic (cells/schematics/{name}.cdl); power pins "
             "implicit, as the kit's models.",
             "`timescale 1ns/1ps", f"module {name} ({', '.join(outs + ins)});"]
    lines += [f"  output {p};" for p in outs] + [f"  input {p};" for p in ins]
    if d.family in NO_FUNCTION:
        lines.append("  // no logic function")
    elif d.family in FUNCTION:
        lines.append(f"  {FUNCTION[d.family]} (Y, A);")
    elif d.family in CLOCKED:
        lines += ["  buf (Y, A);"] + capture_lines(*CLOCKED[d.family], window_ns)
    else:
        raise ValueError(f"no Verilog function for family {d.family}")
    if arc_delays_ns:
        lines.append("  specify")
        for (i, o), (rise, fall) in sorted(arc_delays_ns.items()):
            lines.append(f"    {path(d.family, i, o)} = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# edge of the data input -> (setup, hold) parameter of the model
WINDOW_PARAMETERS = {"rise": ("SETUP_RISE", "HOLD_RISE"), "fall": ("SETUP_FALL", "HOLD_FALL")}


def capture_lines(clk: str, data: str, q: str, window_ns: Window | None) -> list[str]:
    """The flop: at each rising edge of `clk`, look back over the data input's
    last KEPT_EDGES edges, newest first.  An edge later than its hold limit
    (less than -HOLD before the clock edge) takes no part; one inside its window
    (less than SETUP before) stores x; the first one at least SETUP before gives
    the value stored.  The window is a module parameter per data edge, so an
    instance can take the figures of another Liberty file."""
    if window_ns is None:
        source = "no Liberty file yet, a window of 0 (the value at the clock edge)"
        window_ns = {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}
    else:
        source = "the Liberty file of the path delays, at its fastest edges"
    for edge, (setup, hold) in window_ns.items():
        if hold > 0 or setup + hold < 0:
            raise ValueError(f"capture window of a {edge} {data}: setup {setup} ns, hold {hold} ns; "
                             "the model needs a hold of at most 0 and a window of at least 0")
    params = [f"  parameter real {name} = {value:.4f};"
              for edge, names in WINDOW_PARAMETERS.items() for name, value in zip(names, window_ns[edge])]
    n = KEPT_EDGES
    return [
        f"  // The flop samples {data} after the stage.  Capture window of {data} before the",
        f"  // rising edge of {clk} (ns), for a rising and a falling {data}: an edge less than",
        "  // -HOLD before the clock edge is not taken, one inside the window stores x.",
        f"  // Figures: {source};",
        "  // an instance may set those of another Liberty file.",
        *params,
        f"  realtime {data}_time [0:{n - 1}];   // {data}'s last edges, newest first",
        f"  reg {data}_after [0:{n - 1}];       // {data}'s value after each",
        "  integer k;",
        f"  always @({data}) begin",
        f"    for (k = {n - 1}; k > 0; k = k - 1) begin",
        f"      {data}_time[k] = {data}_time[k - 1]; {data}_after[k] = {data}_after[k - 1];",
        "    end",
        f"    {data}_time[0] = $realtime; {data}_after[0] = {data};",
        "  end",
        "  reg iq;",
        f"  always @(posedge {clk}) begin : capture",
        "    reg stored, decided;",
        "    realtime lead, t_setup, t_hold;   // how long before the clock edge the data edge came",
        "    integer e;",
        "    stored = 1'bx; decided = 0;",
        f"    for (e = 0; e < {n} && !decided; e = e + 1) begin",
        f"      lead = $realtime - {data}_time[e];",
        f"      t_setup = ({data}_after[e] === 1'b1) ? SETUP_RISE : SETUP_FALL;",
        f"      t_hold = ({data}_after[e] === 1'b1) ? HOLD_RISE : HOLD_FALL;",
        f"      if (lead >= t_setup) begin stored = {data}_after[e]; decided = 1; end",
        "      else if (lead > -t_hold) decided = 1;     // inside the window: x",
        "    end",
        "    iq <= stored;",
        "  end",
        f"  buf ({q}, iq);",
    ]


def path(family: str, inp: str, out: str) -> str:
    """The specify path of one arc: a plain path, or, for an input "posedge
    <clock>", from the clock's rising edge to the flop's output (its data source
    named for the polarity)."""
    if inp.startswith("posedge "):
        if family not in CLOCKED or (inp.split()[1], out) != CLOCKED[family][::2]:
            raise ValueError(f"no clocked path {inp} -> {out} in family {family}")
        clk, data, q = CLOCKED[family]
        return f"(posedge {clk} => ({q} +: {data}))"
    return f"({inp} => {out})"


def write(name: str, path: Path, arc_delays_ns=None, window_ns: Window | None = None) -> Path:
    path.write_text(model(name, arc_delays_ns, window_ns))
    return path
