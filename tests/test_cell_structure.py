"""irt_sati_1 as the brief for it states: its input stage is irt_dly_1's first
stage, device for device, and its width is the least whole number of sites
that holds its stage row."""
from __future__ import annotations

import pytest

from irtick import cells, template as T
from irtick.cells import delay, sampler as sati, stages
from irtick.views import cdl


def _devices(cell: str) -> dict[str, cdl.Device]:
    return {d.name: d for d in cdl.devices(cells.schematic(cell))}


def test_input_stage_has_the_devices_of_irt_dly_1s_first_stage():
    s, d = _devices("irt_sati_1"), _devices("irt_dly_1")
    for mine, theirs in (("MP1", "MP1"), ("MN1", "MNI1"), ("MNB", "MNS1")):
        assert (s[mine].model, s[mine].w_um, s[mine].l_um) == (d[theirs].model, d[theirs].w_um, d[theirs].l_um)
    # the same connections: MNB from VSS, gate on BIAS; MN1 on A above it; MP1 on A from VDD
    assert (s["MNB"].gate, s["MNB"].source, s["MNB"].drain) == ("BIAS", "VSS", s["MN1"].source)
    assert (s["MN1"].gate, s["MN1"].drain) == ("A", "X")
    assert (s["MP1"].gate, s["MP1"].drain, s["MP1"].source) == ("A", "X", "VDD")
    # the output stage: one inverter from X to Y
    assert {(n, x.gate, x.drain) for n, x in s.items() if n not in ("MP1", "MN1", "MNB")} == \
        {("MP2", "X", "Y"), ("MN2", "X", "Y")}


def test_stage_row_is_a_starved_stage_then_a_plain_stage():
    first = delay.stages(1)[0]
    assert sati.stages(1) == (stages.Stage(first.inp, "X", first.starved, first.fingers),
                              stages.Stage("X", "Y", False))
    assert first.starved


def test_width_is_the_least_whole_number_of_sites():
    row = sati.stages(1)
    n = sati.SITES[1]
    assert n == 6
    assert stages.packed_width(row) <= T.cell_width(n)
    stages.row_places(row, T.cell_width(n))
    with pytest.raises(ValueError, match="stages need"):
        stages.row_places(row, T.cell_width(n - 1))


def test_delay_widths_are_the_least_too():
    """The stage row's packed width gives the delay cells' site counts as well."""
    assert {d: stages.least_sites(delay.stages(d)) for d in delay.SITES} == delay.SITES
