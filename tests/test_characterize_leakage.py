# =============================================================================
# test_characterize_leakage.py    leakage deck, points and tables
# =============================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from sidelatch import corners, ngspice
from sidelatch.characterize import cells, grid, leakage
from sidelatch.characterize.cells import Latch, State
from sidelatch.characterize.session import CharacterizationError

from conftest import extracted_netlist

ROOT      = Path(__file__).parent.parent
CASES     = Path(__file__).parent / "cases" / "characterize" / "leakage"
CLKBUF    = cells.cell("si_clkbuf_4")
LATCH     = cells.cell("si_dlxtp_1")
TYPICAL   = corners.corner("tt_025C_1v80")
SLOW      = corners.corner("ss_100C_1v60")
STAND_IN  = CASES / "si_clkbuf_4.spice"

# Q of each latch state: D while GATE is high, the stored value while it is low.
LATCH_Q = {"!D&GATE": 0, "D&GATE": 1, "!D&!GATE&!Q": 0, "D&!GATE&!Q": 0, "!D&!GATE&Q": 1, "D&!GATE&Q": 1}
LATCH_IN  = CASES / "si_dlxtp_1.spice"


def good_values(cell, corner, current=1e-9):
    """Values of every point of a cell that lie inside their intervals."""
    points, intervals = leakage.points_and_intervals(cell, corner)
    values = {}
    for arc, point in points:
        low, high = intervals[arc]
        values[(arc, point)] = current if arc == leakage.QUANTITY else (low + high) / 2
    return values


def echoed_points(deck):
    return [tuple(line.split()[3:5]) for line in deck.splitlines() if line.startswith(f"echo {ngspice.TAG}")]


# -----------------------------------------------------------------------------
# Levels of the description
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("expression, levels, value", [
    ("A", {"A": 1}, 1),
    ("!A", {"A": 1}, 0),
    ("A&B|C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A&(B|C)", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
])
def test_function_values(expression, levels, value):
    assert cells.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["", "A&", "(A", "A)", "A B", "A+B", "C"])
def test_garbled_or_unknown_function_raises(expression):
    with pytest.raises(CharacterizationError):
        cells.evaluate(expression, {"A": 1, "B": 0})


def test_buffer_output_follows_its_input():
    assert leakage.expected(CLKBUF) == [{"X": 0}, {"X": 1}]


def test_latch_states_reach_the_q_their_condition_names():
    assert [levels["Q"] for levels in leakage.expected(LATCH)] == [0, 1, 0, 0, 1, 1]


def test_state_that_does_not_open_the_latch_raises():
    closed = State("!D&!GATE&!Q", ({"GATE": 0, "D": 0},))
    cell = dataclasses.replace(LATCH, leakage=(closed,))
    with pytest.raises(CharacterizationError, match="does not open the latch"):
        leakage.expected(cell)


def test_condition_that_its_vectors_do_not_reach_raises():
    wrong = State("D&!GATE&Q", ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}, {"GATE": 0, "D": 1}))
    cell = dataclasses.replace(LATCH, leakage=(wrong,))
    with pytest.raises(CharacterizationError, match="leave Q at 0"):
        leakage.expected(cell)


def test_inverted_latch_data_gives_the_other_q():
    cell = dataclasses.replace(LATCH, latch=Latch("IQ", "IQ_N", "!D", "GATE"),
                               leakage=(State("!D&GATE", ({"GATE": 1, "D": 0},)),))
    assert leakage.expected(cell) == [{"Q": 1}]


@pytest.mark.parametrize("vectors, message", [
    (({"GATE": 1},), "D left unset"),
    (({"GATE": 1, "D": 2},), "D is set to 2"),
    (({"GATE": 1, "D": 0, "CLK": 1},), "CLK is not an input"),
    ((), "no input vector"),
])
def test_garbled_vectors_raise(vectors, message):
    cell = dataclasses.replace(LATCH, leakage=(State("!D&GATE", vectors),))
    with pytest.raises(CharacterizationError, match=message):
        leakage.expected(cell)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_each_state_has_its_own_instance_and_supply():
    deck = leakage.deck(LATCH, TYPICAL, LATCH_IN)
    for index in range(len(LATCH.leakage)):
        assert f"vpwr_s{index} vpwr_s{index} 0 1.8" in deck
        assert f"x_s{index} d_s{index} gate_s{index} 0 0 vpwr_s{index} vpwr_s{index} q_s{index} si_dlxtp_1" in deck


def test_instance_follows_the_port_order_of_the_netlist():
    deck = leakage.deck(CLKBUF, TYPICAL, CASES / "reordered.spice")
    assert "x_s1 x_s1 vpwr_s1 vpwr_s1 0 0 a_s1 si_clkbuf_4" in deck


def test_vectors_are_applied_in_order_with_side_edges():
    deck = leakage.deck(LATCH, TYPICAL, LATCH_IN)
    edge, hold = grid.SIDE_EDGE, leakage.HOLD
    assert f"vd_s3 d_s3 0 pwl(0 0 {2 * hold:g}n 0 {2 * hold + edge:g}n 1.8)" in deck
    assert f"vgate_s3 gate_s3 0 pwl(0 1.8 {hold:g}n 1.8 {hold + edge:g}n 0)" in deck
    assert "vd_s0 d_s0 0 0\n" in deck
    assert "vgate_s1 gate_s1 0 1.8\n" in deck


def test_window_lies_after_the_last_vector_of_every_state():
    deck = leakage.deck(LATCH, TYPICAL, LATCH_IN)
    stop = 3 * leakage.HOLD + leakage.SETTLE + leakage.WINDOW
    assert f"tran {grid.STEP:g}n {stop:g}n" in deck
    start = stop - leakage.WINDOW
    assert start - leakage.SETTLE >= 2 * leakage.HOLD + grid.SIDE_EDGE
    assert f"meas tran leakage_s5 avg supply_s5 from={start:g}n to={stop:g}n" in deck
    assert "let supply_s5 = -i(vpwr_s5)" in deck


def test_deck_takes_the_corner_and_the_netlist():
    deck = leakage.deck(CLKBUF, SLOW, STAND_IN)
    assert deck.splitlines()[0] == "* si_clkbuf_4 leakage at ss_100C_1v60"
    assert ngspice.model_line("ss") in deck
    assert ".temp 100" in deck
    assert f".include {STAND_IN.resolve()}" in deck
    assert "vpwr_s0 vpwr_s0 0 1.6" in deck
    assert "va_s1 a_s1 0 1.6" in deck


def test_levels_are_checked_over_the_window():
    deck = leakage.deck(LATCH, TYPICAL, LATCH_IN)
    assert "meas tran level_q_s2 max v(q_s2)" in deck
    assert "meas tran level_q_s4 min v(q_s4)" in deck


def test_echoed_points_are_the_points_of_the_session():
    session = leakage.session(LATCH, TYPICAL, LATCH_IN)
    assert echoed_points(session.deck) == list(session.points)
    assert (session.cell, session.corner, session.group) == ("si_dlxtp_1", "tt_025C_1v80", "leakage")


def test_tagged_fields_hold_no_special_character():
    session = leakage.session(LATCH, TYPICAL, LATCH_IN)
    for arc, point in session.points:
        assert re.fullmatch(r"[A-Za-z0-9_.]+", arc) and re.fullmatch(r"s\d+", point)
    assert "!" not in "".join(line for line in session.deck.splitlines() if line.startswith("echo"))


def test_missing_netlist_names_the_make_target(tmp_path):
    with pytest.raises(CharacterizationError, match=r"make build/extracted/si_clkbuf_4\.spice"):
        leakage.session(CLKBUF, TYPICAL, tmp_path / "si_clkbuf_4.spice")


@pytest.mark.parametrize("name, message", [
    ("no_well.spice", "missing VPB, unknown none"),
    ("other_cell.spice", "has no .subckt si_clkbuf_4"),
])
def test_netlist_of_other_ports_or_cell_raises(name, message):
    with pytest.raises(CharacterizationError, match=message):
        leakage.session(CLKBUF, TYPICAL, CASES / name)


# -----------------------------------------------------------------------------
# Intervals and tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_current_interval_is_the_power_limit_at_the_supply(corner):
    low, high = leakage.current_interval(corner)
    assert low == 0
    assert high * corner.supply * 1e9 == pytest.approx(leakage.POWER_LIMIT)


@pytest.mark.parametrize("corner, power", [(TYPICAL, 1.8), (SLOW, 1.6)])
def test_amperes_become_nanowatts_at_the_supply(corner, power):
    table = leakage.tables(CLKBUF, corner, good_values(CLKBUF, corner, current=1e-9))
    assert [state["power"] for state in table["leakage"]] == [pytest.approx(power)] * 2


@pytest.mark.parametrize("first, second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_states_keep_their_order_and_values(first, second):
    values = good_values(CLKBUF, TYPICAL)
    values[("leakage", "s0")] = first
    values[("leakage", "s1")] = second
    table = leakage.tables(CLKBUF, TYPICAL, values)["leakage"]
    assert [state["when"] for state in table] == ["!A", "A"]
    assert [state["power"] for state in table] == [pytest.approx(first * 1.8e9), pytest.approx(second * 1.8e9)]


def test_latch_states_keep_the_order_of_the_description():
    values = good_values(LATCH, TYPICAL)
    for index in range(6):
        values[("leakage", f"s{index}")] = (6 - index) * 1e-10
    table = leakage.tables(LATCH, TYPICAL, values)["leakage"]
    assert [state["when"] for state in table] == [state.when for state in LATCH.leakage]
    assert [state["power"] for state in table] == [pytest.approx((6 - index) * 0.18) for index in range(6)]


@pytest.mark.parametrize("arc, point, value", [
    ("leakage", "s0", 0.0),
    ("leakage", "s1", -1e-12),
    ("leakage", "s1", leakage.current_interval(TYPICAL)[1]),
    ("drift", "s0", 1 - leakage.DRIFT_LIMIT),
    ("drift", "s1", 1 + leakage.DRIFT_LIMIT),
    ("X.low", "s0", 0.1 * 1.8),
    ("X.high", "s1", 0.9 * 1.8),
])
def test_value_at_the_interval_edge_is_refused(arc, point, value):
    values = good_values(CLKBUF, TYPICAL)
    values[(arc, point)] = value
    with pytest.raises(CharacterizationError, match=f"at point {re.escape(arc)} {point} .*is outside"):
        leakage.tables(CLKBUF, TYPICAL, values)


def test_values_just_inside_the_edges_pass():
    values = good_values(CLKBUF, TYPICAL)
    values[("leakage", "s0")] = 1e-15
    values[("leakage", "s1")] = leakage.current_interval(TYPICAL)[1] * 0.999
    values[("drift", "s0")] = 1 + 0.99 * leakage.DRIFT_LIMIT
    values[("X.low", "s0")] = 0.099 * 1.8
    table = leakage.tables(CLKBUF, TYPICAL, values)["leakage"]
    assert table[1]["power"] == pytest.approx(0.999 * leakage.POWER_LIMIT)


def test_missing_or_extra_point_is_refused():
    values = good_values(CLKBUF, TYPICAL)
    del values[("X.high", "s1")]
    with pytest.raises(CharacterizationError, match=r"no value for point X.high s1 \(state A\)"):
        leakage.tables(CLKBUF, TYPICAL, values)
    values = good_values(CLKBUF, TYPICAL)
    values[("leakage", "s2")] = 1e-9
    with pytest.raises(CharacterizationError, match="leakage s2 was not asked for"):
        leakage.tables(CLKBUF, TYPICAL, values)


# -----------------------------------------------------------------------------
# Sessions in ngspice
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, power", [(TYPICAL, 2.7), (SLOW, 1.6 ** 2 * (1 / 1.8 + 1 / 3.6))])
def test_stand_in_supply_counts_rail_and_well(monkeypatch, tmp_path, corner, power):
    monkeypatch.setattr(ngspice, "model_line", lambda process: "* stand-in without device models")
    session = leakage.session(CLKBUF, corner, STAND_IN)
    values = ngspice.run(session.deck, tmp_path, session.cell, session.points, session.intervals)
    table = leakage.tables(CLKBUF, corner, values)["leakage"]
    assert [state["power"] for state in table] == [pytest.approx(power, rel=1e-4)] * 2


def real_run(name, folder, shared=None):
    """Leakage session of an extracted cell at tt, or its run in the shared characterisation."""
    cell = cells.cell(name)
    session = leakage.session(cell, TYPICAL, extracted_netlist(name))
    if shared is None:
        values = ngspice.run(session.deck, folder / name, session.cell, session.points, session.intervals)
    else:
        deck, output, errors = shared.session("leakage")
        assert deck == session.deck
        values = ngspice.parse(output, errors, session.cell, session.points, session.intervals)
    return cell, values, leakage.tables(cell, TYPICAL, values)["leakage"]


def test_extracted_cells_leak_between_a_picowatt_and_a_microwatt(tmp_path, buffer_at_typical):
    runs = [real_run("si_clkbuf_4", tmp_path, buffer_at_typical), real_run("si_dlxtp_1", tmp_path)]

    for cell, values, table in runs:
        assert [state["when"] for state in table] == [state.when for state in cell.leakage]
        for state in table:
            assert 1e-3 < state["power"] < 1e3, f"{cell.name} {state['when']}: {state['power']:g} nW"

    cell, values, table = runs[1]
    for index, state in enumerate(cell.leakage):
        stored = LATCH_Q[state.when]
        level = values[("Q.high" if stored else "Q.low", f"s{index}")]
        assert abs(level - stored * TYPICAL.supply) < 0.01, f"{state.when}: Q at {level:g} V"
