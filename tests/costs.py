"""The cost table of a test run (a pytest plugin, loaded by conftest.py).

Every worker records the CPU seconds (its own and its children's: ngspice,
KLayout, the flow) and the wall seconds of each test, from setup to teardown,
and `shared` (test_char_shared.py) records each heavy result it makes with the
test that made it.  At the end the controller prints:

- the MOST_EXPENSIVE tests by CPU seconds, the heavy results they made left out
  of their own figure and shown on their own lines;
- CPU seconds by gate kind (KINDS, from the test module's name; heavy results
  take the kind of the test that made them) and by cell (the registered cell
  that a test or a heavy result names; none or several: "(no one cell)").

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

import pytest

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


def table(costs: list[Cost], wall: float | None = None) -> str:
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
    L += ["", "by cell:"]
    L += [f"  {v:8.1f}  {k}" for k, v in totals(costs, "cell")]
    return "\n".join(L)


# --------------------------------------------------------------------------- hooks
_started: list[float] = []


def pytest_configure(config: pytest.Config) -> None:
    if hasattr(config, "workerinput"):
        return                                   # a worker: the controller chose the folder
    d = paths.BUILD / "test-costs" / f"{time.strftime('%Y%m%dT%H%M%S')}-{uuid.uuid4().hex[:8]}"
    d.mkdir(parents=True, exist_ok=True)
    os.environ[ENV] = str(d)                     # inherited by the xdist workers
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


def pytest_terminal_summary(terminalreporter, exitstatus, config: pytest.Config) -> None:
    if hasattr(config, "workerinput") or not os.environ.get(ENV):
        return
    d = Path(os.environ[ENV])
    wall = time.monotonic() - _started[0] if _started else None
    try:
        b = build_cost()
        text = table(read(d) + ([b] if b else []), wall)
    except ValueError as e:
        text = f"cost table: {e}"
    terminalreporter.write_line(text)
    (d / "table.txt").write_text(text + "\n")
