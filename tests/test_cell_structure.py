"""The structure of the cells as their families' briefs state it, keyed by family:
a sampler's input stage is irt_dly_1's first stage, device for device
(INPUT_STAGE); a cell drawn as a row of stages is the least whole number of
sites that holds its row (STAGE_ROWS); and every family of the registry is of
one kind, so that its cells join that kind's tests."""
from __future__ import annotations

import pytest

from irtick import cells, template as T
from irtick.cells import delay, sampler as sati, stages
from irtick.char import liberty_run, static
from irtick.proofs import dynhold
from irtick.views import cdl, verilog

# family -> (the cell whose first stage is its input stage, {own device: that cell's device})
INPUT_STAGE = {"sati": ("irt_dly_1", {"MP1": "MP1", "MN1": "MNI1", "MNB": "MNS1"})}
# families drawn as one row of stages: family -> generator (stages(drive), SITES)
STAGE_ROWS = {"dly": delay, "sati": sati}
# widths stated in the cells' documents (sites): docs/irt_sati_1.md, section "Layout"
STATED_SITES = {("sati", 1): 6}


def _of(families) -> list[str]:
    return [n for f in sorted(families) for n in cells.of_family(f)]


def _devices(cell: str) -> dict[str, cdl.Device]:
    return {d.name: d for d in cdl.devices(cells.schematic(cell))}


@pytest.mark.parametrize("cell", _of(INPUT_STAGE))
def test_input_stage_has_the_devices_of_irt_dly_1s_first_stage(cell):
    source, same = INPUT_STAGE[cells.get(cell).family]
    s, d = _devices(cell), _devices(source)
    for mine, theirs in same.items():
        assert (s[mine].model, s[mine].w_um, s[mine].l_um) == (d[theirs].model, d[theirs].w_um, d[theirs].l_um)
    # the same connections: MNB from VSS, gate on BIAS; MN1 on A above it; MP1 on A from VDD
    assert (s["MNB"].gate, s["MNB"].source, s["MNB"].drain) == ("BIAS", "VSS", s["MN1"].source)
    assert (s["MN1"].gate, s["MN1"].drain) == ("A", "X")
    assert (s["MP1"].gate, s["MP1"].drain, s["MP1"].source) == ("A", "X", "VDD")
    # the output stage: one inverter from X to Y
    assert {(n, x.gate, x.drain) for n, x in s.items() if n not in same} == \
        {("MP2", "X", "Y"), ("MN2", "X", "Y")}


@pytest.mark.parametrize("cell", _of(INPUT_STAGE))
def test_stage_row_is_a_starved_stage_then_a_plain_stage(cell):
    source = cells.get(INPUT_STAGE[cells.get(cell).family][0])
    first = STAGE_ROWS[source.family].stages(source.drive)[0]
    drive = cells.get(cell).drive
    assert STAGE_ROWS[cells.get(cell).family].stages(drive) == (
        stages.Stage(first.inp, "X", first.starved, first.fingers), stages.Stage("X", "Y", False, drive))
    assert first.starved


@pytest.mark.parametrize("cell", _of(STAGE_ROWS))
def test_width_is_the_least_whole_number_of_sites(cell):
    d = cells.get(cell)
    gen = STAGE_ROWS[d.family]
    row, n = gen.stages(d.drive), gen.SITES[d.drive]
    if (d.family, d.drive) in STATED_SITES:
        assert n == STATED_SITES[(d.family, d.drive)]
    assert stages.least_sites(row) == n
    assert stages.packed_width(row) <= T.cell_width(n)
    stages.row_places(row, T.cell_width(n))
    with pytest.raises(ValueError, match="stages need"):
        stages.row_places(row, T.cell_width(n - 1))


def test_every_family_is_of_one_kind_and_every_kind_has_cells():
    """A registered cell joins the tests of its kind through these tables (an
    empty table would leave its tests with no cell, which pytest skips)."""
    kinds = {"logic": set(cells.LOGIC_FAMILIES), "sequential": set(liberty_run.SEQUENTIAL_FAMILIES),
             "static": set(static.FAMILIES)}
    for family in {d.family for d in cells.CELLS.values()}:
        assert sum(family in k for k in kinds.values()) == 1, family
    for name, families in kinds.items():
        assert families and all(cells.of_family(f) for f in families), name
    assert set(verilog.FUNCTION) == kinds["logic"]
    assert set(verilog.CLOCKED) == kinds["sequential"]
    assert set(verilog.NO_FUNCTION) == kinds["static"]
    assert dynhold.FAMILIES and set(dynhold.FAMILIES) <= kinds["sequential"]
    assert set(INPUT_STAGE) | set(STAGE_ROWS) <= kinds["logic"]
