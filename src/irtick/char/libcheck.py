"""Gates on Liberty files: OpenSTA reads them cleanly, and the committed figures
lie within the specification's limits of a regeneration."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .. import kit
from ..views import liberty

# Committed against regenerated (the specification's limit): 1%, or 0.5 ps for
# times, whichever is larger.  Capacitance and leakage: 1%.
REGEN_REL = 0.01
REGEN_ABS_NS = 0.0005
# One arc re-simulated against its table entry (the specification's limit): 5%,
# or 2 ps, whichever is larger.
ARC_REL = 0.05
ARC_ABS_NS = 0.002
# Digits of the Verilog specify delays (ns), as views/verilog.py writes them.
SPECIFY_DIGITS = 4


class LibertyCheckFailed(AssertionError):
    """A Liberty gate found a fault."""


# The timing arcs OpenSTA must report for a sequential cell (irt_tdctap_1's
# Liberty): (from, to, role) as `report_lib_cell` prints them.
SEQUENTIAL_ARCS = (("CLK", "A", "setup"), ("CLK", "A", "hold"), ("CLK", "CLK", "width"),
                   ("CLK", "Q", "Reg Clk to Q"), ("A", "Y", "combinational"))


def sta_read(lib: Path, cell: str, arcs: bool = True, expect=()) -> str:
    """Read `lib` with OpenSTA and report the cell.  Fails (raises) on a missing
    file, a non-zero exit, any output line with 'Warning' or 'Error' in it, or a
    report that does not list the cell's pins and its timing arcs (arcs=False:
    a cell without arcs, whose report must list none; `expect`: (from, to, role)
    arcs that the report must list, e.g. SEQUENTIAL_ARCS)."""
    lib = Path(lib)
    if not lib.is_file():
        raise liberty.LibertyError(f"Liberty file missing: {lib}")
    # The library name only, so that OpenSTA itself meets whatever else is in the file.
    m = re.search(r"^\s*library\s*\(\s*([^()\s]+)\s*\)", lib.read_text(), re.M)
    if m is None:
        raise liberty.LibertyError(f"{lib}: no library group")
    name = [m.group(1)]
    with tempfile.TemporaryDirectory(prefix="irtick-sta-") as d:
        script = Path(d) / "read.tcl"
        script.write_text(f"read_liberty {{{lib.resolve()}}}\n"
                          f"report_lib_cell {name[0]}/{cell}\n")
        proc = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, cwd=d)
    out = proc.stdout + proc.stderr
    fails = sta_verdict(proc.returncode, out, cell, arcs, expect)
    if fails:
        raise LibertyCheckFailed(f"OpenSTA on {lib}: " + "; ".join(fails))
    return out


def reported_arcs(out: str) -> set[tuple[str, str, str]]:
    """(from, to, role) of each arc in the `Timing arcs` section of report_lib_cell."""
    if "Timing arcs" not in out:
        return set()
    got, lines = set(), out.split("Timing arcs", 1)[1].splitlines()
    for k, ln in enumerate(lines):
        m = re.fullmatch(r" (\S+) -> (\S+)", ln)
        if m and k + 1 < len(lines) and lines[k + 1].startswith("  "):
            got.add((m.group(1), m.group(2), lines[k + 1].strip()))
    return got


def sta_verdict(returncode: int, out: str, cell: str, arcs: bool = True, expect=()) -> list[str]:
    """Faults in an OpenSTA run that read a Liberty file and reported `cell`:
    a non-zero exit, any line with Warning or Error (any case), no cell report,
    no timing arcs in it (arcs=False: any timing arc in it), an arc of `expect`
    that the report does not list."""
    fails = []
    if returncode != 0:
        fails.append(f"exit {returncode}")
    fails += [ln.strip() for ln in out.splitlines()
              if "warning" in ln.lower() or "error" in ln.lower()][:5]
    if not re.search(rf"^Cell {re.escape(cell)}$", out, re.M) or ("Timing arcs" in out) != arcs:
        fails.append(f"no report of cell {cell}" + ("" if arcs else " without timing arcs"))
    missing = sorted(set(expect) - reported_arcs(out))
    if missing:
        fails.append(f"arcs not reported: {missing}")
    return fails


def time_limit(ref: float, rel: float = REGEN_REL, abs_ns: float = REGEN_ABS_NS) -> float:
    """How far (ns) a figure may lie from `ref`: rel of ref or abs_ns, whichever is larger."""
    return max(rel * abs(ref), abs_ns)


def time_ok(ref: float, new: float, rel: float = REGEN_REL, abs_ns: float = REGEN_ABS_NS) -> bool:
    """|new - ref| within time_limit(ref, rel, abs_ns)."""
    return abs(new - ref) <= time_limit(ref, rel, abs_ns)


def value_ok(ref: float, new: float, rel: float = REGEN_REL) -> bool:
    return abs(new - ref) <= rel * abs(ref)


def compare_views(ref: liberty.CellView, new: liberty.CellView) -> list[str]:
    """Every table entry, pin capacitance and leakage figure of `ref` against
    `new`; also every entry that one has and the other lacks."""
    fails = []

    def num(what: str, a, b, ok) -> None:
        if a is None and b is None:
            return
        if a is None or b is None:
            fails.append(f"{what}: {a} against {b}")
        elif not ok(a, b):
            fails.append(f"{what}: committed {a:.6g}, regenerated {b:.6g}")

    num("area", ref.area, new.area, value_ok)
    num("cell_leakage_power", ref.cell_leakage, new.cell_leakage, value_ok)
    for when in sorted(set(ref.leakage) | set(new.leakage)):
        num(f"leakage when {when}", ref.leakage.get(when), new.leakage.get(when), value_ok)
    if set(ref.pins) != set(new.pins):
        fails.append(f"pins {sorted(ref.pins)} against {sorted(new.pins)}")
    if ref.pg_pins != new.pg_pins:
        fails.append(f"pg_pins {ref.pg_pins} against {new.pg_pins}")
    for p in sorted(set(ref.pins) & set(new.pins)):
        a, b = ref.pins[p], new.pins[p]
        if (a.direction, a.function) != (b.direction, b.function):
            fails.append(f"pin {p}: {a.direction} {a.function} against {b.direction} {b.function}")
        if a.clock != b.clock:
            fails.append(f"pin {p}: clock {a.clock} against {b.clock}")
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance", "intrinsic_capacitance",
                     "max_capacitance", "min_capacitance", "max_transition"):
            x, y = getattr(a, attr), getattr(b, attr)
            if x == 0 and y == 0:
                continue
            num(f"pin {p} {attr}", x, y, value_ok)
    if ref.ff != new.ff:
        fails.append(f"ff {ref.ff} against {new.ff}")
    for key, a, b in paired(ref.arcs, new.arcs, lambda x: (x.related, x.output, x.timing_type),
                            "arc", fails):
        if (a.index_1, a.index_2) != (b.index_1, b.index_2):
            fails.append(f"arc {key}: indices differ")
            continue
        if a.sense != b.sense:
            fails.append(f"arc {key}: timing_sense {a.sense} against {b.sense}")
        for t in liberty.TABLES:
            for i, s in enumerate(a.index_1):
                for j, c in enumerate(a.index_2):
                    num(f"{key[0]}->{key[1]} {t} at slew {s} ns, load {c} pF",
                        a.tables[t][i][j], b.tables[t][i][j], time_ok)
    fails += compare_constraints(ref.constraints, new.constraints)
    return fails


def paired(ref: list, new: list, key, what: str, fails: list[str]) -> list[tuple]:
    """(key, ref item, new item) for each key on both sides, in key order; a key
    given twice on a side, or on one side only, is added to `fails`."""
    ka, kb = {key(x): x for x in ref}, {key(x): x for x in new}
    if len(ka) != len(ref) or len(kb) != len(new):
        fails.append(f"a {what} given twice")
    if set(ka) != set(kb):
        fails.append(f"{what}s {sorted(ka)} against {sorted(kb)}")
    return [(k, ka[k], kb[k]) for k in sorted(set(ka) & set(kb))]


def compare_constraints(ref: list[liberty.Constraint], new: list[liberty.Constraint]) -> list[str]:
    """Every entry of every setup, hold and pulse-width table (times: time_ok),
    and any check that one side has and the other lacks."""
    fails: list[str] = []
    for key, a, b in paired(ref, new, lambda k: (k.pin, k.related, k.timing_type),
                            "timing check", fails):
        if (a.index_1, a.index_2) != (b.index_1, b.index_2):
            fails.append(f"{key}: indices differ")
            continue
        for t in liberty.CONSTRAINT_TABLES:
            ra, rb = a.tables.get(t), b.tables.get(t)
            if ra is None or rb is None:
                fails.append(f"{key} {t}: {ra is not None} against {rb is not None}")
                continue
            for i, (row_a, row_b) in enumerate(zip(ra, rb)):
                for j, (x, y) in enumerate(zip(row_a, row_b)):
                    if not time_ok(x, y):
                        fails.append(f"{key[0]} {key[2]} ({key[1]}) {t} [{i}][{j}]: "
                                     f"committed {x:.6g}, regenerated {y:.6g}")
            if [len(r) for r in ra] != [len(r) for r in rb]:
                fails.append(f"{key} {t}: shapes differ")
    return fails


def check_regenerated(committed: Path, regenerated: Path, cell: str) -> None:
    """Raise LibertyCheckFailed unless each committed figure lies within the
    limits of the regenerated one (a missing or garbled file raises LibertyError)."""
    fails = compare_views(liberty.read_cell(committed, cell), liberty.read_cell(regenerated, cell))
    if fails:
        raise LibertyCheckFailed(f"{committed} against {regenerated}: {len(fails)} differences: "
                                 + "; ".join(fails[:8]))


def arc_limit(table: float) -> float:
    """How far (ns) a figure may lie from its table entry (ARC_REL, ARC_ABS_NS)."""
    return time_limit(table, ARC_REL, ARC_ABS_NS)


def arc_ok(table: float, simulated: float) -> bool:
    """An independently simulated arc figure against its table entry."""
    return time_ok(table, simulated, ARC_REL, ARC_ABS_NS)


# one specify path: `(A => Y) = (r, f);` or `(posedge CLK => (Q +: A)) = (r, f);`
_SPECIFY_LINE = re.compile(
    r"\s*\((?:\s*(\w+)\s*=>\s*(\w+)|\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*\+:\s*\w+\s*\))\s*\)"
    r"\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;\s*")


def _module_body(text: str, cell: str) -> str:
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\b(.*?)\bendmodule\b", text, re.S)
    if m is None:
        raise kit.MissingInput(f"no module {cell} in the Verilog model")
    return m.group(1)


def _as_written(model_value: float, liberty_value: float) -> bool:
    """A model figure equals the Liberty's rounded to SPECIFY_DIGITS."""
    return abs(model_value - round(liberty_value, SPECIFY_DIGITS)) <= 0.5 * 10 ** -SPECIFY_DIGITS


def specify_delays(text: str, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(input, output): (rise, fall)} of the specify block of `module cell`."""
    sp = re.search(r"\bspecify\b(.*?)\bendspecify\b", _module_body(text, cell), re.S)
    if sp is None:
        raise kit.MissingInput(f"module {cell} has no specify block")
    out = {}
    for line in sp.group(1).strip().splitlines():
        pm = _SPECIFY_LINE.fullmatch(line)
        if pm is None:
            raise kit.MissingInput(f"unparsed specify line {line.strip()!r}")
        # an edge path is keyed ("posedge <clock>", output), as liberty.reference_delays
        # keys a rising_edge arc
        inp, outp = (pm.group(1), pm.group(2)) if pm.group(1) else (f"posedge {pm.group(3)}", pm.group(4))
        out[(inp, outp)] = (float(pm.group(5)), float(pm.group(6)))
    if not out:
        raise kit.MissingInput(f"module {cell}: empty specify block")
    return out


def check_specify(model: Path, lib: Path, cell: str) -> dict:
    """Raise LibertyCheckFailed unless the model's specify delays equal the
    Liberty reference delays (liberty.reference_delays) to SPECIFY_DIGITS."""
    model = Path(model)
    if not model.is_file():
        raise kit.MissingInput(f"Verilog model missing: {model}")
    got = specify_delays(model.read_text(), cell)
    want = liberty.reference_delays(lib, cell)
    fails = []
    if set(got) != set(want):
        fails.append(f"arcs {sorted(got)} in the model, {sorted(want)} in {lib}")
    for k in sorted(set(got) & set(want)):
        for edge, g, w in zip(("rise", "fall"), got[k], want[k]):
            if not _as_written(g, w):
                fails.append(f"{k[0]}->{k[1]} {edge}: model {g}, Liberty {w}")
    if fails:
        raise LibertyCheckFailed(f"{model} against {lib}: " + "; ".join(fails))
    return got


# one window parameter of a clocked cell's model: `parameter real SETUP_RISE = 0.3911;`
_WINDOW_LINE = re.compile(r"\s*parameter\s+real\s+(\w+)\s*=\s*([-0-9.eE+]+)\s*;\s*")


def model_window(text: str, cell: str) -> dict[str, tuple[float, float]]:
    """{"rise": (setup, hold), "fall": (setup, hold)} of the capture-window
    parameters (views.verilog.WINDOW_PARAMETERS) of `module cell`; a parameter
    missing, given twice or unparsed raises MissingInput."""
    from ..views import verilog
    got: dict[str, float] = {}
    for line in _module_body(text, cell).splitlines():
        if not re.match(r"\s*parameter\b", line):
            continue
        pm = _WINDOW_LINE.fullmatch(line)
        if pm is None or pm.group(1) in got:
            raise kit.MissingInput(f"module {cell}: unparsed or repeated parameter {line.strip()!r}")
        got[pm.group(1)] = float(pm.group(2))
    wanted = {n for pair in verilog.WINDOW_PARAMETERS.values() for n in pair}
    if set(got) != wanted:
        raise kit.MissingInput(f"module {cell}: window parameters {sorted(got)}, wanted {sorted(wanted)}")
    return {edge: (got[s], got[h]) for edge, (s, h) in verilog.WINDOW_PARAMETERS.items()}


def check_window(model: Path, lib: Path, cell: str) -> dict[str, tuple[float, float]]:
    """Raise LibertyCheckFailed unless a clocked cell's model window equals the
    Liberty's setup and hold entries (liberty.capture_window) to SPECIFY_DIGITS."""
    from ..cells import get
    from ..views import verilog
    model = Path(model)
    if not model.is_file():
        raise kit.MissingInput(f"Verilog model missing: {model}")
    clk, data, _q = verilog.CLOCKED[get(cell).family]
    got = model_window(model.read_text(), cell)
    want = liberty.capture_window(lib, cell, data, clk)
    fails = [f"{data} {edge} {what}: model {g}, Liberty {w}"
             for edge in ("rise", "fall")
             for what, g, w in zip(("setup", "hold"), got[edge], want[edge])
             if not _as_written(g, w)]
    if fails:
        raise LibertyCheckFailed(f"{model} against {lib}: " + "; ".join(fails))
    return got
