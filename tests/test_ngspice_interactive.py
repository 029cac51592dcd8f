# =============================================================================
# test_ngspice_interactive.py    ngspice pipe sessions driven by steps
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import ngspice
from sidelatch.ngspice import Interactive, SimulationError

CASES    = Path(__file__).parent / "cases" / "ngspice"
RC       = (CASES / "rc_pipe.sp").read_text()
POINT    = [("delay", "0.5")]
INTERVAL = (0, 5e-9)


def delay(level="0.5", name="delay"):
    return [f"meas tran {name} trig v(in) val=0.5 rise=1 targ v(out) val={level} rise=1",
            f"echo SLPOINT rc delay {level} ok $&{name}"]


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def test_two_steps_with_alter(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        first  = session.step(["tran 10p 5n"] + delay(), POINT, INTERVAL)
        second = session.step(["alter cload 2p", "destroy all", "tran 10p 5n"] + delay(), POINT, INTERVAL)
    assert first[("delay", "0.5")] == pytest.approx(0.693e-9, rel=0.01)
    assert second[("delay", "0.5")] == pytest.approx(1.386e-9, rel=0.01)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICE_INIT
    output = (tmp_path / "output.txt").read_text()
    assert sum(line.startswith("SLPOINT rc delay 0.5 ok") for line in output.splitlines()) == 2
    assert "SLMARK 2" in output


def test_let_vector_and_two_points(tmp_path):
    points = [("delay", "0.5"), ("delay", "0.8")]
    commands = ["tran 10p 5n", "let shifted = v(out) + 0.1"] + delay() + [
        "meas tran late trig v(in) val=0.5 rise=1 targ shifted val=0.8 rise=1",
        "echo SLPOINT rc delay 0.8 ok $&late"]
    with Interactive(RC, tmp_path, "rc") as session:
        values = session.step(commands, points, INTERVAL)
    assert values[("delay", "0.5")] < values[("delay", "0.8")]


def test_failed_measure_names_the_step(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        session.step(["tran 10p 5n"] + delay(), POINT, INTERVAL)
        with pytest.raises(SimulationError, match="step 2 in .*measure failed"):
            session.step(["tran 10p 5n"] + delay() + delay("2.0", "high"),
                         POINT + [("delay", "2.0")], INTERVAL)
    assert (tmp_path / "output.txt").is_file()


def test_step_without_tagged_line_raises(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="step 1 in .*no tagged line"):
            session.step(["tran 10p 5n"], POINT, INTERVAL)


def test_garbled_value_raises(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="step 1 in .*garbled value 'abc'"):
            session.step(["echo SLPOINT rc delay 0.5 ok abc"], POINT, INTERVAL)


def test_point_not_asked_for_raises(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="not asked for"):
            session.step(["tran 10p 5n"] + delay() + ["echo SLPOINT rc delay 0.9 ok 1e-9"],
                         POINT, INTERVAL)


def test_unknown_command_raises(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="no such command"):
            session.step(["tran 10p 5n", "nosuchcommand"] + delay(), POINT, INTERVAL)


def test_aborted_transient_raises(tmp_path):
    deck = (CASES / "feedback_abort.sp").read_text()
    with Interactive(deck, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="step 1 in .*(timestep too small|aborted)"):
            session.step(["tran 1p 1n", "echo SLPOINT rc delay 0.5 ok 1e-9"], POINT, INTERVAL)


def test_timestep_too_small_is_named_before_the_measures_it_fails(tmp_path):
    deck = (CASES / "feedback_abort.sp").read_text()
    with Interactive(deck, tmp_path, "rc") as session:
        with pytest.raises(ngspice.TimestepError, match="step 1 in .*stopped the transient: .*Timestep too small"):
            session.step(["tran 1p 1n", "meas tran late find v(out) at=0.9n", "echo SLPOINT rc delay 0.5 ok $&late"],
                         POINT, INTERVAL)
        # the session goes on
        with pytest.raises(SimulationError, match="step 2 in .*measure failed") as raised:
            session.step(["meas tran gone find v(out) at=2n", "echo SLPOINT rc delay 0.5 ok $&gone"], POINT, INTERVAL)
        assert not isinstance(raised.value, ngspice.TimestepError)


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_step_limit(tmp_path):
    command = ["echo SLPOINT rc delay 0.5 ok 1e-9"]
    with Interactive(RC, tmp_path, "rc", steps=2) as session:
        session.step(command, POINT, INTERVAL)
        session.step(command, POINT, INTERVAL)
        with pytest.raises(SimulationError, match="step 3 in .*more than 2 steps"):
            session.step(command, POINT, INTERVAL)


def test_command_size_limit(tmp_path):
    # filler line and the marker echo fill the limit exactly
    filler = "*" * (ngspice.MAXIMUM_COMMAND_BYTES - len("echo SLMARK 1\n") - 1)
    with Interactive(RC, tmp_path, "rc") as session:
        assert session.step([filler], [], INTERVAL) == {}
        with pytest.raises(SimulationError, match="the limit is"):
            session.step([filler + "*"], [], INTERVAL)


def test_command_holding_the_marker_raises(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match="marker"):
            session.step(["echo SLMARK 1"], POINT, INTERVAL)


# -----------------------------------------------------------------------------
# Process
# -----------------------------------------------------------------------------

def test_quit_inside_a_step_raises_with_last_lines(tmp_path):
    with Interactive(RC, tmp_path, "rc") as session:
        with pytest.raises(SimulationError, match=r"ended before the end of step 1 .*quit"):
            session.step(["quit"], POINT, INTERVAL)
    assert "quit" in (tmp_path / "output.txt").read_text()


def test_missing_binary_raises(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        with Interactive(RC, tmp_path, "rc", ngspice="sidelatch-no-such-ngspice"):
            pass


def test_missing_included_file_raises(tmp_path):
    deck = f"* nokit\n.lib {tmp_path}/nokit/libs.tech/combined/sky130.lib.spice tt\n.end\n"
    with pytest.raises(SimulationError, match="missing"):
        with Interactive(deck, tmp_path / "run", "rc"):
            pass


def test_error_while_loading_raises(tmp_path):
    deck = (CASES / "rc_unknown.sp").read_text()
    with pytest.raises(SimulationError, match="error loading .*nosuchcell"):
        with Interactive(deck, tmp_path, "rc"):
            pass
    assert "nosuchcell" in (tmp_path / "output.txt").read_text()


def test_control_section_raises(tmp_path):
    with pytest.raises(SimulationError, match=".control"):
        with Interactive((CASES / "rc_delay.sp").read_text(), tmp_path, "rc"):
            pass
