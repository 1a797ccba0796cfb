"""The BIAS that `irtick char --bias` takes (corners.CHAR_BIAS_RANGE) runs to
the end in the product's benches at both ends, for every bias-controlled cell.

The full `irtick char` at each end was run for the README's record ("Use"); CI
runs the product's benches again at each end on the parts of the grid where
their windows are shortest:

- A->Y (every cell): the corners of the A slew x load grid.  At the bottom end
  the stage is slowest and Y must cross and settle within the fixed hold after
  each edge (at 0.45 V it does not, and `irtick char` stops).
- irt_tdctap_1, setup and hold on both edges of A: at the bottom end the last A
  slew with the first CLK slew, where setup is greatest and hold least (1.90 ns
  and -1.74 ns at 0.55 V ss, inside the bisection's bounds of 2.0 ns and
  -2.0 ns); at the top end the first A slew with the last CLK slew, where
  setup is least and hold greatest, so that each bisection's failing bound
  must still fail.  Each bisection's bounds must bracket the limit (seqchar
  raises Undecided otherwise).  The pulse widths hardly move with BIAS (the
  flop is not starved: in the runs at 0.55, 0.70 and 1.08 V, tt, the high
  pulse is 0.0669 ns at the first CLK slew at each, and no low pulse moves by
  more than 2 ps) and are not run here.
- irt_tdctap_1's CLK->Q at the first and last CLK slew: A moves
  seqchar.SETTLE_NS before the clock edge and must have reached the flop.

The bottom end at tt and ss; the top end at tt and ss for the logic cells and
at tt for the tap, where its setup and hold are least (0.094 ns at tt against
0.140 ns at ss, 1.08 V).  The delay cells' whole Liberty at the bottom end,
0.55 V, is liberty_run.SECOND_BIAS: test_char_regen.py regenerates it in full
with the real command and compares it with the committed files.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from test_char_shared import extracted_netlist, shared

from irtick import cells, corners
from irtick.char import bench, liberty_run, nldm, seqchar
from irtick.corners import CORNERS
from irtick.proofs import heldbias

LO, HI = corners.CHAR_BIAS_RANGE
BIAS_CELLS = tuple(heldbias.bias_cells())
TAP_TOP_CORNERS = ("tt",)


def _runs() -> list:
    out = []
    for cell in BIAS_CELLS:
        seq = cells.get(cell).family in liberty_run.SEQUENTIAL_FAMILIES
        for end, bias in (("bottom", LO), ("top", HI)):
            for corner in ("tt", "ss"):
                if seq and end == "top" and corner not in TAP_TOP_CORNERS:
                    continue
                out.append(pytest.param(cell, end, bias, corner, id=f"{cell}-{end}-{corner}",
                                        marks=pytest.mark.xdist_group(f"biasrange-{cell}")))
    return out


def _edges(values: tuple[float, ...]) -> tuple[float, ...]:
    return (values[0], values[-1])


def tap_plans(end: str) -> list[seqchar.Bisection]:
    """Setup and hold, both edges of A, at the point of the end where the
    bisection's bounds are nearest."""
    last_a, last_clk = len(seqchar.CONSTRAINT_SLEWS_NS) - 1, len(seqchar.CONSTRAINT_CLK_SLEWS_NS) - 1
    i, j = (last_a, 0) if end == "bottom" else (0, last_clk)
    kinds = seqchar.CONSTRAINT_KINDS + seqchar.KEPT_KINDS
    return [b for b in seqchar.bisections() if b.key in {(k, i, j) for k in kinds}]


def measure(cell: str, end: str, bias: float, corner: str, work: Path) -> dict[str, list]:
    dut = bench.Dut.from_netlist(extracted_netlist(cell), cell, cells.get(cell).ports)
    slews, loads = (_edges(x) for x in nldm.grid(cell))
    c = CORNERS[corner]
    if cells.get(cell).family not in liberty_run.SEQUENTIAL_FAMILIES:
        res = nldm.run_corner(dut, c, bias, work, slews, loads)
        return {"ay": [res.tables[t] for t in nldm.TABLES]}
    res = seqchar.run_corner(dut, c, bias, work, slews, loads, tap_plans(end),
                             _edges(seqchar.CLK_SLEWS_NS))
    return {"ay": [res.ay[t] for t in nldm.TABLES], "cq": [res.cq[t] for t in nldm.TABLES],
            "constraints": {k: v for k, v in res.constraints.items()}}


@pytest.mark.slow
@pytest.mark.parametrize("cell,end,bias,corner", _runs())
def test_each_end_runs_to_the_end_in_the_products_benches(cell, end, bias, corner):
    got = shared(f"biasrange-{cell}-{end}-{corner}",
                 lambda d: measure(cell, end, bias, corner, d))
    for table in got["ay"] + got.get("cq", []):
        assert all(v > 0 and math.isfinite(v) for row in table for v in row), table
    if "constraints" in got:
        measured = [v for rows in got["constraints"].values() for row in rows for v in row if v == v]
        assert len(measured) == len(seqchar.CONSTRAINT_KINDS), got["constraints"]


@pytest.mark.slow
@pytest.mark.xdist_group("biasrange-irt_tdctap_1")
def test_ten_mv_below_the_bottom_the_taps_setup_leaves_its_bounds(tmp_path):
    """Just past the bottom end the same run fails: at LO - 10 mV, tt, the
    tap's setup on a rising A passes the bisection's upper bound, so the bottom
    end is the tap's and these runs would see a range set lower."""
    with pytest.raises(seqchar.Undecided) as e:
        measure("irt_tdctap_1", "bottom", round(LO - 0.010, 3), "tt", tmp_path)
    assert "setup_rise" in str(e.value) and "upper bound" in str(e.value)


def test_the_range_lies_inside_the_range_of_control_and_the_supplies():
    from irtick.char import sweep
    lo_control, hi_control = sweep.MONOTONIC_RANGE
    assert lo_control <= LO < HI <= hi_control
    assert HI <= min(c.vdd for c in CORNERS.values())
    # the nominal bias and every committed bias point are taken
    for family, points in liberty_run.LIBERTY_BIASES.items():
        for b in points:
            assert corners.check_bias(b) == pytest.approx(b, abs=1e-12), (family, b)


def test_the_bias_irt_rbias_holds_at_each_liberty_corner_is_taken():
    """irtick char can be run at the BIAS the loop holds at the point of each of
    its corners (docs/irt_rbias.md, Closed loop)."""
    for c in CORNERS.values():
        corners.check_bias(round(heldbias.held_bias(c), 3))


def test_the_readme_and_the_delay_page_state_the_range_the_command_takes():
    from irtick import paths
    readme = (paths.REPO / "README.md").read_text()
    assert f"`irtick char --bias` takes {corners.accepted_bias_text()}" in " ".join(readme.split())
    page = " ".join((paths.REPO / "docs" / "irt_dly_1.md").read_text().split())
    assert f"`irtick char --bias` takes less: {LO:.2f} V to {HI:.2f} V" in page
