"""Limits by count, never by seconds.

A transient stopped by its count limit of accepted time points fails, in the
product's runner (irtick.char.sim) and in the tests' own runner for the
independent checks (indep_ngspice); a `.tran` card, which no count limit
reaches, is refused by both; the limit read from a `tran` line; and no limit
in seconds left in src/ or tests/ (the one whole-run guard of .ci/run apart).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import indep_ngspice
from irtick import paths
from irtick.char import sim

# A plain RC; `tran 1p 10n 0 10p` needs about 1000 accepted points, far below
# either runner's limit there (200000).
RC = ["* count limit", "V1 in 0 PULSE(0 1 1n 20p 20p 4n 10n)", "R1 in out 1k", "C1 out 0 10f"]
RC_TRAN = "tran 1p 10n 0 10p"
# A source with a 1 ps period and 0.1 fs edges: every edge is a breakpoint, so
# `tran 1p 10n 0 10p` needs some 400000 accepted points (about 40 for each
# period: 4.04e6 in 100 ns, counted by ngspice-45), twice the limit of that line.
BUSY = ["* busy", "V1 in 0 PULSE(0 1 0 0.1f 0.1f 0.4p 1p)", "R1 in out 1k", "C1 out 0 10f"]


def _deck(head: list[str], tran: str = RC_TRAN) -> str:
    return "\n".join([*head, ".control", tran, "meas tran vout find v(out) at=4n",
                      'echo "IRT count $&vout"', ".endc", ".end", ""])


def _dot_deck() -> str:
    return "\n".join([*RC, ".tran 1p 10n 0 10p", ".meas tran vout find v(out) at=4n", ".end", ""])


def _vout(out: str) -> float:
    return sim.number(sim.records(out, "count", 1)[0][0])


# --- (a) the product's runner --------------------------------------------------------------

def test_product_run_within_its_count_passes(tmp_path):
    out = sim.run(_deck(RC), tmp_path, "rc")
    assert 0.99 < _vout(out) < 1.01
    assert f"stop after {sim.point_limit(RC_TRAN)}" in (tmp_path / "rc.cir").read_text()


def test_product_run_stopped_by_a_small_count_fails(tmp_path):
    with pytest.raises(sim.SimFailed, match="count limit"):
        sim.run(_deck(RC), tmp_path, "rc", point_limit_override=100)


def test_product_run_past_its_default_count_fails(tmp_path):
    with pytest.raises(sim.SimFailed, match="count limit"):
        sim.run(_deck(BUSY), tmp_path, "busy")


# --- (b) the tests' own runner -------------------------------------------------------------

def test_indep_run_within_its_count_passes(tmp_path):
    out = indep_ngspice.run(_deck(RC), tmp_path, "rc")
    assert 0.99 < _vout(out) < 1.01
    assert f"stop after {indep_ngspice.point_limit(RC_TRAN)}" in (tmp_path / "rc.cir").read_text()


def test_indep_run_stopped_by_a_small_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(indep_ngspice, "AT_LEAST", 100)
    monkeypatch.setattr(indep_ngspice, "PER_LONGEST_STEP", 0.01)
    assert indep_ngspice.point_limit(RC_TRAN) == 100
    with pytest.raises(indep_ngspice.IndepRunFailed, match="count limit"):
        indep_ngspice.run(_deck(RC), tmp_path, "rc")


def test_indep_run_past_its_default_count_fails(tmp_path):
    with pytest.raises(indep_ngspice.IndepRunFailed, match="count limit"):
        indep_ngspice.run(_deck(BUSY), tmp_path, "busy")


def test_reset_clears_the_breakpoint_so_each_transient_gets_its_own(tmp_path):
    """A breakpoint outlives its transient until `reset`: each `tran` gets one
    right before it, and two transients with a reset between them both run."""
    deck = "\n".join([*RC, ".control", RC_TRAN, "reset", "tran 2p 10n 0 20p",
                      "meas tran vout find v(out) at=4n", 'echo "IRT count $&vout"', ".endc", ".end", ""])
    lines = indep_ngspice.limited(deck).splitlines()
    for tran in (RC_TRAN, "tran 2p 10n 0 20p"):
        assert lines[lines.index(tran) - 1] == f"stop after {indep_ngspice.point_limit(tran)}"
    assert 0.99 < _vout(indep_ngspice.run(deck, tmp_path / "indep")) < 1.01
    assert 0.99 < _vout(sim.run(deck, tmp_path / "product", "two")) < 1.01


def test_a_breakpoint_outlives_its_transient_without_reset(tmp_path):
    """Why the breakpoint goes right before each `tran`: set once, it also stops
    a second transient that comes without `reset`."""
    deck = "\n".join([*RC, ".control", "stop after 100", RC_TRAN, "tran 2p 10n 0 20p", ".endc", ".end", ""])
    with pytest.raises(indep_ngspice.IndepRunFailed):
        indep_ngspice.run(deck, tmp_path)
    out = (tmp_path / "deck.log").read_text()
    assert out.count("simulation interrupted") == 2, out[-2000:]


# --- (c) a .tran card is refused -----------------------------------------------------------

@pytest.mark.parametrize("card", [".tran", ".TRAN"])
def test_product_refuses_a_tran_card(tmp_path, card):
    with pytest.raises(sim.SimFailed, match=r"\.tran card"):
        sim.run(_dot_deck().replace(".tran", card), tmp_path, "dot")


@pytest.mark.parametrize("card", [".tran", ".TRAN"])
def test_indep_refuses_a_tran_card(tmp_path, card):
    with pytest.raises(indep_ngspice.IndepRunFailed, match=r"\.tran card"):
        indep_ngspice.run(_dot_deck().replace(".tran", card), tmp_path)
    assert not (tmp_path / "deck.cir").exists()


# --- (d) the limit of a tran line ----------------------------------------------------------

# (line, limit): 20 accepted points for each longest step of the span, at least 200000
LIMITS = [
    ("tran 1p 10n 0 5p", 200_000),               # 2000 longest steps: the floor
    ("tran 1p 30n 10n 1p", 400_000),             # span from tstart: 20000 steps
    ("tran 1p 0.5m 0 2.5n", 4_000_000),
    ("TRAN 1P 1U 0 1P", 20_000_000),
    ("tran 1e-12 20u 0 1e-12", 400_000_000),
    ("tran 1 3meg 0 0.1", 600_000_000),
    ("tran 1ns 50us 0 2ns", 500_000),            # unit letters after the suffix
    ("tran 1n 4u", 200_000),                     # no tmax: the floor
    ("tran 10n 20u", 200_000),
]
GARBLED = ["tran", "tran 1p", "tran 1p x10n", "tran 1p 10n 0 0", "tran 1p 0", "tran 1p 10n 20n",
           ".tran 1p 10n", "tram 1p 10n"]


@pytest.mark.parametrize("line,limit", LIMITS)
def test_product_point_limit(line, limit):
    assert abs(sim.point_limit(line) - limit) <= 1


@pytest.mark.parametrize("line,limit", LIMITS)
def test_indep_point_limit(line, limit):
    assert abs(indep_ngspice.point_limit(line) - limit) <= 1


def test_indep_point_limit_without_tmax_takes_the_step_when_smaller():
    """Without tmax ngspice's longest step is the smaller of tstep and a fiftieth
    of the span: `tran 1p 1u` keeps 1 ps steps (1000008 points in ngspice-45)."""
    assert indep_ngspice.point_limit("tran 1p 1u") == 20_000_000
    assert indep_ngspice.point_limit("tran 1p 1u uic") == 20_000_000


def test_product_run_without_tmax_keeps_its_small_steps_within_the_count(tmp_path):
    """`tran 1p 1u` needs about 1000000 accepted points (the RC's 1 ps steps)."""
    out = sim.run(_deck(RC, "tran 1p 1u"), tmp_path, "small_steps")
    assert 0.99 < _vout(out) < 1.01


@pytest.mark.parametrize("line", GARBLED)
def test_product_garbled_tran_line_fails(line):
    with pytest.raises(sim.SimFailed):
        sim.point_limit(line)


@pytest.mark.parametrize("line", GARBLED)
def test_indep_garbled_tran_line_fails(line):
    with pytest.raises(indep_ngspice.IndepRunFailed):
        indep_ngspice.point_limit(line)


# --- (e) no limit in seconds ---------------------------------------------------------------

# Written in pieces, so that this file does not match itself.
SECONDS_LIMITS = re.compile(r"\b" + "time" + r"out\s*=|" + "TIME" + "OUT_S" + r"|mark\.time" + r"out\b")


def _text_files(root: Path):
    for p in sorted(root.rglob("*")):
        if p.is_file() and "__pycache__" not in p.parts and not any(x.endswith(".egg-info") for x in p.parts):
            try:
                yield p, p.read_text()
            except UnicodeDecodeError:
                continue


def test_no_limit_in_seconds_in_src_or_tests():
    found = [f"{p.relative_to(paths.REPO)}:{text.count(chr(10), 0, m.start()) + 1}: {m.group(0)}"
             for d in ("src", "tests") for p, text in _text_files(paths.REPO / d)
             for m in SECONDS_LIMITS.finditer(text)]
    assert not found, "limits in seconds: " + "; ".join(found)


def test_the_scan_finds_a_limit_in_seconds():
    for planted in ["subprocess.run(cmd, " + "time" + "out=600)", "STA_" + "TIME" + "OUT_S = 120",
                    "proc.communicate(" + "time" + "out = 5)", "@pytest.mark." + "time" + "out(60)"]:
        assert SECONDS_LIMITS.search(planted), planted


def test_ci_has_one_whole_run_guard():
    """.ci/run wraps `make test` in coreutils timeout once, far above any expected time."""
    text = (paths.REPO / ".ci" / "run").read_text()
    calls = re.findall(r"^\s*timeout\s.*$", text, re.M)
    assert len(calls) == 1 and "make test" in calls[0], calls
    guard = int(re.search(r"^WHOLE_RUN_GUARD_S=(\d+)$", text, re.M).group(1))
    assert guard >= 3 * 3600
