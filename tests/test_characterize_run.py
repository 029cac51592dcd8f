# =============================================================================
# test_characterize_run.py    parallel sessions, progress and result files
# =============================================================================

import json
import re
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from sidelatch import corners, ngspice
from sidelatch.characterize import __main__ as command
from sidelatch.characterize import cells, constraint, grid, leakage, run
from sidelatch.characterize.session import CharacterizationError, Session

from conftest import extracted_netlist

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases" / "characterize" / "run"
NETLISTS = CASES / "netlists"
TYPICAL  = "tt_025C_1v80"
SLOW     = "ss_100C_1v60"
NAMES    = ["si_clkbuf_4", "si_dlxtp_1"]
PROGRESS = re.compile(r"characterize: (\S+) (\S+) (\S+)  (\d+)/(\d+) sessions  \d+\.\d s( {2}failed)?")

# Groups of each cell: related pins in input order, constraint sessions, then leakage.
LATCH_GROUPS = constraint.group_names(cells.cell("si_dlxtp_1"))
GROUPS = {"si_clkbuf_4": ["A", "leakage"],
          "si_dlxtp_1": ["D", "GATE", *LATCH_GROUPS, "leakage"]}
# The stand-in gives every point of a kind in the first session of that kind.
FIRST  = {kind: next(group for group in LATCH_GROUPS if group.rstrip("0123456789").endswith(f".{kind}"))
          for kind in ("setup", "hold", "width")}
RULE   = "Q.load_rule"
LIMIT  = 0.0371
SESSIONS = 2 * (len(GROUPS["si_clkbuf_4"]) + len(GROUPS["si_dlxtp_1"])) + 1


# -----------------------------------------------------------------------------
# Stand-in groups
# -----------------------------------------------------------------------------

def stand_in_deck(study, points, value="1e-10"):
    lines = ["* stand-in session", "vsupply supply 0 1", "rload supply 0 1k", "", ".control", "op"]
    lines += [f"echo {ngspice.TAG} {study} {arc} {point} ok {value}" for arc, point in points]
    return "\n".join(lines + [".endc", ".end", ""])


def square(value, rows, columns):
    return [[value] * columns for _ in range(rows)]


def arc_entry(cell, arc, value):
    entry = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
             "sense": arc.sense, "when": arc.when}
    for name in run.ARC_TABLES:
        entry[name] = square(value, len(grid.SLEWS), len(cells.table_loads(cell)))
    return entry


def transient_fragment(cell, pin, value=0.1):
    return {
        "arcs": [arc_entry(cell, arc, value) for arc in cell.arcs if arc.related == pin],
        "hidden": [{"pin": entry.pin, "when": entry.when, "rise_energy": [value] * 7, "fall_energy": [value] * 7}
                   for entry in cell.hidden if entry.pin == pin],
        "capacitance": {pin: {"rise": 0.002, "fall": 0.002}} if pin in cell.capacitance else {},
    }


class StandInTransient:
    points = (("delay", "s0.l0"), ("delay", "s6.l6"))

    @staticmethod
    def session(cell, corner, netlist, pin):
        deck = stand_in_deck(cell.name, StandInTransient.points)
        return Session(cell.name, corner.name, pin, deck, StandInTransient.points, {"delay": (0, 1e-8)})

    @staticmethod
    def tables(cell, corner, values, pin):
        return transient_fragment(cell, pin)


def stand_in_leakage_session(cell, corner, netlist):
    points = tuple(("leakage", f"s{index}") for index in range(len(cell.leakage)))
    return Session(cell.name, corner.name, "leakage", stand_in_deck(cell.name, points, "1e-09"), points,
                   {"leakage": (0, 1e-6)})


def stand_in_leakage_tables(cell, corner, values):
    return {"leakage": [{"when": state.when, "power": values[("leakage", f"s{index}")] * corner.supply * 1e9}
                        for index, state in enumerate(cell.leakage)]}


def constraint_points(cell, kind, value=0.05):
    """Every point of a kind's tables: value + 0.01 g + 0.001 d + 0.0001 l."""
    related, constrained, loads = grid.table_shape(kind)
    return [{"kind": f"{kind}_{item.edge}", "pin": item.pin, "related": item.related, "output": item.output,
             "edge": edge, "g": g, "d": d, "l": l, "value": value + 0.01 * g + 0.001 * d + 0.0001 * l, "steps": 6}
            for item in cell.constraints for edge in ("rise", "fall")
            for g in range(related) for d in range(constrained) for l in range(loads)]


def width_points(cell, high=0.12, low=0.08):
    """Every point of the width tables: value + 0.01 l."""
    slews, loads = grid.table_shape("width")
    values = {"high": high, "low": low}
    return [{"kind": kind, "pin": item.pin, "output": item.output, "g": g, "l": l,
             "value": values[kind] + 0.01 * l, "steps": 6}
            for item in cell.widths for kind in ("high", "low") for g in range(slews) for l in range(loads)]


def constraint_fragment(cell, group):
    """Fragment of one constraint session: all points of its kind in the first session of the kind."""
    for kind in ("setup", "hold"):
        if group == FIRST[kind]:
            return {"constraint_points": constraint_points(cell, kind)}
    return {"width_points": width_points(cell)} if group == FIRST["width"] else {}


def rule_fragment(cell, limit=LIMIT):
    return {"load_rule": {"output": "Q", "pin": "GATE", "width": 0.25, "corner": TYPICAL,
                          "limit": limit, "most": grid.rule_most(cell.drive), "steps": 5}}


@dataclass(frozen=True)
class StandInSearch:
    cell:     str
    corner:   str
    group:    str
    fragment: dict = field(compare=False)
    deck:     str = "* stand-in search"

    def run(self, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "output.txt").write_text(f"SLPOINT {self.cell} {self.group} stand-in\n")
        return json.loads(json.dumps(self.fragment))


class StandInConstraint:
    """Constraint searches that give fixed fragments at once."""
    fragments   = {}
    group_names = staticmethod(constraint.group_names)

    @staticmethod
    def committed(cell, corner):
        return None

    @staticmethod
    def sessions(cell, corner, netlist, loads, committed):
        assert loads == grid.loads(cell.drive, LIMIT)
        return [StandInSearch(cell.name, corner.name, group,
                              StandInConstraint.fragments.get(group, constraint_fragment(cell, group)))
                for group in constraint.group_names(cell)]

    @staticmethod
    def rule_session(cell, corner, netlist, committed):
        assert corner.name == TYPICAL
        return StandInSearch(cell.name, corner.name, RULE, StandInConstraint.fragments.get(RULE, rule_fragment(cell)))


@pytest.fixture
def stand_ins(monkeypatch):
    monkeypatch.setattr(run, "transient", StandInTransient)
    monkeypatch.setattr(run, "constraint", StandInConstraint)
    monkeypatch.setattr(StandInConstraint, "fragments", {})
    monkeypatch.setattr(leakage, "session", stand_in_leakage_session)
    monkeypatch.setattr(leakage, "tables", stand_in_leakage_tables)


class Recorder:
    """ngspice.run stand-in that counts overlapping sessions and fails where told."""

    def __init__(self, pause=0.0, failures=None):
        self.pause = pause
        self.failures = failures or {}
        self.lock = threading.Lock()
        self.active = 0
        self.most = 0
        self.calls = []

    def __call__(self, deck, folder, study, points, interval):
        key = tuple(Path(folder).parts[-3:])
        with self.lock:
            self.calls.append(key)
            self.active += 1
            self.most = max(self.most, self.active)
        try:
            time.sleep(self.pause)
            if key in self.failures:
                raise self.failures[key]
            return {point: 1e-9 for point in points}
        finally:
            with self.lock:
                self.active -= 1


def characterize(out, names=NAMES, corner_names=(TYPICAL, SLOW), netlists=NETLISTS, jobs=None):
    return run.characterize(names, list(corner_names), netlists, out, jobs)


def progress_lines(text):
    return [line for line in text.splitlines() if line.startswith("characterize:")]


# -----------------------------------------------------------------------------
# Sessions and progress
# -----------------------------------------------------------------------------

def test_every_group_of_every_cell_and_corner_is_planned(stand_ins, tmp_path):
    described = [cells.cell(name) for name in NAMES]
    typical = [corners.corner(TYPICAL)]
    jobs = run.plan(described, typical, NETLISTS, tmp_path, loaded=False)
    assert [(job.cell.name, job.group) for job in jobs] == [
        ("si_clkbuf_4", "A"), ("si_clkbuf_4", "leakage"), ("si_dlxtp_1", "leakage")]
    rules = run.rule_jobs(described, NETLISTS, tmp_path)
    assert [(job.cell.name, job.corner.name, job.group, job.rule) for job in rules] == [
        ("si_dlxtp_1", TYPICAL, RULE, True)]

    latch = run.replace(cells.cell("si_dlxtp_1"), table_loads=grid.loads(1, LIMIT))
    waiting = run.plan([latch], typical, NETLISTS, tmp_path, loaded=True)
    assert [job.group for job in waiting] == GROUPS["si_dlxtp_1"][:-1]
    assert waiting[1].folder == tmp_path / TYPICAL / "si_dlxtp_1" / "GATE"


def test_groups_of_a_load_rule_cell_wait_for_its_loads(stand_ins, tmp_path):
    with pytest.raises(CharacterizationError, match="si_dlxtp_1: the loads of Q wait for its load rule"):
        run.plan([cells.cell("si_dlxtp_1")], [corners.corner(TYPICAL)], NETLISTS, tmp_path, loaded=True)


@pytest.mark.parametrize("jobs", [1, 3])
def test_sessions_run_in_parallel_up_to_the_job_count(stand_ins, monkeypatch, tmp_path, jobs):
    recorder = Recorder(pause=0.2)
    monkeypatch.setattr(ngspice, "run", recorder)
    characterize(tmp_path, jobs=jobs)
    assert len(recorder.calls) == 10
    assert recorder.most == jobs


def test_job_count_defaults_to_the_usable_cores(stand_ins, monkeypatch, tmp_path):
    recorder = Recorder(pause=0.2)
    monkeypatch.setattr(ngspice, "run", recorder)
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1})
    characterize(tmp_path)
    assert recorder.most == 2


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_job_count_below_one_or_fractional_raises(stand_ins, tmp_path, jobs):
    with pytest.raises(CharacterizationError, match="jobs"):
        characterize(tmp_path, jobs=jobs)


def test_each_session_prints_one_progress_line(stand_ins, capsys, tmp_path):
    characterize(tmp_path, jobs=4)
    lines = progress_lines(capsys.readouterr().out)
    matches = [PROGRESS.fullmatch(line) for line in lines]
    assert all(matches), lines
    assert [int(match.group(4)) for match in matches] == list(range(1, SESSIONS + 1))
    assert {match.group(5) for match in matches} == {str(SESSIONS)}
    ended = sorted((match.group(1), match.group(2), match.group(3)) for match in matches)
    assert ended == sorted([(cell, corner, group) for cell in NAMES for corner in (TYPICAL, SLOW)
                            for group in GROUPS[cell]] + [("si_dlxtp_1", TYPICAL, RULE)])


def test_sessions_run_in_their_own_folders(stand_ins, tmp_path):
    characterize(tmp_path, jobs=4)
    for cell in NAMES:
        for group in GROUPS[cell]:
            folder = tmp_path / SLOW / cell / group
            assert "SLPOINT" in (folder / "output.txt").read_text()


# -----------------------------------------------------------------------------
# Result files
# -----------------------------------------------------------------------------

def test_result_holds_the_fixed_keys_and_the_fragments(stand_ins, tmp_path):
    written = characterize(tmp_path, jobs=4)
    expected = [tmp_path / corner / f"{cell}.json" for cell in NAMES for corner in (TYPICAL, SLOW)]
    assert sorted(written) == sorted(expected)

    result = json.loads((tmp_path / SLOW / "si_dlxtp_1.json").read_text())
    assert list(result)[:8] == ["cell", "corner", "process", "vdd", "temperature", "netlist", "slews", "loads"]
    assert (result["cell"], result["corner"], result["process"]) == ("si_dlxtp_1", SLOW, "ss")
    assert (result["vdd"], result["temperature"]) == (1.6, 100.0)
    assert result["netlist"] == "tests/cases/characterize/run/netlists/si_dlxtp_1.spice"
    assert result["slews"] == list(grid.SLEWS)
    assert result["loads"] == list(grid.loads(1, LIMIT))
    assert result["max_capacitance"] == {"Q": LIMIT}
    assert result["load_rule"] == {key: value for key, value in rule_fragment(cells.cell("si_dlxtp_1"))["load_rule"].items()
                                   if key != "steps"}
    for kind in ("setup", "hold"):
        related, constrained, loads = grid.table_axes(kind, grid.loads(1, LIMIT))
        assert result["constraint_axes"][kind] == {"related_slews": list(related),
                                                   "constrained_slews": list(constrained), "loads": list(loads)}
    assert result["constraint_axes"]["hold"]["loads"][-1] == LIMIT
    assert result["width_axes"] == {"related_slews": list(grid.AXES["width"][0]),
                                    "loads": list(grid.table_axes("width", grid.loads(1, LIMIT))[1])}
    setup, hold = result["constraints"]
    assert [entry["timing_type"] for entry in (setup, hold)] == ["setup_falling", "hold_falling"]
    assert (setup["pin"], setup["related"], setup["output"]) == ("D", "GATE", "Q")
    assert setup["rise"][1][2][0] == pytest.approx(0.05 + 0.012)
    assert hold["fall"][2][0][1] == pytest.approx(0.05 + 0.0201)
    widths = result["widths"][0]
    assert (widths["pin"], widths["output"]) == ("GATE", "Q")
    loads = len(result["width_axes"]["loads"])
    assert widths["high"] == [pytest.approx([0.12 + 0.01 * l for l in range(loads)])] * len(grid.AXES["width"][0])
    assert widths["low"][0] == pytest.approx([0.08 + 0.01 * l for l in range(loads)])
    assert result["max_transition"] == {"D": 1.5, "GATE": 1.5, "Q": 1.5}
    assert [(arc["related"], arc["timing_type"]) for arc in result["arcs"]] == [("D", "combinational"),
                                                                             ("GATE", "rising_edge")]
    hidden = [(item.pin, item.when) for item in cells.cell("si_dlxtp_1").hidden]
    assert [(entry["pin"], entry["when"]) for entry in result["hidden"]] == hidden
    assert list(result["capacitance"]) == ["D", "GATE"]
    described = [state.when for state in cells.cell("si_dlxtp_1").leakage]
    assert [state["when"] for state in result["leakage"]] == described
    assert result["leakage"][0]["power"] == pytest.approx(1.6)
    assert [entry["group"] for entry in result["sessions"]] == GROUPS["si_dlxtp_1"]

    buffer = json.loads((tmp_path / TYPICAL / "si_clkbuf_4.json").read_text())
    assert buffer["loads"] == list(grid.loads(4))
    assert buffer["max_capacitance"] == {"X": 0.6}
    assert len(buffer["arcs"][0]["cell_rise"]) == 7 and len(buffer["arcs"][0]["cell_rise"][0]) == 7


def test_rows_of_numbers_are_written_on_one_line(stand_ins, tmp_path):
    characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL])
    text = (tmp_path / TYPICAL / "si_clkbuf_4.json").read_text()
    assert '"slews": [0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5]' in text
    assert "[0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1]" in text


@pytest.mark.parametrize("change, message", [
    (lambda fragment: fragment["arcs"].clear(), "has no result"),
    (lambda fragment: fragment["arcs"].append(dict(fragment["arcs"][0])), "given twice"),
    (lambda fragment: fragment["arcs"][0]["cell_rise"].pop(), "cell_rise is not a table of 7 rows of 7"),
    (lambda fragment: fragment["arcs"][0]["fall_energy"][2].__setitem__(3, float("nan")), "not a finite number"),
    (lambda fragment: fragment["capacitance"].clear(), "capacitance given for"),
    (lambda fragment: fragment.update(leakage=[]), "leakage is given twice"),
    (lambda fragment: fragment.update(delay=[]), "tables of group A gave key 'delay'"),
    (lambda fragment: fragment["arcs"][0]["fall_transition"][6].__setitem__(0, 1.6),
     r"output X: A-X fall_transition at slew 1\.5 ns is 1\.6 ns at the first load"),
])
def test_fragment_that_does_not_fit_the_description_raises(stand_ins, monkeypatch, tmp_path, change, message):
    def tables(cell, corner, values, pin):
        fragment = transient_fragment(cell, pin)
        change(fragment)
        return fragment

    monkeypatch.setattr(StandInTransient, "tables", staticmethod(tables))
    with pytest.raises(CharacterizationError, match=f"^si_clkbuf_4 {TYPICAL} result: .*{message}"):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL])
    assert not (tmp_path / TYPICAL / "si_clkbuf_4.json").exists()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_leakage_states_out_of_order_are_refused(stand_ins, monkeypatch, tmp_path, order):
    def tables(cell, corner, values):
        states = [{"when": state.when, "power": 1.0 + index} for index, state in enumerate(cell.leakage)]
        return {"leakage": [states[index] for index in order]}

    monkeypatch.setattr(leakage, "tables", tables)
    if order == (0, 1):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL])
        result = json.loads((tmp_path / TYPICAL / "si_clkbuf_4.json").read_text())
        assert [state["power"] for state in result["leakage"]] == [1.0, 2.0]
    else:
        with pytest.raises(CharacterizationError, match="differ from the description"):
            characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL])


def drop_first(points):
    return points[1:]


def repeat_first(points):
    return points + points[:1]


def garble_first(points):
    return [dict(points[0], value="0.05")] + points[1:]


def move_first(points):
    return [dict(points[0], l=len(grid.AXES["hold"][2]))] + points[1:]


@pytest.mark.parametrize("kind, key, change, message", [
    ("setup", "constraint_points", drop_first, r"constraint D GATE Q setup_falling rise has no value at g0\.d0\.l0"),
    ("setup", "constraint_points", repeat_first, r"at g0\.d0\.l0 is given twice"),
    ("hold", "constraint_points", garble_first, r"holds '0\.05', not a finite number"),
    ("hold", "constraint_points", move_first, rf"l is {len(grid.AXES['hold'][2])}, not an index below "
                                              rf"{len(grid.AXES['hold'][2])}"),
    ("width", "width_points", drop_first, r"width high of GATE has no value at g0\.l0"),
    ("width", "width_points", repeat_first, r"given twice"),
])
def test_constraint_points_that_do_not_fill_the_tables_raise(stand_ins, tmp_path, kind, key, change, message):
    latch = cells.cell("si_dlxtp_1")
    group = FIRST[kind]
    points = constraint_points(latch, kind) if key == "constraint_points" else width_points(latch)
    StandInConstraint.fragments[group] = {key: change(points)}
    with pytest.raises(CharacterizationError, match=f"^si_dlxtp_1 {TYPICAL} result: .*{message}"):
        characterize(tmp_path, names=["si_dlxtp_1"], corner_names=[TYPICAL])
    assert not (tmp_path / TYPICAL / "si_dlxtp_1.json").exists()


@pytest.mark.parametrize("limit, message", [
    (0.0005, r"load limit 0\.0005 pF is not above"),
    (0.1501, r"load limit 0\.1501 pF is not above 0\.0005 pF and at most 0\.15 pF"),
    ("0.03", "load limit '0.03'"),
])
def test_load_rule_limit_out_of_its_span_stops_the_run(stand_ins, tmp_path, limit, message):
    StandInConstraint.fragments[RULE] = rule_fragment(cells.cell("si_dlxtp_1"), limit)
    with pytest.raises(CharacterizationError, match=f"si_dlxtp_1 load rule: {message}"):
        characterize(tmp_path, names=["si_dlxtp_1"], corner_names=[TYPICAL, SLOW])
    assert not list(tmp_path.glob("*/si_dlxtp_1.json"))


def test_load_rule_at_its_most_sets_the_largest_table_load(stand_ins, monkeypatch, tmp_path):
    StandInConstraint.fragments[RULE] = rule_fragment(cells.cell("si_dlxtp_1"), 0.15)
    monkeypatch.setattr(StandInConstraint, "sessions", staticmethod(
        lambda cell, corner, netlist, loads, committed: [
            StandInSearch(cell.name, corner.name, group, constraint_fragment(cell, group))
            for group in constraint.group_names(cell)]))
    characterize(tmp_path, names=["si_dlxtp_1"], corner_names=[SLOW])
    result = json.loads((tmp_path / SLOW / "si_dlxtp_1.json").read_text())
    assert result["loads"][-1] == 0.15 and result["max_capacitance"] == {"Q": 0.15}
    assert result["load_rule"]["corner"] == TYPICAL


def test_failed_load_rule_runs_none_of_the_groups_that_wait_for_it(stand_ins, monkeypatch, capsys, tmp_path):
    def failing(folder):
        raise CharacterizationError("the bracket never holds the limit")

    session = StandInConstraint.rule_session(cells.cell("si_dlxtp_1"), corners.corner(TYPICAL), None, None)
    monkeypatch.setattr(StandInConstraint, "rule_session", staticmethod(lambda *arguments: session))
    monkeypatch.setattr(StandInSearch, "run", lambda self, folder: failing(folder))
    recorder = Recorder()
    monkeypatch.setattr(ngspice, "run", recorder)
    with pytest.raises(CharacterizationError, match=f"si_dlxtp_1 {TYPICAL} {RULE}: the bracket never holds"):
        characterize(tmp_path, names=["si_dlxtp_1"], corner_names=[TYPICAL], jobs=1)
    # The leakage session queued behind the rule on the one worker never starts.
    assert recorder.calls == []
    assert not (tmp_path / TYPICAL / "si_dlxtp_1.json").exists()
    lines = progress_lines(capsys.readouterr().out)
    assert len(lines) == 1 and RULE in lines[0] and lines[0].endswith("failed")


def test_rule_result_that_disagrees_with_the_description_raises():
    latch = run.replace(cells.cell("si_dlxtp_1"), table_loads=grid.loads(1, LIMIT))
    rule = rule_fragment(latch)["load_rule"]
    assert run.rule_result(latch, rule)["limit"] == LIMIT
    for change, message in ((dict(rule, pin="D"), "described as Q GATE 0.25"),
                            (dict(rule, corner=SLOW), f"found at {SLOW}"),
                            (dict(rule, limit=0.04), "do not end at the rule limit"),
                            ({key: value for key, value in rule.items() if key != "most"}, "gives no most")):
        with pytest.raises(CharacterizationError, match=message):
            run.rule_result(latch, change)
    with pytest.raises(CharacterizationError, match="a cell that has none"):
        run.rule_result(cells.cell("si_clkbuf_4"), rule)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_failing_group_stops_the_run_and_leaves_no_result(stand_ins, monkeypatch, capsys, tmp_path):
    failing = (TYPICAL, "si_dlxtp_1", "GATE")
    error = ngspice.SimulationError("value 2e-08 at point GATE-Q.cell_rise s3.l5 is outside (0, 1e-08)")
    recorder = Recorder(failures={failing: error})
    monkeypatch.setattr(ngspice, "run", recorder)
    with pytest.raises(CharacterizationError) as raised:
        characterize(tmp_path, jobs=1)

    message = str(raised.value)
    for name in ("si_dlxtp_1", TYPICAL, "GATE", "GATE-Q.cell_rise", "s3.l5"):
        assert name in message
    # The load rule runs first and the groups that wait for it are queued behind the others.
    assert recorder.calls[-1] == failing
    assert len(recorder.calls) == 8
    assert not list(tmp_path.glob("*/si_dlxtp_1.json"))
    lines = progress_lines(capsys.readouterr().out)
    assert RULE in lines[0]
    assert lines[-1].endswith("failed") and len(lines) == 9


def test_sessions_already_running_finish_and_are_counted(stand_ins, monkeypatch, tmp_path):
    error = ngspice.SimulationError("value 2e-08 at point D-Q.cell_fall s0.l0 is outside (0, 1e-08)")
    failures = {(TYPICAL, "si_dlxtp_1", "D"): error, (TYPICAL, "si_dlxtp_1", "GATE"): error}
    recorder = Recorder(pause=0.2, failures=failures)
    monkeypatch.setattr(ngspice, "run", recorder)
    with pytest.raises(CharacterizationError, match=r"s0\.l0 .*\(1 more session failed\)$"):
        characterize(tmp_path, corner_names=[TYPICAL], jobs=5)
    assert len(recorder.calls) == 5
    assert not (tmp_path / TYPICAL / "si_dlxtp_1.json").exists()


def test_result_waits_for_every_group_of_its_cell(stand_ins, monkeypatch, tmp_path):
    stale = tmp_path / TYPICAL / "si_clkbuf_4.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    error = ngspice.SimulationError("measure failed before 'SLPOINT si_clkbuf_4 leakage s1 ok': meas failed!")
    recorder = Recorder(failures={(TYPICAL, "si_clkbuf_4", "leakage"): error})
    monkeypatch.setattr(ngspice, "run", recorder)
    named = r"si_clkbuf_4 tt_025C_1v80 leakage: .*leakage s1 .*\(s1 is state A\)"
    with pytest.raises(CharacterizationError, match=named):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL], jobs=1)
    assert recorder.calls == [(TYPICAL, "si_clkbuf_4", "A"), (TYPICAL, "si_clkbuf_4", "leakage")]
    assert not stale.exists()


def test_failing_tables_stop_the_run(stand_ins, monkeypatch, tmp_path):
    def tables(cell, corner, values, pin):
        raise CharacterizationError("value 3 at point A-X.rise_transition s6.l0 is outside (0, 2)")

    monkeypatch.setattr(StandInTransient, "tables", staticmethod(tables))
    with pytest.raises(CharacterizationError, match=r"si_clkbuf_4 tt_025C_1v80 A: .*A-X.rise_transition s6.l0"):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL], jobs=1)
    assert not (tmp_path / TYPICAL / "si_clkbuf_4.json").exists()


def test_missing_netlist_names_the_make_target_before_any_session(stand_ins, monkeypatch, tmp_path):
    recorder = Recorder()
    monkeypatch.setattr(ngspice, "run", recorder)
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "si_clkbuf_4.spice").write_text((NETLISTS / "si_clkbuf_4.spice").read_text())
    with pytest.raises(CharacterizationError, match=r"si_dlxtp_1: .*make build/extracted/si_dlxtp_1\.spice"):
        characterize(tmp_path / "out", netlists=netlists)
    assert recorder.calls == []


@pytest.mark.parametrize("deck, message", [
    ("garbled.sp", r"garbled value '1\.0\.0e-09' at point leakage s1 \(s1 is state A\)"),
    ("untagged.sp", r"2 points have no tagged line, first leakage s0, leakage s1"),
])
def test_garbled_number_or_untagged_deck_fails(stand_ins, monkeypatch, tmp_path, deck, message):
    def session(cell, corner, netlist):
        points = (("leakage", "s0"), ("leakage", "s1"))
        text = (CASES / deck).read_text()
        return Session(cell.name, corner.name, "leakage", text, points, {"leakage": (0, 1e-6)})

    monkeypatch.setattr(leakage, "session", session)
    with pytest.raises(CharacterizationError, match=f"si_clkbuf_4 {TYPICAL} leakage: {message}"):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL])
    assert not (tmp_path / TYPICAL / "si_clkbuf_4.json").exists()


def test_unreached_state_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "transient", StandInTransient)
    monkeypatch.setattr(ngspice, "model_line", lambda process: "* stand-in without device models")
    with pytest.raises(CharacterizationError,
                       match=r"si_clkbuf_4 tt_025C_1v80 leakage: value 0 at point X.high s1 .*\(s1 is state A\)"):
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL], netlists=CASES / "stuck")
    assert not (tmp_path / TYPICAL / "si_clkbuf_4.json").exists()


def test_real_deck_with_a_failed_measure_stops_the_run(monkeypatch, tmp_path):
    netlist = extracted_netlist("si_clkbuf_4")
    real = leakage.session(cells.cell("si_clkbuf_4"), corners.corner(TYPICAL), netlist)
    average = re.compile(r"^meas tran leakage_s1 avg .*$", re.MULTILINE)
    assert len(average.findall(real.deck)) == 1
    deck = average.sub(f"meas tran leakage_s1 when v(x_s1)={2 * corners.corner(TYPICAL).supply:g}", real.deck)

    monkeypatch.setattr(run, "transient", StandInTransient)
    monkeypatch.setattr(leakage, "session", lambda cell, corner, path: Session(
        real.cell, real.corner, real.group, deck, real.points, real.intervals))
    with pytest.raises(CharacterizationError) as raised:
        characterize(tmp_path, names=["si_clkbuf_4"], corner_names=[TYPICAL], netlists=netlist.parent)
    message = str(raised.value)
    assert message.startswith(f"si_clkbuf_4 {TYPICAL} leakage: measure failed")
    assert "SLPOINT si_clkbuf_4 leakage s1" in message and "(s1 is state A)" in message
    assert not (tmp_path / TYPICAL / "si_clkbuf_4.json").exists()


def test_extracted_buffer_is_characterised_at_the_typical_corner(buffer_at_typical):
    written, printed = buffer_at_typical.result()
    assert written == [buffer_at_typical.folder / TYPICAL / "si_clkbuf_4.json"]

    result = json.loads(written[0].read_text())
    assert result["netlist"] == "build/extracted/si_clkbuf_4.spice"
    assert [entry["group"] for entry in result["sessions"]] == ["A", "leakage"]
    assert [state["when"] for state in result["leakage"]] == ["!A", "A"]
    assert all(1e-3 < state["power"] < 1e3 for state in result["leakage"])
    arc = result["arcs"][0]
    assert (arc["related"], arc["output"]) == ("A", "X")
    assert all(0 < delay < 5 for row in arc["cell_rise"] + arc["cell_fall"] for delay in row)
    assert 0 < result["capacitance"]["A"]["rise"] < 0.05
    lines = progress_lines(printed)
    assert len(lines) == 2 and all(PROGRESS.fullmatch(line) for line in lines)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_defaults_to_library_cells_and_every_corner(monkeypatch, capsys):
    asked = {}

    def characterize(cells, corners, netlists, out, jobs):
        asked.update(cells=cells, corners=corners, netlists=netlists, out=out, jobs=jobs)
        return []

    monkeypatch.setattr(run, "characterize", characterize)
    assert command.main([]) == 0
    assert asked == {"cells": NAMES, "corners": [TYPICAL, SLOW], "netlists": ROOT / "build" / "extracted",
                     "out": ROOT / "build" / "characterize", "jobs": None}
    assert re.search(r"characterize: 0 results written in \d+\.\d s", capsys.readouterr().out)


def test_command_runs_the_named_cell_and_corner(stand_ins, capsys, tmp_path):
    status = command.main(["--cell", "si_clkbuf_4", "--corner", SLOW, "--netlists", str(NETLISTS),
                           "--out", str(tmp_path), "--jobs", "2"])
    assert status == 0
    assert [path.name for path in tmp_path.glob("*/*.json")] == ["si_clkbuf_4.json"]
    output = capsys.readouterr().out
    assert len(progress_lines(output)) == 3
    assert re.search(r"characterize: 1 results written in \d+\.\d s", output)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit_025C_1v80"], "no corner nokit_025C_1v80"),
    (["--cell", "si_nokit_1"], "no characterisation description of cell si_nokit_1"),
    (["--netlists", "nowhere"], r"make build/extracted/si_clkbuf_4\.spice"),
    (["--jobs", "0"], "jobs 0"),
    (["--cell", "si_clkbuf_4", "--cell", "si_clkbuf_4"], "cell si_clkbuf_4 is named twice"),
])
def test_command_failure_exits_one(stand_ins, capsys, tmp_path, arguments, message):
    assert command.main(arguments + ["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert re.search(f"sidelatch.characterize: error: .*{message}", error), error


def test_command_usage_error_exits_one(capsys):
    with pytest.raises(SystemExit) as raised:
        command.main(["--jobs", "two"])
    assert raised.value.code == 1
    assert "sidelatch.characterize: error: argument --jobs: invalid int value: 'two'" in capsys.readouterr().err
