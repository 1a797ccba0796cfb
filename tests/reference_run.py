"""The CI's reference run: a fixed piece of work timed on the machine of each
CI run, so that the run's cost can be stated in a unit that moves with the
machine (docs/ci.md, "The reference run"); this file holds no tests.

Four parts, in the mix of the tools that CI's CPU seconds go to: an ngspice
transient with the kit's models, KLayout region operations, OpenSTA reading
the kit's Liberty, plain Python.  Their inputs are tests/cases/reference/,
whose work never changes (tests/test_costs.py pins them).  `measure(copies)` runs `copies` of the whole set at once, one
per core that the tests use, so that the cores are as busy as under the tests;
each part's CPU seconds come from the kernel's account of that one child
(os.wait4).  A part that exits non-zero, is halted by its count limit or does
not print its expected line fails the run: the reference is never a guess.
"""
from __future__ import annotations

import os
import re
import statistics
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import indep_ngspice
from irtick.kit import kit_file

CASES = Path(__file__).parent / "cases" / "reference"


class ReferenceFailed(RuntimeError):
    """A part of the reference run did not run to its expected end."""


@dataclass(frozen=True)
class Part:
    name: str
    argv: tuple[str, ...]
    expect: re.Pattern[str]         # the line the part prints when it ran to its end


def parts() -> tuple[Part, ...]:
    return (
        Part("ngspice", ("ngspice", "-b", "ring.cir"),
             re.compile(r"^reference ring period (\d\.\d+E-10)$", re.M)),
        Part("klayout", ("klayout", "-b", "-r", str(CASES / "regions.rb")),
             re.compile(r"^reference regions 12100 12100 12100 12100 15716 45386 1250$", re.M)),
        Part("sta", ("sta", "-no_init", "-no_splash", "-exit", str(CASES / "liberty.tcl")),
             re.compile(r"^reference sta 1260 cells$", re.M)),
        Part("python", (sys.executable, str(CASES / "words.py")),
             re.compile(r"^reference words 400000 61686\.845$", re.M)),
    )


def _cpu_of(argv: tuple[str, ...], work: Path, log: Path, env: dict[str, str]) -> tuple[float, str]:
    """Run argv in `work`; its own CPU seconds (user + system, children included) and its output."""
    with open(log, "w") as out:
        try:
            p = subprocess.Popen(argv, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError as err:
            raise ReferenceFailed(f"reference part {argv[0]}: not found") from err
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise ReferenceFailed(f"reference part {argv[0]}: exit {p.returncode}; see {log}")
    return usage.ru_utime + usage.ru_stime, text


def run_copy(work: Path) -> dict[str, float]:
    """One copy of the four parts, one after another in `work`: CPU seconds by part."""
    env = dict(indep_ngspice.prepare(work), REF_LIBERTY_DIR=str(kit_file("libs.ref/sg13g2_stdcell/lib")))
    (work / "ring.cir").write_text(indep_ngspice.limited((CASES / "ring.cir").read_text()))
    cpu = {}
    for part in parts():
        seconds, text = _cpu_of(part.argv, work, work / f"{part.name}.log", env)
        if part.name == "ngspice" and indep_ngspice.halted(text):
            raise ReferenceFailed(f"reference part ngspice: halted at its count limit; see {work}/ngspice.log")
        if not part.expect.search(text):
            raise ReferenceFailed(f"reference part {part.name}: its expected line "
                                  f"{part.expect.pattern!r} is missing; see {work}/{part.name}.log")
        cpu[part.name] = seconds
    return cpu


@dataclass(frozen=True)
class Reference:
    """CPU seconds of each copy of one measurement, by part."""
    copies: tuple[dict[str, float], ...]

    @property
    def totals(self) -> list[float]:
        return [sum(c.values()) for c in self.copies]

    @property
    def seconds(self) -> float:
        """CPU seconds of one copy, the mean over the copies: one reference unit (RU) on this machine."""
        return statistics.fmean(self.totals)

    def by_part(self) -> dict[str, float]:
        return {name: statistics.fmean(c[name] for c in self.copies) for name in self.copies[0]}


def measure(copies: int, work: Path) -> Reference:
    """`copies` copies of the reference run at once, each in work/<i>/."""
    if copies < 1:
        raise ReferenceFailed(f"reference run: {copies} copies")
    results: list[dict[str, float] | BaseException] = [RuntimeError("not run")] * copies

    def one(i: int) -> None:
        try:
            results[i] = run_copy(work / str(i))
        except BaseException as err:          # handed to the caller below
            results[i] = err

    threads = [threading.Thread(target=one, args=(i,)) for i in range(copies)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for r in results:
        if isinstance(r, BaseException):
            raise ReferenceFailed(str(r)) from r
    return Reference(tuple(results))            # type: ignore[arg-type]


if __name__ == "__main__":
    # python tests/reference_run.py COPIES WORK: one measurement, printed as JSON.
    import json
    ref = measure(int(sys.argv[1]), Path(sys.argv[2]))
    print(json.dumps({"copies": list(ref.copies), "seconds": ref.seconds}))
