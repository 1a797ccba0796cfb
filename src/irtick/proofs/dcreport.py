"""`irtick dctest`: run the DC test, the mismatch runs and the start-up and
stability runs of irt_rbias on the extracted netlists, write their report into
docs/irt_rbias.md between the two REPORT markers, and every mismatch run's
values into RUNS (docs/irt_rbias_mismatch.tsv)."""
from __future__ import annotations

import datetime
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import parallel, paths
from ..corners import DC_POINTS, DC_REFERENCE
from . import dctest, loopstab, section
from .dctest import DcTestFailed, MismatchRun, Netlists, Row
from ..char.liberty_run import extract

DOC = paths.REPO / "docs" / "irt_rbias.md"
BEGIN = "<!-- dctest report: begin (written by `irtick dctest`) -->"
END = "<!-- dctest report: end -->"
COMMAND = ".venv/bin/irtick dctest"

# Every mismatch run of the report, one line each: kind, seed, run, BIAS and
# threshold as ngspice wrote them (six significant digits).
RUNS = paths.REPO / "docs" / "irt_rbias_mismatch.tsv"
RUNS_HEADER = "kind\tseed\trun\tbias_V\tthreshold_V"
# A re-simulated run's BIAS and threshold must equal RUNS's within this (V).
# ngspice draws the same device values for a given seed: on 2026-12-17 the 60
# runs of seed 11 simulated by the tests gave each BIAS and threshold to the
# same six digits as `irtick dctest` had written, on netlists extracted
# separately, and the CI runs of commit 52548e7 re-simulated all 180 within
# this margin.  The margin, ten units of the last digit written (1 uV), is left
# for the last digits of a Newton-converged voltage on another processor; it
# is over a thousand times below the runs' spread (a sigma of about 10 mV),
# so a run with other device values cannot pass.
RUN_MATCH_V = 10e-6


@dataclass(frozen=True)
class Report:
    rows: list[Row]
    op_rows: list[Row]
    mismatch: list[MismatchRun]
    stability: list[loopstab.StabRow]
    seconds: float
    date: str
    cores: int


def netlists(work: Path) -> Netlists:
    """The three cells drawn and extracted as `irtick char` extracts them."""
    duts = {name: extract(name, work / name)[0] for name in ("irt_rbias", "irt_sati_1", "irt_dly_1")}
    return Netlists(duts["irt_rbias"], duts["irt_sati_1"], duts["irt_dly_1"])


def collect(work: Path, workers: int | None = None, nets: Netlists | None = None) -> Report:
    """Every run of the report; independent sessions side by side, up to
    `workers` (default: the run's cores).  `nets`: the extracted netlists,
    when already made."""
    t0 = time.monotonic()
    nets = nets or netlists(work / "cells")
    rows = dctest.run(nets, work / "dc", workers=workers)
    ops = dctest.op_rows(nets, work / "op", workers=workers)
    mm = dctest.mismatch_kinds(nets, work / "mismatch", workers=workers)
    stab = loopstab.run(nets, work / "stab", workers=workers)
    return Report(rows, ops, mm, stab, time.monotonic() - t0, datetime.date.today().isoformat(),
                  workers or parallel.cores())


# --- the mismatch runs' table -------------------------------------------------------------

def runs_text(runs: list[MismatchRun]) -> str:
    return "\n".join([RUNS_HEADER, *(f"{r.kind}\t{r.seed}\t{r.index}\t{r.bias:.9g}\t{r.threshold:.9g}"
                                     for r in runs)]) + "\n"


def write_runs(runs: list[MismatchRun], path: Path = RUNS) -> None:
    if [r.key for r in runs] != dctest.mismatch_keys():
        raise DcTestFailed("the mismatch runs are not every kind, seed and run once, in order")
    path.write_text(runs_text(runs))


def read_runs(path: Path = RUNS) -> list[MismatchRun]:
    """Every run of RUNS: the header, then each run of dctest.mismatch_keys()
    once and in its order; anything else fails."""
    if not path.is_file():
        raise DcTestFailed(f"mismatch runs missing: {path}")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines or lines[0] != RUNS_HEADER:
        raise DcTestFailed(f"{path}: header {lines[0] if lines else None!r}, not {RUNS_HEADER!r}")
    runs = []
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        if len(f) != 5 or f[0] not in dctest.MISMATCH_KINDS:
            raise DcTestFailed(f"{path}:{n}: unparsed line {line!r}")
        try:
            seed, index = int(f[1]), int(f[2])
        except ValueError as e:
            raise DcTestFailed(f"{path}:{n}: unparsed line {line!r}") from e
        runs.append(MismatchRun(f[0], seed, index, dctest._number(f[3]), dctest._number(f[4])))
    want = dctest.mismatch_keys()
    got = [r.key for r in runs]
    if got != want:
        wrong = next((k for k, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
        raise DcTestFailed(f"{path}: {len(got)} runs, {len(want)} expected (each kind, seed and run "
                           f"once, in order); first difference at run line {wrong + 2}")
    return runs


def run_differences(committed: list[MismatchRun], fresh: list[MismatchRun],
                    tolerance: float = RUN_MATCH_V) -> list[str]:
    """Each fresh run against the committed run of the same kind, seed and
    index: BIAS and threshold within `tolerance`."""
    table = {r.key: r for r in committed}
    if len(table) != len(committed):
        return ["a committed run appears twice"]
    if not fresh:
        return ["no re-simulated run"]
    out = []
    for r in fresh:
        c = table.get(r.key)
        if c is None:
            out.append(f"run {r.key}: not in the committed runs")
            continue
        for what, a, b in (("BIAS", r.bias, c.bias), ("threshold", r.threshold, c.threshold)):
            if not abs(a - b) <= tolerance:
                out.append(f"run {r.key}: {what} {a:.6f} V, committed {b:.6f} V "
                           f"(tolerance {tolerance * 1e6:g} uV)")
    return out


def _mv(v: float) -> str:
    return f"{v * 1e3:+.1f}"


def _pt(r) -> str:
    return r.point.label


MISMATCH_NAMES = {"all": "MOS and rhigh", "mos": "MOS only", "res": "rhigh only"}


def _listed(items) -> str:
    items = [str(x) for x in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def mismatch_lines(runs: list[MismatchRun]) -> list[str]:
    """The report's mismatch section from every run (RUNS's or a new run's)."""
    seeds = dctest.MISMATCH_SEEDS
    L = ["", f"### Mismatch at tt 1.20 V 25 C ({len(seeds) * dctest.MISMATCH_RUNS} runs of each kind: seeds "
         f"{', '.join(str(s) for s in seeds)}, {dctest.MISMATCH_RUNS} runs each)", "",
         f"Every run's BIAS and threshold are in `docs/{RUNS.name}`, written by the same command.  "
         f"The tests (`tests/test_proof_dctest.py`) compute the rows below and the verdict from that table, "
         f"and re-simulate the {dctest.MISMATCH_RUNS} runs of seeds {_listed(seeds)} of each kind "
         f"with this command's deck, whose BIAS and threshold must equal the table's within "
         f"{RUN_MATCH_V * 1e6:g} uV; `tests/test_proof_mismatch_indep.py` draws every run again with a "
         f"deck of its own, and draws of its own (\"The mismatch figures drawn again\").", "",
         "| devices varied | mean error (mV) | sigma (mV) | 3 sigma (mV) | BIAS mean (V) | BIAS sigma (mV) |",
         "|---|---|---|---|---|---|"]
    for k in dctest.MISMATCH_KINDS:
        m, s = dctest.mean_sigma(dctest.mismatch_errors(runs, k))
        bm, bs = dctest.mean_sigma([x.bias for x in runs if x.kind == k])
        L.append(f"| {MISMATCH_NAMES[k]} | {_mv(m)} | {s * 1e3:.1f} | {3 * s * 1e3:.1f} | {bm:.4f} | "
                 f"{bs * 1e3:.1f} |")
    m, s = dctest.mean_sigma(dctest.mismatch_errors(runs, dctest.MISMATCH_GATE_KIND))
    bad = dctest.mismatch_problems(runs)
    L += ["", f"Half the swing at tt 1.20 V: {dctest.half_swing() * 1e3:.1f} mV.  With "
          f"{MISMATCH_NAMES[dctest.MISMATCH_GATE_KIND]} varying, |mean| + 3 sigma is "
          f"{(abs(m) + 3 * s) * 1e3:.1f} mV; it must lie inside half the swing.  Verdict: "
          f"**{'pass' if not bad else 'FAIL: ' + '; '.join(bad)}**.", ""]
    return L


def markdown(rep: Report) -> str:
    ok = not dctest.problems(rep.rows)
    closed = [r.error for r in rep.rows if r.threshold is not None]
    opened = [r.open_error for r in rep.rows if r.open_threshold is not None]
    ref = next(r for r in rep.rows if r.point == DC_REFERENCE)
    L = [BEGIN, "",
         f"Made by `{COMMAND}` on {rep.date} ({rep.seconds:.0f} s wall, up to {rep.cores} ngspice "
         f"sessions side by side), on the klayout-pex 2.5D netlists of irt_rbias, irt_sati_1 and "
         f"irt_dly_1 drawn from the source; BIAS loaded by one irt_sati_1 and the tracks of "
         f"{dctest.DC_TRACKS} irt_dly_1.", "",
         "### Closed loop", "",
         "| point | BIAS (V) | midpoint (V) | threshold (V) | error (mV) | irt_rbias current (uA) |",
         "|---|---|---|---|---|---|"]
    for r in rep.rows:
        if r.threshold is None:
            L.append(f"| {_pt(r)} | {'-' if r.bias is None else f'{r.bias:.4f}'} | {r.midpoint:.4f} | "
                     f"not decided: {r.failure} | - | - |")
        else:
            L.append(f"| {_pt(r)} | {r.bias:.4f} | {r.midpoint:.4f} | {r.threshold:.4f} | {_mv(r.error)} | "
                     f"{r.current * 1e6:.1f} |")
    L += ["", f"Tolerance: {dctest.TOLERANCE_V * 1e3:g} mV either side of the midpoint.  "
          f"Verdict: **{'pass at every point' if ok else 'FAIL'}**"
          + (f"; worst error {_mv(dctest.worst(closed))} mV, spread (greatest minus least error) "
             f"{dctest.spread(closed) * 1e3:.1f} mV." if closed else "."), ""]
    L += [f"### Loop open: BIAS held at the tt 25 C closed-loop value ({ref.bias:.4f} V)", "",
          "| point | threshold (V) | error (mV) |", "|---|---|---|"]
    for r in rep.rows:
        L.append(f"| {_pt(r)} | " + (f"{r.open_threshold:.4f} | {_mv(r.open_error)} |"
                                     if r.open_threshold is not None else "not decided | - |"))
    if opened:
        L += ["", f"Spread with the loop open: {dctest.spread(opened) * 1e3:.1f} mV (worst error "
              f"{_mv(dctest.worst(opened))} mV), against {dctest.spread(closed) * 1e3:.1f} mV closed."]
    L += ["", "### What a DC operating point alone gives (shown, not used by the test)", "",
          "| point | BIAS (V) | threshold error (mV) |", "|---|---|---|"]
    for r in rep.op_rows:
        L.append(f"| {_pt(r)} | {r.bias:.4f} | "
                 + (f"{_mv(r.error)} |" if r.threshold is not None else f"not decided: {r.failure} |"))
    L += mismatch_lines(rep.mismatch)
    L += ["### Start-up and stability", "",
          "| point | tracks | final BIAS (V) | within 1% after (ns) | overshoot (%) | DC loop gain | "
          "unity gain (MHz) | phase margin (deg) |", "|---|---|---|---|---|---|---|---|"]
    for r in rep.stability:
        if r.startup is None or r.gain is None:
            L.append(f"| {_pt(r)} | {r.tracks} | not decided: {r.failure} | | | | | |")
            continue
        s, g = r.startup, r.gain
        L.append(f"| {_pt(r)} | {r.tracks} | {s.final:.4f} | {s.settle_ns:.0f} | {s.overshoot * 100:.2f} | "
                 f"{g.dc_gain:.2f} | {g.unity_hz / 1e6:.1f} | {g.phase_margin:.1f} |")
    sp = loopstab.problems(rep.stability)
    L += ["", f"Limits: within {loopstab.SETTLE_BAND:.0%} of the final value no later than "
          f"{loopstab.SETTLE_LIMIT_NS:g} ns after the supply starts to rise, overshoot at most "
          f"{loopstab.OVERSHOOT_LIMIT:.0%}, phase margin at least {loopstab.PHASE_MARGIN_LIMIT:g} deg, "
          f"final BIAS at least {loopstab.RAIL_MARGIN_V} V from both rails.  Verdict: "
          f"**{'pass' if not sp else 'FAIL: ' + '; '.join(sp)}**.", "", END]
    return "\n".join(L)


def write_doc(text: str, doc: Path = DOC) -> None:
    section.replace(doc, BEGIN, END, text)


# --- the committed report ---------------------------------------------------------------------

_CLOSED_ROW = re.compile(r"^\| (\w+ \d\.\d\d V -?\d+ C) \| (\d\.\d{4}) \| ")


def closed_loop_bias(doc: Path = DOC) -> dict[str, float]:
    """{point label: BIAS (V)} of the committed closed-loop table, at every DC
    point; a missing section or table, a point without a BIAS (not decided), or
    a missing, repeated or garbled row raises DcTestFailed."""
    text = section.body(doc, BEGIN, END, DcTestFailed)
    if "### Closed loop" not in text:
        raise DcTestFailed(f"{doc}: no closed-loop table")
    table = text.split("### Closed loop", 1)[1].split("###", 1)[0]
    rows: dict[str, float] = {}
    for line in table.splitlines():
        if not line.startswith("| ") or line.startswith("| point "):
            continue
        m = _CLOSED_ROW.match(line)
        if m is None or m.group(1) in rows:
            raise DcTestFailed(f"{doc}: unparsed or repeated closed-loop row {line!r}")
        rows[m.group(1)] = float(m.group(2))
    want = [p.label for p in DC_POINTS]
    if sorted(rows) != sorted(want):
        raise DcTestFailed(f"{doc}: closed-loop rows for {sorted(rows)}, expected {sorted(want)}")
    return rows
