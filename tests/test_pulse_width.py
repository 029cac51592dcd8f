# =============================================================================
# test_pulse_width.py    bisection, session replay and stand-in latch session
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import corners, ngspice
from sidelatch.cdl import CdlError
from sidelatch.ngspice import SimulationError
from sidelatch.studies import pulse_width as study
from sidelatch.studies import report
from sidelatch.studies.pulse_width import BracketError, UndecidedError

CASES   = Path(__file__).parent / "cases" / "pulse_width"
TYPICAL = corners.corner()
SLOW    = corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)
SUPPLY  = TYPICAL.supply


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
    assert study.judge(0.099 * SUPPLY, 0, SUPPLY) is True
    assert study.judge(0.901 * SUPPLY, 1, SUPPLY) is True
    assert study.judge(0.099 * SUPPLY, 1, SUPPLY) is False
    with pytest.raises(UndecidedError):
        study.judge(0.101 * SUPPLY, 0, SUPPLY)
    with pytest.raises(UndecidedError):
        study.judge(0.899 * SUPPLY, 1, SUPPLY)
    with pytest.raises(UndecidedError):
        study.judge(0.5 * SUPPLY, 0, SUPPLY)


def test_storage_follows_the_supply_of_the_corner():
    assert study.judge(1.45, 1, SLOW.supply) is True
    with pytest.raises(UndecidedError):
        study.judge(1.43, 1, SLOW.supply)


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
            level = after.get((name, run), study.rail(case.value if stored else case.old, SUPPLY))
            lines += [f"SLPOINT pulse_width width_{name} {run} ok {width}",
                      f"SLPOINT pulse_width before_{name} {run} ok {study.rail(case.old, SUPPLY)}",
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
    return [study.analyse(values, case, study.session_runs(), SUPPLY) for case in study.CASES]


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


def test_devices_take_the_diffusion_of_one_finger():
    lines = study.transistor_lines(CDL)
    assert "ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd=0.2589 nrs=0.2589 " in lines[1]
    assert "ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 " in lines[2]
    for line, width in ((lines[1], 1.12), (lines[2], 0.42)):
        fields = dict(field.split("=") for field in line.split()[6:])
        for name, value in corners.diffusion(width).items():
            assert float(fields[name]) == pytest.approx(value, rel=1e-3)


def test_netlist_of_another_device_raises():
    with pytest.raises(CdlError):
        study.transistor_lines(CDL.replace("nfet_01v8 L", "nfet_01v8_lvt L"))


def test_netlist_with_ports_in_another_order_raises():
    with pytest.raises(CdlError):
        study.transistor_lines(CDL.replace("D GATE VGND", "GATE D VGND"))


def test_deck_bisects_every_case_in_one_session():
    deck = study.deck(study.transistor_lines(CDL), TYPICAL)
    assert deck.count("\ntran ") == len(study.session_runs())
    assert deck.count(".control") == 1
    for case in study.CASES:
        assert deck.count(f"alterparam width_{case.name} = ") == len(study.session_runs())
        assert f"cload_{case.name} q_{case.name} 0 {case.load}f" in deck


@pytest.mark.parametrize("corner, high, low", [(TYPICAL, "1.62", "0.18"), (SLOW, "1.44", "0.16")])
def test_deck_takes_the_corner(corner, high, low):
    lines = study.deck(study.transistor_lines(CDL), corner).splitlines()
    assert ngspice.model_line(corner.process) in lines
    assert f".temp {corner.temperature:g}" in lines
    assert f"vpwr vpwr 0 {corner.supply:g}" in lines
    assert "vd_store1_5f d_store1_5f 0 pwl(0 0 950p 0 1050p {:g})".format(corner.supply) in lines
    steps = study.bisection_steps(study.LOW, study.HIGH, study.RESOLUTION)
    for case in study.CASES:
        test = f"if after_{case.name} gt {high}" if case.value else f"if after_{case.name} lt {low}"
        assert lines.count(test) == steps


# -----------------------------------------------------------------------------
# Session on a stand-in latch
# -----------------------------------------------------------------------------

# Charge of the stand-in, as in its netlist: Q crosses mid-supply on
# STANDIN_CAPACITANCE plus the load after a GATE pulse of (C vpwr / 2) / current.
STANDIN               = CASES / "si_dlxtp_1_standin.sp"
STANDIN_CAPACITANCE   = 45e-15
STANDIN_CURRENTS      = {1: 350e-6, 0: 140e-6}


def standin_width(case, currents=STANDIN_CURRENTS):
    charge = (STANDIN_CAPACITANCE + case.load * 1e-15) * SUPPLY / 2
    return charge / currents[case.value] * 1e12


def standin_session(monkeypatch, folder, text=None, cases=study.CASES):
    # The stand-in holds no kit device, so the deck goes without the 10 s model load.
    monkeypatch.setattr(ngspice, "model_line", lambda process: f"* {process} models left out")
    text = text if text is not None else STANDIN.read_text()
    return study.session(text.splitlines(), TYPICAL, folder, cases)


def test_stand_in_widths_lie_between_whole_picoseconds():
    widths = [standin_width(case) for case in study.CASES]
    assert [round(width, 3) for width in widths] == [128.571, 321.429, 501.429, 1253.571]
    assert min(abs(width - round(width)) for width in widths) > 0.4


def test_session_finds_the_least_widths_of_a_stand_in(monkeypatch, tmp_path):
    results = standin_session(monkeypatch, tmp_path)
    assert [result.case for result in results] == study.CASES
    for result in results:
        width = standin_width(result.case)
        assert result.lost < width < result.kept, result.case.name
        assert result.kept - result.lost == study.RESOLUTION
        assert result.probe_stores == (study.PROBE_WIDTH > width)
        assert result.probe_storage + result.probe_output == pytest.approx(SUPPLY, abs=1e-3)
    deck = (tmp_path / "deck.sp").read_text()
    assert deck.count("\ntran ") == len(study.session_runs())


def test_stand_in_just_past_the_bracket_fails(monkeypatch, tmp_path):
    currents = {1: STANDIN_CURRENTS[1], 0: 85e-6}
    heaviest = study.CASES[-1]
    assert heaviest.name == "store0_150f"
    assert study.HIGH < standin_width(heaviest, currents) < study.HIGH + 1
    text = STANDIN.read_text().replace("ifall=140u", "ifall=85u")
    with pytest.raises(BracketError, match="store0_150f: both bracket ends 16 and 2064 lose"):
        standin_session(monkeypatch, tmp_path, text, [heaviest])


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def consistent_outcome():
    return {"results": replay(session_output()), "corner": TYPICAL, "digest": "0" * 12, "seconds": 61.0}


def test_command_fails_on_an_undecided_point(monkeypatch, capsys, tmp_path):
    def undecided():
        raise UndecidedError("store1_150f at 685 ps: Q at 0.9 V is within 10% of neither rail")
    monkeypatch.setattr(study, "run_study", undecided)
    output = tmp_path / "pulse_width.rst"
    assert study.main(["-o", str(output)]) == 1
    assert "neither rail" in capsys.readouterr().err
    assert not output.exists()


def test_command_fails_on_a_missing_corner(monkeypatch, capsys):
    def missing():
        raise corners.CornerError("signoff/sidelatch.limits.toml: no corner tt_025C_1v80")
    monkeypatch.setattr(study, "run_study", missing)
    assert study.main([]) == 1
    assert "no corner" in capsys.readouterr().err


def test_command_prints_the_table(monkeypatch, capsys):
    monkeypatch.setattr(study, "run_study", consistent_outcome)
    assert study.main([]) == 0
    output = capsys.readouterr().out
    assert "150          0             903               904" in output
    assert "tt, 1.80 V, 25 C" in output


def test_command_writes_the_report(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(study, "run_study", consistent_outcome)
    monkeypatch.setattr(study, "commit_name", lambda: "uncommitted changes on 0123abc")
    output = tmp_path / "studies" / "pulse_width.rst"
    assert study.main(["-o", str(output)]) == 0
    assert f"wrote {output}" in capsys.readouterr().out
    text = output.read_text()
    assert text.startswith(".. " + "=" * 77 + "\n.. pulse_width.rst    ")
    assert "source revision  uncommitted changes on 0123abc" in text
    assert "tt_025C_1v80 (tt, 1.80 V, 25 C), combined sky130 models" in text
    assert "sha256 prefix 000000000000" in text
    for name, boundary in BOUNDARIES.items():
        case = next(case for case in study.CASES if case.name == name)
        row = [str(case.load), str(case.value), str(boundary - 1), str(boundary)]
        assert any(line.split()[:4] == row for line in text.splitlines()), name


# -----------------------------------------------------------------------------
# Report parts
# -----------------------------------------------------------------------------

def test_paragraph_keeps_each_number_beside_its_unit():
    lines = report.paragraph("x" * 70 + " rail 5 ns after the fall, 10% of 1.80 V", width=76)
    assert lines[-1] == ""
    assert all(len(line) <= 76 for line in lines)
    assert lines[1].startswith("5 ns after")
    assert "1.80 V" in "\n".join(lines)


def test_section_and_banner_are_ruled():
    assert report.section(2, "Least Widths") == ["2. Least Widths", "---------------", ""]
    banner = report.banner("pulse_width.rst", "least widths")
    assert banner[0] == banner[2] == ".. " + "=" * 77
    assert banner[1] == ".. pulse_width.rst    least widths"


@pytest.mark.parametrize("low, high", [(100, 100), (16, 16)])
def test_empty_bracket_is_refused(low, high):
    with pytest.raises(BracketError, match=f"bracket {low} to {high} is empty"):
        study.bisect(lambda width: width > 50, low, high, 1)
