"""The cost table of a test run (a pytest plugin, loaded by conftest.py).

Every worker records the CPU seconds (its own and its children's: ngspice,
KLayout, the flow) and the wall seconds of each test, from setup to teardown,
and `shared` (test_char_shared.py) records each heavy result it makes with the
test that made it.  At the end the controller prints:

- the MOST_EXPENSIVE tests by CPU seconds, the heavy results they made left out
  of their own figure and shown on their own lines;
- CPU seconds by gate kind (KINDS, from the test module's name; heavy results
  take the kind of the test that made them) and by cell (the registered cell
  that a test or a heavy result names; none or several: "(no one cell)");
- when `make test` asks for it (REFERENCE_ENV), the cost in reference units:
  the reference run (reference_run.py) is timed on this machine before and
  after the tests, one copy per pytest worker, and the run's CPU seconds are
  divided by one copy's (1 RU).  CALIBRATION turns RU into seconds on the
  slowest machine of the project's kind known, and the budget of docs/ci.md
  into RU.  The budget is a score printed, not a gate; a reference run that
  fails, or a cost table that cannot be made, fails the test run.

The records are JSON lines under build/test-costs/<run>/, one file per process.
"""
from __future__ import annotations

import json
import os
import re
import resource
import time
import uuid
from dataclasses import dataclass
from pathlib import Path
from statistics import fmean

import pytest

import reference_run
from irtick import cells, paths

ENV = "IRTICK_COST_DIR"
MOST_EXPENSIVE = 15

# Gate kind of a test module, by the first prefix of its name that matches.
KINDS: tuple[tuple[str, str], ...] = (
    ("test_block", "block"),
    ("test_drc", "DRC"),
    ("test_lvs", "LVS"),
    ("test_pex", "extraction"),
    ("test_proof", "proofs"),
    ("test_char", "characterisation"),
    ("test_liberty", "characterisation"),
    ("test_functional", "characterisation"),
    ("test_bias_sweep", "characterisation"),
    ("test_compare", "characterisation"),
    ("test_counts", "characterisation"),
    ("test_cli", "build"),
    ("test_template", "build"),
    ("test_kit_tables", "build"),
    ("test_edges", "build"),
    ("test_lef", "build"),
    ("test_xor", "build"),
    ("test_cell_structure", "build"),
    ("test_costs", "build"),
    ("test_parallel", "build"),
    ("test_wording", "build"),
)
NO_CELL = "(no one cell)"


def kind_of(module: str) -> str | None:
    """The gate kind of a test module's file name (test_drc.py -> DRC); None if no rule matches."""
    for prefix, kind in KINDS:
        if module.startswith(prefix):
            return kind
    return None


def cell_of(text: str, names: tuple[str, ...] | None = None) -> str:
    """The one registered cell that `text` (a test id or a heavy result's name)
    names, or NO_CELL when it names none or several."""
    names = names if names is not None else tuple(cells.CELLS)
    found = {n for n in names if re.search(rf"(?<![A-Za-z0-9_]){re.escape(n)}(?![A-Za-z0-9_])", text)}
    return found.pop() if len(found) == 1 else NO_CELL


def cpu_seconds() -> float:
    """CPU seconds of this process and of its waited-for children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


# --------------------------------------------------------------------------- records
_current_test: list[str] = []


def _record(entry: dict) -> None:
    d = os.environ.get(ENV)
    if not d:
        return
    Path(d).mkdir(parents=True, exist_ok=True)
    with open(Path(d) / f"{os.getpid()}.jsonl", "a") as fh:
        fh.write(json.dumps(entry) + "\n")


def record_shared(name: str, cpu: float, wall: float) -> None:
    """Called by test_char_shared.shared for each heavy result it makes."""
    _record({"shared": name, "test": _current_test[-1] if _current_test else "", "cpu": cpu, "wall": wall})


@dataclass(frozen=True)
class Cost:
    name: str       # test id or heavy result's name
    kind: str
    cell: str
    cpu: float
    wall: float
    shared: bool


def read(d: Path) -> list[Cost]:
    """Every record of a run; a line that does not parse fails."""
    tests: dict[str, dict] = {}
    made: list[dict] = []
    for f in sorted(d.glob("*.jsonl")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            try:
                e = json.loads(line)
                float(e["cpu"]), float(e["wall"])
            except (ValueError, KeyError, TypeError) as err:
                raise ValueError(f"{f}:{n}: unparsed cost record {line!r}") from err
            if "shared" in e:
                made.append(e)
            else:
                tests[e["test"]] = e
    out = []
    inside: dict[str, float] = {}
    for e in made:
        inside[e["test"]] = inside.get(e["test"], 0.0) + e["cpu"]
        kind = kind_of(Path(e["test"].split("::")[0]).name) or "unassigned"
        out.append(Cost(e["shared"], kind, cell_of(e["shared"]), e["cpu"], e["wall"], True))
    for tid, e in tests.items():
        kind = kind_of(Path(tid.split("::")[0]).name) or "unassigned"
        out.append(Cost(tid, kind, cell_of(tid), max(0.0, e["cpu"] - inside.get(tid, 0.0)), e["wall"], False))
    return out


BUILD_COST = paths.BUILD / ".build-cost"      # `make test`: /usr/bin/time -f '%U %S %e' of `irtick build`


def build_cost(path: Path = BUILD_COST) -> Cost | None:
    """The CPU and wall seconds of `irtick build` as `make test` recorded them;
    None when not recorded (pytest run on its own); a garbled record fails."""
    if not path.is_file():
        return None
    f = path.read_text().split()
    try:
        user, system, wall = (float(x) for x in f[-3:])
    except ValueError as err:
        raise ValueError(f"{path}: unparsed build cost {f!r}") from err
    return Cost("irtick build (make test, before pytest)", "build", NO_CELL, user + system, wall, True)


def most_expensive(costs: list[Cost], n: int = MOST_EXPENSIVE) -> list[Cost]:
    """The n costs of the greatest CPU seconds, greatest first (ties by name)."""
    return sorted(costs, key=lambda c: (-c.cpu, c.name))[:n]


def totals(costs: list[Cost], key: str) -> list[tuple[str, float]]:
    """CPU seconds summed by `key` ("kind" or "cell"), greatest first."""
    sums: dict[str, float] = {}
    for c in costs:
        sums[getattr(c, key)] = sums.get(getattr(c, key), 0.0) + c.cpu
    return sorted(sums.items(), key=lambda kv: (-kv[1], kv[0]))


# --------------------------------------------------------------------------- reference units
REFERENCE_ENV = "IRTICK_REFERENCE"      # "1": time the reference run before and after the tests

# docs/ci.md, "Budget": 20 minutes on 2 cores for the five cells built, about
# 80 s more on 2 cores for each added cell, on the slowest machine of the
# project's kind known.
BUDGET_2CORE_S = 1200.0
PER_CELL_2CORE_S = 80.0


@dataclass(frozen=True)
class Calibration:
    """One commit's CI run measured in RU on one machine and in seconds on the
    slowest machine of the project's kind known: the pair that turns RU into
    seconds there (docs/ci.md, "The reference run", names both runs)."""
    commit: str
    ru: float               # its cost in RU (CPU seconds over the reference run's, same machine, same run)
    slow_cpu_s: float       # its CPU seconds on the slow machine (cost table)
    slow_2core_s: float     # its CI time there on 2 cores

    def slow_cpu(self, ru: float) -> float:
        return ru * self.slow_cpu_s / self.ru

    def slow_2core(self, ru: float) -> float:
        return ru * self.slow_2core_s / self.ru

    def ru_of_2core(self, seconds: float) -> float:
        return seconds * self.ru / self.slow_2core_s


# 52548e7 on 2 cores of the slowest machine of the kind known (an Intel Xeon
# at 2.00 GHz, 2026-12-18 23:00 UTC; docs/ci.md, "The reference run"): RU and
# seconds from the same run.  Before, the AMD EPYC's RU with a slower
# machine's seconds: Calibration("52548e7", 230.7, 3920.0, 2109.0).
CALIBRATION = Calibration(commit="52548e7", ru=225.4, slow_cpu_s=5048.0, slow_2core_s=2723.0)


def machine() -> str:
    """The CPU model and the cores this process may use, as the kernel reports them."""
    model = "CPU model not reported"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{model}, {len(os.sched_getaffinity(0))} of {os.cpu_count()} cores"


@dataclass(frozen=True)
class ReferenceTimes:
    """The reference run's CPU seconds of each copy, before and after the tests."""
    before: tuple[float, ...]
    after: tuple[float, ...]

    @property
    def unit(self) -> float:
        """One RU in CPU seconds: the mean copy over both measurements."""
        both = self.before + self.after
        if not self.before or not self.after or min(both) <= 0:
            raise ValueError(f"reference run: a measurement without positive copy times: {self!r}")
        return fmean(both)

    @property
    def least(self) -> float:
        return min(self.before + self.after)

    @property
    def greatest(self) -> float:
        return max(self.before + self.after)


def verdict(ru: float, budget: float) -> str:
    return f"met ({ru:.0f} RU)" if ru <= budget else f"NOT MET ({ru:.0f} RU, {ru / budget:.2f} times the budget)"


def reference_lines(ref: ReferenceTimes, total_cpu: float, cal: Calibration = CALIBRATION) -> list[str]:
    """The cost in RU, its estimate on the slow machine and the budget's verdict (a score)."""
    unit = ref.unit
    ru = total_cpu / unit
    budget = cal.ru_of_2core(BUDGET_2CORE_S)
    per_cell = cal.ru_of_2core(PER_CELL_2CORE_S)
    L = ["", f"reference run (tests/reference_run.py, {len(ref.before)} copies at once) on {machine()}:",
         f"  a copy took {fmean(ref.before):.2f} CPU s before the tests and {fmean(ref.after):.2f} after "
         f"(copies from {ref.least:.2f} to {ref.greatest:.2f}); 1 RU = {unit:.2f} CPU s here",
         f"  this run: {total_cpu:.0f} CPU s = {ru:.0f} RU",
         f"  on the slowest machine of the kind known (calibration: {cal.commit} = {cal.ru:.0f} RU, "
         f"{cal.slow_cpu_s:.0f} CPU s and {cal.slow_2core_s:.0f} s on 2 cores there): "
         f"about {cal.slow_cpu(ru):.0f} CPU s, about {cal.slow_2core(ru):.0f} s on 2 cores",
         f"  budget (docs/ci.md): {BUDGET_2CORE_S:.0f} s on 2 cores there = {budget:.0f} RU: "
         f"{verdict(ru, budget)}; a score, not a gate",
         f"  each added cell: {PER_CELL_2CORE_S:.0f} s on 2 cores there = {per_cell:.1f} RU "
         f"(each cell's RU: the table by cell)"]
    return L


def table(costs: list[Cost], wall: float | None = None, ref: ReferenceTimes | None = None) -> str:
    total = sum(c.cpu for c in costs)
    L = ["", "==================== cost table (CPU seconds, this run) ====================",
         f"total CPU {total:.0f} s over {sum(not c.shared for c in costs)} tests and "
         f"{sum(c.shared for c in costs)} heavy results"
         + (f"; pytest wall {wall:.0f} s on {len(os.sched_getaffinity(0))} cores" if wall is not None else ""),
         f"", f"{MOST_EXPENSIVE} most expensive (heavy results on their own lines, marked *):"]
    for c in most_expensive(costs):
        L.append(f"  {c.cpu:8.1f}  {c.wall:8.1f} wall  {'*' if c.shared else ' '} {c.name}")
    L += ["", "by gate kind:"]
    L += [f"  {v:8.1f}  {k}" for k, v in totals(costs, "kind")]
    unit = ref.unit if ref is not None else None
    L += ["", "by cell:" + (" (CPU s, RU)" if unit else "")]
    L += [f"  {v:8.1f}  " + (f"{v / unit:6.1f} RU  " if unit else "") + k for k, v in totals(costs, "cell")]
    if ref is None:
        L += ["", f"reference run: not run ({REFERENCE_ENV} unset; `make test` sets it), so no cost in RU"]
    else:
        L += reference_lines(ref, total)
    return "\n".join(L)


# --------------------------------------------------------------------------- hooks
_started: list[float] = []
_before: list[tuple[float, ...]] = []
_text: list[str] = []


def _reference(config: pytest.Config, when: str) -> tuple[float, ...]:
    """One measurement of the reference run, one copy per pytest worker."""
    copies = int(getattr(config.option, "numprocesses", None) or 1)
    got = reference_run.measure(copies, Path(os.environ[ENV]) / f"reference-{when}")
    return tuple(got.totals)


def pytest_configure(config: pytest.Config) -> None:
    if hasattr(config, "workerinput"):
        return                                   # a worker: the controller chose the folder
    d = paths.BUILD / "test-costs" / f"{time.strftime('%Y%m%dT%H%M%S')}-{uuid.uuid4().hex[:8]}"
    d.mkdir(parents=True, exist_ok=True)
    os.environ[ENV] = str(d)                     # inherited by the xdist workers
    if os.environ.get(REFERENCE_ENV) == "1":
        _before.append(_reference(config, "before"))    # before any worker starts
    _started.append(time.monotonic())


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item: pytest.Item, nextitem):
    c0, t0 = cpu_seconds(), time.monotonic()
    _current_test.append(item.nodeid)
    try:
        yield
    finally:
        _current_test.pop()
        _record({"test": item.nodeid, "cpu": cpu_seconds() - c0, "wall": time.monotonic() - t0})


def pytest_sessionfinish(session: pytest.Session, exitstatus) -> None:
    """The cost table, made after the tests (and the second reference run); a
    table that cannot be made fails the run."""
    config = session.config
    if hasattr(config, "workerinput") or not os.environ.get(ENV):
        return
    d = Path(os.environ[ENV])
    wall = time.monotonic() - _started[0] if _started else None
    try:
        ref = None
        if os.environ.get(REFERENCE_ENV) == "1":
            if not _before:
                raise ValueError("reference run: no measurement before the tests")
            ref = ReferenceTimes(_before[0], _reference(config, "after"))
            (d / "reference.json").write_text(json.dumps({"before": ref.before, "after": ref.after}) + "\n")
        b = build_cost()
        text = table(read(d) + ([b] if b else []), wall, ref)
    except Exception as e:                       # noqa: BLE001 -- any failure fails the run, named
        text = f"cost table: FAILED: {type(e).__name__}: {e}"
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    _text.append(text)
    (d / "table.txt").write_text(text + "\n")


def pytest_terminal_summary(terminalreporter, exitstatus, config: pytest.Config) -> None:
    if _text:
        terminalreporter.write_line(_text[-1])
