# =============================================================================
# test_edff_sizing.py    searches, judgements and report of the edff study
# =============================================================================

import re
from pathlib import Path

import pytest

from sidelatch import corners, ngspice
from sidelatch.ngspice import SimulationError
from sidelatch.studies import edff_sizing as study
from sidelatch.studies.edff_sizing import BracketError, Excursion, StudyError, UndecidedError

CASES   = Path(__file__).parent / "cases" / "edff_sizing"
TYPICAL = corners.corner()
SLOW    = corners.corner("ss_100C_1v60")
FAST    = study.FAST
SUPPLY  = TYPICAL.supply
PORTS   = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q")


def counting(boundary):
    asked = []

    def passes(value):
        asked.append(value)
        return value >= boundary
    return passes, asked


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [-63, 0, 79, 361, 960])
def test_boundary_found_within_the_step(boundary):
    passes, _ = counting(boundary)
    assert study.bisect(passes, *study.SETUP_BRACKET) == (boundary - 1, boundary)


def test_passing_low_end_finds_the_same_edge():
    assert study.bisect(lambda value: value < 300, 0, 1024) == (300, 299)


@pytest.mark.parametrize("boundary, state", [(-64, "pass"), (961, "fail")])
def test_bracket_whose_ends_agree_raises(boundary, state):
    passes, asked = counting(boundary)
    with pytest.raises(BracketError, match=f"both bracket ends -64 and 960 {state}"):
        study.bisect(passes, *study.SETUP_BRACKET)
    assert asked == [-64, 960]


def test_bracket_just_past_the_step_asks_for_one_midpoint():
    passes, asked = counting(101)
    assert study.bisect(passes, 100, 101) == (100, 101)
    assert asked == [100, 101]
    passes, asked = counting(101)
    assert study.bisect(passes, 100, 102) == (100, 101)
    assert asked == [100, 102, 101]


@pytest.mark.parametrize("bracket", [(0, 1024, 0), (0.5, 1024, 1), (0, 1024, 0.5), (7, 7, 1)])
def test_bad_bracket_raises(bracket):
    with pytest.raises(BracketError):
        study.bisect(lambda value: value > 3, *bracket)


# -----------------------------------------------------------------------------
# Judgement of levels
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("supply", [TYPICAL.supply, SLOW.supply, FAST.supply])
def test_level_at_ten_percent_of_each_rail(supply):
    assert study.level_of(0.0999 * supply, supply, "Q") == 0
    assert study.level_of(-0.0999 * supply, supply, "Q") == 0
    assert study.level_of(0.9001 * supply, supply, "Q") == 1
    assert study.level_of(1.0999 * supply, supply, "Q") == 1
    for outside in (0.1001, -0.1001, 0.8999, 1.1001, 0.5):
        with pytest.raises(UndecidedError, match="neither rail"):
            study.level_of(outside * supply, supply, "Q")


def test_excursion_takes_either_side_of_the_rail():
    assert study.excursion(0.18, -0.01, 0, SUPPLY) == pytest.approx(0.1)
    assert study.excursion(0.01, -0.27, 0, SUPPLY) == pytest.approx(0.15)
    assert study.excursion(1.8, 1.5, 1, SUPPLY) == pytest.approx(1 / 6)
    assert study.excursion(1.9, 1.7, 1, SUPPLY) == pytest.approx(1 / 18)


@pytest.mark.parametrize("q_share, err_share, expected", [
    (0.0999, 0.0999, True), (0.1001, 0.0, False), (0.0, 0.1001, False), (0.1, 0.1, True)])
def test_hold_at_ten_percent(q_share, err_share, expected):
    assert study.hold_passes(q_share, err_share, 0.0, 0, SUPPLY) is expected
    assert study.hold_passes(q_share, err_share, SUPPLY, 1, SUPPLY) is expected


def test_hold_with_the_other_value_stored_fails():
    assert study.hold_passes(0.0, 0.0, SUPPLY, 0, SUPPLY) is False


def test_hold_with_an_undecided_end_raises():
    with pytest.raises(UndecidedError, match="Q at the end"):
        study.hold_passes(0.0, 0.0, 0.5 * SUPPLY, 0, SUPPLY)


@pytest.mark.parametrize("delay, expected", [(283.5, True), (283.6, False)])
def test_setup_at_five_percent_over_the_long_delay(delay, expected):
    assert study.setup_passes(delay, 270.0, 3000.0, SUPPLY, 1, SUPPLY) is expected


def test_setup_without_a_crossing_fails():
    assert study.setup_passes(3000.0 - study.STEP, 2900.0, 3000.0, SUPPLY, 1, SUPPLY) is False
    assert study.setup_passes(280.0, 270.0, 3000.0, 0.0, 1, SUPPLY) is False


@pytest.mark.parametrize("err_share, clean", [(0.0999, True), (0.1001, False)])
def test_width_with_err_at_ten_percent(err_share, clean):
    judged = study.width_judgement(SUPPLY, 0.95 * SUPPLY, err_share, 1, SUPPLY)
    assert judged == {"main": True, "shadow": True, "clean": clean}


def test_width_with_one_part_lost():
    assert study.width_judgement(SUPPLY, 0.0, 0.0, 1, SUPPLY) == {"main": True, "shadow": False, "clean": False}
    assert study.width_judgement(SUPPLY, 0.0, 0.0, 0, SUPPLY) == {"main": False, "shadow": True, "clean": False}
    with pytest.raises(UndecidedError, match="hb at the end"):
        study.width_judgement(SUPPLY, 0.5 * SUPPLY, 0.0, 1, SUPPLY)


# -----------------------------------------------------------------------------
# Worst, least and greatest
# -----------------------------------------------------------------------------

def test_later_close_in_both_orders():
    assert study.later({"rise": 361, "fall": 280}) == ("rise", 361)
    assert study.later({"rise": 280, "fall": 361}) == ("fall", 361)
    assert study.later({"fall": 361, "rise": 280}) == ("fall", 361)


def test_larger_width_in_both_orders():
    assert study.larger(140, 229) == study.larger(229, 140) == 229


def test_largest_excursion_in_both_orders():
    small = Excursion(0.003, "fall", "after", 282)
    big = Excursion(0.004, "rise", "before", 79)
    assert study.largest([small, big]) is big
    assert study.largest([big, small]) is big


def test_no_excursion_raises():
    with pytest.raises(StudyError, match="no legal capture"):
        study.largest([])


def test_combined_width_takes_the_larger_part_in_both_orders():
    least = {("low", "main"): 141, ("low", "shadow"): 229, ("low", "clean"): 229,
             ("high", "main"): 140, ("high", "shadow"): 136, ("high", "clean"): 140}
    widths = study.Widths(least)
    assert widths.combined("low") == (229, "shadow")
    assert widths.combined("high") == (140, "main")


def test_combined_width_above_both_parts_is_set_by_err():
    widths = study.Widths({("high", "main"): 140, ("high", "shadow"): 136, ("high", "clean"): 150})
    assert widths.combined("high") == (150, "ERR")


def test_combined_width_below_a_part_raises():
    widths = study.Widths({("high", "main"): 140, ("high", "shadow"): 136, ("high", "clean"): 139})
    with pytest.raises(UndecidedError, match="main part needs 140 ps"):
        widths.combined("high")


def test_skew_and_ratios_in_both_orders():
    assert study.skew(270.0, 263.0) == study.skew(263.0, 270.0) == pytest.approx(7 / 266.5)
    rows = study.ratio_rows({"rise": 270.0, "fall": 263.0}, {"rise": 240.0, "fall": 250.0})
    assert rows[2] == ("larger edge", 270.0, 250.0, pytest.approx(1.08))
    rows = study.ratio_rows({"rise": 263.0, "fall": 270.0}, {"rise": 250.0, "fall": 240.0})
    assert rows[2] == ("larger edge", 270.0, 250.0, pytest.approx(1.08))
    assert [row[0] for row in rows] == ["Q rise", "Q fall", "larger edge"]


def test_targets_just_inside_and_past_each_limit():
    assert study.skew_meets(0.10) and not study.skew_meets(0.1001)
    assert (study.skew_verdict(0.10), study.skew_verdict(0.1001)) == ("meets at 5 fF", "misses")
    assert study.excursion_meets(0.0999) and not study.excursion_meets(0.10)
    assert study.delay_meets(1.1) and not study.delay_meets(1.1001)
    assert study.area_meets(54.3456, 27.1728) and not study.area_meets(54.35, 27.1728)


@pytest.mark.parametrize("corner, tw, expected", [
    (TYPICAL, 200.0, True), (TYPICAL, 199.9, False), (TYPICAL, 300.0, True), (TYPICAL, 300.1, False),
    (SLOW, 100.1, True), (SLOW, 100.0, False), (FAST, 100.1, True), (FAST, 99.9, False)])
def test_window_limits(corner, tw, expected):
    assert study.window_limit(corner, tw) is expected


# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------

def crossings(pairs, level=0.5):
    """50% crossing times of a PWL of (ps, 0..1) pairs."""
    found = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("offset", [-64, 0, 79, study.LONG_OFFSET])
def test_capture_moves_d_offset_before_the_edge(offset):
    segment = study.capture_segment("rise", offset)
    clk = crossings(segment.clk)
    assert len(clk) == 3
    assert clk[2] - crossings(segment.data)[0] == pytest.approx(offset)
    assert (segment.old, segment.new) == (0, 1)
    assert segment.end == pytest.approx(max(clk[2], clk[2] - offset) + study.SPAN / 2 + study.WAIT)


def test_capture_past_the_low_phase_raises():
    study.capture_segment("fall", study.PHASE - study.SPAN)
    with pytest.raises(StudyError, match="outside the clock low phase"):
        study.capture_segment("fall", study.PHASE - study.SPAN + 1)


def test_hold_moves_d_after_the_edge():
    segment = study.hold_segment("fall", 361)
    assert crossings(segment.data)[0] - crossings(segment.clk)[-1] == pytest.approx(361)
    assert (segment.old, segment.new) == (1, 1)


@pytest.mark.parametrize("kind, width", [("high", 16), ("high", 300), ("low", 16), ("low", 1040)])
def test_width_pulse_keeps_its_fifty_percent_width(kind, width):
    segment = study.width_segment(kind, 1, width)
    clk = crossings(segment.clk)
    assert clk[-1] - clk[-2] == pytest.approx(width)
    assert segment.marks["start"] < clk[-2]
    assert clk[-2] - crossings(segment.data)[0] == pytest.approx(study.DATA_GAP)
    assert segment.clk[-1][1] == (0 if kind == "high" else 1)


# -----------------------------------------------------------------------------
# Netlists, corners and areas
# -----------------------------------------------------------------------------

def test_fast_corner_is_the_studys_own():
    assert study.corner_of("ff_n40C_1v95") == corners.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    assert study.corner_of("ss_100C_1v60") == SLOW
    with pytest.raises(corners.CornerError, match="no corner ff_100C_1v95"):
        study.corner_of("ff_100C_1v95")


def test_draft_becomes_model_instances():
    bench = study.schematic_bench(CASES / "si_edff_1_draft.cdl")
    assert bench.ports == PORTS and bench.has_error and bench.internal
    assert bench.lines[0] == ".subckt si_edff_1 " + " ".join(PORTS)
    assert len([line for line in bench.lines if line.startswith("XM")]) == 56


def test_reference_ports_over_a_continuation_line():
    bench = study.reference_bench(CASES / "reference.spice")
    assert bench.ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert not bench.has_error and not bench.internal
    deck = study.deck(bench, TYPICAL, "window")
    assert "x1 clk d 0 0 vpwr vpwr q sky130_fd_sc_hs__dfxtp_1" in deck
    assert "cq q 0 5f" in deck and "cerr" not in deck


@pytest.mark.parametrize("case, problem", [
    ("extra_port.spice", "ports SCE that the bench does not drive"),
    ("si_edff_1_draft.cdl", "0 .subckt sky130_fd_sc_hs__dfxtp_1 found")])
def test_reference_netlist_that_cannot_be_benched_raises(case, problem):
    with pytest.raises(StudyError, match=problem):
        study.reference_bench(CASES / case)


def test_deck_loads_q_and_err_at_the_corner():
    bench = study.schematic_bench(CASES / "si_edff_1_draft.cdl")
    lines = study.deck(bench, SLOW, "window").splitlines()
    assert ngspice.model_line("ss") in lines
    assert ".temp 100" in lines and "vpwr vpwr 0 1.6" in lines
    assert "cq q 0 5f" in lines and "cerr err 0 5f" in lines
    assert "x1 clk d 0 0 vpwr vpwr err q si_edff_1" in lines
    assert ".control" not in lines


def test_missing_reference_module_raises(monkeypatch):
    def missing(name):
        raise ModuleNotFoundError(f"No module named {name!r}")
    monkeypatch.setattr(study.importlib, "import_module", missing)
    with pytest.raises(StudyError, match="hs_reference cannot be imported"):
        study.hs_reference()


def test_area_from_the_lef_or_not_drawn(tmp_path):
    assert study.drawn_area(lef=CASES / "si_edff_1.lef") == pytest.approx(21.12 * 3.33)
    assert study.drawn_area(lef=tmp_path / "si_edff_1.lef") is None
    with pytest.raises(StudyError, match="has no SIZE"):
        study.drawn_area(lef=CASES / "no_size.lef")


# -----------------------------------------------------------------------------
# Stand-in cell behind the tagged lines
# -----------------------------------------------------------------------------

SCHEMATIC = study.Bench("schematic", study.CELL, CASES / "si_edff_1_draft.cdl", (), PORTS, "0" * 12, True)
REFERENCE = study.Bench("reference", study.REFERENCE, CASES / "reference.spice", (),
                        ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), "1" * 12, False)


def pairs_of(commands, source, supply):
    line = next(line for line in commands if line.startswith(f"alter @{source}[pwl]"))
    numbers = [float(word) for word in line.split("[ ")[1].split(" ]")[0].split()]
    return [(numbers[index] * 1e12, numbers[index + 1] / supply) for index in range(0, len(numbers), 2)]


class StandIn:
    """Printed values of an ideal flip-flop whose limits are fixed numbers (ps); edit and drop
    change the tagged lines that it prints."""

    def __init__(self, **limits):
        self.setup  = limits.get("setup", {"rise": 79, "fall": 76})
        self.closes = limits.get("closes", {"rise": 361, "fall": 280})
        self.delays = limits.get("delays", {"rise": 270.0, "fall": 263.0})
        self.main   = limits.get("main", {"high": 140, "low": 141})
        self.shadow = limits.get("shadow", {"high": 136, "low": 229})
        self.glitch = limits.get("glitch", 0.002)
        self.early  = limits.get("early", self.glitch)
        self.supply = limits.get("supply", SUPPLY)
        self.edit   = limits.get("edit", {})
        self.drop   = limits.get("drop", ())
        self.calls  = 0

    def values(self, names, commands):
        supply = self.supply
        clk, data = pairs_of(commands, "vclk", supply), pairs_of(commands, "vd", supply)
        old, new = round(data[0][1]), round(data[-1][1])
        edge = "rise" if new else "fall"
        edges = crossings(clk)
        if not crossings(data):
            return {"q_start": old * supply, "err_start": 0.0, "hb_start": old * supply, "q_end": old * supply,
                    "hb_end": old * supply, "err_max": self.glitch, "err_min": -0.01,
                    "p_open": 215.8, "p_close": 480.0}
        moved = crossings(data)[0]
        values = {"q_start": old * supply, "err_start": 0.0, "hb_start": old * supply,
                  "err_min": -0.01, "p_open": 215.8, "p_close": 486.0}
        if "q_delay" in names:
            offset = round(edges[-1] - moved)
            captured = offset >= self.setup[edge] - 20
            late = 0.0 if offset >= self.setup[edge] else 0.2
            values.update(q_delay=self.delays[edge] * (1 + late) if captured else 3000.0,
                          q_end=(new if captured else old) * supply,
                          err_max=self.early if offset >= 0 else supply, hb_end=new * supply)
        elif "q_max" in names:
            offset = round(moved - edges[-1])
            caught = offset < self.closes[edge]
            values.update(q_end=old * supply, q_max=old * supply, q_min=old * supply,
                          err_max=supply if caught else self.glitch, hb_end=(new if caught else old) * supply)
        else:
            kind = "high" if clk[-1][1] < 0.5 else "low"
            width = round(edges[-1] - edges[-2])
            main, shadow = width >= self.main[kind], width >= self.shadow[kind]
            values.update(q_end=(new if main else old) * supply, hb_end=(new if shadow else old) * supply,
                          err_max=supply if main != shadow else self.glitch)
        return values

    def __call__(self, commands, points, intervals):
        self.calls += 1
        names = [name for name, _ in points]
        values = self.values(names, commands)
        lines = []
        for name, point in points:
            if name in self.drop:
                continue
            text = self.edit.get(name, repr(values[name]))
            lines.append(f"{ngspice.TAG} {study.STUDY} {name} {point} ok {text}")
        return ngspice.parse("\n".join(lines) + "\n", "", study.STUDY, points, intervals)


def test_window_group_of_the_stand_in():
    runner = study.Runner(StandIn(), SCHEMATIC, TYPICAL)
    window = study.window_group(runner)
    assert window.delays == {"rise": 270.0, "fall": 263.0}
    assert window.tw == pytest.approx(480.0 - 215.8)
    assert window.switching == {"rise": pytest.approx(270.2), "fall": pytest.approx(270.2)}
    assert window.setups == {"rise": 79, "fall": 76}
    assert window.closes == {"rise": 361, "fall": 280}
    assert len(window.excursions) == 2 * (1 + len(study.SETUP_MARGINS) + len(study.CLOSE_MARGINS))
    assert min(entry.offset for entry in window.excursions if entry.side == "after" and entry.edge == "fall") == 282
    assert study.largest(window.excursions).share == pytest.approx(0.01 / SUPPLY)


def test_close_at_the_bracket_end_is_found_and_one_past_it_fails():
    runner = study.Runner(StandIn(closes={"rise": 1024, "fall": 280}), SCHEMATIC, TYPICAL)
    assert study.close_search(runner, "rise") == 1024
    runner = study.Runner(StandIn(closes={"rise": 1025, "fall": 280}), SCHEMATIC, TYPICAL)
    with pytest.raises(BracketError, match="D-side close of D rise: both bracket ends 0 and 1024 fail"):
        study.close_search(runner, "rise")


def test_setup_past_the_bracket_fails():
    runner = study.Runner(StandIn(setup={"rise": 961, "fall": 76}), SCHEMATIC, TYPICAL)
    with pytest.raises(BracketError, match="setup of D rise: both bracket ends -64 and 960 fail"):
        study.setup_search(runner, "rise", 270.0)


def test_glitch_in_a_legal_capture_is_reported():
    runner = study.Runner(StandIn(early=0.2), SCHEMATIC, TYPICAL)
    window = study.window_group(runner)
    worst = study.largest(window.excursions)
    assert worst.share == pytest.approx(0.2 / SUPPLY)
    assert worst.where() == "D rise 1500 ps before CLK"


def test_widths_group_of_the_stand_in():
    widths = study.widths_group(study.Runner(StandIn(), SCHEMATIC, TYPICAL))
    assert {key: value for key, value in widths.least.items() if key[1] != "clean"} == {
        ("high", "main"): 140, ("high", "shadow"): 136, ("low", "main"): 141, ("low", "shadow"): 229}
    assert widths.combined("high") == (140, "main")
    assert widths.combined("low") == (229, "shadow")


def test_width_at_the_bracket_end_is_found_and_one_past_it_fails():
    runner = study.Runner(StandIn(shadow={"high": 136, "low": 1040}), SCHEMATIC, TYPICAL)
    assert study.widths_group(runner).least[("low", "shadow")] == 1040
    runner = study.Runner(StandIn(shadow={"high": 136, "low": 1041}), SCHEMATIC, TYPICAL)
    with pytest.raises(BracketError, match="CLK low width, shadow: both bracket ends 16 and 1040 fail"):
        study.widths_group(runner)


def test_reference_is_judged_by_q_alone():
    stand_in = StandIn()
    window = study.window_group(study.Runner(stand_in, REFERENCE, TYPICAL))
    assert window.delays == {"rise": 270.0, "fall": 263.0} and window.tw is None and not window.closes
    assert stand_in.calls == 2 and not window.switching
    widths = study.widths_group(study.Runner(StandIn(), REFERENCE, TYPICAL))
    assert widths.least == {("high", "main"): 140, ("low", "main"): 141}


@pytest.mark.parametrize("drop", ["q_delay", "err_max", "hb_end", "p_close"])
def test_missing_tagged_line_fails(drop):
    runner = study.Runner(StandIn(drop=(drop,)), SCHEMATIC, TYPICAL)
    with pytest.raises(SimulationError, match=f"no tagged line, first {drop} t"):
        study.window_group(runner)


@pytest.mark.parametrize("name, text, problem", [
    ("q_end", "$&q_end", "garbled value"), ("err_max", "nan", "non-finite"),
    ("hb_end", "2.5", "outside"), ("p_open", "-3.0", "pulse opens at -3 ps")])
def test_garbled_tagged_value_fails(name, text, problem):
    runner = study.Runner(StandIn(edit={name: text}), SCHEMATIC, TYPICAL)
    with pytest.raises(SimulationError, match=problem):
        study.window_group(runner)


def test_failed_measure_fails():
    def failing(commands, points, intervals):
        output = "meas tran q_cross when q_pushed=0.9 rise=1 failed!\n"
        return ngspice.parse(output, "", study.STUDY, points, intervals)
    with pytest.raises(SimulationError, match="measure failed"):
        study.Runner(failing, SCHEMATIC, TYPICAL).run(study.capture_segment("rise", 100))


@pytest.mark.parametrize("name, level, problem", [
    ("q_start", SUPPLY, "Q did not hold 0"), ("err_start", 0.5 * SUPPLY, "neither rail"),
    ("hb_start", SUPPLY, "hb did not hold 0")])
def test_wrong_state_before_the_edge_fails(name, level, problem):
    runner = study.Runner(StandIn(edit={name: repr(level)}), SCHEMATIC, TYPICAL)
    with pytest.raises(SimulationError, match=problem):
        runner.run(study.hold_segment("rise", 500))


def test_q_that_never_follows_fails():
    runner = study.Runner(StandIn(edit={"q_end": "0.0"}), SCHEMATIC, TYPICAL)
    with pytest.raises(SimulationError, match="Q did not follow the D rise"):
        study.window_group(runner)


def test_transient_stopped_short_runs_again_a_femtosecond_later():
    stand_in, tries = StandIn(), []

    def stopping(commands, points, intervals):
        tries.append(commands[0])
        if len(tries) == 1:
            raise ngspice.TimestepError("ngspice stopped the transient: timestep too small")
        return stand_in(commands, points, intervals)

    values = study.Runner(stopping, SCHEMATIC, TYPICAL).run(study.hold_segment("rise", 500))
    assert values["q_end"] == 0.0 and len(tries) == 2 and tries[0] != tries[1]


def test_transient_stopped_short_twice_fails():
    def stopping(commands, points, intervals):
        raise ngspice.TimestepError("ngspice stopped the transient: timestep too small")
    with pytest.raises(ngspice.TimestepError):
        study.Runner(stopping, SCHEMATIC, TYPICAL).run(study.hold_segment("rise", 500))


def test_corner_named_twice_fails():
    with pytest.raises(corners.CornerError, match="named twice"):
        study.run_study(["tt_025C_1v80", "tt_025C_1v80"], CASES / "si_edff_1_draft.cdl", reference=False)


def test_step_commands_measure_each_quantity_once():
    segment = study.hold_segment("rise", 300)
    commands = study.step_lines(SCHEMATIC, segment, SUPPLY, "t1")
    for name in study.quantities(SCHEMATIC, segment):
        assert sum(line.startswith(f"echo SLPOINT edff_sizing {name} t1 ok $&{name}") for line in commands) == 1
    assert commands[2] == f"tran 5.000000000e-12 {(segment.end + 5) * 1e-12:.9e} 0 5.000000000e-12"
    assert commands[-1] == "destroy all"


# -----------------------------------------------------------------------------
# Session on the draft with the kit models
# -----------------------------------------------------------------------------

def test_draft_session_at_the_typical_corner(tmp_path):
    bench = study.schematic_bench(CASES / "si_edff_1_draft.cdl")
    with ngspice.Interactive(study.deck(bench, TYPICAL, "window"), tmp_path, study.STUDY, steps=3) as simulator:
        runner = study.Runner(simulator.step, bench, TYPICAL)
        delay, (opened, closed), share = study.reference_capture(runner, "rise")
        early = runner.run(study.hold_segment("rise", 0))
        late = runner.run(study.hold_segment("rise", 1024))
    assert 100 < delay < 500 and 100 < closed - opened < 500 and share < 0.1
    assert early["err_max"] > 0.9 * SUPPLY and early["hb_end"] > 0.9 * SUPPLY
    assert late["err_max"] < 0.1 * SUPPLY and late["hb_end"] < 0.1 * SUPPLY
    assert runner.count == 3


# -----------------------------------------------------------------------------
# Command and report
# -----------------------------------------------------------------------------

def outcome(extracted=True, reference=True, area=None):
    corner_list = [TYPICAL, SLOW, FAST]
    results = {}
    for corner in corner_list:
        supply = corner.supply
        found = {("schematic", "window"): study.window_group(study.Runner(StandIn(supply=supply), SCHEMATIC, corner)),
                 ("schematic", "widths"): study.widths_group(study.Runner(StandIn(supply=supply), SCHEMATIC, corner))}
        if reference:
            stand_in = StandIn(delays={"rise": 250.0, "fall": 240.0}, main={"high": 90, "low": 95}, supply=supply)
            found[("reference", "window")] = study.window_group(study.Runner(stand_in, REFERENCE, corner))
            found[("reference", "widths")] = study.widths_group(study.Runner(stand_in, REFERENCE, corner))
        if extracted and corner is TYPICAL:
            found[("extracted", "window")] = study.window_group(
                study.Runner(StandIn(closes={"rise": 370, "fall": 290}, supply=supply), SCHEMATIC, corner), full=False)
        results[corner.name] = found
    return {"corners": corner_list, "results": results, "schematic": SCHEMATIC,
            "extracted": SCHEMATIC if extracted else None, "reference": REFERENCE if reference else None,
            "areas": {"edff": area, "reference": 27.1728 if reference else None},
            "corner_seconds": {corner.name: 60.0 for corner in corner_list}, "seconds": 130.0}


def test_command_fails_when_a_check_cannot_run(monkeypatch, capsys, tmp_path):
    def failing(*arguments):
        raise StudyError("ss_100C_1v60 schematic window: D-side close of D rise: both bracket ends 0 and 1024 fail")
    monkeypatch.setattr(study, "run_study", failing)
    output = tmp_path / "edff_sizing.rst"
    assert study.main(["-o", str(output)]) == 1
    assert "both bracket ends" in capsys.readouterr().err
    assert not output.exists()


def test_command_writes_the_report(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(study, "run_study", lambda *arguments: outcome())
    monkeypatch.setattr(study, "commit_name", lambda: "uncommitted changes on 0123abc")
    output = tmp_path / "edff_sizing.rst"
    assert study.main(["-o", str(output)]) == 0
    printed = capsys.readouterr().out
    assert f"wrote {output}" in printed
    text = output.read_text()
    assert text.startswith(".. " + "=" * 77 + "\n.. edff_sizing.rst    ")
    assert re.search(r"\nsource revision +uncommitted changes on 0123abc\n", text)
    for corner in (TYPICAL, SLOW, FAST):
        assert f"{corner.name} ({study.corner_text(corner)})" in text
    rows = [line.split() for line in text.splitlines()]
    assert ["tt_025C_1v80", "264.2", "215.8", "480.0", "270.2", "/", "270.2", "361", "280", "361", "(D", "rise)",
            "meets", "(200", "to", "300", "ps)"] in rows
    assert ["tt_025C_1v80", "low", "141", "229", "229", "shadow", "latch", "95"] in rows
    assert ["tt_025C_1v80", "larger", "edge", "270.0", "250.0", "1.08", "meets"] in rows
    assert ["tt_025C_1v80", "si_edff_1", "270.0", "263.0", "2.6%", "meets", "at", "5", "fF"] in rows
    words = " ".join(text.split())
    assert ("taken with 5 fF on Q and held against the 10% balance rule. The rule is set at every load of the "
            "delay tables, so a skew within it here meets the rule at 5 fF only.") in words
    assert ("CLK to Q of the drawn si_edff_1 misses the 10% balance rule at tt_025C_1v80 at the heavier loads of "
            "its delay tables, 70 fF and 150 fF.") in words
    assert ["D-side", "close,", "D", "rise", "361", "370"] in rows
    assert ["not", "drawn", "yet", "27.17", "54.35", "um2", "or", "less"] in rows


def test_report_says_plainly_what_did_not_exist():
    text = study.report(outcome(extracted=False, reference=False), "0123abc")
    assert "build/extracted/si_edff_1.spice did not exist when the study ran" in text
    assert "sky130_fd_sc_hs__dfxtp_1 was not simulated in this run." in text
    assert re.search(r"tt_025C_1v80\s+high\s+140\s+136\s+140\s+main flip-flop\s+not run", text)


def test_report_compares_a_drawn_area():
    drawn = outcome(area=70.3296)
    drawn["schematic"] = study.schematic_bench(CASES / "si_edff_1_draft.cdl")
    drawn["reference"] = study.reference_bench(CASES / "reference.spice")
    text = study.report(drawn, "0123abc")
    assert re.search(r"70\.33\s+27\.17\s+2\.59\s+misses", text)
    assert re.search(r"si_edff_1\s+56\s+44\.0\s+1\.27", text)
    assert re.search(r"sky130_fd_sc_hs__dfxtp_1\s+1\s+17\.0\s+0\.06", text)


# -----------------------------------------------------------------------------
# Sites of each block and wiring of the extracted netlist
# -----------------------------------------------------------------------------

def test_blocks_of_the_plan_cover_the_drawn_cell_and_its_transistors():
    area = study.drawn_area()
    rows = study.site_rows(area)
    width = area / study.ROW_HEIGHT
    assert sum(float(row[1]) for row in rows) == pytest.approx(width, abs=0.002)
    assert sum(float(row[2]) for row in rows) == pytest.approx(width / study.SITE_WIDTH, abs=0.02)
    devices = [line for line in study.SCHEMATIC.read_text().splitlines() if line.startswith("M")]
    assert sum(int(row[3]) for row in rows) == len(devices)


def test_plan_without_blocks_fails():
    with pytest.raises(StudyError, match="no block widths"):
        study.site_rows(30.0, CASES / "no_blocks_plan.py")


def test_block_of_no_width_fails():
    with pytest.raises(StudyError, match="block second spans 2.0 to 2.0 um"):
        study.site_rows(30.0, CASES / "empty_block_plan.py")


def test_wiring_ranks_signal_nets_largest_first():
    assert study.wiring(CASES / "wiring.spice") == [("cp", pytest.approx(2.5)), ("s", pytest.approx(1.5)),
                                                    ("Q", pytest.approx(0.25))]
    assert study.wiring(CASES / "wiring.spice", count=1) == [("cp", pytest.approx(2.5))]


def test_wiring_picks_the_larger_net_in_either_order(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        path = tmp_path / f"{first}{second}.spice"
        path.write_text(f"C0 {first} VGND 1e-15\nC1 {second} VGND 1.5e-15\nC2 b VGND 1e-15\n")
        assert [net for net, _ in study.wiring(path)] == ["b", "a"]


@pytest.mark.parametrize("text, message", [
    ("C0 s VGND\n", "capacitor line not read"),
    ("C0 s VGND 1e-15x\n", "capacitor line not read"),
    ("C0 VNB VGND 1e-15\n", "no wiring capacitance on a signal net"),
    ("X0 a b c d nfet\n", "no wiring capacitance on a signal net"),
])
def test_garbled_or_empty_wiring_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.wiring(path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="extracted netlist not found"):
        study.wiring(tmp_path / "nokit.spice")


def test_chain_figures_of_the_plan():
    gates, chains, gaps = study.chain_figures()
    devices = [line for line in study.SCHEMATIC.read_text().splitlines() if line.startswith("M")]
    assert 2 * gates == len(devices)
    assert gaps == pytest.approx((chains - 1) * 0.52)


def test_chain_figures_of_a_plan_without_columns_fail():
    with pytest.raises(StudyError, match="no columns"):
        study.chain_figures(CASES / "no_blocks_plan.py")


def test_transistors_count_the_model_instances():
    bench = study.schematic_bench(CASES / "si_edff_1_draft.cdl")
    assert study.transistors(bench) == 56


def test_bench_without_transistors_fails():
    bench = study.Bench("schematic", study.CELL, CASES / "nokit.cdl", (".subckt si_edff_1 A", ".ends"),
                        PORTS, "0" * 12, True)
    with pytest.raises(StudyError, match="no transistor in si_edff_1"):
        study.transistors(bench)


def test_transistors_of_a_missing_included_netlist_fail(tmp_path):
    bench = study.Bench("reference", study.REFERENCE, tmp_path / "nokit.spice",
                        (f".include {tmp_path / 'nokit.spice'}",), PORTS, "1" * 12, False)
    with pytest.raises(StudyError, match="netlist of sky130_fd_sc_hs__dfxtp_1 not found"):
        study.transistors(bench)


class Labelled:
    label = "steady 0"


@pytest.mark.parametrize("opened, closed", [(300.0, 200.0), (250.0, 250.0), (0.0, 250.0)])
def test_pulse_that_closes_before_it_opens_fails(opened, closed):
    with pytest.raises(SimulationError, match=f"pulse opens at {opened:g} ps and closes at {closed:g} ps"):
        study.pulse_of({"p_open": opened, "p_close": closed}, Labelled())


def test_pulse_that_opens_before_it_closes_is_kept():
    assert study.pulse_of({"p_open": 195.2, "p_close": 404.5}, Labelled()) == (195.2, 404.5)


def test_element_digest_ignores_the_order_and_numbering_of_elements():
    first = ".subckt c A B\nX0 A B VGND VNB nfet w=0.42\nC0 A VGND 0.1f\nC1 B VGND 0.2f\n.ends\n"
    second = ".subckt c A B\nX7 A B VGND VNB nfet w=0.42\nC0 B VGND 0.2f\nC1 A VGND 0.1f\n.ends\n"
    changed = second.replace("0.2f", "0.3f")
    assert study.element_digest(first) == study.element_digest(second)
    assert study.element_digest(changed) != study.element_digest(second)
