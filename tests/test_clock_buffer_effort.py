# =============================================================================
# test_clock_buffer_effort.py    effort fit, balance and first-stage choice
# =============================================================================

import re

import pytest

from sidelatch import corners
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


def test_fit_refuses_fewer_than_two_points():
    for efforts, delays in (([], []), ([4], [80e-12])):
        with pytest.raises(ValueError, match="two or more pairs"):
            study.fit_line(efforts, delays)
    with pytest.raises(ValueError, match="two or more pairs"):
        study.fit_line([1, 2, 3], [1.0, 2.0])
    with pytest.raises(ValueError, match="distinct efforts"):
        study.fit_line([4, 4], [80e-12, 81e-12])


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


def test_edges_apart_just_past_the_factor():
    factor = 1.1 / 0.9
    assert study.swap_factor() == pytest.approx(factor)
    for rise, fall in ((factor * 1.001, 1.0), (1.0, factor * 1.001)):
        assert study.edges_apart(rise, fall)
    for rise, fall in ((factor * 0.999, 1.0), (1.0, factor * 0.999)):
        assert not study.edges_apart(rise, fall)


# rise and fall lines of the synthetic inverters (tau, Pinv), FO4 about 99 and 69 ps at
# equal widths and 90 and 80 ps at the unit ratio
LINES = {
    study.UNIT_PFET:  ((19.0e-12, 0.75), (18.0e-12, 0.45)),
    study.EQUAL_PFET: ((22.0e-12, 0.50), (16.0e-12, 0.30)),
}


def synthetic_values(pfet, scale=1.0, rise_offset=0.0):
    key = f"{pfet:.2f}"
    (rise_tau, rise_pinv), (fall_tau, fall_pinv) = LINES[pfet]
    values = {}
    for h in EFFORTS:
        values[(f"fit_h{h}_rise", key)] = scale * rise_tau * (h + rise_pinv) + rise_offset
        values[(f"fit_h{h}_fall", key)] = scale * fall_tau * (h + fall_pinv)
    values[("chain_input_rise", key)] = 300e-12
    values[("chain_output_fall", key)] = 300e-12 + fall_tau * (4 + fall_pinv)
    values[("chain_input_fall", key)] = 1300e-12
    values[("chain_output_rise", key)] = 1300e-12 + rise_tau * (4 + rise_pinv)
    return values


def swap_chain_edges(values, pfet):
    """Exchange the rise and fall delays of the simulated chain."""
    key = f"{pfet:.2f}"
    rise = values[("chain_output_rise", key)] - values[("chain_input_fall", key)]
    fall = values[("chain_output_fall", key)] - values[("chain_input_rise", key)]
    values[("chain_output_rise", key)] = values[("chain_input_fall", key)] + fall
    values[("chain_output_fall", key)] = values[("chain_input_rise", key)] + rise
    return values


def result_for(unit, equal):
    return {"efforts": {study.UNIT_PFET: study.analyse_effort(unit, study.UNIT_PFET),
                        study.EQUAL_PFET: study.analyse_effort(equal, study.EQUAL_PFET)}}


def consistent_result(scale=1.0):
    return result_for(synthetic_values(study.UNIT_PFET, scale), synthetic_values(study.EQUAL_PFET, scale))


def test_synthetic_edges_are_unequal():
    result = consistent_result()
    for pfet, effort in result["efforts"].items():
        simulated = effort["simulated"]
        assert abs(simulated["rise"] / simulated["fall"] - 1) > 0.1
        assert effort["predicted"]["rise"] == pytest.approx(simulated["rise"])
        assert effort["predicted"]["fall"] == pytest.approx(simulated["fall"])
    equal = result["efforts"][study.EQUAL_PFET]["simulated"]
    assert study.edges_apart(equal["rise"], equal["fall"])


def test_fo4_cross_check_passes_on_consistent_figures():
    assert study.fo4_failures(consistent_result()) == []


def test_fo4_cross_check_catches_a_factor_of_two():
    assert study.fo4_failures(consistent_result(scale=2.0))


def test_fo4_cross_check_catches_a_rise_offset():
    unit = synthetic_values(study.UNIT_PFET, rise_offset=1e-9)
    assert study.fo4_failures(result_for(unit, synthetic_values(study.EQUAL_PFET)))


@pytest.mark.parametrize("pfet", [study.UNIT_PFET, study.EQUAL_PFET])
def test_fo4_cross_check_catches_swapped_chain_edges(pfet):
    values = {key: synthetic_values(key) for key in LINES}
    swap_chain_edges(values[pfet], pfet)
    failures = study.fo4_failures(result_for(values[study.UNIT_PFET], values[study.EQUAL_PFET]))
    assert any(f"pfet {pfet:.2f} um rise" in failure for failure in failures)
    assert any(f"pfet {pfet:.2f} um fall" in failure for failure in failures)


def test_fo4_cross_check_needs_the_equal_width_chain():
    result = consistent_result()
    del result["efforts"][study.EQUAL_PFET]
    assert study.fo4_failures(result) == ["no chain at equal widths (pfet 0.42 um)"]


def test_fo4_cross_check_needs_unbalanced_equal_widths():
    # equal-width edges 1.2 times apart, each predicted exactly
    values = synthetic_values(study.EQUAL_PFET)
    key = f"{study.EQUAL_PFET:.2f}"
    rise = values[("chain_output_rise", key)] - values[("chain_input_fall", key)]
    for h in EFFORTS:
        values[(f"fit_h{h}_fall", key)] = values[(f"fit_h{h}_rise", key)] / 1.2
    values[("chain_output_fall", key)] = values[("chain_input_rise", key)] + rise / 1.2
    failures = study.fo4_failures(result_for(synthetic_values(study.UNIT_PFET), values))
    assert len(failures) == 1 and "within a factor 1.222" in failures[0]


def test_negative_chain_delay_fails():
    values = synthetic_values(study.UNIT_PFET)
    values[("chain_input_rise", "1.12")], values[("chain_output_fall", "1.12")] = (
        values[("chain_output_fall", "1.12")], values[("chain_input_rise", "1.12")])
    with pytest.raises(study.ngspice.SimulationError, match="not positive"):
        study.analyse_effort(values, study.UNIT_PFET)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_effort_deck_asks_for_every_point():
    deck, points = study.effort_session([1.12, 1.10, 0.42], corners.corner())
    assert len(points) == len(set(points)) == 3 * (2 * len(EFFORTS) + 4)
    assert "set num_threads=1" in deck
    assert "foreach value 1.12 1.10 0.42" in deck
    assert deck.count("sky130_fd_pr__pfet_01v8 l=0.15") == 1
    assert deck.splitlines()[4].endswith("sky130.lib.spice tt")


def test_deck_follows_the_corner():
    deck, _ = study.effort_session([1.12], corners.corner())
    assert ".temp 25\n" in deck and "vpwr vpwr 0 1.8\n" in deck
    assert "val=0.9 " in deck and "when v(chain3)=0.9 " in deck
    slow = corners.Corner("slow", "ss", 1.60, 100.0)
    deck, _ = study.effort_session([1.12], slow)
    assert deck.splitlines()[4].endswith("sky130.lib.spice ss")
    assert ".temp 100\n" in deck and "vpwr vpwr 0 1.6\n" in deck
    assert "val=0.8 " in deck and "when v(chain3)=0.8 " in deck


def test_device_diffusion_matches_the_corner_table():
    line = study.device("xn", "y", "a", "vgnd", "sky130_fd_pr__nfet_01v8", "wn")
    for width in (0.42, 1.12):
        expected = corners.diffusion(width)
        found = {name: eval(expression.replace("wn", repr(width)))
                 for name, expression in re.findall(r"\b(ad|as|pd|ps|nrd|nrs)=\{([^}]*)\}", line)}
        assert found.keys() == expected.keys()
        for name, value in expected.items():
            assert found[name] == pytest.approx(value)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def full_result(scale):
    result = consistent_result(scale)
    result.update(corner=corners.corner(), balance={0.42: 2.63, 0.65: 2.90}, balanced_pfet=1.12, rho=3.27,
                  first=Stage(1, 0.44, 1.12), seconds=1.0)
    return result


def test_command_writes_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_study", lambda: full_result(1.0))
    output = tmp_path / "report.rst"
    assert study.main(["-o", str(output)]) == 0
    text = output.read_text()
    assert "python3 -m sidelatch.studies.clock_buffer_effort" in text
    assert "not been run" in text
    assert "tt_025C_1v80 (tt, 1.80 V, 25 C)" in text
    assert "0.42       1.000  rise" in text


def test_command_fails_on_a_factor_of_two(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run_study", lambda: full_result(2.0))
    output = tmp_path / "report.rst"
    assert study.main(["-o", str(output)]) == 1
    assert not output.exists()


def test_command_fails_on_swapped_chain_edges(tmp_path, monkeypatch, capsys):
    result = full_result(1.0)
    values = swap_chain_edges(synthetic_values(study.EQUAL_PFET), study.EQUAL_PFET)
    result["efforts"][study.EQUAL_PFET] = study.analyse_effort(values, study.EQUAL_PFET)
    monkeypatch.setattr(study, "run_study", lambda: result)
    output = tmp_path / "report.rst"
    assert study.main(["-o", str(output)]) == 1
    assert not output.exists()
    assert "pfet 0.42 um rise differs by" in capsys.readouterr().err


def test_command_fails_on_an_unknown_corner(monkeypatch, capsys):
    run_study = study.run_study
    monkeypatch.setattr(study, "run_study", lambda: run_study("ff_nokit"))
    assert study.main([]) == 1
    assert "no corner ff_nokit" in capsys.readouterr().err
