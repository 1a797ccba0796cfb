"""The kit's KLayout DRC (run_drc.py, maximal deck, no density) and its verdict."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .. import kit
from ..kit import MissingInput
from . import fresh_run_dir

# the maximal deck defines several hundred rule categories; fewer means a deck
# that did not run in full (a disabled or broken rule table)
MIN_CATEGORIES = 300


@dataclass
class DrcResult:
    top: str
    counts: dict[str, int] = field(default_factory=dict)   # rule -> violations
    categories: int = 0
    run_dir: Path | None = None

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def violated(self) -> list[str]:
        return sorted(k for k, v in self.counts.items() if v)


def read_report(report: Path) -> tuple[dict[str, int], int]:
    """Violations per rule category of a KLayout report database, and the number of categories."""
    if not report.is_file():
        raise MissingInput(f"DRC report missing: {report}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(report))
    except Exception as e:  # a garbled report is a failed check, never a zero
        raise MissingInput(f"DRC report unreadable: {report}: {e}") from e
    counts: dict[str, int] = {}
    n = 0
    for cat in db.each_category():
        n += 1
        counts[cat.name()] = cat.num_items()
    return counts, n


_VIOLATED = re.compile(r"Violated rules are\s*:\s*\{(.*)\}")
_PASSED = "No DRC violations detected"


def read_log_verdict(log_text: str) -> set[str] | None:
    """Rules the run's log names as violated (empty set when it says clean), None if undecided."""
    m = _VIOLATED.search(log_text)
    if m:
        return {r.strip().strip("'\"") for r in m.group(1).split(",") if r.strip()}
    if _PASSED in log_text:
        return set()
    return None


def judge(top: str, report: Path, log_text: str) -> DrcResult:
    counts, n = read_report(report)
    if n < MIN_CATEGORIES:
        raise MissingInput(f"DRC report {report} has {n} rule categories, fewer than {MIN_CATEGORIES}")
    logged = read_log_verdict(log_text)
    if logged is None:
        raise MissingInput("DRC log has no verdict line")
    result = DrcResult(top, counts, n, report.parent)
    if set(result.violated()) != logged:
        raise MissingInput(f"DRC log names {sorted(logged)} but the report holds {result.violated()}")
    return result


def run(gds: Path, top: str, run_dir: Path, extra_args: tuple[str, ...] = ()) -> DrcResult:
    """Run the kit's deck on `top` of `gds` (one thread, density rules off)."""
    run_dir = fresh_run_dir("DRC", (gds,), run_dir)
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", "--mp=1", "--density_thr=1", *extra_args]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "run_drc.out").write_text(log)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if proc.returncode not in (0, 1) or len(reports) != 1:
        raise MissingInput(f"kit DRC did not finish on {top} (exit {proc.returncode}); see {run_dir}")
    result = judge(top, reports[0], log)
    if (proc.returncode == 0) != result.clean:
        raise MissingInput(f"kit DRC exit {proc.returncode} disagrees with its report")
    return result
