# =============================================================================
# constraint.py    setup, hold, pulse widths and load rule of a latch
# =============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from sidelatch import ngspice
from sidelatch.characterize import grid, search
from sidelatch.characterize.netlist import GROUND_PORTS, SUPPLY_PORTS
from sidelatch.characterize.netlist import ports as netlist_ports
from sidelatch.characterize.session import CharacterizationError
from sidelatch.characterize.transient import SECOND_TO_NS, seconds
from sidelatch.corners import TYPICAL

ROOT = Path(__file__).resolve().parents[2]

# Pass criteria: setup delay over the long-offset delay, the time by which Q may
# lead the GATE-to-Q delay of a long low pulse (ns), distance of the final level
# from its rail and, in a hold segment, of every level (share of supply), and the
# margin added to the hold (ns).
SETUP_FACTOR = 1.05
LOW_MARGIN   = 0.002
FINAL_SHARE  = 0.1
HOLD_MARGIN  = 0.002

# Search centres where the committed library holds no table (ns, pF per unit of drive).
DEFAULT_SETUP         = 0.05
DEFAULT_HOLD          = 0.0
DEFAULT_WIDTH         = 0.15
DEFAULT_LOAD_PER_UNIT = 0.02

# First bracket (steps either side of the centre), least width (ns), and the
# transients that one point may take before its session stops.
HALF_STEPS           = 4
LEAST_WIDTH          = 0.001
TRANSIENTS_PER_POINT = 100

# Points of one session, so that sessions share the cores without loading the
# models too often.
SESSION_POINTS = 60

# Segment times (ns). Settling is sized on Q at ss_100C_1v60, where Q comes
# within 0.5% of its rail 0.3 ns plus 27 ns per pF after a step of D. In a
# high-width segment D moves HOLD_GAP after GATE closes and LEAD before the pulse.
SETTLE_BASE  = 0.4
SETTLE_SLOPE = 30.0
HOLD_GAP     = 0.5
LEAD         = 0.5

# Pulse widths closer than this to the ramp time are drawn as a peak (ns), and the
# shift of a step that ngspice stopped with a timestep too small (ns).
TIME_TOLERANCE = 1e-6
NUDGE          = 1e-6

# Accepted printed values: Q before the edges (share of supply from its rail),
# levels (share of supply beyond the rails) and times (s).
START_SHARE  = 0.05
LEVEL_MARGIN = 0.2
TIME_BOUND   = 1e-6

EDGES       = ("rise", "fall")
STORED      = (1, 0)
WIDTH_KINDS = ("high", "low")
RULE_SEARCH = "rule"

FRAGMENT_KEYS = {"constraint": "constraint_points", "width": "width_points", "rule": "load_rule"}


# -----------------------------------------------------------------------------
# Pass criteria (ns, V)
# -----------------------------------------------------------------------------

def near_rail(level, rail, supply):
    """Whether a level lies within FINAL_SHARE of supply of rail 0 or rail 1."""
    if rail:
        return level >= (1 - FINAL_SHARE) * supply
    return level <= FINAL_SHARE * supply


def setup_passes(delay, long_delay, window, end, new, supply):
    """Q crossed 50% towards new inside the window, at most SETUP_FACTOR times the
    long-offset delay after D, and ended near the new rail."""
    crossed = delay < window - grid.STEP
    return crossed and delay <= SETUP_FACTOR * long_delay and near_rail(end, new, supply)


def hold_passes(excursion, end, old, supply):
    """Q stayed within FINAL_SHARE of supply of the old rail for the whole segment and ended there."""
    return near_rail(excursion, old, supply) and near_rail(end, old, supply)


def high_passes(end, stored, supply):
    """The high pulse stored its value."""
    return near_rail(end, stored, supply)


def low_passes(delay, long_delay, end, stored, supply):
    """Q crossed 50% towards stored no sooner than LOW_MARGIN before the GATE-to-Q delay of a
    long low pulse after GATE rose, and ended near the stored rail: the data that moved in
    the low phase was held off until GATE rose."""
    # A margin in time and not a share of the delay: a pulse too short to close the latch lets
    # Q lead by 10 ps to 40 ps at any load, which is under 5% of the delay at the largest load.
    return delay >= long_delay - LOW_MARGIN and near_rail(end, stored, supply)


def rule_passes(ends, supply):
    """A high pulse stored both values; ends maps the stored value to Q at the end."""
    return all(high_passes(ends[stored], stored, supply) for stored in STORED)


def hold_value(result):
    """Hold of the table from the smallest passing offset (ns)."""
    return result + HOLD_MARGIN


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Committed:
    """Tables of a committed library; a table that the file does not hold is absent."""
    path:        Path
    corner:      str
    constraints: dict
    widths:      dict
    loads:       dict


def text(value):
    """String of a Liberty attribute, quoted or not."""
    return str(getattr(value, "value", value))


def named(groups, kind, name, where):
    found = [group for group in groups.get_groups(kind) if group.args and text(group.args[0]) == name]
    if len(found) > 1:
        raise CharacterizationError(f"{where} holds {len(found)} {kind} groups {name}")
    return found[0] if found else None


def timings(pin, where, **wanted):
    found = [group for group in pin.get_groups("timing")
             if all(text(group.get(key, "")) == value for key, value in wanted.items())]
    if len(found) > 1:
        raise CharacterizationError(f"{where} holds {len(found)} timing groups of "
                                    f"{' '.join(f'{key} {value}' for key, value in wanted.items())}")
    return found[0] if found else None


def numbers(line, where):
    """Finite numbers of one quoted row."""
    try:
        found = [float(field) for field in text(line).split(",")]
    except ValueError:
        raise CharacterizationError(f"{where} row {text(line)!r} is not a row of numbers") from None
    if not all(math.isfinite(number) for number in found):
        raise CharacterizationError(f"{where} row {text(line)!r} holds a value that is not finite")
    return found


def on_axis(found, wanted):
    return len(found) == len(wanted) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(found, wanted))


def table_rows(timing, kind, slews, loads, where):
    """Values of one table nested by its slew axes and then its loads, or None where the
    table is absent or was written on other slews or another count of loads.

    slews holds the grid slews of each slew axis (ns), loads the count of loads.
    """
    tables = timing.get_groups(kind)
    if not tables:
        return None
    if len(tables) > 1:
        raise CharacterizationError(f"{where} {kind} is given {len(tables)} times")
    where = f"{where} {kind}"
    axes = []
    for place in range(1, len(slews) + 2):
        line = tables[0].get(f"index_{place}")
        if not isinstance(line, list) or len(line) != 1:
            raise CharacterizationError(f"{where} has no index_{place} of one row")
        axes.append(numbers(line[0], f"{where} index_{place}"))
    if not all(on_axis(found, wanted) for found, wanted in zip(axes, slews)) or len(axes[-1]) != loads:
        return None

    count = math.prod(len(axis) for axis in slews)
    lines = tables[0].get("values")
    if not isinstance(lines, list) or len(lines) != count:
        raise CharacterizationError(f"{where} does not hold {count} rows of {loads} values")
    rows = []
    for line in lines:
        rows.append(numbers(line, where))
        if len(rows[-1]) != loads:
            raise CharacterizationError(f"{where} row {text(line)!r} does not hold {loads} values")
    for axis in reversed(slews[1:]):
        rows = [rows[start:start + len(axis)] for start in range(0, len(rows), len(axis))]
    return rows


def committed(cell, corner, folder=ROOT / "lib"):
    """Committed setup, hold and width tables of the cell at the corner, and its output loads (pF).

    A table written on other axes than the grid's is taken as absent.
    """
    path = Path(folder) / f"sidelatch__{corner.name}.lib"
    result = Committed(path, corner.name, {}, {}, {})
    if not path.is_file():
        return result
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise CharacterizationError(f"committed library {path} cannot be read: {error}") from None
    if getattr(library, "group_name", None) != "library":
        raise CharacterizationError(f"committed library {path} holds no library group")
    where = f"committed library {path} cell {cell.name}"
    group = named(library, "cell", cell.name, f"committed library {path}")
    if group is None:
        return result

    for item in cell.constraints:
        pin = named(group, "pin", item.pin, where)
        for kind in grid.CONSTRAINT_KINDS:
            related, constrained, indices = grid.AXES[kind]
            timing_type = f"{kind}_{item.edge}"
            timing = None if pin is None else timings(pin, f"{where} pin {item.pin}", related_pin=item.related,
                                                      related_output_pin=item.output, timing_type=timing_type)
            for edge in EDGES:
                rows = None if timing is None else table_rows(
                    timing, f"{edge}_constraint", (related, constrained), len(indices),
                    f"{where} pin {item.pin} {timing_type}")
                if rows is not None:
                    result.constraints[(item.pin, item.related, item.output, timing_type, edge)] = rows
    related, _, indices = grid.AXES["width"]
    for item in cell.widths:
        pin = named(group, "pin", item.pin, where)
        timing = None if pin is None else timings(pin, f"{where} pin {item.pin}", related_output_pin=item.output,
                                                  timing_type="min_pulse_width")
        for kind, table in (("high", "rise_constraint"), ("low", "fall_constraint")):
            rows = None if timing is None else table_rows(timing, table, (related,), len(indices),
                                                          f"{where} pin {item.pin} min_pulse_width")
            if rows is not None:
                result.widths[(item.pin, item.output, kind)] = rows
    for output in cell.outputs:
        pin = named(group, "pin", output, where)
        if pin is None or pin.get("max_capacitance") is None:
            continue
        value = pin.get("max_capacitance")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterizationError(f"{where} pin {output} max_capacitance {text(value)!r} is not a number")
        result.loads[output] = float(value)
    return result


def constraint_centre(tables, item, kind, edge, g, d, l):
    """Committed setup or hold at the point as a smallest passing offset (ns), and whether
    it is committed."""
    table = tables.constraints.get((item.pin, item.related, item.output, f"{kind}_{item.edge}", edge))
    if table is None:
        return (DEFAULT_SETUP if kind == "setup" else DEFAULT_HOLD), False
    value = table[g][d][l]
    return (value - HOLD_MARGIN if kind == "hold" else value), True


def width_centre(tables, item, kind, g, l):
    table = tables.widths.get((item.pin, item.output, kind))
    return (DEFAULT_WIDTH, False) if table is None else (table[g][l], True)


def load_centre(tables, rule, drive):
    """Committed load of the output, within the range that the rule searches (pF)."""
    value = tables.loads.get(rule.output)
    value = DEFAULT_LOAD_PER_UNIT * drive if value is None else value
    return min(max(value, grid.LEAST_LOAD + grid.RULE_RESOLUTION), grid.rule_most(drive))


# -----------------------------------------------------------------------------
# Segments (ns, levels as shares of supply)
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pins:
    data:   str
    gate:   str
    output: str


@dataclass(frozen=True)
class Segment:
    """One test of the instance: preset levels from start, edges from first, observed until end."""
    name:   str
    start:  float
    first:  float
    end:    float
    preset: dict
    pairs:  dict
    marks:  dict
    old:    int


def settle(load, drive):
    """Time for Q to settle at its rail after a step of D at this load (ns)."""
    return SETTLE_BASE + SETTLE_SLOPE * load / drive


def ramp(middle, span, old, new):
    """Straight ramp from old to new with its 50% crossing at middle, span from 0% to 100%."""
    return ((middle - span / 2, old), (middle + span / 2, new))


def pulse(first, width, span, base):
    """Pulse away from base with 50% crossings at first and first + width.

    A pulse no longer than its ramp turns back before the far rail, as a straight-ramp driver sends it.
    """
    top = 1 - base
    if width > span + TIME_TOLERANCE:
        return ramp(first, span, base, top) + ramp(first + width, span, top, base)
    peak = base + (top - base) * min(0.5 + width / (2 * span), 1.0)
    return ((first - span / 2, base), (first + width / 2, peak), (first + width + span / 2, base))


def edge_segment(pins, name, start, wait, edge, offset, data_span, gate_span, hold):
    """D edge against the falling GATE edge: setup (offset = GATE - D) or hold (offset = D - GATE)."""
    old = 0 if edge == "rise" else 1
    first = start + wait
    gate_shift = offset if not hold else -offset
    lead = min(-data_span / 2, gate_shift - gate_span / 2)
    data = first - lead
    gate = data + gate_shift
    end = max(data + data_span / 2, gate + gate_span / 2) + wait
    return Segment(name, start, first, end, {pins.data: old, pins.gate: 1},
                   {pins.data: ramp(data, data_span, old, 1 - old), pins.gate: ramp(gate, gate_span, 1, 0)},
                   {"data": data, "gate": gate}, old)


def long_segment(pins, name, start, wait, edge, data_span):
    """D edge with GATE held high: the long-offset D-to-Q delay."""
    old = 0 if edge == "rise" else 1
    first = start + wait
    data = first + data_span / 2
    return Segment(name, start, first, data + data_span / 2 + wait, {pins.data: old, pins.gate: 1},
                   {pins.data: ramp(data, data_span, old, 1 - old)}, {"data": data}, old)


def high_segment(pins, name, start, wait, stored, width, data_span, gate_span):
    """Q holds the other value, D holds stored, then a high GATE pulse of the width."""
    first = start + wait
    closed = first + grid.SIDE_EDGE
    data = closed + HOLD_GAP + data_span / 2
    rise = data + data_span / 2 + LEAD + gate_span / 2
    end = rise + width + gate_span / 2 + wait
    gate_pairs = ((first, 1), (closed, 0)) + pulse(rise, width, gate_span, 0)
    return Segment(name, start, first, end, {pins.data: 1 - stored, pins.gate: 1},
                   {pins.data: ramp(data, data_span, 1 - stored, stored), pins.gate: gate_pairs},
                   {"data": data, "rise": rise, "fall": rise + width, "pulse": rise - gate_span / 2}, 1 - stored)


def low_segment(pins, name, start, wait, stored, width, data_span, gate_span):
    """GATE falls with D = Q = other value, D moves to stored in the middle, GATE rises after the width."""
    first = start + wait
    fall = first + max(gate_span / 2, data_span / 2 - width / 2)
    data = fall + width / 2
    end = max(fall + width + gate_span / 2, data + data_span / 2) + wait
    return Segment(name, start, first, end, {pins.data: 1 - stored, pins.gate: 1},
                   {pins.data: ramp(data, data_span, 1 - stored, stored), pins.gate: pulse(fall, width, gate_span, 1)},
                   {"data": data, "fall": fall, "rise": fall + width}, 1 - stored)


def long_low_segment(pins, name, start, wait, stored, data_span, gate_span):
    """A low pulse long enough that D moves well after the latch has closed: the GATE-to-Q delay."""
    width = gate_span + data_span + 2 * wait
    return low_segment(pins, name, start, wait, stored, width, data_span, gate_span)


def waveforms(segments, pins):
    """PWL pairs of D and GATE over the segments of one transient."""
    found = {}
    for pin in (pins.data, pins.gate):
        pairs = [(0.0, segments[0].preset[pin])]
        for segment in segments:
            level = pairs[-1][1]
            if segment.preset[pin] != level:
                pairs += [(segment.start, level), (segment.start + grid.SIDE_EDGE, segment.preset[pin])]
            pairs += list(segment.pairs.get(pin, ()))
        for before, after in zip(pairs, pairs[1:]):
            if not after[0] > before[0]:
                raise CharacterizationError(f"{pin} waveform goes back in time at {after[0]:g} ns")
        found[pin] = pairs
    return found


# -----------------------------------------------------------------------------
# Points and sessions
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """Searches of one table point, run in lock step, each value in a transient of its own.

    committed names the searches whose centre is a committed limit, to be confirmed.
    """
    family:    str
    item:      object
    point:     str
    indices:   tuple
    gate_slew: float
    data_slew: float
    load:      float
    centres:   tuple
    committed: tuple = ()


@dataclass(frozen=True)
class ConstraintSession:
    """Deck and points of one constraint group; run() searches them in one ngspice process."""
    cell:    str
    corner:  str
    group:   str
    deck:    str
    supply:  float
    drive:   int
    pins:    Pins
    jobs:    tuple
    ngspice: str = "ngspice"

    @property
    def name(self):
        return f"{self.cell} {self.corner} {self.group}"

    def run(self, folder):
        return run_session(self, Path(folder))


def node(port):
    if port in SUPPLY_PORTS:
        return "vdd"
    if port in GROUND_PORTS:
        return "0"
    return port.lower()


def source(pin):
    return f"v{pin.lower()}"


def load_name(output):
    return f"c{output.lower()}"


def deck(cell, corner, netlist, group, pins):
    ports = netlist_ports(cell, netlist)
    rule = "* " + "=" * 77
    return "\n".join([
        f"* {cell.name} {group} constraint session at {corner.name}",
        rule,
        f"* deck.sp    setup, hold, widths and load rule of {cell.name}",
        rule,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vpower vdd 0 {corner.supply:g}",
        f"{source(pins.data)} {pins.data.lower()} 0 pwl(0 0 {seconds(1.0)} 0)",
        f"{source(pins.gate)} {pins.gate.lower()} 0 pwl(0 {corner.supply:g} {seconds(1.0)} {corner.supply:g})",
        f"{load_name(pins.output)} {pins.output.lower()} 0 {grid.LEAST_LOAD:g}p",
        f"x{cell.name} {' '.join(node(port) for port in ports)} {cell.name}",
        ".end",
        ""])


def latch_pins(cell, gate, output):
    """Data, enable and output pins of a latch that is transparent while its enable is high."""
    latch = cell.latch
    if latch is None or latch.enable != gate or latch.data_in not in cell.inputs:
        raise CharacterizationError(f"{cell.name}: constraints need a latch transparent while {gate} is high")
    if output not in cell.outputs:
        raise CharacterizationError(f"{cell.name}: {output} is not an output")
    return Pins(latch.data_in, gate, output)


def check_corner(cell, corner, tables):
    if tables.corner != corner.name:
        raise CharacterizationError(f"{cell.name}: committed tables of {tables.corner} given for {corner.name}")


def point_job(family, item, point, indices, gate_slew, data_slew, load, centres):
    """Job of one point from (search, (centre, committed)) pairs."""
    return Job(family, item, point, indices, gate_slew, data_slew, load,
               tuple((name, centre) for name, (centre, _) in centres),
               tuple(name for name, (_, known) in centres if known))


def constraint_jobs(item, kind, table_loads, tables):
    """Setup or hold searches of every point of the kind's tables, the GATE slew innermost, so
    that the points of one D slew and load, which share their long-offset delay, follow."""
    related, constrained, loads = grid.table_axes(kind, table_loads)
    jobs = []
    for d, data_slew in enumerate(constrained):
        for l, load in enumerate(loads):
            for g, gate_slew in enumerate(related):
                centres = [(f"{kind}_{edge}", constraint_centre(tables, item, kind, edge, g, d, l)) for edge in EDGES]
                jobs.append(point_job("constraint", item, f"g{g}.d{d}.l{l}", (g, d, l), gate_slew, data_slew, load,
                                      centres))
    return tuple(jobs)


def width_jobs(item, table_loads, tables):
    slews, loads = grid.table_axes("width", table_loads)
    jobs = []
    for g, slew in enumerate(slews):
        for l, load in enumerate(loads):
            centres = [(kind, width_centre(tables, item, kind, g, l)) for kind in WIDTH_KINDS]
            jobs.append(point_job("width", item, f"g{g}.l{l}", (g, l), slew, grid.NOMINAL_SLEW, load, centres))
    return tuple(jobs)


def parts(count):
    """Sessions that share count points, at most SESSION_POINTS each."""
    return max(1, math.ceil(count / SESSION_POINTS))


def split(jobs):
    """Jobs in consecutive runs of nearly equal length, one run a session."""
    count = parts(len(jobs))
    return [jobs[index * len(jobs) // count:(index + 1) * len(jobs) // count] for index in range(count)]


def sessions(cell, corner, netlist, loads, committed):
    """Setup, hold and width sessions at the table loads (pF), each of consecutive points."""
    check_corner(cell, corner, committed)
    loads = tuple(loads)
    found = []
    for item in cell.constraints:
        if item.edge != "falling":
            raise CharacterizationError(f"{cell.name}: constraint of {item.pin} on the {item.edge} edge "
                                        f"of {item.related}")
        pins = latch_pins(cell, item.related, item.output)
        if pins.data != item.pin:
            raise CharacterizationError(f"{cell.name}: constraint of {item.pin}, which is not the latch data")
        for kind in grid.CONSTRAINT_KINDS:
            for index, jobs in enumerate(split(constraint_jobs(item, kind, loads, committed))):
                group = constraint_group(item, kind, index)
                found.append(ConstraintSession(cell.name, corner.name, group,
                                               deck(cell, corner, netlist, group, pins),
                                               corner.supply, cell.drive, pins, jobs))
    for item in cell.widths:
        pins = latch_pins(cell, item.pin, item.output)
        for index, jobs in enumerate(split(width_jobs(item, loads, committed))):
            group = width_group(item, index)
            found.append(ConstraintSession(cell.name, corner.name, group, deck(cell, corner, netlist, group, pins),
                                           corner.supply, cell.drive, pins, jobs))
    return found


def constraint_group(item, kind, index):
    return f"{item.pin}-{item.related}.{kind}{index}"


def width_group(item, index):
    return f"{item.pin}.width{index}"


def group_names(cell):
    """Names of the constraint sessions of a cell, in the order of sessions()."""
    names = [constraint_group(item, kind, index) for item in cell.constraints for kind in grid.CONSTRAINT_KINDS
             for index in range(parts(math.prod(grid.table_shape(kind))))]
    return names + [width_group(item, index) for item in cell.widths
                    for index in range(parts(math.prod(grid.table_shape("width"))))]


def rule_group(cell):
    return f"{cell.load_rule.output}.load_rule"


def rule_session(cell, corner, netlist, committed):
    """Largest load on the output at which the rule's high width stores both values, at the typical corner."""
    rule = cell.load_rule
    if rule is None:
        raise CharacterizationError(f"{cell.name} has no load rule")
    if corner.name != TYPICAL:
        raise CharacterizationError(f"{cell.name}: the load rule is found at {TYPICAL}, not {corner.name}")
    check_corner(cell, corner, committed)
    pins = latch_pins(cell, rule.pin, rule.output)
    group = rule_group(cell)
    centre = load_centre(committed, rule, cell.drive)
    job = Job("rule", rule, RULE_SEARCH, (), grid.NOMINAL_SLEW, grid.NOMINAL_SLEW, None, ((RULE_SEARCH, centre),))
    return ConstraintSession(cell.name, corner.name, group, deck(cell, corner, netlist, group, pins),
                             corner.supply, cell.drive, pins, (job,))


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

def searches(session, job):
    """Searches of one point: a committed limit is confirmed, any other centre bracketed."""
    found = []
    for name, centre in job.centres:
        confirm = name in job.committed
        if job.family == "rule":
            found.append(search.Search(name, centre, False, grid.RULE_RESOLUTION, HALF_STEPS * grid.RULE_RESOLUTION,
                                       least=grid.LEAST_LOAD + grid.RULE_RESOLUTION,
                                       most=grid.rule_most(session.drive), bounded=True))
        elif job.family == "width":
            found.append(search.Search(name, centre, True, grid.RESOLUTION, HALF_STEPS * grid.RESOLUTION,
                                       least=LEAST_WIDTH, confirm=confirm))
        else:
            found.append(search.Search(name, centre, True, grid.RESOLUTION, HALF_STEPS * grid.RESOLUTION,
                                       confirm=confirm))
    return found


def layout(session, job, values, long_edges=(), start=0.0):
    """Segments of one transient from start (ns): long-offset edges first, then one segment
    per search value."""
    pins = session.pins
    load = values[RULE_SEARCH] if job.family == "rule" else job.load
    wait = settle(load, session.drive)
    data_span = grid.ramp_time(job.data_slew)
    gate_span = grid.ramp_time(job.gate_slew)
    segments = []

    def add(segment):
        nonlocal start
        segments.append(segment)
        start = segment.end

    for reference in long_edges:
        kind, _, tail = reference.partition("_")
        if kind == "long":
            add(long_segment(pins, reference, start, wait, tail, data_span))
        else:
            add(long_low_segment(pins, reference, start, wait, int(tail), data_span, gate_span))
    for name, _ in job.centres:
        if name not in values:
            continue
        kind, _, tail = name.partition("_")
        if kind in ("setup", "hold"):
            add(edge_segment(pins, name, start, wait, tail, values[name], data_span, gate_span, kind == "hold"))
        elif kind == "high":
            for stored in STORED:
                add(high_segment(pins, f"high_{stored}", start, wait, stored, values[name], data_span, gate_span))
        elif kind == "low":
            for stored in STORED:
                add(low_segment(pins, f"low_{stored}", start, wait, stored, values[name], data_span, gate_span))
        else:
            for stored in STORED:
                add(high_segment(pins, f"high_{stored}", start, wait, stored, job.item.width,
                                 data_span, gate_span))
    return segments, load


def quantities(segment):
    """Printed quantities of a segment, each with its measure lines (V, s)."""
    kind = segment.name.partition("_")[0]
    if kind in ("setup", "long", "low", "longlow"):
        return ("start", "delay", "end")
    if kind == "hold":
        return ("start", "excursion", "end")
    return ("start", "before", "end")


def measure_lines(session, job, segment):
    supply = session.supply
    output = f"v({session.pins.output.lower()})"
    vector = segment.name
    old = segment.old
    lines = []

    def echo(quantity):
        lines.append(f"echo {ngspice.TAG} {session.cell} {segment.name}.{quantity} {job.point} ok "
                     f"$&{vector}_{quantity}")

    for quantity in quantities(segment):
        name = f"{vector}_{quantity}"
        if quantity == "start":
            lines.append(f"meas tran {name} find {output} at={seconds(segment.first)}")
        elif quantity == "end":
            lines.append(f"meas tran {name} find {output} at={seconds(segment.end)}")
        elif quantity == "before":
            lines.append(f"meas tran {name} find {output} at={seconds(segment.marks['pulse'])}")
        elif quantity == "delay":
            # Q is pushed past 50% at the end of the segment, so a missing crossing reads as the segment end.
            # A low pulse times Q from GATE rising, the others from D.
            sign, direction = ("+", "rise") if old == 0 else ("-", "fall")
            origin = segment.marks["rise" if "low" in segment.name.partition("_")[0] else "data"]
            lines += [f"let {vector}_pushed = {output} {sign} {supply:g} * (time ge {seconds(segment.end)})",
                      f"meas tran {vector}_cross when {vector}_pushed={grid.DELAY_THRESHOLD * supply:g} "
                      f"{direction}=1 td={seconds(segment.first)}",
                      f"let {name} = {vector}_cross - {seconds(origin)}"]
        else:
            extreme = "max" if old == 0 else "min"
            until = segment.end if segment.name.startswith("hold") else segment.marks["rise"]
            lines.append(f"meas tran {name} {extreme} {output} from={seconds(segment.first)} to={seconds(until)}")
        echo(quantity)
    return lines


def step_lines(session, job, segments, load):
    """Commands of one step: waveforms, load, transient, measures, then the plots are freed."""
    lines = []
    for pin, pairs in waveforms(segments, session.pins).items():
        numbers = " ".join(f"{seconds(moment)} {level * session.supply:.9g}" for moment, level in pairs)
        lines.append(f"alter @{source(pin)}[pwl] = [ {numbers} ]")
    lines.append(f"alter {load_name(session.pins.output)} = {load:.7g}p")
    stop = segments[-1].end + grid.STEP
    lines.append(f"tran {seconds(grid.STEP)} {seconds(stop)} 0 {seconds(grid.STEP)}")
    for segment in segments:
        lines += measure_lines(session, job, segment)
    lines.append("destroy all")
    return lines


def points_and_intervals(session, job, segments):
    supply = session.supply
    levels = (-LEVEL_MARGIN * supply, (1 + LEVEL_MARGIN) * supply)
    points, intervals = [], {}
    for segment in segments:
        rail = segment.old * supply
        for quantity in quantities(segment):
            arc = f"{segment.name}.{quantity}"
            points.append((arc, job.point))
            if quantity in ("start", "before"):
                intervals[arc] = (rail - START_SHARE * supply, rail + START_SHARE * supply)
            elif quantity == "delay":
                intervals[arc] = (-TIME_BOUND, TIME_BOUND)
            else:
                intervals[arc] = levels
    return tuple(points), intervals


def long_delays(session, job, segments, printed):
    """Delays of the reference segments (ns), which must cross and settle: D-to-Q of each D edge
    with GATE high, by edge, and GATE-to-Q after a long low pulse, by stored value."""
    found = {}
    for segment in segments:
        kind, _, tail = segment.name.partition("_")
        if kind not in ("long", "longlow"):
            continue
        delay = printed[(f"{segment.name}.delay", job.point)] * SECOND_TO_NS
        end = printed[(f"{segment.name}.end", job.point)]
        origin = segment.marks["data" if kind == "long" else "rise"]
        window = segment.end - origin
        if not 0 < delay < window - grid.STEP or not near_rail(end, 1 - segment.old, session.supply):
            what = f"the {tail} of D with GATE high" if kind == "long" else f"GATE rising after a long low pulse storing {tail}"
            raise CharacterizationError(f"Q did not follow {what} "
                                        f"(delay {delay:g} ns of a {window:g} ns window, Q ends at {end:g} V)")
        found[tail] = delay
    return found


def outcomes(session, job, segments, printed, delays):
    """Pass or fail of each search value of one step."""
    supply = session.supply

    def value(segment, quantity):
        return printed[(f"{segment.name}.{quantity}", job.point)]

    passed, ends = {}, {}
    for segment in segments:
        kind, _, tail = segment.name.partition("_")
        end = value(segment, "end")
        if kind == "setup":
            window = segment.end - segment.marks["data"]
            if not window > SETUP_FACTOR * delays[tail] + 2 * grid.STEP:
                raise CharacterizationError(f"setup window {window:g} ns is too short for the long-offset "
                                            f"delay {delays[tail]:g} ns")
            passed[segment.name] = setup_passes(value(segment, "delay") * SECOND_TO_NS, delays[tail], window,
                                                end, 1 - segment.old, supply)
        elif kind == "hold":
            passed[segment.name] = hold_passes(value(segment, "excursion"), end, segment.old, supply)
        elif kind == "low":
            passed[segment.name] = low_passes(value(segment, "delay") * SECOND_TO_NS, delays[tail], end,
                                              int(tail), supply)
        elif kind == "high":
            passed[segment.name] = high_passes(end, int(tail), supply)
            ends[int(tail)] = end
    if job.family == "rule":
        return {RULE_SEARCH: rule_passes(ends, supply)}
    if job.family == "width":
        # a width stores when it stores both values
        return {name: all(passed[f"{name}_{stored}"] for stored in STORED) for name, _ in job.centres
                if f"{name}_{STORED[0]}" in passed}
    return passed


def entries(session, job, found):
    """Fragment entries of one point from its finished searches."""
    item = job.item
    result = []
    for current in found:
        kind, _, tail = current.name.partition("_")
        if job.family == "constraint":
            g, d, l = job.indices
            value = hold_value(current.result) if kind == "hold" else current.result
            result.append({"kind": f"{kind}_{item.edge}", "pin": item.pin, "related": item.related,
                           "output": item.output, "edge": tail, "g": g, "d": d, "l": l,
                           "value": round(value, 6), "steps": current.steps})
        elif job.family == "width":
            g, l = job.indices
            result.append({"kind": kind, "pin": item.pin, "output": item.output,
                           "g": g, "l": l, "value": round(current.result, 6), "steps": current.steps})
        else:
            result.append({"output": item.output, "pin": item.pin, "width": item.width, "corner": session.corner,
                           "limit": round(current.result, grid.LOAD_DIGITS), "most": grid.rule_most(session.drive),
                           "steps": current.steps})
    return result


def reference_key(job):
    """Names of the reference segments of a point and what their delays depend on, or None.

    A long-offset D edge holds GATE high, so its delay does not depend on the GATE slew.
    """
    if any(name.startswith("setup") for name, _ in job.centres):
        return tuple(f"long_{edge}" for edge in EDGES), (job.data_slew, job.load)
    if job.family == "width":
        return tuple(f"longlow_{stored}" for stored in STORED), (job.gate_slew, job.data_slew, job.load)
    return (), None


def search_point(session, job, simulate, known=None):
    """Drive the searches of one point; simulate(commands, points, intervals) runs one transient.

    Each search value is simulated in a transient of its own, from time zero, so that its
    outcome does not depend on the other searches and a committed limit is confirmed by
    the very transients that found it. known keeps the reference delays of earlier points
    of the session by what they depend on.
    """
    found = searches(session, job)
    known = {} if known is None else known
    references, key = reference_key(job)
    delays = dict(known.get((references, key), {}))

    def transient(values, long_edges=()):
        for start in (0.0, NUDGE):
            segments, load = layout(session, job, values, long_edges, start)
            points, intervals = points_and_intervals(session, job, segments)
            try:
                return segments, simulate(step_lines(session, job, segments, load), points, intervals)
            except ngspice.TimestepError:
                # ngspice can stop at a PWL corner that falls a hair after one of its time
                # points (seen at the end of a 1.5 ns GATE ramp that turns back); the same
                # transient 1 fs later runs through.
                if start:
                    raise

    def step(values):
        if references and not delays:
            segments, printed = transient({}, references)
            delays.update(long_delays(session, job, segments, printed))
            known[(references, key)] = dict(delays)
        passed = {}
        for name, value in values.items():
            segments, printed = transient({name: value})
            passed.update(outcomes(session, job, segments, printed, delays))
        return passed

    search.drive(found, step)
    return found


def run_session(session, folder):
    """Fragment of one constraint group; every step runs in one ngspice process in folder."""
    fragment, records, known = {}, [], {}
    count = 0
    with ngspice.Interactive(session.deck, folder, session.cell, ngspice=session.ngspice,
                             steps=TRANSIENTS_PER_POINT * len(session.jobs)) as simulator:

        def simulate(commands, points, intervals):
            nonlocal count
            count += 1
            return simulator.step(commands, points, intervals)

        for job in session.jobs:
            try:
                found = search_point(session, job, simulate, known)
            except (ngspice.SimulationError, CharacterizationError) as error:
                raise CharacterizationError(f"{session.name} step {count} at {job.point}: {error}") from error
            fragment.setdefault(FRAGMENT_KEYS[job.family], []).extend(entries(session, job, found))
            records += [{"point": job.point, "search": current.name, "result": current.result,
                         "steps": current.steps, "history": [list(entry) for entry in current.history]}
                        for current in found]
    (folder / "searches.json").write_text(json.dumps(records, indent=1) + "\n")
    if "load_rule" in fragment:
        if len(fragment) != 1 or len(fragment["load_rule"]) != 1:
            raise CharacterizationError(f"{session.name}: a load rule session holds other points")
        return {"load_rule": fragment["load_rule"][0]}
    return fragment
