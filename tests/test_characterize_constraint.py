# =============================================================================
# test_characterize_constraint.py    setup, hold, widths and load rule searches
# =============================================================================

import json
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from sidelatch import corners, ngspice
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


def kind_of(session):
    return session.group.partition(".")[2].rstrip("0123456789")


def session_of(kind, point, found=None):
    """The session of a kind (setup, hold or width) that holds a point, and the point's job;
    a point given as a number is the job of that place among all jobs of the kind."""
    found = sessions() if found is None else found
    pairs = [(session, job) for session in found.values() if kind_of(session) == kind for job in session.jobs]
    if isinstance(point, int):
        return pairs[point]
    for session, job in pairs:
        if job.point == point:
            return session, job
    raise KeyError(f"no {kind} session holds {point}")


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
def test_q_a_tenth_of_supply_off_its_rail_during_a_hold_passes_and_just_past_fails(old):
    limit = 0.9 * SUPPLY if old else 0.1 * SUPPLY
    past = limit - 1e-6 if old else limit + 1e-6
    assert constraint.hold_passes(limit, old * SUPPLY, old, SUPPLY)
    assert not constraint.hold_passes(past, old * SUPPLY, old, SUPPLY)
    half = grid.DELAY_THRESHOLD * SUPPLY
    assert not constraint.hold_passes(half - 1e-6 if old == 0 else half + 1e-6, old * SUPPLY, old, SUPPLY)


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


# -----------------------------------------------------------------------------
# Deck and step commands
# -----------------------------------------------------------------------------

def test_deck_holds_one_instance_in_port_order():
    deck = sessions()["D-GATE.setup0"].deck
    lines = deck.splitlines()
    assert lines[0] == "* si_dlxtp_1 D-GATE.setup0 constraint session at tt_025C_1v80"
    assert lines[1] == lines[3] == "* " + "=" * 77
    assert "xsi_dlxtp_1 d gate 0 0 vdd vdd q si_dlxtp_1" in lines
    assert f".include {PORTS.resolve()}" in lines
    assert ".control" not in deck and lines[-1] == ".end"


@pytest.mark.parametrize("offset", [0.03, -0.04])
@pytest.mark.parametrize("point", [0, -1, 13])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_and_hold_edges_lie_at_the_offset(offset, point, kind):
    session, job = session_of(kind, point)
    values = {name: offset for name, _ in job.centres}
    long_edges = LONG_EDGES if kind == "setup" else ()
    segments, lines = step(session, job, values, long_edges)
    assert [segment.name for segment in segments] == [*long_edges, f"{kind}_rise", f"{kind}_fall"]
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


@pytest.mark.parametrize("kind, values", [("setup", {"setup_rise": 0.2, "setup_fall": -0.1}),
                                           ("hold", {"hold_rise": 0.05, "hold_fall": -0.3})])
def test_measures_use_the_edges_of_their_segment(kind, values):
    session, job = session_of(kind, -2)
    segments, lines = step(session, job, values, LONG_EDGES if kind == "setup" else ())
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
            # Q is watched from before D or GATE moves to the end of the segment
            (gate_time, _), = inside(gate, segment)
            excursion = next(line for line in lines if line.startswith(f"meas tran {segment.name}_excursion"))
            assert excursion.split()[3] == ("max" if segment.old == 0 else "min")
            begin, until = times_in(excursion, "from") + times_in(excursion, "to")
            assert (begin, until) == pytest.approx([segment.first, segment.end], abs=1e-6)
            spans = [grid.ramp_time(job.data_slew), grid.ramp_time(job.gate_slew)]
            assert begin <= min(data_time - spans[0] / 2, gate_time - spans[1] / 2) + 1e-6
        end = next(line for line in lines if line.startswith(f"meas tran {segment.name}_end"))
        assert times_in(end, "at") == pytest.approx([segment.end])
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2]) * 1e9
    assert stop > segments[-1].end


@pytest.mark.parametrize("g, width", [(0, 0.3), (1, 0.2), (-1, 0.2), (-1, 0.001), (1, "ramp")])
def test_width_pulses_cross_half_supply_the_width_apart(g, width):
    slews = grid.AXES["width"][0]
    session, job = session_of("width", f"g{range(len(slews))[g]}.l1")
    width = grid.ramp_time(slews[g]) if width == "ramp" else width
    values = {name: width for name, _ in job.centres}
    segments, lines = step(session, job, values)
    sources = waveforms(lines)
    gate = crossings(sources["gate"], 0.5 * SUPPLY)
    data = crossings(sources["d"], 0.5 * SUPPLY)
    span = grid.ramp_time(slews[g])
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
    for kind, names in (("setup", LONG_EDGES), ("hold", ()), ("width", LONG_LOWS)):
        session, job = session_of(kind, -1)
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
    found = sessions(SLOW)
    small = session_of("setup", "g0.d0.l0", found)[1]
    large = session_of("setup", f"g0.d0.l{len(grid.AXES['setup'][2]) - 1}", found)[1]
    assert constraint.settle(large.load, 1) > constraint.settle(small.load, 1)
    # Q settles within 0.5% of its rail in 1.3 ns after D at 37 fF and ss_100C_1v60
    assert constraint.settle(0.0371, 1) > 1.3


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

def last(kind):
    """Indices of the last point of a kind's tables."""
    return tuple(count - 1 for count in grid.table_shape(kind))


def test_committed_tables_read_by_position():
    # the case holds base + 0.1 g + 0.01 d + 0.001 l, and base + 0.01 g + 0.001 l for a width
    tables = committed(CASES / "committed")
    item = LATCH.constraints[0]
    g, d, l = last("setup")
    assert constraint.constraint_centre(tables, item, "setup", "rise", g, 1, 0) == \
        (pytest.approx(0.11 + 0.1 * g), True)
    assert constraint.constraint_centre(tables, item, "setup", "fall", 0, d, 1) == \
        (pytest.approx(0.201 + 0.01 * d), True)
    g, d, l = last("hold")
    assert constraint.constraint_centre(tables, item, "hold", "fall", 1, d, l) == \
        (pytest.approx(-0.1 + 0.01 * d + 0.001 * l - constraint.HOLD_MARGIN), True)
    width = LATCH.widths[0]
    g, l = last("width")
    assert constraint.width_centre(tables, width, "high", g, 1) == (pytest.approx(0.301 + 0.01 * g), True)
    assert constraint.width_centre(tables, width, "low", 0, l) == (pytest.approx(0.05 + 0.001 * l), True)
    assert constraint.load_centre(tables, LATCH.load_rule, 1) == pytest.approx(0.0371)


def test_searches_start_from_the_committed_tables():
    tables = committed(CASES / "committed")
    found = sessions(tables=tables)
    for kind, base in (("setup", 0.1), ("hold", -0.1)):
        session, job = session_of(kind, "g1.d0.l1", found)
        searches = {item.name: item for item in constraint.searches(session, job)}
        margin = constraint.HOLD_MARGIN if kind == "hold" else 0.0
        assert searches[f"{kind}_rise"].centre == pytest.approx(base + 0.101 - margin)
        assert set(searches) == {f"{kind}_rise", f"{kind}_fall"}
        for item in searches.values():
            assert item.passes_above and item.resolution == grid.RESOLUTION and item.confirm
            assert item.half_width == pytest.approx(4 * grid.RESOLUTION)
    session, job = session_of("width", "g1.l1", found)
    searches = {item.name: item for item in constraint.searches(session, job)}
    assert set(searches) == {"high", "low"}
    assert searches["high"].centre == pytest.approx(0.311) and searches["low"].centre == pytest.approx(0.061)
    assert all(item.least == constraint.LEAST_WIDTH and item.confirm for item in searches.values())
    rule = constraint.rule_session(LATCH, TYPICAL, PORTS, tables)
    search, = constraint.searches(rule, rule.jobs[0])
    assert (search.centre, search.passes_above, search.bounded, search.confirm) == (0.0371, False, True, False)
    assert search.least == pytest.approx(grid.LEAST_LOAD + grid.RULE_RESOLUTION)
    assert search.most == grid.rule_most(1) and search.resolution == grid.RULE_RESOLUTION


def test_missing_library_gives_the_default_centres(tmp_path):
    tables = committed(tmp_path)
    assert tables.constraints == {} and tables.widths == {} and tables.loads == {}
    found = sessions(tables=tables)
    assert dict(session_of("setup", -1, found)[1].centres) == {"setup_rise": 0.05, "setup_fall": 0.05}
    assert dict(session_of("hold", 4, found)[1].centres) == {"hold_rise": 0.0, "hold_fall": 0.0}
    assert set(dict(session_of("width", 0, found)[1].centres).values()) == {0.15}
    assert all(job.committed == () for session in found.values() for job in session.jobs)
    rule = constraint.rule_session(LATCH, TYPICAL, PORTS, tables)
    assert dict(rule.jobs[0].centres) == {"rule": pytest.approx(0.02)}


def test_sessions_hold_every_point_once_in_order():
    found = sessions()
    assert list(found) == constraint.group_names(LATCH)
    for kind in ("setup", "hold", "width"):
        points = [job.point for session in found.values() if kind_of(session) == kind for job in session.jobs]
        shape = grid.table_shape(kind)
        assert len(points) == len(set(points)) == math.prod(shape)
        assert points[0] == ("g0.d0.l0" if kind != "width" else "g0.l0")
        assert all(len(session.jobs) <= constraint.SESSION_POINTS for session in found.values())
        sizes = [len(session.jobs) for session in found.values() if kind_of(session) == kind]
        assert max(sizes) - min(sizes) <= 1


LOAD_COUNT = len(grid.AXES["setup"][2])


def case_row(first, count=LOAD_COUNT):
    """A row of the committed case from its first value."""
    return ", ".join(f"{first + 0.001 * l:.4f}" for l in range(count))


@pytest.mark.parametrize("change, message", [
    (("  cell (\"si_dlxtp_1\") {", "  cell (\"si_dlxtp_1\") "), "cannot be read"),
    ((f"            \"{case_row(0.11)}\", \\\n", ""), f"rows of {LOAD_COUNT} values"),
    ((f"\"{case_row(0.21)}\"", f"\"{case_row(0.21, LOAD_COUNT - 1)}\""), f"does not hold {LOAD_COUNT} values"),
    ((f"\"{case_row(0.05, len(grid.AXES['width'][2]))}\"", "\"0.0500, wide\""), "not a row of numbers"),
    (("index_2 ( \\\n            \"0.0100000", "index_2 ( \\\n            \"wide"), "index_2 row .* not a row"),
    (("            \"0.0100000, ", "            \"nan, "), "not finite"),
    (("max_capacitance : 0.0371000000", "max_capacitance : \"wide\""), "not a number"),
])
def test_garbled_committed_library_fails(tmp_path, change, message):
    text = CASE_LIB.read_text()
    assert change[0] in text
    (tmp_path / CASE_LIB.name).write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(CharacterizationError, match=message) as raised:
        committed(tmp_path)
    assert str(tmp_path / CASE_LIB.name) in str(raised.value)


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_committed_tables_on_other_slews_are_not_confirmed(tmp_path, index):
    text = CASE_LIB.read_text()
    old = f"{index} ( \\\n            \"0.0100000, "
    assert text.count(old) == (6 if index == "index_1" else 4)
    (tmp_path / CASE_LIB.name).write_text(text.replace(old, f"{index} ( \\\n            \"0.0200000, "))
    tables = committed(tmp_path)
    assert tables.constraints == {}
    assert set(tables.widths) == ({("GATE", "Q", "high"), ("GATE", "Q", "low")} if index == "index_2" else set())
    found = sessions(tables=tables)
    assert all(job.committed == () for session in found.values() if kind_of(session) != "width"
               for job in session.jobs)


def test_committed_tables_with_another_count_of_loads_are_not_confirmed(tmp_path):
    text = CASE_LIB.read_text()
    for axis in {", ".join(f"{load:.7f}" for load in grid.table_axes(kind, LOADS)[2]) for kind in ("setup", "hold")}:
        assert text.count(f"\"{axis}\"") >= 2
        text = text.replace(f"\"{axis}\"", f"\"{axis}, 0.0500000\"")
    (tmp_path / CASE_LIB.name).write_text(text)
    assert committed(tmp_path).constraints == {}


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


@pytest.mark.parametrize("kind, long_edges", [("setup", LONG_EDGES), ("hold", ())])
def test_searches_find_the_limits_of_a_modelled_latch(monkeypatch, kind, long_edges):
    limits = {"setup_rise": 0.0123, "setup_fall": 0.0871, "hold_rise": -0.0456, "hold_fall": 0.0205}
    model = ModelLatch(monkeypatch, limits)
    session, job = session_of(kind, "g0.d1.l1")
    found = constraint.search_point(session, job, model)
    assert model.steps[0][:2] == list(long_edges) or not long_edges
    assert all(not name.startswith("long") for names in model.steps[len(long_edges) and 1:] for name in names)
    entries = {(entry["kind"], entry["edge"]): entry for entry in constraint.entries(session, job, found)}
    assert len(found) == len(entries) == 2
    for search in found:
        kind, _, edge = search.name.partition("_")
        assert search.result - grid.RESOLUTION < limits[search.name] <= search.result + 1e-9
        entry = entries[(f"{kind}_falling", edge)]
        margin = constraint.HOLD_MARGIN if kind == "hold" else 0.0
        assert entry["value"] == pytest.approx(search.result + margin, abs=1e-9)
        assert (entry["g"], entry["d"], entry["l"], entry["steps"]) == (0, 1, 1, search.steps)
    if kind == "hold":
        assert entries[("hold_falling", "rise")]["value"] == pytest.approx(-0.043, abs=1e-9)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_searches_from_their_committed_values_find_them_again(monkeypatch, kind):
    limits = {"setup_rise": 0.1234, "setup_fall": -0.0171, "hold_rise": -0.0456, "hold_fall": 0.3205}
    session, job = session_of(kind, "g1.d1.l0")
    first = constraint.entries(session, job, constraint.search_point(session, job, ModelLatch(monkeypatch, limits)))
    shape = grid.table_shape(kind)
    tables = {(entry["pin"], entry["related"], entry["output"], entry["kind"], entry["edge"]):
              [[[entry["value"]] * shape[2]] * shape[1]] * shape[0] for entry in first}
    found = {item.group: item for item in constraint.sessions(LATCH, TYPICAL, PORTS, LOADS,
                                                              replace(committed(), constraints=tables))}
    again, job = session_of(kind, "g1.d1.l0", found)
    assert set(job.committed) == {f"{kind}_rise", f"{kind}_fall"}
    second = constraint.entries(again, job, constraint.search_point(again, job, ModelLatch(monkeypatch, limits)))
    assert [entry["value"] for entry in second] == [entry["value"] for entry in first]
    # each committed limit is confirmed in two transients: at the limit and 1 ps short
    assert all(entry["steps"] == 2 for entry in second)


def recording(model):
    """A simulator that keeps the commands of each transient by the segments it holds."""
    sent = {}

    def simulate(commands, points, intervals):
        printed = model(commands, points, intervals)
        names = tuple(segment.name for segment in model.segments)
        values = tuple(sorted({line for line in commands if line.startswith("alter @v")}))
        sent.setdefault((names, values), commands)
        return printed

    return simulate, sent


@pytest.mark.parametrize("kind", ["setup", "hold", "width"])
def test_confirmation_repeats_the_transients_that_found_the_limit(monkeypatch, kind):
    limits = {"setup_rise": 0.1234, "setup_fall": -0.0171, "hold_rise": -0.0456, "hold_fall": 0.3205,
              "high_1": 0.1234, "high_0": 0.1456, "low_1": 0.0321, "low_0": 0.0654}
    point = "g1.l0" if kind == "width" else "g1.d1.l0"
    session, job = session_of(kind, point)
    model = ModelLatch(monkeypatch, limits)
    simulate, first = recording(model)
    found = constraint.search_point(session, job, simulate)
    # one search value a transient, the long-offset references apart
    assert all(len({name.rstrip("_01") for name in names}) == 1 for names, _ in first if "long" not in names[0])
    confirmed = replace(job, centres=tuple((item.name, item.result) for item in found),
                        committed=tuple(item.name for item in found))
    simulate, again = recording(model)
    second = constraint.search_point(session, confirmed, simulate)
    assert [item.result for item in second] == [item.result for item in found]
    assert all(item.steps == 2 for item in second)
    assert set(again) <= set(first)
    assert all(again[key] == first[key] for key in again)


def test_points_of_one_d_slew_and_load_share_their_long_offset_delays(monkeypatch):
    limits = {"setup_rise": 0.1234, "setup_fall": -0.0171}
    found = sessions()
    model = ModelLatch(monkeypatch, limits)
    known = {}
    for g in (0, 1):
        session, job = session_of("setup", f"g{g}.d1.l0", found)
        constraint.search_point(session, job, model, known)
    session, job = session_of("setup", "g0.d2.l0", found)
    constraint.search_point(session, job, model, known)
    longs = [names for names in model.steps if names[0].startswith("long")]
    assert longs == [["long_rise", "long_fall"]] * 2
    assert len(known) == 2


def test_width_points_of_other_gate_slews_keep_their_own_delays(monkeypatch):
    model = ModelLatch(monkeypatch, {"high_1": 0.1234, "high_0": 0.1456, "low_1": 0.0321, "low_0": 0.0654})
    known = {}
    for g in (0, 1):
        session, job = session_of("width", f"g{g}.l0")
        constraint.search_point(session, job, model, known)
    assert [names for names in model.steps if names[0].startswith("long")] == [["longlow_1", "longlow_0"]] * 2


def test_setup_points_run_with_the_gate_slew_innermost():
    jobs = [job for session in sessions().values() if kind_of(session) == "setup" for job in session.jobs]
    related = len(grid.AXES["setup"][0])
    assert [job.point for job in jobs[:related + 1]] == [f"g{g}.d0.l0" for g in range(related)] + ["g0.d0.l1"]


def test_moved_limit_is_searched_again(monkeypatch):
    limits = {"hold_rise": -0.0456, "hold_fall": 0.3205}
    session, job = session_of("hold", "g1.d1.l0")
    first = constraint.entries(session, job, constraint.search_point(session, job, ModelLatch(monkeypatch, limits)))
    shape = grid.table_shape("hold")
    tables = {(entry["pin"], entry["related"], entry["output"], entry["kind"], entry["edge"]):
              [[[entry["value"]] * shape[2]] * shape[1]] * shape[0] for entry in first}
    found = {item.group: item for item in constraint.sessions(LATCH, TYPICAL, PORTS, LOADS,
                                                              replace(committed(), constraints=tables))}
    again, job = session_of("hold", "g1.d1.l0", found)
    moved = {"hold_rise": -0.0406, "hold_fall": 0.3305}
    second = constraint.entries(again, job, constraint.search_point(again, job, ModelLatch(monkeypatch, moved)))
    values = {entry["edge"]: entry["value"] for entry in second}
    assert values == {"rise": pytest.approx(-0.040 + constraint.HOLD_MARGIN), "fall": pytest.approx(0.331 + constraint.HOLD_MARGIN)}
    assert all(entry["steps"] > 2 for entry in second)


@pytest.mark.parametrize("high, low", [((0.1234, 0.1456), (0.0321, 0.0654)), ((0.1456, 0.1234), (0.0654, 0.0321))])
def test_width_searches_of_a_modelled_latch_store_both_values(monkeypatch, high, low):
    """The least width that stores both values is the larger of the two limits, in either order."""
    limits = {"high_1": high[0], "high_0": high[1], "low_1": low[0], "low_0": low[1]}
    session, job = session_of("width", "g1.l0")
    model = ModelLatch(monkeypatch, limits)
    found = {search.name: search for search in constraint.search_point(session, job, model)}
    assert set(found) == {"high", "low"}
    assert model.steps[:3] == [["longlow_1", "longlow_0"], ["high_1", "high_0"], ["low_1", "low_0"]]
    assert all(not name.startswith("long") for names in model.steps[1:] for name in names)
    for name, pair in (("high", high), ("low", low)):
        assert found[name].result - grid.RESOLUTION < max(pair) <= found[name].result + 1e-9
    entries = {entry["kind"]: entry for entry in constraint.entries(session, job, list(found.values()))}
    assert entries["high"]["value"] == pytest.approx(found["high"].result) and "stored" not in entries["high"]


def stopping(model, calls):
    """A simulator that stops the transient of the listed calls, else the modelled latch."""
    count = []

    def simulate(commands, points, intervals):
        count.append(commands)
        if len(count) in calls:
            raise ngspice.TimestepError("step: ngspice stopped the transient: Timestep too small")
        return model(commands, points, intervals)

    return simulate, count


def test_step_stopped_by_ngspice_runs_again_a_femtosecond_later(monkeypatch):
    limits = {"high_1": 0.1234, "high_0": 0.1456, "low_1": 0.0321, "low_0": 0.0654}
    session, job = session_of("width", "g1.l0")
    simulate, sent = stopping(ModelLatch(monkeypatch, limits), {1})
    found = {search.name: search.result for search in constraint.search_point(session, job, simulate)}
    assert found == {"high": pytest.approx(0.146), "low": pytest.approx(0.066)}
    first, again = waveforms(sent[0]), waveforms(sent[1])
    assert again["gate"][0] == first["gate"][0]
    assert [moment for moment, _ in again["gate"][1:]] == \
        pytest.approx([moment + constraint.NUDGE for moment, _ in first["gate"][1:]], abs=1e-9)
    assert all(later - earlier == pytest.approx(constraint.NUDGE, abs=1e-9)
               for earlier, later in zip(times_in(" ".join(sent[0]), "at"), times_in(" ".join(sent[1]), "at")))


def test_step_stopped_twice_stops_the_search(monkeypatch):
    session, job = session_of("hold", "g1.d1.l0")
    simulate, _ = stopping(ModelLatch(monkeypatch, {"hold_rise": -0.0456, "hold_fall": 0.3205}), {1, 2})
    with pytest.raises(ngspice.TimestepError, match="Timestep too small"):
        constraint.search_point(session, job, simulate)


def test_low_pulse_that_passes_at_every_width_stops_the_search(monkeypatch):
    limits = {"high_1": 0.1234, "high_0": 0.1456, "low_1": -1.0, "low_0": -1.0}
    session, job = session_of("width", "g1.l0")
    with pytest.raises(CharacterizationError, match="search low passes at its least value"):
        constraint.search_point(session, job, ModelLatch(monkeypatch, limits))


class UnsettledLatch(ModelLatch):
    """ModelLatch whose reference segments end with Q at a set level after crossing 50%."""

    def __init__(self, monkeypatch, limits, reference, level):
        super().__init__(monkeypatch, limits)
        self.reference, self.level = reference, level

    def __call__(self, commands, points, intervals):
        printed = super().__call__(commands, points, intervals)
        point = points[0][1]
        for segment in self.segments:
            if segment.name == self.reference:
                printed[(f"{segment.name}.end", point)] = self.level
        return printed


@pytest.mark.parametrize("kind, point, reference, rail", [
    ("setup", "g0.d1.l1", "long_rise", 1), ("setup", "g0.d1.l1", "long_fall", 0),
    ("width", "g1.l0", "longlow_1", 1), ("width", "g1.l0", "longlow_0", 0)])
def test_reference_q_just_short_of_its_rail_stops_the_search(monkeypatch, kind, point, reference, rail):
    limits = {"setup_rise": 0.0123, "setup_fall": 0.0871, "high_1": 0.1234, "high_0": 0.1456,
              "low_1": 0.0321, "low_0": 0.0654}
    limit = (1 - constraint.FINAL_SHARE) * SUPPLY if rail else constraint.FINAL_SHARE * SUPPLY
    session, job = session_of(kind, point)
    found = constraint.search_point(session, job, UnsettledLatch(monkeypatch, limits, reference, limit))
    assert len(found) == 2

    past = limit - 1e-6 if rail else limit + 1e-6
    with pytest.raises(CharacterizationError, match=r"Q did not follow .* Q ends at"):
        constraint.search_point(session, job, UnsettledLatch(monkeypatch, limits, reference, past))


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
    session = replace(found["D-GATE.setup0"], group="one-point",
                      jobs=tuple(session_of(kind, 0, found)[1] for kind in ("setup", "hold", "width")))
    fragment = session.run(tmp_path)

    values = {(entry["kind"], entry["edge"]): entry["value"] for entry in fragment["constraint_points"]}
    assert set(values) == {(kind, edge) for kind in ("setup_falling", "hold_falling") for edge in ("rise", "fall")}
    assert all(-0.3 < value < 0.3 for value in values.values())
    widths = {entry["kind"]: entry["value"] for entry in fragment["width_points"]}
    assert 0.02 < widths["high"] < 0.5 and 0.02 < widths["low"] < 0.5
    assert len(fragment["width_points"]) == 2

    for record in json.loads((tmp_path / "searches.json").read_text()):
        history = {round(value, 9): passed for value, passed in record["history"]}
        result = round(record["result"], 9)
        assert history[result] is True, record["search"]
        assert history[round(record["result"] - grid.RESOLUTION, 9)] is False, record["search"]


def test_step_without_tagged_lines_stops_the_session(tmp_path, monkeypatch):
    session = sessions(netlist=extracted())["GATE.width0"]
    session = replace(session, jobs=session.jobs[:1])
    original = constraint.step_lines
    calls = []

    def broken(*args):
        lines = original(*args)
        calls.append(len(lines))
        return [line for line in lines if not line.startswith("echo")] if len(calls) == 2 else lines

    monkeypatch.setattr(constraint, "step_lines", broken)
    with pytest.raises(CharacterizationError, match=r"si_dlxtp_1 tt_025C_1v80 GATE\.width0 step 2 at g0\.l0"):
        session.run(tmp_path)
    assert (tmp_path / "output.txt").is_file()
