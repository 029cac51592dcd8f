# =============================================================================
# test_constraint_checks.py    latch constraints against separate ngspice runs
# =============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from sidelatch import corners, ngspice
from sidelatch.characterize import grid, verilog

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases" / "constraint_checks"
CASE    = CASES / "si_dlxtp_1.lib"
TYPICAL = corners.corner()
CELL    = "si_dlxtp_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def liberty_path(corner):
    return ROOT / "build" / "lib" / f"sidelatch__{corner}.lib"


UNITS = {
    "time_unit":    "1ns",
    "voltage_unit": "1V",
}
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition",
                        "related_out_total_output_net_capacitance")
WIDTH_VARIABLES      = ("related_pin_transition", "related_out_total_output_net_capacitance")
CONSTRAINT_KINDS     = ("setup_falling", "hold_falling")
EDGES                = ("rise", "fall")
STORED               = (1, 0)

# Nodes of the cell's ports in the deck.
NODES = {"D": "d", "GATE": "gate", "Q": "q", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Pass criteria: setup delay over the long-offset delay, the time by which Q may
# lead the GATE-to-Q delay of a long low pulse (ns), the distance of Q from its rail
# at the end and, in a hold, at any time (share of supply), and the margin added to
# a hold (ns). The low-pulse lead is a time and not a share of the delay, as in the
# characteriser: 5% of the 154 ps delay at the width point would pass a 99 ps pulse,
# whose Q leads by 7 ps.
SETUP_FACTOR = 1.05
LOW_MARGIN   = 0.002
FINAL_SHARE  = 0.1
HOLD_MARGIN  = 0.002

# Points (indices into the constraint axes), the point off the grid (GATE slew, D
# slew in ns, load in pF) and search brackets (ns). The setup bracket runs from D
# moving well after GATE has closed to D settled long before; the hold bracket from
# D moving well before GATE closes to well after; the low-width bracket from a pulse
# just over its own ramp, where D's move reaches Q while the latch closes, to a
# pulse several times the widths of the table.
SETUP_POINT    = (1, 0, 1)
DATA_POINT     = (0, 1)
LOAD_ENDS      = {0: "least", -1: "most"}
WIDTH_POINT    = (0, 0)
OFF_GRID       = (0.1, 0.1, 0.02)
SETUP_BRACKET  = (-0.3, 0.7)
HOLD_BRACKET   = (-0.4, 0.3)
WIDTH_BRACKET  = (0.02, 0.6)
LONG_LOW_WIDTH = 2.0

# Agreement of a search with its table entry (ns), and the load over the rule's
# limit that must fail (pF, two search steps).
TOLERANCE = 0.002
RULE_OVER = 2 * grid.RULE_RESOLUTION

# Interpolated Liberty against a search off the grid: the optimism allowed to a
# setup (3 ps or 3%) and the pessimism allowed to any constraint (ns). At the point
# a hold of the other D edge lies 63 ps away and half or twice the D-fall hold 33 ps
# away, while interpolation along the axes that err safe reads up to 21 ps late.
SETUP_BOUND = 0.003
SETUP_SHARE = 0.03
SAFE_BOUND  = 0.025

# Segment times (ns): the earliest edge, the settling of Q after the last edge (a
# base and a share per pF, after which Q ends within 0.1 mV of a rail in every
# segment of the typical deck), and the gaps between GATE closing, D moving and the
# GATE pulse of a high-width segment.
START         = 0.2
SETTLE_BASE   = 1.0
SETTLE_PER_PF = 30.0
CLOSE_GAP     = 0.3
PULSE_GAP     = 0.3

# Accepted printed values: times (ns), levels (share of supply beyond the rails),
# pass flags and search steps.
TIME_BOUND   = 10.0
LEVEL_MARGIN = 0.2
FLAG_BOUND   = (-0.5, 1.5)
STEP_BOUND   = (0, 100)


class ConstraintCheckError(ValueError):
    pass


def need(path, target):
    path = Path(path)
    if not path.is_file():
        raise ConstraintCheckError(f"{path} not found: run make {target}")
    return path


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip('"')


def numbers(group, name, where):
    """Rows of an index or values attribute as lists of floats."""
    try:
        rows = group.get_array(name)
    except (KeyError, IndexError, ValueError, TypeError, AttributeError) as error:
        raise ConstraintCheckError(f"{where}: {name} not read ({error})") from None
    found = [[float(value) for value in line] for line in rows]
    if not all(math.isfinite(value) for line in found for value in line):
        raise ConstraintCheckError(f"{where}: {name} holds a value that is not finite")
    return found


def one(groups, where):
    if len(groups) != 1:
        raise ConstraintCheckError(f"{where}: {len(groups)} groups, not 1")
    return groups[0]


def named(parent, kind, name, where):
    return one([item for item in parent.get_groups(kind) if [plain(arg) for arg in item.args] == [name]],
               f"{where} {kind} {name}")


def read_library(path):
    text = need(path, "timing").read_text()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ConstraintCheckError(f"{path}: Liberty not parsed: {error}") from None
    for key, unit in UNITS.items():
        if plain(library.get_attribute(key, "")) != unit:
            raise ConstraintCheckError(f"{path}: {key} is {library.get_attribute(key)}, expected {unit}")
    load_unit = library.get_attribute("capacitive_load_unit")
    if not load_unit or [float(load_unit[0]), plain(load_unit[1]).lower()] != [1.0, "pf"]:
        raise ConstraintCheckError(f"{path}: capacitive_load_unit is {load_unit}, expected (1, pf)")
    return library


def axis(group, name, where, expected=None):
    """One increasing row of an index, the same as expected where that is given."""
    rows = numbers(group, name, where)
    if len(rows) != 1 or len(rows[0]) < 2 or any(low >= high for low, high in zip(rows[0], rows[0][1:])):
        raise ConstraintCheckError(f"{where}: {name} is {rows}, not one increasing row")
    found = tuple(rows[0])
    if expected is not None and (len(found) != len(expected) or not all(
            math.isclose(value, wanted, rel_tol=1e-6) for value, wanted in zip(found, expected))):
        raise ConstraintCheckError(f"{where}: {name} is {list(found)}, expected {list(expected)}")
    return found


def template_variables(library, table, expected, where):
    template = named(library, "lu_table_template", plain(table.args[0]) if table.args else "", where)
    found = tuple(plain(template.get_attribute(f"variable_{place}", "")) for place in range(1, len(expected) + 1))
    if found != expected:
        raise ConstraintCheckError(f"{where}: template variables are {found}, expected {expected}")


def output_loads(library):
    """The seven Q loads of the delay tables, the same in every table (pF)."""
    where = f"{CELL} pin Q"
    pin = named(named(library, "cell", CELL, "library"), "pin", "Q", CELL)
    found = [tuple(numbers(table, "index_2", f"{where} {table.group_name}")[0])
             for timing in pin.get_groups("timing") for table in timing.get_groups("cell_rise")]
    if not found or len(set(found)) != 1 or len(found[0]) != len(grid.LOADS_PER_UNIT) + 1:
        raise ConstraintCheckError(f"{where}: cell_rise loads are {found}, expected one axis of 7 loads")
    return found[0]


def load_axis(library, loads, where):
    """A load axis that runs from the first to the last load of the delay tables (pF)."""
    delay = output_loads(library)
    if not (math.isclose(loads[0], delay[0], rel_tol=1e-6) and math.isclose(loads[-1], delay[-1], rel_tol=1e-6)):
        raise ConstraintCheckError(f"{where}: loads {list(loads)} do not run from {delay[0]:g} pF to "
                                   f"{delay[-1]:g} pF, the loads of the delay tables")
    return loads


def constraint_tables(library):
    """Setup and hold tables {(timing_type, edge): [g][d][l]} and their axes {timing_type:
    (GATE slews, D slews in ns, loads in pF)}, the same in the rise and fall tables."""
    cell = named(library, "cell", CELL, "library")
    pin = named(cell, "pin", "D", CELL)
    found_axes = {}
    tables = {}
    for kind in CONSTRAINT_KINDS:
        axes = None
        where = f"{CELL} D {kind}"
        timing = one([item for item in pin.get_groups("timing")
                      if plain(item.get_attribute("timing_type", "")) == kind], where)
        for key, wanted in (("related_pin", "GATE"), ("related_output_pin", "Q")):
            if plain(timing.get_attribute(key, "")) != wanted:
                raise ConstraintCheckError(f"{where}: {key} is {timing.get_attribute(key)}, expected {wanted}")
        for edge in EDGES:
            name = f"{edge}_constraint"
            table = one(timing.get_groups(name), f"{where} {name}")
            template_variables(library, table, CONSTRAINT_VARIABLES, f"{where} {name}")
            found = tuple(axis(table, f"index_{place}", f"{where} {name}", axes and axes[place - 1])
                          for place in (1, 2, 3))
            axes = axes or found
            related, constrained, loads = axes
            load_axis(library, loads, f"{where} {name} index_3")
            rows = numbers(table, "values", f"{where} {name}")
            count = len(related) * len(constrained)
            if len(rows) != count or any(len(line) != len(loads) for line in rows):
                raise ConstraintCheckError(f"{where} {name}: values are not {count} rows of {len(loads)}")
            tables[(kind, edge)] = [[rows[g * len(constrained) + d] for d in range(len(constrained))]
                                    for g in range(len(related))]
        found_axes[kind] = axes
    return tables, found_axes


def low_widths(library):
    """Least low widths of GATE [g][l] (fall_constraint of its min_pulse_width group) and
    their axes (GATE slews in ns, loads in pF)."""
    cell = named(library, "cell", CELL, "library")
    pin = named(cell, "pin", "GATE", CELL)
    where = f"{CELL} GATE min_pulse_width"
    timing = one([item for item in pin.get_groups("timing")
                  if plain(item.get_attribute("timing_type", "")) == "min_pulse_width"], where)
    if plain(timing.get_attribute("related_output_pin", "")) != "Q":
        raise ConstraintCheckError(f"{where}: related_output_pin is {timing.get_attribute('related_output_pin')}")
    table = one(timing.get_groups("fall_constraint"), f"{where} fall_constraint")
    template_variables(library, table, WIDTH_VARIABLES, f"{where} fall_constraint")
    axes = tuple(axis(table, f"index_{place}", f"{where} fall_constraint") for place in (1, 2))
    load_axis(library, axes[1], f"{where} fall_constraint index_2")
    rows = numbers(table, "values", f"{where} fall_constraint")
    if len(rows) != len(axes[0]) or any(len(line) != len(axes[1]) for line in rows):
        raise ConstraintCheckError(f"{where} fall_constraint: values are not {len(axes[0])} rows of {len(axes[1])}")
    return rows, axes


def max_capacitance(library):
    pin = named(named(library, "cell", CELL, "library"), "pin", "Q", CELL)
    value = pin.get_attribute("max_capacitance")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ConstraintCheckError(f"{CELL} pin Q: max_capacitance is {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ConstraintCheckError(f"{CELL} pin Q: max_capacitance {value} pF is not a positive load")
    return value


# -----------------------------------------------------------------------------
# Comparisons (ns, V)
# -----------------------------------------------------------------------------

def point_name(gate_slew, data_slew, load):
    return f"GATE slew {gate_slew:g} ns, D slew {data_slew:g} ns, load {load * 1000:g} fF"


def agreement(what, simulated, liberty, tolerance=TOLERANCE):
    """Problem text where a simulated value and its table entry differ by more than tolerance."""
    if abs(simulated - liberty) <= tolerance:
        return None
    return f"{what}: Liberty {liberty * 1000:.2f} ps, simulated {simulated * 1000:.2f} ps"


def load_problems(tables, axes, corner):
    """Points where a setup or hold entry at the largest load is within RESOLUTION of the smallest."""
    problems = []
    for (kind, edge), table in tables.items():
        related, constrained, _ = axes[kind]
        for g, gate_slew in enumerate(related):
            for d, data_slew in enumerate(constrained):
                least, most = table[g][d][0], table[g][d][-1]
                if not abs(most - least) > grid.RESOLUTION:
                    problems.append(f"{corner} {kind} {edge} at GATE slew {gate_slew:g} ns, "
                                    f"D slew {data_slew:g} ns: {least:g} ns at the smallest "
                                    f"load, {most:g} ns at the largest")
    return problems


def optimism(kind, simulated, liberty):
    """How far the Liberty value accepts a case that the cell fails (ns, above zero), and
    the bound of that optimism: the hold margin for a hold, else 3 ps or 3%."""
    bound = HOLD_MARGIN if kind == "hold_falling" else max(SETUP_BOUND, SETUP_SHARE * abs(simulated))
    return simulated - liberty, bound


def interpolation_problem(what, kind, simulated, liberty):
    """Problem text where the Liberty value is optimistic past its bound or pessimistic past
    SAFE_BOUND, or None."""
    difference, bound = optimism(kind, simulated, liberty)
    if difference > bound:
        sense = f"optimistic by {difference * 1000:.2f} ps, over {bound * 1000:.2f} ps"
    elif -difference > SAFE_BOUND:
        sense = f"pessimistic by {-difference * 1000:.2f} ps, over {SAFE_BOUND * 1000:.2f} ps"
    else:
        return None
    return f"{what}: Liberty {liberty * 1000:.2f} ps, simulated {simulated * 1000:.2f} ps, {sense}"


def larger_low_width(values, point):
    """Least low width of the table: the larger of storing 1 and storing 0 (ns)."""
    return max(values[(f"low_{stored}.value", point)] for stored in STORED)


def near_rail(level, rail, supply):
    if rail:
        return level >= (1 - FINAL_SHARE) * supply
    return level <= FINAL_SHARE * supply


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def seconds(ns):
    return f"{ns * 1e-9:.9g}"


def settle(load):
    return SETTLE_BASE + SETTLE_PER_PF * load


def instance(netlist):
    """Instance line of the cell, its ports in the order of the extracted .subckt line."""
    text = need(netlist, "extracted").read_text()
    match = re.search(rf"^\.subckt\s+{CELL}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if match is None:
        raise ConstraintCheckError(f"{netlist}: no .subckt line of {CELL}")
    ports = match.group(1).replace("\n+", " ").split()
    unknown = [port for port in ports if port not in NODES]
    if unknown or sorted(ports) != sorted(NODES):
        raise ConstraintCheckError(f"{netlist}: ports {ports}, expected {sorted(NODES)}")
    return f"x{CELL} {' '.join(NODES[port] for port in ports)} {CELL}"


class Deck:
    """Control lines of one batch session and the tagged values that they print."""

    def __init__(self, supply):
        self.supply    = supply
        self.lines     = []
        self.points    = []
        self.intervals = {}

    def add(self, *lines):
        self.lines += lines

    def echo(self, arc, point, vector, interval):
        self.add(f"echo {ngspice.TAG} {CELL} {arc} {point} ok $&{vector}")
        self.points.append((arc, point))
        self.intervals[arc] = interval

    def level(self, value):
        return f"{value * self.supply:.9g}"

    def levels(self):
        return (-LEVEL_MARGIN * self.supply, (1 + LEVEL_MARGIN) * self.supply)

    def pwl(self, source, pairs):
        """Straight PWL pairs of (ns, share of supply); a pair may hold a nutmeg vector name."""
        text = " ".join(f"{moment if isinstance(moment, str) else seconds(moment)} {self.level(value)}"
                        for moment, value in pairs)
        self.add(f"alter @{source}[pwl] = [ {text} ]")

    def transient(self, stop):
        """Transient to two steps past stop, where a measure at stop still finds a point."""
        self.add(f"tran {seconds(grid.STEP)} {seconds(stop + 2 * grid.STEP)} 0 {seconds(grid.STEP)}")

    def crossing(self, name, origin, old, stop, missing):
        """Time from origin (s, a number or vector) to Q's first 50% crossing away from old.

        meas fails where Q never crosses, so the crossing is measured only after the
        extreme of Q shows one; otherwise the vector holds missing (s).
        """
        half = self.level(grid.DELAY_THRESHOLD)
        extreme, beyond, direction = ("max", "gt", "rise") if old == 0 else ("min", "lt", "fall")
        self.add(f"meas tran q_far {extreme} v(q) from=0 to={seconds(stop)}",
                 f"let {name} = {missing}",
                 f"if q_far {beyond} {half}",
                 f"  meas tran q_cross when v(q)={half} {direction}=1",
                 f"  let {name} = q_cross - {origin}",
                 "end")


def edge_geometry(offset, data_span, gate_span, load, bracket=None):
    """D and GATE 50% times and the end of an edge segment (ns); offset = GATE - D."""
    low, high = bracket or (offset, offset)
    data = START + max(data_span / 2, gate_span / 2 - low)
    return data, data + offset, max(data + data_span / 2, data + high + gate_span / 2) + settle(load)


def edge_segment(deck, edge, offset, data_span, gate_span, load):
    """D edge against GATE falling at a fixed offset: Q's end and extreme are printed by the caller."""
    old = 0 if edge == "rise" else 1
    data, gate, stop = edge_geometry(offset, data_span, gate_span, load)
    deck.add(f"alter cq = {load * 1e-12:.9g}")
    deck.pwl("vd", [(0, old), (data - data_span / 2, old), (data + data_span / 2, 1 - old)])
    deck.pwl("vg", [(0, 1), (gate - gate_span / 2, 1), (gate + gate_span / 2, 0)])
    deck.transient(stop)
    extreme = "max" if old == 0 else "min"
    deck.add(f"meas tran q_end find v(q) at={seconds(stop)}",
             f"meas tran q_far {extreme} v(q) from=0 to={seconds(stop)}")


def setup_search(deck, edge, point, data_span, gate_span, load, bracket=SETUP_BRACKET):
    """Bisect the setup of one D edge to RESOLUTION; prints the long-offset delay,
    the pass flags of the bracket ends, the setup (ns) and the steps."""
    old = 0 if edge == "rise" else 1
    data, _, stop = edge_geometry(0.0, data_span, gate_span, load, bracket)
    name = f"setup_{edge}"
    deck.add(f"* {name}: long-offset delay", f"alter cq = {load * 1e-12:.9g}")
    deck.pwl("vd", [(0, old), (data - data_span / 2, old), (data + data_span / 2, 1 - old)])
    deck.pwl("vg", [(0, 1), (stop, 1)])
    deck.transient(stop)
    deck.crossing("delay", seconds(data), old, stop, 0)
    deck.add("let delay_ns = delay * 1e9", "set long = \"$&delay\"")
    deck.echo(f"{name}.long", point, "delay_ns", (0, TIME_BOUND))
    deck.add("destroy all")

    def trial(flag):
        deck.add(f"let gate_start = {seconds(data - gate_span / 2)} + offset",
                 f"let gate_end = {seconds(data + gate_span / 2)} + offset")
        deck.pwl("vg", [(0, 1), ("$&gate_start", 1), ("$&gate_end", 0)])
        deck.transient(stop)
        deck.add(f"meas tran q_end find v(q) at={seconds(stop)}")
        deck.crossing("delay", seconds(data), old, stop, seconds(stop))
        rail = ("ge", deck.level(1 - FINAL_SHARE)) if old == 0 else ("le", deck.level(FINAL_SHARE))
        deck.add(f"let passed = (delay le {SETUP_FACTOR} * $long) and (q_end {rail[0]} {rail[1]})",
                 f"set {flag} = \"$&passed\"",
                 "destroy all")

    bisection(deck, name, point, bracket, trial)


def hold_search(deck, edge, point, data_span, gate_span, load, bracket=HOLD_BRACKET):
    """Bisect the hold of one D edge to RESOLUTION: the earliest D change, after GATE falls
    (ns), that leaves Q within FINAL_SHARE of supply of its old rail at every time. Prints
    the pass flags of the bracket ends, the offset (ns, no margin) and the steps."""
    old = 0 if edge == "rise" else 1
    low, high = bracket
    data = START + max(data_span / 2, gate_span / 2 + high)
    stop = max(data + data_span / 2, data - low + gate_span / 2) + settle(load)
    name = f"hold_{edge}"
    deck.add(f"* {name}", f"alter cq = {load * 1e-12:.9g}")
    deck.pwl("vd", [(0, old), (data - data_span / 2, old), (data + data_span / 2, 1 - old)])
    extreme, rail = ("max", ("le", deck.level(FINAL_SHARE))) if old == 0 else \
        ("min", ("ge", deck.level(1 - FINAL_SHARE)))

    def trial(flag):
        deck.add(f"let gate_start = {seconds(data - gate_span / 2)} - offset",
                 f"let gate_end = {seconds(data + gate_span / 2)} - offset")
        deck.pwl("vg", [(0, 1), ("$&gate_start", 1), ("$&gate_end", 0)])
        deck.transient(stop)
        deck.add(f"meas tran q_end find v(q) at={seconds(stop)}",
                 f"meas tran q_far {extreme} v(q) from=0 to={seconds(stop)}",
                 f"let passed = (q_far {rail[0]} {rail[1]}) and (q_end {rail[0]} {rail[1]})",
                 f"set {flag} = \"$&passed\"",
                 "destroy all")

    bisection(deck, name, point, bracket, trial)


def bisection(deck, name, point, bracket, trial):
    """Bracket ends first, then halving until the bracket is RESOLUTION wide; the
    passing end is the result. trial(flag) runs one offset held in vector offset."""
    low, high = bracket
    deck.add(f"* {name}: bisection from {low:g} ns to {high:g} ns")
    for end, value in (("low", low), ("high", high)):
        deck.add(f"let offset = {seconds(value)}")
        trial(f"{end}_passed")
        deck.add(f"let flag = ${end}_passed")
        deck.echo(f"{name}.{end}", point, "flag", FLAG_BOUND)
    deck.add(f"set low = {seconds(low)}", f"set high = {seconds(high)}", "set steps = 0",
             f"while $high - ($low) gt {grid.RESOLUTION * 1e-9:.9g}",
             "  let offset = ($low + $high) / 2")
    trial("passed")
    deck.add("  if $passed",
             "    set high = \"$&offset\"",
             "  else",
             "    set low = \"$&offset\"",
             "  end",
             "  let steps = $steps + 1",
             "  set steps = \"$&steps\"",
             "end",
             "let result = $high * 1e9",
             "let steps = $steps")
    deck.echo(f"{name}.value", point, "result", (-TIME_BOUND, TIME_BOUND))
    deck.echo(f"{name}.steps", point, "steps", STEP_BOUND)
    deck.add("destroy all")


def low_search(deck, stored, point, data_span, gate_span, load, bracket=WIDTH_BRACKET):
    """Bisect the least low width of GATE that stores a value; prints the GATE-to-Q delay
    of a long low pulse, the pass flags of the bracket ends, the width (ns) and the steps."""
    old = 1 - stored
    low, high = bracket
    if not low > gate_span:
        raise ConstraintCheckError(f"low-width bracket {bracket} starts inside the GATE ramp of {gate_span:g} ns")
    fall = START + max(gate_span / 2, data_span / 2 - low / 2)
    name = f"low_{stored}"

    data, rise = fall + LONG_LOW_WIDTH / 2, fall + LONG_LOW_WIDTH
    stop = max(rise + gate_span / 2, data + data_span / 2) + settle(load)
    deck.add(f"* {name}: GATE-to-Q delay after a long low pulse", f"alter cq = {load * 1e-12:.9g}")
    deck.pwl("vd", [(0, old), (data - data_span / 2, old), (data + data_span / 2, stored)])
    deck.pwl("vg", [(0, 1), (fall - gate_span / 2, 1), (fall + gate_span / 2, 0),
                    (rise - gate_span / 2, 0), (rise + gate_span / 2, 1)])
    deck.transient(stop)
    deck.crossing("delay", seconds(rise), old, stop, 0)
    deck.add("let delay_ns = delay * 1e9", "set long = \"$&delay\"")
    deck.echo(f"{name}.long", point, "delay_ns", (0, TIME_BOUND))
    deck.add("destroy all")

    stop = max(fall + high + gate_span / 2, fall + high / 2 + data_span / 2) + settle(load)

    def trial(flag):
        deck.add(f"let data_start = {seconds(fall - data_span / 2)} + offset / 2",
                 f"let data_end = {seconds(fall + data_span / 2)} + offset / 2",
                 f"let rise_start = {seconds(fall - gate_span / 2)} + offset",
                 f"let rise_end = {seconds(fall + gate_span / 2)} + offset")
        deck.pwl("vd", [(0, old), ("$&data_start", old), ("$&data_end", stored)])
        deck.pwl("vg", [(0, 1), (fall - gate_span / 2, 1), (fall + gate_span / 2, 0),
                        ("$&rise_start", 0), ("$&rise_end", 1)])
        deck.transient(stop)
        deck.add(f"meas tran q_end find v(q) at={seconds(stop)}")
        deck.crossing("delay", f"({seconds(fall)} + offset)", old, stop, -1)
        rail = ("ge", deck.level(1 - FINAL_SHARE)) if stored else ("le", deck.level(FINAL_SHARE))
        deck.add(f"let passed = (delay ge $long - {LOW_MARGIN * 1e-9:.9g}) and (q_end {rail[0]} {rail[1]})",
                 f"set {flag} = \"$&passed\"",
                 "destroy all")

    bisection(deck, name, point, bracket, trial)


def high_segment(deck, stored, width, data_span, gate_span, load):
    """Q holds the other value, D moves to stored while GATE is low, then a high pulse of the width."""
    if not width > gate_span:
        raise ConstraintCheckError(f"high width {width:g} ns is inside the GATE ramp of {gate_span:g} ns")
    old = 1 - stored
    close = START + gate_span / 2
    data = close + gate_span / 2 + CLOSE_GAP + data_span / 2
    rise = data + data_span / 2 + PULSE_GAP + gate_span / 2
    fall = rise + width
    stop = fall + gate_span / 2 + settle(load)
    deck.add(f"alter cq = {load * 1e-12:.9g}")
    deck.pwl("vd", [(0, old), (data - data_span / 2, old), (data + data_span / 2, stored)])
    deck.pwl("vg", [(0, 1), (close - gate_span / 2, 1), (close + gate_span / 2, 0), (rise - gate_span / 2, 0),
                    (rise + gate_span / 2, 1), (fall - gate_span / 2, 1), (fall + gate_span / 2, 0)])
    deck.transient(stop)
    deck.add(f"meas tran q_end find v(q) at={seconds(stop)}")


def interpolated(tables, axes, point):
    """Setup and hold {(timing_type, edge): ns} of the tables at a point off the grid, as
    static timing reads them: linear along each axis."""
    names = ("GATE slew", "D slew", "load")
    return {key: verilog.multilinear(list(zip(names, axes[key[0]])), table, point) for key, table in tables.items()}


def typical_deck(library, netlist):
    """Deck of the typical checks and the Liberty values it was built from."""
    corner = TYPICAL
    tables, axes = constraint_tables(library)
    widths, width_axes = low_widths(library)
    limit = max_capacitance(library)
    ramp = grid.ramp_time
    deck = Deck(corner.supply)

    # setup searches
    g, d, l = SETUP_POINT
    point = f"g{g}.d{d}.l{l}"
    related, constrained, loads = axes["setup_falling"]
    for edge in EDGES:
        setup_search(deck, edge, point, ramp(constrained[d]), ramp(related[g]), loads[l])

    # low-width searches
    g, l = WIDTH_POINT
    for stored in STORED:
        low_search(deck, stored, f"g{g}.l{l}", ramp(grid.NOMINAL_SLEW), ramp(width_axes[0][g]), width_axes[1][l])

    # data at the characterised setup and hold
    g, d = DATA_POINT
    for kind in CONSTRAINT_KINDS:
        related, constrained, loads = axes[kind]
        for l in LOAD_ENDS:
            for edge in EDGES:
                value = tables[(kind, edge)][g][d][l]
                offset = value if kind == "setup_falling" else -value
                name = f"{kind.partition('_')[0]}_{edge}"
                deck.add(f"* {name} at {value:g} ns")
                edge_segment(deck, edge, offset, ramp(constrained[d]), ramp(related[g]), loads[l])
                deck.echo(f"{name}.end", f"g{g}.d{d}.{LOAD_ENDS[l]}", "q_end", deck.levels())
                deck.echo(f"{name}.far", f"g{g}.d{d}.{LOAD_ENDS[l]}", "q_far", deck.levels())
                deck.add("destroy all")

    # off the grid: searches, and data at the interpolated hold
    gate_slew, data_slew, load = OFF_GRID
    between = interpolated(tables, axes, OFF_GRID)
    for edge in EDGES:
        setup_search(deck, edge, "off", ramp(data_slew), ramp(gate_slew), load)
        hold_search(deck, edge, "off", ramp(data_slew), ramp(gate_slew), load)
        value = between[("hold_falling", edge)]
        deck.add(f"* hold_{edge} at the interpolated {value:g} ns")
        edge_segment(deck, edge, -value, ramp(data_slew), ramp(gate_slew), load)
        deck.echo(f"hold_{edge}.end", "written", "q_end", deck.levels())
        deck.echo(f"hold_{edge}.far", "written", "q_far", deck.levels())
        deck.add("destroy all")

    # load rule at max_capacitance and two steps over
    for point, load in (("limit", limit), ("over", limit + RULE_OVER)):
        for stored in STORED:
            deck.add(f"* high pulse storing {stored} at {load * 1000:g} fF")
            high_segment(deck, stored, grid.RULE_WIDTH, ramp(grid.NOMINAL_SLEW), ramp(grid.NOMINAL_SLEW), load)
            deck.echo(f"high_{stored}.end", point, "q_end", deck.levels())
            deck.add("destroy all")

    rule = "* " + "=" * 77
    text = "\n".join([
        f"* {CELL} constraint checks at {corner.name}",
        rule,
        f"* deck.sp    setup, hold, low width and load rule of {CELL}",
        rule,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vpower vdd 0 {corner.supply:g}",
        "vd d 0 pwl(0 0 1e-9 0)",
        f"vg gate 0 pwl(0 {corner.supply:g} 1e-9 {corner.supply:g})",
        f"cq q 0 {grid.LEAST_LOAD:g}p",
        instance(netlist),
        "",
        ".control",
        *deck.lines,
        ".endc",
        ".end",
        ""])
    liberty = {"tables": tables, "axes": axes, "widths": widths, "width_axes": width_axes, "limit": limit,
               "between": between}
    return text, deck, liberty


class TypicalRun:
    """One ngspice session of the typical deck, run at the first request. A fault is kept
    and raised again in each test that asks, so that every one of them fails."""

    def __init__(self, folder):
        self.folder = folder
        self.found  = None

    def result(self):
        if self.found is None:
            try:
                library = read_library(liberty_path(TYPICAL.name))
                text, deck, liberty = typical_deck(library, NETLIST)
                values = ngspice.run(text, self.folder, CELL, deck.points, deck.intervals)
                self.found = ((values, liberty, deck.supply), None)
            except (ConstraintCheckError, ngspice.SimulationError) as error:
                self.found = (None, error)
        result, error = self.found
        if error is not None:
            raise error
        return result


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return TypicalRun(tmp_path_factory.mktemp("typical"))


# -----------------------------------------------------------------------------
# Readers and comparisons on the case library
# -----------------------------------------------------------------------------

def case_text(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_case_tables_read_by_row_and_column():
    library = read_library(CASE)
    tables, axes = constraint_tables(library)
    for kind in CONSTRAINT_KINDS:
        assert axes[kind] == ((0.01, 0.2, 1.5), (0.01, 0.2, 1.5), (0.0005, 0.004307, 0.0371))
    assert tables[("setup_falling", "rise")][1][0][1] == pytest.approx(0.1059279)
    assert tables[("setup_falling", "fall")][2][1][0] == pytest.approx(0.376025)
    assert tables[("hold_falling", "rise")][0][2][2] == pytest.approx(-0.2668042)
    widths, width_axes = low_widths(library)
    assert widths[0][0] == pytest.approx(0.105151)
    assert width_axes == ((0.01, 0.2, 1.5), (0.0005, 0.004307, 0.0371))
    assert max_capacitance(library) == pytest.approx(0.0371)


def test_case_tables_interpolated_between_points():
    tables, axes = constraint_tables(read_library(CASE))
    # the case holds 0.0584520 and 0.0657005 at 0.5 fF and 4.307 fF for GATE and D slews of
    # 10 ps; GATE slew 10 ps and 200 ps share one D slew row only through index g * 3 + d
    table = tables[("setup_falling", "rise")]
    assert table[0][0][:2] == pytest.approx([0.0584520, 0.0657005])
    middle = interpolated({("setup_falling", "rise"): table}, axes, (0.01, 0.01, (0.0005 + 0.004307) / 2))
    assert middle[("setup_falling", "rise")] == pytest.approx((0.0584520 + 0.0657005) / 2, abs=1e-9)
    quarter = interpolated({("setup_falling", "rise"): table}, axes, (0.01 + 0.19 / 4, 0.01, 0.0005))
    assert quarter[("setup_falling", "rise")] == pytest.approx(0.75 * table[0][0][0] + 0.25 * table[1][0][0],
                                                               abs=1e-9)


def test_axes_that_do_not_increase_fail(tmp_path):
    path = case_text(tmp_path, "0.0100000000, 0.2000000000, 1.5000000000", "0.0100000000, 1.5000000000, 0.2000000000",
                     count=-1)
    with pytest.raises(ConstraintCheckError, match="not one increasing row"):
        constraint_tables(read_library(path))


def test_tables_on_different_axes_fail(tmp_path):
    library = read_library(CASE)
    timings = named(named(library, "cell", CELL, "library"), "pin", "D", CELL).get_groups("timing")
    table = timings[1].get_groups("fall_constraint")[0]
    index = {attribute.name: attribute for attribute in table.attributes}
    index["index_1"].value = index["index_2"].value = index["index_3"].value
    with pytest.raises(ConstraintCheckError, match="hold_falling fall_constraint: index_1"):
        constraint_tables(library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ConstraintCheckError, match="run make timing"):
        read_library(tmp_path / "sidelatch__nokit.lib")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ConstraintCheckError, match="run make extracted"):
        instance(tmp_path / f"{CELL}.spice")


def test_netlist_with_another_port_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} D GATE VGND VNB VPB VPWR Q RESET\n.ends\n")
    with pytest.raises(ConstraintCheckError, match="ports"):
        instance(path)


def test_exchanged_slew_and_load_axes_fail():
    library = read_library(CASE)
    for timing in named(named(library, "cell", CELL, "library"), "pin", "D", CELL).get_groups("timing"):
        for table in timing.groups:
            index = {attribute.name: attribute for attribute in table.attributes}
            index["index_2"].value, index["index_3"].value = index["index_3"].value, index["index_2"].value
    with pytest.raises(ConstraintCheckError, match="index_3: loads"):
        constraint_tables(library)


def test_short_values_fail(tmp_path):
    path = case_text(tmp_path, '"0.0584520000, 0.0657005000, 0.1281384000", \\\n', "")
    with pytest.raises(ConstraintCheckError, match="values"):
        constraint_tables(read_library(path))


def test_garbled_value_fails(tmp_path):
    path = case_text(tmp_path, "0.1051510000", "0.10515x")
    with pytest.raises(ConstraintCheckError):
        low_widths(read_library(path))


@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling"])
def test_optimism_just_past_each_bound(kind):
    """Just inside and just past the bound on the optimistic side, in both orders of the
    two values, and a pessimism of any size under SAFE_BOUND is no problem."""
    for simulated in (0.05, 0.4, -0.2):
        _, bound = optimism(kind, simulated, simulated)
        expected = HOLD_MARGIN if kind == "hold_falling" else max(SETUP_BOUND, SETUP_SHARE * abs(simulated))
        assert bound == pytest.approx(expected)
        assert interpolation_problem("case", kind, simulated, simulated - 0.99 * bound) is None
        assert "optimistic" in interpolation_problem("case", kind, simulated, simulated - 1.01 * bound)
        assert interpolation_problem("case", kind, simulated - 0.99 * SAFE_BOUND, simulated) is None
        assert "pessimistic" in interpolation_problem("case", kind, simulated - 1.01 * SAFE_BOUND, simulated)


def test_hold_bound_has_no_share():
    assert optimism("hold_falling", -0.4, -0.4)[1] == HOLD_MARGIN
    assert optimism("setup_falling", 0.4, 0.4)[1] == pytest.approx(0.012)


def test_missing_hold_fails(tmp_path):
    path = case_text(tmp_path, '"hold_falling"', '"hold_rising"')
    with pytest.raises(ConstraintCheckError, match="hold_falling"):
        constraint_tables(read_library(path))


def test_missing_max_capacitance_fails(tmp_path):
    path = case_text(tmp_path, "max_capacitance : 0.0371;", "")
    with pytest.raises(ConstraintCheckError, match="max_capacitance"):
        max_capacitance(read_library(path))


def test_other_time_unit_fails(tmp_path):
    path = case_text(tmp_path, '"1ns"', '"1ps"')
    with pytest.raises(ConstraintCheckError, match="time_unit"):
        read_library(path)


def test_agreement_just_past_tolerance():
    assert agreement("setup", 0.1000, 0.1000 + TOLERANCE * 0.99) is None
    assert agreement("setup", 0.1000 + TOLERANCE * 0.99, 0.1000) is None
    assert agreement("setup", 0.1000, 0.1000 + TOLERANCE * 1.01) is not None
    assert agreement("setup", 0.1000 + TOLERANCE * 1.01, 0.1000) is not None


def test_load_change_just_past_resolution():
    related, constrained = (0.01, 0.2, 1.5), (0.01, 0.2, 1.5, 3.0)
    axes = dict.fromkeys(CONSTRAINT_KINDS, (related, constrained, (0.0005, 0.002, 0.0371)))

    def table(step):
        return [[[0.1, 0.1 + step / 2, 0.1 + step] for _ in constrained] for _ in related]

    for sign in (1, -1):
        assert load_problems({("setup_falling", "rise"): table(sign * grid.RESOLUTION * 1.01)}, axes, "case") == []
        assert len(load_problems({("hold_falling", "fall"): table(sign * grid.RESOLUTION * 0.99)}, axes,
                                 "case")) == 12


def test_case_tables_change_with_load():
    tables, axes = constraint_tables(read_library(CASE))
    assert load_problems(tables, axes, "case") == []
    flat = {key: [[[line[0]] * len(line) for line in plane] for plane in table] for key, table in tables.items()}
    assert len(load_problems(flat, axes, "case")) == 4 * 9


def test_rail_limits():
    supply = 1.8
    assert near_rail(0.9 * supply, 1, supply) and not near_rail(0.9 * supply - 1e-6, 1, supply)
    assert near_rail(0.1 * supply, 0, supply) and not near_rail(0.1 * supply + 1e-6, 0, supply)


def test_larger_low_width_in_both_orders():
    for first, second in ((0.101, 0.104), (0.104, 0.101)):
        values = {("low_1.value", "g0.l0"): first, ("low_0.value", "g0.l0"): second}
        assert larger_low_width(values, "g0.l0") == 0.104


# -----------------------------------------------------------------------------
# Typical cell against its Liberty
# -----------------------------------------------------------------------------

def test_setup_by_bisection_against_liberty(typical):
    values, liberty, _ = typical.result()
    g, d, l = SETUP_POINT
    point = f"g{g}.d{d}.l{l}"
    related, constrained, loads = liberty["axes"]["setup_falling"]
    where = point_name(related[g], constrained[d], loads[l])
    problems = []
    for edge in EDGES:
        name = f"setup_{edge}"
        if values[(f"{name}.low", point)] != 0 or values[(f"{name}.high", point)] != 1:
            problems.append(f"{name} at {where}: bracket {SETUP_BRACKET} ns does not hold one pass and one fail")
            continue
        problem = agreement(f"setup of the {edge} of D at {where}", values[(f"{name}.value", point)],
                            liberty["tables"][("setup_falling", edge)][g][d][l])
        if problem:
            problems.append(problem)
    assert not problems, "\n".join(problems)


def test_data_at_characterised_setup_and_hold(typical):
    values, liberty, supply = typical.result()
    g, d = DATA_POINT
    problems = []
    for kind in CONSTRAINT_KINDS:
        related, constrained, loads = liberty["axes"][kind]
        for l, label in LOAD_ENDS.items():
            point = f"g{g}.d{d}.{label}"
            where = point_name(related[g], constrained[d], loads[l])
            for edge in EDGES:
                old = 0 if edge == "rise" else 1
                name = f"{kind.partition('_')[0]}_{edge}"
                entry = liberty["tables"][(kind, edge)][g][d][l]
                end, far = values[(f"{name}.end", point)], values[(f"{name}.far", point)]
                if kind == "setup_falling" and not near_rail(end, 1 - old, supply):
                    problems.append(f"{name} at {where}, Liberty {entry * 1000:.2f} ps: Q ends at {end:.3f} V, "
                                    f"the new value is not stored")
                if kind == "hold_falling" and not (near_rail(far, old, supply) and near_rail(end, old, supply)):
                    problems.append(f"{name} at {where}, Liberty {entry * 1000:.2f} ps: Q reaches {far:.3f} V "
                                    f"and ends at {end:.3f} V, more than {FINAL_SHARE:.0%} of supply off its rail")
    assert not problems, "\n".join(problems)


def test_setup_and_hold_off_the_grid_against_interpolated_liberty(typical):
    values, liberty, _ = typical.result()
    where = point_name(*OFF_GRID)
    problems = []
    for kind in CONSTRAINT_KINDS:
        for edge in EDGES:
            name = f"{kind.partition('_')[0]}_{edge}"
            bracket = SETUP_BRACKET if kind == "setup_falling" else HOLD_BRACKET
            if values[(f"{name}.low", "off")] != 0 or values[(f"{name}.high", "off")] != 1:
                problems.append(f"{name} at {where}: bracket {bracket} ns does not hold one pass and one fail")
                continue
            simulated = values[(f"{name}.value", "off")] + (HOLD_MARGIN if kind == "hold_falling" else 0.0)
            problem = interpolation_problem(f"{name} at {where}", kind, simulated, liberty["between"][(kind, edge)])
            if problem:
                problems.append(problem)
    assert not problems, "\n".join(problems)


def test_q_within_a_tenth_of_supply_at_the_interpolated_hold(typical):
    values, liberty, supply = typical.result()
    problems = []
    for edge in EDGES:
        old = 0 if edge == "rise" else 1
        far, end = values[(f"hold_{edge}.far", "written")], values[(f"hold_{edge}.end", "written")]
        if not (near_rail(far, old, supply) and near_rail(end, old, supply)):
            value = liberty["between"][("hold_falling", edge)]
            problems.append(f"hold_{edge} at {point_name(*OFF_GRID)}, interpolated {value * 1000:.2f} ps: Q reaches "
                            f"{far:.3f} V and ends at {end:.3f} V")
    assert not problems, "\n".join(problems)


STA_NETLIST = """module top (d, gate, q);
  input d, gate;
  output q;
  si_dlxtp_1 latch (.D(d), .GATE(gate), .Q(q));
endmodule
"""


def sta_constraints(folder, library, point):
    """Library setup and hold {(timing_type, edge): ns} that OpenSTA reads at (GATE slew, D
    slew, load), in a session of its own, since OpenSTA 3.1.0 keeps the constraints of the
    first load on Q when the load changes within one session."""
    binary = shutil.which("sta")
    if binary is None:
        raise ConstraintCheckError("sta not found on PATH")
    gate_slew, data_slew, load = point
    (folder / "top.v").write_text(STA_NETLIST)
    (folder / "run.tcl").write_text("\n".join([
        f"read_liberty {library}", "read_verilog top.v", "link_design top",
        "create_clock -name clk -period 10 [get_ports gate]",
        f"set_clock_transition {gate_slew} [get_clocks clk]",
        f"set_input_transition {data_slew} [get_ports d]",
        "set_input_delay 1 -clock clk [get_ports d]",
        f"set_load {load} [get_ports q]",
        "report_checks -path_delay max -rise_to latch/D -digits 6",
        "report_checks -path_delay max -fall_to latch/D -digits 6",
        "report_checks -path_delay min -rise_to latch/D -digits 6",
        "report_checks -path_delay min -fall_to latch/D -digits 6", ""]))
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", "run.tcl"], capture_output=True, text=True,
                          timeout=60, cwd=folder)
    output = done.stdout + done.stderr
    setups = [-float(value) for value in re.findall(r"^library setup time\s+(-?[\d.]+)$", output, re.M)]
    holds = [float(value) for value in re.findall(r"^\s*(-?[\d.]+)\s+[-\d.]+\s+library hold time$", output, re.M)]
    edges = re.findall(r"^\s+[-\d.]+\s+[-\d.]+ ([v^]) latch/D \(si_dlxtp_1\)$", output, re.M)
    if done.returncode != 0 or re.search(r"warning|error", output, re.I) or len(setups) != 2 or len(holds) != 2 \
            or edges != ["^", "v", "^", "v"]:
        raise ConstraintCheckError(f"OpenSTA report at {point_name(*point)} not read:\n{output}")
    return {("setup_falling", "rise"): setups[0], ("setup_falling", "fall"): setups[1],
            ("hold_falling", "rise"): holds[0], ("hold_falling", "fall"): holds[1]}


def test_opensta_reads_the_interpolated_tables_off_the_grid(tmp_path):
    path = liberty_path(TYPICAL.name)
    tables, axes = constraint_tables(read_library(path))
    found = sta_constraints(tmp_path, path.resolve(), OFF_GRID)
    between = interpolated(tables, axes, OFF_GRID)
    assert found == pytest.approx(between, abs=2e-6)


@pytest.mark.parametrize("corner", sorted(corners.corners()))
def test_constraint_and_width_loads_span_the_delay_loads(corner):
    library = read_library(liberty_path(corner))
    delay_loads = output_loads(library)
    _, axes = constraint_tables(library)
    _, (_, width_loads) = low_widths(library)
    for axis in (axes["setup_falling"][2], axes["hold_falling"][2], width_loads):
        assert (axis[0], axis[-1]) == pytest.approx((delay_loads[0], delay_loads[-1]), rel=1e-9)
        assert all(any(math.isclose(load, other, rel_tol=1e-9) for other in delay_loads) for load in axis)
    assert max_capacitance(library) == pytest.approx(delay_loads[-1], rel=1e-9)


@pytest.mark.parametrize("corner", sorted(corners.corners()))
def test_constraint_tables_change_with_load(corner):
    tables, axes = constraint_tables(read_library(liberty_path(corner)))
    problems = load_problems(tables, axes, corner)
    assert not problems, "\n".join(problems)


def test_low_width_by_bisection_against_liberty(typical):
    values, liberty, _ = typical.result()
    g, l = WIDTH_POINT
    point = f"g{g}.l{l}"
    slews, loads = liberty["width_axes"]
    where = point_name(slews[g], grid.NOMINAL_SLEW, loads[l])
    for stored in STORED:
        flags = values[(f"low_{stored}.low", point)], values[(f"low_{stored}.high", point)]
        assert flags == (0, 1), f"low width storing {stored} at {where}: bracket {WIDTH_BRACKET} ns gives {flags}"
    each = ", ".join(f"storing {stored} {values[(f'low_{stored}.value', point)] * 1000:.2f} ps" for stored in STORED)
    problem = agreement(f"least low width of GATE at {where} ({each})", larger_low_width(values, point),
                        liberty["widths"][g][l])
    assert problem is None, problem


def test_load_rule_at_max_capacitance(typical):
    values, liberty, supply = typical.result()
    limit = liberty["limit"]
    ends = {point: {stored: values[(f"high_{stored}.end", point)] for stored in STORED}
            for point in ("limit", "over")}
    stores = {point: {stored: near_rail(end, stored, supply) for stored, end in found.items()}
              for point, found in ends.items()}
    assert all(stores["limit"].values()), (
        f"a {grid.RULE_WIDTH * 1000:g} ps high pulse at the Liberty max_capacitance {limit * 1000:g} fF "
        f"leaves Q at {ends['limit']} V")
    assert not all(stores["over"].values()), (
        f"a {grid.RULE_WIDTH * 1000:g} ps high pulse at {(limit + RULE_OVER) * 1000:g} fF, over the Liberty "
        f"max_capacitance {limit * 1000:g} fF, still stores both values (Q ends at {ends['over']} V)")
