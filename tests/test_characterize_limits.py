# =============================================================================
# test_characterize_limits.py    output limits of the results and the Liberty
# =============================================================================

import itertools
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from sidelatch import corners
from sidelatch.characterize import cells, grid, liberty, run
from sidelatch.characterize.liberty import LibertyError
from sidelatch.characterize.session import CharacterizationError

TESTS     = Path(__file__).parent
CASES     = TESTS / "cases" / "characterize" / "review"
LIBERTY   = TESTS / "cases" / "characterize" / "liberty"
NETLISTS  = TESTS / "cases" / "characterize" / "transient"
TYPICAL   = corners.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
SLOW      = corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)
CLKBUF    = cells.cell("si_clkbuf_4")
LATCH     = cells.cell("si_dlxtp_1")

# loads of si_clkbuf_4 (pF): 0.0005, 0.008, 0.02, 0.048, 0.12, 0.28, 0.6
BUFFER_LOADS = grid.loads(CLKBUF.drive)
LIMIT        = grid.SLEWS[-1]


# -----------------------------------------------------------------------------
# Outcomes of the groups
# -----------------------------------------------------------------------------

def measured_outcomes(path):
    data = json.loads(path.read_text())
    job = SimpleNamespace(group="A")
    return [SimpleNamespace(job=job, seconds=1.0,
                            fragment={key: data[key] for key in ("arcs", "hidden", "capacitance")}),
            SimpleNamespace(job=SimpleNamespace(group="leakage"), seconds=1.0,
                            fragment={"leakage": data["leakage"]})]


def square(value, columns):
    return [[value] * columns for _ in grid.SLEWS]


def stand_in_outcomes(cell, transitions):
    """Outcomes of flat 0.1 tables, with the transition tables of transitions {(related, name): table}."""
    columns = len(grid.loads(cell.drive))
    arcs = []
    for arc in cell.arcs:
        entry = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                 "sense": arc.sense, "when": arc.when}
        for name in run.ARC_TABLES:
            entry[name] = transitions.get((arc.related, name), square(0.1, columns))
        arcs.append(entry)
    fragment = {
        "arcs":        arcs,
        "hidden":      [{"pin": item.pin, "when": item.when, "rise_energy": [0.1] * 7, "fall_energy": [0.1] * 7}
                        for item in cell.hidden],
        "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in cell.capacitance},
    }
    leakage = {"leakage": [{"when": state.when, "power": 1.0} for state in cell.leakage]}
    return [SimpleNamespace(job=SimpleNamespace(group="A"), seconds=1.0, fragment=fragment),
            SimpleNamespace(job=SimpleNamespace(group="leakage"), seconds=1.0, fragment=leakage)]


def row_table(row, values):
    """Flat 0.1 table of si_clkbuf_4 with one slew row replaced."""
    table = square(0.1, len(BUFFER_LOADS))
    table[row] = list(values)
    return table


def buffer_limit(transitions):
    result = run.merge(CLKBUF, SLOW, NETLISTS / "si_clkbuf_4.spice", stand_in_outcomes(CLKBUF, transitions))
    return result["max_capacitance"]["X"]


# 1.0 ns at 0.12 pF and 2.0 ns at 0.28 pF cross 1.5 ns at 0.2 pF
EARLY = [0.1, 0.2, 0.4, 0.7, 1.0, 2.0, 4.0]
# 1.0 ns at 0.28 pF and 2.0 ns at 0.6 pF cross 1.5 ns at 0.44 pF
LATE  = [0.1, 0.2, 0.3, 0.5, 0.8, 1.0, 2.0]


# -----------------------------------------------------------------------------
# max_capacitance of the result
# -----------------------------------------------------------------------------

def test_max_capacitance_keeps_output_within_max_transition():
    outcomes = measured_outcomes(CASES / "ss_100C_1v60_si_clkbuf_4.json")
    result = run.merge(CLKBUF, SLOW, NETLISTS / "si_clkbuf_4.spice", outcomes)
    loads = result["loads"]
    for arc in result["arcs"]:
        limit_load = result["max_capacitance"][arc["output"]]
        limit_slew = result["max_transition"][arc["output"]]
        for name in ("rise_transition", "fall_transition"):
            over = [(grid.SLEWS[row], load, value) for row, line in enumerate(arc[name])
                    for load, value in zip(loads, line) if load <= limit_load and value > limit_slew]
            assert not over, f"{arc['related']}-{arc['output']} {name} over {limit_slew} ns within " \
                             f"max_capacitance {limit_load} pF: {over[:2]}"

    # fall_transition at slew 1.5 ns: 0.816791 ns at 0.28 pF, 1.72513 ns at 0.6 pF
    crossing = 0.28 + (1.5 - 0.816791) / (1.72513 - 0.816791) * (0.6 - 0.28)
    assert result["max_capacitance"] == {"X": 0.520688}
    assert crossing - 1e-6 < 0.520688 <= crossing


def test_max_capacitance_is_the_same_on_a_rebuild():
    outcomes = measured_outcomes(CASES / "ss_100C_1v60_si_clkbuf_4.json")
    first = run.merge(CLKBUF, SLOW, NETLISTS / "si_clkbuf_4.spice", outcomes)
    again = json.loads(run.result_text(run.merge(CLKBUF, SLOW, NETLISTS / "si_clkbuf_4.spice", outcomes)))
    assert again["max_capacitance"] == first["max_capacitance"]
    assert run.result_text(first) == run.result_text(again)


def test_flat_tables_keep_the_last_load():
    assert buffer_limit({}) == BUFFER_LOADS[-1]


def test_transition_at_max_transition_on_the_last_load_keeps_the_last_load():
    row = [0.1, 0.2, 0.4, 0.7, 1.0, 1.2, LIMIT]
    assert buffer_limit({("A", "fall_transition"): row_table(6, row)}) == BUFFER_LOADS[-1]


def test_transition_just_over_max_transition_on_the_last_load_takes_the_crossing():
    row = [0.1, 0.2, 0.4, 0.7, 1.0, 1.4, 1.5000001]
    # crossing at 0.28 + 0.32 * 0.1 / 0.1000001 = 0.5999997 pF, rounded down
    assert buffer_limit({("A", "fall_transition"): row_table(6, row)}) == 0.599999


def test_crossing_is_interpolated_between_the_loads():
    assert buffer_limit({("A", "rise_transition"): row_table(3, EARLY)}) == 0.2
    assert buffer_limit({("A", "rise_transition"): row_table(0, LATE)}) == 0.44


def test_crossing_on_a_table_load_is_that_load():
    row = [0.1, 0.2, 0.4, 0.7, LIMIT, 2.0, 4.0]
    assert buffer_limit({("A", "rise_transition"): row_table(2, row)}) == 0.12


def test_crossing_is_rounded_down_to_six_digits():
    # 1.0 ns at 0.048 pF and 1.7 ns at 0.12 pF cross 1.5 ns at 0.048 + 0.072 * 5 / 7 pF
    row = [0.1, 0.2, 0.4, 1.0, 1.7, 2.0, 4.0]
    exact = 0.048 + 0.072 * 5 / 7
    found = buffer_limit({("A", "rise_transition"): row_table(1, row)})
    assert found == 0.0994285
    assert exact - 1e-7 < found <= exact


@pytest.mark.parametrize("rise, fall", [(EARLY, LATE), (LATE, EARLY)])
def test_worse_of_rise_and_fall_sets_max_capacitance(rise, fall):
    transitions = {("A", "rise_transition"): row_table(6, rise), ("A", "fall_transition"): row_table(6, fall)}
    assert buffer_limit(transitions) == 0.2


@pytest.mark.parametrize("early, late", [(0, 6), (6, 0)])
def test_worse_slew_row_sets_max_capacitance(early, late):
    table = square(0.1, len(BUFFER_LOADS))
    table[early], table[late] = EARLY, LATE
    assert buffer_limit({("A", "fall_transition"): table}) == 0.2


def latch_timing(latch, limit):
    """Outcome of flat constraint and width tables, and the load rule at limit."""
    constraints = [{"kind": f"{kind}_falling", "pin": "D", "related": "GATE", "output": "Q", "edge": edge,
                    "g": g, "d": d, "l": l, "value": 0.05}
                   for kind in ("setup", "hold") for edge in ("rise", "fall")
                   for g, d, l in itertools.product(*map(range, grid.table_shape(kind)))]
    widths = [{"kind": kind, "pin": "GATE", "output": "Q", "g": g, "l": l, "value": 0.1}
              for kind in ("high", "low") for g, l in itertools.product(*map(range, grid.table_shape("width")))]
    rule = {"output": "Q", "pin": "GATE", "width": 0.25, "corner": TYPICAL.name, "limit": limit,
            "most": grid.rule_most(latch.drive)}
    fragment = {"constraint_points": constraints, "width_points": widths}
    return SimpleNamespace(job=SimpleNamespace(group="D-GATE.g0"), seconds=1.0, fragment=fragment), rule


@pytest.mark.parametrize("data_arc, gate_arc", [(EARLY, LATE), (LATE, EARLY)])
def test_worse_arc_of_an_output_sets_max_capacitance(data_arc, gate_arc):
    # loads of si_dlxtp_1 with its rule at 150 fF (pF): 0.0005 to 0.15 in equal ratios
    latch = run.replace(LATCH, table_loads=grid.loads(LATCH.drive, 0.15))
    loads = cells.table_loads(latch)

    def table(values):
        rows = square(0.1, 7)
        rows[6] = values
        return rows

    transitions = {("D", "rise_transition"): table(data_arc), ("GATE", "fall_transition"): table(gate_arc)}
    timing, rule = latch_timing(latch, 0.15)
    outcomes = stand_in_outcomes(latch, transitions) + [timing]
    result = run.merge(latch, SLOW, NETLISTS / "si_dlxtp_1.spice", outcomes, rule)
    # EARLY crosses 1.5 ns halfway between the fifth and sixth loads
    assert result["max_capacitance"] == {"Q": run.round_down(loads[4] + (loads[5] - loads[4]) / 2)}


@pytest.mark.parametrize("limit", [0.0371, 0.15])
def test_load_rule_limit_caps_max_capacitance(limit):
    latch = run.replace(LATCH, table_loads=grid.loads(LATCH.drive, limit))
    timing, rule = latch_timing(latch, limit)
    result = run.merge(latch, SLOW, NETLISTS / "si_dlxtp_1.spice", stand_in_outcomes(latch, {}) + [timing], rule)
    assert result["max_capacitance"] == {"Q": limit}
    assert result["loads"][-1] == limit


@pytest.mark.parametrize("first", [1.5000001, 2.0])
def test_first_load_over_max_transition_raises(first):
    row = [first, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]
    with pytest.raises(CharacterizationError,
                       match=r"^output X: A-X fall_transition at slew 0\.8 ns is .* ns at the first load "
                             r"0\.0005 pF, over max_transition 1\.5 ns"):
        buffer_limit({("A", "fall_transition"): row_table(5, row)})


def test_first_load_at_max_transition_then_over_raises():
    row = [LIMIT, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]
    with pytest.raises(CharacterizationError, match=r"^output X: .* not above the first load 0\.0005 pF"):
        buffer_limit({("A", "rise_transition"): row_table(0, row)})


def test_first_load_at_max_transition_keeps_the_next_crossing():
    row = [LIMIT, LIMIT, LIMIT, LIMIT, LIMIT, LIMIT, 2.0]
    assert buffer_limit({("A", "rise_transition"): row_table(0, row)}) == 0.28


# -----------------------------------------------------------------------------
# Limits in the Liberty
# -----------------------------------------------------------------------------

def liberty_with(tmp_path, change):
    results = tmp_path / "results"
    shutil.copytree(LIBERTY, results, ignore=shutil.ignore_patterns("lef", "*.py"))
    path = results / TYPICAL.name / "si_dlxtp_1.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return liberty.library_text(TYPICAL, results, LIBERTY / "lef")


def set_load(value):
    def change(data):
        data["max_capacitance"]["Q"] = value
    return change


def set_slew(pin, value):
    def change(data):
        data["max_transition"][pin] = value
    return change


def drop_load(data):
    data["max_capacitance"].pop("Q")


def set_leakage(value):
    def change(data):
        data["leakage"][0]["power"] = value
    return change


# loads of the latch case run to its load rule limit
CASE_LOADS = json.loads((LIBERTY / TYPICAL.name / "si_dlxtp_1.json").read_text())["loads"]
LAST       = CASE_LOADS[-1]
FIRST      = CASE_LOADS[0]

REFUSED = [
    ("load_off_axis",        set_load(0.6),                              r"max_capacitance\.Q"),
    ("load_past_last",       set_load(math.nextafter(LAST, math.inf)),   r"max_capacitance\.Q"),
    ("load_at_first",        set_load(FIRST),                            r"max_capacitance\.Q"),
    ("load_below_first",     set_load(0.0001),                           r"max_capacitance\.Q"),
    ("load_garbled",         set_load("0.15"),                           r"max_capacitance\.Q"),
    ("load_missing",         drop_load,                                  r"max_capacitance\.Q"),
    ("slew_off_axis",        set_slew("GATE", 3.0),                      r"max_transition\.GATE"),
    ("slew_past_last",       set_slew("Q", math.nextafter(LIMIT, 2.0)),  r"max_transition\.Q"),
    ("slew_zero",            set_slew("D", 0.0),                         r"max_transition\.D"),
    ("negative_leakage",     set_leakage(-0.5),                          r"leakage\[0\]\.power"),
    ("zero_leakage",         set_leakage(0.0),                           r"leakage\[0\]\.power"),
]


@pytest.mark.parametrize("change, key", [(change, key) for _, change, key in REFUSED],
                         ids=[name for name, _, _ in REFUSED])
def test_liberty_refuses_limits_off_the_tables(tmp_path, change, key):
    with pytest.raises(LibertyError, match=rf"tt_025C_1v80/si_dlxtp_1\.json: key {key}: "):
        liberty_with(tmp_path, change)


ACCEPTED = [
    ("load_at_last",         set_load(LAST),                             f"max_capacitance : {LAST:.10f}"),
    ("load_past_first",      set_load(math.nextafter(FIRST, 1.0)),       "max_capacitance : 0.0005000000"),
    ("slew_at_last",         set_slew("Q", LIMIT),                       "max_transition : 1.5000000000"),
    ("slew_above_zero",      set_slew("D", 1e-6),                        "max_transition : 0.0000010000"),
    ("least_leakage",        set_leakage(1e-6),                          "value : 0.0000010000"),
]


@pytest.mark.parametrize("change, line", [(change, line) for _, change, line in ACCEPTED],
                         ids=[name for name, _, _ in ACCEPTED])
def test_liberty_takes_limits_on_the_tables(tmp_path, change, line):
    assert line in liberty_with(tmp_path, change)
