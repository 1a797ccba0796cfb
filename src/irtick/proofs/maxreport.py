"""`irtick maxclock`: the highest clock of irt_tdctap_1 and of the kit's tap
(irtick.proofs.maxclock), written into docs/irt_tdctap_1.md between the two
markers (only that section; other sections of the page are left as they are)."""
from __future__ import annotations

import datetime
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..corners import CORNERS, NOMINAL_BIAS
from ..signoff.lvs import LvsResult
from . import maxclock as mc

DOC = paths.REPO / "docs" / "irt_tdctap_1.md"
BEGIN = "<!-- maxclock:begin -->"
END = "<!-- maxclock:end -->"
COMMAND = ".venv/bin/irtick maxclock"
# the aim of the specification: the kit tap's period over ours, at each corner
RATIO_AIM = 1.3


@dataclass(frozen=True)
class Report:
    measures: list[mc.Measure]
    kit_lvs: dict[str, LvsResult]
    notes: dict[str, str]          # tap name -> how its netlist was made
    date: str
    taps: tuple[mc.Tap, ...] = ()

    def get(self, tap: str, corner: str, bias_point: str | None = None) -> mc.Measure:
        found = [m for m in self.measures
                 if m.tap == tap and m.corner == corner and m.bias_point == bias_point]
        if len(found) != 1:
            raise mc.MaxclockFailed(f"{len(found)} measures of {tap} at {corner}, "
                                    f"bias {bias_point}, one expected")
        return found[0]


# Rows of the results, in order: (tap, bias point, label).  The aim is judged on
# the highest toggle rate, BIAS tied to VDD; the nominal bias is reported beside it.
ROWS = ((mc.OUR_CELL, "vdd", "irt_tdctap_1, BIAS = VDD"),
        (mc.OUR_CELL, "nominal", f"irt_tdctap_1, BIAS {NOMINAL_BIAS:.2f} V"),
        ("kit", None, "kit"))
AIM_POINT = "vdd"


def label(tap: str, bias_point: str | None) -> str:
    found = [r[2] for r in ROWS if r[:2] == (tap, bias_point)]
    if len(found) != 1:
        raise mc.MaxclockFailed(f"no row for {tap} at bias {bias_point}")
    return found[0]


def ratio(kit_ps: float, ours_ps: float) -> float:
    """Kit period over ours: above 1 when our tap clocks faster."""
    return kit_ps / ours_ps


def short_of_aim(rep: Report, bias_point: str = AIM_POINT) -> list[str]:
    """Corners whose ratio (irt_tdctap_1 at `bias_point`) is under RATIO_AIM."""
    out = []
    for c in sorted({m.corner for m in rep.measures}):
        r = ratio(rep.get("kit", c).shortest_ps, rep.get(mc.OUR_CELL, c, bias_point).shortest_ps)
        if r < RATIO_AIM:
            out.append(f"{c}: ratio {r:.2f} under {RATIO_AIM} ({label(mc.OUR_CELL, bias_point)})")
    return out


def limit_text(m: mc.Measure) -> str:
    """What limits one tap at one corner, from what the runs showed."""
    parts = [f"first failure at {m.first_fail_ps:g} ps: {m.fail}"]
    lim = m.at_fail
    if lim is not None:
        cq = ("Q missed an edge" if lim.clk_q_ps is None
              else f"CLK to Q up to {lim.clk_q_ps:.0f} ps")
        parts.append(f"there (clock low {m.first_fail_ps / 2:g} ps) Y crossed at least "
                     f"{lim.slack_ps:.0f} ps before each CLK edge, {cq}, against a read "
                     f"{m.first_fail_ps - mc.RAMP_PS / 2:g} ps after the edge")
    return "; ".join(parts)


def _ps(v: float | None) -> str:
    return "n/a" if v is None else f"{v:.0f}"


def markdown(rep: Report) -> str:
    corner_names = [c for c in CORNERS if any(m.corner == c for m in rep.measures)]
    L = [BEGIN, "", "## Highest clock after extraction", "",
         f"Command `{COMMAND}`, run {rep.date}.  Module irtick.proofs.maxclock; every figure "
         "below is from that run.", "",
         "### Definition", "",
         f"- Netlists: irt_tdctap_1 {rep.notes.get(mc.OUR_CELL, '')}; the kit tap "
         f"(sg13g2_buf_1 from A to Y, Y into sg13g2_dfrbp_1's D, RESET_B at VDD): "
         f"{rep.notes.get('kit', '')}.",
         f"- CLK: ideal clock of period T, 50% duty at VDD/2, linear edges of {mc.RAMP_PS:g} ps "
         "0-100%.",
         "- BIAS (irt_tdctap_1 only): tied to VDD, where the starved stage is at its fastest, "
         "for the tap's highest toggle rate; and at the nominal bias of its Liberty, "
         f"{NOMINAL_BIAS:.2f} V.  The aim is judged on the first.",
         f"- A: data toggling every cycle, edges of {mc.RAMP_PS:g} ps.  The phase, the same "
         "for both taps: each bit is centred on its CLK rising edge at the tap's output Y "
         "(Y's 50% crossings fall halfway between CLK rising edges).  Y is the kit flop's D "
         "itself, and in irt_tdctap_1 the sibling of the flop's D, both driven from N1 by the "
         "same inverter.  So each rising edge of A comes earlier by the tap's A-to-Y delay of "
         "a rising edge and each falling edge by that of a falling edge, both measured first "
         f"with isolated edges (A toggling every {mc.CAL_PERIOD_PS / 2:g} ps, same corner, "
         "loads and BIAS; the columns 'A to Y' below).  The stage's delay is the tap's "
         "latency and a delay line's resolution; centred at A it would sit inside half a "
         "period, and the figure would measure the stage rather than the sampling.  A period "
         "at which A's pulses would be shorter than one edge (the rise and fall delays "
         "differ by nearly T) has no room for this phase and counts as failing.",
         f"- {mc.CYCLES} sampled clock edges per trial; Q read at the start of the next CLK "
         f"rise (T - {mc.RAMP_PS / 2:g} ps after the edge).",
         f"- Loads: Y drives A of a second copy of the same tap on the same CLK; Q, and the "
         f"second tap's Q and Y, {mc.Q_LOAD_FF:g} fF each.",
         f"- Pass: every read within {mc.SETTLE_BAND:.0%} of VDD of the expected rail (a read "
         "on the wrong side of VDD/2 is a wrong bit, one outside the band on the right side a Q "
         "not settled in the cycle).",
         f"- Bisection: {mc.STEPS} halvings of [{mc.LO_PS:g}, {mc.HI_PS:g}] ps after checking "
         f"that the lower bound fails and the upper one passes; resolution "
         f"{(mc.HI_PS - mc.LO_PS) / 2 ** mc.STEPS:g} ps.  It assumes one boundary between them.",
         "- One ngspice session (one thread) per trial, the kit's cornerMOSlv.lib section of "
         f"the corner, reltol {mc.bench.RELTOL:g}, time step at most {mc.TMAX_PS:g} ps.", "",
         "### Results", "",
         "| corner | tap | shortest passing T (ps) | first failing T (ps) | highest clock (GHz) "
         "| A to Y, rise / fall (ps) | Y before CLK, least (ps) | CLK to Q, longest (ps) |",
         "|---|---|---|---|---|---|---|---|"]
    for c in corner_names:
        cn = CORNERS[c]
        for tap, point, name in ROWS:
            m = rep.get(tap, c, point)
            lim = m.at_pass
            ph = (f"{m.phase.rise_ps:.0f} / {m.phase.fall_ps:.0f}" if m.phase else "n/a")
            L.append(f"| {c} {cn.vdd:.2f} V {cn.temp:g} C | {name} | {m.shortest_ps:g} | "
                     f"{m.first_fail_ps:g} | {1000 / m.shortest_ps:.2f} | {ph} | "
                     f"{_ps(lim.slack_ps if lim else None)} | "
                     f"{_ps(lim.clk_q_ps if lim else None)} |")
    L += ["", "'A to Y' is the calibration of the phase (isolated edges); the last two columns "
          "are read from the waveforms at the shortest passing period (50% crossings).", ""]
    for c in corner_names:
        for tap, point, name in ROWS[:2]:
            r = ratio(rep.get("kit", c).shortest_ps, rep.get(tap, c, point).shortest_ps)
            verdict = "meets" if r >= RATIO_AIM else "**does not meet**"
            aim = "" if point == AIM_POINT else " (reported beside it; the aim is judged on BIAS = VDD)"
            L.append(f"- {c}: ratio kit / {name} = {r:.2f}; {verdict} the aim of {RATIO_AIM}{aim}.")
    L += ["", "What limits each:", ""]
    for c in corner_names:
        for tap, point, name in ROWS:
            L.append(f"- {name} at {c}: {limit_text(rep.get(tap, c, point))}.")
    L += ["", "tests/test_maxclock.py (heavy) compares the tt figures with a fresh run and "
          "re-simulates each tap in a deck of its own one period above the shortest passing "
          "period and one below the first failing one.", ""]
    L += ["Kit LVS of the extracted kit cells against the kit CDL (run_lvs.py, deep mode, "
          "verdict from the log and the cross-reference): " +
          ", ".join(f"{cell} {'match' if r.match else 'MISMATCH: ' + '; '.join(r.problems[:3])}"
                    for cell, r in sorted(rep.kit_lvs.items())) + ".", "", END]
    return "\n".join(L) + "\n"


def doc_periods(page: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(corner, row label): (shortest passing, first failing)} from the results
    table of the section; a section without its table rows fails."""
    if page.count(BEGIN) != 1 or page.count(END) != 1:
        raise mc.MaxclockFailed("the maxclock section markers must each appear once")
    body = page.split(BEGIN)[1].split(END)[0]
    out = {}
    for line in body.splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) == 8 and f[0].split()[0] in CORNERS and f[1] in [r[2] for r in ROWS]:
            out[(f[0].split()[0], f[1])] = (float(f[2]), float(f[3]))
    if not out:
        raise mc.MaxclockFailed("no result rows in the maxclock section")
    return out


def write_doc(text: str, doc: Path = DOC) -> None:
    """Replace the section between the markers; create the page with only this
    section if it does not exist; append the section if the page has no markers."""
    if not doc.exists():
        doc.write_text("# irt_tdctap_1\n\n" + text)
        return
    page = doc.read_text()
    nb, ne = page.count(BEGIN), page.count(END)
    if (nb, ne) == (0, 0):
        doc.write_text(page.rstrip("\n") + "\n\n" + text)
        return
    if (nb, ne) != (1, 1) or page.index(BEGIN) > page.index(END):
        raise ValueError(f"{doc}: the maxclock markers must each appear once, begin before end")
    head, rest = page.split(BEGIN)
    _old, tail = rest.split(END)
    doc.write_text(head + text.rstrip("\n") + tail)


def collect(work: Path, tap_netlist: Path | None = None, corner_names=("tt", "ss")) -> Report:
    """Extract both taps, measure each at each corner."""
    kit_tap, checks = mc.extract_kit(work / "kit")
    if tap_netlist is None:
        ours = mc.extract_ours(work / mc.OUR_CELL / "extract")
    else:
        ours = mc.our_tap(tap_netlist, f"from the netlist {tap_netlist} given on the command line")
    ms = mc.measure_all([ours, kit_tap], [CORNERS[c] for c in corner_names], work)
    return Report(ms, checks, {mc.OUR_CELL: ours.note, "kit": kit_tap.note},
                  datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  (ours, kit_tap))
