# =============================================================================
# test_characterize_constraint.py    setup, hold, widths and load rule searches
# =============================================================================

import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from sidelatch import corners
from sidelatch.characterize import cells, constraint, grid, run
from sidelatch.characterize.session import CharacterizationError

ROOT      = Path(__file__).parent.parent
CASES     = Path(__file__).parent / "cases" / "characterize" / "constraint"
PORTS     = Path(__file__).parent / "cases" / "characterize" / "transient" / "si_dlxtp_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "si_dlxtp_1.spice"
TYPICAL   = corners.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
SLOW      = corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)
LATCH     = cells.cell("si_dlxtp_1")
LOADS     = grid.loads(LATCH.drive, 0.0371)
SUPPLY    = TYPICAL.supply
CASE_LIB  = CASES / "committed" / "sidelatch__tt_025C_1v80.lib"

PWL_ALTER  = re.compile(r"^alter @v(\w+)\[pwl\] = \[ (.*) \]$")
ECHO_LINE  = re.compile(r"^echo SLPOINT (\S+) (\S+) (\S+) ok \$&(\w+)$")
ASSIGNMENT = re.compile(r"^(?:meas tran|let) (\w+)\b")


def committed(folder=None, corner=TYPICAL):
    return constraint.committed(LATCH, corner, folder or CASES / "absent")


def sessions(corner=TYPICAL, tables=None, netlist=PORTS):
    found = constraint.sessions(LATCH, corner, netlist, LOADS, tables or committed(corner=corner))
    return {item.group: item for item in found}


def job_of(session, point):
    return next(job for job in session.jobs if job.point == point)


LONG_EDGES = ("long_rise", "long_fall")
LONG_LOWS  = ("longlow_1", "longlow_0")


def step(session, job, values, long_edges=()):
    segments, load = constraint.layout(session, job, values, long_edges)
    return segments, constraint.step_lines(session, job, segments, load)


def waveforms(lines):
    """PWL pairs (ns, V) of each altered source."""
    found = {}
    for line in lines:
        match = PWL_ALTER.match(line)
        if match:
            numbers = [float(field) for field in match.group(2).split()]
            found[match.group(1)] = [(numbers[index] * 1e9, numbers[index + 1])
                                     for index in range(0, len(numbers), 2)]
    return found


def crossings(pairs, level):
    """(time, direction) of each crossing of the level, linear between pairs."""
    found = []
    for (before, low), (after, high) in zip(pairs, pairs[1:]):
        if (low - level) * (high - level) < 0:
            found.append((before + (level - low) / (high - low) * (after - before), "rise" if high > low else "fall"))
    return found


def inside(found, segment):
    """Crossings after the preset of a segment and before its end."""
    return [entry for entry in found if segment.first <= entry[0] < segment.end]


def times_in(line, key):
    return [float(value) * 1e9 for value in re.findall(rf"\b{key}=([-+.\deE]+)", line)]


# -----------------------------------------------------------------------------
# Pass criteria
# -----------------------------------------------------------------------------

def test_setup_delay_at_its_factor_passes_and_just_over_fails():
    long_delay = 0.213
    limit = 1.05 * long_delay
    assert constraint.setup_passes(limit, long_delay, 5.0, SUPPLY, 1, SUPPLY)
    assert not constraint.setup_passes(limit + 1e-6, long_delay, 5.0, SUPPLY, 1, SUPPLY)
    assert constraint.setup_passes(0.9 * long_delay, long_delay, 5.0, 0.0, 0, SUPPLY)


def test_setup_without_crossing_fails():
    # the crossing of the pushed vector at the segment end stands for no crossing
    assert not constraint.setup_passes(4.999, 10.0, 5.0, SUPPLY, 1, SUPPLY)
    assert constraint.setup_passes(4.99 - grid.STEP, 10.0, 5.0, SUPPLY, 1, SUPPLY)


@pytest.mark.parametrize("rail", [1, 0])
def test_final_level_at_its_limit_passes_and_just_past_fails(rail):
    limit = 0.9 * SUPPLY if rail else 0.1 * SUPPLY
    past = limit - 1e-6 if rail else limit + 1e-6
    old = 1 - rail
    for level, expected in ((limit, True), (past, False)):
        assert constraint.setup_passes(0.1, 0.1, 5.0, level, rail, SUPPLY) is expected
        assert constraint.hold_passes(rail * SUPPLY, level, rail, SUPPLY) is expected
        assert constraint.high_passes(level, rail, SUPPLY) is expected
        assert constraint.low_passes(0.2, 0.2, level, rail, SUPPLY) is expected


@pytest.mark.parametrize("old", [0, 1])
def test_q_at_half_supply_during_a_hold_fails(old):
    half = grid.DELAY_THRESHOLD * SUPPLY
    inner = half - 1e-6 if old == 0 else half + 1e-6
    assert constraint.hold_passes(inner, old * SUPPLY, old, SUPPLY)
    assert not constraint.hold_passes(half, old * SUPPLY, old, SUPPLY)


@pytest.mark.parametrize("stored", [1, 0])
def test_low_pulse_delay_at_its_margin_passes_and_just_under_fails(stored):
    # Q may follow GATE rising no sooner than 2 ps before the delay after a long low pulse.
    long_delay, rail = 0.2, stored * SUPPLY
    assert constraint.low_passes(long_delay - 0.002, long_delay, rail, stored, SUPPLY)
    assert not constraint.low_passes(long_delay - 0.002 - 1e-6, long_delay, rail, stored, SUPPLY)
    assert not constraint.low_passes(-0.05, long_delay, rail, stored, SUPPLY)


def test_rule_needs_both_values_stored():
    assert constraint.rule_passes({1: SUPPLY, 0: 0.0}, SUPPLY)
    assert not constraint.rule_passes({1: SUPPLY, 0: 0.5 * SUPPLY}, SUPPLY)
    assert not constraint.rule_passes({1: 0.5 * SUPPLY, 0: 0.0}, SUPPLY)


def test_hold_adds_its_margin():
    assert constraint.hold_value(-0.031) == pytest.approx(-0.029, abs=1e-12)


@pytest.mark.parametrize("larger", [1, 0])
def test_width_table_holds_the_larger_stored_value(larger):
    points = []
    for kind in ("high", "low"):
        for stored in (1, 0):
            for g in range(3):
                for l in range(3):
                    value = 0.2 + 0.01 * g + 0.001 * l + (0.05 if stored == larger else 0.0)
                    points.append({"kind": kind, "pin": "GATE", "output": "Q", "stored": stored,
                                   "g": g, "l": l, "value": value, "steps": 5})
    table = run.width_tables(LATCH, points)[0]
    for kind in ("high", "low"):
        assert table[kind][2][1] == pytest.approx(0.271)
        assert table[kind] == table[f"{kind}_by_value"][str(larger)]


# -----------------------------------------------------------------------------
# Deck and step commands
# -----------------------------------------------------------------------------

def test_deck_holds_one_instance_in_port_order():
    deck = sessions()["D-GATE.g0"].deck
    lines = deck.splitlines()
    assert lines[0] == "* si_dlxtp_1 D-GATE.g0 constraint session at tt_025C_1v80"
    assert lines[1] == lines[3] == "* " + "=" * 77
    assert "xsi_dlxtp_1 d gate 0 0 vdd vdd q si_dlxtp_1" in lines
    assert f".include {PORTS.resolve()}" in lines
    assert ".control" not in deck and lines[-1] == ".end"


@pytest.mark.parametrize("offset", [0.03, -0.04])
@pytest.mark.parametrize("point", ["g0.d0.l0", "g2.d1.l2", "g1.d2.l1"])
def test_setup_and_hold_edges_lie_at_the_offset(offset, point):
    group = f"D-GATE.g{point[1]}"
    session = sessions()[group]
    job = job_of(session, point)
    values = {name: offset for name, _ in job.centres}
    segments, lines = step(session, job, values, LONG_EDGES)
    assert [segment.name for segment in segments] == ["long_rise", "long_fall", "setup_rise", "setup_fall",
                                                      "hold_rise", "hold_fall"]
    sources = waveforms(lines)
    data = crossings(sources["d"], 0.5 * SUPPLY)
    gate = crossings(sources["gate"], 0.5 * SUPPLY)
    for segment in segments:
        kind, _, edge = segment.name.partition("_")
        (data_time, direction), = inside(data, segment)
        assert direction == edge, segment.name
        if kind == "long":
            assert inside(gate, segment) == []
            continue
        (gate_time, closing), = inside(gate, segment)
        assert closing == "fall"
        measured = gate_time - data_time if kind == "setup" else data_time - gate_time
        assert measured == pytest.approx(offset, abs=1e-6), segment.name
        assert data_time == pytest.approx(segment.marks["data"], abs=1e-6)


def test_measures_use_the_edges_of_their_segment():
    session = sessions()["D-GATE.g1"]
    job = job_of(session, "g1.d2.l2")
    segments, lines = step(session, job, {"setup_rise": 0.2, "setup_fall": -0.1, "hold_rise": 0.05,
                                          "hold_fall": -0.3}, LONG_EDGES)
    sources = waveforms(lines)
    data = crossings(sources["d"], 0.5 * SUPPLY)
    gate = crossings(sources["gate"], 0.5 * SUPPLY)
    for segment in segments:
        kind = segment.name.partition("_")[0]
        (data_time, _), = inside(data, segment)
        if kind in ("setup", "long"):
            rising = segment.old == 0
            pushed = next(line for line in lines if line.startswith(f"let {segment.name}_pushed"))
            assert (" + " if rising else " - ") in pushed
            assert times_in(pushed.replace("time ge ", "at="), "at") == pytest.approx([segment.end])
            cross = next(line for line in lines if line.startswith(f"meas tran {segment.name}_cross"))
            assert f"{'rise' if rising else 'fall'}=1" in cross
            assert times_in(cross, "td") == pytest.approx([segment.first])
            delay = next(line for line in lines if line.startswith(f"let {segment.name}_delay"))
            assert float(delay.split(" - ")[1]) * 1e9 == pytest.approx(data_time, abs=1e-6)
        else:
            (gate_time, _), = inside(gate, segment)
            excursion = next(line for line in lines if line.startswith(f"meas tran {segment.name}_excursion"))
            assert excursion.split()[3] == ("max" if segment.old == 0 else "min")
            assert times_in(excursion, "from") + times_in(excursion, "to") == \
                pytest.approx([gate_time, segment.end], abs=1e-6)
        end = next(line for line in lines if line.startswith(f"meas tran {segment.name}_end"))
        assert times_in(end, "at") == pytest.approx([segment.end])
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2]) * 1e9
    assert stop > segments[-1].end


@pytest.mark.parametrize("g, width", [(0, 0.3), (1, 0.2), (2, 0.2), (2, 0.001), (1, grid.ramp_time(0.2))])
def test_width_pulses_cross_half_supply_the_width_apart(g, width):
    session = sessions()["GATE.width"]
    job = job_of(session, f"g{g}.l1")
    values = {name: width for name, _ in job.centres}
    segments, lines = step(session, job, values)
    sources = waveforms(lines)
    gate = crossings(sources["gate"], 0.5 * SUPPLY)
    data = crossings(sources["d"], 0.5 * SUPPLY)
    span = grid.ramp_time(grid.CONSTRAINT_SLEWS[g])
    for segment in segments:
        kind, _, stored = segment.name.partition("_")
        found = inside(gate, segment)
        (data_time, direction), = inside(data, segment)
        assert direction == ("rise" if stored == "1" else "fall"), segment.name
        if kind == "high":
            assert [entry[1] for entry in found] == ["fall", "rise", "fall"]
            assert found[2][0] - found[1][0] == pytest.approx(width, abs=1e-6), segment.name
            assert found[0][0] < data_time < found[1][0]
        else:
            assert [entry[1] for entry in found] == ["fall", "rise"]
            assert found[1][0] - found[0][0] == pytest.approx(width, abs=1e-6), segment.name
            assert data_time == pytest.approx((found[0][0] + found[1][0]) / 2, abs=1e-6)
            # Q is timed from GATE rising, towards the stored value
            delay = next(line for line in lines if line.startswith(f"let {segment.name}_delay"))
            assert float(delay.split(" - ")[1]) * 1e9 == pytest.approx(found[1][0], abs=1e-6)
            cross = next(line for line in lines if line.startswith(f"meas tran {segment.name}_cross"))
            assert f"{'rise' if stored == '1' else 'fall'}=1" in cross
        pulse = [pair for pair in sources["gate"] if found[-2][0] < pair[0] < found[-1][0]]
        extreme = (max if kind == "high" else min)(level for _, level in pulse)
        if width < span:
            # straight ramps that meet short of the rail
            assert 0.0 < extreme < SUPPLY
            assert abs(extreme - (SUPPLY if kind == "low" else 0.0)) == \
                pytest.approx(SUPPLY * (0.5 + width / (2 * span)), rel=1e-5)
        else:
            assert extreme == pytest.approx(SUPPLY if kind == "high" else 0.0)


def test_every_value_is_echoed_after_its_own_measure():
    for group, names in (("D-GATE.g2", LONG_EDGES), ("GATE.width", LONG_LOWS)):
        session = sessions()[group]
        job = session.jobs[-1]
        segments, lines = step(session, job, {name: 0.1 for name, _ in job.centres}, names)
        points, intervals = constraint.points_and_intervals(session, job, segments)
        echoed = []
        for index, line in enumerate(lines):
            match = ECHO_LINE.match(line)
            if match is None:
                continue
            assert match.group(1) == "si_dlxtp_1"
            assert ASSIGNMENT.match(lines[index - 1]).group(1) == match.group(4)
            echoed.append((match.group(2), match.group(3)))
        assert echoed == list(points)
        assert len(set(echoed)) == len(echoed)
        assert all(" " not in point for _, point in echoed)
        assert set(intervals) == {arc for arc, _ in points}
        assert lines[-1] == "destroy all"
        assert f"alter cq = {job.load:.7g}p" in lines


def test_rule_step_holds_two_high_pulses_at_the_load():
    session = constraint.rule_session(LATCH, TYPICAL, PORTS, committed())
    job = session.jobs[0]
    segments, lines = step(session, job, {"rule": 0.0312})
    assert [segment.name for segment in segments] == ["high_1", "high_0"]
    assert "alter cq = 0.0312p" in lines
    gate = crossings(waveforms(lines)["gate"], 0.5 * SUPPLY)
    for segment in segments:
        found = inside(gate, segment)
        assert found[2][0] - found[1][0] == pytest.approx(grid.RULE_WIDTH, abs=1e-6)
    assert session.group == "Q.load_rule"
    with pytest.raises(CharacterizationError, match="found at tt_025C_1v80, not ss_100C_1v60"):
        constraint.rule_session(LATCH, SLOW, PORTS, committed(corner=SLOW))


def test_segments_at_ss_and_the_largest_load_settle_longer():
    small = job_of(sessions(SLOW)["D-GATE.g0"], "g0.d0.l0")
    large = job_of(sessions(SLOW)["D-GATE.g0"], "g0.d0.l2")
    assert constraint.settle(large.load, 1) > constraint.settle(small.load, 1)
    # Q settles within 0.5% of its rail in 1.3 ns after D at 37 fF and ss_100C_1v60
    assert constraint.settle(0.0371, 1) > 1.3


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

def test_committed_tables_read_by_position():
    tables = committed(CASES / "committed")
    item = LATCH.constraints[0]
    assert constraint.constraint_centre(tables, item, "setup", "rise", 2, 1, 0) == pytest.approx(0.31)
    assert constraint.constraint_centre(tables, item, "setup", "fall", 0, 2, 1) == pytest.approx(0.221)
    assert constraint.constraint_centre(tables, item, "hold", "fall", 1, 1, 1) == \
        pytest.approx(-0.089 - constraint.HOLD_MARGIN)
    width = LATCH.widths[0]
    assert constraint.width_centre(tables, width, "high", 2, 1) == pytest.approx(0.321)
    assert constraint.width_centre(tables, width, "low", 0, 2) == pytest.approx(0.052)
    assert constraint.load_centre(tables, LATCH.load_rule, 1) == pytest.approx(0.0371)


def test_searches_start_from_the_committed_tables():
    tables = committed(CASES / "committed")
    found = sessions(tables=tables)
    session = found["D-GATE.g1"]
    searches = {item.name: item for item in constraint.searches(session, job_of(session, "g1.d0.l2"))}
    assert searches["setup_rise"].centre == pytest.approx(0.202)
    assert searches["hold_rise"].centre == pytest.approx(0.002 - constraint.HOLD_MARGIN)
    for item in searches.values():
        assert item.passes_above and item.resolution == grid.RESOLUTION
        assert item.half_width == pytest.approx(4 * grid.RESOLUTION)
    session = found["GATE.width"]
    searches = {item.name: item for item in constraint.searches(session, job_of(session, "g2.l1"))}
    assert searches["high_1"].centre == searches["high_0"].centre == pytest.approx(0.321)
    assert searches["low_0"].centre == pytest.approx(0.071)
    assert all(item.least == constraint.LEAST_WIDTH for item in searches.values())
    rule = constraint.rule_session(LATCH, TYPICAL, PORTS, tables)
    search, = constraint.searches(rule, rule.jobs[0])
    assert (search.centre, search.passes_above, search.bounded) == (0.0371, False, True)
    assert search.least == pytest.approx(grid.LEAST_LOAD + grid.RULE_RESOLUTION)
    assert search.most == grid.rule_most(1) and search.resolution == grid.RULE_RESOLUTION


def test_missing_library_gives_the_default_centres(tmp_path):
    tables = committed(tmp_path)
    assert tables.constraints == {} and tables.widths == {} and tables.loads == {}
    found = sessions(tables=tables)
    centres = dict(found["D-GATE.g2"].jobs[4].centres)
    assert centres == {"setup_rise": 0.05, "setup_fall": 0.05, "hold_rise": 0.0, "hold_fall": 0.0}
    assert set(dict(found["GATE.width"].jobs[0].centres).values()) == {0.15}
    rule = constraint.rule_session(LATCH, TYPICAL, PORTS, tables)
    assert dict(rule.jobs[0].centres) == {"rule": pytest.approx(0.02)}


@pytest.mark.parametrize("change, message", [
    (("  cell (\"si_dlxtp_1\") {", "  cell (\"si_dlxtp_1\") "), "cannot be read"),
    (("            \"0.1100, 0.1110, 0.1120\", \\\n", ""), "rows of 3"),
    (("\"0.2100, 0.2110, 0.2120\"", "\"0.2100, 0.2110\""), "3 finite values"),
    (("\"0.0500, 0.0510, 0.0520\"", "\"0.0500, wide, 0.0520\""), "not a row of numbers"),
    (("max_capacitance : 0.0371000000", "max_capacitance : \"wide\""), "not a number"),
])
def test_garbled_committed_library_fails(tmp_path, change, message):
    text = CASE_LIB.read_text()
    assert change[0] in text
    (tmp_path / CASE_LIB.name).write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(CharacterizationError, match=message) as raised:
        committed(tmp_path)
    assert str(tmp_path / CASE_LIB.name) in str(raised.value)


def test_committed_tables_of_another_corner_fail():
    with pytest.raises(CharacterizationError, match="ss_100C_1v60"):
        sessions(TYPICAL, committed(corner=SLOW))


# -----------------------------------------------------------------------------
# Searches on a modelled latch
# -----------------------------------------------------------------------------

class ModelLatch:
    """Printed values of a latch with set limits (ns, pF), read from the segments of each step."""

    LONG = 0.2

    def __init__(self, monkeypatch, limits, load_limit=1.0):
        self.limits, self.load_limit = limits, load_limit
        self.steps = []
        original = constraint.layout

        def recording(*args, **kwargs):
            self.segments, self.load = original(*args, **kwargs)
            return self.segments, self.load

        monkeypatch.setattr(constraint, "layout", recording)

    def passes(self, segment):
        kind, marks = segment.name.partition("_")[0], segment.marks
        measured = {"long": 0.0, "longlow": 0.0, "setup": marks.get("gate", 0) - marks["data"],
                    "hold": marks["data"] - marks.get("gate", 0),
                    "high": marks.get("fall", 0) - marks.get("rise", 0),
                    "low": marks.get("rise", 0) - marks.get("fall", 0)}[kind]
        limit = self.limits.get(segment.name, 0.0)
        return measured >= limit - 1e-9 and self.load <= self.load_limit

    def __call__(self, commands, points, intervals):
        self.steps.append([segment.name for segment in self.segments])
        printed = {}
        point = points[0][1]
        for segment in self.segments:
            kind = segment.name.partition("_")[0]
            old, new = segment.old * SUPPLY, (1 - segment.old) * SUPPLY
            passed = self.passes(segment)
            moved = passed if kind in ("long", "setup", "high") else not passed
            # a low pulse that fails lets Q follow D before GATE rises
            missed = -0.05 if kind == "low" else segment.end - segment.marks["data"]
            values = {"start": old, "before": old,
                      "delay": (self.LONG if passed else missed) * 1e-9,
                      "excursion": old if passed else new,
                      "end": new if moved or kind in ("low", "longlow") else old}
            for quantity in constraint.quantities(segment):
                printed[(f"{segment.name}.{quantity}", point)] = values[quantity]
        assert set(printed) == set(points)
        for (arc, _), value in printed.items():
            low, high = intervals[arc]
            assert low < value < high, arc
        return printed


def test_searches_find_the_limits_of_a_modelled_latch(monkeypatch):
    limits = {"setup_rise": 0.0123, "setup_fall": 0.0871, "hold_rise": -0.0456, "hold_fall": 0.0205}
    model = ModelLatch(monkeypatch, limits)
    session = sessions()["D-GATE.g0"]
    job = job_of(session, "g0.d1.l2")
    found = constraint.search_point(session, job, model)
    assert model.steps[0][:2] == ["long_rise", "long_fall"]
    assert all(not name.startswith("long") for names in model.steps[1:] for name in names)
    entries = {(entry["kind"], entry["edge"]): entry for entry in constraint.entries(session, job, found)}
    for search in found:
        kind, _, edge = search.name.partition("_")
        assert search.result - grid.RESOLUTION < limits[search.name] <= search.result + 1e-9
        entry = entries[(f"{kind}_falling", edge)]
        margin = constraint.HOLD_MARGIN if kind == "hold" else 0.0
        assert entry["value"] == pytest.approx(search.result + margin, abs=1e-9)
        assert (entry["g"], entry["d"], entry["l"], entry["steps"]) == (0, 1, 2, search.steps)
    assert entries[("hold_falling", "rise")]["value"] == pytest.approx(-0.043, abs=1e-9)


def test_searches_from_their_committed_values_find_them_again(monkeypatch):
    limits = {"setup_rise": 0.1234, "setup_fall": -0.0171, "hold_rise": -0.0456, "hold_fall": 0.3205}
    session = sessions()["D-GATE.g1"]
    job = job_of(session, "g1.d2.l0")
    first = constraint.entries(session, job, constraint.search_point(session, job, ModelLatch(monkeypatch, limits)))
    tables = {(entry["pin"], entry["related"], entry["output"], entry["kind"], entry["edge"]):
              [[[entry["value"]] * 3] * 3] * 3 for entry in first}
    again = constraint.sessions(LATCH, TYPICAL, PORTS, LOADS, replace(committed(), constraints=tables))[1]
    job = job_of(again, "g1.d2.l0")
    second = constraint.entries(again, job, constraint.search_point(again, job, ModelLatch(monkeypatch, limits)))
    assert [entry["value"] for entry in second] == [entry["value"] for entry in first]
    assert all(entry["steps"] == 5 for entry in second)


def test_width_searches_of_a_modelled_latch(monkeypatch):
    limits = {"high_1": 0.1234, "high_0": 0.1456, "low_1": 0.0321, "low_0": 0.0654}
    session = sessions()["GATE.width"]
    job = job_of(session, "g1.l0")
    model = ModelLatch(monkeypatch, limits)
    found = {search.name: search for search in constraint.search_point(session, job, model)}
    assert model.steps[0][:2] == ["longlow_1", "longlow_0"]
    assert all(not name.startswith("long") for names in model.steps[1:] for name in names)
    for name in limits:
        assert found[name].result - grid.RESOLUTION < limits[name] <= found[name].result + 1e-9


def test_low_pulse_that_passes_at_every_width_stops_the_search(monkeypatch):
    limits = {"high_1": 0.1234, "high_0": 0.1456, "low_1": 0.0321, "low_0": -1.0}
    session = sessions()["GATE.width"]
    job = job_of(session, "g1.l0")
    with pytest.raises(CharacterizationError, match="low_0"):
        constraint.search_point(session, job, ModelLatch(monkeypatch, limits))


def test_load_just_over_the_rule_fails(monkeypatch):
    limit = 0.0371
    model = ModelLatch(monkeypatch, {"high_1": 0.0, "high_0": 0.0}, load_limit=limit)
    session = constraint.rule_session(LATCH, TYPICAL, PORTS, committed(CASES / "committed"))
    job = session.jobs[0]
    search, = constraint.search_point(session, job, model)
    assert search.result <= limit < search.result + grid.RULE_RESOLUTION
    assert (pytest.approx(search.result + grid.RULE_RESOLUTION), False) in search.history

    over = limit + grid.RULE_RESOLUTION
    segments, load = constraint.layout(session, job, {"rule": over})
    points, intervals = constraint.points_and_intervals(session, job, segments)
    printed = model(None, points, intervals)
    assert constraint.outcomes(session, job, segments, printed, {}) == {"rule": False}
    entry, = constraint.entries(session, job, [search])
    assert entry["limit"] == pytest.approx(search.result) and entry["most"] == 0.15


# -----------------------------------------------------------------------------
# Sessions in ngspice
# -----------------------------------------------------------------------------

def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} not found: run make views and "
                    "signoff extract signoff/sidelatch.toml si_dlxtp_1", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found", pytrace=False)
    return EXTRACTED


def test_one_point_of_each_search_in_ngspice(tmp_path):
    found = sessions(netlist=extracted())
    edges, widths = found["D-GATE.g0"], found["GATE.width"]
    session = replace(edges, group="one-point", jobs=(edges.jobs[0], widths.jobs[0]))
    fragment = session.run(tmp_path)

    values = {(entry["kind"], entry["edge"]): entry["value"] for entry in fragment["constraint_points"]}
    assert set(values) == {(kind, edge) for kind in ("setup_falling", "hold_falling") for edge in ("rise", "fall")}
    assert all(-0.3 < value < 0.3 for value in values.values())
    widths = {(entry["kind"], entry["stored"]): entry["value"] for entry in fragment["width_points"]}
    assert 0.02 < widths[("high", 1)] < 0.5 and 0.02 < widths[("high", 0)] < 0.5
    assert len(widths) == 4

    for record in json.loads((tmp_path / "searches.json").read_text()):
        history = {round(value, 9): passed for value, passed in record["history"]}
        result = round(record["result"], 9)
        assert history[result] is True, record["search"]
        assert history[round(record["result"] - grid.RESOLUTION, 9)] is False, record["search"]


def test_step_without_tagged_lines_stops_the_session(tmp_path, monkeypatch):
    session = sessions(netlist=extracted())["GATE.width"]
    session = replace(session, jobs=session.jobs[:1])
    original = constraint.step_lines
    calls = []

    def broken(*args):
        lines = original(*args)
        calls.append(len(lines))
        return [line for line in lines if not line.startswith("echo")] if len(calls) == 2 else lines

    monkeypatch.setattr(constraint, "step_lines", broken)
    with pytest.raises(CharacterizationError, match=r"si_dlxtp_1 tt_025C_1v80 GATE\.width step 2 at g0\.l0"):
        session.run(tmp_path)
    assert (tmp_path / "output.txt").is_file()
