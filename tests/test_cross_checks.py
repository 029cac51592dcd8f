# =============================================================================
# test_cross_checks.py    typical Liberty against bench, hand estimate and .op
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from sidelatch import corners, ngspice
from sidelatch.benches import balance
from sidelatch.characterize import cells, grid

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases" / "cross_checks"
TYPICAL   = corners.corner()
LIBERTY   = ROOT / "build" / "lib" / f"sidelatch__{TYPICAL.name}.lib"
CELL      = "si_clkbuf_4"
NETLIST   = ROOT / "build" / "extracted" / f"{CELL}.spice"
RELATED   = "A"
INNER     = "n1"
OUTPUT    = "X"

UNITS = {
    "time_unit":          "1ns",
    "voltage_unit":       "1V",
    "current_unit":       "1mA",
    "leakage_power_unit": "1nW",
}
INPUT_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS  = "total_output_net_capacitance"

# Balance point and delay tolerance (ns, pF). The skew figure is allowed the change that
# 2 ps on each delay can make.
BALANCE_SLEW    = grid.NOMINAL_SLEW
BALANCE_LOAD    = grid.nominal_load(4)
DELAY_TOLERANCE = 0.002

# Energy point: the largest load, where the output edge is slow enough that little
# current crosses the output stage, and the least slew, where little crosses the first.
ENERGY_SLEW = grid.SLEWS[0]
ENERGY_LOAD = grid.loads(4)[-1]

# The hand estimate counts the whole oxide capacitance as switched gate charge, which
# is more than moves below threshold. Against an ngspice run of the extracted cell at
# 10 ps and 600 fF (rise 25.3 fJ, fall 31.2 fJ) it reads 22% high on both edges, so the
# ratio of the two agrees within 1%. 35% on each energy fails a factor of 2 either way,
# and 10% on the ratio fails an exchange of the edges, whose energies differ by 23%.
ENERGY_TOLERANCE = 0.35
RATIO_TOLERANCE  = 0.10

# The Liberty leakage is a settled transient of the same netlist and models, so it
# differs from the operating point by residual charging and solver tolerance only.
# The two states of si_clkbuf_4 differ by a factor of about 4.
LEAKAGE_TOLERANCE = 0.10

GROUND_RAILS = ("VGND", "VNB")
SUPPLY_RAILS = ("VPB", "VPWR")


class CrossCheckError(ValueError):
    pass


def need(path, target):
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"{path} not found: run make {target}")
    return path


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip('"')


def read_liberty(path):
    text = need(path, "timing").read_text()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CrossCheckError(f"{path}: Liberty not parsed: {error}") from None
    for key, unit in UNITS.items():
        if plain(library.get_attribute(key, "")) != unit:
            raise CrossCheckError(f"{path}: {key} is {library.get_attribute(key)}, expected {unit}")
    load_unit = library.get_attribute("capacitive_load_unit")
    if not load_unit or [float(load_unit[0]), plain(load_unit[1]).lower()] != [1.0, "pf"]:
        raise CrossCheckError(f"{path}: capacitive_load_unit is {load_unit}, expected (1, pf)")
    return library


def group(parent, kind, name, where):
    found = [item for item in parent.get_groups(kind) if [plain(arg) for arg in item.args] == [name]]
    if len(found) != 1:
        raise CrossCheckError(f"{where}: {len(found)} {kind} groups named {name}")
    return found[0]


def liberty_table(library, cell, output, related, kind, name):
    """(slews, loads, rows) of table name in the kind group (timing or internal_power) of an arc."""
    where = f"{cell} {related}-{output} {kind} {name}"
    pin = group(group(library, "cell", cell, "library"), "pin", output, cell)
    arcs = [item for item in pin.get_groups(kind) if plain(item.get_attribute("related_pin", "")) == related]
    if len(arcs) != 1:
        raise CrossCheckError(f"{where}: {len(arcs)} groups with related_pin {related}")
    tables = arcs[0].get_groups(name)
    if len(tables) != 1:
        raise CrossCheckError(f"{where}: {len(tables)} tables")
    table = tables[0]

    template = [plain(arg) for arg in table.args]
    templates = [item for kind_name in ("lu_table_template", "power_lut_template")
                 for item in library.get_groups(kind_name) if [plain(arg) for arg in item.args] == template]
    if len(templates) != 1:
        raise CrossCheckError(f"{where}: template {template} not found once")
    axes = (plain(templates[0].get_attribute("variable_1", "")), plain(templates[0].get_attribute("variable_2", "")))
    if axes[0] not in INPUT_AXES or axes[1] != LOAD_AXIS:
        raise CrossCheckError(f"{where}: template axes are {axes}, expected input transition and load")

    try:
        slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
        rows = table.get_array("values")
    except (KeyError, IndexError, ValueError, TypeError) as error:
        raise CrossCheckError(f"{where}: index_1, index_2 or values not read ({error})") from None
    if rows.shape != (len(slews), len(loads)):
        raise CrossCheckError(f"{where}: values are {rows.shape}, axes {len(slews)} by {len(loads)}")
    return [float(value) for value in slews], [float(value) for value in loads], rows


def at_point(table, slew, load, where=""):
    """Table value at a grid point; a point between grid points is refused."""
    slews, loads, rows = table
    row = [index for index, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-6)]
    column = [index for index, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
    if len(row) != 1 or len(column) != 1:
        raise CrossCheckError(f"{where}: slew {slew:g} ns and load {load:g} pF are not one point of the table axes")
    value = float(rows[row[0]][column[0]])
    if not math.isfinite(value):
        raise CrossCheckError(f"{where}: value {value} is not finite")
    return value


def leakage_states(library, cell):
    states = {}
    for item in group(library, "cell", cell, "library").get_groups("leakage_power"):
        when = plain(item.get_attribute("when", ""))
        if when in states:
            raise CrossCheckError(f"{cell}: leakage_power when {when!r} given twice")
        states[when] = float(item.get_attribute("value"))
    return states


# -----------------------------------------------------------------------------
# Comparisons
# -----------------------------------------------------------------------------

def skew_allowance(rise, fall, tolerance):
    """Largest change of the skew figure while each delay moves by up to tolerance."""
    base = balance.skew_pct(rise, fall)
    # The figure is monotonic in each delay on either side of rise = fall, so its extremes
    # over the box lie at the corners, or at zero where the box reaches rise = fall.
    corner_figures = [balance.skew_pct(rise + up, fall + down)
                      for up in (-tolerance, tolerance) for down in (-tolerance, tolerance)]
    least = 0.0 if abs(rise - fall) <= 2 * tolerance else min(corner_figures)
    return max(max(corner_figures) - base, base - least)


def delay_problems(bench, figure, liberty, tolerance=DELAY_TOLERANCE):
    """bench and liberty are (rise, fall) delays in ns, figure the skew that the bench printed."""
    problems = []
    for edge, measured, table in zip(("rise", "fall"), bench, liberty):
        if not abs(measured - table) <= tolerance:
            problems.append(f"{edge} delay {measured * 1000:.2f} ps, Liberty {table * 1000:.2f} ps")
    expected, allowed = balance.skew_pct(*liberty), skew_allowance(*liberty, tolerance)
    if not abs(figure - expected) <= allowed:
        problems.append(f"skew {figure:.3f} %, from the Liberty {expected:.3f} %, allowed {allowed:.3f}")
    return problems


def energy_problems(liberty, hand, tolerance=ENERGY_TOLERANCE, ratio_tolerance=RATIO_TOLERANCE):
    """liberty and hand are (rise, fall) internal energies in pJ."""
    if min(*liberty, *hand) <= 0:
        return [f"energies {liberty} and {hand} are not all positive"]
    problems = []
    for edge, table, estimate in zip(("rise", "fall"), liberty, hand):
        if not abs(table / estimate - 1) <= tolerance:
            problems.append(f"{edge} energy {table * 1000:.2f} fJ, hand estimate {estimate * 1000:.2f} fJ")
    ratio = (liberty[1] / liberty[0]) / (hand[1] / hand[0])
    if not abs(ratio - 1) <= ratio_tolerance:
        problems.append(f"fall over rise energy is {ratio:.3f} times the hand estimate's")
    return problems


def leakage_problems(liberty, operating, tolerance=LEAKAGE_TOLERANCE):
    """liberty and operating are {when: power in nW}."""
    if set(liberty) != set(operating):
        return [f"states {sorted(liberty)} in the Liberty, {sorted(operating)} simulated"]
    problems = []
    for when, power in operating.items():
        if power <= 0 or not abs(liberty[when] / power - 1) <= tolerance:
            problems.append(f"leakage when {when}: {liberty[when]:.4g} nW, operating point {power:.4g} nW")
    return problems


# -----------------------------------------------------------------------------
# Hand estimate of the internal energy
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Capacitance parameters of one device type at the typical corner (SI units)."""
    channel_type: str
    toxe:         float
    dlc:          float
    cgso:         float
    cf:           float
    cjs:          float
    mjs:          float
    pbs:          float
    cjsws:        float
    mjsws:        float
    pbsws:        float
    cjswgs:       float
    mjswgs:       float
    pbswgs:       float


# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, subcircuits
# sky130_fd_pr__nfet_01v8 (nshort_model.32, .40 and .48) and sky130_fd_pr__pfet_01v8
# (pshort_model.32, .40 and .48), the bins of l = 0.15 um and w = 0.42 to 1.12 um, which
# give these parameters the same values. cjs is sw_nsd_pw_cj or sw_psd_nw_cj of
# continuous/parameters_fet_tt.spice. The pfet cjsws and cjswgs carry sw_func_psd_nw_cj
# of continuous/models_global.spice, 0.0007408 / 7.3802e-4. sw_func_tox_lv_ratio is 1 at tt.
PFET_JUNCTION = 0.0007408 / 7.3802e-4
DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device(
        "n", toxe=4.148e-9, dlc=9.87908e-9, cgso=2.449068e-10, cf=1.4067e-12,
        cjs=1.35e-3, mjs=0.44, pbs=0.729,
        cjsws=3.67354204e-11, mjsws=9e-4, pbsws=0.2,
        cjswgs=2.38232788e-10, mjswgs=0.8, pbswgs=0.95578),
    "sky130_fd_pr__pfet_01v8": Device(
        "p", toxe=4.23e-9, dlc=-3e-9, cgso=5.248925e-11, cf=1.2e-11,
        cjs=7.408e-4, mjs=0.34629, pbs=0.6587,
        cjsws=9.888892e-11 * PFET_JUNCTION, mjsws=0.29781, pbsws=0.7418,
        cjswgs=2.39155046e-10 * PFET_JUNCTION, mjswgs=0.9274, pbswgs=1.4338),
}
EPSILON_OXIDE = 3.9 * 8.854e-12
MICRON        = 1e-6


@dataclass(frozen=True)
class Transistor:
    drain:            str
    gate:             str
    source:           str
    bulk:             str
    device:           Device
    width:            float
    length:           float
    drain_area:       float
    drain_perimeter:  float
    source_area:      float
    source_perimeter: float


def read_netlist(path):
    """Transistors and wiring capacitances [(node, node, F)] of an extracted netlist."""
    transistors, wiring = [], []
    for line in need(path, "extracted").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Xx":
            if len(words) < 6 or words[5] not in DEVICES:
                raise CrossCheckError(f"{path}: device line with no capacitance parameters: {line}")
            try:
                values = dict(word.split("=", 1) for word in words[6:])
                numbers = {key: float(values[key]) for key in ("w", "l", "ad", "pd", "as", "ps")}
            except (KeyError, ValueError):
                raise CrossCheckError(f"{path}: {words[0]} lacks w, l, ad, pd, as or ps") from None
            transistors.append(Transistor(
                *words[1:5], DEVICES[words[5]], numbers["w"] * MICRON, numbers["l"] * MICRON,
                numbers["ad"] * MICRON ** 2, numbers["pd"] * MICRON,
                numbers["as"] * MICRON ** 2, numbers["ps"] * MICRON))
        elif words[0][0] in "Cc" and len(words) == 4 and re.fullmatch(r"[0-9.eE+-]+", words[3]):
            wiring.append((words[1], words[2], float(words[3])))
        else:
            raise CrossCheckError(f"{path}: line not read: {line}")
    return transistors, wiring


def swing_factor(grading, potential, supply):
    """Charge over a 0 to supply reverse swing of (1 + v / potential)^-grading, over the swing."""
    return potential * ((1 + supply / potential) ** (1 - grading) - 1) / ((1 - grading) * supply)


def junction(device, area, perimeter, width, supply):
    """Large-signal capacitance of one diffusion to its well; with permod = 1 the perimeter holds the gate edge."""
    return (device.cjs * area * swing_factor(device.mjs, device.pbs, supply)
            + device.cjsws * max(perimeter - width, 0) * swing_factor(device.mjsws, device.pbsws, supply)
            + device.cjswgs * width * swing_factor(device.mjswgs, device.pbswgs, supply))


def oxide(transistor):
    """Cox W (L - 2 dlc), the gate capacitance over the channel."""
    device = transistor.device
    return EPSILON_OXIDE / device.toxe * transistor.width * (transistor.length - 2 * device.dlc)


def overlap(transistor):
    """Overlap and fringe capacitance of one gate edge, (cgso + cf) W."""
    return (transistor.device.cgso + transistor.device.cf) * transistor.width


def supply_charge(transistors, wiring, inputs, moves, supply):
    """Charge drawn from VPWR and VPB in one edge.

    inputs and moves give +1 or -1 for each node that rises or falls, inputs driven from
    outside the cell and moves by the cell's own pull-ups and pull-downs.
    """
    change = {rail: 0 for rail in GROUND_RAILS + SUPPLY_RAILS} | inputs | moves
    unknown = {node for one, other, _ in wiring for node in (one, other)} - set(change)
    unknown |= {node for transistor in transistors
                for node in (transistor.drain, transistor.gate, transistor.source, transistor.bulk)} - set(change)
    if unknown:
        raise CrossCheckError(f"nodes {sorted(unknown)} are neither rails nor switched in the hand estimate")

    def charged(node):
        return node in SUPPLY_RAILS or moves.get(node, 0) > 0

    def paid(plate, other):
        # A supply rail pays its plate's charge, and so does the pull-up of a rising node.
        share = change[plate] - change[other]
        return share if plate in SUPPLY_RAILS or moves.get(plate, 0) > 0 else 0

    capacitances = list(wiring)
    for transistor in transistors:
        for node, area, perimeter in ((transistor.drain, transistor.drain_area, transistor.drain_perimeter),
                                      (transistor.source, transistor.source_area, transistor.source_perimeter)):
            well = junction(transistor.device, area, perimeter, transistor.width, supply)
            capacitances += [(node, transistor.bulk, well), (transistor.gate, node, overlap(transistor))]
    charge = sum(value * (paid(one, other) + paid(other, one)) for one, other, value in capacitances) * supply

    for transistor in transistors:
        channel = oxide(transistor) * supply
        gate = change[transistor.gate]
        holes = transistor.device.channel_type == "p"
        opens = gate < 0 if holes else gate > 0
        closes = gate > 0 if holes else gate < 0
        if moves.get(transistor.gate, 0) > 0:
            # gate plate charged by its pull-up
            charge += channel
        for end in (transistor.drain, transistor.source):
            if not charged(end):
                continue
            # Half the channel charge enters or leaves by each end. Holes drawn into an
            # opening pfet cost the supply, and so do electrons that a closing nfet returns.
            if opens:
                charge += channel / 2 if holes else -channel / 2
            elif closes:
                charge += -channel / 2 if holes else channel / 2
    return charge


def hand_energy(path, supply):
    """Internal rise and fall energy (pJ) of the two-stage buffer A -> n1 -> X.

    The output rising edge (A up, n1 down, X up) and the falling edge are counted from the
    wiring, junction, overlap and channel capacitances of the extracted netlist.
    """
    transistors, wiring = read_netlist(path)
    nodes = {node for one, other, _ in wiring for node in (one, other)}
    nodes |= {node for transistor in transistors for node in (transistor.drain, transistor.gate, transistor.source)}
    for node in (RELATED, INNER, OUTPUT):
        if node not in nodes:
            raise CrossCheckError(f"{path}: node {node} of the hand estimate is not in the netlist")

    rise = supply_charge(transistors, wiring, {RELATED: 1}, {INNER: -1, OUTPUT: 1}, supply)
    fall = supply_charge(transistors, wiring, {RELATED: -1}, {INNER: 1, OUTPUT: -1}, supply)
    return rise * supply * 1e12, fall * supply * 1e12


# -----------------------------------------------------------------------------
# Operating point leakage
# -----------------------------------------------------------------------------

def operating_leakage(netlist, corner, folder):
    """{when: supply power in nW} of each leakage state of si_clkbuf_4 from one .op run."""
    need(netlist, "extracted")
    ports = next((line.split()[2:] for line in Path(netlist).read_text().splitlines()
                  if line.lower().startswith(f".subckt {CELL}")), None)
    if ports is None:
        raise CrossCheckError(f"{netlist}: no .subckt line of {CELL}")
    lines = [f"* {CELL} leakage at a DC operating point", ngspice.model_line(corner.process),
             f".temp {corner.temperature:g}", f".include {Path(netlist).resolve()}"]
    control, points = [], []
    for index, state in enumerate(cells.cell(CELL).leakage):
        if len(state.vectors) != 1:
            raise CrossCheckError(f"{CELL} state {state.when}: an operating point takes one input vector")
        nodes = []
        for port in ports:
            if port in GROUND_RAILS:
                nodes.append("0")
            elif port in SUPPLY_RAILS:
                nodes.append(f"supply{index}")
            elif port in state.vectors[0]:
                nodes.append(f"in{index}_{port}".lower())
                lines.append(f"vin{index}_{port} in{index}_{port} 0 {corner.supply * state.vectors[0][port]:g}".lower())
            else:
                nodes.append(f"out{index}_{port}".lower())
        lines += [f"vsupply{index} supply{index} 0 {corner.supply:g}", f"xstate{index} {' '.join(nodes)} {CELL}"]
        control += [f"let power{index} = -i(vsupply{index}) * {corner.supply:g} * 1e9",
                    f"echo {ngspice.TAG} {CELL} leakage {state.when} ok $&power{index}"]
        points.append(("leakage", state.when))
    deck = "\n".join(lines + [".control", "op", *control, ".endc", ".end", ""])
    values = ngspice.run(deck, folder, CELL, points, (0, 1e6))
    return {when: value for (_, when), value in values.items()}


# -----------------------------------------------------------------------------
# Liberty reading on tables of known values
# -----------------------------------------------------------------------------

def known(tmp_path, change=None):
    text = (CASES / "known_values.lib").read_text()
    path = tmp_path / "known_values.lib"
    path.write_text(change(text) if change else text)
    return read_liberty(path)


def test_missing_inputs_fail():
    with pytest.raises(CrossCheckError, match="not found: run make timing"):
        read_liberty(CASES / "no_such.lib")
    with pytest.raises(CrossCheckError, match="not found: run make extracted"):
        hand_energy(CASES / "no_such.spice", 1.8)


def test_known_tables_read_at_their_points(tmp_path):
    library = known(tmp_path)
    rise = liberty_table(library, CELL, OUTPUT, RELATED, "timing", "cell_rise")
    fall = liberty_table(library, CELL, OUTPUT, RELATED, "timing", "cell_fall")
    assert at_point(rise, 0.1, 0.02) == pytest.approx(0.145)
    assert at_point(fall, 0.1, 0.02) == pytest.approx(0.156)
    energy = liberty_table(library, CELL, OUTPUT, RELATED, "internal_power", "fall_power")
    assert at_point(energy, 0.01, 0.6) == pytest.approx(0.03107)
    assert leakage_states(library, CELL) == {"!A": 2.1, "A": 0.54}


def test_point_between_grid_points_fails(tmp_path):
    table = liberty_table(known(tmp_path), CELL, OUTPUT, RELATED, "timing", "cell_rise")
    with pytest.raises(CrossCheckError, match="not one point"):
        at_point(table, 0.1, 0.025)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('"1ns"', '"1ps"'), "time_unit"),
    (lambda text: text.replace('(1, "pf")', '(1, "ff")'), "capacitive_load_unit"),
    (lambda text: text.replace('variable_1 : "input_net_transition";\n    variable_2 : "total_output_net_capacitance"',
                               'variable_1 : "total_output_net_capacitance";\n    variable_2 : "input_net_transition"'),
     "template axes"),
    (lambda text: text.replace("cell_rise (", "cell_rise_old ("), "0 tables"),
    (lambda text: text.replace('related_pin : "A";\n        timing_sense', 'related_pin : "B";\n        timing_sense'),
     "0 groups with related_pin A"),
    (lambda text: text.replace('"0.102625, 0.112, ', '"0.102625, ', 1), "not read"),
    (lambda text: text.replace(', \\\n            "0.400625, 0.41, 0.425, 0.46, 0.55, 0.75, 1.15"', "", 1), "values are"),
    (lambda text: text.replace("library (", "library ((", 1), "not parsed"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    with pytest.raises(CrossCheckError, match=message):
        library = known(tmp_path, change)
        liberty_table(library, CELL, OUTPUT, RELATED, "timing", "cell_rise")


# -----------------------------------------------------------------------------
# Comparisons on synthetic values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_delay_just_inside_and_just_outside(edge, sign):
    liberty = (0.148, 0.160)
    inside, outside = list(liberty), list(liberty)
    inside[edge] += sign * 0.00199
    outside[edge] += sign * 0.00201
    assert delay_problems(inside, balance.skew_pct(*inside), liberty) == []
    problems = delay_problems(outside, balance.skew_pct(*outside), liberty)
    assert [problem.split()[0] for problem in problems] == [("rise", "fall")[edge]]


def test_skew_allowance_in_both_orders():
    base = balance.skew_pct(0.148, 0.160)
    assert skew_allowance(0.148, 0.160, 0.002) == pytest.approx(balance.skew_pct(0.146, 0.162) - base)
    assert skew_allowance(0.160, 0.148, 0.002) == pytest.approx(skew_allowance(0.148, 0.160, 0.002))
    near = balance.skew_pct(0.150, 0.151)
    assert skew_allowance(0.150, 0.151, 0.002) == pytest.approx(balance.skew_pct(0.148, 0.153) - near)
    assert skew_allowance(0.151, 0.150, 0.002) == pytest.approx(skew_allowance(0.150, 0.151, 0.002))


@pytest.mark.parametrize("liberty", [(0.148, 0.160), (0.160, 0.148)])
@pytest.mark.parametrize("offset, passes", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_skew_figure_just_inside_and_just_outside(liberty, offset, passes):
    figure = balance.skew_pct(*liberty) + offset * skew_allowance(*liberty, DELAY_TOLERANCE)
    problems = delay_problems(liberty, figure, liberty)
    assert problems == ([] if passes else [problems[0]])
    assert passes or problems[0].startswith("skew")


@pytest.mark.parametrize("scale, failing", [
    ((1.34, 1.34), []), ((0.66, 0.66), []),
    ((1.36, 1.36), ["rise", "fall"]), ((0.64, 0.64), ["rise", "fall"]),
    ((2.0, 2.0), ["rise", "fall"]), ((0.5, 0.5), ["rise", "fall"]),
    ((2.0, 1.0), ["rise", "fall over rise"]), ((1.0, 2.0), ["fall", "fall over rise"]),
])
def test_energy_just_inside_and_just_outside(scale, failing):
    hand = (0.0314, 0.0377)
    liberty = (hand[0] * scale[0], hand[1] * scale[1])
    problems = energy_problems(liberty, hand)
    assert [problem.split(" energy")[0] for problem in problems] == failing


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_energy_ratio_just_inside_and_just_outside(ratio, passes):
    hand = (0.0314, 0.0377)
    liberty = (hand[0], hand[1] * ratio)
    assert (energy_problems(liberty, hand) == []) == passes


def test_exchanged_energies_fail_in_both_orders():
    measured, hand = (0.0253, 0.0312), (0.0314, 0.0377)
    assert energy_problems(measured, hand) == []
    assert energy_problems(measured[::-1], hand) != []
    assert energy_problems(measured, hand[::-1]) != []


@pytest.mark.parametrize("scale, passes", [(1.099, True), (0.901, True), (1.101, False), (0.899, False),
                                           (2.0, False), (0.5, False)])
def test_leakage_just_inside_and_just_outside(scale, passes):
    operating = {"!A": 2.11, "A": 0.54}
    for when in operating:
        liberty = dict(operating, **{when: operating[when] * scale})
        assert (leakage_problems(liberty, operating) == []) == passes


def test_exchanged_or_missing_leakage_states_fail():
    operating = {"!A": 2.11, "A": 0.54}
    assert leakage_problems({"!A": 0.54, "A": 2.11}, operating) != []
    assert leakage_problems({"!A": 2.11}, operating) != []
    assert leakage_problems(operating, {"!A": 2.11, "A": 0.0}) != []


# -----------------------------------------------------------------------------
# Hand estimate on known netlists
# -----------------------------------------------------------------------------

def test_wiring_charged_on_the_edge_of_its_nodes():
    # X-VGND 1 fF, X-VPWR 2, n1-VGND 4, n1-VPWR 8, X-n1 16, A-n1 32, A-X 64, A-VGND 128
    rise, fall = hand_energy(CASES / "wiring.spice", 1.0)
    assert rise == pytest.approx((1 + 8 + 2 * 16) * 1e-3)
    assert fall == pytest.approx((4 + 2 + 2 * 16 + 2 * 32) * 1e-3)


def test_output_pfet_channel_on_the_rise_and_half_on_the_fall():
    transistors, _ = read_netlist(CASES / "output_pfet.spice")
    channel = oxide(transistors[0])
    assert channel == pytest.approx(EPSILON_OXIDE / 4.23e-9 * 1e-6 * 0.156e-6)
    rise, fall = hand_energy(CASES / "output_pfet.spice", 1.0)
    edge = overlap(transistors[0])
    well = junction(transistors[0].device, 0.29e-12, 2.58e-6, 1e-6, 1.0)
    assert rise == pytest.approx((channel + edge + 2 * edge) * 1e12)
    assert fall == pytest.approx((channel + well + 2 * edge - channel / 2) * 1e12)


def test_junction_of_a_linear_diffusion():
    device = DEVICES["sky130_fd_pr__nfet_01v8"]
    linear = Device("n", device.toxe, device.dlc, device.cgso, device.cf, 1e-3, 0.0, 0.7, 1e-10, 0.0, 0.7, 2e-10, 0.0, 0.9)
    assert junction(linear, 1e-12, 3e-6, 1e-6, 1.8) == pytest.approx(1e-15 + 2e-16 + 2e-16)
    assert swing_factor(0.44, 0.729, 1.8) < 1
    assert swing_factor(0.5, 1.0, 3.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" ad=0.29", ""), "lacks w, l, ad"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"), "no capacitance parameters"),
    (lambda text: text.replace("1e-18", "small"), "line not read"),
    (lambda text: text.replace("X0 X n1 VPWR VPB", "X0 X n1 VPWR nwell"), "neither rails nor switched"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "si_clkbuf_4.spice"
    path.write_text(change((CASES / "output_pfet.spice").read_text()))
    with pytest.raises(CrossCheckError, match=message):
        hand_energy(path, 1.8)


def test_netlist_without_the_inner_node_fails():
    with pytest.raises(CrossCheckError, match="node n1"):
        hand_energy(CASES / "no_inner_node.spice", 1.8)


def test_device_parameters_as_in_the_kit():
    path = Path(ngspice.model_file()).parent / "continuous" / "models_fet.spice"
    assert path.is_file(), f"{path} not found"
    text = path.read_text()
    for name, device in DEVICES.items():
        body = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)[0]
        for key, shown in (("toxe", device.toxe), ("dlc", device.dlc), ("mjs", device.mjs), ("pbs", device.pbs),
                           ("mjsws", device.mjsws), ("pbsws", device.pbsws), ("mjswgs", device.mjswgs),
                           ("pbswgs", device.pbswgs), ("cf", device.cf)):
            found = {float(value) for value in re.findall(rf"\b{key} = ([-0-9.Ee+]+)", body)}
            assert any(math.isclose(value, shown, rel_tol=1e-6) for value in found), (name, key, found)


# -----------------------------------------------------------------------------
# Typical Liberty against the extracted cell
# -----------------------------------------------------------------------------

def test_balance_bench_against_liberty(tmp_path):
    library = read_liberty(LIBERTY)
    netlist = need(NETLIST, "extracted")
    figures = balance.simulate(TYPICAL, [netlist], tmp_path, [CELL])
    bench = figures[(CELL, f"{RELATED}-{OUTPUT}", BALANCE_LOAD)]
    liberty = tuple(at_point(liberty_table(library, CELL, OUTPUT, RELATED, "timing", kind),
                             BALANCE_SLEW, BALANCE_LOAD, kind) for kind in ("cell_rise", "cell_fall"))
    assert delay_problems((bench.rise / 1000, bench.fall / 1000), bench.skew, liberty) == []


def test_energy_against_hand_estimate():
    library = read_liberty(LIBERTY)
    liberty = tuple(at_point(liberty_table(library, CELL, OUTPUT, RELATED, "internal_power", kind),
                             ENERGY_SLEW, ENERGY_LOAD, kind) for kind in ("rise_power", "fall_power"))
    assert energy_problems(liberty, hand_energy(NETLIST, TYPICAL.supply)) == []


def test_leakage_against_operating_point(tmp_path):
    library = read_liberty(LIBERTY)
    operating = operating_leakage(NETLIST, TYPICAL, tmp_path)
    assert set(operating) == {state.when for state in cells.cell(CELL).leakage}
    assert leakage_problems(leakage_states(library, CELL), operating) == []
