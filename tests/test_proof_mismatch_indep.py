"""irt_rbias's mismatch figures (docs/irt_rbias.md, "Mismatch at tt 1.20 V 25
C") against draws of the tests' own deck (tests/indep_mismatch.py), which
chooses the kit's mismatch sections for each row by itself.

1. The same draws: every run of docs/irt_rbias_mismatch.tsv, drawn again
   with the run's seed and the sections that this file reads its kind as:
   BIAS and threshold within SAME_DRAW_V of the table's.
2. The page's rows are the table's figures, computed here, to the printed digit.
3. Draws of the tests' own: OWN_DRAWS in each of the sessions seeded by
   OWN_SEEDS, for each row of the report's table.  Each figure of the row
   (mean error, sigma, BIAS mean, BIAS sigma) lies within Z_MAX standard
   deviations of what as many runs as the report's row holds give from
   these draws, and so does the ratio of the MOS-only sigma to the
   rhigh-only sigma.  The standard deviation is that of the figure over
   BOOT_SAMPLES resamples (with replacement, seed BOOT_SEED) of that many of
   the own draws, widened by sqrt(1 + n / N) for the own draws' own spread
   (n the report's runs, N the own draws); sigmas are compared as logarithms.
4. The planted exchange of the product's MOS-only and rhigh-only sections
   (tests/cases/rbias/mismatch_kinds_exchanged.patch) and the table it writes
   fail 1 and 3.

Also: the prose of docs/irt_rbias.md quotes the figures it names, and the
page's account of the own draws is what the draws give.
"""
from __future__ import annotations

import csv
import json
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import pytest
import indep_mismatch
from indep_mismatch import Draw, DrawsFailed, SECTIONS, TABLE_KIND
from conftest import CASES, patched_source
from test_char_shared import extracted_netlist, shared

from irtick.proofs import dcreport
from irtick.signoff import pex

DOC = dcreport.DOC
TABLE = dcreport.RUNS
PATCHES = CASES / "rbias"

# A run drawn again, against the table's six digits (V).
SAME_DRAW_V = 10e-6
# The own draws: seeds other than the product's, draws per session.
OWN_SEEDS = (101, 102, 103)
OWN_DRAWS = 100
# A figure's limit, in standard deviations of a figure of the report's count of runs.
Z_MAX = 3.0
BOOT_SAMPLES = 2000
BOOT_SEED = 7
FIGURES = ("mean", "sigma", "bias_mean", "bias_sigma")
LOG_FIGURES = ("sigma", "bias_sigma")
RATIO = ("MOS only", "rhigh only")      # numerator and denominator of the sigma ratio


# --- the committed table and the page, as this file reads them -------------------------

@dataclass(frozen=True)
class TableRun:
    row: str             # the report's row that the run's kind belongs to
    seed: int
    index: int
    bias: float
    threshold: float


def table_runs(path: Path = TABLE) -> list[TableRun]:
    """Every run of the table, its kind read as a row of the report; a missing
    file, an unread line or runs of a session not numbered in order fail."""
    if not path.is_file():
        raise DrawsFailed(f"mismatch runs missing: {path}")
    rows = list(csv.reader(path.read_text().splitlines(), delimiter="\t"))
    if not rows or rows[0] != ["kind", "seed", "run", "bias_V", "threshold_V"]:
        raise DrawsFailed(f"{path}: unread header {rows[0] if rows else None}")
    runs = []
    for n, f in enumerate(rows[1:], 2):
        if len(f) != 5:
            raise DrawsFailed(f"{path}:{n}: unparsed line {f}")
        try:
            runs.append(TableRun(TABLE_KIND[f[0]], int(f[1]), int(f[2]), float(f[3]), float(f[4])))
        except (KeyError, ValueError) as e:
            raise DrawsFailed(f"{path}:{n}: unparsed line {f}") from e
    for row, seed in {(r.row, r.seed) for r in runs}:
        got = [r.index for r in runs if (r.row, r.seed) == (row, seed)]
        if got != list(range(len(got))):
            raise DrawsFailed(f"{path}: runs of {row}, seed {seed} are not numbered 0 to {len(got) - 1} in order")
    return runs


_HEAD = re.compile(r"^### Mismatch at tt 1\.20 V 25 C \((\d+) runs of each kind")
_ROW = re.compile(r"^\| (MOS and rhigh|MOS only|rhigh only) \| ([-+]?\d+\.\d) \| (\d+\.\d) \| (\d+\.\d) \| "
                  r"(\d\.\d{4}) \| (\d+\.\d) \|$")


def doc_rows(lines: list[str]) -> tuple[int, dict[str, dict[str, float]]]:
    """The report's runs per row and each row's figures (V) from the lines of
    its mismatch section; a missing or unread row fails."""
    runs = next((int(m.group(1)) for m in map(_HEAD.match, lines) if m), None)
    if runs is None:
        raise DrawsFailed("no mismatch heading with its count of runs")
    rows = {}
    for line in lines:
        if line.startswith("| ") and line.split("|")[1].strip() in SECTIONS:
            m = _ROW.match(line)
            if m is None:
                raise DrawsFailed(f"unparsed mismatch row {line!r}")
            name, mean, sigma, _three, bmean, bsigma = m.groups()
            if name in rows:
                raise DrawsFailed(f"mismatch row {name!r} twice")
            rows[name] = {"mean": float(mean) * 1e-3, "sigma": float(sigma) * 1e-3,
                          "bias_mean": float(bmean), "bias_sigma": float(bsigma) * 1e-3}
    if sorted(rows) != sorted(SECTIONS):
        raise DrawsFailed(f"mismatch rows {sorted(rows)}, not {sorted(SECTIONS)}")
    return runs, rows


def doc_section(text: str | None = None) -> list[str]:
    text = DOC.read_text() if text is None else text
    lines = text.splitlines()
    start = next((k for k, ln in enumerate(lines) if _HEAD.match(ln)), None)
    if start is None:
        raise DrawsFailed("no mismatch section in docs/irt_rbias.md")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("#")), len(lines))
    return lines[start:end]


# --- the draws, made once per test run ------------------------------------------------------

def _sessions(runs: list[TableRun]) -> list[tuple[str, str, int, int]]:
    same = sorted({(r.row, r.seed) for r in runs})
    return ([("same", row, seed, sum(1 for r in runs if (r.row, r.seed) == (row, seed))) for row, seed in same]
            + [("own", row, seed, OWN_DRAWS) for row in SECTIONS for seed in OWN_SEEDS])


def _draws() -> dict:
    """{"same": {row: {seed: draws}}, "own": {row: draws}}, each draw [BIAS, threshold]."""
    def make(d: Path):
        rbias, sati = extracted_netlist("irt_rbias"), extracted_netlist("irt_sati_1")
        rports = pex.subckt_ports(rbias.read_text(), "irt_rbias")
        sports = pex.subckt_ports(sati.read_text(), "irt_sati_1")

        def one(job):
            which, row, seed, count = job
            work = d / f"{which}_{SECTIONS[row][0]}_{SECTIONS[row][1]}_{seed}"
            return [[x.bias, x.threshold] for x in
                    indep_mismatch.session(row, seed, count, rbias, sati, rports, sports, work)]
        jobs = _sessions(table_runs())
        with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
            got = list(pool.map(one, jobs))
        out = {"same": {}, "own": {}}
        for (which, row, seed, _), draws in zip(jobs, got):
            if which == "same":
                out["same"].setdefault(row, {})[str(seed)] = draws
            else:
                out["own"].setdefault(row, []).extend(draws)
        return out
    return shared("irt_rbias-mismatch-draws", make)


@pytest.fixture(scope="module")
def draws() -> dict:
    return _draws()


# --- 1. the same draws ------------------------------------------------------------------------

def same_draw_problems(runs: list[TableRun], same: dict) -> list[str]:
    out = []
    for r in runs:
        try:
            bias, thr = same[r.row][str(r.seed)][r.index]
        except (KeyError, IndexError):
            out.append(f"{r.row}, seed {r.seed}, run {r.index}: not drawn again")
            continue
        for what, a, b in (("BIAS", bias, r.bias), ("threshold", thr, r.threshold)):
            if not abs(a - b) <= SAME_DRAW_V:
                out.append(f"{r.row}, seed {r.seed}, run {r.index}: {what} {b:.6f} V in the table, "
                           f"{a:.6f} V drawn again (tolerance {SAME_DRAW_V * 1e6:g} uV)")
    return out


def test_every_committed_run_is_drawn_again_by_the_tests_deck(draws):
    runs = table_runs()
    assert len(runs) == 180
    assert same_draw_problems(runs, draws["same"]) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field", ["bias", "threshold"])
@pytest.mark.parametrize("row", list(SECTIONS))
def test_a_run_moved_past_the_tolerance_fails_the_same_draws(draws, row, field, sign):
    """One run of the table moved by twice the tolerance and 1 uV (past it
    whatever the run's own difference within the tolerance): that run fails alone."""
    runs = table_runs()
    k = next(k for k, r in enumerate(runs) if (r.row, r.seed, r.index) == (row, 12, 9))
    runs[k] = replace(runs[k], **{field: getattr(runs[k], field) + sign * (2 * SAME_DRAW_V + 1e-6)})
    got = same_draw_problems(runs, draws["same"])
    assert len(got) == 1 and got[0].startswith(f"{row}, seed 12, run 9:"), got


def _exchanged_table(tmp_path: Path) -> Path:
    """The committed table with the kinds mos and res exchanged: what the
    product writes when its MOS-only runs take the rhigh mismatch section and
    its rhigh-only runs the MOS one (test_planted_exchange_draws_the_other_kind)."""
    lines = TABLE.read_text().splitlines()
    swap = {"mos": "res", "res": "mos"}
    fields = [ln.split("\t") for ln in lines[1:]]
    exchanged = [[swap.get(f[0], f[0])] + f[1:] for f in fields]
    order = [f[0] for f in fields]                     # the kinds in the order the product writes them
    exchanged.sort(key=lambda f: order.index(f[0]))    # stable: seeds and runs keep their order
    out = [lines[0]] + ["\t".join(f) for f in exchanged]
    path = tmp_path / "irt_rbias_mismatch.tsv"
    path.write_text("\n".join(out) + "\n")
    return path


def test_the_kinds_exchanged_fail_the_same_draws(draws, tmp_path):
    got = same_draw_problems(table_runs(_exchanged_table(tmp_path)), draws["same"])
    assert len(got) >= 100, got[:5]
    assert all(g.split(",")[0] in RATIO for g in got)


# --- 2. draws of the tests' own ---------------------------------------------------------------

def _mean_sigma(values: list[float]) -> tuple[float, float]:
    m = sum(values) / len(values)
    return m, math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def figures(draws: list[list[float]]) -> dict[str, float]:
    """The figures of a row from draws [BIAS, threshold] (V)."""
    m, s = _mean_sigma([t - indep_mismatch.MIDPOINT for _, t in draws])
    bm, bs = _mean_sigma([b for b, _ in draws])
    return {"mean": m, "sigma": s, "bias_mean": bm, "bias_sigma": bs}


def _scale(figure: str, value: float) -> float:
    return math.log(value) if figure in LOG_FIGURES else value


@dataclass(frozen=True)
class Spread:
    centre: float        # mean of the figure over the resamples (log for sigmas)
    sd: float            # its standard deviation, widened for the own draws' spread


def spreads(own: dict[str, list[list[float]]], runs: int) -> dict[tuple[str, str], Spread]:
    """The spread of each row's figures, and of the sigma ratio (key ("ratio",
    "sigma")), over resamples of `runs` of the own draws."""
    rng = random.Random(BOOT_SEED)
    samples = {key: [] for key in [(row, f) for row in SECTIONS for f in FIGURES] + [("ratio", "sigma")]}
    for _ in range(BOOT_SAMPLES):
        got = {row: figures(rng.choices(own[row], k=runs)) for row in SECTIONS}
        for row in SECTIONS:
            for f in FIGURES:
                samples[row, f].append(_scale(f, got[row][f]))
        samples["ratio", "sigma"].append(math.log(got[RATIO[0]]["sigma"] / got[RATIO[1]]["sigma"]))
    widen = {row: math.sqrt(1 + runs / len(own[row])) for row in SECTIONS}
    widen["ratio"] = math.sqrt(1 + runs / min(len(own[r]) for r in RATIO))
    out = {}
    for key, vals in samples.items():
        centre, sd = _mean_sigma(vals)
        out[key] = Spread(centre, sd * widen[key[0]])
    return out


def z_scores(rows: dict[str, dict[str, float]], spread: dict[tuple[str, str], Spread]) -> dict[tuple[str, str], float]:
    z = {}
    for row in SECTIONS:
        for f in FIGURES:
            s = spread[row, f]
            z[row, f] = (_scale(f, rows[row][f]) - s.centre) / s.sd
    s = spread["ratio", "sigma"]
    z["ratio", "sigma"] = (math.log(rows[RATIO[0]]["sigma"] / rows[RATIO[1]]["sigma"]) - s.centre) / s.sd
    return z


def own_problems(rows: dict[str, dict[str, float]], spread: dict[tuple[str, str], Spread]) -> list[str]:
    return [f"{row} {f}: {z:+.2f} standard deviations from the tests' own draws (limit {Z_MAX:g})"
            for (row, f), z in z_scores(rows, spread).items() if not abs(z) <= Z_MAX]


@pytest.fixture(scope="module")
def committed() -> tuple[int, dict[str, dict[str, float]]]:
    return doc_rows(doc_section())


@pytest.fixture(scope="module")
def spread(draws, committed) -> dict[tuple[str, str], Spread]:
    return spreads(draws["own"], committed[0])


def test_the_reports_figures_lie_within_the_spread_of_the_tests_own_draws(draws, committed, spread):
    runs, rows = committed
    assert runs == 60
    assert all(len(draws["own"][row]) == len(OWN_SEEDS) * OWN_DRAWS for row in SECTIONS)
    assert own_problems(rows, spread) == []


def _at(spread: dict, key: tuple[str, str], z: float) -> float:
    """The figure `z` standard deviations from the centre of `key`'s spread."""
    s = spread[key]
    v = s.centre + z * s.sd
    return math.exp(v) if key[1] in LOG_FIGURES else v


# Past the limit by more than the rounding of the page's figures (0.1 mV of a
# sigma of about 10 mV is under 0.1 standard deviation).
PAST = 0.2


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("row", list(SECTIONS))
def test_one_figure_just_past_the_limit_fails_alone(committed, spread, row, figure, side):
    _, rows = committed
    moved = {r: dict(v) for r, v in rows.items()}
    moved[row][figure] = _at(spread, (row, figure), side * (Z_MAX + PAST))
    got = own_problems(moved, spread)
    assert len(got) == 1 and got[0].startswith(f"{row} {figure}:"), got
    moved[row][figure] = _at(spread, (row, figure), side * (Z_MAX - PAST))
    assert [g for g in own_problems(moved, spread) if g.startswith(f"{row} {figure}:")] == []


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_the_sigma_ratio_just_past_the_limit_fails_alone(committed, spread, side):
    """The MOS-only sigma and the rhigh-only sigma moved apart (or together),
    each by the same count of its own standard deviations, inside the limit,
    until their ratio is just past it."""
    _, rows = committed
    r = spread["ratio", "sigma"]
    a, b = spread[RATIO[0], "sigma"], spread[RATIO[1], "sigma"]
    for z_ratio, fails in ((side * (Z_MAX + PAST), True), (side * (Z_MAX - PAST), False)):
        # log ratio = (a.centre + k a.sd) - (b.centre - k b.sd) = r.centre + z_ratio r.sd
        k = (r.centre + z_ratio * r.sd - a.centre + b.centre) / (a.sd + b.sd)
        assert abs(k) < Z_MAX
        moved = {n: dict(v) for n, v in rows.items()}
        moved[RATIO[0]]["sigma"] = _at(spread, (RATIO[0], "sigma"), k)
        moved[RATIO[1]]["sigma"] = _at(spread, (RATIO[1], "sigma"), -k)
        got = own_problems(moved, spread)
        assert got == ([f"ratio sigma: {z_ratio:+.2f} standard deviations from the tests' own draws "
                        f"(limit {Z_MAX:g})"] if fails else []), got


def test_the_kinds_exchanged_fail_the_own_draws(spread, tmp_path):
    """The page as `irtick dctest` writes it from the exchanged table: the
    MOS-only and rhigh-only rows exchanged, which the ratio of their sigmas catches."""
    runs = dcreport.read_runs(_exchanged_table(tmp_path))
    lines = dcreport.mismatch_lines(runs)[1:]
    _, rows = doc_rows(lines)
    got = own_problems(rows, spread)
    assert any(g.startswith("ratio sigma:") for g in got), got


# A doubled BIAS sigma with MOS and rhigh varying stays within the own draws'
# spread: BIAS has a long upper tail under mismatch, so a BIAS sigma of 60
# runs spreads widely.  The table's figures (test_the_reports_rows_are_the_tables_figures)
# catch it.
OWN_DRAWS_MISS = {("MOS and rhigh", "bias_sigma", 2.0)}


def test_a_factor_of_two_fails(committed, spread):
    """Every figure of the page doubled or halved fails the table's figures;
    every one but OWN_DRAWS_MISS fails the own draws too."""
    runs, rows = committed
    table = table_runs()
    for row in SECTIONS:
        for f in FIGURES:
            for factor in (2.0, 0.5):
                moved = {r: dict(v) for r, v in rows.items()}
                moved[row][f] *= factor
                assert any(g.startswith(f"{row} {f}:") for g in table_problems(moved, runs, table)), (row, f)
                caught = any(g.startswith(f"{row} {f}:") for g in own_problems(moved, spread))
                if f != "mean":           # a mean error near 0 V has no scale for a factor
                    assert caught != ((row, f, factor) in OWN_DRAWS_MISS), (row, f, factor)


# --- the page's figures are the table's --------------------------------------------------------

# Half the last digit the page prints: the mV figures to 0.1 mV, BIAS means to 0.1 mV.
PRINTED_HALF = 0.05e-3


def table_problems(rows: dict[str, dict[str, float]], runs: int, table: list[TableRun]) -> list[str]:
    """Each figure of the page's rows against the same figure of the table's
    runs of that row, computed here; and `runs` runs of each row."""
    out = []
    for row in SECTIONS:
        mine = [[r.bias, r.threshold] for r in table if r.row == row]
        if len(mine) != runs:
            out.append(f"{row}: {len(mine)} runs in the table, {runs} on the page")
            continue
        got = figures(mine)
        for f in FIGURES:
            if not abs(rows[row][f] - got[f]) <= PRINTED_HALF + 1e-12:
                out.append(f"{row} {f}: {rows[row][f]:.6f} V on the page, {got[f]:.6f} V from the table")
    return out


def test_the_reports_rows_are_the_tables_figures(committed):
    """The rows computed here, by this file's reading of the table's kinds,
    from the runs that test_every_committed_run_is_drawn_again_by_the_tests_deck
    draws again."""
    runs, rows = committed
    assert table_problems(rows, runs, table_runs()) == []


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("row", list(SECTIONS))
def test_one_page_figure_two_printed_digits_off_fails_alone(committed, row, figure, side):
    runs, rows = committed
    moved = {r: dict(v) for r, v in rows.items()}
    moved[row][figure] += side * 4 * PRINTED_HALF
    got = table_problems(moved, runs, table_runs())
    assert len(got) == 1 and got[0].startswith(f"{row} {figure}:"), got


def test_the_kinds_exchanged_in_the_page_only_fail_the_tables_figures(committed):
    """The page's MOS-only and rhigh-only rows exchanged, the table as committed."""
    runs, rows = committed
    moved = dict(rows) | {RATIO[0]: rows[RATIO[1]], RATIO[1]: rows[RATIO[0]]}
    got = table_problems(moved, runs, table_runs())
    assert {g.split(" ")[0] for g in got} == {"MOS", "rhigh"} and len(got) >= 4, got


# --- the planted exchange ---------------------------------------------------------------------

def test_planted_exchange_draws_the_other_kind(tmp_path, draws):
    """tests/cases/rbias/mismatch_kinds_exchanged.patch exchanges the product's
    switches: its MOS-only runs take the rhigh mismatch section, its rhigh-only
    runs the MOS one.  The copy's first five runs of seed 11 of each kind are
    the committed runs of the other kind (so the copy's table is the exchanged
    table of the tests above), and each fails the same draws."""
    src = patched_source(tmp_path, PATCHES / "mismatch_kinds_exchanged.patch")
    nets = [(str(extracted_netlist(n)), n) for n in ("irt_rbias", "irt_sati_1", "irt_dly_1")]
    code = (
        "import sys, json\n"
        f"sys.path.insert(0, {str(src)!r})\n"
        "from pathlib import Path\n"
        "from irtick import cells\n"
        "from irtick.char.bench import Dut\n"
        "from irtick.proofs import dctest\n"
        f"duts = [Dut.from_netlist(Path(p), n, cells.get(n).ports) for p, n in {nets!r}]\n"
        "nets = dctest.Netlists(*duts)\n"
        f"runs = dctest.mismatch_kinds(nets, Path({str(tmp_path / 'mm')!r}), kinds=('mos', 'res'), "
        "seeds=(11,), runs=5)\n"
        "print(json.dumps([[r.kind, r.seed, r.index, r.bias, r.threshold] for r in runs]))\n")
    proc = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-2000:]
    got = json.loads(proc.stdout.splitlines()[-1])
    assert len(got) == 10
    committed = {(r.row, r.seed, r.index): r for r in table_runs()}
    as_written = [TableRun(TABLE_KIND[kind], seed, index, bias, thr) for kind, seed, index, bias, thr in got]
    for r in as_written:
        other = committed[({RATIO[0]: RATIO[1], RATIO[1]: RATIO[0]}[r.row], r.seed, r.index)]
        assert abs(r.bias - other.bias) <= SAME_DRAW_V and abs(r.threshold - other.threshold) <= SAME_DRAW_V
    failed = {g.split(":")[0] for g in same_draw_problems(as_written, draws["same"])}
    assert failed == {f"{r.row}, seed {r.seed}, run {r.index}" for r in as_written}


# --- inputs that cannot be read ---------------------------------------------------------------

def _out(lines: list[str]) -> str:
    return "\n".join(["Circuit: * independent mismatch draws", *lines, ""])


GOOD = ["MMDRAW 0 0.6 0.66", "MMDRAW 1 0.61 0.67"]


@pytest.mark.parametrize("lines", [
    GOOD[:1], GOOD[::-1], ["MMDRAW 0 0.6 x0.66", GOOD[1]], [*GOOD, "MMDRAW 2 0.6 0.66"],
    [*GOOD, "Warning: singular matrix:  check node xr.n1"], [*GOOD, "Error: no such vector bn"], []],
    ids=["one-missing", "out-of-order", "garbled", "one-too-many", "warning", "error", "none"])
def test_a_garbled_session_output_fails(lines):
    assert indep_mismatch.read(_out(GOOD), 2) == [Draw(0.6, 0.66), Draw(0.61, 0.67)]
    with pytest.raises(DrawsFailed):
        indep_mismatch.read(_out(lines), 2)


def test_a_sampler_without_its_input_pmos_fails(tmp_path):
    good = extracted_netlist("irt_sati_1")
    text = good.read_text()
    indep_mismatch.sampler_with_x(good, tmp_path / "good")
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(ln for ln in text.splitlines()
                             if not (ln.startswith("X") and "sg13_lv_pmos" in ln and ln.split()[2] == "A")))
    with pytest.raises(DrawsFailed):
        indep_mismatch.sampler_with_x(bad, tmp_path / "bad")
    bad.write_text(text.replace(".SUBCKT irt_sati_1", ".SUBCKT other"))
    with pytest.raises(DrawsFailed):
        indep_mismatch.sampler_with_x(bad, tmp_path / "bad")


@pytest.mark.parametrize("how", ["missing", "header", "kind", "number", "field", "order"])
def test_a_missing_or_garbled_table_fails(tmp_path, how):
    path = tmp_path / "t.tsv"
    lines = TABLE.read_text().splitlines()
    if how == "header":
        lines[0] = lines[0].replace("bias_V", "bias")
    elif how == "kind":
        lines[5] = "nokind" + lines[5][lines[5].index("\t"):]
    elif how == "number":
        lines[5] = lines[5][:-3] + "x1y"
    elif how == "field":
        lines[5] += "\t0.6"
    elif how == "order":
        lines[5], lines[6] = lines[6], lines[5]
    if how != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DrawsFailed):
        table_runs(path)


@pytest.mark.parametrize("how", ["heading", "row", "twice", "number"])
def test_a_missing_or_garbled_report_row_fails(how):
    lines = doc_section()
    k = next(k for k, ln in enumerate(lines) if ln.startswith("| MOS only |"))
    if how == "heading":
        lines = lines[1:]
    elif how == "row":
        del lines[k]
    elif how == "twice":
        lines.insert(k, lines[k])
    else:
        lines[k] = lines[k].replace("| MOS only | ", "| MOS only | x")
    with pytest.raises(DrawsFailed):
        doc_rows(lines)


# --- the page's account of the own draws ------------------------------------------------------

BEGIN = "<!-- mismatch drawn again: begin (the lines up to the end marker are checked by tests/test_proof_mismatch_indep.py) -->"
END = "<!-- mismatch drawn again: end -->"
NAMES = {"mean": "mean error", "sigma": "sigma", "bias_mean": "BIAS mean", "bias_sigma": "BIAS sigma"}


def farthest(z: dict[str, float]) -> tuple[str, float]:
    """The figure whose z lies farthest from 0, with its z (sign kept)."""
    return max(z.items(), key=lambda fz: abs(fz[1]))


def same_draw_gap(runs: list[TableRun], same: dict) -> float:
    """The largest difference of BIAS or threshold between a run of the table and its draw (V)."""
    return max(max(abs(same[r.row][str(r.seed)][r.index][0] - r.bias),
                   abs(same[r.row][str(r.seed)][r.index][1] - r.threshold)) for r in runs)


def own_lines(draws: dict, rows: dict[str, dict[str, float]], spread: dict[tuple[str, str], Spread],
              exchanged: dict[str, dict[str, float]]) -> list[str]:
    """The page's lines between BEGIN and END: the same draws' largest
    difference, the own draws' figures, the report's rows against them, and
    the exchanged rows against them."""
    own = draws["own"]
    z = z_scores(rows, spread)
    L = [BEGIN, "", f"The same draws: at most {same_draw_gap(table_runs(), draws['same']) * 1e6:.0f} uV from "
                    f"the table.  The own draws, and the report's rows against them:", "",
         "| devices varied | own draws | mean error (mV) | sigma (mV) | \\|mean\\| + 3 sigma (mV) | BIAS mean (V) "
         "| BIAS sigma (mV) | the report's row: largest \\|z\\| |",
         "|---|---|---|---|---|---|---|---|"]
    for row in SECTIONS:
        g = figures(own[row])
        f, worst = farthest({f: z[row, f] for f in FIGURES})
        L.append(f"| {row} | {len(own[row])} | {g['mean'] * 1e3:+.1f} | {g['sigma'] * 1e3:.1f} | "
                 f"{(abs(g['mean']) + 3 * g['sigma']) * 1e3:.1f} | {g['bias_mean']:.4f} | {g['bias_sigma'] * 1e3:.1f} | "
                 f"{worst:+.2f} ({NAMES[f]}) |")
    ratio = figures(own[RATIO[0]])["sigma"] / figures(own[RATIO[1]])["sigma"]
    zx = z_scores(exchanged, spread)
    failing = [f"{'the ratio' if r == 'ratio' else f'the {r} row' + chr(39) + f's {NAMES[f]}'} at z {v:+.2f}"
               for (r, f), v in zx.items() if not abs(v) <= Z_MAX]
    L += ["", f"The ratio of the MOS-only to the rhigh-only sigma: "
              f"{rows[RATIO[0]]['sigma'] / rows[RATIO[1]]['sigma']:.2f} in the report, {ratio:.2f} from the own "
              f"draws (z {z['ratio', 'sigma']:+.2f}).  With the table's kinds `mos` and `res` exchanged and the "
              f"rows written from it: {' and '.join(failing) or 'nothing'} past {Z_MAX:g}: "
              f"{'fail' if failing else 'pass'}.", "", END]
    return L


@pytest.mark.parametrize("order", [1, -1], ids=["as-given", "reversed"])
def test_the_farthest_z_and_the_largest_gap_are_the_greatest(order):
    """The page's largest |z| of a row and the same draws' largest difference,
    on unequal inputs in both orders: the least would give other answers."""
    z = list({"mean": 0.4, "sigma": -2.5, "bias_mean": 1.9, "bias_sigma": -0.1}.items())[::order]
    assert farthest(dict(z)) == ("sigma", -2.5)
    runs = [TableRun("MOS only", 11, k, 0.6, 0.66) for k in range(3)][::order]
    same = {"MOS only": {"11": [[0.6 + 3e-6, 0.66], [0.6, 0.66 - 7e-6], [0.6, 0.66 + 1e-6]]}}
    assert same_draw_gap(runs, same) == pytest.approx(7e-6, abs=1e-12)


def _page_block(text: str) -> list[str]:
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise DrawsFailed("docs/irt_rbias.md: not one pair of the own draws' markers")
    return lines[lines.index(BEGIN):lines.index(END) + 1]


def test_the_pages_account_of_the_own_draws_is_what_they_give(draws, committed, spread, tmp_path):
    runs, rows = committed
    _, exchanged = doc_rows(dcreport.mismatch_lines(dcreport.read_runs(_exchanged_table(tmp_path)))[1:])
    want = own_lines(draws, rows, spread, exchanged)
    assert _page_block(DOC.read_text()) == want, "\n".join(want)


# The prose of "Reading the report": each figure it quotes, and where it comes from.
PROSE = (
    (r"sigma (\S+) mV\s+with MOS and rhigh varying", "report", "MOS and rhigh", "sigma"),
    (r", (\S+) mV with MOS alone", "report", "MOS only", "sigma"),
    (r"and (\S+) mV with the rhigh resistors\s+alone", "report", "rhigh only", "sigma"),
    (r"3 sigma\s+plus the mean, (\S+) mV, fits", "report", "MOS and rhigh", "gate"),
    (r"sigma of (\S+) mV under mismatch in the report's", "report", "MOS and rhigh", "bias_sigma"),
    (r"and (\S+) mV in the\s+tests' own draws", "own", "MOS and rhigh", "bias_sigma"),
    (r"own draws give a sigma of (\S+) mV with MOS\s+and rhigh varying", "own", "MOS and rhigh", "sigma"),
    (r"and \|mean\| \+ 3 sigma of (\S+) mV, also", "own", "MOS and rhigh", "gate"),
)


def prose_problems(text: str, table: list[TableRun], own: dict[str, list[list[float]]]) -> list[str]:
    """Each figure of PROSE, quoted once, to its printed digits; the report's
    figures computed from the table (whose rows the page's are, to the printed digit)."""
    report = {row: figures([[r.bias, r.threshold] for r in table if r.row == row]) for row in SECTIONS}
    flat = " ".join(text.split())
    out = []
    for pattern, source, row, figure in PROSE:
        found = re.findall(" ".join(pattern.split(r"\s+")), flat)
        if len(found) != 1:
            out.append(f"{pattern!r}: found {len(found)} times, once expected")
            continue
        g = report[row] if source == "report" else figures(own[row])
        value = abs(g["mean"]) + 3 * g["sigma"] if figure == "gate" else g[figure]
        digits = len(found[0].split(".")[1]) if "." in found[0] else 0
        if found[0] != f"{value * 1e3:.{digits}f}":
            out.append(f"{pattern!r}: {found[0]} mV quoted, {value * 1e3:.{digits}f} mV from the {source}")
    return out


def test_the_prose_quotes_the_figures(draws):
    assert prose_problems(DOC.read_text(), table_runs(), draws["own"]) == []


@pytest.mark.parametrize("k", range(len(PROSE)))
def test_a_changed_or_missing_prose_figure_fails(draws, k):
    table = table_runs()
    text = " ".join(DOC.read_text().split())
    m = re.search(" ".join(PROSE[k][0].split(r"\s+")), text)
    changed = text[:m.start(1)] + "99.9" + text[m.end(1):]
    assert len(prose_problems(changed, table, draws["own"])) == 1
    assert len(prose_problems(text[:m.start()] + text[m.end():], table, draws["own"])) == 1
