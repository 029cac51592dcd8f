# =============================================================================
# test_characterize_search.py    bracketed bisection against fake outcomes
# =============================================================================

import math

import pytest

from sidelatch.characterize.search import FACTOR, WIDENINGS, Search, SearchError, drive
from sidelatch.characterize.session import CharacterizationError

RESOLUTION = 0.001
HALF_WIDTH = 0.004
CENTRE     = 0.05


def setup(centre=CENTRE, passes_above=True, **options):
    return Search("setup", centre, passes_above, RESOLUTION, HALF_WIDTH, **options)


def load(centre=0.02, **options):
    options = {"least": 0.0005, "most": 0.15, "bounded": True, **options}
    return Search("load", centre, False, 0.0001, 0.0004, **options)


def monotone(limit, passes_above=True):
    return (lambda value: value >= limit) if passes_above else (lambda value: value <= limit)


def finish(search, outcome):
    while (value := search.next()) is not None:
        search.record(value, outcome(value))
    return search


def reach(widenings=WIDENINGS):
    """Distance from the centre to the far end after a number of widenings."""
    return HALF_WIDTH + 2 * HALF_WIDTH * sum(FACTOR ** count for count in range(1, widenings + 1))


# -----------------------------------------------------------------------------
# Bracket and bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("passes_above, limit, result, third", [
    (True,  0.0515, 0.052, None),
    (False, 0.0485, 0.048, None),
    (True,  0.0548, 0.055, 0.086),
    (True,  0.0452, 0.046, 0.014),
    (False, 0.0548, 0.054, 0.086),
    (False, 0.0452, 0.045, 0.014),
])
def test_limit_inside_and_one_past_the_first_bracket(passes_above, limit, result, third):
    search = finish(setup(passes_above=passes_above), monotone(limit, passes_above))
    values = [value for value, _ in search.history]
    assert values[:2] == [0.046, 0.054]
    assert search.result == pytest.approx(result, abs=1e-12)
    assert 0 <= (search.result - limit if passes_above else limit - search.result) <= RESOLUTION
    if third is None:
        assert all(0.046 <= value <= 0.054 for value in values)
        assert search.steps == 5
    else:
        assert values[2] == pytest.approx(third, abs=1e-12)
        assert not any(value < 0.014 or value > 0.086 for value in values)


@pytest.mark.parametrize("passes_above, sign", [(True, 1), (False, 1), (True, -1), (False, -1)])
def test_widening_count(passes_above, sign):
    inside  = CENTRE + sign * (reach() - 0.0005)
    outside = CENTRE + sign * (reach() + 0.0005)
    search  = finish(setup(passes_above=passes_above), monotone(inside, passes_above))
    assert abs(search.result - inside) <= RESOLUTION
    assert search.steps == 2 + WIDENINGS + round(math.log2(2 * HALF_WIDTH * FACTOR ** WIDENINGS / RESOLUTION))
    with pytest.raises(SearchError, match="setup: the bracket never holds the limit after 6 widenings, "
                                          "last bracket .* to .*"):
        finish(setup(passes_above=passes_above), monotone(outside, passes_above))


def test_fewer_widenings_allowed():
    limit = CENTRE + reach(1) + 0.0005
    assert finish(setup(widenings=2), monotone(limit)).done
    with pytest.raises(SearchError, match="never holds"):
        finish(setup(widenings=1), monotone(limit))


# -----------------------------------------------------------------------------
# Clamps
# -----------------------------------------------------------------------------

def test_bounded_pass_at_most_is_the_result():
    search = finish(load(), monotone(1.0, False))
    assert search.result == 0.15
    assert search.history[-1] == (0.15, True)


def test_pass_at_most_without_bound_raises():
    with pytest.raises(SearchError, match="load passes at its most value 0.15"):
        finish(load(bounded=False), monotone(1.0, False))


def test_fail_at_least_raises_even_when_bounded():
    with pytest.raises(SearchError, match="load fails at its least value 0.0005"):
        finish(load(), monotone(0.0001, False))


def test_bounded_pass_at_least_of_a_width():
    search = finish(Search("width", 0.01, True, RESOLUTION, HALF_WIDTH, least=0.0, bounded=True),
                    monotone(-1.0))
    assert search.result == 0.0
    with pytest.raises(SearchError, match="width passes at its least value 0"):
        finish(Search("width", 0.01, True, RESOLUTION, HALF_WIDTH, least=0.0), monotone(-1.0))


@pytest.mark.parametrize("limit, result", [(0.0006, 0.00055), (0.00052, 0.0005)])
def test_clamp_end_off_the_lattice(limit, result):
    search = finish(load(centre=0.02005), monotone(limit, False))
    assert search.result == pytest.approx(result, abs=1e-12)
    assert all(value >= 0.0005 for value, _ in search.history)


@pytest.mark.parametrize("centre, low, high", [
    (0.15,   0.1496, 0.15),
    (0.2,    0.1496, 0.15),
    (0.0005, 0.0005, 0.0009),
    (0.0001, 0.0005, 0.0009),
])
def test_first_bracket_is_clamped(centre, low, high):
    search = load(centre=centre)
    assert search.next() == low
    search.record(low, True)
    assert search.next() == high
    result = finish(load(centre=centre), monotone(0.03712, False)).result
    assert 0 <= 0.03712 - result <= 0.0001


# -----------------------------------------------------------------------------
# Outcomes that are not one crossing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("outcome", [
    lambda value: value < CENTRE,
    lambda value: 0.045 <= value <= CENTRE,
])
def test_outcome_that_is_not_monotone_raises(outcome):
    with pytest.raises(SearchError, match="not one crossing, bracket 0.046 \\(passes\\) to 0.054 \\(fails\\)"):
        finish(setup(), outcome)


def test_failed_search_stays_failed():
    search = setup()
    search.record(search.next(), True)
    with pytest.raises(SearchError):
        search.record(search.next(), False)
    with pytest.raises(SearchError, match="not one crossing"):
        search.next()


# -----------------------------------------------------------------------------
# Reproducibility
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("make, limit, passes_above", [
    (setup, 0.0737, True),
    (setup, 0.0213, True),
    (lambda centre=CENTRE: setup(centre, False), 0.0612, False),
    (load, 0.03712, False),
    (load, 0.00731, False),
])
def test_search_from_its_own_result_finds_it_again(make, limit, passes_above):
    outcome = monotone(limit, passes_above)
    first   = finish(make(), outcome).result
    for centre in (first, float(f"{first:.6f}")):
        second = finish(make(centre=centre), outcome)
        assert second.result == first
        assert second.steps <= 5


# -----------------------------------------------------------------------------
# Confirmation of a committed limit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("passes_above, short", [(True, 0.049), (False, 0.051)])
def test_true_limit_is_confirmed_in_two_trials(passes_above, short):
    limit = CENTRE - 0.0004 if passes_above else CENTRE + 0.0004
    search = finish(setup(passes_above=passes_above, confirm=True), monotone(limit, passes_above))
    assert search.result == CENTRE
    assert sorted(value for value, _ in search.history) == sorted([CENTRE, short])
    assert dict(search.history) == {CENTRE: True, short: False}


@pytest.mark.parametrize("passes_above, limit", [
    (True,  0.0486), (True,  0.0501), (True,  0.0731), (True,  0.0213),
    (False, 0.0514), (False, 0.0499), (False, 0.0269), (False, 0.0787),
])
def test_limit_that_moved_is_searched_to_the_same_resolution(passes_above, limit):
    search = finish(setup(passes_above=passes_above, confirm=True), monotone(limit, passes_above))
    assert search.steps > 2
    assert 0 <= (search.result - limit if passes_above else limit - search.result) <= RESOLUTION
    assert search.result != CENTRE


def test_confirmation_past_a_clamp_is_an_empty_bracket():
    with pytest.raises(SearchError, match="first bracket 0.0005 to 0.0005 is empty"):
        Search("width", 0.0005, True, RESOLUTION, HALF_WIDTH, least=0.0005, confirm=True)


def test_confirm_must_be_a_boolean():
    with pytest.raises(SearchError, match="must be booleans"):
        setup(confirm=1)


# -----------------------------------------------------------------------------
# Searches in lock step
# -----------------------------------------------------------------------------

def test_drive_runs_searches_of_different_lengths():
    short = setup()
    long  = Search("hold", 0.0, True, RESOLUTION, HALF_WIDTH)
    limits = {"setup": 0.0515, "hold": 0.1234}
    rounds = []

    def step(values):
        rounds.append(sorted(values))
        return {name: value >= limits[name] for name, value in values.items()}

    results = drive([short, long], step)
    assert results == {"setup": short.result, "hold": long.result}
    assert results["setup"] == pytest.approx(0.052, abs=1e-12)
    assert results["hold"] == pytest.approx(0.124, abs=1e-12)
    assert rounds[:short.steps] == [["hold", "setup"]] * short.steps
    assert rounds[short.steps:] == [["hold"]] * (long.steps - short.steps)
    assert long.steps > short.steps


def test_drive_round_limit():
    step = lambda values: {name: value >= 0.0515 for name, value in values.items()}
    assert drive([setup()], step, limit=5) == {"setup": pytest.approx(0.052, abs=1e-12)}
    with pytest.raises(SearchError, match="setup are unfinished after 4 rounds"):
        drive([setup()], step, limit=4)


def test_step_leaving_a_name_out_raises():
    with pytest.raises(SearchError, match="left out searches hold"):
        drive([setup(), Search("hold", 0.0, True, RESOLUTION, HALF_WIDTH)],
              lambda values: {"setup": True})


def test_step_adding_a_name_raises():
    with pytest.raises(SearchError, match="not asked for: width"):
        drive([setup()], lambda values: {"setup": True, "width": True})


def test_step_returning_no_mapping_raises():
    with pytest.raises(SearchError, match="not a dict"):
        drive([setup()], lambda values: [True])


def test_repeated_names_raise():
    with pytest.raises(SearchError, match="repeat"):
        drive([setup(), setup()], lambda values: {})


# -----------------------------------------------------------------------------
# Misuse
# -----------------------------------------------------------------------------

def test_error_is_a_characterization_error():
    assert issubclass(SearchError, CharacterizationError)


def test_record_of_a_value_not_given_raises():
    search = setup()
    with pytest.raises(SearchError, match="next\\(\\) gave None"):
        search.record(0.046, True)
    value = search.next()
    with pytest.raises(SearchError, match="next\\(\\) gave 0.046"):
        search.record(value + RESOLUTION, True)


@pytest.mark.parametrize("outcome", [1, 0, "yes", None])
def test_outcome_that_is_not_a_boolean_raises(outcome):
    search = setup()
    with pytest.raises(SearchError, match="not a boolean"):
        search.record(search.next(), outcome)


def test_result_before_done_and_record_after_done_raise():
    search = setup()
    with pytest.raises(SearchError, match="no result after 0 steps"):
        search.result
    finish(search, monotone(0.0515))
    assert search.next() is None
    with pytest.raises(SearchError, match="after the result"):
        search.record(0.05, True)


@pytest.mark.parametrize("arguments, message", [
    ({"centre": math.nan}, "not finite"),
    ({"centre": math.inf}, "not finite"),
    ({"resolution": 0.0}, "resolution 0.0 is not above zero"),
    ({"resolution": -0.001}, "resolution -0.001 is not above zero"),
    ({"half_width": 0.0}, "half_width 0.0 is not above zero"),
    ({"least": 1.0, "most": 1.0}, "least 1 is not below most 1"),
    ({"least": 1.0, "most": 0.5}, "least 1 is not below most 0.5"),
    ({"widenings": -1}, "not a count"),
    ({"passes_above": 1}, "booleans"),
])
def test_bad_search_raises(arguments, message):
    values = {"name": "setup", "centre": CENTRE, "passes_above": True,
              "resolution": RESOLUTION, "half_width": HALF_WIDTH, **arguments}
    with pytest.raises(SearchError, match=message):
        Search(**values)
