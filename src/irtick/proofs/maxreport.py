"""`irtick maxclock`: the highest clock of irt_tdctap_1 and of the kit's tap
(irtick.proofs.maxclock), written into docs/irt_tdctap_1.md between the two
markers (only that section; other sections of the page are left as they are).
`page_rows` reads the rows of that section back, and `check` (`irtick maxclock
--check`) runs the boundary check of maxclock on them without a search."""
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


def search_text() -> str:
    """The rule of the search, for the Definition list."""
    return (f"- Search: the bracket starts from the Liberty: its lower bound is twice the longer "
            f"of the flop's least CLK high and low pulses (min_pulse_width at CLK slew "
            f"{mc.PULSE_SLEW_NS:g} ns; irt_tdctap_1's committed Liberty at BIAS "
            f"{NOMINAL_BIAS:.2f} V, sg13g2_dfrbp_1's in the kit's Liberty of the corner), below "
            f"which a 50% duty gives one clock phase less than the Liberty allows; its upper bound "
            f"is {mc.MULTIPLE:g} times that.  The lower bound must fail and the upper one pass; if "
            f"not, the bracket moves at most {mc.WIDENINGS} times (a passing lower bound becomes "
            f"the upper bound over half of it, a failing upper bound the lower bound under twice "
            f"it), else the measure fails.  Then {mc.STEPS} halvings; the passing end rounded up "
            f"and the failing end rounded down to {mc.ROUND_PS:g} ps are the figures below, run "
            f"again (the one must pass, the other fail) and at most {mc.RESOLUTION_PS:g} ps apart, "
            f"else the measure fails.  It assumes one boundary in the bracket.")


def bracket_text(m: mc.Measure) -> str:
    s = m.searched
    if s is None:
        return "n/a"
    moved = "" if s.moves == 0 else f", moved {s.moves} times to [{s.bracket[0]:g}, {s.bracket[1]:g}]"
    return f"[{s.start[0]:g}, {s.start[1]:g}]{moved}"


# How the page is checked (tests/test_proof_maxclock.py), for the page's text.
CHECK_TEXT = (
    "tests/test_proof_maxclock.py (heavy) checks each row at its boundary at tt and ss "
    "(irtick.proofs.maxclock.check_boundary, the product's trial and phase calibration, on "
    "the taps extracted in the test run): a trial at the shortest passing period must pass, "
    "one at the first failing period must fail, and the two must lie at most "
    f"{mc.RESOLUTION_PS:g} ps apart; the row irt_tdctap_1, BIAS = VDD at tt moved by its own "
    "gap to either side must fail that check.  It also re-simulates each tap at tt in a deck "
    "of its own, 2 ps above the shortest passing period (must pass) and 2 ps below the first "
    f"failing one (must fail).  `{COMMAND} --check` runs the same check on the page's rows; the "
    f"full search runs only in `{COMMAND}`.")


def period(ps: float) -> str:
    """A reported period as the page writes it: exactly, on the ROUND_PS grid."""
    text = f"{ps:.2f}".rstrip("0").rstrip(".")
    if abs(float(text) - ps) > 1e-9:
        raise mc.MaxclockFailed(f"period {ps!r} ps is not on the {mc.ROUND_PS:g} ps grid")
    return text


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
         search_text(),
         "- One ngspice session (one thread) per trial, the kit's cornerMOSlv.lib section of "
         f"the corner, reltol {mc.bench.RELTOL:g}, time step at most {mc.TMAX_PS:g} ps.", "",
         "### Results", "",
         "| corner | tap | shortest passing T (ps) | first failing T (ps) | highest clock (GHz) "
         "| A to Y, rise / fall (ps) | Y before CLK, least (ps) | CLK to Q, longest (ps) |",
         "|---|---|---|---|---|---|---|---|"]
    for c in corner_names:
        for tap, point, name in ROWS:
            m = rep.get(tap, c, point)
            lim = m.at_pass
            ph = (f"{m.phase.rise_ps:.0f} / {m.phase.fall_ps:.0f}" if m.phase else "n/a")
            L.append(f"| {CORNERS[c].label} | {name} | {period(m.shortest_ps)} | "
                     f"{period(m.first_fail_ps)} | {1000 / m.shortest_ps:.2f} | {ph} | "
                     f"{_ps(lim.slack_ps if lim else None)} | "
                     f"{_ps(lim.clk_q_ps if lim else None)} |")
    L += ["", "'A to Y' is the calibration of the phase (isolated edges); the last two columns "
          "are read from the waveforms at the shortest passing period (50% crossings).", "",
          "Brackets of the search (ps): " + "; ".join(
              f"{c} {name} {bracket_text(rep.get(tap, c, point))}"
              for c in corner_names for tap, point, name in ROWS) + ".", ""]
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
    L += ["", CHECK_TEXT, ""]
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
            key = (f[0].split()[0], f[1])
            if key in out:
                raise mc.MaxclockFailed(f"row '{f[1]}' at {key[0]} twice in the maxclock section")
            try:
                out[key] = (float(f[2]), float(f[3]))
            except ValueError as e:
                raise mc.MaxclockFailed(f"unparsed period in the maxclock row {line.strip()!r}") from e
    if not out:
        raise mc.MaxclockFailed("no result rows in the maxclock section")
    return out


def page_rows(page: str, corner_names=("tt", "ss")) -> list[mc.Row]:
    """Every row of ROWS at each corner, with its periods from the page; a row
    the page lacks fails."""
    periods = doc_periods(page)
    out = []
    for c in corner_names:
        for tap, point, name in ROWS:
            if (c, name) not in periods:
                raise mc.MaxclockFailed(f"no row '{name}' at {c} in the maxclock section")
            best, worst = periods[(c, name)]
            out.append(mc.Row(tap, point, c, best, worst))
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


def taps(work: Path, tap_netlist: Path | None = None) -> tuple[mc.Tap, mc.Tap, dict[str, LvsResult]]:
    """Both taps extracted (ours from `tap_netlist` when given), and the kit LVS."""
    kit_tap, checks = mc.extract_kit(work / "kit")
    if tap_netlist is None:
        ours = mc.extract_ours(work / mc.OUR_CELL / "extract")
    else:
        ours = mc.our_tap(tap_netlist, f"from the netlist {tap_netlist} given on the command line")
    return ours, kit_tap, checks


def check(work: Path, corner_names=("tt", "ss"), tap_netlist: Path | None = None,
          doc: Path = DOC) -> list[mc.Boundary]:
    """The boundary check of every row of the page at each corner."""
    rows = page_rows(doc.read_text(), corner_names)
    ours, kit_tap, _checks = taps(work, tap_netlist)
    return mc.check_boundary([ours, kit_tap], rows, work / "check")


def collect(work: Path, tap_netlist: Path | None = None, corner_names=("tt", "ss")) -> Report:
    """Extract both taps, measure each at each corner."""
    ours, kit_tap, checks = taps(work, tap_netlist)
    ms = mc.measure_all([ours, kit_tap], [CORNERS[c] for c in corner_names], work)
    return Report(ms, checks, {mc.OUR_CELL: ours.note, "kit": kit_tap.note},
                  datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  (ours, kit_tap))
