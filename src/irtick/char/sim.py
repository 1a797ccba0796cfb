"""Run ngspice on a deck (one batch session) and read back its result lines.

Each deck echoes its results as lines `IRT <tag> <field> ...`.  A session that
exits non-zero, prints an error, times out, or leaves a result line that does
not parse makes the caller's check fail: it raises SimFailed.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import kit

# Safety net only: a run that hits it is a failure, never a pass.
TIMEOUT_S = 900

# Lines of ngspice output that mean the run did not do what the deck asked.
_BAD = re.compile(
    r"^\s*(Error\b|ERROR\b|Warning\b|Fatal|.*Timestep too small|.*simulation\(s\) aborted"
    r"|.*\bfailed!)",
    re.M)

RESULT_PREFIX = "IRT"


class SimFailed(kit.MissingInput):
    """ngspice did not run, warned, or its output cannot be read: the check fails."""


def spiceinit_text() -> str:
    """The kit's .spiceinit with one simulation thread added."""
    src = kit.ngspice_dir() / ".spiceinit"
    if not src.is_file():
        raise kit.MissingInput(f"kit file missing: {src}")
    return src.read_text().rstrip("\n") + "\n\n* irtick: one thread per ngspice session\nset num_threads=1\n"


def run(deck: str, work: Path, name: str, extra_files: dict[str, str] | None = None) -> str:
    """Write `deck` as work/<name>.cir beside a .spiceinit, run `ngspice -b` there
    and return its output (stdout and stderr).  The output is also kept in
    work/<name>.log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # several sessions may share `work`: replace the file in one step, so that
    # no session reads it half written
    tmp = work / f".spiceinit.{name}.tmp"
    tmp.write_text(spiceinit_text())
    os.replace(tmp, work / ".spiceinit")
    for fname, text in (extra_files or {}).items():
        (work / fname).write_text(text)
    (work / f"{name}.cir").write_text(deck)
    env = dict(os.environ, PDK=kit.KIT_NAME, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.cir"], cwd=work, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise SimFailed(f"ngspice on {work / name}.cir timed out after {TIMEOUT_S} s") from e
    out = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise SimFailed(f"ngspice exit {proc.returncode} on {work / name}.cir; see {name}.log")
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
