# =============================================================================
# transient.py    delay, slew, energy and capacitance of one input pin
# =============================================================================

from dataclasses import dataclass
from pathlib import Path

from sidelatch import ngspice
from sidelatch.characterize import grid
from sidelatch.characterize.cells import input_steps, settled_levels, table_loads
from sidelatch.characterize.netlist import GROUND_PORTS, SUPPLY_PORTS
from sidelatch.characterize.netlist import ports as netlist_ports
from sidelatch.characterize.session import CharacterizationError, Session

# Stimulus times (ns). The first run holds each side vector longer, because the
# static current of the latch takes about 1.5 ns to settle at ss_100C_1v60.
QUIET       = 0.2
HOLD        = 0.5
STATIC_HOLD = 1.5
TOGGLE_TAIL = 1.0

# Window after the ramp of an arc (ns, and ns per pF of load per unit of drive).
# It grows with the load, so that runs of small loads stay short.
TAIL_BASE  = 0.8
TAIL_SLOPE = 22.0

# Accepted ranges: output swing and excursion as shares of supply; internal energy
# (pJ), pin capacitance (pF) and static current (A) per unit of drive.
SWING_SHARE       = 0.1
EXCURSION_SHARE   = 0.1
ENERGY_BOUND      = 0.5
CAPACITANCE_BOUND = 0.02
STATIC_BOUND      = 1e-7

# Printed units to table units.
SECOND_TO_NS = 1e9
FARAD_TO_PF  = 1e12
JOULE_TO_PJ  = 1e12
NANO         = 1e-9
PICO         = 1e-12

EDGES        = ("rise", "fall")


# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One instance of the cell: side vectors, then one straight ramp of the pin."""
    name:      str
    steps:     tuple
    pin:       str
    direction: str
    output:    str
    side:      tuple

    def stimulus(self):
        return (self.steps, self.pin, self.direction, self.output, self.side)


@dataclass(frozen=True)
class ArcSet:
    """Probes of one arc: for each output edge, one slot per table load."""
    label:  str
    arc:    object
    probes: dict


@dataclass(frozen=True)
class ToggleSet:
    """Probes of a pin that ramps once each way, at the slew of the run."""
    label:  str
    when:   str
    probes: dict


@dataclass(frozen=True)
class Group:
    pin:         str
    arcs:        tuple
    hidden:      tuple
    capacitance: object

    def probes(self):
        found = [probe for entry in self.arcs for edge in EDGES for probe in entry.probes[edge]]
        found += [entry.probes[edge] for entry in self.hidden for edge in EDGES]
        if self.capacitance is not None and self.capacitance not in self.hidden:
            found += [self.capacitance.probes[edge] for edge in EDGES]
        return found


def check_start(cell, steps, pin, direction, owner):
    if direction not in EDGES:
        raise CharacterizationError(f"{cell.name} {owner}: direction {direction!r}")
    if steps[-1][pin] != (0 if direction == "rise" else 1):
        raise CharacterizationError(f"{cell.name} {owner}: {pin} is at {steps[-1][pin]} before its {direction}")


def check_condition(cell, when, vectors, owner):
    """A condition, where one is given, must hold at the levels after the vectors."""
    if when:
        settled_levels(cell, vectors, when, f"{owner} when {when}")


def side_loads(cell, measured=""):
    nominal = grid.nominal_load(cell.drive)
    return tuple((output, nominal) for output in cell.outputs if output != measured)


def arc_labels(cell, pin):
    """Arcs of the related pin with their names, numbered where two share both pins."""
    arcs = [arc for arc in cell.arcs if arc.related == pin]
    bases = [f"{arc.related}-{arc.output}" for arc in arcs]
    return [(f"{base}-{bases[:index + 1].count(base)}" if bases.count(base) > 1 else base, arc)
            for index, (base, arc) in enumerate(zip(bases, arcs))]


def arc_set(cell, index, label, arc):
    if arc.output not in cell.outputs:
        raise CharacterizationError(f"{cell.name} arc {label}: {arc.output} is not an output")
    probes = {}
    for edge in EDGES:
        stimulus = getattr(arc, edge)
        owner = f"arc {label} {edge}"
        steps = input_steps(cell, stimulus.vectors, owner)
        check_start(cell, steps, arc.related, stimulus.direction, owner)
        check_condition(cell, arc.when, stimulus.vectors, owner)
        probes[edge] = tuple(Probe(f"a{index}{edge[0]}{slot}", steps, arc.related, stimulus.direction,
                                   arc.output, side_loads(cell, arc.output))
                             for slot in range(len(table_loads(cell))))
    return ArcSet(label, arc, probes)


def toggle_set(cell, prefix, label, when, vectors, pin):
    """A probe for each ramp of the pin, the second after one more vector that sets the pin."""
    steps = input_steps(cell, vectors, label)
    check_condition(cell, when, vectors, label)
    start = steps[-1][pin]
    first, second = ("fall", "rise") if start else ("rise", "fall")
    flipped = steps + ({**steps[-1], pin: 1 - start},)
    return ToggleSet(label, when, {
        first:  Probe(f"{prefix}{first[0]}", steps, pin, first, "", side_loads(cell)),
        second: Probe(f"{prefix}{second[0]}", flipped, pin, second, "", side_loads(cell))})


def group(cell, pin):
    """Probes of one related pin. Capacitance shares the probes of a hidden pin of the same vectors."""
    if pin not in cell.inputs:
        raise CharacterizationError(f"{cell.name}: {pin} is not an input")
    arcs = tuple(arc_set(cell, index, label, arc) for index, (label, arc) in enumerate(arc_labels(cell, pin)))
    entries = [entry for entry in cell.hidden if entry.pin == pin]
    hidden = tuple(toggle_set(cell, f"h{index}", f"{pin}.hidden" + (f"{index + 1}" if len(entries) > 1 else ""),
                              entry.when, entry.vectors, pin)
                   for index, entry in enumerate(entries))
    capacitance = None
    if pin in cell.capacitance:
        label = f"{pin}.capacitance"
        check_start(cell, input_steps(cell, cell.capacitance[pin], label), pin, "rise", label)
        owned = toggle_set(cell, "c", label, "", cell.capacitance[pin], pin)
        shared = [entry for entry in hidden
                  if all(entry.probes[edge].stimulus() == owned.probes[edge].stimulus() for edge in EDGES)]
        capacitance = shared[0] if shared else owned
    if not arcs and not hidden and capacitance is None:
        raise CharacterizationError(f"{cell.name}: pin {pin} has no arc, hidden energy or capacitance")
    return Group(pin, arcs, hidden, capacitance)


# -----------------------------------------------------------------------------
# Windows and runs (ns)
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """One transient: hold of the side vectors, the (slew, load) of each arc slot, the toggle slew."""
    index:  int
    hold:   float
    points: tuple
    toggle: int


def tail(load, drive):
    """Time after the ramp that the output of a cell of the given drive needs at this load."""
    return TAIL_BASE + TAIL_SLOPE * load / drive


def arc_window(cell, slew_index, load_index):
    """Edge window from the start of the ramp, over which the supply charge is integrated."""
    return grid.ramp_time(grid.SLEWS[slew_index]) + tail(table_loads(cell)[load_index], cell.drive)


def toggle_window(slew_index):
    return grid.ramp_time(grid.SLEWS[slew_index]) + TOGGLE_TAIL


def schedule(cell):
    """Runs of table points of similar windows, shortest first; the first run also settles static currents."""
    loads = table_loads(cell)
    points = sorted(((slew, load) for slew in range(len(grid.SLEWS)) for load in range(len(loads))),
                    key=lambda point: (arc_window(cell, *point), point))
    return [Run(index, STATIC_HOLD if index == 0 else HOLD,
                tuple(points[index * len(loads):(index + 1) * len(loads)]), index)
            for index in range(len(grid.SLEWS))]


def ramp_start(probe, run):
    """Start of the ramp of a probe, after its side vectors have settled."""
    return QUIET + (len(probe.steps) - 1) * run.hold


def nominal_index():
    if grid.NOMINAL_SLEW not in grid.SLEWS:
        raise CharacterizationError(f"nominal slew {grid.NOMINAL_SLEW:g} ns is not a table slew")
    return grid.SLEWS.index(grid.NOMINAL_SLEW)


def node(port, probe):
    if port in SUPPLY_PORTS:
        return f"{probe.name}_vdd"
    if port in GROUND_PORTS:
        return "0"
    return f"{probe.name}_{port.lower()}"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def seconds(time):
    return f"{time * NANO:.9e}"


def waveform(probe, pin, supply, run, slew):
    """PWL pairs of one input: side vectors with SIDE_EDGE edges, then the straight ramp of the pin."""
    start = ramp_start(probe, run)
    count = len(probe.steps)
    level = probe.steps[0][pin]
    pairs = [(0.0, level)]
    for step_index in range(1, count):
        new = probe.steps[step_index][pin]
        if new != level:
            moment = start - (count - step_index) * run.hold
            pairs += [(moment, level), (moment + grid.SIDE_EDGE, new)]
            level = new
    if pin == probe.pin:
        pairs += [(start, level), (start + grid.ramp_time(slew), 1 - level)]
    return " ".join(f"{seconds(moment)} {value * supply:g}" for moment, value in pairs)


def source(probe, pin):
    return f"v{probe.name}_{pin.lower()}"


def load_name(probe, output):
    return f"c{probe.name}_{output.lower()}"


class Plan:
    """Slew index, load and window of each probe in one run."""

    def __init__(self, cell, group, run):
        self.slews, self.loads, self.windows = {}, {}, {}
        loads = table_loads(cell)
        for entry in group.arcs:
            for edge in EDGES:
                for probe, (slew_index, load_index) in zip(entry.probes[edge], run.points):
                    self.slews[probe.name] = slew_index
                    self.loads[probe.name] = loads[load_index]
                    self.windows[probe.name] = arc_window(cell, slew_index, load_index)
        for probe in group.probes():
            self.slews.setdefault(probe.name, run.toggle)
            self.windows.setdefault(probe.name, toggle_window(run.toggle))
        self.stop = max(ramp_start(probe, run) + self.windows[probe.name] for probe in group.probes()) + grid.STEP


def instance_lines(cell, probe, ports, supply, run, plan):
    slew = grid.SLEWS[plan.slews[probe.name]]
    lines = [f"* instance {probe.name}",
             f"v{probe.name}_vdd {probe.name}_vdd 0 {supply:g}"]
    lines += [f"{source(probe, pin)} {node(pin, probe)} 0 pwl({waveform(probe, pin, supply, run, slew)})"
              for pin in cell.inputs]
    loads = ([(probe.output, plan.loads[probe.name])] if probe.output else []) + list(probe.side)
    lines += [f"{load_name(probe, output)} {node(output, probe)} 0 {load:g}p" for output, load in loads]
    lines.append(f"x{probe.name} {' '.join(node(port, probe) for port in ports)} {cell.name}")
    return lines


def echo(cell, arc, point, vector):
    return f"echo {ngspice.TAG} {cell.name} {arc} {point} ok $&{vector}"


def crossing(vector, level, edge, start):
    return f"v({vector}) val={level:.6g} {edge}=1 td={seconds(start)}"


def difference(name, vector, begin, end):
    # Two finds, because integ, avg and pp clip a window that runs past the end of the run silently.
    return [f"meas tran {name}_a find {vector} at={seconds(begin)}",
            f"meas tran {name}_b find {vector} at={seconds(end)}",
            f"let {name} = {name}_b - {name}_a"]


def static_lines(cell, label, edge, probe, run):
    start = ramp_start(probe, run)
    name = f"s_{probe.name}"
    return difference(name, f"qr_{probe.name}", start - QUIET, start) + [
        f"let {name} = {name} / {seconds(QUIET)}",
        echo(cell, f"{label}.{edge}_static", "static", name)]


def arc_lines(cell, entry, edge, probe, run, point, supply):
    slew_index, load_index = point
    start = ramp_start(probe, run)
    end = start + arc_window(cell, slew_index, load_index)
    label, point = entry.label, f"s{slew_index}.l{load_index}"
    output, related = node(probe.output, probe), node(probe.pin, probe)
    low, high = (grid.SLEW_LOW, grid.SLEW_HIGH) if edge == "rise" else (grid.SLEW_HIGH, grid.SLEW_LOW)
    middle = grid.DELAY_THRESHOLD * supply
    delay, transition, charge, swing = (f"{key}_{probe.name}" for key in ("d", "t", "q", "w"))
    # Echo each value right after its measure, so that a failed measure names its own point.
    return [
        f"meas tran {delay} trig {crossing(related, middle, probe.direction, start)}"
        f" targ {crossing(output, middle, edge, start)}",
        echo(cell, f"{label}.cell_{edge}", point, delay),
        f"meas tran {transition} trig {crossing(output, low * supply, edge, start)}"
        f" targ {crossing(output, high * supply, edge, start)}",
        echo(cell, f"{label}.{edge}_transition", point, transition),
        *difference(charge, f"qr_{probe.name}", start, end),
        echo(cell, f"{label}.{edge}_charge", point, charge),
        *difference(swing, f"v({output})", start, end),
        echo(cell, f"{label}.{edge}_swing", point, swing),
    ]


def hidden_lines(cell, entry, edge, probe, run):
    start = ramp_start(probe, run)
    end = start + toggle_window(run.toggle)
    point = f"s{run.toggle}"
    charge = f"q_{probe.name}"
    lines = difference(charge, f"qr_{probe.name}", start, end)
    lines.append(echo(cell, f"{entry.label}.{edge}_charge", point, charge))
    for output in cell.outputs:
        excursion = f"x{output.lower()}_{probe.name}"
        lines += [f"meas tran {excursion} pp v({node(output, probe)}) from={seconds(start)} to={seconds(end)}",
                  echo(cell, f"{entry.label}.{edge}_{output}_excursion", point, excursion)]
    return lines


def capacitance_lines(cell, edge, probe, run):
    start = ramp_start(probe, run)
    end = start + toggle_window(run.toggle)
    name = f"i_{probe.name}"
    # The source current is negative while the source charges the pin, positive while it discharges it.
    sign = "-" if edge == "rise" else ""
    return [f"let ir_{probe.name} = integ({sign}i({source(probe, probe.pin)}))",
            *difference(name, f"ir_{probe.name}", start, end),
            echo(cell, f"{probe.pin}.capacitance_{edge}", f"s{run.toggle}", name)]


def run_lines(cell, group, run, supply):
    found = group.probes()
    plan = Plan(cell, group, run)
    lines = ["", f"* run {run.index}"]
    for probe in found:
        slew = grid.SLEWS[plan.slews[probe.name]]
        lines += [f"alter @{source(probe, pin)}[pwl] = [ {waveform(probe, pin, supply, run, slew)} ]"
                  for pin in cell.inputs]
        if probe.output:
            lines.append(f"alter {load_name(probe, probe.output)} = {plan.loads[probe.name]:g}p")
    lines.append(f"tran {seconds(grid.STEP)} {seconds(plan.stop)} 0 {seconds(grid.STEP)}")
    lines += [f"let qr_{probe.name} = integ(-i(v{probe.name}_vdd))" for probe in found]

    for entry in group.arcs:
        for edge in EDGES:
            for probe, point in zip(entry.probes[edge], run.points):
                lines += arc_lines(cell, entry, edge, probe, run, point, supply)
            if run.index == 0:
                lines += static_lines(cell, entry.label, edge, entry.probes[edge][0], run)
    for entry in group.hidden:
        for edge in EDGES:
            lines += hidden_lines(cell, entry, edge, entry.probes[edge], run)
            if run.index == 0:
                lines += static_lines(cell, entry.label, edge, entry.probes[edge], run)
    if group.capacitance is not None and run.toggle == nominal_index():
        for edge in EDGES:
            lines += capacitance_lines(cell, edge, group.capacitance.probes[edge], run)
    return lines


def deck(cell, corner, netlist, pin):
    ports = netlist_ports(cell, netlist)
    members = group(cell, pin)
    runs = schedule(cell)
    plan = Plan(cell, members, runs[0])
    rule = "* " + "=" * 77
    lines = [f"* {cell.name} pin {pin} transient group at {corner.name}",
             rule,
             f"* deck.sp    delay, slew, energy and capacitance of {cell.name} {pin}",
             rule,
             ngspice.model_line(corner.process),
             f".temp {corner.temperature:g}",
             f".include {Path(netlist).resolve()}",
             ""]
    for probe in members.probes():
        lines += instance_lines(cell, probe, ports, corner.supply, runs[0], plan)
    lines += ["", ".control", "set num_threads=1"]
    for run in runs:
        lines += run_lines(cell, members, run, corner.supply)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Points and intervals
# -----------------------------------------------------------------------------

def arc_points(cell, supply, label):
    loads = table_loads(cell)
    longest = max(arc_window(cell, len(grid.SLEWS) - 1, index) for index in range(len(loads))) * NANO
    energy = ENERGY_BOUND * cell.drive * PICO / supply
    points, intervals = [], {}
    for edge in EDGES:
        swing = supply if edge == "rise" else -supply
        margin = SWING_SHARE * supply
        load_charge = loads[-1] * PICO * supply if edge == "rise" else 0.0
        intervals.update({
            f"{label}.cell_{edge}":       (-grid.ramp_time(grid.SLEWS[-1]) * NANO, longest),
            f"{label}.{edge}_transition": (0.0, longest),
            f"{label}.{edge}_charge":     (-energy, energy + load_charge),
            f"{label}.{edge}_swing":      (swing - margin, swing + margin),
            f"{label}.{edge}_static":     (0.0, STATIC_BOUND * cell.drive),
        })
        for slew_index in range(len(grid.SLEWS)):
            for load_index in range(len(loads)):
                point = f"s{slew_index}.l{load_index}"
                points += [(f"{label}.{quantity}", point) for quantity in
                           (f"cell_{edge}", f"{edge}_transition", f"{edge}_charge", f"{edge}_swing")]
        points.append((f"{label}.{edge}_static", "static"))
    return points, intervals


def hidden_points(cell, supply, label):
    energy = ENERGY_BOUND * cell.drive * PICO / supply
    excursion = EXCURSION_SHARE * supply
    points, intervals = [], {}
    for edge in EDGES:
        intervals[f"{label}.{edge}_charge"] = (-energy, energy)
        intervals[f"{label}.{edge}_static"] = (0.0, STATIC_BOUND * cell.drive)
        points += [(f"{label}.{edge}_charge", f"s{index}") for index in range(len(grid.SLEWS))]
        for output in cell.outputs:
            intervals[f"{label}.{edge}_{output}_excursion"] = (-excursion, excursion)
            points += [(f"{label}.{edge}_{output}_excursion", f"s{index}") for index in range(len(grid.SLEWS))]
        points.append((f"{label}.{edge}_static", "static"))
    return points, intervals


def points_and_intervals(cell, corner, pin):
    """Every printed point and the interval of each quantity, in the printed unit (s, C, V, A)."""
    members = group(cell, pin)
    points, intervals = [], {}
    for entry in members.arcs:
        more, bounds = arc_points(cell, corner.supply, entry.label)
        points += more
        intervals.update(bounds)
    for entry in members.hidden:
        more, bounds = hidden_points(cell, corner.supply, entry.label)
        points += more
        intervals.update(bounds)
    if members.capacitance is not None:
        for edge in EDGES:
            intervals[f"{pin}.capacitance_{edge}"] = (0.0, CAPACITANCE_BOUND * cell.drive * PICO * corner.supply)
            points.append((f"{pin}.capacitance_{edge}", f"s{nominal_index()}"))
    return tuple(points), intervals


def session(cell, corner, netlist, pin):
    text = deck(cell, corner, netlist, pin)
    points, intervals = points_and_intervals(cell, corner, pin)
    return Session(cell.name, corner.name, pin, text, points, intervals)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def value(cell, values, arc, point):
    if (arc, point) not in values:
        raise CharacterizationError(f"{cell.name}: arc {arc} point {point} has no value")
    return values[(arc, point)]


def rounded(number):
    return float(f"{number:.6g}")


def check_table(cell, arc, table, columns=None):
    """One row per slew, each a list of the given number of values, or a single value."""
    if not isinstance(table, list) or len(table) != len(grid.SLEWS):
        raise CharacterizationError(f"{cell.name}: arc {arc} has {len(table)} rows, {len(grid.SLEWS)} expected")
    for row_index, row in enumerate(table):
        if columns is not None and (not isinstance(row, list) or len(row) != columns):
            raise CharacterizationError(f"{cell.name}: arc {arc} point s{row_index} does not hold "
                                        f"{columns} values")
        if not all(isinstance(entry, float) for entry in (row if columns is not None else [row])):
            raise CharacterizationError(f"{cell.name}: arc {arc} point s{row_index} is not a number")
    return table


def energy(charge, static, window, supply, load=0.0, swing=0.0):
    """Internal energy (pJ) of a supply charge (C) over a window (ns), less static and load energy.

    static is the supply current (A) before the edge, load (pF) the load charged over swing (V).
    """
    # The load term takes the measured swing rather than the supply, because the window may end
    # before the output settles, and only the load charge drawn inside it is in the supply charge.
    joules = supply * (charge - static * window * NANO - load * PICO * swing)
    return joules * JOULE_TO_PJ


def arc_tables(cell, corner, values, entry):
    arc, label = entry.arc, entry.label
    loads = table_loads(cell)
    result = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
              "sense": arc.sense, "when": arc.when}
    for edge in EDGES:
        static = value(cell, values, f"{label}.{edge}_static", "static")
        delays, transitions, energies = [], [], []
        for slew_index in range(len(grid.SLEWS)):
            delay_row, transition_row, energy_row = [], [], []
            for load_index, load in enumerate(loads):
                point = f"s{slew_index}.l{load_index}"
                delay = value(cell, values, f"{label}.cell_{edge}", point)
                transition = value(cell, values, f"{label}.{edge}_transition", point)
                charge = value(cell, values, f"{label}.{edge}_charge", point)
                swing = value(cell, values, f"{label}.{edge}_swing", point)
                # The supply charges the load only while the output rises.
                charged = load if edge == "rise" else 0.0
                delay_row.append(rounded(delay * SECOND_TO_NS))
                transition_row.append(rounded(transition * SECOND_TO_NS))
                energy_row.append(rounded(energy(charge, static, arc_window(cell, slew_index, load_index),
                                                 corner.supply, charged, swing)))
            delays.append(delay_row)
            transitions.append(transition_row)
            energies.append(energy_row)
        result[f"cell_{edge}"] = check_table(cell, f"{label}.cell_{edge}", delays, len(loads))
        result[f"{edge}_transition"] = check_table(cell, f"{label}.{edge}_transition", transitions, len(loads))
        result[f"{edge}_energy"] = check_table(cell, f"{label}.{edge}_energy", energies, len(loads))
    return result


def hidden_tables(cell, corner, values, entry):
    result = {"pin": entry.probes["rise"].pin, "when": entry.when}
    for edge in EDGES:
        static = value(cell, values, f"{entry.label}.{edge}_static", "static")
        row = [rounded(energy(value(cell, values, f"{entry.label}.{edge}_charge", f"s{index}"), static,
                              toggle_window(index), corner.supply))
               for index in range(len(grid.SLEWS))]
        result[f"{edge}_energy"] = check_table(cell, f"{entry.label}.{edge}_energy", row)
    return result


def tables(cell, corner, values, pin):
    """Result fragment of one related pin (ns, pF, pJ) from the values of its session."""
    members = group(cell, pin)
    fragment = {"arcs": [arc_tables(cell, corner, values, entry) for entry in members.arcs],
                "hidden": [hidden_tables(cell, corner, values, entry) for entry in members.hidden]}
    if members.capacitance is not None:
        point = f"s{nominal_index()}"
        fragment["capacitance"] = {pin: {
            edge: rounded(value(cell, values, f"{pin}.capacitance_{edge}", point) / corner.supply * FARAD_TO_PF)
            for edge in EDGES}}
    return fragment
