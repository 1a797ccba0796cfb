"""A clocked cell's Verilog model (build/<cell>.v, written by `irtick build`)
against its extracted netlist when the data input moves near the sampling edge
of the clock, at tt and ss, nominal bias: the case c-tap-model
(tests/fixtures/c-tap-model/, copied unchanged) and trials of our own just
outside the capture window that the model takes from the Liberty.

The cell runs in a deck written here (PWL sources after the case's
stimulus.txt, one copy of the cell per trial, `meas find at` on Q) with the
tests' own runner; the model runs under iverilog with the case's own testbench
(the ten trials) or a testbench written here in the case's form (the other
trials).  Each trial: Q first stores the old value (CLK high from 3 to 5 ns),
then A makes its edges OFFSET ns before the sampling edge at 10 ns (50 %
points, edges of 0.0186 ns 20-80 %), and Q is read at 12 ns: 1 above 90 % of
VDD, 0 below 10 %, X between.

Trials of our own, for each corner's Liberty window (liberty.capture_window,
tt and ss), MARGIN_NS past each end for each edge of A: the model with that
window (the built model at tt; its parameters set to the ss file's figures at
ss) must store what the cell stores.  The built model (tt's window) must also
agree at ss outside the union of both corners' windows, and on two trials of
two A edges (an edge before the setup limit, then one after the hold limit).

Listed misses (strict xfail, UNMET.md): the built model, whose window is tt's,
at ss just after ss's hold limit, where tt's window gives the new value or x
and the cell at ss keeps the old value.
"""
from __future__ import annotations

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

import indep_ngspice
from conftest import ROOT, patched_source
from seq_indep import _ports
from test_char_shared import committed_lib, extracted_netlist, run_in_copy, shared

from irtick import cells, paths
from irtick.char import functional, libcheck
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.kit import MissingInput
from irtick.views import liberty, verilog

CASE_DIR = ROOT / "tests" / "fixtures" / "c-tap-model"
CASE_CELL = "irt_tdctap_1"
CLOCKED_CELLS = tuple(n for f in sorted(verilog.CLOCKED) for n in cells.of_family(f))
CORNER_NAMES = ("tt", "ss")

# The case's conditions (stimulus.txt), written here again.
RAMP_NS = 0.031                 # 0-100 %: 0.0186 ns 20-80 %
STORE_OLD_NS = (3.0, 5.0)       # CLK high, storing the old value
SAMPLE_NS = 10.0                # the sampling edge (50 %)
READ_NS = 12.0                  # Q read
Q_LOAD_PF, Y_LOAD_PF = 0.0234, 0.001
# The case's apertures (setup, hold) in ns, rounded to 1 ps as the case prints
# them: rise, fall at tt and at ss.
CASE_WINDOWS = {"tt": {"rise": (0.391, -0.324), "fall": (0.131, -0.114)},
                "ss": {"rise": (0.478, -0.380), "fall": (0.201, -0.175)}}
CASE_ROUNDING_NS = 0.0006
# How far the hold of a falling A moved later with the whole-phase rule (at the
# first entry, tt: 0.114 to 0.1085 ns; ss: 0.175 to 0.1644 ns before CLK).
FALL_HOLD_MOVED_NS = 0.015
# Past each end of a window: the window is the Liberty's bisection (to 0.15 ps)
# on the same netlist, rounded to 0.1 ps in the model; the offsets are rounded
# to 1 ps; 10 ps clears both.
MARGIN_NS = 0.010
# Two edges of A: the first before the setup limit, the second after the hold
# limit at both corners (ns before the sampling edge).
TWO_EDGES = ((0.6, 0.05),)
LISTED_MISSES = ("gap-rise", "gap-fall")
# ngspice's longest time step; the PWL corners are breakpoints, so every edge
# starts on time (a run at 5 ps gave the same Q at every trial).
MAX_STEP_PS = 20


@dataclass(frozen=True)
class Trial:
    """A's edges, earliest first: (rising?, ns before the sampling edge)."""
    edges: tuple[tuple[bool, float], ...]

    @property
    def key(self) -> str:
        return " ".join(f"{'rise' if r else 'fall'} {o:.3f}" for r, o in self.edges)

    @property
    def old(self) -> str:
        return "0" if self.edges[0][0] else "1"


def one(rising: bool, offset: float) -> Trial:
    return Trial(((rising, round(offset, 3)),))


# --------------------------------------------------------------------------- the case's table
def case_table() -> list[tuple[Trial, str, str]]:
    """(trial, ngspice Q, the old model's Q) of each row of stimulus.txt."""
    path = CASE_DIR / "stimulus.txt"
    if not path.is_file():
        raise MissingInput(f"case file missing: {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("| rise") and not line.startswith("| fall"):
            continue
        m = re.fullmatch(r"\| (rise|fall) \| (\d+\.\d\d) \| ([01X]) \| ([01X]) \|", line.strip())
        if m is None:
            raise MissingInput(f"unparsed row of {path}: {line!r}")
        rows.append((one(m.group(1) == "rise", float(m.group(2))), m.group(3), m.group(4)))
    if len(rows) != 10 or len({t.key for t, _s, _m in rows}) != 10:
        raise MissingInput(f"{path}: ten distinct trials wanted, {len(rows)} rows read")
    return rows


def windows(cell: str) -> dict[str, verilog.Window]:
    clk, data, _q = verilog.CLOCKED[cells.get(cell).family]
    return {c: liberty.capture_window(committed_lib(c, cell=cell), cell, data, clk) for c in CORNER_NAMES}


def window_trials(w: verilog.Window) -> dict[str, Trial]:
    """MARGIN_NS before the setup limit and after the hold limit, each edge."""
    out = {}
    for edge, rising in (("rise", True), ("fall", False)):
        setup, hold = w[edge]
        out[f"setup-{edge}"] = one(rising, setup + MARGIN_NS)
        out[f"hold-{edge}"] = one(rising, -hold - MARGIN_NS)
    return out


def union_trials(ws: dict[str, verilog.Window]) -> dict[str, Trial]:
    """MARGIN_NS outside the union of the corners' windows, each edge."""
    out = {}
    for edge, rising in (("rise", True), ("fall", False)):
        out[f"union-setup-{edge}"] = one(rising, max(w[edge][0] for w in ws.values()) + MARGIN_NS)
        out[f"union-hold-{edge}"] = one(rising, min(-w[edge][1] for w in ws.values()) - MARGIN_NS)
    return out


def two_edge_trials() -> dict[str, Trial]:
    return {f"two-{'rise' if r else 'fall'}-{a}": Trial(((r, a), (not r, b)))
            for a, b in TWO_EDGES for r in (True, False)}


def gap_trials(ws: dict[str, verilog.Window]) -> dict[str, Trial]:
    """Just after ss's hold limit, where the built model has tt's window."""
    return {f"gap-{edge}": one(edge == "rise", -ws["ss"][edge][1] - MARGIN_NS) for edge in ("rise", "fall")}


def all_trials(cell: str) -> dict[str, Trial]:
    ws = windows(cell)
    out = {f"case {t.key}": t for t, _s, _m in case_table()} if cell == CASE_CELL else {}
    for c in CORNER_NAMES:
        out.update({f"{c}-{k}": t for k, t in window_trials(ws[c]).items()})
    out.update(union_trials(ws))
    out.update(two_edge_trials())
    out.update(gap_trials(ws))
    return out


# --------------------------------------------------------------------------- the cell, in ngspice
def _pwl(v_old: float, vdd: float, edges: list[tuple[float, bool]]) -> str:
    """A PWL of linear edges of RAMP_NS whose 50 % points are at the given times."""
    pts, level = [(0.0, v_old)], v_old
    for t, rising in edges:
        new = vdd if rising else 0.0
        pts += [(t - RAMP_NS / 2, level), (t + RAMP_NS / 2, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def cell_deck(netlist: Path, cell: str, corner: str, trials: dict[str, Trial]) -> tuple[str, list[str]]:
    c = CORNERS[corner]
    clk, data, q = verilog.CLOCKED[cells.get(cell).family]
    ports = _ports(netlist, cell)
    lo, hi = STORE_OLD_NS
    lines = [f"* tests: {cell} with {data} moving near the sampling edge, {corner}",
             f".lib cornerMOSlv.lib {c.model_section}", f".include {netlist}", f".temp {c.temp}",
             f"VSUP sup 0 {c.vdd}", f"VBN bn 0 {NOMINAL_BIAS}",
             f"VCLK clk 0 {_pwl(0.0, c.vdd, [(lo, True), (hi, False), (SAMPLE_NS, True)])}"]
    names, meas = [], []
    for n, (name, t) in enumerate(sorted(trials.items())):
        v_old = 0.0 if t.old == "0" else c.vdd
        lines.append(f"VA{n} a{n} 0 {_pwl(v_old, c.vdd, [(SAMPLE_NS - o, r) for r, o in t.edges])}")
        nets = {data: f"a{n}", clk: "clk", q: f"q{n}", "Y": f"y{n}", "BIAS": "bn", "VDD": "sup", "VSS": "0"}
        lines.append(f"X{n} " + " ".join(nets[p] for p in ports) + f" {cell}")
        lines += [f"CQ{n} q{n} 0 {Q_LOAD_PF}p", f"CY{n} y{n} 0 {Y_LOAD_PF}p"]
        meas.append(f"meas tran q{n} find v(q{n}) at={READ_NS}n")
        names.append(name)
    lines += [".control", f"tran 1p {READ_NS + 0.1}n 0 {MAX_STEP_PS}p", *meas,
              *[f'echo "QREAD {n} $&q{n}"' for n in range(len(names))], ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def bit(volts: float, vdd: float) -> str:
    return "1" if volts > 0.9 * vdd else "0" if volts < 0.1 * vdd else "X"


def run_cell(netlist: Path, cell: str, corner: str, trials: dict[str, Trial], work: Path) -> dict[str, float]:
    """Q at READ_NS of each trial; trials of the same edges share one copy."""
    unique = {t.key: t for t in trials.values()}
    deck, keys = cell_deck(netlist, cell, corner, unique)
    out = indep_ngspice.run(deck, work, "window")
    got = {}
    for line in out.splitlines():
        if line.startswith("QREAD"):
            f = line.split()
            if len(f) != 3 or not 0 <= int(f[1]) < len(keys) or keys[int(f[1])] in got:
                raise AssertionError(f"unparsed or repeated line {line!r}")
            got[keys[int(f[1])]] = float(f[2])
    if set(got) != set(keys):
        raise AssertionError(f"Q read for {len(got)} of {len(keys)} trials; see {work}")
    return {name: got[t.key] for name, t in trials.items()}


def cell_bits(cell: str) -> dict[str, dict[str, str]]:
    """{corner: {trial name: Q}} of the extracted cell, one run per corner."""
    def make(d: Path):
        net, trials = extracted_netlist(cell), all_trials(cell)
        with ThreadPoolExecutor(len(CORNER_NAMES)) as pool:
            volts = dict(zip(CORNER_NAMES, pool.map(
                lambda c: run_cell(net, cell, c, trials, d / c), CORNER_NAMES)))
        return {c: {k: bit(v, CORNERS[c].vdd) for k, v in volts[c].items()} for c in CORNER_NAMES}
    return shared(f"functional-window-{cell}", make)


# --------------------------------------------------------------------------- the model, in iverilog
def model_tb(model: Path, cell: str, trials: dict[str, Trial], window: verilog.Window | None) -> str:
    """The case's testbench form for any trials; `window` sets the model's
    window parameters (None: the built model's own)."""
    clk, data, q = verilog.CLOCKED[cells.get(cell).family]
    ins, outs = functional.model_ports(model.read_text(), cell)
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
             f"  {cell} dut(" + ", ".join(f".{p}({p})" for p in outs + ins) + ");"]
    if window is not None:
        lines += [f"  defparam dut.{name} = {value};"
                  for edge, names in verilog.WINDOW_PARAMETERS.items()
                  for name, value in zip(names, window[edge])]
    lines.append("  initial begin")
    lo, hi = STORE_OLD_NS
    others = "".join(f" {p} = 1;" for p in ins if p not in (clk, data))
    for name, t in sorted(trials.items()):
        lines.append(f"    {data} = {t.old}; {clk} = 0;{others}")
        lines.append(f"    #{lo} {clk} = 1; #{hi - lo} {clk} = 0;")
        now = hi
        for rising, offset in t.edges:
            at = SAMPLE_NS - offset
            lines.append(f"    #({at - now:.6f}) {data} = {1 if rising else 0};")
            now = at
        lines.append(f"    #({SAMPLE_NS - now:.6f}) {clk} = 1;")
        lines.append(f'    #{READ_NS - SAMPLE_NS} $display("TRIAL {name} Q=%b", {q});')
        lines.append(f"    #2 {clk} = 0; #5;")
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_model(model: Path, tb_text: str, work: Path) -> dict[str, str]:
    """{trial: Q} printed by the testbench ("TRIAL <name> Q=<v>"), run by the
    product's iverilog runner (functional.run_testbench); x and z read as X."""
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(tb_text)
    got = {}
    for line in functional.run_testbench(model, tb, work).splitlines():
        if not line.startswith("TRIAL"):
            continue
        m = re.fullmatch(r"TRIAL (.+) Q=([01xz])", line.strip())
        if m is None or m.group(1) in got:
            raise AssertionError(f"unparsed or repeated line {line!r}")
        got[m.group(1)] = m.group(2).upper().replace("Z", "X")
    return got


def case_model_bits(model: Path, work: Path) -> dict[str, str]:
    """The case's own testbench on `model`, keyed by the case's trial keys."""
    got = run_model(model, (CASE_DIR / "tb_tap_offsets.v").read_text(), work)
    out = {}
    for k, v in got.items():
        edge, offset = k.split()
        out[one(edge == "rise", float(offset)).key] = v
    if len(out) != 10:
        raise AssertionError(f"the case's testbench printed {len(out)} trials, ten wanted")
    return out


def _built_model(cell: str) -> Path:
    return paths.BUILD / f"{cell}.v"


# --------------------------------------------------------------------------- tests: the case
@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_case_cell_table_is_reproduced(corner):
    got = cell_bits(CASE_CELL)[corner]
    for t, spice_q, _old_model_q in case_table():
        assert got[f"case {t.key}"] == spice_q, t.key


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_case_model_equals_cell_at_every_trial(tmp_path, corner):
    cell = cell_bits(CASE_CELL)[corner]
    model = case_model_bits(_built_model(CASE_CELL), tmp_path)
    diffs = {k: (cell[f"case {k}"], q) for k, q in model.items() if cell[f"case {k}"] != q}
    assert not diffs, f"{corner}: (cell, model) differ at {diffs}"


def test_case_table_shows_the_old_model_differs():
    """The case's old model column differs from its ngspice column at five
    trials, both edges: the comparison can tell the old model apart."""
    rows = case_table()
    diff = [t for t, s, m in rows if s != m]
    assert len(diff) == 5 and {t.edges[0][0] for t in diff} == {True, False}


def test_case_windows_are_the_committed_liberty():
    """The case's windows are those of the Liberty it was filed against.  Since
    then the hold of a falling A is judged over the whole clock phase, from
    each value stored before the edge (src/irtick/char/seqchar.py), and came
    out later, by FALL_HOLD_MOVED_NS at most; every other end is the case's."""
    ws = windows(CASE_CELL)
    for c in CORNER_NAMES:
        for edge in ("rise", "fall"):
            (setup, hold), (case_setup, case_hold) = ws[c][edge], CASE_WINDOWS[c][edge]
            assert abs(setup - case_setup) <= CASE_ROUNDING_NS, (c, edge)
            if edge == "rise":
                assert abs(hold - case_hold) <= CASE_ROUNDING_NS, (c, edge)
            else:
                assert case_hold + CASE_ROUNDING_NS < hold <= case_hold + FALL_HOLD_MOVED_NS, (c, hold)


def test_garbled_or_missing_case_fails(tmp_path, monkeypatch):
    me = sys.modules[__name__]
    bad = tmp_path / "case"
    bad.mkdir()
    text = (CASE_DIR / "stimulus.txt").read_text()
    (bad / "stimulus.txt").write_text(text.replace("| rise | 0.20 | 0 | 1 |", "| rise | 0.20 | 0 | 1"))
    monkeypatch.setattr(me, "CASE_DIR", bad)
    with pytest.raises(MissingInput):
        me.case_table()
    (bad / "stimulus.txt").write_text(text.replace("| fall | 0.05 | 1 | 0 |\n", ""))
    with pytest.raises(MissingInput):
        me.case_table()
    (bad / "stimulus.txt").unlink()
    with pytest.raises(MissingInput):
        me.case_table()


# --------------------------------------------------------------------------- tests: trials of our own
@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_model_with_the_corners_window_equals_cell_just_outside_it(tmp_path, cell, corner):
    ws = windows(cell)
    trials = {f"{corner}-{k}": t for k, t in window_trials(ws[corner]).items()}
    trials.update(two_edge_trials())
    # the built model carries tt's window; at ss its parameters take the ss file's
    model = run_model(_built_model(cell), model_tb(_built_model(cell), cell, trials,
                                                   None if corner == "tt" else ws[corner]), tmp_path)
    got = cell_bits(cell)[corner]
    diffs = {k: (got[k], model[k]) for k in trials if got[k] != model[k]}
    assert not diffs, f"{corner}: (cell, model) differ at {diffs}"
    # each trial stores what its side of the window says: the old value after
    # the hold limit, the new one before the setup limit, and of two edges the first
    for k, t in trials.items():
        new = "1" if t.edges[0][0] else "0"
        assert got[k] == (t.old if k.startswith(f"{corner}-hold") else new), k


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_built_model_equals_cell_outside_both_windows(tmp_path, cell, corner):
    trials = union_trials(windows(cell))
    model = run_model(_built_model(cell), model_tb(_built_model(cell), cell, trials, None), tmp_path)
    got = cell_bits(cell)[corner]
    diffs = {k: (got[k], model[k]) for k in trials if got[k] != model[k]}
    assert not diffs, f"{corner}: (cell, model) differ at {diffs}"


@pytest.mark.slow
@pytest.mark.xdist_group("char-func")
@pytest.mark.parametrize("name", [pytest.param(n, marks=pytest.mark.xfail(
    strict=True, reason="listed miss (UNMET.md): the built model has tt's window")) for n in LISTED_MISSES])
@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_built_model_at_ss_just_after_the_ss_hold_limit(tmp_path, cell, name):
    trials = {name: gap_trials(windows(cell))[name]}
    model = run_model(_built_model(cell), model_tb(_built_model(cell), cell, trials, None), tmp_path)
    assert cell_bits(cell)["ss"][name] == model[name]


# --------------------------------------------------------------------------- tests: the model alone
@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_model_stores_x_inside_its_window_and_each_edge_has_its_own(tmp_path, cell):
    w = libcheck.model_window(_built_model(cell).read_text(), cell)
    assert w["rise"] != w["fall"]
    trials = {f"mid-{e}": one(e == "rise", (w[e][0] - w[e][1]) / 2) for e in ("rise", "fall")}
    # each edge's setup limit lies inside or after the other edge's window:
    # a model that takes the other edge's window stores another value
    trials.update({f"setup-{e}": one(e == "rise", w[e][0] + MARGIN_NS) for e in ("rise", "fall")})
    trials.update({f"hold-{e}": one(e == "rise", -w[e][1] - MARGIN_NS) for e in ("rise", "fall")})
    got = run_model(_built_model(cell), model_tb(_built_model(cell), cell, trials, None), tmp_path)
    assert got["mid-rise"] == got["mid-fall"] == "X"
    assert (got["setup-rise"], got["setup-fall"], got["hold-rise"], got["hold-fall"]) == ("1", "0", "0", "1")
    swapped = {"rise": w["fall"], "fall": w["rise"]}
    got = run_model(_built_model(cell), model_tb(_built_model(cell), cell, trials, swapped), tmp_path / "s")
    assert (got["setup-rise"], got["setup-fall"], got["hold-rise"], got["hold-fall"]) != ("1", "0", "0", "1")


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_missing_model_fails(tmp_path, cell):
    with pytest.raises(MissingInput):
        run_model(tmp_path / "none.v", "", tmp_path)


# --------------------------------------------------------------------------- tests: planted bugs
def case_misses(model: Path, work: Path) -> list[str]:
    """Trials of the case where `model` differs from the case's ngspice column
    (the cell at tt and ss alike)."""
    got = case_model_bits(model, work)
    return [t.key for t, spice_q, _m in case_table() if got[t.key] != spice_q]


def test_built_model_has_no_case_miss(tmp_path):
    assert case_misses(_built_model(CASE_CELL), tmp_path) == []


def _model_from_copy(tmp_path: Path, patch: str) -> Path:
    src = patched_source(tmp_path, ROOT / "tests" / "cases" / "char" / f"{patch}.patch")
    model = tmp_path / f"{CASE_CELL}.v"
    lib = committed_lib("tt", cell=CASE_CELL)
    clk, data, _q = verilog.CLOCKED[cells.get(CASE_CELL).family]
    run_in_copy(src, f"""
from pathlib import Path
from irtick.views import liberty, verilog
lib = Path({str(lib)!r})
verilog.write({CASE_CELL!r}, Path({str(model)!r}), liberty.reference_delays(lib, {CASE_CELL!r}),
              liberty.capture_window(lib, {CASE_CELL!r}, {data!r}, {clk!r}))
""")
    return model


def test_planted_zero_window_fails_the_case(tmp_path):
    model = _model_from_copy(tmp_path, "model_window_zero")
    assert len(case_misses(model, tmp_path / "run")) == 5


def test_planted_rise_fall_swap_fails_the_case_and_the_window_check(tmp_path):
    model = _model_from_copy(tmp_path, "window_rise_fall_swapped")
    assert case_misses(model, tmp_path / "run")
    with pytest.raises(libcheck.LibertyCheckFailed):
        libcheck.check_window(model, committed_lib("tt", cell=CASE_CELL), CASE_CELL)
