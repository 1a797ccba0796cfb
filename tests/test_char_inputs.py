"""Each char gate fails, never passes or skips, when its input is removed or
garbled: the ngspice table output, the tool itself, the kit's .spiceinit."""
from __future__ import annotations

import pytest

from irtick.char import bench, nldm, sim
from irtick.corners import CORNERS
from irtick.kit import MissingInput

TT = CORNERS["tt"]


def _table_out(points=((0, 0), (0, 1)), row="3e-10 3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.2 1e-8",
               leak="IRT leak -1.9e-10 -1.8e-10", ac="IRT ac -2e-8 -2e-8 -1.3e-8 -1.3e-8"):
    lines = [f"IRT tab {i} {j} {row}" for i, j in points]
    lines += [leak, ac]
    return "\n".join(lines) + "\n"


def _parse(out):
    return nldm.parse_corner(out, "irt_dly_1", TT, 0.7, (0.0186,), (0.001, 0.0234))


def test_table_parser_reads_a_good_run():
    r = _parse(_table_out())
    assert r.tables["cell_rise"] == [[0.3, 0.3]]
    assert r.tables["fall_transition"][0][1] == pytest.approx(0.024)
    assert r.a_rise_cap_pf == pytest.approx(5e-15 / 1.2 * 1e12)
    assert r.leakage_pw["!A"] == pytest.approx(1.9e-10 * 1.2 * 1e12)
    assert r.bias_cap_pf > 0 and r.y_cap_pf > 0


@pytest.mark.parametrize("pin", ["bias", "y"])
@pytest.mark.parametrize("high_greater", [True, False])
def test_static_capacitance_written_is_the_greater_over_a(pin, high_greater):
    """BIAS and Y are measured with A low and A high; two unequal figures in
    either order: the greater is written, each state kept beside it."""
    low, high = ("-1e-8", "-3e-8") if high_greater else ("-3e-8", "-1e-8")
    ac = f"IRT ac {low} {high} -1.3e-8 -1.3e-8" if pin == "bias" else f"IRT ac -2e-8 -2e-8 {low} {high}"
    r = _parse(_table_out(ac=ac))
    got = r.bias_cap_pf if pin == "bias" else r.y_cap_pf
    each = {"!A": bench.cap_from_ac(float(low)) * 1e12, "A": bench.cap_from_ac(float(high)) * 1e12}
    assert r.cap_states[pin] == pytest.approx(each)
    assert got == pytest.approx(bench.cap_from_ac(-3e-8) * 1e12)
    assert got != pytest.approx(bench.cap_from_ac(-1e-8) * 1e12)


@pytest.mark.parametrize("out", [
    _table_out(points=((0, 0),)),                                          # a point missing
    _table_out(points=((0, 0), (0, 1), (0, 1))),                           # a point twice
    _table_out(points=((0, 0), (0, 2))),                                   # outside the grid
    _table_out(row="3e-10 3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.2"),        # a field missing
    _table_out(row="3e-10 3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.2 1e-8 7"),  # a field too many
    _table_out(row="3e-10 3.1e-1O 2e-11 2.4e-11 -5e-15 5e-15 1.2 1e-8"),    # not a number
    _table_out(row="3e-10 nan 2e-11 2.4e-11 -5e-15 5e-15 1.2 1e-8"),        # not finite
    _table_out(row="3e-10 3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.1 1e-8"),    # Y not settled high
    _table_out(row="3e-10 3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.2 0.1"),     # Y not settled low
    _table_out(row="3e-10 -3.1e-10 2e-11 2.4e-11 -5e-15 5e-15 1.2 1e-8"),   # negative delay
    _table_out(leak=""),                                                   # no leakage line
    _table_out(ac="IRT ac -2e-8 -2e-8 -1.3e-8"),                           # AC line short
    _table_out(leak="IRT leak 1.9e-10 1.8e-10"),                           # leakage of the wrong sign
    _table_out(ac="IRT ac 2e-8 2e-8 1.3e-8 1.3e-8"),                       # capacitance of the wrong sign
    _table_out() + "IRT\n",                                                # a bare result line
])
def test_table_parser_fails_on_garbled_output(out):
    with pytest.raises(sim.SimFailed):
        _parse(out)


def test_table_parser_fails_on_empty_output():
    with pytest.raises(sim.SimFailed):
        _parse("")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MissingInput):
        sim.run("* nothing\n.end\n", tmp_path, "x")


def test_missing_kit_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MissingInput):
        sim.spiceinit_text()


def test_ngspice_run_with_an_error_fails(tmp_path):
    # a deck whose measurement cannot succeed: ngspice says so and the run fails
    deck = ("* failing measurement\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n"
            "meas tran t1 when v(a)=5 rise=1\necho \"IRT x $&t1\"\n.endc\n.end\n")
    with pytest.raises(sim.SimFailed):
        sim.run(deck, tmp_path, "fail")


def test_spiceinit_beside_the_deck_has_one_thread(tmp_path):
    deck = "* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(a)\necho \"IRT x $&x\"\n.endc\n.end\n"
    out = sim.run(deck, tmp_path, "ok")
    assert sim.records(out, "x", 1) == [["1"]]
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_dut_refuses_a_netlist_with_other_ports(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".SUBCKT irt_dly_1 Y B A VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "Cext_1 A VSS 1f\n.ENDS\n")
    with pytest.raises(MissingInput):
        bench.Dut.from_netlist(p, "irt_dly_1", ("A", "BIAS", "Y", "VDD", "VSS"))


def test_library_names_by_corner_and_bias():
    from irtick.char.liberty_run import library_name
    from irtick.corners import NOMINAL_BIAS
    assert library_name("irt_dly_1", TT, NOMINAL_BIAS) == "irt_dly_1_tt_1p20V_25C"
    assert library_name("irt_dly_1", CORNERS["ss"], 0.55) == "irt_dly_1_ss_1p08V_125C_bias0p55V"
