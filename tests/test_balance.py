# =============================================================================
# test_balance.py    balance bench generator, figure lines and log reader
# =============================================================================

import json
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from sidelatch import cdl
from sidelatch import cells as library
from sidelatch import corners, ngspice
from sidelatch.benches import balance
from sidelatch.benches.balance import BalanceError
from sidelatch.characterize import cells, grid

CASES   = Path(__file__).parent / "cases" / "balance"
NAMES   = cells.timed_cells()
TYPICAL = corners.corner()


@pytest.fixture(scope="module")
def deck():
    return balance.deck(NAMES)


def blocks(text):
    """{(cell, arc, edge): lines} of the circuit part of the deck."""
    found, current = {}, None
    for line in text.split(".control")[0].splitlines():
        title = re.fullmatch(r"\* (\S+) (\S+-\S+)", line)
        edge = re.fullmatch(r"\* output (rise|fall)", line)
        if title:
            cell, arc = title.groups()
        elif edge:
            current = found.setdefault((cell, arc, edge[1]), [])
        elif current is not None and line and not line.startswith("*"):
            current.append(line)
    return found


def pwl(line):
    pairs = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [float(text.rstrip("n")) for text in pairs[0::2]]
    return list(zip(times, pairs[1::2]))


def run_control(tmp_path, lines):
    """Run control lines after an operating point of a one-resistor circuit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    (tmp_path / ".spiceinit").write_text(ngspice.SPICE_INIT)
    (tmp_path / "deck.sp").write_text("\n".join(
        ["* figure lines", "vsupply a 0 1", "rload a 0 1k", ".control", "op", *lines, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    return result.stdout + result.stderr


def figure_log(tmp_path, rise, fall):
    point = balance.points(["si_clkbuf_4"])[3]
    lines = [f"let rise_{point.name} = {rise}e-12", f"let fall_{point.name} = {fall}e-12"]
    return point, run_control(tmp_path, lines + balance.figure_lines(point))


def detail(cell, arc, load, rise, fall):
    skew = balance.skew_pct(rise, fall)
    lines = [f"skew_pct = {skew:.6g}",
             f"balance {cell} {arc} load {load:g} pF rise {rise:g} ps fall {fall:g} ps skew_pct {skew:.6g}"]
    if skew > balance.LIMIT:
        lines.append(f"balance miss {cell} {arc} load {load:g} pF skew_pct {skew:.6g} over 10")
    return lines


def clkbuf_log(delays=None):
    chosen = balance.points(["si_clkbuf_4"])
    delays = delays or [(100 + index, 105 + index) for index in range(len(chosen))]
    lines = []
    for point, (rise, fall) in zip(chosen, delays):
        lines += detail(point.cell, point.arc, point.load, rise, fall)
    return chosen, "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Generated deck
# -----------------------------------------------------------------------------

def test_one_measure_pair_and_figure_line_per_arc_and_load(deck):
    chosen = balance.points(NAMES)
    expected = [(name, f"{arc.related}-{arc.output}", load)
                for name in NAMES for arc in cells.cell(name).arcs
                for load in cells.table_loads(balance.description(name))]
    assert [point.key for point in chosen] == expected
    assert {("si_dlxtp_1", "D-Q"), ("si_dlxtp_1", "GATE-Q")} <= {key[:2] for key in expected}

    for point in chosen:
        for edge in balance.EDGES:
            assert len(re.findall(rf"(?m)^meas tran {edge}_{point.name} ", deck)) == 1
        assert deck.count(f'echo "skew_pct = $&skew_{point.name}"') == 1
        assert deck.count(f"balance {point.cell} {point.arc} load {point.load:g} pF rise") == 1
    assert len(re.findall(r"(?m)^meas tran ", deck)) == 2 * len(chosen)
    assert deck.count('echo "skew_pct = ') == len(chosen)


def test_loads_are_the_table_loads_of_each_cell(deck):
    found = blocks(deck)
    assert {key[:2] for key in found} == {(point.cell, point.arc) for point in balance.points(NAMES)}
    for (cell, arc, edge), lines in found.items():
        capacitors = [line.split() for line in lines if line.startswith("c")]
        instances = [line.split() for line in lines if line.startswith("x")]
        loads = tuple(round(float(words[3].rstrip("f")) / 1000, 7) for words in capacitors)
        assert loads == cells.table_loads(balance.description(cell)), (cell, arc, edge)
        assert [words[1] for words in capacitors] == [words[-2] for words in instances]
        assert all(words[-1] == cell for words in instances)


def test_related_ramp_is_the_full_ramp_of_a_100_ps_slew(deck):
    found = blocks(deck)
    for (cell, arc, edge), lines in found.items():
        related = arc.split("-")[0].lower()
        source = next(line for line in lines if line.startswith(f"v{cell}_") and line.split()[1].endswith(f"_{related}"))
        (start, before), (end, after) = pwl(source)[-2:]
        assert end - start == pytest.approx(grid.ramp_time(0.1), abs=1e-8)
        assert (end - start) * (grid.SLEW_HIGH - grid.SLEW_LOW) == pytest.approx(0.1, abs=1e-8)
        assert {before, after} == {"0", "{vdd}"}
        assert re.search(rf"meas tran {edge}_\S+ trig v\({cell}_\S+_{related}\) .* td={start:.9g}n ", deck)


def test_side_inputs_follow_the_edge_vectors(deck):
    lines = blocks(deck)[("si_dlxtp_1", "GATE-Q", "fall")]
    gate = pwl(next(line for line in lines if line.startswith("vsi_dlxtp_1_gate_q_fall_gate ")))
    data = pwl(next(line for line in lines if line.startswith("vsi_dlxtp_1_gate_q_fall_d ")))
    settle, side = balance.SETTLE, grid.SIDE_EDGE
    assert gate[:4] == [(0, "{vdd}"), (settle, "{vdd}"), (settle + side, "0"), (3 * settle, "0")]
    assert data == [(0, "{vdd}"), (2 * settle, "{vdd}"), (2 * settle + side, "0")]


def test_cells_by_name_fed_from_vdd_with_no_model_file(deck):
    assert re.search(r"(?m)^vpwr vpwr 0 \{vdd\}$", deck)
    assert not re.search(r"(?im)^\s*\.(lib|include|inc|subckt|temp)\b", deck)
    for name in NAMES:
        ports = balance.ports(name)
        instances = re.findall(rf"(?m)^x\S+ (.*) {name}$", deck)
        assert instances and all(len(nodes.split()) == len(ports) for nodes in instances)
    assert deck.splitlines()[0].startswith("* ") and "Generated by python3 -m sidelatch.benches.balance" in deck


def test_command_writes_the_deck(tmp_path):
    output = tmp_path / "benches" / "balance.sp"
    assert balance.main(["-o", str(output)]) == 0
    assert output.read_text() == balance.deck(NAMES)


# -----------------------------------------------------------------------------
# Refused descriptions
# -----------------------------------------------------------------------------

def test_missing_cell_description_fails_clearly():
    with pytest.raises(BalanceError, match="library cell nokit_cell has no characterisation description"):
        balance.points(["si_clkbuf_4", "nokit_cell"])


def test_bench_covers_the_timed_cells_of_the_configuration(tmp_path):
    deck_path = tmp_path / "balance.sp"
    assert balance.main(["-o", str(deck_path), "--config", str(CASES / "unknown_cell.toml")]) == 0
    text = deck_path.read_text()
    assert "* si_clkbuf_4 " in text and "nokit_cell" not in text.split(".control")[0]


def test_library_without_a_timed_cell_fails(capsys):
    assert balance.main(["-o", os.devnull, "--config", str(CASES / "no_timed_cell.toml")]) == 1
    assert "no library cell has a characterisation description" in capsys.readouterr().err


def latch_result(folder, change=None):
    """A result of si_dlxtp_1 with its load rule at 37.1 fF, under folder/tt_025C_1v80."""
    result = {"loads": list(grid.loads(1, 0.0371)), "load_rule": {"limit": 0.0371}}
    result = change(result) if change else result
    text = result if isinstance(result, str) else json.dumps(result)
    path = folder / corners.TYPICAL / "si_dlxtp_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_load_rule_cell_takes_the_loads_of_its_result(tmp_path):
    latch = balance.description("si_dlxtp_1", latch_result(tmp_path))
    assert cells.table_loads(latch) == grid.loads(1, 0.0371)
    assert cells.table_loads(balance.description("si_clkbuf_4", tmp_path)) == grid.loads(4)


@pytest.mark.parametrize("change, message", [
    (None, "result not found.*run make timing"),
    (lambda result: "{", "no load rule limit can be read"),
    (lambda result: {**result, "load_rule": {}}, "no load rule limit can be read"),
    (lambda result: {**result, "load_rule": {"limit": 0.2}}, "no load rule limit can be read"),
    (lambda result: {**result, "loads": list(grid.loads(1))}, "do not run to the load rule limit"),
])
def test_load_rule_cell_without_a_usable_result_fails(tmp_path, change, message):
    folder = tmp_path if change is None else latch_result(tmp_path, change)
    with pytest.raises(BalanceError, match=message):
        balance.description("si_dlxtp_1", folder)


def test_missing_plan_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cdl, "PLAN_DIR", tmp_path)
    with pytest.raises(BalanceError, match="port order of si_clkbuf_4"):
        balance.deck(["si_clkbuf_4"])


def test_related_pin_on_the_wrong_side_of_its_ramp_fails():
    cell = cells.cell("si_clkbuf_4")
    arc = cell.arcs[0]
    wrong = replace(arc, rise=cells.Edge(({"A": 1},), "rise"))
    with pytest.raises(BalanceError, match="A is at 1 before its rise ramp"):
        balance.stimulus(replace(cell, arcs=(wrong,)), wrong, "rise")


def test_first_vector_without_a_level_fails():
    cell = cells.cell("si_dlxtp_1")
    arc = cell.arcs[0]
    wrong = replace(arc, rise=cells.Edge(({"D": 0},), "rise"))
    with pytest.raises(BalanceError, match="no level 0 or 1 of GATE"):
        balance.stimulus(cell, wrong, "rise")


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def test_skew_is_the_difference_over_the_mean_in_both_orders():
    assert balance.skew_pct(110.0, 100.0) == pytest.approx(100 * 10 / 105)
    assert balance.skew_pct(100.0, 110.0) == pytest.approx(100 * 10 / 105)
    assert balance.skew_pct(100.0, 100.0) == 0
    for rise, fall in ((0.0, 100.0), (100.0, float("nan")), (-5.0, 100.0)):
        with pytest.raises(BalanceError):
            balance.skew_pct(rise, fall)


@pytest.mark.parametrize("rise, fall", [(110, 100), (100, 110)])
def test_deck_figure_is_the_difference_over_the_mean(tmp_path, rise, fall):
    point, log = figure_log(tmp_path, rise, fall)
    assert float(re.search(r"(?m)^skew_pct = (\S+)$", log)[1]) == pytest.approx(100 * 10 / 105, rel=1e-5)
    figure = balance.read(log, [point])[point.key]
    assert (figure.rise, figure.fall) == (rise, fall)
    assert not figure.miss


@pytest.mark.parametrize("rise, fall, miss", [
    (110.5, 100, False), (100, 110.5, False),
    (110.6, 100, True), (100, 110.6, True),
])
def test_miss_line_only_past_the_limit(tmp_path, rise, fall, miss):
    point, log = figure_log(tmp_path, rise, fall)
    skew = balance.skew_pct(rise, fall)
    assert (skew > 10) == miss and abs(skew - 10) < 0.1
    lines = re.findall(r"(?m)^balance miss .*$", log)
    assert lines == ([f"balance miss si_clkbuf_4 A-X load {point.load:g} pF skew_pct {skew:.6g} over 10"] if miss else [])
    assert balance.read(log, [point])[point.key].miss == miss


# -----------------------------------------------------------------------------
# Log reader
# -----------------------------------------------------------------------------

def test_read_returns_every_point():
    chosen, log = clkbuf_log()
    figures = balance.read(log, chosen)
    assert list(figures) == [point.key for point in chosen]
    assert figures[("si_clkbuf_4", "A-X", 0.6)].rise == 106
    assert figures[("si_clkbuf_4", "A-X", 0.6)].skew == pytest.approx(100 * 5 / 108.5, rel=1e-5)


def test_read_marks_misses_in_both_orders():
    chosen, log = clkbuf_log([(100, 100)] * 5 + [(100, 120), (120, 100)])
    figures = balance.read(log, chosen)
    assert [figure.miss for figure in figures.values()] == [False] * 5 + [True, True]


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("balance si_clkbuf_4 A-X load 0.02 pF", "balance si_clkbuf_4 A-X load 0.03 pF"),
     "not in the bench"),
    (lambda log: "\n".join(line for line in log.splitlines() if "load 0.6 pF" not in line), "no balance line"),
    (lambda log: log + log.splitlines()[1] + "\n", "repeated"),
    (lambda log: log.replace("fall 105 ps", "fall nan ps"), "not finite"),
    (lambda log: log.replace("fall 105 ps", "fall ps"), "garbled"),
    (lambda log: log.replace("skew_pct = ", "skew_pct = 1", 1), "does not follow"),
    (lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("skew_pct")), "lines 'skew_pct"),
    (lambda log: log + "skew_pct = \n", "not a number"),
    (lambda log: log + "balance miss si_clkbuf_4 A-X load 0.6 pF skew_pct 4.60829 over 10\n", "miss line disagree"),
    (lambda log: " meas tran rise_x trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1 failed!\n" + log, "ngspice"),
    (lambda log: "Error: &rise_x: no such variable.\n" + log, "ngspice"),
    (lambda log: "Warning from checkvalid: vector rise_x is not available or has zero length.\n" + log, "ngspice"),
])
def test_read_refuses_a_bad_log(change, message):
    chosen, log = clkbuf_log()
    with pytest.raises(BalanceError, match=message):
        balance.read(change(log), chosen)


# -----------------------------------------------------------------------------
# Bench runs on stand-in cells
# -----------------------------------------------------------------------------

def test_standin_bench_prints_every_point_and_each_miss(tmp_path):
    netlists = [CASES / "si_clkbuf_4_standin.spice", CASES / "si_dlxtp_1_standin.spice"]
    figures = balance.simulate(TYPICAL, netlists, tmp_path, NAMES, models=False)
    assert list(figures) == [point.key for point in balance.points(NAMES)]
    clkbuf = [figures[("si_clkbuf_4", "A-X", load)] for load in grid.loads(4)]
    assert all(figure.rise > figure.fall for figure in clkbuf)
    assert [figure.miss for figure in clkbuf] == [False] * 4 + [True] * 3
    assert clkbuf[0].skew < 2 and 20 < clkbuf[-1].skew < 25
    log = (tmp_path / "balance.log").read_text()
    assert len(re.findall(r"(?m)^balance miss ", log)) == sum(figure.miss for figure in figures.values())


def test_stuck_output_fails_the_run(tmp_path):
    netlists = [CASES / "si_clkbuf_4_stuck.spice", CASES / "si_dlxtp_1_standin.spice"]
    with pytest.raises(BalanceError, match="rise_si_clkbuf_4_a_x_l0 .* failed"):
        balance.simulate(TYPICAL, netlists, tmp_path, NAMES, models=False)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BalanceError, match="extracted netlist not found"):
        balance.simulate(TYPICAL, [tmp_path / "si_clkbuf_4.spice"], tmp_path, NAMES, models=False)
