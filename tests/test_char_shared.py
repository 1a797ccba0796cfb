"""Shared helpers and heavy results of the char tests; this file holds no tests.

Heavy results (the extraction, a full `irtick char` regeneration, the bias
sweep, the independent re-simulation) are made once per pytest run and cell
and shared by all xdist workers: each is built under
build/test-char/<run id>/<name> (the name includes the cell) while holding a
file lock, and its result is kept as JSON beside it.  A build that failed
leaves its error there, so every test that needs it fails too.

CELLS: every built logic cell (irtick.cells.LOGIC_CELLS: input A, output Y, the
arc A->Y); the timing gates run on each.  irt_rbias, which has no arc, has its
own gates (test_char_static.py, over the cells of static.FAMILIES).
DELAY_CELLS: the delay family; the bias-control claims, the second-bias
Liberty and the comparison with kit cells are theirs (docs/irt_sati_1.md says
why the sampler has none of these).  SAMPLER_CELLS: the sampler family.
CELL_BIASES: (cell, bias) of every committed Liberty bias point
(liberty_run.liberty_biases).
CELL: the cell on which the cases that test a gate itself (damaged copies,
planted bugs, made-up verdict inputs) are run.

The independent re-simulation deck here is written without the product's
bench code: its own stimulus (PULSE source), its own measurements (`meas when`
crossings, current probes, a 100 MHz AC analysis) and its own runner.
"""
from __future__ import annotations

import fcntl
import json
import math
import os
import re
import subprocess
import sys
import time
import uuid
from pathlib import Path

import pytest

import costs
from irtick import cells, paths
from irtick.corners import CORNERS, NOMINAL_BIAS
from irtick.kit import MissingInput

import indep_ngspice

CELLS = tuple(sorted(cells.LOGIC_CELLS))
DELAY_CELLS = tuple(cells.of_family("dly"))
SAMPLER_CELLS = tuple(cells.of_family("sati"))
CELL = "irt_dly_1"
CORNER_NAMES = ("tt", "ss")
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"solo-{os.getpid()}-{uuid.uuid4().hex[:8]}"
ROOT = paths.BUILD / "test-char" / RUN_ID
REPO = paths.REPO

# The re-simulated point: the last input slew and the first load of the grid,
# where cell_rise and cell_fall (and the two transitions) differ by more than
# the arc limit at both corners, so a swapped edge cannot pass.
POINT_SLEW_NS = 2.5074
POINT_LOAD_PF = 0.001


def cell_params(group: str, among: tuple[str, ...] = CELLS) -> list:
    """CELLS (or `among`) as pytest parameters; each cell's tests in their own
    xdist group (joined with the module's group), so that the cells' heavy
    results can be made by different workers."""
    return [pytest.param(c, id=c, marks=pytest.mark.xdist_group(f"{group}-{c}")) for c in among]


def _cell_biases() -> tuple[tuple[str, float], ...]:
    from irtick.char import liberty_run
    return tuple((c, b) for c in CELLS for b in liberty_run.liberty_biases(c))


CELL_BIASES = _cell_biases()


def cell_bias_params(group: str | None = None) -> list:
    """CELL_BIASES as pytest parameters (cell, bias), in the cell's xdist group
    when `group` is given."""
    return [pytest.param(c, b, id=f"{c}-{b:g}",
                         marks=[pytest.mark.xdist_group(f"{group}-{c}")] if group else [])
            for c, b in CELL_BIASES]


class SharedBuildFailed(RuntimeError):
    pass


def shared(name: str, make):
    """make(dir) -> JSON-able value, run once per pytest run across workers."""
    ROOT.mkdir(parents=True, exist_ok=True)
    result = ROOT / f"{name}.json"
    with open(ROOT / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            data = json.loads(result.read_text())
            if "error" in data:
                raise SharedBuildFailed(f"{name} failed in another worker: {data['error']}")
            return data["value"]
        c0, t0 = costs.cpu_seconds(), time.monotonic()
        try:
            value = make(ROOT / name)
        except BaseException as e:
            result.write_text(json.dumps({"error": f"{type(e).__name__}: {e}"}))
            raise
        finally:
            costs.record_shared(name, costs.cpu_seconds() - c0, time.monotonic() - t0)
        result.write_text(json.dumps({"value": value}))
        return value


def hold_note_tables(lib: Path, table: str) -> tuple[list[list[float]], list[list[float]]]:
    """A sequential cell's note of a hold table's two bisections (seqchar's
    hold_note; `table` rise_constraint or fall_constraint): (after a stored
    opposite value, after the same value), rows by A slew, ns."""
    m = re.search(rf"hold_rising {table}: the greater of two bisections.*?ns: changed ([-0-9. /]+); "
                  rf"kept ([-0-9. /]+) \*/", lib.read_text())
    if m is None:
        raise AssertionError(f"{lib}: no note of the two bisections of hold_rising {table}")
    changed, kept = ([[float(x) for x in row.split()] for row in g.split("/")] for g in m.groups())
    return changed, kept


def committed_lib(corner: str, bias: float = NOMINAL_BIAS, cell: str = CELL) -> Path:
    from irtick.char import liberty_run
    return liberty_run.liberty_path(paths.LIB, cell, CORNERS[corner], bias)


_STATED_BIAS = re.compile(r"^irtick char: (\S+) at BIAS (\d+\.\d{3}) V, ")


def stated_bias(lib: Path, cell: str) -> float:
    """The BIAS (V) a Liberty file's comment states it was made at; a file
    without one, or of another cell, fails."""
    from irtick.views import liberty
    comment = liberty.read_library(lib).simple("comment")
    m = _STATED_BIAS.match(comment or "")
    if m is None or m.group(1) != cell:
        raise AssertionError(f"{lib}: no stated BIAS of {cell} in its comment {comment!r}")
    return float(m.group(2))


def extracted_netlist(cell: str = CELL) -> Path:
    from irtick.char import liberty_run

    def make(d: Path):
        dut, _area = liberty_run.extract(cell, d)
        return str(dut.netlist)

    return Path(shared(f"pex-{cell}", make))


def regenerated_libs(bias: float = NOMINAL_BIAS, cell: str = CELL) -> dict[str, Path]:
    """`irtick char --corner tt,ss [--bias V] <cell>` into the run's folder (the
    real command; --bias only away from the nominal bias)."""
    nominal = abs(bias - NOMINAL_BIAS) < 1e-9

    def make(d: Path):
        cmd = [sys.executable, "-m", "irtick.cli", "char", "--corner", "tt,ss", cell, "--out", str(d)]
        if not nominal:
            cmd += ["--bias", f"{bias:g}"]
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=REPO)
        if proc.returncode != 0:
            raise RuntimeError(f"irtick char exit {proc.returncode}: {proc.stderr[-2000:]}")
        return {c: str(d / Path(committed_lib(c, bias, cell)).name) for c in CORNER_NAMES}

    name = f"regen-{cell}" if nominal else f"regen-{cell}-bias{bias:g}"
    return {c: Path(p) for c, p in shared(name, make).items()}


# --------------------------------------------------------------------------- independent deck
def _indep_deck(netlist: Path, corner: str, bias: float = NOMINAL_BIAS,
                cell: str = CELL) -> tuple[str, list[str]]:
    c = CORNERS[corner]
    vdd = c.vdd
    ports = None
    for line in netlist.read_text().splitlines():
        f = line.split()
        if len(f) > 2 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            ports = f[2:]
    if ports is None:
        raise MissingInput(f"no subcircuit {cell} in {netlist}")

    def inst(name, **conn):
        return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"

    ramp = POINT_SLEW_NS / 0.6
    td, pw = 1.0, 12.0
    t_fall = td + ramp + pw          # start of the falling edge (ns)
    stop = t_fall + ramp + 10.0
    lines = [
        f"* independent re-simulation of {cell} at {corner}",
        f".lib cornerMOSlv.lib {c.model_section}",
        f".include {netlist}",
        f".temp {c.temp}",
        ".option reltol=1e-4",
        f"VSUP sup 0 {vdd}",
        "VGND gnd2 0 0",
        f"VBN bn 0 {bias}",
        # timing and A capacitance: a trapezoid through a current probe
        f"VSTIM stim 0 PULSE(0 {vdd} {td}n {ramp}n {ramp}n {pw}n {4 * stop}n)",
        "VPA stim pa 0",
        inst("T", A="pa", BIAS="bn", Y="yt", VDD="sup", VSS="gnd2"),
        f"CT yt 0 {POINT_LOAD_PF}p",
    ]
    # static copies: leakage (own supplies), BIAS charge for a 20 mV step (probes)
    for s, a in (("0", "gnd2"), ("1", "sup")):
        lines += [f"VDS{s} sup{s} 0 {vdd}",
                  f"VBS{s} bs{s} 0 PWL(0 {bias} 12n {bias} 13n {bias + 0.02})",
                  f"VPB{s} bs{s} pb{s} 0",
                  inst(f"S{s}", A=a, BIAS=f"pb{s}", Y=f"ys{s}", VDD=f"sup{s}", VSS="gnd2"),
                  f"VYF{s} yf{s} 0 DC {vdd if s == '1' else 0} AC 1",
                  inst(f"F{s}", A=a, BIAS="bn", Y=f"yf{s}", VDD="sup", VSS="gnd2")]
    h = vdd / 2
    lines += [
        ".control",
        f"tran 2p {stop}n 0 5p",
        f"meas tran ta_r when v(pa)={h} rise=1",
        f"meas tran ty_r when v(yt)={h} rise=1",
        f"meas tran ta_f when v(pa)={h} fall=1",
        f"meas tran ty_f when v(yt)={h} fall=1",
        f"meas tran y20_r when v(yt)={0.2 * vdd} rise=1",
        f"meas tran y80_r when v(yt)={0.8 * vdd} rise=1",
        f"meas tran y80_f when v(yt)={0.8 * vdd} fall=1",
        f"meas tran y20_f when v(yt)={0.2 * vdd} fall=1",
        f"meas tran qa_r integ i(VPA) from=0.5n to={t_fall - 0.5}n",
        f"meas tran qa_f integ i(VPA) from={t_fall - 0.5}n to={stop}n",
        "meas tran il0 avg i(VDS0) from=5n to=10n",
        "meas tran il1 avg i(VDS1) from=5n to=10n",
        "meas tran ib0 avg i(VPB0) from=5n to=10n",
        "meas tran ib1 avg i(VPB1) from=5n to=10n",
        "meas tran qb0 integ i(VPB0) from=11n to=25n",
        "meas tran qb1 integ i(VPB1) from=11n to=25n",
    ]
    keys = ["ta_r", "ty_r", "ta_f", "ty_f", "y20_r", "y80_r", "y80_f", "y20_f",
            "qa_r", "qa_f", "il0", "il1", "ib0", "ib1", "qb0", "qb1"]
    lines += [f'echo "INDEP {k} $&{k}"' for k in keys]
    lines += ["ac lin 1 100meg 100meg",
              "let cy0 = imag(i(VYF0))", "let cy1 = imag(i(VYF1))",
              'echo "INDEP cy0 $&cy0"', 'echo "INDEP cy1 $&cy1"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", keys + ["cy0", "cy1"]


def parse_tagged(out: str, tag: str, keys: list[str]) -> dict[str, float]:
    """`<tag> key value` lines of a test deck's output; each key once, all present."""
    got = {}
    for line in out.splitlines():
        f = line.split()
        if not f or f[0] != tag:
            continue
        if len(f) != 3 or f[1] in got:
            raise ValueError(f"unparsed or repeated line {line!r}")
        got[f[1]] = float(f[2])
    missing = [k for k in keys if k not in got]
    if missing:
        raise ValueError(f"no value for {missing[:5]}")
    return got


def parse_indep(out: str, keys: list[str]) -> dict[str, float]:
    return parse_tagged(out, "INDEP", keys)


def run_indep(netlist: Path, corner: str, work: Path, bias: float = NOMINAL_BIAS,
              cell: str = CELL) -> dict:
    """Figures at the re-simulated point, in Liberty units (ns, pF, pW); the
    BIAS and Y capacitances the greater over A low and A high, each state's
    figure under "<figure>_states"."""
    deck, keys = _indep_deck(netlist, corner, bias, cell)
    out = indep_ngspice.run(deck, work, "indep")
    if "rror" in out:
        raise RuntimeError(f"independent ngspice run failed; see {work / 'indep.log'}")
    r = parse_indep(out, keys)
    vdd = CORNERS[corner].vdd
    w = 2 * math.pi * 1e8
    # BIAS: charge for the 20 mV step, less the steady gate current over the window
    states = {"bias_cap": {
                  st: (r[f"qb{s}"] - r[f"ib{s}"] * 14e-9) / 0.02 * 1e12 for s, st in (("0", "!A"), ("1", "A"))},
              "y_cap": {st: -r[f"cy{s}"] / w * 1e12 for s, st in (("0", "!A"), ("1", "A"))}}
    return {
        "cell_rise": (r["ty_r"] - r["ta_r"]) * 1e9,
        "cell_fall": (r["ty_f"] - r["ta_f"]) * 1e9,
        "rise_transition": (r["y80_r"] - r["y20_r"]) * 1e9,
        "fall_transition": (r["y20_f"] - r["y80_f"]) * 1e9,
        "a_rise_cap": r["qa_r"] / vdd * 1e12,
        "a_fall_cap": -r["qa_f"] / vdd * 1e12,
        # the greater over A low and A high, and each state's figure
        "bias_cap": max(states["bias_cap"].values()), "bias_cap_states": states["bias_cap"],
        "y_cap": max(states["y_cap"].values()), "y_cap_states": states["y_cap"],
        "leak_!A": -r["il0"] * vdd * 1e12,
        "leak_A": -r["il1"] * vdd * 1e12,
    }


def independent(bias: float = NOMINAL_BIAS, cell: str = CELL) -> dict[str, dict[str, float]]:
    netlist = extracted_netlist(cell)

    def make(d: Path):
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(2) as ex:
            futs = {c: ex.submit(run_indep, netlist, c, d / c, bias, cell) for c in CORNER_NAMES}
            return {c: f.result() for c, f in futs.items()}

    nominal = abs(bias - NOMINAL_BIAS) < 1e-9
    return shared(f"independent-{cell}" if nominal else f"independent-{cell}-bias{bias:g}", make)


def sweeps(cell: str = CELL) -> dict[str, list]:
    from irtick.char import bench, sweep

    netlist = extracted_netlist(cell)

    def make(d: Path):
        dut = bench.Dut.from_netlist(netlist, cell, cells.get(cell).ports)
        return sweep.run(dut, [CORNERS[c] for c in CORNER_NAMES], d)

    return {c: [tuple(r) for r in rows] for c, rows in shared(f"sweep-{cell}", make).items()}


def src_copy_with_patch(tmp: Path, patch: Path) -> Path:
    """Copy src/ of the repository to tmp/src and apply `patch` there; return tmp/src."""
    from conftest import patched_source
    return patched_source(tmp, patch)


def run_in_copy(src: Path, code: str) -> str:
    """Run Python `code` with the copied (patched) source tree first on the path."""
    env = dict(os.environ, PYTHONPATH=str(src))
    guard = (f"import irtick\nassert irtick.__file__.startswith({str(src)!r}), irtick.__file__\n")
    proc = subprocess.run([sys.executable, "-c", guard + code], env=env, capture_output=True,
                          text=True, cwd=src.parent)
    if proc.returncode != 0:
        raise RuntimeError(f"patched run failed: {proc.stderr[-3000:]}")
    return proc.stdout


def result_in_copy(src: Path, code: str) -> dict:
    """run_in_copy for code that prints one line `RESULT <json>`; that JSON."""
    out = run_in_copy(src, code)
    line = [ln for ln in out.splitlines() if ln.startswith("RESULT ")]
    assert len(line) == 1, out
    return json.loads(line[0][len("RESULT "):])

