# =============================================================================
# test_constraint_interpolation.py    midpoints, bounds and results of the study
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pytest

from sidelatch.characterize import cells, constraint, search
from sidelatch.studies import constraint_interpolation as study
from sidelatch.studies.constraint_interpolation import Comparison, Point, StudyError

CASES    = Path(__file__).parent / "cases" / "constraint_interpolation"
CASE_LIB = CASES / "sidelatch__tt_025C_1v80.lib"
PORTS    = Path(__file__).parent / "cases" / "characterize" / "transient"
LATCH    = cells.cell("si_dlxtp_1")
TYPICAL  = "tt_025C_1v80"

GATE_AXIS = (0.01, 1.5)
DATA_AXIS = (0.01, 0.2, 1.5)
LOAD_AXIS = (0.0005, 0.002, 0.01, 0.04)


@dataclass
class Finished:
    """A finished search as search_point gives it."""
    name:   str
    result: float


def tables(path=CASE_LIB):
    return study.read_tables(study.read_library(path), LATCH, path)


def table_of(name, path=CASE_LIB):
    return next(table for table in tables(path) if table.quantity.name == name)


def garbled(tmp_path, old, new):
    text = CASE_LIB.read_text()
    assert old in text
    path = tmp_path / CASE_LIB.name
    path.write_text(text.replace(old, new, 1))
    return path


def compared(quantity, simulated, difference, point=Point(0.2, 0.2, 0.002)):
    return Comparison(TYPICAL, quantity, point, simulated, simulated - difference)


# -----------------------------------------------------------------------------
# Point set
# -----------------------------------------------------------------------------

def test_counts_of_an_unequal_grid():
    found = study.midpoints([GATE_AXIS, DATA_AXIS, LOAD_AXIS])
    along = [entry for entry, _ in found]
    assert [along.count(axis) for axis in (0, 1, 2, None)] == [1 * 3 * 4, 2 * 2 * 4, 2 * 3 * 3, 1 * 2 * 3]
    assert len({values for _, values in found}) == len(found)


def test_counts_read_from_the_liberty():
    checks = study.checks_of(tables())
    for quantity in study.QUANTITIES:
        mine = [check for check in checks if check.quantity == quantity]
        centres = sum(check.along == "centre" for check in mine)
        if quantity.family == "constraint":
            assert (len(mine) - centres, centres) == (12 + 16 + 18, 6)
        else:
            assert (len(mine) - centres, centres) == (1 * 4 + 2 * 3, 3)
            assert {check.point.data for check in mine} == {0.1}


def test_centre_and_edge_midpoints_of_the_example():
    # GATE points 200, 850 and 1500 ps, D points 200 and 1500 ps
    found = study.midpoints([(0.2, 0.85, 1.5), (0.2, 1.5)])
    centres = sorted(values for along, values in found if along is None)
    gate_edges = sorted(values for along, values in found if along == 0)
    data_edges = sorted(values for along, values in found if along == 1)
    assert centres == [pytest.approx((0.525, 0.85)), pytest.approx((1.175, 0.85))]
    assert gate_edges == [pytest.approx(values) for values in
                          [(0.525, 0.2), (0.525, 1.5), (1.175, 0.2), (1.175, 1.5)]]
    assert data_edges == [pytest.approx(values) for values in [(0.2, 0.85), (0.85, 0.85), (1.5, 0.85)]]


def test_axis_of_one_point_is_refused():
    with pytest.raises(StudyError, match="fewer than 2"):
        study.midpoints([(0.01,), (0.01, 0.2)])


def test_point_label():
    assert Point(0.755, 0.105, 0.00125).label == "GATE755_D105_Q1.25"
    assert Point(0.01, 0.1, 0.02350215).label == "GATE10_D100_Q23.502"


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def test_interpolation_off_the_grid_against_a_hand_calculation():
    # GATE a quarter of the way from 10 ps to 1500 ps, D halfway from 200 ps to 1500 ps,
    # load a fifth of the way from 2 fF to 10 fF
    gate, data, load = 0.01 + 0.25 * 1.49, 0.2 + 0.5 * 1.3, 0.002 + 0.2 * 0.008
    corners = {(0, 0, 0): 0.062, (0, 0, 1): 0.090, (0, 1, 0): 0.215, (0, 1, 1): 0.250,
               (1, 0, 0): -0.046, (1, 0, 1): -0.010, (1, 1, 0): 0.100, (1, 1, 1): 0.140}
    shares = (0.25, 0.5, 0.2)
    expected = 0.0
    for place, value in corners.items():
        weight = 1.0
        for share, side in zip(shares, place):
            weight *= share if side else 1 - share
        expected += weight * value
    assert expected == pytest.approx(0.11725, abs=1e-12)
    where = {study.GATE_SLEW: gate, study.DATA_SLEW: data, study.LOAD: load}
    assert study.interpolate(table_of("setup_rise"), where) == pytest.approx(expected, abs=1e-12)


def test_centre_is_the_mean_of_the_cell():
    check = next(check for check in study.checks_of(tables()) if check.quantity.name == "setup_rise"
                 and check.along == "centre" and check.point == Point(0.755, 0.105, 0.00125))
    assert check.interpolated == pytest.approx((0.020 + 0.030 + 0.050 + 0.062 - 0.100 - 0.090 - 0.060 - 0.046) / 8)


def test_point_off_the_axes_is_refused():
    where = {study.GATE_SLEW: 1.6, study.DATA_SLEW: 0.2, study.LOAD: 0.002}
    with pytest.raises(StudyError, match="outside"):
        study.interpolate(table_of("setup_rise"), where)


# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("quantity, simulated, limit", [
    ("setup_rise", 20.0, 3.0),
    ("setup_fall", -60.0, 3.0),
    ("setup_rise", 400.0, 12.0),
    ("setup_fall", -500.0, 15.0),
    ("hold_rise", 5.0, 2.0),
    ("hold_fall", 400.0, 2.0),
    ("width_high", 80.0, 3.0),
    ("width_low", 690.0, 20.7),
])
def test_just_inside_the_bound_passes_and_just_outside_misses(quantity, simulated, limit):
    assert study.bound(quantity, simulated) == pytest.approx(limit)
    assert compared(quantity, simulated, limit - 0.01).sense == "optimistic"
    assert compared(quantity, simulated, limit + 0.01).sense == "miss"


def test_hold_bound_takes_no_share():
    assert study.bound("hold_rise", 1000.0) == study.HOLD_BOUND == pytest.approx(2.0)
    assert compared("hold_rise", 1000.0, 2.5).sense == "miss"
    assert compared("setup_rise", 1000.0, 2.5).sense == "optimistic"


@pytest.mark.parametrize("quantity", [quantity.name for quantity in study.QUANTITIES])
@pytest.mark.parametrize("difference", [0.0, -0.01, -3.5, -1e6])
def test_safe_difference_is_never_a_miss(quantity, difference):
    assert compared(quantity, 30.0, difference).sense == "safe"
    assert compared(quantity, 30.0, difference) not in study.misses([compared(quantity, 30.0, difference)])


# -----------------------------------------------------------------------------
# Worst pick and values
# -----------------------------------------------------------------------------

def test_worst_pick_does_not_depend_on_the_order():
    items = [compared("setup_rise", 50.0, difference, Point(0.01 * index, 0.2, 0.002))
             for index, difference in enumerate([1.5, -7.0, 4.0, -2.0, 0.0], 1)]
    forward, backward = study.extremes(items), study.extremes(items[::-1])
    assert forward == backward
    safe, optimistic = forward
    assert safe.difference == pytest.approx(-7.0) and optimistic.difference == pytest.approx(4.0)
    assert study.extremes(items[:1]) == (None, items[0])


def test_width_is_its_own_search_in_any_order():
    found = [Finished("high", 0.150), Finished("low", 0.120)]
    assert study.simulated_value(study.BY_NAME["width_high"], found, "here") == 0.150
    assert study.simulated_value(study.BY_NAME["width_high"], found[::-1], "here") == 0.150
    assert study.simulated_value(study.BY_NAME["width_low"], found[::-1], "here") == 0.120


def test_hold_is_written_with_its_margin_and_searched_without():
    hold = study.BY_NAME["hold_rise"]
    assert study.simulated_value(hold, [Finished("hold_rise", -0.010)], "here") == \
        pytest.approx(-0.010 + constraint.HOLD_MARGIN)
    assert study.search_centre(hold, 0.030) == pytest.approx(0.030 - constraint.HOLD_MARGIN)
    assert study.search_centre(study.BY_NAME["setup_rise"], 0.030) == 0.030


def test_jobs_search_each_point_once_from_the_liberty():
    checks = study.checks_of(tables())
    jobs = study.jobs_of(LATCH, checks)
    assert [len(jobs[family]) for family in study.FAMILIES] == [52, 13]
    job = next(job for job in jobs["constraint"] if job.point == "GATE755_D105_Q1.25")
    centres = dict(job.centres)
    by_name = {check.quantity.name: check.interpolated for check in checks
               if check.point == Point(0.755, 0.105, 0.00125)}
    assert centres["setup_fall"] == pytest.approx(by_name["setup_fall"])
    assert centres["hold_fall"] == pytest.approx(by_name["hold_fall"] - constraint.HOLD_MARGIN)
    width = next(job for job in jobs["width"] if job.point == "GATE755_D100_Q1.25")
    assert [name for name, _ in width.centres] == ["high", "low"]
    assert (width.gate_slew, width.data_slew, width.load) == (0.755, 0.1, 0.00125)


# -----------------------------------------------------------------------------
# Results that cannot be trusted
# -----------------------------------------------------------------------------

def test_search_without_a_result_fails():
    unfinished = search.Search("setup_rise", 0.05, True, 0.001, 0.004)
    with pytest.raises(StudyError, match="here: search setup_rise has no result"):
        study.simulated_value(study.BY_NAME["setup_rise"], [unfinished], "here")


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True])
def test_non_finite_result_fails(value):
    with pytest.raises(StudyError, match="not a finite value"):
        study.simulated_value(study.BY_NAME["setup_fall"], [Finished("setup_fall", value)], "here")


def test_missing_search_fails():
    with pytest.raises(StudyError, match="no result of search high"):
        study.simulated_value(study.BY_NAME["width_high"], [Finished("low", 0.1)], "here")


def test_point_missing_from_the_results_fails():
    checks = study.checks_of(tables())
    found = {}
    for check in checks:
        key = (TYPICAL, check.quantity.family, check.point.label)
        found.setdefault(key, []).extend(Finished(name, 0.1) for name in check.quantity.searches)
    assert len(study.compare(TYPICAL, checks, found)) == len(checks)
    lost = next(iter(found))
    del found[lost]
    with pytest.raises(StudyError, match=f"{TYPICAL} {lost[2]} .*no simulated result"):
        study.compare(TYPICAL, checks, found)


def test_liberty_without_the_hold_table_fails(tmp_path):
    path = garbled(tmp_path, 'timing_type : "hold_falling";', 'timing_type : "removal_falling";')
    with pytest.raises(StudyError, match="0 hold_falling timing groups"):
        tables(path)


TABLE_AXIS = '            "0.0100000000, 0.2000000000, 1.5000000000"'


@pytest.mark.parametrize("old, new, message", [
    (TABLE_AXIS, '            "0.0100000000, wide, 1.5000000000"', "setup_rise index_2 is not a row"),
    (TABLE_AXIS, '            "0.0100000000, 1.5000000000, 0.2000000000"', "setup_rise index_2 .* not an increasing"),
    (TABLE_AXIS, '            "0.0100000000"', "setup_rise index_2 .* not an increasing"),
    (TABLE_AXIS, '            "0.0100000000, 0.1000000000, 0.2000000000, 1.5000000000"', "do not fit"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "not in ns and pF"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(StudyError, match=message):
        study.checks_of(tables(garbled(tmp_path, old, new)))


# -----------------------------------------------------------------------------
# Sessions and the whole study without ngspice
# -----------------------------------------------------------------------------

def sessions_of(count):
    return [SimpleNamespace(corner=TYPICAL, group=f"D-GATE.{index:02d}",
                            jobs=(SimpleNamespace(family="constraint", point=f"P{index}"),))
            for index in range(count)]


def quiet(*arguments, **options):
    pass


def test_result_does_not_depend_on_the_number_of_jobs(tmp_path):
    def runner(session, folder, stop):
        return {job.point: [Finished("setup_rise", float(job.point[1:]))] for job in session.jobs}

    one = study.run_sessions(sessions_of(7), tmp_path, 1, runner, quiet)
    three = study.run_sessions(sessions_of(7), tmp_path, 3, runner, quiet)
    assert one == three and list(one) == list(three)
    assert len(one) == 7


def test_failed_session_stops_the_study(tmp_path):
    def runner(session, folder, stop):
        if session.group.endswith("02"):
            raise StudyError(f"{session.corner} P2 (setup_rise): search setup_rise never settles")
        return {job.point: [] for job in session.jobs}

    with pytest.raises(StudyError, match=f"{TYPICAL} P2 \\(setup_rise\\)"):
        study.run_sessions(sessions_of(4), tmp_path, 2, runner, quiet)


def test_missing_netlist_names_the_make_target(tmp_path):
    with pytest.raises(StudyError, match="make extracted"):
        study.run_study([TYPICAL], CASES, tmp_path, 1, tmp_path, progress=quiet)


def test_study_and_report_from_a_modelled_run(tmp_path):
    # Every search ends on its centre, and the setup at one point ends 5 ps later.
    late = "GATE755_D105_Q1.25"

    def runner(session, folder, stop):
        assert folder == tmp_path / TYPICAL / session.group
        found = {}
        for job in session.jobs:
            found[job.point] = [Finished(name, centre + (0.005 if job.point == late and name == "setup_rise" else 0))
                                for name, centre in job.centres]
        return found

    outcome = study.run_study([TYPICAL], CASES, PORTS, 2, tmp_path, runner, quiet)
    comparisons = outcome["comparisons"][TYPICAL]
    assert len(comparisons) == 4 * 52 + 2 * 13
    missed, = study.misses(comparisons)
    assert (missed.quantity, missed.point.label, missed.difference) == ("setup_rise", late, pytest.approx(5.0))
    assert all(item.sense == "safe" for item in comparisons if item is not missed)
    assert missed.pending == f"release:interpolation:{TYPICAL}:setup_rise@{late}  optimistic by 5.0 ps, bound 3.0 ps"

    text = study.report(outcome, "abc1234")
    for heading in ("1. Design", "2. Run", f"3. Summary at {TYPICAL}", "4. Misses", f"5. Points at {TYPICAL}"):
        assert f"\n{heading}\n" in text
    assert missed.pending in text and "abc1234" in text
    assert re.search(f"setup and hold points at {TYPICAL} +52 \\(46 edge midpoints, 6 centres\\)", text)
    assert re.search(f"width points at {TYPICAL} +13 \\(10 edge midpoints, 3 centres\\)", text)
    assert study.pending_rows(outcome) == [missed.pending]
