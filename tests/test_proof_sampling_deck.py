"""The sampling proof holds irt_rbias live on irt_sati_1's BIAS, and nothing
else on it (docs/irt_sati_1.md, "Sampling with the loop's BIAS").

With one sampler on BIAS, an ideal source at the closed-loop BIAS and the live
loop give the same verdicts at the points measured here (`test_one_sampler_
cannot_tell_the_loop_from_a_source`), so the report's figures, which
test_proof_sampling.py checks with a deck of its own, do not show that the
loop was live.  So the decks are read (sampling_decks.bias_faults, with the
tests' own reader spice_deck):

- every deck that `python -m irtick.proofs.sampling` hands to ngspice, by its
  own entry point with ngspice answering a canned pass
  (`test_command_decks_hold_the_live_loop`); the deck of a real run is read in
  test_proof_sampling.py (`test_product_deck_gives_the_reported_row`);
- planted patches (tests/cases/sampling/) that replace or flank the loop must
  each be found in every deck of a copy, and a plain copy passes;
- one product deck changed in each of the ways the check covers must fail,
  and a deck it cannot read fails.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import spice_deck
from conftest import CASES, ROOT, patched_source
from sampling_decks import bias_faults, product_decks
from spice_deck import DeckUnread
from test_char_shared import result_in_copy
from test_proof_sampling import _case_runs, _point, extractions, indep_deck, indep_run

from irtick.corners import DC_POINTS
from irtick.proofs import sampling

PATCHES = CASES / "sampling"


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> list[str]:
    return product_decks(tmp_path_factory.mktemp("decks"), extractions())


def test_command_decks_hold_the_live_loop(decks):
    # the search from 2 ns with every run passing: 2, 1, 0.5 and 0.25 ns at each point
    assert len(decks) == 4 * len(DC_POINTS)
    for d in decks:
        assert bias_faults(d, ROOT, extractions()) == [], d.splitlines()[0]


# --- planted patches: a copy of the product whose deck departs from the loop ------------------

# patch -> a fault every deck of the copy must show
PLANTED = {
    "bias_from_ideal_source": "a V element on the BIAS net",
    "bias_through_ideal_buffer": "a E element on the BIAS net",
    "bias_held_by_a_capacitor": "a C element on the BIAS net",
    "rbias_replaced_by_a_source": "holds elements of kind ['V']",
}


def _copy_faults(tmp: Path, patch: Path | None) -> list[list[str]]:
    """bias_faults of every deck that a copy of the product, `patch` applied, hands to ngspice."""
    ext = {c: str(p) for c, p in extractions().items()}
    code = (
        f"import json, sys\nsys.path.insert(0, {str(ROOT / 'tests')!r})\n"
        "from pathlib import Path\nimport sampling_decks\n"
        f"ext = {{c: Path(p) for c, p in {ext!r}.items()}}\n"
        f"decks = sampling_decks.product_decks(Path({str(tmp / 'work')!r}), ext)\n"
        f"print('RESULT ' + json.dumps({{'faults': [sampling_decks.bias_faults(d, Path({str(tmp)!r}), ext) "
        "for d in decks]}))\n")
    return result_in_copy(patched_source(tmp, patch), code)["faults"]


def test_plain_copy_holds_the_live_loop(tmp_path):
    got = _copy_faults(tmp_path, None)
    assert len(got) == 4 * len(DC_POINTS) and all(f == [] for f in got), got[:2]


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_departure_is_found_in_every_deck(name, tmp_path):
    patch = PATCHES / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")
    got = _copy_faults(tmp_path, patch)
    assert got, "no deck"
    for faults in got:
        assert any(PLANTED[name] in f for f in faults), faults


def test_every_planted_patch_is_tried():
    assert sorted(p.stem for p in PATCHES.glob("*.patch")) == sorted(PLANTED)


# --- one product deck, changed in each way the check covers ----------------------------------

RBIAS_LINE = "Xrbias bias vdd 0 irt_rbias"
SATI_LINE = "Xsati a bias y vdd 0 irt_sati_1"


def _with(deck: str, old: str, new: str) -> str:
    assert deck.count(old) == 1, old
    return deck.replace(old, new)


def _after(deck: str, line: str, extra: str) -> str:
    return _with(deck, line, line + "\n" + extra)


def _tran(deck: str) -> str:
    return next(x for x in deck.splitlines() if x.startswith("tran "))


# name -> (lines added after the loop's instance, a fault the changed deck must show)
ADDED = {
    "source beside the loop": ("VBIAS bias 0 0.6238", "a V element on the BIAS net"),
    "resistor to a reference": ("RB bias ref 10\nVREF ref 0 0.62", "a R element on the BIAS net"),
    "capacitor": ("CB bias 0 1n", "a C element on the BIAS net"),
    "current source": ("IB vdd bias 1u", "a I element on the BIAS net"),
    "behavioural source": ("BB bias 0 v=0.62", "a B element on the BIAS net"),
    "controlled source sensing BIAS": ("ES sense 0 bias 0 1", "a E element on the BIAS net"),
    "controlled source driving BIAS": ("GS 0 bias vdd 0 1m", "a G element on the BIAS net"),
    "another cell": ("Xother bias vdd 0 irt_rbias_copy", "an instance of irt_rbias_copy"),
    "initial condition": (".ic v(bias)=0.6238", "dot card '.ic"),
    "nodeset": (".nodeset v(bias)=0.6238", "dot card '.nodeset"),
    "parameter": (".param vb=0.6", "dot card '.param"),
    "subcircuit of the deck's own": (".subckt irt_rbias bias vdd vss\nV1 bias vss 0.62\n.ends", "dot card '.subckt"),
    "other library": (".lib mylib.lib typ", "library other than"),
}
# name -> (a line of the deck, what takes its place, a fault the changed deck must show)
REPLACED = {
    "source in place of the loop": (RBIAS_LINE, "VBIAS bias 0 0.6238", "a V element on the BIAS net"),
    "sampler's A on BIAS": (SATI_LINE, "Xsati bias bias y vdd 0 irt_sati_1",
                            "has the BIAS net on ports ['a', 'bias']"),
    "loop on a net of its own": (RBIAS_LINE, "Xrbias bias2 vdd 0 irt_rbias", "its BIAS on bias2"),
    "no loop": (RBIAS_LINE, "", "0 irt_rbias and 1 irt_sati_1"),
    "loop on its own supply": (RBIAS_LINE, "Xrbias bias vddr 0 irt_rbias\nVDDR vddr 0 1.2", "the cells' VDD and VSS"),
}
MUTATIONS = {
    **{name: (lambda d, extra=extra: _after(d, RBIAS_LINE, extra), fault) for name, (extra, fault) in ADDED.items()},
    **{name: (lambda d, old=old, new=new: _with(d, old, new), fault) for name, (old, new, fault) in REPLACED.items()},
    "transient from initial conditions": (lambda d: _with(d, _tran(d), _tran(d) + " uic"),
                                          "tran from initial conditions"),
    "alter in .control": (lambda d: _after(d, _tran(d), "alter vdd 1.0"), ".control command 'alter"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_a_deck_changed_fails(decks, name):
    change, fault = MUTATIONS[name]
    assert bias_faults(decks[0], ROOT, extractions()) == []
    got = bias_faults(change(decks[0]), ROOT, extractions())
    assert any(fault in f for f in got), got


def test_an_included_cell_other_than_the_extraction_fails(decks, tmp_path):
    rbias = extractions()["irt_rbias"]
    text = rbias.read_text()
    m = re.search(r"^(Cext_1 \S+ \S+ )(\S+)$", text, re.M)
    assert m, "no Cext_1 in the extraction"
    other = tmp_path / "irt_rbias.spice"
    other.write_text(text.replace(m.group(0), m.group(1) + "1f"))
    got = bias_faults(decks[0].replace(str(rbias), str(other)), ROOT, extractions())
    assert any("not the run's extraction" in f for f in got), got
    missing = bias_faults(decks[0].replace(str(rbias), str(tmp_path / "none.spice")), ROOT, extractions())
    assert any("included file missing" in f for f in missing) and any("no included file defines irt_rbias" in f
                                                                      for f in missing), missing


def test_more_loops_and_samplers_on_one_bias_hold(decks):
    """The check is of the set-up, not of today's count: two loops in parallel
    and two samplers on the one BIAS (as in the block) hold it."""
    d = _after(decks[0], RBIAS_LINE, "Xrbias1 bias vdd 0 irt_rbias")
    d = _after(d, SATI_LINE, "Xsati1 a bias y1 vdd 0 irt_sati_1\nCY1 y1 0 1e-15")
    assert bias_faults(d, ROOT, extractions()) == []
    split = _with(d, "Xsati1 a bias y1", "Xsati1 a bias1 y1")
    assert any("on 2 nets" in f for f in bias_faults(split, ROOT, extractions()))


@pytest.mark.parametrize("change,match", [
    (lambda d: _after(d, RBIAS_LINE, "A1 bias 0 amodel"), "no rule for element letter 'A'"),
    (lambda d: d.replace("\n.end\n", "\n"), "no .end"),
    (lambda d: _after(d, RBIAS_LINE, "M1 bias 0"), "nodes expected"),
    (lambda d: _with(d, ".endc", ""), "no .end"),
], ids=["unknown letter", "no .end", "short element", "open .control"])
def test_a_deck_that_cannot_be_read_fails(decks, change, match):
    with pytest.raises(DeckUnread, match=match):
        bias_faults(change(decks[0]), ROOT, extractions())


def test_an_unreadable_included_file_fails(decks, tmp_path):
    bad = tmp_path / "irt_rbias.spice"
    bad.write_text(re.sub(r"^\.ENDS.*$", "", extractions()["irt_rbias"].read_text(), flags=re.M | re.I))
    with pytest.raises(DeckUnread, match="has no .ends"):
        bias_faults(decks[0].replace(str(extractions()["irt_rbias"]), str(bad)), ROOT, extractions())


def test_reader_joins_continuations_and_drops_comments():
    text = "title\nR1 a\n+ b 1k ; a comment\n* a comment line\nV1 b 0 1 $ another\n.end\n"
    deck = spice_deck.read(text, ROOT)
    assert [(e.name, e.nodes) for e in deck.elements] == [("r1", ("a", "b")), ("v1", ("b", "0"))]


# --- why the deck is read: one sampler cannot tell the loop from a source ------------------------

# The points where the product's own deck also runs (test_proof_sampling.py): a pass and a fail.
SAME_POINTS = ("tt 1.20 V 25 C", "ss 1.08 V 125 C")
# Y of the two runs, each read 1 ps before the end of a half period (V).
SAME_Y_V = 0.010


def _closed_loop() -> dict[str, float]:
    from test_proof_sampling import _closed_loop_bias
    return _closed_loop_bias()


def ideal_run(label: str, work: Path):
    """The tests' own deck of the case with BIAS from an ideal source at the
    closed-loop BIAS of docs/irt_rbias.md in place of irt_rbias."""
    point = _point(label)
    vb = _closed_loop()[label]

    def deck(p, period_ns, rbias, sati, data):
        text = indep_deck(p, period_ns, rbias, sati, data)
        lines = text.splitlines()
        loop = [x for x in lines if x.startswith("Xgen ")]
        assert len(loop) == 1, lines
        return text.replace(loop[0], f"Vbias bias 0 dc {vb}")

    return indep_run(point, sampling.CASE_PERIOD_NS, work, deck=deck)


@pytest.mark.parametrize("label", SAME_POINTS)
def test_one_sampler_cannot_tell_the_loop_from_a_source(label, tmp_path):
    """docs/irt_sati_1.md says so: at these points, with one sampler on BIAS, an
    ideal source at the closed-loop BIAS gives the live loop's verdict at 2 ns
    and its Y within SAME_Y_V.  Should they part, the page's sentence is false
    and this test fails."""
    live = _case_runs()[label]
    ideal = ideal_run(label, tmp_path)
    assert ideal.passed == live[3]
    assert abs(ideal.least_high - live[1]) <= SAME_Y_V and abs(ideal.greatest_low - live[2]) <= SAME_Y_V
    assert abs(ideal.bias - _closed_loop()[label]) < 1e-9
