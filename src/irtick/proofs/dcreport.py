"""`irtick dctest`: run the DC test, the mismatch runs and the start-up and
stability runs of irt_rbias on the extracted netlists, and write their report
into docs/irt_rbias.md between the two REPORT markers."""
from __future__ import annotations

import datetime
import time
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..corners import DC_REFERENCE
from . import dctest, loopstab
from .dctest import Netlists, Row
from ..char.liberty_run import extract

DOC = paths.REPO / "docs" / "irt_rbias.md"
BEGIN = "<!-- dctest report: begin (written by `irtick dctest`) -->"
END = "<!-- dctest report: end -->"
COMMAND = ".venv/bin/irtick dctest"


@dataclass(frozen=True)
class Report:
    rows: list[Row]
    op_rows: list[Row]
    mismatch: dict[str, list[dctest.MismatchRun]]
    stability: list[loopstab.StabRow]
    areas: dict[str, float]
    seconds: float
    date: str


def netlists(work: Path) -> tuple[Netlists, dict[str, float]]:
    """The three cells drawn and extracted as `irtick char` extracts them."""
    duts, areas = {}, {}
    for name in ("irt_rbias", "irt_sati_1", "irt_dly_1"):
        duts[name], areas[name] = extract(name, work / name)
    return Netlists(duts["irt_rbias"], duts["irt_sati_1"], duts["irt_dly_1"]), areas


def collect(work: Path, workers: int | None = None) -> Report:
    """Every run of the report; independent sessions side by side, up to `workers`
    (default: the run's cores)."""
    t0 = time.monotonic()
    nets, areas = netlists(work / "cells")
    rows = dctest.run(nets, work / "dc", workers=workers)
    ops = dctest.op_rows(nets, work / "op", workers=workers)
    mm = dctest.mismatch_kinds(nets, work / "mismatch", workers=workers)
    stab = loopstab.run(nets, work / "stab", workers=workers)
    return Report(rows, ops, mm, stab, areas, time.monotonic() - t0,
                  datetime.date.today().isoformat())


def _mv(v: float) -> str:
    return f"{v * 1e3:+.1f}"


def _pt(r) -> str:
    p = r.point
    return f"{p.name} {p.vdd:.2f} V {p.temp:g} C"


def markdown(rep: Report) -> str:
    ok = not dctest.problems(rep.rows)
    closed = [r.error for r in rep.rows if r.threshold is not None]
    opened = [r.open_error for r in rep.rows if r.open_threshold is not None]
    ref = next(r for r in rep.rows if r.point == DC_REFERENCE)
    L = [BEGIN, "",
         f"Made by `{COMMAND}` on {rep.date} ({rep.seconds:.0f} s wall), on the klayout-pex 2.5D "
         f"netlists of irt_rbias, irt_sati_1 and irt_dly_1 drawn from the source; BIAS loaded by one "
         f"irt_sati_1 and the tracks of {dctest.DC_TRACKS} irt_dly_1.", "",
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
    n_runs = len(dctest.MISMATCH_SEEDS) * dctest.MISMATCH_RUNS
    half = (dctest.SWING_HIGH_FRACTION - dctest.SWING_LOW_FRACTION) / 2 * DC_REFERENCE.vdd
    L += ["", f"### Mismatch at tt 1.20 V 25 C ({n_runs} runs: seeds "
          f"{', '.join(str(s) for s in dctest.MISMATCH_SEEDS)}, {dctest.MISMATCH_RUNS} runs each)", "",
          "| devices varied | mean error (mV) | sigma (mV) | 3 sigma (mV) | BIAS mean (V) | BIAS sigma (mV) |",
          "|---|---|---|---|---|---|"]
    names = {"all": "MOS and rhigh", "mos": "MOS only", "res": "rhigh only"}
    for k, runs in rep.mismatch.items():
        m, s = dctest.mean_sigma([x.threshold - dctest.midpoint(DC_REFERENCE) for x in runs])
        bm, bs = dctest.mean_sigma([x.bias for x in runs])
        L.append(f"| {names[k]} | {_mv(m)} | {s * 1e3:.1f} | {3 * s * 1e3:.1f} | {bm:.4f} | {bs * 1e3:.1f} |")
    L += ["", f"Half the swing at tt 1.20 V: {half * 1e3:.1f} mV.", ""]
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
    page = doc.read_text()
    if page.count(BEGIN) != 1 or page.count(END) != 1:
        raise ValueError(f"{doc}: the report markers must each appear once")
    head, rest = page.split(BEGIN)
    _old, tail = rest.split(END)
    doc.write_text(head + text + tail)
