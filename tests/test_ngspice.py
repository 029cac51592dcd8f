# =============================================================================
# test_ngspice.py    ngspice runner and tagged-line parser
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import ngspice
from sidelatch.ngspice import SimulationError

CASES    = Path(__file__).parent / "cases" / "ngspice"
POINTS   = [("delay", "0.5"), ("delay", "0.8")]
INTERVAL = (0, 5e-9)
GOOD     = "SLPOINT rc delay 0.5 ok 6.93109E-10\nSLPOINT rc delay 0.8 ok 1.60939E-09\n"


def parse(output, errors=""):
    return ngspice.parse(output, errors, "rc", POINTS, INTERVAL)


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

def test_parse_returns_each_point():
    values = parse("Circuit: * rc\n" + GOOD)
    assert values == {("delay", "0.5"): 6.93109e-10, ("delay", "0.8"): 1.60939e-9}


def test_missing_line_raises():
    with pytest.raises(SimulationError, match="no tagged line"):
        parse(GOOD.splitlines()[0])


def test_repeated_line_raises():
    with pytest.raises(SimulationError, match="repeated"):
        parse(GOOD + "SLPOINT rc delay 0.8 ok 1.60939E-09\n")


def test_failed_measure_raises_even_with_a_value():
    output = ("SLPOINT rc delay 0.5 ok 6.93109E-10\n"
              " meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.8 rise=1 failed!\n"
              "SLPOINT rc delay 0.8 ok 6.93109E-10\n")
    with pytest.raises(SimulationError, match="measure failed before 'SLPOINT rc delay 0.8"):
        parse(output)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_value_raises(text):
    with pytest.raises(SimulationError, match="non-finite"):
        parse(f"SLPOINT rc delay 0.5 ok 6.93109E-10\nSLPOINT rc delay 0.8 ok {text}\n")


@pytest.mark.parametrize("line", [
    "SLPOINT rc delay 0.8 ok",
    "SLPOINT rc delay 0.8 ok 1.6E-09 extra",
    "SLPOINT rc delay 0.8 ok $&delay",
    "note SLPOINT rc delay 0.8 ok 1.6E-09",
])
def test_garbled_line_raises(line):
    with pytest.raises(SimulationError, match="garbled"):
        parse(f"SLPOINT rc delay 0.5 ok 6.93109E-10\n{line}\n")


@pytest.mark.parametrize("text", ["0", "-1e-12", "5e-9", "6e-9"])
def test_value_outside_interval_raises(text):
    with pytest.raises(SimulationError, match="outside"):
        parse(f"SLPOINT rc delay 0.5 ok 6.93109E-10\nSLPOINT rc delay 0.8 ok {text}\n")


def test_other_study_status_or_point_raises():
    with pytest.raises(SimulationError, match="study"):
        parse(GOOD.replace("SLPOINT rc delay 0.8", "SLPOINT other delay 0.8"))
    with pytest.raises(SimulationError, match="status"):
        parse(GOOD.replace("0.8 ok", "0.8 bad"))
    with pytest.raises(SimulationError, match="not asked for"):
        parse(GOOD + "SLPOINT rc delay 0.9 ok 1.7E-09\n")


def test_error_on_standard_error_raises():
    with pytest.raises(SimulationError, match="out of interval"):
        parse(GOOD, "Error: measure  delay  trig(TARG) : out of interval\n")


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def test_rc_deck_runs(tmp_path):
    values = ngspice.run((CASES / "rc_delay.sp").read_text(), tmp_path, "rc", POINTS, INTERVAL)
    assert values[("delay", "0.5")] == pytest.approx(0.693e-9, rel=0.01)
    assert (tmp_path / ".spiceinit").read_text().count("set num_threads=1") == 1


def test_failed_measure_in_ngspice_stops_the_run(tmp_path):
    deck = (CASES / "rc_unreachable.sp").read_text()
    with pytest.raises(SimulationError, match="measure failed"):
        ngspice.run(deck, tmp_path, "rc", [("delay", "0.5"), ("delay", "2.0")], INTERVAL)


def test_missing_model_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.model_file(kit="nokit")
    deck = f"* nokit\n.lib {tmp_path}/nokit/libs.tech/combined/sky130.lib.spice tt\n.end\n"
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run(deck, tmp_path / "run", "rc", POINTS, INTERVAL)


def test_missing_binary_raises(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        ngspice.run(GOOD, tmp_path, "rc", POINTS, INTERVAL, ngspice="sidelatch-no-such-ngspice")


def test_non_zero_exit_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with code 1"):
        ngspice.run("* empty\n.end\n", tmp_path, "rc", POINTS, INTERVAL, ngspice="false")


def test_point_count_limit(tmp_path):
    points = [("delay", str(index)) for index in range(ngspice.MAXIMUM_POINTS + 1)]
    with pytest.raises(SimulationError, match="limit"):
        ngspice.run("* many\n.end\n", tmp_path, "rc", points, INTERVAL)


# -----------------------------------------------------------------------------
# Intervals by arc
# -----------------------------------------------------------------------------

def test_interval_by_arc_is_applied_to_its_own_arc():
    points = [("delay", "0.5"), ("energy", "0.5")]
    output = "SLPOINT rc delay 0.5 ok 6.9E-10\nSLPOINT rc energy 0.5 ok -2E-15\n"
    intervals = {"delay": (0, 5e-9), "energy": (-1e-12, 1e-12)}
    values = ngspice.parse(output, "", "rc", points, intervals)
    assert values[("energy", "0.5")] == -2e-15
    with pytest.raises(SimulationError, match="outside"):
        ngspice.parse(output, "", "rc", points, {"delay": (0, 5e-9), "energy": (0, 1e-12)})


def test_interval_missing_for_an_arc_raises():
    with pytest.raises(SimulationError, match="no interval is given for arc energy"):
        ngspice.parse(GOOD, "", "rc", POINTS + [("energy", "0.5")], {"delay": (0, 5e-9)})


def test_empty_interval_raises():
    with pytest.raises(SimulationError, match="is empty"):
        ngspice.parse(GOOD, "", "rc", POINTS, (5e-9, 0))
