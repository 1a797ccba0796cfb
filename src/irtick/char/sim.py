"""Run ngspice on a deck (one batch session) and read back its result lines.

Each deck echoes its results as lines `IRT <tag> <field> ...`.  A session that
exits non-zero, prints an error, stops at its count limit, or leaves a result
line that does not parse makes the caller's check fail: it raises SimFailed.

Limits are counts, never seconds, so that a verdict does not change with the
machine's load: ngspice's own Newton iteration limits (itl1, itl2 for operating
points and DC sweeps, itl4 per time point, each at its default), the number of
points of every DC and AC sweep as the deck states it, and for every transient
a breakpoint `stop after N` that halts it after N accepted time points
(`point_limit`: far above what the transient needs at its longest step).  A
halted transient prints "simulation interrupted", which fails the run.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import kit

# The count limit of a transient `tran tstep tstop [tstart [tmax]]`: POINTS_PER_STEP
# accepted time points for each longest step tmax of its span (a run that keeps
# the longest step throughout takes one), and never fewer than MIN_POINTS.
POINTS_PER_STEP = 20
MIN_POINTS = 200_000

# Lines of ngspice output that mean the run did not do what the deck asked.
_BAD = re.compile(
    r"^\s*(Error\b|ERROR\b|Warning\b|Fatal|.*Timestep too small|.*simulation\(s\) aborted"
    r"|.*\bfailed!|.*simulation interrupted|.*condition met: stop)",
    re.M)
_STOPPED = re.compile(r"simulation interrupted|condition met: stop", re.M)

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

RESULT_PREFIX = "IRT"


class SimFailed(kit.MissingInput):
    """ngspice did not run, warned, or its output cannot be read: the check fails."""


def spiceinit_text() -> str:
    """The kit's .spiceinit with one simulation thread added."""
    src = kit.ngspice_dir() / ".spiceinit"
    if not src.is_file():
        raise kit.MissingInput(f"kit file missing: {src}")
    return src.read_text().rstrip("\n") + "\n\n* irtick: one thread per ngspice session\nset num_threads=1\n"


def spice_number(text: str) -> float:
    """A number as ngspice reads it (1e-9, 2.5n, 3meg); anything else fails."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not m:
        raise SimFailed(f"unparsed number {text!r} in a deck")
    return float(m.group(1)) * (_SCALE[m.group(2)] if m.group(2) else 1.0)


def point_limit(tran_line: str) -> int:
    """The count limit of one `tran` command of a .control block."""
    f = tran_line.split()
    if len(f) < 3 or f[0].lower() != "tran":
        raise SimFailed(f"unparsed transient command {tran_line.strip()!r}")
    words = [x for x in f[1:] if x.lower() != "uic"]
    if len(words) > 4:
        raise SimFailed(f"unparsed transient command {tran_line.strip()!r}")
    v = [spice_number(x) for x in words]
    span = v[1] - (v[2] if len(v) > 2 else 0.0)
    # without tmax ngspice keeps its steps within tstep and a fiftieth of the span
    longest = v[3] if len(v) > 3 else min(v[0], span / 50)
    if span <= 0 or longest <= 0:
        raise SimFailed(f"transient without a positive span or step: {tran_line.strip()!r}")
    return max(MIN_POINTS, int(POINTS_PER_STEP * span / longest))


def with_point_limits(deck: str, limit: int | None = None) -> str:
    """`deck` with `stop after N` before each `tran` of its .control block (N =
    `limit`, or point_limit of that line).  `reset` clears breakpoints, so each
    transient gets its own, right before it.  A transient outside a .control
    block cannot be given one: such a deck is refused."""
    out, in_control = [], False
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif word == ".tran":
            raise SimFailed("a .tran card outside a .control block gets no count limit: write `tran` in .control")
        elif in_control and word == "tran":
            indent = line[:len(line) - len(line.lstrip())]
            out.append(f"{indent}stop after {limit if limit is not None else point_limit(line)}")
        out.append(line)
    return "\n".join(out) + "\n"


def run(deck: str, work: Path, name: str, extra_files: dict[str, str] | None = None,
        point_limit_override: int | None = None) -> str:
    """Write `deck` (each transient given its count limit) as work/<name>.cir
    beside a .spiceinit, run `ngspice -b` there and return its output (stdout
    and stderr).  The output is also kept in work/<name>.log.
    `point_limit_override` sets every transient's limit to one count instead."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # several sessions may share `work`: replace the file in one step, so that
    # no session reads it half written
    tmp = work / f".spiceinit.{name}.tmp"
    tmp.write_text(spiceinit_text())
    os.replace(tmp, work / ".spiceinit")
    for fname, text in (extra_files or {}).items():
        (work / fname).write_text(text)
    (work / f"{name}.cir").write_text(with_point_limits(deck, point_limit_override))
    env = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.cir"], cwd=work, env=env,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise SimFailed(f"ngspice exit {proc.returncode} on {work / name}.cir; see {name}.log")
    if _STOPPED.search(out):
        raise SimFailed(f"{work / name}.cir: a transient stopped at its count limit of accepted "
                        f"time points (sim.point_limit); see {name}.log")
    check_output(out, f"{work / name}.log")
    return out


def check_output(out: str, where: str = "ngspice output") -> None:
    """Raise SimFailed on any line of `out` that reports an error or an aborted run."""
    m = _BAD.search(out)
    if m:
        line = out[m.start():].splitlines()[0].strip()
        raise SimFailed(f"{where}: {line}")


def records(out: str, tag: str, nfields: int) -> list[list[str]]:
    """All `IRT <tag> ...` lines as lists of exactly `nfields` fields.

    Every line that starts with IRT must be well formed, whatever its tag;
    the numeric fields are checked by `number`.
    """
    rows = []
    for line in out.splitlines():
        f = line.split()
        if not f or f[0] != RESULT_PREFIX:
            continue
        if len(f) < 2:
            raise SimFailed(f"unparsed result line: {line!r}")
        if f[1] != tag:
            continue
        if len(f) != nfields + 2:
            raise SimFailed(f"result line with {len(f) - 2} fields, {nfields} expected: {line!r}")
        rows.append(f[2:])
    return rows



def indexed_records(out: str, tag: str, nfields: int, count: int, what: str) -> list[list[str]]:
    """The `IRT <tag> k ...` records for k = 0 .. count-1, in order, without k.

    Each index must come exactly once; a bad, repeated or missing one fails."""
    got: dict[int, list[str]] = {}
    for f in records(out, tag, nfields):
        try:
            k = int(f[0])
        except ValueError as e:
            raise SimFailed(f"unparsed {what} index {f[0]!r}") from e
        if k in got or not 0 <= k < count:
            raise SimFailed(f"unexpected {what} {k}")
        got[k] = f[1:]
    missing = [k for k in range(count) if k not in got]
    if missing:
        raise SimFailed(f"no {what} result for index {missing}")
    return [got[k] for k in range(count)]


def number(text: str) -> float:
    """A float written by ngspice's echo; anything else is an unparsed line."""
    try:
        v = float(text)
    except ValueError as e:
        raise SimFailed(f"unparsed number {text!r} in ngspice output") from e
    if v != v or v in (float("inf"), float("-inf")):
        raise SimFailed(f"non-finite number {text!r} in ngspice output")
    return v


def grid_records(out: str, tag: str, nfields: int, ni: int, nj: int,
                 what: str) -> dict[tuple[int, int], list[float]]:
    """The `IRT <tag> i j ...` records of a ni x nj table, keyed (i, j), their
    remaining fields as numbers.  Each point must come exactly once; a bad,
    repeated or missing index fails."""
    got: dict[tuple[int, int], list[float]] = {}
    for f in records(out, tag, nfields):
        try:
            key = (int(f[0]), int(f[1]))
        except ValueError as e:
            raise SimFailed(f"unparsed {what} index in {f}") from e
        if key in got or not (0 <= key[0] < ni and 0 <= key[1] < nj):
            raise SimFailed(f"unexpected {what} point {key}")
        got[key] = [number(x) for x in f[2:]]
    missing = [(i, j) for i in range(ni) for j in range(nj) if (i, j) not in got]
    if missing:
        raise SimFailed(f"no {what} result for points {missing}")
    return got
