"""The costs table of docs/irt_tdctap_1.md (area, CLK load, A load, leakage of
irt_tdctap_1 beside sg13g2_buf_1 + sg13g2_dfrbp_1) equals what the committed
and the kit's files give; missing or garbled inputs fail."""
from __future__ import annotations

import shutil

import pytest

from irtick import kit, paths
from irtick.proofs import tapcosts
from irtick.views import liberty


def test_doc_table_equals_the_files():
    text = tapcosts.DOC.read_text()
    i, j = text.index(tapcosts.BEGIN), text.index(tapcosts.END) + len(tapcosts.END)
    assert text[i:j] == tapcosts.section()


def test_kit_tap_sums_its_two_cells():
    """The kit tap's area and leakage are the sums of sg13g2_buf_1's and
    sg13g2_dfrbp_1's; its CLK load is the flop's, its A load the buffer's."""
    k = tapcosts.kit_tap("tt")
    lib = liberty.read_library(tapcosts.compare.kit_liberty("tt"))
    buf = tapcosts._kit_cell(lib, tapcosts.KIT_BUF, "kit")
    flop = tapcosts._kit_cell(lib, tapcosts.KIT_FLOP, "kit")
    assert k.leakage_pw == pytest.approx(buf.number("cell_leakage_power") + flop.number("cell_leakage_power"))
    assert k.area_um2 == pytest.approx(buf.number("area") + flop.number("area"), abs=1e-3)
    assert k.clk_pf == tapcosts._pin_cap(flop, "CLK", "kit")
    assert k.a_pf == tapcosts._pin_cap(buf, "A", "kit")


def test_a_kit_that_is_not_there_fails():
    with pytest.raises(kit.MissingInput):
        tapcosts.kit_tap("tt", "nokit")


def test_missing_liberty_fails(tmp_path):
    shutil.copy(paths.LIB / f"{tapcosts.CELL}.lef", tmp_path)
    with pytest.raises(liberty.LibertyError):
        tapcosts.ours("tt", tmp_path)


def test_missing_lef_fails(tmp_path):
    for p in paths.LIB.glob(f"{tapcosts.CELL}_*.lib"):
        shutil.copy(p, tmp_path)
    with pytest.raises(liberty.LibertyError):
        tapcosts.ours("tt", tmp_path)


def test_liberty_without_the_clk_pin_fails(tmp_path):
    shutil.copy(paths.LIB / f"{tapcosts.CELL}.lef", tmp_path)
    for p in paths.LIB.glob(f"{tapcosts.CELL}_*.lib"):
        (tmp_path / p.name).write_text(p.read_text().replace("pin (CLK)", "pin (CLX)"))
    with pytest.raises((liberty.LibertyError, KeyError)):
        tapcosts.ours("tt", tmp_path)


def test_doc_without_the_markers_fails(tmp_path):
    p = tmp_path / "doc.md"
    p.write_text("no markers\n")
    with pytest.raises(liberty.LibertyError):
        tapcosts.write_doc("x", p)


def test_our_clock_to_q_is_the_liberty_reference_delay():
    """Read another way: the Verilog specify delay of the rising-edge arc is the
    same table entry (REFERENCE_INDEX is CLK slew 0.0966 ns, Q load 0.0234 pF)."""
    for corner in tapcosts.CORNER_NAMES:
        path = tapcosts.liberty_run.liberty_path(paths.LIB, tapcosts.CELL,
                                                 tapcosts.CORNERS[corner], tapcosts.NOMINAL_BIAS)
        ref = liberty.reference_delays(path, tapcosts.CELL)[("posedge CLK", "Q")]
        got = tapcosts.ours(corner).clk_q_ns
        assert got == ref and got[0] != got[1]


def _raw_kit_entries(corner: str) -> tuple[float, float, float, float]:
    """CLK->Q cell_rise, cell_fall at (0.0966 ns, 0.0234 pF) and min_pulse_width
    rise and fall at 0.0186 ns of sg13g2_dfrbp_1, read from the kit Liberty's
    text by position (second row, second column; first column)."""
    import re
    text = tapcosts.compare.kit_liberty(corner).read_text()
    cell = text[text.index("cell (sg13g2_dfrbp_1)"):]
    cell = cell[:cell.index("\n  cell (")] if "\n  cell (" in cell else cell
    q = cell[cell.index("pin (Q)"):]
    arc = q[q.index("timing_type : rising_edge"):]

    def row(group: str, src: str, r: int) -> list[float]:
        g = src[src.index(group):]
        g = g[g.index("values"):]
        body = g[:g.index(");")]
        rows = re.findall(r'"([^"]*)"', body)
        return [float(x) for x in rows[r].split(",")]
    clk = cell[cell.index("pin (CLK)"):]
    mpw = clk[clk.index("timing_type : min_pulse_width"):]
    return (row("cell_rise", arc, 1)[1], row("cell_fall", arc, 1)[1],
            row("rise_constraint", mpw, 0)[0], row("fall_constraint", mpw, 0)[0])


@pytest.mark.parametrize("corner", tapcosts.CORNER_NAMES)
def test_kit_flop_timing_is_the_kit_liberty_entry(corner):
    """Rise and fall, high and low, each against the kit's text read by position:
    a swapped pair or another table fails."""
    k = tapcosts.kit_tap(corner)
    r, f, hi, lo = _raw_kit_entries(corner)
    assert k.clk_q_ns == (r, f) and r != f
    assert k.pulse_ns == (hi, lo) and hi != lo
