"""The tests' own ngspice runner for the independent checks; this file holds no tests.

Written apart from the product's runner (irtick.char.sim), which the
independent checks must not use.  It writes the kit's .spiceinit with one
simulation thread beside the deck, runs `ngspice -b` and returns the output.

Limits are counts, never seconds: before every `tran` of the deck's .control
block it puts a breakpoint `stop after N`, which halts that transient after N
accepted time points.  N is PER_LONGEST_STEP points for each longest step of
the transient's span, and at least AT_LEAST.  `reset` clears breakpoints, so
the breakpoint goes right before each `tran`.  A halted transient prints
"condition met: stop" and "simulation interrupted": the run fails.  A `.tran`
card outside a .control block cannot be given a breakpoint, so such a deck is
refused.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from irtick.kit import ngspice_dir

PER_LONGEST_STEP = 20
AT_LEAST = 200_000

# ngspice's scale suffixes; longer ones first, so that "meg" is not read as "m".
_SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
             ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")
_HALTED = re.compile(r"condition met: stop|simulation interrupted")


class IndepRunFailed(RuntimeError):
    """The independent ngspice run did not run, was refused or was halted by its count limit."""


def spice_value(token: str) -> float:
    """A number as written in a deck: 4u, 2.5n, 3meg, 1e-12 (unit letters after the suffix ignored)."""
    m = _NUMBER.fullmatch(token.strip().lower())
    if m is None:
        raise IndepRunFailed(f"not a number: {token!r}")
    mantissa, letters = m.groups()
    scale = next((s for prefix, s in _SUFFIXES if letters.startswith(prefix)), 1.0)
    return float(mantissa) * scale


def point_limit(tran: str) -> int:
    """The count limit of `tran tstep tstop [tstart [tmax]] [uic]`.  Without tmax
    ngspice's longest step is the smaller of tstep and a fiftieth of the span
    (read from ngspice's own point counts)."""
    words = [w for w in tran.split() if w.lower() != "uic"]
    if len(words) < 3 or len(words) > 5 or words[0].lower() != "tran":
        raise IndepRunFailed(f"unreadable transient command: {tran.strip()!r}")
    tstep, tstop, *rest = (spice_value(w) for w in words[1:])
    span = tstop - (rest[0] if rest else 0.0)
    longest = rest[1] if len(rest) == 2 else min(tstep, span / 50)
    if tstep <= 0 or span <= 0 or longest <= 0:
        raise IndepRunFailed(f"transient without a positive step or span: {tran.strip()!r}")
    return max(AT_LEAST, math.ceil(PER_LONGEST_STEP * span / longest))


def limited(deck: str) -> str:
    """`deck` with `stop after N` right before each `tran` of its .control block."""
    lines, in_control = [], False
    for line in deck.splitlines():
        first = line.split()[0].lower() if line.strip() else ""
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        elif first == ".tran":
            raise IndepRunFailed("deck refused: a .tran card gets no count limit; "
                                 "write the transient as `tran` in a .control block")
        elif in_control and first == "tran":
            lines.append(f"{line[:len(line) - len(line.lstrip())]}stop after {point_limit(line)}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def halted(out: str) -> bool:
    """Whether ngspice's output says a transient was halted by its count limit."""
    return _HALTED.search(out) is not None


def prepare(work: Path) -> dict[str, str]:
    """Make `work` with the kit's .spiceinit and one simulation thread; the environment to run ngspice in."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((ngspice_dir() / ".spiceinit").read_text() + "\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run(deck: str, work: Path, name: str = "deck") -> str:
    """Run `deck` (given its count limits) as work/<name>.cir; return stdout and
    stderr, also kept in work/<name>.log.  Fails on a non-zero exit and on a
    transient halted by its count limit; other checks of the output are the caller's."""
    text = limited(deck)
    work = Path(work)
    env = prepare(work)
    (work / f"{name}.cir").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=work, capture_output=True, text=True, env=env)
    out = proc.stdout + proc.stderr
    log = work / f"{name}.log"
    log.write_text(out)
    if proc.returncode != 0:
        raise IndepRunFailed(f"independent ngspice run exit {proc.returncode}; see {log}")
    if halted(out):
        raise IndepRunFailed(f"independent ngspice run: a transient was halted at its count limit "
                             f"of accepted time points; see {log}")
    return out
