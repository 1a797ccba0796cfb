"""The DC test of irt_rbias and irt_sati_1 on the extracted netlists, its report
in docs/irt_rbias.md, and the planted feedback swap (docs/irt_rbias.md).

What the tests simulate and what they read: the DC test at every point, the DC
operating points and the start-up and stability runs are made anew (`_report`,
once per test run) and compared with the committed report.  Of the mismatch
runs (three kinds x seeds 11, 12 and 13 x 20 runs, committed with their values
in docs/irt_rbias_mismatch.tsv by `irtick dctest`), the tests re-simulate every
run with the product's deck and require each run's BIAS and threshold to equal
the table's within dcreport.RUN_MATCH_V.  The report's mismatch rows and the
mismatch gate are computed from the whole table.  The runs and the rows
against a deck of the tests' own: tests/test_proof_mismatch_indep.py.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest
import indep_mismatch
import indep_ngspice
from conftest import CASES, draw_with, patched_source
from test_char_shared import extracted_netlist, shared

from irtick import cells
from irtick.proofs import dcreport, dctest, loopstab
from irtick.proofs.dctest import DcTestFailed, MismatchRun
from irtick.char.bench import Dut
from irtick.corners import DC_POINTS, DC_REFERENCE, RES_SECTION
from irtick.kit import MissingInput
from irtick.signoff import lvs, pex

# No xdist group: the heavy report is made once per run by `shared` (file lock),
# and the tests that need it wait for it on whichever worker they land.
PATCHES = CASES / "rbias"
CELLS = ("irt_rbias", "irt_sati_1", "irt_dly_1")


def _report() -> dict:
    """The report made anew, every mismatch run included, on the extracted
    netlists that the characterisation tests share; its markdown takes the
    mismatch section from the committed runs (None, with the reason, when they
    cannot be read), which the new runs are compared with run by run."""
    netlists = {n: str(extracted_netlist(n)) for n in CELLS}

    def make(d: Path):
        rep = dcreport.collect(d, nets=_nets({"netlists": netlists}))
        try:
            text, error = dcreport.markdown(replace(rep, mismatch=dcreport.read_runs())), None
        except DcTestFailed as e:
            text, error = None, f"{type(e).__name__}: {e}"
        return {"markdown": text, "markdown_error": error,
                "problems": dctest.problems(rep.rows),
                "stab_problems": loopstab.problems(rep.stability),
                "rows": [[r.point.lib_suffix, r.bias, r.threshold, r.open_threshold, r.failure, r.current]
                         for r in rep.rows],
                "resimulated": [[r.kind, r.seed, r.index, r.bias, r.threshold] for r in rep.mismatch],
                "stability": [[r.point.lib_suffix, r.tracks, r.gain.unity_hz if r.gain else None,
                               r.gain.phase_margin if r.gain else None,
                               r.startup.final if r.startup else None, r.startup.settle_ns if r.startup else None,
                               r.startup.overshoot if r.startup else None] for r in rep.stability],
                "netlists": netlists}
    return shared("dctest-report", make)


@pytest.fixture(scope="module")
def report() -> dict:
    return _report()


def _nets(report: dict, **override: Path) -> dctest.Netlists:
    paths_ = {n: Path(p) for n, p in report["netlists"].items()} | override
    ports = {n: cells.get(n).ports for n in paths_}
    return dctest.Netlists(*(Dut.from_netlist(paths_[n], n, ports[n])
                             for n in ("irt_rbias", "irt_sati_1", "irt_dly_1")))


def test_dc_test_passes_at_every_point(report):
    assert report["problems"] == []
    assert sorted(r[0] for r in report["rows"]) == sorted(p.lib_suffix for p in DC_POINTS)


def test_the_open_loop_spreads_wider_than_the_closed_loop(report):
    mid = {p.lib_suffix: dctest.midpoint(p) for p in DC_POINTS}
    closed = [r[2] - mid[r[0]] for r in report["rows"]]
    opened = [r[3] - mid[r[0]] for r in report["rows"]]
    assert dctest.spread(opened) > 4 * dctest.spread(closed)


def test_start_up_and_stability_pass(report):
    assert report["stab_problems"] == []


# --- mismatch: the committed runs, every one re-simulated ----------------------------------

def test_mismatch_three_sigma_fits_in_half_the_swing():
    """The mismatch gate on every committed run (docs/irt_rbias_mismatch.tsv,
    read, not simulated here; test_resimulated_mismatch_runs_equal_the_committed_ones
    re-simulates every run)."""
    runs = dcreport.read_runs()
    assert dctest.mismatch_problems(runs) == []
    mean, sigma = dctest.mean_sigma(dctest.mismatch_errors(runs, "all"))
    assert abs(mean) + 3 * sigma < dctest.half_swing()


def _doc_mismatch_lines() -> list[str]:
    body = dcreport.DOC.read_text().split(dcreport.BEGIN)[1].split(dcreport.END)[0].splitlines()
    start = next(k for k, ln in enumerate(body) if ln.startswith("### Mismatch"))
    end = next(k for k, ln in enumerate(body) if ln.startswith("### Start-up"))
    return body[start:end]


def _section_lines(runs: list[MismatchRun]) -> list[str]:
    return dcreport.mismatch_lines(runs)[1:]       # without the blank line before the heading


def test_mismatch_rows_recompute_from_the_committed_runs():
    """docs/irt_rbias.md's mismatch section (mean, sigma, 3 sigma, BIAS mean and
    sigma of each kind, the verdict) is exactly what the committed runs give."""
    assert _section_lines(dcreport.read_runs()) == _doc_mismatch_lines()


@pytest.mark.parametrize("field", ["bias", "threshold"])
def test_a_changed_committed_run_changes_the_mismatch_rows(field):
    """One committed run of seed 12 moved by 10 mV: the section computed from
    the runs no longer equals the committed one."""
    runs = dcreport.read_runs()
    k = dctest.mismatch_keys().index(("all", 12, 5))
    runs[k] = replace(runs[k], **{field: getattr(runs[k], field) + 0.010})
    assert _section_lines(runs) != _doc_mismatch_lines()


def _resimulated(report: dict) -> list[MismatchRun]:
    return [MismatchRun(*r) for r in report["resimulated"]]


def test_resimulated_mismatch_runs_equal_the_committed_ones(report):
    """Every mismatch run, simulated anew (the same deck, the same seeds): each
    run's BIAS and threshold equal the committed table's within
    dcreport.RUN_MATCH_V."""
    fresh = _resimulated(report)
    assert [r.key for r in fresh] == dctest.mismatch_keys()
    assert dcreport.run_differences(dcreport.read_runs(), fresh) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field", ["bias", "threshold"])
@pytest.mark.parametrize("kind", list(dctest.MISMATCH_KINDS))
def test_a_committed_run_changed_past_the_tolerance_fails_the_resimulation(report, kind, field, sign):
    """One re-simulated run of the committed table moved by twice the tolerance
    and 1 uV (past it whatever the run's own difference within the tolerance)."""
    committed = dcreport.read_runs()
    k = dctest.mismatch_keys().index((kind, 11, 7))
    moved = getattr(committed[k], field) + sign * (2 * dcreport.RUN_MATCH_V + 1e-6)
    committed[k] = replace(committed[k], **{field: moved})
    got = dcreport.run_differences(committed, _resimulated(report))
    assert len(got) == 1 and str((kind, 11, 7)) in got[0], got


def _numbers(line: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+\.\d+|[-+]?\d+", line)]


def _section(text: str) -> list[str]:
    body = text.split(dcreport.BEGIN)[1].split(dcreport.END)[0]
    return [ln for ln in body.splitlines() if ln.strip() and not ln.startswith("Made by")]


def test_committed_report_regenerates(report):
    """Each figure of docs/irt_rbias.md's report equals a new run within 1% or
    two units of its last written digit; the text around them is the same.  The
    mismatch section of the new run is computed from the committed runs (the
    tests above check those)."""
    assert report["markdown"] is not None, report["markdown_error"]
    old = _section(dcreport.DOC.read_text())
    new = _section(report["markdown"])
    assert len(old) == len(new)
    for a, b in zip(old, new):
        assert re.sub(r"[-+]?\d+(\.\d+)?", "#", a) == re.sub(r"[-+]?\d+(\.\d+)?", "#", b), (a, b)
        for x, y, tok in zip(_numbers(a), _numbers(b), re.findall(r"[-+]?\d+(?:\.\d+)?", b)):
            unit = 10 ** -len(tok.split(".")[1]) if "." in tok else 1
            assert abs(x - y) <= max(0.01 * abs(y), 2 * unit), (a, b)


# --- damaged inputs -----------------------------------------------------------------------

def _damage_runs(lines: list[str], how: str) -> list[str]:
    if how == "header":
        return ["kind\tseed\trun\tthreshold_V\tbias_V", *lines[1:]]
    if how == "garbled number":
        return lines[:9] + [lines[9].replace(".", ",", 1)] + lines[10:]
    if how == "not a number":
        f = lines[30].split("\t")
        return lines[:30] + ["\t".join(f[:4] + ["nan"])] + lines[31:]
    if how == "dropped line":
        return lines[:100] + lines[101:]
    if how == "repeated line":
        return lines[:100] + [lines[99]] + lines[100:]
    if how == "dropped column":
        return lines[:50] + ["\t".join(lines[50].split("\t")[:4])] + lines[51:]
    if how == "blank line":
        return lines[:70] + [""] + lines[70:]
    raise ValueError(how)


DAMAGES = ["header", "garbled number", "not a number", "dropped line", "repeated line", "dropped column",
           "blank line"]


@pytest.mark.parametrize("how", DAMAGES)
def test_a_damaged_copy_of_the_committed_runs_fails(tmp_path, how):
    lines = dcreport.RUNS.read_text().splitlines()
    bad = tmp_path / dcreport.RUNS.name
    bad.write_text("\n".join(_damage_runs(lines, how)) + "\n")
    with pytest.raises(DcTestFailed):
        dcreport.read_runs(bad)


def test_missing_runs_table_fails(tmp_path):
    with pytest.raises(DcTestFailed):
        dcreport.read_runs(tmp_path / dcreport.RUNS.name)


def test_missing_netlist_fails(report, tmp_path):
    with pytest.raises(MissingInput):
        _nets(report, irt_rbias=tmp_path / "none.spice")


def test_garbled_netlist_fails_every_point(report, tmp_path):
    src = Path(report["netlists"]["irt_rbias"]).read_text()
    bad = tmp_path / "irt_rbias.pex.spice"
    # one device line loses its model name: ngspice cannot read the netlist
    bad.write_text(src.replace("sg13_lv_pmos", "sg13_lv_pmo", 1))
    rows = dctest.run(_nets(report, irt_rbias=bad), tmp_path / "run", tracks=1)
    probs = dctest.problems(rows)
    assert len(probs) == len(DC_POINTS) and all("SimFailed" in p for p in probs)


# --- independent re-simulation ----------------------------------------------------------
# Decks written here, not by the product's bench code: their own stimulus (a
# 50 ns supply ramp, a 4 us run), their own measurements (`meas`), their own way
# of reaching the sampler's first-stage output (indep_mismatch.sampler_with_x) and the tests' own runner
# (indep_ngspice, with its own count limit on each transient).

def _ngspice(deck: str, work: Path) -> str:
    out = indep_ngspice.run(deck, work)
    assert not re.search(r"^\s*(Error|Warning)", out, re.M), out[-2000:]
    return out


# Longest time step of this file's decks that read only the settled loop (BIAS
# and currents averaged or held over the last microsecond): the loop settles in
# about 150 ns, and ngspice's step control shortens the steps wherever a node
# moves.  The start-up deck, whose figures are times, keeps its 0.2 ns.
SETTLED_STEP = "5n"


def _value(out: str, name: str) -> float:
    m = re.findall(rf"^{name}\s*=\s*(\S+)", out, re.M)
    assert len(m) == 1, f"no single value of {name}"
    return float(m[0])


def _ports(nets: dict[str, str]) -> dict[str, list[str]]:
    """Port order of each extracted subcircuit, read from its netlist."""
    return {n: pex.subckt_ports(Path(p).read_text(), n) for n, p in nets.items()}


def _inst(ports: dict[str, list[str]], name: str, cell: str, **conn: str) -> str:
    return f"X{name} " + " ".join(conn[p] for p in ports[cell]) + f" {cell}"


def _head(title: str, point, includes) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {point.model_section}",
            f".lib cornerRES.lib {RES_SECTION[point.name]}", *[f".include {p}" for p in includes],
            f".temp {point.temp}"]


def _tracks(ports: dict[str, list[str]], count: int) -> list[str]:
    """`count` irt_dly_1 with A low, their tracks on BIAS (node bn)."""
    return [_inst(ports, f"D{k}", "irt_dly_1", A="0", BIAS="bn", Y=f"y{k}", VDD="sup", VSS="0")
            for k in range(count)]


@pytest.mark.parametrize("point", [DC_REFERENCE, DC_POINTS[3]], ids=lambda p: p.lib_suffix)
def test_independent_loop_and_threshold(report, tmp_path, point):
    """BIAS settled in an independent run within 0.5 mV of the report's and
    irt_rbias's current within 1%; the sampler's output equals its input within
    0.1 mV of the report's threshold, closed loop and open loop."""
    row = next(r for r in report["rows"] if r[0] == point.lib_suffix)
    nets = report["netlists"]
    port = _ports(nets)
    deck = "\n".join([*_head(f"independent check at {point.lib_suffix}", point, nets.values()),
                      f"VSUP sup 0 PWL(0 0 50n {point.vdd})", f"VSR supr 0 PWL(0 0 50n {point.vdd})",
                      _inst(port, "R", "irt_rbias", BIAS="bn", VDD="supr", VSS="0"),
                      f"VIN in 0 {point.vdd * 5 / 9}",
                      _inst(port, "S", "irt_sati_1", A="in", BIAS="bn", Y="ys", VDD="sup", VSS="0"),
                      *_tracks(port, dctest.DC_TRACKS),
                      ".control", f"tran {SETTLED_STEP} 4u 0 {SETTLED_STEP}", "meas tran bset avg v(bn) from=3u to=4u",
                      "meas tran irb avg i(VSR) from=3u to=4u", ".endc", ".end", ""])
    out = _ngspice(deck, tmp_path / "loop")
    assert abs(_value(out, "bset") - row[1]) <= 0.5e-3
    assert abs(-_value(out, "irb") / row[5] - 1) <= 0.01

    sati_x = indep_mismatch.sampler_with_x(Path(nets["irt_sati_1"]), tmp_path)
    thr = row[2]
    deck = "\n".join([f"* independent threshold at {point.lib_suffix}",
                      f".lib cornerMOSlv.lib {point.model_section}", f".include {sati_x}",
                      f".temp {point.temp}", f"VSUP sup 0 {point.vdd}", f"VB bn 0 {row[1]}",
                      "VIN in 0 0", "XS " + " ".join({"A": "in", "BIAS": "bn", "Y": "ys", "VDD": "sup",
                                                      "VSS": "0"}[p] for p in port["irt_sati_1"]) + " xo sati_x",
                      f".dc VIN {thr - 2e-3} {thr + 2e-3} 2e-5",
                      ".meas dc tx when v(xo)=v(in)", ".end", ""])
    assert abs(_value(_ngspice(deck, tmp_path / "thr"), "tx") - thr) <= 0.1e-3
    # open loop: BIAS at the reference point's closed-loop value
    ref = next(r for r in report["rows"] if r[0] == DC_REFERENCE.lib_suffix)[1]
    opened = row[3]
    deck = deck.replace(f"VB bn 0 {row[1]}", f"VB bn 0 {ref}").replace(
        f".dc VIN {thr - 2e-3} {thr + 2e-3} 2e-5", f".dc VIN {opened - 2e-3} {opened + 2e-3} 2e-5")
    assert abs(_value(_ngspice(deck, tmp_path / "open"), "tx") - opened) <= 0.1e-3


def test_independent_start_up_at_the_slowest_point(report, tmp_path):
    """ss 1.08 V -40 C, one track, the same 100 ns supply ramp: the last crossing
    of either edge of the 1% band and the peak of BIAS, by `meas` commands, equal
    the report's settle time within 2 ns and its overshoot within 0.2 points of
    a percent."""
    point = loopstab.STAB_POINTS[2]
    final, settle, over = next(r[4:7] for r in report["stability"] if r[0] == point.lib_suffix and r[1] == 1)
    assert over > 0.01            # the point has an overshoot past the band, so both edges are crossed
    nets = report["netlists"]
    port = _ports(nets)
    deck = "\n".join([
        *_head("independent start-up", point, nets.values()),
        f"VSUP sup 0 PWL(0 0 100n {point.vdd})",
        _inst(port, "R", "irt_rbias", BIAS="bn", VDD="sup", VSS="0"), f"VIN in 0 {point.vdd * 5 / 9}",
        _inst(port, "S", "irt_sati_1", A="in", BIAS="bn", Y="ys", VDD="sup", VSS="0"), *_tracks(port, 1),
        ".control", "tran 0.2n 3u 0 0.2n",
        f"meas tran tup when v(bn)={final * 1.01} cross=last",
        f"meas tran tlo when v(bn)={final * 0.99} cross=last",
        "meas tran peak max v(bn)", ".endc", ".end", ""])
    out = _ngspice(deck, tmp_path / "startup")
    t_settle = max(_value(out, "tup"), _value(out, "tlo")) * 1e9
    assert abs(t_settle - settle) <= 2.0
    assert abs((_value(out, "peak") - final) / final - over) <= 0.002


def test_independent_loop_gain_broken_at_the_amplifier_input(report, tmp_path):
    """The same loop broken at another place, the amplifier's input gates on T
    instead of the dummy's N1 gate: unity-gain frequency within 15% and phase
    margin within 10 degrees of the report's, at ss 1.08 V -40 C with one track.
    The two breaks do not give the same figures: each drives one gate from an
    ideal source and so drops that gate's feedback through its gate-drain
    capacitance (on 2026-12-17: 46.1 against 45.6 MHz, 78 against 69 degrees).
    A factor of 2 in frequency, or a phase margin read as 180 minus it, fails."""
    point = loopstab.STAB_POINTS[2]
    unity, margin = next(r[2:4] for r in report["stability"] if r[0] == point.lib_suffix and r[1] == 1)
    nets = report["netlists"]
    text = Path(nets["irt_rbias"]).read_text()
    dev = [ln.split() for ln in text.splitlines() if ln.startswith("X") and "sg13_lv_nmos" in ln]
    diode_gates = {f[2] for f in dev if f[1] == f[2]}          # the dummy's input tied to its output
    assert len(diode_gates) == 1
    t = diode_gates.pop()
    amp = [f for f in dev if f[2] == t and f[1] != t]
    assert len(amp) == 2                                         # the two fingers of the input device
    lines = text.splitlines()
    for f in amp:
        i = lines.index(" ".join(f))
        lines[i] = " ".join([f[0], f[1], "TBRK", *f[3:]])
    ports = pex.subckt_ports(text, "irt_rbias")
    broken = "\n".join(lines).replace(f".SUBCKT irt_rbias {' '.join(ports)}",
                                      f".SUBCKT rb_brk {' '.join(ports)} TBRK TNODE")
    broken = re.sub(r"^\.ENDS.*$", f"VTN TNODE {t} 0\n.ENDS rb_brk", broken, flags=re.M)
    (tmp_path / "rb_brk.spice").write_text(broken)
    others = {n: p for n, p in nets.items() if n != "irt_rbias"}
    port = _ports(others)
    rb = "XR " + " ".join({"BIAS": "bn", "VDD": "sup", "VSS": "0"}[p] for p in ports) + " tb tn rb_brk"
    deck = "\n".join([
        *_head("loop gain at the amplifier input", point, [tmp_path / "rb_brk.spice", *others.values()]),
        f"VSUP sup 0 {point.vdd}", rb, f"VIN in 0 {point.vdd * 5 / 9}",
        _inst(port, "S", "irt_sati_1", A="in", BIAS="bn", Y="ys", VDD="sup", VSS="0"), *_tracks(port, 1),
        "LB tn tb 1e9", "CB drive tb 1", "VAC drive 0 dc 0 ac 1",
        ".control", "ac dec 100 1e3 1e11", "let lg = -v(tn)/v(tb)", "let mag = abs(lg)",
        "let ph = 180/pi*cph(lg)", "meas ac fu when mag=1 fall=1", "meas ac pu find ph when mag=1 fall=1",
        ".endc", ".end", ""])
    out = _ngspice(deck, tmp_path / "ac")
    fu, pm = _value(out, "fu"), 180 + _value(out, "pu")
    assert abs(fu / unity - 1) <= 0.15
    assert abs(pm - margin) <= 10.0


# --- the planted feedback swap ------------------------------------------------------------

def _swapped_copy(tmp_path: Path, patch: str) -> tuple[Path, Path]:
    src = patched_source(tmp_path, PATCHES / patch)
    gds = draw_with(src, "irt_rbias", tmp_path / "irt_rbias.gds")
    cdl = tmp_path / "irt_rbias.cdl"
    cdl.write_text((src / "irtick" / "cells" / "schematics" / "irt_rbias.cdl").read_text())
    return gds, cdl


def test_feedback_swap_passes_lvs_and_fails_the_dc_test_at_every_point(tmp_path):
    gds, cdl = _swapped_copy(tmp_path, "amp_inputs_swapped.patch")
    r = lvs.run(gds, cdl, "irt_rbias", tmp_path / "lvs")
    assert r.log_says_match and not r.problems, r
    net = pex.extract(gds, "irt_rbias", cdl, tmp_path / "pex")
    report = _report()
    nets = _nets(report, irt_rbias=net)
    rows = dctest.run(nets, tmp_path / "dc")
    probs = dctest.problems(rows)
    assert len(probs) == len(DC_POINTS)
    assert sorted(p.split(":")[0] for p in probs) == sorted(p.lib_suffix for p in DC_POINTS)
    # the trap the transient avoids: DC operating points started from the good
    # loop's BIAS sit on the swapped loop's balance point, within the tolerance,
    # at some points
    seeds = {row[0]: row[1] for row in report["rows"]}
    ops = dctest.op_rows(nets, tmp_path / "op", seeds=seeds)
    assert any(o.threshold is not None and abs(o.error) <= dctest.TOLERANCE_V for o in ops)


def test_feedback_swap_in_the_drawing_only_fails_lvs(tmp_path):
    gds, _ = _swapped_copy(tmp_path, "amp_inputs_swapped_drawing_only.patch")
    r = lvs.run(gds, Path(cells.__file__).parent / "schematics" / "irt_rbias.cdl", "irt_rbias", tmp_path / "lvs")
    assert not r.log_says_match and r.problems


@pytest.mark.parametrize("point", [DC_REFERENCE, loopstab.STAB_POINTS[2]], ids=lambda p: p.lib_suffix)
def test_two_generators_in_parallel_settle_where_one_does(report, tmp_path, point):
    """The block drives BIAS from two irt_rbias in parallel (docs/block.md): from
    the supply ramp, two generators with the loads of the DC test settle (at most
    dctest.SETTLE_PP_V peak to peak in the last 1 us) within 1 mV of the BIAS
    one generator delivers.  Without mismatch; UNMET.md lists what is not run."""
    single = next(r for r in report["rows"] if r[0] == point.lib_suffix)[1]
    nets = report["netlists"]
    port = _ports(nets)
    deck = "\n".join([
        *_head("two generators", point, nets.values()), f"VSUP sup 0 PWL(0 0 100n {point.vdd})",
        _inst(port, "R1", "irt_rbias", BIAS="bn", VDD="sup", VSS="0"),
        _inst(port, "R2", "irt_rbias", BIAS="bn", VDD="sup", VSS="0"), f"VIN in 0 {point.vdd * 5 / 9}",
        _inst(port, "S", "irt_sati_1", A="in", BIAS="bn", Y="ys", VDD="sup", VSS="0"),
        *_tracks(port, dctest.DC_TRACKS), ".control", f"tran {SETTLED_STEP} 3u 0 {SETTLED_STEP}",
        "meas tran bend find v(bn) at=3u", "meas tran bpp pp v(bn) from=2u to=3u", ".endc", ".end", ""])
    out = _ngspice(deck, tmp_path / "two")
    assert _value(out, "bpp") <= dctest.SETTLE_PP_V
    assert abs(_value(out, "bend") - single) <= 1e-3
