"""Liberty view: a writer for characterised cells, a small parser, and a reader
that returns the figures of one cell (tables, pin capacitances, leakage).

Units follow the kit's sg13g2_stdcell Liberty: ns, pF, pW, V.  Slews are
20-80% of the supply, delays 50%-50%.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import MissingInput

TEMPLATE = "irt_delay_{n}x{m}"
INTRINSIC_ATTR = "irt_intrinsic_capacitance"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The table point whose delays go into the Verilog specify block: the second
# entry of each index of the cell's grid (input slew 0.0966 ns; load 0.0234 pF
# at drive 1, 0.0468 pF at drive 2), the same point as the bias sweep in
# docs/irt_dly_1.md and docs/irt_dly_2.md.
REFERENCE_INDEX = (1, 1)
# The setup and hold entry that goes into a clocked cell's Verilog model (its
# capture window): the first entry of both indices, the fastest data and clock
# edges of the grid (0.0186 ns each for irt_tdctap_1).
WINDOW_INDEX = (0, 0)


class LibertyError(MissingInput):
    """A Liberty file is missing, does not parse, or lacks an expected entry."""


# --------------------------------------------------------------------------- model
@dataclass
class Arc:
    related: str
    output: str
    sense: str | None                           # positive_unate, ...; None: not written
    index_1: tuple[float, ...]                  # input slew (ns)
    index_2: tuple[float, ...]                  # output load (pF)
    tables: dict[str, list[list[float]]]        # name -> [index_1][index_2]
    timing_type: str = "combinational"          # or rising_edge


@dataclass
class Constraint:
    """A timing check on `pin` related to `related`: setup_rising, hold_rising
    (index_1 the pin's slew, index_2 the related pin's slew) or min_pulse_width
    (index_1 the pin's slew, index_2 None: one row)."""
    pin: str
    related: str
    timing_type: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None
    tables: dict[str, list[list[float]]]        # rise_constraint / fall_constraint


@dataclass
class Flop:
    """The cell's ff group."""
    iq: str
    iqn: str
    clocked_on: str
    next_state: str


@dataclass
class PinView:
    name: str
    direction: str
    capacitance: float
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    # Output pins: the cell's own capacitance at the pin.  The tables already
    # contain it, and OpenSTA adds an output pin's `capacitance` to the load it
    # drives, so it is written under INTRINSIC_ATTR with `capacitance : 0`.
    intrinsic_capacitance: float | None = None
    clock: bool = False


@dataclass
class CellView:
    name: str
    area: float
    leakage: dict[str, float]                   # when -> pW
    cell_leakage: float
    pins: dict[str, PinView]
    arcs: list[Arc]
    pg_pins: dict[str, str] = field(default_factory=dict)   # name -> pg_type
    ff: Flop | None = None
    constraints: list[Constraint] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)          # written as comments, not read


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
EDGE_TYPES = ("rising_edge",)


@dataclass
class LibraryInfo:
    name: str
    vdd: float
    temperature: float
    comment: str


# --------------------------------------------------------------------------- writer
def _f(v: float) -> str:
    return f"{v:.6g}"


def _area(v: float) -> str:
    """Cell area in um2 to 4 decimals: a width of whole 0.48 um sites times 3.78 um
    has no more (6 significant digits would round irt_rbias's 185.0688)."""
    return f"{v:.4f}".rstrip("0").rstrip(".")


def _row(vals) -> str:
    return '"' + ", ".join(_f(v) for v in vals) + '"'


def _constraint_template(k: tuple) -> str:
    i1, i2 = k
    return f"irt_mpw_{len(i1)}" if i2 is None else f"irt_constraint_{len(i1)}x{len(i2)}"


def library_text(info: LibraryInfo, cells: list[CellView]) -> str:
    idx = {(a.index_1, a.index_2) for c in cells for a in c.arcs}
    templates = {k: TEMPLATE.format(n=len(k[0]), m=len(k[1])) + (f"_{i}" if i else "")
                 for i, k in enumerate(sorted(idx))}
    cidx = {(k.index_1, k.index_2) for c in cells for k in c.constraints}
    ctemplates: dict[tuple, str] = {}
    for k in sorted(cidx, key=lambda k: (k[1] is None, k)):
        name, n = _constraint_template(k), 0
        while name in ctemplates.values():
            n += 1
            name = f"{_constraint_template(k)}_{n}"
        ctemplates[k] = name
    L = [f"library ({info.name}) {{",
         f'  comment : "{info.comment}";',
         "  delay_model : table_lookup;",
         f"  define ({INTRINSIC_ATTR}, pin, float);",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  input_threshold_pct_fall : 50;",
         "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;",
         f"  nom_temperature : {_f(info.temperature)};",
         f"  nom_voltage : {_f(info.vdd)};",
         f"  voltage_map (VDD, {_f(info.vdd)});",
         "  voltage_map (VSS, 0);",
         f"  operating_conditions ({info.name}) {{",
         "    process : 1;",
         f"    temperature : {_f(info.temperature)};",
         f"    voltage : {_f(info.vdd)};",
         "  }",
         f"  default_operating_conditions : {info.name};"]
    for (i1, i2), name in templates.items():
        L += [f"  lu_table_template ({name}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({_row(i1)});",
              f"    index_2 ({_row(i2)});",
              "  }"]
    for (i1, i2), name in ctemplates.items():
        L += [f"  lu_table_template ({name}) {{",
              "    variable_1 : constrained_pin_transition;"]
        if i2 is not None:
            L.append("    variable_2 : related_pin_transition;")
        L.append(f"    index_1 ({_row(i1)});")
        if i2 is not None:
            L.append(f"    index_2 ({_row(i2)});")
        L.append("  }")
    for c in cells:
        L += [f"  cell ({c.name}) {{",
              f"    area : {_area(c.area)};",
              f"    cell_leakage_power : {_f(c.cell_leakage)};"]
        for when, v in c.leakage.items():
            L += ["    leakage_power () {",
                  f"      value : {_f(v)};",
                  f'      when : "{when}";',
                  "      related_pg_pin : VDD;",
                  "    }"]
        L += [f"    /* {n} */" for n in c.notes]
        if c.ff is not None:
            L += [f"    ff ({c.ff.iq}, {c.ff.iqn}) {{",
                  f'      clocked_on : "{c.ff.clocked_on}";',
                  f'      next_state : "{c.ff.next_state}";',
                  "    }"]
        for pg, kind in c.pg_pins.items():
            L += [f"    pg_pin ({pg}) {{",
                  f"      voltage_name : {pg};",
                  f"      pg_type : {kind};",
                  "    }"]
        for p in c.pins.values():
            if p.intrinsic_capacitance is not None:
                L.append(f"    /* {p.name}: {INTRINSIC_ATTR} is the cell's own capacitance at the "
                         "pin, included in the tables; not added to the load */")
            L += [f"    pin ({p.name}) {{",
                  f"      direction : {p.direction};",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {_f(p.capacitance)};"]
            if p.clock:
                L.append("      clock : true;")
            for attr in ("rise_capacitance", "fall_capacitance", "max_transition",
                         "max_capacitance", "min_capacitance", "intrinsic_capacitance"):
                v = getattr(p, attr)
                if v is not None:
                    key = INTRINSIC_ATTR if attr == "intrinsic_capacitance" else attr
                    L.append(f"      {key} : {_f(v)};")
            if p.function is not None:
                L.append(f'      function : "{p.function}";')
            for a in c.arcs:
                if a.output != p.name:
                    continue
                L += ["      timing () {",
                      f'        related_pin : "{a.related}";']
                if a.sense is not None:
                    L.append(f"        timing_sense : {a.sense};")
                L.append(f"        timing_type : {a.timing_type};")
                for t in TABLES:
                    rows = a.tables[t]
                    L += [f"        {t} ({templates[(a.index_1, a.index_2)]}) {{",
                          f"          index_1 ({_row(a.index_1)});",
                          f"          index_2 ({_row(a.index_2)});",
                          "          values ( \\"]
                    L += [f"            {_row(r)}" + (", \\" if k < len(rows) - 1 else " \\")
                          for k, r in enumerate(rows)]
                    L += ["          );", "        }"]
                L.append("      }")
            for k in c.constraints:
                if k.pin != p.name:
                    continue
                L += ["      timing () {",
                      f'        related_pin : "{k.related}";',
                      f"        timing_type : {k.timing_type};"]
                for t in CONSTRAINT_TABLES:
                    rows = k.tables[t]
                    L += [f"        {t} ({ctemplates[(k.index_1, k.index_2)]}) {{",
                          f"          index_1 ({_row(k.index_1)});"]
                    if k.index_2 is not None:
                        L.append(f"          index_2 ({_row(k.index_2)});")
                    L.append("          values ( \\")
                    L += [f"            {_row(r)}" + (", \\" if n < len(rows) - 1 else " \\")
                          for n, r in enumerate(rows)]
                    L += ["          );", "        }"]
                L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def write(path: Path, info: LibraryInfo, cells: list[CellView]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(info, cells))
    return path


# --------------------------------------------------------------------------- parser
@dataclass
class Attr:
    name: str
    value: str | None = None                # simple attribute
    args: list[str] | None = None           # complex attribute


@dataclass
class Group:
    kind: str
    args: list[str]
    items: list = field(default_factory=list)

    def groups(self, kind: str) -> list["Group"]:
        return [g for g in self.items if isinstance(g, Group) and g.kind == kind]

    def attr(self, name: str) -> Attr | None:
        found = [a for a in self.items if isinstance(a, Attr) and a.name == name]
        if len(found) > 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {name} given {len(found)} times")
        return found[0] if found else None

    def simple(self, name: str, required: bool = True) -> str | None:
        a = self.attr(name)
        if a is None or a.value is None:
            if required:
                raise LibertyError(f"{self.kind} ({', '.join(self.args)}): no {name}")
            return None
        return a.value

    def number(self, name: str, required: bool = True) -> float | None:
        v = self.simple(name, required)
        return None if v is None else _float(v, f"{self.kind} {name}")


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str) -> list[str]:
    text = text.replace("\\\r\n", " ").replace("\\\n", " ")
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            line = text.count("\n", 0, pos) + 1
            raise LibertyError(f"unparsed Liberty text at line {line}: {text[pos:pos + 30]!r}")
        tok = m.group(0)
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok.startswith("//"):
            continue
        out.append(tok)
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text: str) -> Group:
    """The top library group of a Liberty text; any syntax error raises LibertyError."""
    toks = _tokens(text)
    pos = 0

    def expect(t: str) -> None:
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"Liberty syntax: expected {t!r}, found {got!r}")
        pos += 1

    def ident() -> str:
        nonlocal pos
        if pos >= len(toks) or toks[pos] in "(){}:;,":
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"Liberty syntax: expected a name, found {got!r}")
        pos += 1
        return toks[pos - 1]

    def args() -> list[str]:
        nonlocal pos
        expect("(")
        out = []
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] == ",":
                pos += 1
                continue
            if toks[pos] in "(){}:;":
                raise LibertyError(f"Liberty syntax: {toks[pos]!r} inside an argument list")
            out.append(_unquote(toks[pos]))
            pos += 1
        expect(")")
        return out

    def body(g: Group) -> None:
        nonlocal pos
        expect("{")
        while pos < len(toks) and toks[pos] != "}":
            name = ident()
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                if pos >= len(toks) or toks[pos] in "(){}:;,":
                    raise LibertyError(f"Liberty syntax: no value for {name}")
                g.items.append(Attr(name, value=_unquote(toks[pos])))
                pos += 1
                expect(";")
            else:
                a = args()
                if pos < len(toks) and toks[pos] == "{":
                    sub = Group(name, a)
                    body(sub)
                    g.items.append(sub)
                else:
                    expect(";")
                    g.items.append(Attr(name, args=a))
        expect("}")

    kind = ident()
    if kind != "library":
        raise LibertyError(f"Liberty text starts with {kind!r}, not library")
    top = Group(kind, args())
    body(top)
    if pos != len(toks):
        raise LibertyError(f"Liberty text continues after the library group: {toks[pos]!r}")
    return top


# --------------------------------------------------------------------------- reader
def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError as e:
        raise LibertyError(f"{where}: not a number: {text!r}") from e


def _floats(text: str, where: str) -> list[float]:
    return [_float(x.strip(), where) for x in text.split(",")]


def _index(g: Group, name: str, where: str) -> tuple[float, ...]:
    a = g.attr(name)
    if a is None or a.args is None or len(a.args) != 1:
        raise LibertyError(f"{where}: no {name}")
    vals = _floats(a.args[0], f"{where} {name}")
    if any(b <= x for x, b in zip(vals, vals[1:])):
        raise LibertyError(f"{where}: {name} not increasing: {vals}")
    return tuple(vals)


def _table(g: Group, where: str) -> tuple[tuple[float, ...], tuple[float, ...], list[list[float]]]:
    i1 = _index(g, "index_1", where)
    i2 = _index(g, "index_2", where)
    a = g.attr("values")
    if a is None or a.args is None:
        raise LibertyError(f"{where}: no values")
    rows = [_floats(r, f"{where} values") for r in a.args]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{where}: values are {[len(r) for r in rows]} for a "
                           f"{len(i1)}x{len(i2)} index")
    return i1, i2, rows


def _table_1d(g: Group, where: str) -> tuple[tuple[float, ...], list[list[float]]]:
    """A table over index_1 only: one row of values."""
    if g.attr("index_2") is not None:
        raise LibertyError(f"{where}: index_2 in a one-index table")
    i1 = _index(g, "index_1", where)
    a = g.attr("values")
    if a is None or a.args is None:
        raise LibertyError(f"{where}: no values")
    rows = [_floats(r, f"{where} values") for r in a.args]
    if len(rows) != 1 or len(rows[0]) != len(i1):
        raise LibertyError(f"{where}: values are {[len(r) for r in rows]} for a {len(i1)} index")
    return i1, rows


def _constraint(t: Group, pin: str, where: str) -> Constraint:
    kind = t.simple("timing_type")
    tables, idx = {}, None
    for name in CONSTRAINT_TABLES:
        tg = t.groups(name)
        if len(tg) != 1:
            raise LibertyError(f"{where}: {len(tg)} {name} tables")
        if kind == "min_pulse_width":
            i1, rows = _table_1d(tg[0], f"{where} {name}")
            i2 = None
        else:
            i1, i2, rows = _table(tg[0], f"{where} {name}")
        if idx is not None and idx != (i1, i2):
            raise LibertyError(f"{where}: {name} has other indices")
        idx = (i1, i2)
        tables[name] = rows
    return Constraint(pin, t.simple("related_pin"), kind, idx[0], idx[1], tables)


def read_library(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    return parse(path.read_text())


def read_cell(path: Path, cell: str) -> CellView:
    """Figures of `cell` from a Liberty file; a missing or malformed entry raises."""
    lib = read_library(path)
    found = [g for g in lib.groups("cell") if g.args == [cell]]
    if len(found) != 1:
        raise LibertyError(f"{path}: {len(found)} cell groups named {cell}")
    g = found[0]
    leak = {}
    for lp in g.groups("leakage_power"):
        when = lp.simple("when")
        if when in leak:
            raise LibertyError(f"{path}: leakage_power when {when} twice")
        leak[when] = lp.number("value")
    pins, arcs, pg, cons = {}, [], {}, []
    for pp in g.groups("pg_pin"):
        pg[pp.args[0]] = pp.simple("pg_type")
    ffs = g.groups("ff")
    if len(ffs) > 1:
        raise LibertyError(f"{path}: {cell}: {len(ffs)} ff groups")
    ff = None
    if ffs:
        if len(ffs[0].args) != 2:
            raise LibertyError(f"{path}: {cell}: ff group with arguments {ffs[0].args}")
        ff = Flop(ffs[0].args[0], ffs[0].args[1], ffs[0].simple("clocked_on"),
                  ffs[0].simple("next_state"))
    for p in g.groups("pin"):
        if len(p.args) != 1:
            raise LibertyError(f"{path}: pin group with arguments {p.args}")
        name = p.args[0]
        pins[name] = PinView(name, p.simple("direction"), p.number("capacitance"),
                             p.number("rise_capacitance", False), p.number("fall_capacitance", False),
                             p.simple("function", False), p.number("max_transition", False),
                             p.number("max_capacitance", False), p.number("min_capacitance", False),
                             p.number(INTRINSIC_ATTR, False))
        clock = p.simple("clock", False)
        if clock not in (None, "true", "false"):
            raise LibertyError(f"{path}: {cell} pin {name}: clock : {clock}")
        pins[name].clock = clock == "true"
        for t in p.groups("timing"):
            where = f"{cell} pin {name} timing"
            ttype = t.simple("timing_type", False) or "combinational"
            if ttype in CONSTRAINT_TYPES:
                cons.append(_constraint(t, name, f"{path}: {where} {ttype}"))
                continue
            if ttype not in ("combinational",) + EDGE_TYPES:
                raise LibertyError(f"{path}: {where}: timing_type {ttype} is not read")
            tables, idx = {}, None
            for kind in TABLES:
                tg = t.groups(kind)
                if len(tg) != 1:
                    raise LibertyError(f"{path}: {where}: {len(tg)} {kind} tables")
                i1, i2, rows = _table(tg[0], f"{where} {kind}")
                if idx is not None and idx != (i1, i2):
                    raise LibertyError(f"{path}: {where}: {kind} has other indices")
                idx = (i1, i2)
                tables[kind] = rows
            sense = t.simple("timing_sense", ttype == "combinational")
            arcs.append(Arc(t.simple("related_pin"), name, sense, idx[0], idx[1], tables, ttype))
    return CellView(cell, g.number("area"), leak, g.number("cell_leakage_power"), pins, arcs, pg,
                    ff, cons)


def reference_delays(lib: Path, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(input, output): (cell_rise, cell_fall)} in ns at the entry
    REFERENCE_INDEX of each delay arc's indices (combinational, and a clock's
    rising_edge arc keyed ("posedge <clock>", output)), read from a Liberty file
    (the Verilog specify delays)."""
    view = read_cell(lib, cell)
    comb = [a for a in view.arcs if a.timing_type == "combinational"]
    if not comb:
        raise LibertyError(f"{lib}: {cell} has no combinational timing arcs")
    i, j = REFERENCE_INDEX
    out = {}
    for a in comb + [a for a in view.arcs if a.timing_type in EDGE_TYPES]:
        if len(a.index_1) <= i or len(a.index_2) <= j:
            raise LibertyError(f"{lib}: {cell} {a.related}->{a.output}: no reference entry "
                               f"{REFERENCE_INDEX} in an index of {len(a.index_1)} x "
                               f"{len(a.index_2)}")
        key = (a.related if a.timing_type == "combinational" else f"posedge {a.related}", a.output)
        out[key] = (a.tables["cell_rise"][i][j], a.tables["cell_fall"][i][j])
    return out


def capture_window(lib: Path, cell: str, data: str, clock: str) -> dict[str, tuple[float, float]]:
    """{"rise": (setup, hold), "fall": (setup, hold)} in ns of `data` against
    the rising edge of `clock` at the entry WINDOW_INDEX of the setup_rising and
    hold_rising tables (rise_constraint for a rising data edge, fall_constraint
    for a falling one), read from a Liberty file (the Verilog model's window)."""
    view = read_cell(lib, cell)
    i, j = WINDOW_INDEX
    found = {}
    for c in view.constraints:
        if (c.pin, c.related) != (data, clock) or c.timing_type not in ("setup_rising", "hold_rising"):
            continue
        if c.timing_type in found:
            raise LibertyError(f"{lib}: {cell}: {c.timing_type} on {data} given twice")
        if c.index_2 is None or len(c.index_1) <= i or len(c.index_2) <= j:
            raise LibertyError(f"{lib}: {cell} {c.timing_type} on {data}: no entry {WINDOW_INDEX}")
        found[c.timing_type] = {edge: c.tables[f"{edge}_constraint"][i][j] for edge in ("rise", "fall")}
    if set(found) != {"setup_rising", "hold_rising"}:
        raise LibertyError(f"{lib}: {cell}: setup_rising and hold_rising on {data} against {clock} "
                           f"wanted, found {sorted(found)}")
    return {edge: (found["setup_rising"][edge], found["hold_rising"][edge]) for edge in ("rise", "fall")}
