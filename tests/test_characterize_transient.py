# =============================================================================
# test_characterize_transient.py    deck, tables and sessions of one input pin
# =============================================================================

import re
from dataclasses import replace
from pathlib import Path

import pytest

from sidelatch import corners, ngspice
from sidelatch.characterize import cells, grid, netlist, transient
from sidelatch.characterize.session import CharacterizationError
from sidelatch.ngspice import SimulationError

from conftest import extracted_netlist

CASES     = Path(__file__).parent / "cases" / "characterize" / "transient"
TYPICAL   = corners.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
SLOW      = corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)
CLKBUF    = cells.cell("si_clkbuf_4")
# The latch with the loads of a load rule at 37.1 fF, as the characteriser gives it once its rule has run.
LATCH     = replace(cells.cell("si_dlxtp_1"), table_loads=grid.loads(1, 0.0371))

RUN_LINE     = re.compile(r"^\* run (\d+)$")
ECHO_LINE    = re.compile(r"^echo SLPOINT (\S+) (\S+) (\S+) ok \$&([a-z]+)_(\w+)$")
PWL_ALTER    = re.compile(r"^alter @v(\w+?)_(\w+)\[pwl\] = \[ (.*) \]$")
LOAD_ALTER   = re.compile(r"^alter c(\w+?)_(\w+) = (\S+)p$")
TRAN_LINE    = re.compile(r"^tran \S+ (\S+) 0 \S+$")
TIME_FIELD   = re.compile(r"\b(?:at|td|from|to)=(\S+)")
SLEW_MEASURE = re.compile(r"^meas tran t_(\w+) trig v\(\w+\) val=(\S+) (rise|fall)=1 td=\S+"
                          r" targ v\(\w+\) val=(\S+) (rise|fall)=1 td=\S+$")


def netlist_case(name):
    return CASES / name


def session(cell=CLKBUF, corner=TYPICAL, pin="A"):
    return transient.session(cell, corner, netlist_case(f"{cell.name}.spice"), pin)


def runs_of(deck):
    """Lines of each run block of the control section, by run index."""
    blocks, current = {}, None
    for line in deck.splitlines():
        match = RUN_LINE.match(line)
        if match:
            current = int(match.group(1))
            blocks[current] = []
        elif line == ".endc":
            current = None
        elif current is not None:
            blocks[current].append(line)
    return blocks


def echoes(lines):
    """(arc, point) of each echo line with the probe whose measure it prints."""
    found = []
    for line in lines:
        match = ECHO_LINE.match(line)
        if match:
            found.append(((match.group(2), match.group(3)), match.group(5)))
    return found


def waveforms(lines):
    """PWL numbers of each (probe, pin) source altered in a run."""
    found = {}
    for line in lines:
        match = PWL_ALTER.match(line)
        if match:
            found[(match.group(1), match.group(2))] = [float(field) for field in match.group(3).split()]
    return found


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin", [(CLKBUF, "A"), (LATCH, "D"), (LATCH, "GATE")])
def test_every_point_has_one_echo_line(cell, pin):
    asked = session(cell, TYPICAL, pin)
    printed = [key for lines in runs_of(asked.deck).values() for key, _ in echoes(lines)]
    assert len(printed) == len(set(printed))
    assert set(printed) == set(asked.points)
    assert set(asked.intervals) == {arc for arc, _ in asked.points}


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_deck_header_models_and_netlist(corner):
    deck = session(CLKBUF, corner).deck
    lines = deck.splitlines()
    assert lines[0].startswith("* si_clkbuf_4 pin A")
    assert lines[1] == lines[3] == "* " + "=" * 77
    assert lines[2].startswith("* deck.sp    ")
    assert lines[4] == ngspice.model_line(corner.process)
    assert lines[4].endswith(f"sky130.lib.spice {corner.process}")
    assert f".temp {corner.temperature:g}" in lines
    assert f".include {netlist_case('si_clkbuf_4.spice').resolve()}" in lines
    assert "set num_threads=1" in lines


@pytest.mark.parametrize("cell, pin", [(CLKBUF, "A"), (LATCH, "GATE")])
def test_straight_ramp_has_the_full_time_of_its_slew(cell, pin):
    checked = 0
    for lines in runs_of(session(cell, TYPICAL, pin).deck).values():
        sources = waveforms(lines)
        for (arc, point), probe in echoes(lines):
            if point == "static":
                continue
            slew = grid.SLEWS[int(point.split(".")[0][1:])]
            numbers = sources[(probe, pin.lower())]
            assert (numbers[-2] - numbers[-4]) * 1e9 == pytest.approx(slew / 0.6, rel=1e-5), (arc, point)
            assert {numbers[-3], numbers[-1]} == {0.0, TYPICAL.supply}
            checked += 1
    assert checked > 2 * len(grid.SLEWS) * len(cells.table_loads(cell))


def test_loads_are_those_of_the_grid():
    table = grid.loads(CLKBUF.drive)
    seen = set()
    for lines in runs_of(session().deck).values():
        loads = {}
        for line in lines:
            match = LOAD_ALTER.match(line)
            if match:
                loads[match.group(1)] = float(match.group(3))
        for (arc, point), probe in echoes(lines):
            if arc == "A-X.cell_rise" or arc == "A-X.cell_fall":
                load = table[int(point.split(".l")[1])]
                assert loads[probe] == pytest.approx(load, rel=1e-9), (arc, point)
                seen.add(loads[probe])
    assert sorted(seen) == pytest.approx(list(table))


def test_slew_thresholds_are_twenty_and_eighty_percent():
    supply = TYPICAL.supply
    found = 0
    for lines in runs_of(session().deck).values():
        for line in lines:
            match = SLEW_MEASURE.match(line)
            if match is None:
                continue
            _, trig, trig_edge, targ, targ_edge = match.groups()
            assert trig_edge == targ_edge
            expected = (0.2, 0.8) if trig_edge == "rise" else (0.8, 0.2)
            assert (float(trig), float(targ)) == pytest.approx((expected[0] * supply, expected[1] * supply))
            found += 1
    assert found == 2 * len(grid.SLEWS) * len(grid.loads(CLKBUF.drive))


@pytest.mark.parametrize("cell, pin", [(CLKBUF, "A"), (LATCH, "D"), (LATCH, "GATE")])
def test_every_measured_time_lies_inside_its_run(cell, pin):
    for index, lines in runs_of(session(cell, SLOW, pin).deck).items():
        stop = next(float(TRAN_LINE.match(line).group(1)) for line in lines if TRAN_LINE.match(line))
        times = [float(time) for line in lines if line.startswith("meas") for time in TIME_FIELD.findall(line)]
        assert times and max(times) < stop, f"run {index}"


def test_capacitance_shares_the_hidden_probes_of_the_same_vectors():
    for pin in ("GATE", "D"):
        deck = session(LATCH, TYPICAL, pin).deck
        probes = {probe for lines in runs_of(deck).values()
                  for (arc, _), probe in echoes(lines) if "capacitance" in arc}
        assert probes == {"h0r", "h0f"}, pin
        assert "xcr " not in deck, pin
    buffer = session(CLKBUF, TYPICAL, "A").deck
    assert "xcr " in buffer and "xcf " in buffer


@pytest.mark.parametrize("cell, pin", [(CLKBUF, "A"), (LATCH, "D"), (LATCH, "GATE")])
def test_delay_starts_at_the_edge_of_the_related_pin(cell, pin):
    delay = re.compile(r"^meas tran d_(\w+) trig v\((\w+)\) val=\S+ (rise|fall)=1 td=\S+"
                       r" targ v\((\w+)\) val=\S+ (rise|fall)=1 td=\S+$")
    edges = set()
    for lines in runs_of(session(cell, TYPICAL, pin).deck).values():
        sources = waveforms(lines)
        for line in lines:
            match = delay.match(line)
            if match is None:
                continue
            probe, trig, trig_edge, targ, targ_edge = match.groups()
            ramp = sources[(probe, pin.lower())]
            assert trig == f"{probe}_{pin.lower()}", line
            assert trig_edge == ("rise" if ramp[-1] > ramp[-3] else "fall"), line
            edges.add((trig_edge, targ_edge))
    # GATE opens the latch on its rise for either edge of Q; D and A reach the output unchanged
    expected = {("rise", "rise"), ("rise", "fall")} if pin == "GATE" else {("rise", "rise"), ("fall", "fall")}
    assert edges == expected


def test_each_measure_is_echoed_before_the_next_one():
    # A failed measure is reported with the next tagged line, which must be its own.
    measure = re.compile(r"^meas tran (\w+) ")
    echoed  = re.compile(r"^echo SLPOINT \S+ (\S+) (\S+) ok \$&(\w+)$")
    lines = session().deck.splitlines()
    wrong = []
    for index, line in enumerate(lines):
        match = measure.match(line)
        if match is None:
            continue
        first = next(echoed.match(text) for text in lines[index + 1:] if echoed.match(text))
        if first[3] != re.sub(r"_[ab]$", "", match[1]):
            wrong.append(f"{match[1]} reported as {first[1]} {first[2]}")
    assert not wrong, f"{len(wrong)} measures, first {wrong[:3]}"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [CLKBUF, LATCH])
def test_schedule_holds_every_point_once(cell):
    runs = transient.schedule(cell)
    points = [point for run in runs for point in run.points]
    assert sorted(points) == [(slew, load) for slew in range(len(grid.SLEWS))
                              for load in range(len(cells.table_loads(cell)))]
    assert sorted(run.toggle for run in runs) == list(range(len(grid.SLEWS)))
    assert [run.hold for run in runs] == [transient.STATIC_HOLD] + [transient.HOLD] * (len(runs) - 1)
    longest = [max(transient.arc_window(cell, *point) for point in run.points) for run in runs]
    assert longest == sorted(longest)


def test_tail_grows_with_load_per_unit_of_drive():
    assert transient.tail(0.6, 4) == pytest.approx(transient.tail(0.15, 1))
    assert transient.tail(0.15, 1) > transient.tail(0.07, 1) > transient.tail(0.0005, 1)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_missing_netlist_names_the_make_target(tmp_path):
    message = r"si_clkbuf_4: netlist .*none.spice not found: run make build/extracted/si_clkbuf_4.spice"
    with pytest.raises(CharacterizationError, match=message):
        transient.session(CLKBUF, TYPICAL, tmp_path / "none.spice", "A")


def test_netlist_without_the_subckt_raises():
    with pytest.raises(CharacterizationError, match="has no .subckt si_clkbuf_4"):
        transient.session(CLKBUF, TYPICAL, netlist_case("no_subckt.spice"), "A")


def test_netlist_with_other_ports_raises():
    with pytest.raises(CharacterizationError, match="missing VPB, unknown VDD"):
        transient.session(CLKBUF, TYPICAL, netlist_case("other_ports.spice"), "A")


def test_netlist_with_a_repeated_port_raises():
    with pytest.raises(CharacterizationError, match="missing none, unknown none"):
        netlist.ports(CLKBUF, netlist_case("repeated_port.spice"))


def test_ports_continued_on_a_second_line_are_read():
    assert netlist.ports(CLKBUF, netlist_case("continued_ports.spice")) == \
        ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_pin_without_a_group_raises():
    with pytest.raises(CharacterizationError, match="X is not an input"):
        transient.session(CLKBUF, TYPICAL, netlist_case("si_clkbuf_4.spice"), "X")


def test_edge_that_starts_at_its_end_level_raises():
    arc = CLKBUF.arcs[0]
    wrong = cells.Arc(arc.related, arc.output, arc.timing_type, arc.sense,
                      rise=cells.Edge(({"A": 1},), "rise"), fall=arc.fall)
    cell = cells.Cell(**{**CLKBUF.__dict__, "arcs": (wrong,)})
    with pytest.raises(CharacterizationError, match="A is at 1 before its rise"):
        transient.group(cell, "A")


def test_capacitance_that_starts_high_raises():
    cell = cells.Cell(**{**CLKBUF.__dict__, "capacitance": {"A": ({"A": 1},)}})
    with pytest.raises(CharacterizationError, match="A.capacitance: A is at 1 before its rise"):
        transient.group(cell, "A")


def test_vector_leaving_an_input_unset_raises():
    hidden = cells.Hidden("D", ({"D": 0},), "!GATE")
    cell = cells.Cell(**{**LATCH.__dict__, "hidden": (hidden,)})
    with pytest.raises(CharacterizationError, match="GATE left unset"):
        transient.group(cell, "D")


# -----------------------------------------------------------------------------
# Intervals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arc, low, high", [
    ("A-X.rise_swing",      0.9 * 1.8,   1.1 * 1.8),
    ("A-X.fall_swing",     -1.1 * 1.8,  -0.9 * 1.8),
    ("A-X.rise_static",     0.0,         4e-7),
    ("A.capacitance_rise",  0.0,         0.08e-12 * 1.8),
    ("A-X.cell_rise",      -2.5e-9,      (2.5 + 0.8 + 22.0 * 0.15) * 1e-9),
    ("A-X.fall_charge",    -2e-12 / 1.8, 2e-12 / 1.8),
    ("A-X.rise_charge",    -2e-12 / 1.8, 2e-12 / 1.8 + 0.6e-12 * 1.8),
])
def test_interval_limits(arc, low, high):
    assert session().intervals[arc] == pytest.approx((low, high))


def test_hidden_excursion_limit_is_a_tenth_of_supply():
    asked = session(LATCH, SLOW, "GATE")
    for label in ("GATE.hidden1", "GATE.hidden2"):
        assert asked.intervals[f"{label}.rise_Q_excursion"] == pytest.approx((-0.16, 0.16))


@pytest.mark.parametrize("arc, text, accepted", [
    ("A-X.rise_swing", "1.63", True),
    ("A-X.rise_swing", "1.61", False),
    ("A-X.fall_swing", "-1.61", False),
    ("A-X.rise_static", "-1e-12", False),
    ("A.capacitance_fall", "0", False),
])
def test_value_just_past_a_limit_stops_the_parse(arc, text, accepted):
    asked = session()
    point = next(point for name, point in asked.points if name == arc)
    line = f"SLPOINT si_clkbuf_4 {arc} {point} ok {text}\n"
    if accepted:
        assert ngspice.parse(line, "", "si_clkbuf_4", [(arc, point)], asked.intervals)
    else:
        with pytest.raises(SimulationError, match="outside"):
            ngspice.parse(line, "", "si_clkbuf_4", [(arc, point)], asked.intervals)


# -----------------------------------------------------------------------------
# Tables from synthetic values
# -----------------------------------------------------------------------------

def synthetic(cell, pin, corner, rise, fall):
    """Values of every point, rise and fall quantities scaled apart by the given factors."""
    values = {}
    for arc, point in transient.points_and_intervals(cell, corner, pin)[0]:
        factor = rise if "rise" in arc else fall
        if arc.endswith("_excursion"):
            values[(arc, point)] = 0.01
        elif arc.endswith("_swing"):
            values[(arc, point)] = (0.95 if "rise" in arc else -0.97) * corner.supply
        elif arc.endswith("_static"):
            values[(arc, point)] = factor * 1e-9
        elif "capacitance" in arc:
            values[(arc, point)] = factor * 4e-15
        elif arc.endswith("_charge"):
            values[(arc, point)] = factor * 3e-14
        else:
            slew, load = point.split(".")
            values[(arc, point)] = factor * (1 + int(slew[1:]) + int(load[1:]) / 10) * 1e-10
    return values


def expected_energy(cell, corner, values, edge, slew, load):
    point = f"s{slew}.l{load}"
    charge = values[(f"A-X.{edge}_charge", point)]
    static = values[(f"A-X.{edge}_static", "static")]
    swing = values[(f"A-X.{edge}_swing", point)]
    window = grid.SLEWS[slew] / 0.6 + 0.8 + 22.0 * cells.table_loads(cell)[load] / cell.drive
    joules = corner.supply * (charge - static * window * 1e-9)
    if edge == "rise":
        joules -= cells.table_loads(cell)[load] * 1e-12 * corner.supply * swing
    return joules * 1e12


@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_energy_takes_the_load_only_from_the_rising_output(rise, fall):
    values = synthetic(CLKBUF, "A", TYPICAL, rise, fall)
    arc = transient.tables(CLKBUF, TYPICAL, values, "A")["arcs"][0]
    for slew in range(len(grid.SLEWS)):
        for load in range(len(grid.loads(CLKBUF.drive))):
            for edge in ("rise", "fall"):
                assert arc[f"{edge}_energy"][slew][load] == pytest.approx(
                    expected_energy(CLKBUF, TYPICAL, values, edge, slew, load), rel=1e-5), (edge, slew, load)
    assert arc["rise_energy"][0][6] < 0 < arc["fall_energy"][0][6]


@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_delay_and_transition_keep_their_edge_and_unit(rise, fall):
    values = synthetic(CLKBUF, "A", TYPICAL, rise, fall)
    arc = transient.tables(CLKBUF, TYPICAL, values, "A")["arcs"][0]
    assert arc["cell_rise"][3][5] == pytest.approx(rise * 4.5 * 0.1)
    assert arc["cell_fall"][3][5] == pytest.approx(fall * 4.5 * 0.1)
    assert arc["rise_transition"][0][0] == pytest.approx(rise * 0.1)
    assert arc["fall_transition"][6][6] == pytest.approx(fall * 7.6 * 0.1)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
        assert len(arc[key]) == 7 and all(len(row) == 7 for row in arc[key])
    assert (arc["related"], arc["output"], arc["timing_type"], arc["sense"], arc["when"]) == \
        ("A", "X", "combinational", "positive_unate", "")


@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_capacitance_in_picofarads(rise, fall):
    values = synthetic(CLKBUF, "A", TYPICAL, rise, fall)
    capacitance = transient.tables(CLKBUF, TYPICAL, values, "A")["capacitance"]
    assert capacitance == {"A": {"rise": pytest.approx(rise * 4e-3 / 1.8),
                                 "fall": pytest.approx(fall * 4e-3 / 1.8)}}


@pytest.mark.parametrize("rise, fall", [(1.0, 2.0), (2.0, 1.0)])
def test_hidden_energy_has_no_load_term(rise, fall):
    values = synthetic(LATCH, "GATE", SLOW, rise, fall)
    fragment = transient.tables(LATCH, SLOW, values, "GATE")
    hidden = fragment["hidden"]
    assert [(entry["pin"], entry["when"]) for entry in hidden] == [("GATE", "!D&!Q"), ("GATE", "D&Q")]
    for edge, factor in (("rise", rise), ("fall", fall)):
        expected = [1.6 * (factor * 3e-14 - factor * 1e-9 * (slew / 0.6 + 1.0) * 1e-9) * 1e12
                    for slew in grid.SLEWS]
        for entry in hidden:
            assert entry[f"{edge}_energy"] == pytest.approx(expected, rel=1e-5)
    assert set(fragment) == {"arcs", "hidden", "capacitance"}


def test_each_hidden_entry_takes_its_own_values():
    values = synthetic(LATCH, "GATE", SLOW, 1.0, 1.0)
    for key in list(values):
        if key[0].startswith("GATE.hidden2.") and key[0].endswith("_charge"):
            values[key] *= 2
    first, second = transient.tables(LATCH, SLOW, values, "GATE")["hidden"]
    assert (first["when"], second["when"]) == ("!D&!Q", "D&Q")
    assert all(low < high for low, high in zip(first["rise_energy"], second["rise_energy"]))


def test_missing_value_names_cell_arc_and_point():
    values = synthetic(CLKBUF, "A", TYPICAL, 1.0, 2.0)
    del values[("A-X.cell_fall", "s3.l5")]
    with pytest.raises(CharacterizationError, match="si_clkbuf_4: arc A-X.cell_fall point s3.l5 has no value"):
        transient.tables(CLKBUF, TYPICAL, values, "A")


@pytest.mark.parametrize("table, columns, message", [
    ([[0.1] * 7] * 6, 7, "has 6 rows"),
    ([[0.1] * 7] * 6 + [[0.1] * 6], 7, "point s6 does not hold 7 values"),
    ([0.1] * 6 + ["0.1"], None, "point s6 is not a number"),
])
def test_table_of_the_wrong_shape_raises(table, columns, message):
    with pytest.raises(CharacterizationError, match=f"si_clkbuf_4: arc A-X.cell_rise .*{message}"):
        transient.check_table(CLKBUF, "A-X.cell_rise", table, columns)


# -----------------------------------------------------------------------------
# Measure forms in ngspice
# -----------------------------------------------------------------------------

RC_DECK = """* rc step for the measure forms
vstep in 0 pwl(0 0 0.1n 0 0.2n 1)
rload in out 1k
cload out 0 1p
.control
set num_threads=1
tran 10p 5n
let qr = integ(-i(vstep))
{lines}
.endc
.end
"""


def run_forms(tmp_path, lines, points):
    deck = RC_DECK.format(lines="\n".join(lines))
    return ngspice.run(deck, tmp_path, "si_clkbuf_4", points, (-1.0, 2.0))


def test_difference_of_finds_inside_the_run(tmp_path):
    lines = transient.difference("q", "qr", 0.05, 4.0) + [transient.echo(CLKBUF, "charge", "s0", "q")]
    values = run_forms(tmp_path, lines, [("charge", "s0")])
    assert values[("charge", "s0")] == pytest.approx(1e-12 * (1 - 2.718281828 ** -3.85), rel=0.01)


def test_window_past_the_run_stops_it(tmp_path):
    # integ over the same window clips at 5 ns and would print a value
    lines = transient.difference("q", "qr", 0.05, 6.0) + [transient.echo(CLKBUF, "charge", "s0", "q")]
    with pytest.raises(SimulationError, match="measure failed"):
        run_forms(tmp_path, lines, [("charge", "s0")])


def test_let_on_a_failed_measure_stops_the_run(tmp_path):
    lines = ["meas tran d trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
             "let twice = d * 2",
             transient.echo(CLKBUF, "delay", "s0", "twice"),
             "meas tran d trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1",
             "let twice = d * 2",
             transient.echo(CLKBUF, "delay", "s1", "twice")]
    with pytest.raises(SimulationError, match="measure failed before 'SLPOINT si_clkbuf_4 delay s1"):
        run_forms(tmp_path, lines, [("delay", "s0"), ("delay", "s1")])


def test_let_on_a_measure_never_made_stops_the_run(tmp_path):
    lines = ["meas tran d trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1",
             "let twice = d * 2",
             transient.echo(CLKBUF, "delay", "s0", "twice")]
    with pytest.raises(SimulationError, match="measure failed"):
        run_forms(tmp_path, lines, [("delay", "s0")])


def test_let_on_a_vector_never_made_stops_the_run(tmp_path):
    lines = ["let twice = d * 2", transient.echo(CLKBUF, "delay", "s0", "twice")]
    with pytest.raises(SimulationError, match="garbled tagged line"):
        run_forms(tmp_path, lines, [("delay", "s0")])


# -----------------------------------------------------------------------------
# Sessions in ngspice
# -----------------------------------------------------------------------------

def test_clock_buffer_group_at_typical(buffer_at_typical):
    asked = transient.session(CLKBUF, TYPICAL, extracted_netlist(CLKBUF.name), "A")
    # the characteriser's run of the same deck
    deck, output, errors = buffer_at_typical.session("A")
    assert deck == asked.deck
    values = ngspice.parse(output, errors, asked.cell, asked.points, asked.intervals)
    fragment = transient.tables(CLKBUF, TYPICAL, values, "A")
    assert len(fragment["arcs"]) == 1 and fragment["hidden"] == []
    arc = fragment["arcs"][0]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
        assert len(arc[key]) == 7 and all(len(row) == 7 for row in arc[key]), key
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for row in arc[key]:
            assert all(a < b for a, b in zip(row, row[1:])), (key, row)
    for key in ("rise_energy", "fall_energy"):
        assert all(row[-1] > 0 for row in arc[key]), key
    for edge in ("rise", "fall"):
        assert 0.001 < fragment["capacitance"]["A"][edge] < 0.02


def test_real_deck_with_an_unreachable_trig_level_is_refused(tmp_path):
    asked = transient.session(CLKBUF, TYPICAL, extracted_netlist(CLKBUF.name), "A")
    lines = asked.deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("meas tran d_"))
    assert " trig v(a0r0_a) val=0.9 " in lines[first]
    lines[first] = lines[first].replace(" trig v(a0r0_a) val=0.9 ", " trig v(a0r0_a) val=1.9 ")
    # The copy ends after the first run, which holds the broken measure.
    end = lines.index("* run 1")
    deck = "\n".join(lines[:end] + [".endc", ".end", ""])
    with pytest.raises(SimulationError, match=r"measure failed before 'SLPOINT si_clkbuf_4 A-X.cell_rise s0.l0"):
        ngspice.run(deck, tmp_path, asked.cell, asked.points, asked.intervals)
