"""The rule of a pin capacitance measured in several states (irtick.char.pincap),
on made-up figures: the greatest is written whatever the order, nothing
measured is an error, and the Liberty note carries each state's figure."""
from __future__ import annotations

import itertools

import pytest

from irtick.char import pincap

FIGURES = (0.0055, 0.0078, 0.0062, 0.0075)          # pF, four unequal states
STATES = ("!A&!Q", "!A&Q", "A&!Q", "A&Q")


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_written_is_the_greatest_in_every_order(order):
    by_state = {STATES[k]: FIGURES[k] for k in order}
    assert pincap.written(by_state) == max(FIGURES)
    assert pincap.written(by_state) != min(FIGURES)


def test_nothing_measured_is_an_error():
    with pytest.raises(ValueError):
        pincap.written({})


def test_note_names_the_greatest_and_each_state():
    text = pincap.note("CLK rise_capacitance", dict(zip(STATES, FIGURES)))
    assert text.startswith("CLK rise_capacitance: the greatest over the states, 7.800 fF")
    for state, v in zip(STATES, FIGURES):
        assert f"{state} {v * 1e3:.3f}" in text


def test_state_names_are_liberty_when_terms():
    assert pincap.when(A=0, Q=1) == "!A&Q"
    assert pincap.when(A=1, CLK=0) == "A&!CLK"
