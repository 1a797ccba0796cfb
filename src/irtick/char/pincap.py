"""Pin capacitance over the states of a cell's other inputs.

A pin's load on its driver changes with the levels of the cell's other inputs
and its stored value (irt_tdctap_1's CLK draws more charge with A low than with
A high).  Each capacitance is measured in every such state; the figure written
to Liberty is the greatest over them, the load a driver must be sized for, and
each state's figure is written beside it as a Liberty comment (`note`).

A state is named as a Liberty `when`: `!A&CLK` is A low and CLK high.  For a
clock edge, Q is the value stored before the edge.
"""
from __future__ import annotations


def written(by_state: dict[str, float]) -> float:
    """The figure written to Liberty: the greatest over the states."""
    if not by_state:
        raise ValueError("a pin capacitance measured in no state")
    return max(by_state.values())


def note(what: str, by_state: dict[str, float]) -> str:
    """A Liberty comment: the written figure and each state's figure, in fF."""
    each = ", ".join(f"{state} {by_state[state] * 1e3:.3f}" for state in sorted(by_state))
    return f"{what}: the greatest over the states, {written(by_state) * 1e3:.3f} fF (each state, fF: {each})"


def when(**levels: int) -> str:
    """The state's name: when(A=0, Q=1) is `!A&Q`."""
    return "&".join(("" if v else "!") + pin for pin, v in levels.items())
