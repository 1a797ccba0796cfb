"""The sequential characterisation's rules, parsers and Liberty gates on made-up
inputs (no simulation): bisection replay, the pulse-width worst case, the
pushout limit, garbled or missing session output, the ff and check groups of
the Liberty reader and comparison, and the OpenSTA verdict on the check arcs;
the sessions, files and reports are made up for each cell of the sequential
families (liberty_run.SEQUENTIAL_FAMILIES).  Also the rules of the independent
boundary check (tests/seq_indep.py), on made-up numbers: where its copies sit
(the entry plus and minus libcheck.arc_ok's limit), the interval their verdicts
establish, the greater and lesser of two such intervals, the verdict on a
value from an interval (shown right, shown wrong) and its pass rule for a
capture."""
from __future__ import annotations

import copy
import dataclasses
import math

import pytest

import seq_indep

from irtick import cells
from irtick.char import libcheck, liberty_run, nldm, seqchar, sim
from irtick.corners import CORNERS
from irtick.views import liberty

TT = CORNERS["tt"]
VDD = TT.vdd
SEQ_cellS = tuple(n for f in liberty_run.SEQUENTIAL_FAMILIES for n in cells.of_family(f))


@pytest.fixture(params=SEQ_cellS)
def cell(request) -> str:
    """Each cell of the sequential families: the made-up sessions, Liberty files
    and reports below are written for it."""
    return request.param


# --------------------------------------------------------------------------- made-up sessions
def _small(b: seqchar.Bisection, steps: int = 4) -> seqchar.Bisection:
    return dataclasses.replace(b, steps=steps)


def _plans(steps: int = 4) -> list[seqchar.Bisection]:
    """Every bisection of the rule, with fewer steps."""
    return [_small(b, steps) for b in seqchar.bisections()]


def _trials(b: seqchar.Bisection, limit_ns: float, dref_s: float = 1e-10) -> tuple[list, tuple]:
    """The trials a bisection makes on a cell whose limit is limit_ns (x >= limit passes)."""
    lo, hi = seqchar._sig6(b.lo * 1e-9), seqchar._sig6(b.hi * 1e-9)
    rows = []
    prior = VDD if b.prior else 0.0
    for k in range(b.steps + 2):
        x = hi if k == 0 else lo if k == 1 else seqchar._sig6((lo + hi) / 2)
        ok = x >= limit_ns * 1e-9
        qv = (VDD if b.new else 0.0) if ok else (0.0 if b.new else VDD)
        # a kept value has no CLK->Q (the deck does not measure it)
        dq = dref_s if ok and b.prior != b.new else seqchar.NO_DELAY_S
        rows.append([x, prior, qv, dq, 1.0 if ok else 0.0])
        if k >= 2:
            if ok:
                hi = x
            else:
                lo = x
    return rows, (lo, hi)


# Made-up CLK charges (C) of the two ccap runs, [first A level][edge of
# seqchar.CCAP_EDGES]: rising edges draw charge (negative), falling edges return it.
CCAP_CHARGES = ((-9.0e-18, 9.1e-18, -7.8e-18, 7.9e-18), (-6.9e-18, 6.6e-18, -8.6e-18, 8.0e-18))


def _ccap_lines(charges=CCAP_CHARGES) -> list[str]:
    out = []
    for first, q in enumerate(charges):
        levels = [first, first, 1 - first, 1 - first]
        out.append(f"IRT ccap {first} " + " ".join(f"{x:.6g}" for x in q) + " "
                   + " ".join(f"{v * VDD:g}" for v in levels))
    return out


def fake_out(plans, limits: dict | None = None, drop: str | None = None, garble: str | None = None,
             ccap=CCAP_CHARGES, acap: str = "-5e-18 5.5e-18 1.2 0",
             ac: str = "-1e-11 -1e-11 -1e-11 -1e-11 -2e-11 -2e-11 -2e-11 -2e-11") -> str:
    """A session's IRT lines for a 1x1 grid, one CLK slew, and `plans`."""
    limits = limits or {}
    L = ["IRT ay 0 0 3e-10 2e-10 5e-11 4e-11 -4e-18 4e-18 1.2 0",
         "IRT cq 0 0 1e-10 1.2e-10 3e-11 2e-11 0 1.2 0", f"IRT acap {acap}"] + _ccap_lines(ccap)
    for n, b in enumerate(plans):
        rows, end = _trials(b, limits.get(b.key, 0.3))
        for k, (x, qo, qv, dq, ok) in enumerate(rows):
            L.append(f"IRT bstep {n} {k} {x:.6g} {qo:.6g} {qv:.6g} {dq:.6g} {ok:g}")
        L.append(f"IRT bend {n} {end[0]:.6g} {end[1]:.6g}")
    for n, (a, c, q) in enumerate(seqchar.LEAK_STATES):
        L.append(f"IRT leak {n} -{(n + 1) * 1e-10:.6g} {VDD if q else 0.0}")
    L.append(f"IRT ac {ac}")
    text = "\n".join(L) + "\n"
    if drop:
        text = "\n".join(x for x in text.splitlines() if not x.startswith(drop)) + "\n"
    if garble:
        text = text.replace(garble, garble.replace("e", "x", 1), 1)
    return text


def _parse(text, plans, cell):
    return seqchar.parse(text, cell, TT, 0.7, (0.0186,), (0.001,), plans, clk_slews_ns=(0.0186,))


def test_made_up_session_parses_and_gives_the_limits(cell):
    plans = _plans()
    res = _parse(fake_out(plans), plans, cell)
    assert res.ay["cell_rise"] == [[pytest.approx(0.3)]]
    assert res.cq["cell_fall"] == [[pytest.approx(0.12)]]
    # with 4 steps between -0.5 and 2.0 ns the least passing x above 0.3 ns is 0.4375
    assert res.constraints["setup_rise"][0][0] == pytest.approx(0.4375)
    assert len(res.leakage_pw) == 8 and res.caps["bias"] > 0


@pytest.mark.parametrize("drop", ["IRT ay", "IRT cq", "IRT bend 3", "IRT bstep 5 2", "IRT leak 7", "IRT ac",
                                  "IRT acap", "IRT ccap 0", "IRT ccap 1"])
def test_missing_result_line_fails(drop, cell):
    plans = _plans()
    with pytest.raises(sim.SimFailed):
        _parse(fake_out(plans, drop=drop), plans, cell)


@pytest.mark.parametrize("garble", ["3e-10", "-1e-11", "IRT leak 2 -3e-10"])
def test_unparsed_number_fails(garble, cell):
    plans = _plans()
    with pytest.raises(sim.SimFailed):
        _parse(fake_out(plans, garble=garble), plans, cell)


def test_repeated_result_line_fails(cell):
    plans = _plans()
    text = fake_out(plans)
    with pytest.raises(sim.SimFailed):
        _parse(text + text.splitlines()[0] + "\n", plans, cell)


# --------------------------------------------------------------------------- bisection replay
def _one(kind="setup_rise"):
    return _small([b for b in seqchar.bisections() if b.key[0] == kind][0])


def test_replay_follows_the_rule():
    b = _one()
    rows, end = _trials(b, 0.3)
    assert seqchar.replay(b, rows, end, VDD) == pytest.approx(0.4375)


def test_undecided_when_the_upper_bound_fails():
    b = _one()
    rows, end = _trials(b, 5.0)            # nothing passes
    with pytest.raises(seqchar.Undecided, match="upper"):
        seqchar.replay(b, rows, end, VDD)


def test_undecided_when_the_lower_bound_passes():
    b = _one()
    rows, end = _trials(b, -5.0)           # everything passes
    with pytest.raises(seqchar.Undecided, match="lower"):
        seqchar.replay(b, rows, end, VDD)


def test_undecided_on_a_trial_off_the_midpoint_or_a_missing_trial():
    b = _one()
    rows, end = _trials(b, 0.3)
    moved = copy.deepcopy(rows)
    moved[3][0] *= 1.01
    with pytest.raises(seqchar.Undecided, match="trial 3"):
        seqchar.replay(b, moved, end, VDD)
    with pytest.raises(seqchar.Undecided, match="trials"):
        seqchar.replay(b, rows[:-1], end, VDD)
    with pytest.raises(seqchar.Undecided, match="ended"):
        seqchar.replay(b, rows, (end[0], end[1] * 1.01), VDD)


def test_a_verdict_other_than_the_rule_fails_off_the_limit():
    b = _one()
    rows, end = _trials(b, 0.3)
    flipped = copy.deepcopy(rows)
    flipped[4][4] = 1.0 - flipped[4][4]
    with pytest.raises(seqchar.Undecided, match="judged trial 4"):
        seqchar.replay(b, flipped, end, VDD)
    odd = copy.deepcopy(rows)
    odd[4][4] = 0.5
    with pytest.raises(seqchar.Undecided, match="verdict"):
        seqchar.replay(b, odd, end, VDD)


def test_a_verdict_on_the_limit_to_six_digits_stands():
    """A delay equal to the limit to the echo's precision: ngspice's verdict
    (fail) stands and the bisection moves up."""
    b = _one()
    rows, _end = _trials(b, -0.6)                   # every trial passes; the lower bound is set to fail below
    dmax = seqchar.pushout_limit(rows[0][3])
    rows[2][3], rows[2][4] = dmax * (1 - 5e-6), 0.0   # the rule: pass; ngspice: fail
    lo, hi = seqchar._sig6(b.lo * 1e-9), seqchar._sig6(b.hi * 1e-9)
    hi_lo = [lo, hi]
    for k in range(2, len(rows)):
        x = seqchar._sig6((hi_lo[0] + hi_lo[1]) / 2)
        rows[k][0] = x
        if k == 2:
            hi_lo[0] = x
        else:
            hi_lo[1] = x
    rows[1] = [lo, rows[1][1], rows[1][1], seqchar.NO_DELAY_S, 0.0]
    assert seqchar.replay(b, rows, tuple(hi_lo), VDD) == pytest.approx(hi_lo[1] * 1e9)


def test_a_trial_whose_q_did_not_hold_the_prior_value_fails():
    b = _one()
    rows, end = _trials(b, 0.3)
    rows[2][1] = VDD / 2
    with pytest.raises(sim.SimFailed, match="prior value"):
        seqchar.replay(b, rows, end, VDD)


def test_a_right_value_without_a_delay_fails():
    b = _one()
    rows, end = _trials(b, 0.3)
    rows[0][3] = seqchar.NO_DELAY_S
    with pytest.raises(sim.SimFailed, match="no CLK->Q"):
        seqchar.replay(b, rows, end, VDD)


@pytest.mark.parametrize("factor,passes", [(1.0, True), (1.099, True), (1.101, False)])
def test_pushout_limit_relative_term(factor, passes):
    b = _one()
    dref = 2e-10                                   # 10% = 20 ps > the 10 ps floor
    assert seqchar.judge(b, 0.0, VDD, dref * factor, seqchar.pushout_limit(dref), VDD) == passes


@pytest.mark.parametrize("extra_ps,passes", [(9.9, True), (10.1, False)])
def test_pushout_limit_floor_term(extra_ps, passes):
    b = _one()
    dref = 2e-11                                   # 10% = 2 ps < the 10 ps floor
    assert seqchar.judge(b, 0.0, VDD, dref + extra_ps * 1e-12, seqchar.pushout_limit(dref), VDD) == passes
    neg = -3e-11                                   # a negative reference: the floor again
    assert seqchar.judge(b, 0.0, VDD, neg + extra_ps * 1e-12, seqchar.pushout_limit(neg), VDD) == passes


@pytest.mark.parametrize("qv,passes", [(VDD * 0.91, True), (VDD * 0.89, False)])
def test_value_within_valid_of_the_rail(qv, passes):
    b = _one()                                     # stores 1
    assert b.new == 1
    assert seqchar.judge(b, 0.0, qv, 1e-10, None, VDD) == passes
    h = _one("setup_fall")                         # stores 0
    assert seqchar.judge(h, VDD, VDD - qv, 1e-10, None, VDD) == passes


# --------------------------------------------------------------------------- greatest pulse width
@pytest.mark.parametrize("widths", [[0.05, 0.08], [0.08, 0.05]])
def test_greatest_width_both_orders(widths):
    assert seqchar.greatest_width(widths) == 0.08


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_written_pulse_width_is_the_greater_of_the_two_new_values(order, cell):
    """The limit of new value 0 and of new value 1 differ; either order, the
    greater is written."""
    plans = _plans(6)
    limits = {b.key: (order[0] if b.key[1] == 0 else order[1]) for b in plans if b.key[0] == "mpw_high"}
    res = _parse(fake_out(plans, limits), plans, cell)
    each = [res.mpw_each[("mpw_high", new, 0)] for new in (0, 1)]
    assert each[0] != each[1]
    assert res.mpw["mpw_high"][0] == max(each)


# The states each ccap charge meets (seqchar.CCAP_EDGES), in the order of CCAP_CHARGES.
RISE_STATES = {(0, 0): "!A&!Q", (0, 2): "A&!Q", (1, 0): "A&Q", (1, 2): "!A&Q"}
FALL_STATES = {(0, 1): "!A&!Q", (0, 3): "!A&Q", (1, 1): "A&Q", (1, 3): "A&!Q"}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("order", ["up", "down"])
def test_clk_capacitance_written_is_the_greatest_over_the_states(cell, edge, order):
    """Four unequal charges, one per state of (A, Q), in either order over the
    states: the written figure is the greatest, each state keeps its own, and
    the least is not written."""
    states = RISE_STATES if edge == "rise" else FALL_STATES
    sizes = [5e-18, 6e-18, 7e-18, 9e-18]
    if order == "down":
        sizes.reverse()
    charges = [list(q) for q in CCAP_CHARGES]
    for (first, k), size in zip(states, sizes):
        charges[first][k] = -size if edge == "rise" else size
    plans = _plans()
    res = _parse(fake_out(plans, ccap=charges), plans, cell)
    got = res.cap_states[f"clk_{edge}"]
    want = {name: size / VDD * 1e12 for name, size in zip(states.values(), sizes)}
    assert got == pytest.approx(want)
    assert res.caps[f"clk_{edge}"] == pytest.approx(max(sizes) / VDD * 1e12)
    assert res.caps[f"clk_{edge}"] != pytest.approx(min(sizes) / VDD * 1e12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("clk_high_greater", [True, False])
def test_a_capacitance_written_is_the_greater_over_clk(cell, edge, clk_high_greater):
    """A's charge with CLK low (the A->Y point, 4e-18 C) and with CLK high
    (the acap run), either one the greater."""
    other = 6e-18 if clk_high_greater else 2e-18
    acap = f"-{other:g} {4e-18:g} 1.2 0" if edge == "rise" else f"-{4e-18:g} {other:g} 1.2 0"
    plans = _plans()
    res = _parse(fake_out(plans, acap=acap), plans, cell)
    assert res.cap_states[f"a_{edge}"] == pytest.approx({"!CLK": 4e-18 / VDD * 1e12, "CLK": other / VDD * 1e12})
    assert res.caps[f"a_{edge}"] == pytest.approx(max(4e-18, other) / VDD * 1e12)


@pytest.mark.parametrize("pin", ["bias", "y"])
@pytest.mark.parametrize("order", ["up", "down"])
def test_static_capacitance_written_is_the_greatest_over_a_and_clk(cell, pin, order):
    """BIAS and Y in each state of A and CLK, four unequal figures in either order."""
    sizes = [1e-11, 2e-11, 3e-11, 5e-11]
    if order == "down":
        sizes.reverse()
    fixed = ["-1e-11"] * 4
    mine = [f"-{x:g}" for x in sizes]
    ac = " ".join(mine + fixed if pin == "bias" else fixed + mine)
    plans = _plans()
    res = _parse(fake_out(plans, ac=ac), plans, cell)
    from irtick.char import bench
    caps = [bench.cap_from_ac(-x) * 1e12 for x in sizes]
    names = ["!A&!CLK", "!A&CLK", "A&!CLK", "A&CLK"]
    assert res.cap_states[pin] == pytest.approx(dict(zip(names, caps)))
    assert res.caps[pin] == pytest.approx(max(caps))


@pytest.mark.parametrize("first", [0, 1])
def test_clk_charge_run_whose_q_is_wrong_fails(cell, first):
    """A ccap run in which Q did not store what the edges store is no measurement."""
    plans = _plans()
    lines = fake_out(plans).splitlines()
    n = next(k for k, x in enumerate(lines) if x.startswith(f"IRT ccap {first} "))
    f = lines[n].split()
    f[-2] = f"{0.5 * VDD:g}"
    lines[n] = " ".join(f)
    with pytest.raises(sim.SimFailed, match="CLK charge run"):
        _parse("\n".join(lines) + "\n", plans, cell)


def test_each_state_of_a_pin_capacitance_is_written_beside_it(tmp_path, cell):
    """The Liberty file carries a note per written pin capacitance with the
    greatest and each state's figure."""
    text = _write(tmp_path, _view(cell), cell).read_text()
    for _key, what in seqchar.CAP_NOTES:
        assert f"/* {what}: the greatest over the states," in text
    clk = next(x for x in text.splitlines() if "CLK rise_capacitance: the greatest" in x)
    for name in RISE_STATES.values():
        assert f" {name} " in clk


def test_leakage_state_that_lost_q_fails(cell):
    plans = _plans()
    text = fake_out(plans).replace(f"IRT leak 1 -2e-10 {VDD}", "IRT leak 1 -2e-10 0.5")
    with pytest.raises(sim.SimFailed, match="leakage state"):
        _parse(text, plans, cell)


def test_cell_view_refuses_a_part_run(cell):
    plans = [b for b in _plans() if b.key[0] != "hold_fall"]
    res = _parse(fake_out(plans), plans, cell)
    with pytest.raises(sim.SimFailed, match="not measured"):
        seqchar.cell_view(res, 10.0)


# --------------------------------------------------------------------------- Liberty groups
def _view(cell):
    plans = _plans()
    res = _parse(fake_out(plans, {b.key: 0.1 + 0.005 * n for n, b in enumerate(plans)}), plans, cell)
    return seqchar.cell_view(res, 20.0)


def _write(tmp_path, v, cell, name="x.lib"):
    info = seqchar.library_info(cell, TT, 0.7, f"{cell}_tt")
    return liberty.write(tmp_path / name, info, [v])


def test_round_trip_keeps_every_group(tmp_path, cell):
    v = _view(cell)
    back = liberty.read_cell(_write(tmp_path, v, cell), cell)
    assert libcheck.compare_views(v, back) == []
    assert back.ff == liberty.Flop("IQ", "IQN", "CLK", "A")
    assert back.pins["CLK"].clock and not back.pins["A"].clock
    assert {(k.pin, k.timing_type) for k in back.constraints} == {
        ("A", "setup_rising"), ("A", "hold_rising"), ("CLK", "min_pulse_width")}
    assert sorted((a.related, a.output, a.timing_type) for a in back.arcs) == [
        ("A", "Y", "combinational"), ("CLK", "Q", "rising_edge")]


def test_reference_delays_key_the_clock_arc_by_its_edge(tmp_path, cell):
    """The Verilog specify delays: the combinational arc keyed (A, Y), the
    rising_edge arc ("posedge CLK", Q), each its own table's entry."""
    v = _view(cell)
    for n, a in enumerate(v.arcs):
        a.index_1, a.index_2 = (0.0186, 0.0966), (0.001, 0.0234)
        a.tables = {t: [[0.1 + n, 0.2 + n], [0.3 + n, 0.4 + n]] for t in liberty.TABLES}
    p = _write(tmp_path, v, cell)
    ay = [a for a in v.arcs if a.output == "Y"][0]
    cq = [a for a in v.arcs if a.output == "Q"][0]
    assert cq.timing_type == "rising_edge"
    assert liberty.reference_delays(p, cell) == {
        ("A", "Y"): (ay.tables["cell_rise"][1][1], ay.tables["cell_fall"][1][1]),
        ("posedge CLK", "Q"): (cq.tables["cell_rise"][1][1], cq.tables["cell_fall"][1][1])}


@pytest.mark.parametrize("mutate", [
    lambda v: setattr(v, "ff", None),
    lambda v: setattr(v.ff, "next_state", "Y"),
    lambda v: setattr(v.pins["CLK"], "clock", False),
    lambda v: v.constraints.pop(0),
    lambda v: v.constraints[2].tables.pop("fall_constraint"),
    lambda v: setattr(v.arcs[1], "timing_type", "falling_edge"),
    lambda v: v.leakage.pop("A&CLK&Q"),
])
def test_missing_or_changed_group_fails_the_comparison(mutate, cell):
    ref = _view(cell)
    new = copy.deepcopy(ref)
    mutate(new)
    assert libcheck.compare_views(ref, new)
    assert libcheck.compare_views(new, ref)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "min_pulse_width"])
@pytest.mark.parametrize("table", liberty.CONSTRAINT_TABLES)
@pytest.mark.parametrize("factor,fails", [(1.0102, True), (0.9898, True), (1.0098, False)])
def test_one_check_entry_just_past_one_percent(kind, table, factor, fails, cell):
    ref = _view(cell)
    new = copy.deepcopy(ref)
    k = [c for c in new.constraints if c.timing_type == kind][0]
    assert abs(k.tables[table][0][0]) * libcheck.REGEN_REL > libcheck.REGEN_ABS_NS
    k.tables[table][0][0] *= factor
    out = libcheck.compare_views(ref, new)
    assert bool(out) == fails, out
    if fails:
        assert len(out) == 1 and kind in out[0] and table in out[0]


def test_setup_written_with_the_hold_values_fails_the_comparison(cell):
    ref = _view(cell)
    new = copy.deepcopy(ref)
    setup = [c for c in new.constraints if c.timing_type == "setup_rising"][0]
    hold = [c for c in new.constraints if c.timing_type == "hold_rising"][0]
    setup.tables = copy.deepcopy(hold.tables)
    assert libcheck.compare_views(ref, new)


@pytest.mark.parametrize("old,new", [
    ("ff (IQ, IQN) {", "ffx (IQ, IQN) {"),                      # no ff group read
    ("timing_type : setup_rising;", "timing_type : setup_falling;"),
])
def test_reader_or_comparison_fails_on_a_changed_group(tmp_path, old, new, cell):
    v = _view(cell)
    p = _write(tmp_path, v, cell)
    text = p.read_text()
    assert old in text
    q = tmp_path / "changed.lib"
    q.write_text(text.replace(old, new, 1))
    try:
        back = liberty.read_cell(q, cell)
    except liberty.LibertyError:
        return
    assert libcheck.compare_views(v, back)


def test_reader_fails_on_a_short_constraint_row(tmp_path, cell):
    p = _write(tmp_path, _view(cell), cell)
    text = p.read_text()
    i = text.index("rise_constraint (irt_mpw_3)")
    j = text.index("values ( \\\n", i) + len("values ( \\\n")
    row_end = text.index('"', text.index('"', j) + 1)
    row = text[j:row_end + 1]
    short = row.rsplit(",", 1)[0] + '"'
    q = tmp_path / "short.lib"
    q.write_text(text[:j] + short + text[row_end + 1:])
    with pytest.raises(liberty.LibertyError, match="values"):
        liberty.read_cell(q, cell)


def test_reader_fails_on_a_missing_constraint_table(tmp_path, cell):
    p = _write(tmp_path, _view(cell), cell)
    text = p.read_text()
    i = text.index("timing_type : hold_rising;")
    j = text.index("fall_constraint", i)
    k = text.index("        }\n", j) + len("        }\n")
    q = tmp_path / "cut.lib"
    q.write_text(text[:j] + text[k:])
    with pytest.raises(liberty.LibertyError, match="fall_constraint"):
        liberty.read_cell(q, cell)


# --------------------------------------------------------------------------- OpenSTA verdict
def _good(cell: str) -> str:
    """An OpenSTA report of the cell that lists every check arc."""
    return (f"Cell {cell}\nLibrary x\n A input 0.00\n\nTiming arcs\n"
            " CLK -> A\n  setup\n  ^ -> ^\n CLK -> A\n  hold\n  ^ -> ^\n CLK -> CLK\n  width\n  ^ -> v\n"
            " CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n A -> Y\n  combinational\n  ^ -> ^\n")


def test_sta_verdict_sequential_passes_on_the_full_report(cell):
    assert libcheck.sta_verdict(0, _good(cell), cell, expect=libcheck.SEQUENTIAL_ARCS) == []


@pytest.mark.parametrize("cut", [" CLK -> A\n  setup\n", " CLK -> A\n  hold\n", " CLK -> CLK\n  width\n",
                                 " CLK -> Q\n  Reg Clk to Q\n", " A -> Y\n  combinational\n"])
def test_sta_verdict_fails_without_one_check_arc(cut, cell):
    out = _good(cell).replace(cut, "")
    assert libcheck.sta_verdict(0, out, cell, expect=libcheck.SEQUENTIAL_ARCS)


def test_opensta_reads_a_written_sequential_file_cleanly(tmp_path, cell):
    out = libcheck.sta_read(_write(tmp_path, _view(cell), cell), cell, expect=libcheck.SEQUENTIAL_ARCS)
    assert " CLK input" in out and " Q output function=IQ" in out


def test_opensta_gate_fails_on_an_unknown_constraint_template(tmp_path, cell):
    p = _write(tmp_path, _view(cell), cell)
    q = tmp_path / "bad.lib"
    q.write_text(p.read_text().replace("rise_constraint (irt_mpw_3)", "rise_constraint (irt_mpw_9)", 1))
    with pytest.raises(libcheck.LibertyCheckFailed, match="Warning|Error"):
        libcheck.sta_read(q, cell, expect=libcheck.SEQUENTIAL_ARCS)


def test_table_sizes_are_the_stated_ones():
    """docs/irt_tdctap_1.md, section Liberty: 7x7 A->Y, 4x7 CLK->Q, 3x3 setup and
    hold, 3 pulse widths; CLK's slews are the grid's first four."""
    assert seqchar.CLK_SLEWS_NS == nldm.SLEWS_NS[:4]
    assert set(seqchar.CONSTRAINT_CLK_SLEWS_NS) <= set(seqchar.CLK_SLEWS_NS)
    assert set(seqchar.CONSTRAINT_SLEWS_NS) <= set(nldm.SLEWS_NS)
    # setup and hold 3x3, each hold from both stored values; pulse widths 2 x 2 x 3
    assert len(seqchar.bisections()) == (2 + 2 * 2) * 9 + 2 * 2 * 3


def test_the_sequential_liberty_is_at_the_nominal_bias_only(cell):
    from irtick.corners import NOMINAL_BIAS
    assert liberty_run.liberty_biases(cell) == (NOMINAL_BIAS,)
    assert cells.get(cell).family in liberty_run.SEQUENTIAL_FAMILIES


# --------------------------------------------------------------------------- the independent boundary check
# seq_indep's rules on made-up numbers: where the boundary runs put the copies,
# the interval their verdicts establish, and the verdict on a value from it.
ENTRIES = {"setup_rise": 0.5, "setup_fall": 0.3, "hold_rise": -0.4, "hold_fall": -0.25,
           "mpw_high": 0.15, "mpw_low": 0.01, "mpw_high_wide": 0.2}


@pytest.mark.parametrize("entry", [0.01, -0.01, 0.4854, -0.4164])
def test_arc_limit_is_the_limit_of_arc_ok(entry):
    """Both regimes (2 ps; 5%), both signs of the entry, both sides of it."""
    m = seq_indep.arc_limit(entry)
    for sign in (1, -1):
        assert libcheck.arc_ok(entry, entry + sign * m * (1 - 1e-9))
        assert not libcheck.arc_ok(entry, entry + sign * m * (1 + 1e-9))


def test_boundary_copies_sit_at_the_limit_of_each_entry():
    upper, lower = seq_indep.copies(ENTRIES, "upper"), seq_indep.copies(ENTRIES, "lower")
    keys = {k for f in seq_indep.BOUNDED for k, _new in seq_indep.stored(f)}
    assert {c.key for c in upper} == {c.key for c in lower} == keys
    assert len({c.name for c in upper}) == len(upper) and len({c.name for c in lower}) == len(lower)
    for c in upper:
        assert c.x_ns == ENTRIES[c.figure] + seq_indep.arc_limit(ENTRIES[c.figure])
    for c in lower:
        below = seq_indep.BELOW_NS if c.name.endswith("_below") else 0.0
        assert c.x_ns == ENTRIES[c.figure] - seq_indep.arc_limit(ENTRIES[c.figure]) - below
    assert {c.key for c in lower if c.name.endswith("_below")} == {
        k for k in keys if k.startswith(("mpw", "hold"))}
    assert [c for c in upper if c.figure == "mpw_low"][0].x_ns == pytest.approx(0.012)   # the 2 ps regime
    assert {(c.figure, c.new, c.prior) for c in upper if not c.figure.startswith("mpw")} == {
        ("setup_rise", 1, 0), ("setup_fall", 0, 1), ("hold_rise", 0, 1), ("hold_fall", 1, 0),
        ("hold_rise", 0, 0), ("hold_fall", 1, 1)}


@pytest.mark.parametrize("figure,value", [("setup_rise", 1.6), ("hold_fall", 0.39), ("mpw_low", 0.006)])
def test_a_copy_the_deck_cannot_apply_fails(figure, value):
    with pytest.raises(ValueError, match="outside"):
        seq_indep.copies(dict(ENTRIES, **{figure: value}), "upper" if value > 0.1 else "lower")


@pytest.mark.parametrize("trials", [
    [(0.3, True), (0.2, True), (0.1, False), (0.05, False)],
    [(0.05, False), (0.1, False), (0.2, True), (0.3, True)],
    [(0.2, True), (0.05, False), (0.3, True), (0.1, False)],
])
def test_interval_lies_between_the_greatest_fail_and_the_least_pass(trials):
    assert seq_indep.interval(trials) == seq_indep.Interval(0.1, 0.2)


def test_interval_without_a_fail_or_a_pass_is_open_on_that_side():
    assert seq_indep.interval([(0.2, True)]) == seq_indep.Interval(-math.inf, 0.2)
    assert seq_indep.interval([(0.2, False)]) == seq_indep.Interval(0.2, math.inf)


@pytest.mark.parametrize("trials", [[(0.1, True), (0.2, False)], [(0.2, True), (0.2, False)], []])
def test_interval_refuses_a_pass_at_or_under_a_fail_and_no_trials(trials):
    with pytest.raises(seq_indep.Undecided):
        seq_indep.interval(trials)


@pytest.mark.parametrize("a,b,greater,lesser", [
    ((0.10, 0.12), (0.13, 0.15), (0.13, 0.15), (0.10, 0.12)),           # apart
    ((0.10, 0.15), (0.12, 0.13), (0.12, 0.15), (0.10, 0.13)),           # one inside the other
    ((-math.inf, 0.09), (0.14, 0.16), (0.14, 0.16), (-math.inf, 0.09)),  # one passed at every value
])
def test_greater_and_lesser_of_two_intervals_both_orders(a, b, greater, lesser):
    ia, ib = seq_indep.Interval(*a), seq_indep.Interval(*b)
    for x, y in ((ia, ib), (ib, ia)):
        assert seq_indep.greater(x, y) == seq_indep.Interval(*greater)
        assert seq_indep.lesser(x, y) == seq_indep.Interval(*lesser)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_width_interval_is_the_greater_stored_value_and_the_lesser_is_kept(order):
    """The two stored values' trials, either way round: the figure's interval
    is the greater's, lesser_stored_value the lesser's."""
    wide, narrow = [[0.16, True], [0.14, False], [0.13999, False]], [[0.16, True], [0.14, True], [0.13999, True]]
    each = (wide, narrow) if order == (0, 1) else (narrow, wide)
    trials = {k: [[ENTRIES[f] + 0.01, True], [ENTRIES[f] - 0.01, False]]
              for f in seq_indep.BOUNDED for k, _n in seq_indep.stored(f)}
    trials |= {"mpw_high_0": each[0], "mpw_high_1": each[1]}
    assert seq_indep.figure_intervals(trials)["mpw_high"] == seq_indep.Interval(0.14, 0.16)
    assert seq_indep.lesser_stored_value(trials, "mpw_high") == seq_indep.Interval(-math.inf, 0.13999)


@pytest.mark.parametrize("entry", [0.5, -0.4, 0.01, 0.15])
def test_an_entry_passing_above_and_failing_below_its_limit_is_shown_right(entry):
    m = seq_indep.arc_limit(entry)
    truth = seq_indep.interval([(entry + m, True), (entry - m, False)])
    assert seq_indep.shown_right(entry, truth) and not seq_indep.shown_wrong(entry, truth)


@pytest.mark.parametrize("entry", [0.5, -0.4, 0.01])
@pytest.mark.parametrize("side", [1, -1])
def test_an_interval_just_past_the_limit_on_either_side_is_not_shown_right(entry, side):
    m = seq_indep.arc_limit(entry)
    lo, hi = entry - m, entry + m
    truth = seq_indep.Interval(lo, hi + 1e-9) if side > 0 else seq_indep.Interval(lo - 1e-9, hi)
    assert not seq_indep.shown_right(entry, truth)
    # a failing upper run or a passing lower run: the entry does not match
    assert not seq_indep.shown_right(entry, seq_indep.interval([(hi, False)]))
    assert not seq_indep.shown_right(entry, seq_indep.interval([(lo, True)]))


@pytest.mark.parametrize("truth,value,wrong", [
    ((0.010, 0.020), 0.0221, True), ((0.010, 0.020), 0.0219, False),      # above, the 2 ps regime
    ((0.010, 0.020), 0.0079, True), ((0.010, 0.020), 0.0081, False),      # below
    ((0.95, 1.05), 1.106, True), ((0.95, 1.05), 1.10, False),             # above, the 5% regime
    ((0.95, 1.05), 0.90, True), ((0.95, 1.05), 0.91, False),              # below
    ((-0.44, -0.40), -0.38, True), ((-0.44, -0.40), -0.385, False),       # negative entries
    ((-0.44, -0.40), -0.47, True), ((-0.44, -0.40), -0.46, False),
    ((-math.inf, 0.14), 0.1497, True), ((-math.inf, 0.14), 0.1473, False),  # a lesser stored value
    ((0.002, 0.010), 0.0, True),      # the limit reaches the value that failed: not in the interval
    ((-0.010, -0.002), 0.0, False),   # the limit reaches the value that passed: in the interval
])
def test_a_value_is_shown_wrong_when_no_figure_in_the_interval_lets_it_pass(truth, value, wrong):
    t = seq_indep.Interval(*truth)
    assert seq_indep.shown_wrong(value, t) == wrong
    # and then no figure of the interval passes arc_ok, while one at its edge does otherwise
    lo, hi = max(t.above, -10.0), t.at_most
    inside = [lo + (hi - lo) * k / 1000 for k in range(1, 1001)]
    assert any(libcheck.arc_ok(value, x) for x in inside) == (not wrong)


@pytest.mark.parametrize("value,figure", [(0.2, 0.2095), (0.2, 0.2105), (0.01, 0.0119), (0.01, 0.0121)])
def test_a_measured_figure_is_judged_by_arc_ok(value, figure):
    ok = libcheck.arc_ok(value, figure)
    assert seq_indep.shown_right(value, figure) == ok and seq_indep.shown_wrong(value, figure) == (not ok)


def _copy(figure: str, new: int) -> seq_indep.Copy:
    return seq_indep.Copy(figure, figure, figure, new, 0.5)


def _measures(c: seq_indep.Copy, old: float, val: float, delay_s: float, ref_s: float) -> dict:
    return {f"old_{c.name}": old, f"val_{c.name}": val, f"tq_{c.name}": 7e-9 + delay_s, f"tc_{c.name}": 7e-9,
            f"ref{c.new}_tq": 7e-9 + ref_s, f"ref{c.new}_tc": 7e-9}


@pytest.mark.parametrize("ref_s,extra_s,passes", [
    (2e-10, 2e-10 * 0.099, True), (2e-10, 2e-10 * 0.101, False),        # 10% of the reference
    (2e-11, 9.9e-12, True), (2e-11, 10.1e-12, False),                   # the 10 ps floor
])
def test_independent_trial_pushout_limit(ref_s, extra_s, passes):
    c = _copy("setup_rise", 1)
    assert seq_indep.trial_passes(c, _measures(c, 0.0, VDD, ref_s + extra_s, ref_s), VDD) == passes


@pytest.mark.parametrize("figure,new", [("hold_fall", 1), ("setup_fall", 0), ("mpw_low", 0)])
@pytest.mark.parametrize("share,passes", [(0.91, True), (0.89, False)])
def test_independent_trial_value_within_valid_of_the_rail(figure, new, share, passes):
    c = _copy(figure, new)
    old, val = (0.0, share * VDD) if new else (VDD, (1 - share) * VDD)
    assert seq_indep.trial_passes(c, _measures(c, old, val, 1e-10, 1e-10), VDD) == passes


def test_independent_trial_whose_q_did_not_hold_the_old_value_fails():
    c = _copy("setup_rise", 1)
    with pytest.raises(RuntimeError, match="before the sampling edge"):
        seq_indep.trial_passes(c, _measures(c, VDD / 2, VDD, 1e-10, 1e-10), VDD)
    with pytest.raises(RuntimeError, match="no crossing"):
        seq_indep.trial_passes(c, dict(_measures(c, 0.0, VDD, 1e-10, 1e-10), **{"ref1_tq": None}), VDD)


# --------------------------------------------------------------------------- the whole-phase window
def _clk_edges(b: seqchar.Bisection, x: float) -> list[float]:
    """The run's clock edges (ns) at x; a setup or hold trial moves an A edge."""
    edges = list(b.run.edges)
    if b.vary[1:].isdigit():
        edges[int(b.vary[1:]) - 1] = b.base_ns + b.sign * x
    return edges


@pytest.mark.parametrize("b", seqchar.bisections(), ids=lambda b: "-".join(map(str, b.key)))
def test_each_trial_holds_its_phase_for_the_longest_phase_and_judges_q_over_it(b):
    """The phase after the sampling edge lasts LONGEST_PHASE_NS (a low phase after
    a high pulse); Q's window runs from the check to CHECK_NS past the falling
    edge that ends a high phase, or to the end of the low phase after a high
    pulse, at both bounds of the bisection; the run covers it."""
    for x in (b.lo, b.hi):
        edges, end = _clk_edges(b, x), b.window_end(x)
        if b.key[0] == "mpw_high":
            fall = edges[3]
            assert end == pytest.approx(fall + seqchar.LONGEST_PHASE_NS)
        else:
            rise = edges[2]
            fall = edges[3]
            assert fall - rise == pytest.approx(seqchar.LONGEST_PHASE_NS)
            assert end == pytest.approx(fall + b.run.rc / 2 + seqchar.CHECK_NS)
        assert b.t_check < end <= b.run.stop


@pytest.mark.parametrize("new,worst", [(1, "min"), (0, "max")])
def test_trial_takes_qs_least_for_a_new_1_and_greatest_for_a_new_0(new, worst):
    """The deck judges Q's worst over the window: its least value when the edge
    must store 1, its greatest when it must store 0 (the other would judge the
    best)."""
    b = [b for b in seqchar.bisections() if b.key[0] == "setup_rise" and b.new == new
         or b.key[0] == "setup_fall" and b.new == new][0]
    lines = seqchar._bisection_lines(0, b, VDD)
    qv = [ln.strip() for ln in lines if ln.strip().startswith("meas tran qv ")]
    assert len(qv) == 1 and qv[0].startswith(f"meas tran qv {worst} v(q) from="), qv
    assert qv[0].endswith("to=$tes")


@pytest.mark.parametrize("figure,new", [("hold_fall", 1), ("setup_fall", 0), ("mpw_high", 1), ("mpw_low", 0)])
def test_independent_copy_judges_qs_worst_over_the_whole_phase(figure, new):
    """The independent deck's copies: CLK holds the phase after the sampling
    edge for LONGEST_PHASE_NS and Q is judged by its least (new 1) or greatest
    (new 0) value from CHECK_NS after the edge to the window's end."""
    c = _copy(figure, new)
    d = seq_indep.Deck.__new__(seq_indep.Deck)
    d.v, d.pts, d.lines, d.meas, d.keys = VDD, seq_indep.points(SEQ_cellS[0]), [], [], []
    d.ports, d.cell = ["A", "BIAS", "CLK", "Q", "Y", "VDD", "VSS"], SEQ_cellS[0]
    seq_indep._trial(d, c)
    val = [m for m in d.meas if m.startswith(f"meas tran val_{c.name} ")]
    check = seq_indep.check_of(figure)
    t2 = seq_indep.T_CLK1 + seq_indep.PERIOD
    start = t2 + (c.x_ns if check == "mpw_high" else 0.0) + seqchar.CHECK_NS
    end = seq_indep.window_end(check, c.x_ns)
    assert end - start >= seqchar.LONGEST_PHASE_NS - seqchar.CHECK_NS
    worst = "min" if new else "max"
    assert len(val) == 1 and val[0].startswith(f"meas tran val_{c.name} {worst} v(q_{c.name}) from="), val
    assert val[0].endswith(f"to={end}n")


# --------------------------------------------------------------------------- hold from each stored value
@pytest.mark.parametrize("changed,kept", [(-0.30, -0.35), (-0.35, -0.30)])
def test_written_hold_is_the_greater_over_the_stored_value(cell, changed, kept):
    """Made-up sessions where the bisection after a stored opposite value and the
    one after the same value differ, in both orders: the entry is the greater
    (the later limit), each is kept in hold_each and in the cell's note."""
    plans = _plans(steps=8)
    limits = {}
    for b in plans:
        if b.key[0] == "hold_fall":
            limits[b.key] = changed
        elif b.key[0] == "hold_fall_kept":
            limits[b.key] = kept
    res = _parse(fake_out(plans, limits), plans, cell)
    got = res.constraints["hold_fall"][0][0]
    each = res.hold_each["hold_fall"][0][0], res.hold_each["hold_fall_kept"][0][0]
    assert got == max(each) and each[0] != each[1]
    assert abs(each[0] - changed) < 0.02 and abs(each[1] - kept) < 0.02
    note = [n for n in seqchar.cell_view(res, 10.0).notes if n.startswith("hold_rising fall_constraint")]
    assert len(note) == 1
    assert f"changed {each[0]:.4f}" in note[0] and f"kept {each[1]:.4f}" in note[0]


@pytest.mark.parametrize("changed,kept", [(-0.3, float("nan")), (float("nan"), -0.3)])
def test_a_hold_with_either_bisection_missing_is_not_measured(changed, kept):
    assert seqchar.greatest_hold(changed, kept) != seqchar.greatest_hold(changed, kept)


def test_greatest_hold_in_both_orders():
    assert seqchar.greatest_hold(-0.2, -0.3) == -0.2
    assert seqchar.greatest_hold(-0.3, -0.2) == -0.2


def _kept() -> seqchar.Bisection:
    return [b for b in seqchar.bisections() if b.key == ("hold_fall_kept", 0, 0)][0]


def test_kept_trial_needs_no_delay_and_fails_when_q_leaves():
    """A hold trial after the same stored value: Q holds it before the edge and
    must keep it over the window; there is no CLK->Q to judge."""
    b = _kept()
    assert b.prior == b.new == 1 and not b.pushout
    assert seqchar.judge(b, VDD, 0.95 * VDD, seqchar.NO_DELAY_S, None, VDD)
    assert not seqchar.judge(b, VDD, 0.85 * VDD, seqchar.NO_DELAY_S, None, VDD)
    with pytest.raises(sim.SimFailed, match="prior value"):
        seqchar.judge(b, 0.0, VDD, seqchar.NO_DELAY_S, None, VDD)
    lines = seqchar._bisection_lines(0, b, VDD)
    assert not any("meas tran dq" in ln for ln in lines)
    assert b.run.a[0] == b.run.a[1] == 1 and b.run.a[2] == 0


def test_independent_kept_copy_judges_the_prior_value_and_needs_no_crossing():
    """A hold copy whose first pulse stores the value the edge stores: Q must
    hold it before the edge and keep it over the window; it has no CLK->Q."""
    c = seq_indep.Copy("hold_fall_kept", "hold_fall_kept", "hold_fall", 1, -0.2)
    assert c.kept and c.prior == 1
    r = {"old_hold_fall_kept": VDD, "val_hold_fall_kept": 0.95 * VDD, "tq_hold_fall_kept": None,
         "tc_hold_fall_kept": 7e-9, "ref1_tq": None, "ref1_tc": None}
    assert seq_indep.trial_passes(c, r, VDD)
    assert not seq_indep.trial_passes(c, dict(r, val_hold_fall_kept=0.85 * VDD), VDD)
    with pytest.raises(RuntimeError, match="before the sampling edge"):
        seq_indep.trial_passes(c, dict(r, old_hold_fall_kept=0.0), VDD)


@pytest.mark.parametrize("changed,kept", [((-0.30, -0.29), (-0.35, -0.34)), ((-0.35, -0.34), (-0.30, -0.29))])
def test_independent_hold_is_the_greater_over_the_stored_value(changed, kept):
    """The hold's interval is the greater of the two copies' (both orders); the
    lesser is the other one."""
    trials = {k: [[v, False], [w, True]] for k, (v, w) in (("hold_fall", changed), ("hold_fall_kept", kept))}
    for f in seq_indep.BOUNDED:
        for k, _new in seq_indep.stored(f):
            trials.setdefault(k, [[0.1, False], [0.2, True]])
    got = seq_indep.figure_intervals(trials)["hold_fall"]
    assert got == seq_indep.Interval(-0.30, -0.29)
    assert seq_indep.lesser_stored_value(trials, "hold_fall") == seq_indep.Interval(-0.35, -0.34)
