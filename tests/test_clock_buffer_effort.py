# =============================================================================
# test_clock_buffer_effort.py    effort fit, balance and first-stage choice
# =============================================================================

import pytest

from sidelatch.studies import clock_buffer_effort as study
from sidelatch.studies.clock_buffer_effort import Stage

EFFORTS = list(study.EFFORTS)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_of_an_exact_line():
    delays = [18e-12 * (h + 0.634) for h in EFFORTS]
    fit = study.fit_line(EFFORTS, delays)
    assert fit.slope == pytest.approx(18e-12)
    assert fit.intercept == pytest.approx(18e-12 * 0.634)
    assert fit.parasitic == pytest.approx(0.634)
    assert fit.rms_residual < 1e-20


def test_fit_of_scattered_points():
    fit = study.fit_line([1, 2, 3], [1.0, 3.0, 2.0])
    assert fit.slope == pytest.approx(0.5)
    assert fit.intercept == pytest.approx(1.0)
    assert fit.worst_residual == pytest.approx(1.0)


def test_parasitic_delay_and_stage_ratio():
    assert study.parasitic_delay(10.0, 20.0) == pytest.approx(2.0)
    assert study.stage_ratio(2.0) == pytest.approx(4.24)
    assert study.stage_ratio(0.0) == pytest.approx(2.82)
    with pytest.raises(ValueError):
        study.parasitic_delay(0.0, 20.0)


# -----------------------------------------------------------------------------
# Balance
# -----------------------------------------------------------------------------

RATIOS = [2.0, 2.5, 3.0, 3.5]
RISE   = [60.0, 57.0, 55.0, 54.0]
FALL   = [50.0, 55.0, 59.0, 64.0]


def test_balance_in_both_orders():
    forward = study.balance_ratio(RATIOS, RISE, FALL)
    assert forward == pytest.approx(2.5 + 0.5 * 2 / 6)
    assert study.balance_ratio(RATIOS[::-1], RISE[::-1], FALL[::-1]) == pytest.approx(forward)
    assert study.balance_ratio(RATIOS, FALL, RISE) == pytest.approx(forward)


def test_balance_at_a_swept_point_and_at_the_ends():
    assert study.balance_ratio([2.0, 2.5, 3.0], [1, 0, -1], [0, 0, 0]) == pytest.approx(2.5)
    assert study.balance_ratio([2.0, 2.5, 3.0], [2, 1, 0], [0, 0, 0]) == pytest.approx(3.0)


def test_balance_without_a_single_crossing_raises():
    with pytest.raises(ValueError, match="0 times"):
        study.balance_ratio(RATIOS, [70.0] * 4, FALL)
    with pytest.raises(ValueError, match="2 times"):
        study.balance_ratio([2.0, 2.5, 3.0], [1, -1, 1], [0, 0, 0])


# -----------------------------------------------------------------------------
# First stage
# -----------------------------------------------------------------------------

def test_finger_limits():
    study.check_finger(0.42, 0.42)
    study.check_finger(0.74, 1.12)
    for nfet, pfet in ((0.75, 1.12), (0.74, 1.13), (0.41, 1.0), (0.42, 0.41), (0.425, 1.0)):
        with pytest.raises(ValueError):
            study.check_finger(nfet, pfet)


def test_first_stage_for_the_measured_rho():
    assert study.choose_first_stage(3.27, 2.63) == Stage(1, 0.44, 1.12)


def test_first_stage_takes_the_least_or_greatest_width():
    assert study.choose_first_stage(10.0, 2.63) == Stage(1, 0.42, 1.05)
    assert study.choose_first_stage(1.0, 2.63) == Stage(4, 0.42, 1.12)


def test_first_stage_nearest_rho_from_either_side():
    below = study.choose_first_stage(6.16 / 1.503, 2.63)
    above = study.choose_first_stage(6.16 / 1.508, 2.63)
    assert below.width == pytest.approx(1.50)
    assert above.width == pytest.approx(1.51)


def test_first_stage_keeps_near_the_balanced_ratio():
    stage = study.choose_first_stage(3.27, 2.63)
    assert abs(stage.ratio / 2.63 - 1) <= study.RATIO_TOLERANCE
    with pytest.raises(ValueError):
        study.choose_first_stage(3.27, 5.0)


# -----------------------------------------------------------------------------
# FO4 check
# -----------------------------------------------------------------------------

def test_fo4_check_at_the_limit():
    assert study.fo4_agrees(110.0, 100.0)
    assert study.fo4_agrees(90.0, 100.0)
    assert not study.fo4_agrees(110.01, 100.0)
    assert not study.fo4_agrees(89.99, 100.0)


def synthetic_values(pfet, scale=1.0, rise_offset=0.0):
    key = f"{pfet:.2f}"
    values = {}
    for h in EFFORTS:
        values[(f"fit_h{h}_rise", key)] = scale * 18.7e-12 * (h + 0.48) + rise_offset
        values[(f"fit_h{h}_fall", key)] = scale * 17.5e-12 * (h + 0.80)
    values[("chain_input_rise", key)] = 300e-12
    values[("chain_output_fall", key)] = 300e-12 + 17.5e-12 * 4.80
    values[("chain_input_fall", key)] = 1300e-12
    values[("chain_output_rise", key)] = 1300e-12 + 18.7e-12 * 4.48
    return values


def result_for(values):
    effort = study.analyse_effort(values, 1.12)
    return {"efforts": {1.12: effort}}


def test_fo4_cross_check_passes_on_consistent_figures():
    assert study.fo4_failures(result_for(synthetic_values(1.12))) == []


def test_fo4_cross_check_catches_a_factor_of_two():
    assert study.fo4_failures(result_for(synthetic_values(1.12, scale=2.0)))


def test_fo4_cross_check_catches_a_swapped_edge():
    assert study.fo4_failures(result_for(synthetic_values(1.12, rise_offset=1e-9)))
    values = synthetic_values(1.12)
    values[("chain_input_rise", "1.12")], values[("chain_output_fall", "1.12")] = (
        values[("chain_output_fall", "1.12")], values[("chain_input_rise", "1.12")])
    with pytest.raises(study.ngspice.SimulationError, match="not positive"):
        study.analyse_effort(values, 1.12)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_effort_deck_asks_for_every_point():
    deck, points = study.effort_session([1.12, 1.10])
    assert len(points) == len(set(points)) == 2 * (2 * len(EFFORTS) + 4)
    assert "set num_threads=1" in deck
    assert "foreach value 1.12 1.10" in deck
    assert deck.count("sky130_fd_pr__pfet_01v8 l=0.15") == 1
    assert deck.splitlines()[4].endswith("sky130.lib.spice tt")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def full_result(scale):
    result = result_for(synthetic_values(1.12, scale=scale))
    result.update(balance={0.42: 2.63, 0.65: 2.90}, balanced_pfet=1.12, rho=3.27,
                  first=Stage(1, 0.44, 1.12), seconds=1.0)
    return result


def test_command_writes_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_study", lambda: full_result(1.0))
    output = tmp_path / "report.rst"
    assert study.main(["-o", str(output)]) == 0
    text = output.read_text()
    assert "python3 -m sidelatch.studies.clock_buffer_effort" in text
    assert "not been run" in text


def test_command_fails_on_a_factor_of_two(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_study", lambda: full_result(2.0))
    output = tmp_path / "report.rst"
    assert study.main(["-o", str(output)]) == 1
    assert not output.exists()
