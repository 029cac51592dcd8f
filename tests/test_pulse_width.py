# =============================================================================
# test_pulse_width.py    bisection, storage judgement and session replay
# =============================================================================

import pytest

from sidelatch import ngspice
from sidelatch.cdl import CdlError
from sidelatch.ngspice import SimulationError
from sidelatch.studies import pulse_width as study
from sidelatch.studies.pulse_width import BracketError, UndecidedError

SUPPLY = study.SUPPLY


def counting(boundary):
    asked = []

    def stores(width):
        asked.append(width)
        return width >= boundary
    return stores, asked


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [17, 123, 500, 1000, 2063, 2064])
def test_boundary_found_within_the_step(boundary):
    stores, _ = counting(boundary)
    lost, kept = study.bisect(stores, 16, 2064, 1)
    assert (lost, kept) == (boundary - 1, boundary)


@pytest.mark.parametrize("resolution", [2, 5, 10])
def test_boundary_within_a_coarser_step(resolution):
    stores, _ = counting(333)
    lost, kept = study.bisect(stores, 16, 2064, resolution)
    assert lost < 333 <= kept
    assert kept - lost <= resolution


def test_both_orders_of_bracket_ends():
    stores, _ = counting(321)
    assert study.bisect(stores, 2064, 16, 1) == study.bisect(stores, 16, 2064, 1) == (320, 321)


def test_reversed_sense_finds_the_same_edge():
    lost, kept = study.bisect(lambda width: width < 321, 16, 2064, 1)
    assert (lost, kept) == (321, 320)


@pytest.mark.parametrize("boundary", [10, 3000])
def test_bracket_whose_ends_agree_raises(boundary):
    stores, asked = counting(boundary)
    with pytest.raises(BracketError, match="both bracket ends"):
        study.bisect(stores, 16, 2064, 1)
    assert asked == [16, 2064]


def test_bracket_at_the_step_limit_asks_for_no_midpoint():
    stores, asked = counting(105)
    assert study.bisect(stores, 100, 110, 10) == (100, 110)
    assert asked == [100, 110]


def test_bracket_just_past_the_step_limit_asks_for_one_midpoint():
    stores, asked = counting(105)
    assert study.bisect(stores, 100, 111, 10) == (100, 105)
    assert asked == [100, 111, 105]


def test_step_count_just_past_a_power_of_two():
    assert study.bisection_steps(16, 2064, 1) == 11
    assert study.bisection_steps(16, 2065, 1) == 12
    assert study.bisection_steps(100, 110, 10) == 0
    assert study.bisection_steps(100, 111, 10) == 1


def test_step_count_covers_every_path():
    for boundary in range(17, 2065, 7):
        stores, asked = counting(boundary)
        study.bisect(stores, 16, 2064, 1)
        assert len(asked) - 2 == study.bisection_steps(16, 2064, 1)


@pytest.mark.parametrize("bracket", [(16, 2064, 0), (16.5, 2064, 1), (16, 2064, 0.5)])
def test_fractional_bracket_raises(bracket):
    with pytest.raises(BracketError):
        study.bisect(lambda width: True, *bracket)


def test_session_bracket_must_be_a_power_of_two():
    assert len(study.session_runs()) == 3 + 11
    with pytest.raises(BracketError, match="power of two"):
        study.session_runs(16, 2065, 1)


# -----------------------------------------------------------------------------
# Storage judgement
# -----------------------------------------------------------------------------

def test_storage_at_ten_percent_of_the_rail():
    assert study.judge(0.099 * SUPPLY, 0) is True
    assert study.judge(0.901 * SUPPLY, 1) is True
    assert study.judge(0.099 * SUPPLY, 1) is False
    with pytest.raises(UndecidedError):
        study.judge(0.101 * SUPPLY, 0)
    with pytest.raises(UndecidedError):
        study.judge(0.899 * SUPPLY, 1)
    with pytest.raises(UndecidedError):
        study.judge(0.5 * SUPPLY, 0)


# -----------------------------------------------------------------------------
# Session replay
# -----------------------------------------------------------------------------

BOUNDARIES = {"store1_5f": 78, "store0_5f": 127, "store1_150f": 685, "store0_150f": 904}


def session_output(boundaries=BOUNDARIES, after=None):
    """Tagged lines that the session prints, with its own bisection rule."""
    after = after or {}
    lines = []
    brackets = {case.name: [study.LOW, study.HIGH] for case in study.CASES}
    for run in study.session_runs():
        for case in study.CASES:
            name = case.name
            if run == "low":
                width = study.LOW
            elif run == "high":
                width = study.HIGH
            elif run == "probe":
                width = study.PROBE_WIDTH
            else:
                width = sum(brackets[name]) // 2
            stored = width >= boundaries[name]
            level = after.get((name, run), study.rail(case.value if stored else case.old))
            lines += [f"SLPOINT pulse_width width_{name} {run} ok {width}",
                      f"SLPOINT pulse_width before_{name} {run} ok {study.rail(case.old)}",
                      f"SLPOINT pulse_width after_{name} {run} ok {level}"]
            if run == "probe":
                lines += [f"SLPOINT pulse_width storage_{name} {run} ok 0.9",
                          f"SLPOINT pulse_width output_{name} {run} ok 0.9"]
            if run.isdigit():
                brackets[name][1 if stored else 0] = width
    return "\n".join(lines) + "\n"


def replay(output):
    values = ngspice.parse(output, "", study.STUDY, study.session_points(),
                           (-SUPPLY, 2 * study.HIGH))
    return [study.analyse(values, case, study.session_runs()) for case in study.CASES]


def test_replay_of_a_consistent_session():
    results = replay(session_output())
    assert {result.case.name: (result.lost, result.kept) for result in results} == \
        {name: (boundary - 1, boundary) for name, boundary in BOUNDARIES.items()}
    assert [result.probe_stores for result in results] == [True, True, False, False]


def test_missing_tagged_line_fails():
    output = session_output().replace("SLPOINT pulse_width after_store0_150f 7 ", "no tag ")
    with pytest.raises(SimulationError, match="no tagged line"):
        replay(output)


@pytest.mark.parametrize("garbled", ["ok", "ok 1.8 1.8", "ok $&after_store0_150f"])
def test_garbled_tagged_line_fails(garbled):
    output = session_output().replace("after_store0_150f 7 ok 1.8", f"after_store0_150f 7 {garbled}")
    assert output != session_output()
    with pytest.raises(SimulationError, match="garbled"):
        replay(output)


def test_failed_measure_fails():
    output = session_output().replace(
        "SLPOINT pulse_width after_store1_5f 3 ",
        "meas tran after_store1_5f find v(q_store1_5f) at=1e-08 failed!\nSLPOINT pulse_width after_store1_5f 3 ")
    with pytest.raises(SimulationError, match="measure failed"):
        replay(output)


def test_undecided_point_fails():
    output = session_output(after={("store1_150f", "9"): 0.5 * SUPPLY})
    with pytest.raises(UndecidedError, match="store1_150f"):
        replay(output)


def test_old_value_not_held_before_the_pulse_fails():
    output = session_output().replace("before_store0_5f 4 ok 1.8", "before_store0_5f 4 ok 0.0")
    with pytest.raises(SimulationError, match="did not hold the old value"):
        replay(output)


def test_session_that_left_the_bisection_fails():
    output = session_output().replace("width_store1_150f 5 ok 720", "width_store1_150f 5 ok 721")
    assert output != session_output()
    with pytest.raises(SimulationError, match="did not simulate"):
        replay(output)


def test_probe_against_the_boundary_fails():
    output = session_output(after={("store1_150f", "probe"): SUPPLY})
    with pytest.raises(UndecidedError, match="disagrees"):
        replay(output)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

CDL = """\
.subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q
MP_I4 Q x VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.12 nf=1 m=1
MN_I4 Q x VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
.ends
"""


def test_devices_become_model_instances():
    lines = study.transistor_lines(CDL)
    assert lines[0] == ".subckt si_dlxtp_1 D GATE VGND VNB VPB VPWR Q"
    assert lines[1].startswith("XMP_I4 Q x VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15 w=1.12 nf=1 ")
    assert "mult=2 m=2" in lines[2]
    assert lines[-1] == ".ends"
    assert not any(line.startswith("M") for line in lines)


def test_netlist_of_another_device_raises():
    with pytest.raises(CdlError):
        study.transistor_lines(CDL.replace("nfet_01v8 L", "nfet_01v8_lvt L"))


def test_deck_bisects_every_case_in_one_session():
    deck = study.deck(CDL)
    assert deck.count("\ntran ") == len(study.session_runs())
    assert deck.count(".control") == 1
    for case in study.CASES:
        assert deck.count(f"alterparam width_{case.name} = ") == len(study.session_runs())
        assert f"cload_{case.name} q_{case.name} 0 {case.load}f" in deck


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_fails_on_an_undecided_point(monkeypatch, capsys):
    def undecided():
        raise UndecidedError("store1_150f at 685 ps: Q at 0.9 V is within 10% of neither rail")
    monkeypatch.setattr(study, "run_study", undecided)
    assert study.main([]) == 1
    assert "neither rail" in capsys.readouterr().err


def test_command_prints_the_table(monkeypatch, capsys):
    results = replay(session_output())
    monkeypatch.setattr(study, "run_study", lambda: {"results": results, "digest": "0" * 12, "seconds": 1.0})
    assert study.main([]) == 0
    output = capsys.readouterr().out
    assert "150          0             903               904" in output
    assert "tt, 1.80 V, 25 C" in output
