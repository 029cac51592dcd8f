# =============================================================================
# constraint_interpolation.py    simulated constraints between Liberty grid points
# =============================================================================

import hashlib
import itertools
import json
import math
import os
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from sidelatch import corners, ngspice
from sidelatch.characterize import cells, constraint, grid, search, verilog
from sidelatch.characterize.constraint import text
from sidelatch.characterize.session import CharacterizationError
from sidelatch.characterize.verilog import VerilogError, table_value
from sidelatch.studies.report import Parser, banner, commit_name, paragraph, section, table, write_report

STUDY       = "constraint_interpolation"
COMMAND     = "python3 -m sidelatch.studies.constraint_interpolation"
ROOT        = Path(__file__).resolve().parents[2]
RUN_FOLDER  = ROOT / "build" / "studies" / STUDY
DEFAULT_DOC = ROOT / "doc" / "studies" / f"{STUDY}.rst"
LIBERTY_DIR = ROOT / "lib"
NETLISTS    = ROOT / "build" / "extracted"
CELL        = "si_dlxtp_1"

# Template variables of the constraint and width tables.
GATE_SLEW = "related_pin_transition"
DATA_SLEW = "constrained_pin_transition"
LOAD      = "related_out_total_output_net_capacitance"

# Units of the Liberty (ns, pF) and of the report (ps, fF).
PICOSECONDS = 1000.0
FEMTOFARADS = 1000.0

# Bounds on the optimistic side: the least bound and the share of the
# simulated value (ps), and the hold bound, which has no share (ps).
LEAST_BOUND = 3.0
SHARE_BOUND = 0.03
HOLD_BOUND  = constraint.HOLD_MARGIN * PICOSECONDS

# Points of one ngspice session, digits of a midpoint (ns, pF), and digits of
# a difference (ps), which keep rounding noise from reading as optimistic.
SESSION_POINTS    = 16
MIDPOINT_DIGITS   = 12
DIFFERENCE_DIGITS = 6

class StudyError(RuntimeError):
    """A check that cannot run, named by corner, point and quantity."""


# -----------------------------------------------------------------------------
# Quantities
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Quantity:
    """One Liberty table and the characteriser searches that give its value."""
    name:     str
    family:   str
    kind:     str
    table:    str
    searches: tuple

    @property
    def variables(self):
        return (GATE_SLEW, DATA_SLEW, LOAD) if self.family == "constraint" else (GATE_SLEW, LOAD)


QUANTITIES = (
    Quantity("setup_rise", "constraint", "setup", "rise_constraint", ("setup_rise",)),
    Quantity("setup_fall", "constraint", "setup", "fall_constraint", ("setup_fall",)),
    Quantity("hold_rise",  "constraint", "hold",  "rise_constraint", ("hold_rise",)),
    Quantity("hold_fall",  "constraint", "hold",  "fall_constraint", ("hold_fall",)),
    Quantity("width_high", "width",      "high",  "rise_constraint", ("high",)),
    Quantity("width_low",  "width",      "low",   "fall_constraint", ("low",)),
)
BY_NAME  = {quantity.name: quantity for quantity in QUANTITIES}
FAMILIES = ("constraint", "width")


def bound(name, simulated):
    """Largest optimistic difference that the quantity may show at a simulated value (ps)."""
    if BY_NAME[name].kind == "hold":
        return HOLD_BOUND
    return max(LEAST_BOUND, SHARE_BOUND * abs(simulated))


def sense(difference, limit):
    """Safe at zero or below, a miss beyond the bound, optimistic between (ps)."""
    if difference <= 0:
        return "safe"
    return "miss" if difference > limit else "optimistic"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def simulated_value(quantity, found, where):
    """Value of the quantity from the finished searches of its point (ns).

    A hold is written as the characteriser writes it.
    """
    searches = {}
    for current in found:
        if current.name in searches:
            raise StudyError(f"{where}: search {current.name} is given twice")
        searches[current.name] = current
    values = []
    for name in quantity.searches:
        if name not in searches:
            raise StudyError(f"{where}: no result of search {name}")
        try:
            value = searches[name].result
        except search.SearchError as error:
            raise StudyError(f"{where}: {error}") from None
        if not finite(value):
            raise StudyError(f"{where}: search {name} gave {value!r}, not a finite value")
        values.append(value)
    return constraint.hold_value(values[0]) if quantity.kind == "hold" else values[0]


def search_centre(quantity, interpolated):
    """Centre of the searches of a quantity: the raw offset for a hold (ns)."""
    return interpolated - constraint.HOLD_MARGIN if quantity.kind == "hold" else interpolated


# -----------------------------------------------------------------------------
# Midpoints
# -----------------------------------------------------------------------------

def midpoints(axes):
    """Edge midpoints along each axis, then cell centres, as (along, values) pairs.

    along is the index of the halved axis, or None for a centre. The other axes
    of an edge midpoint take every grid value.
    """
    axes = [tuple(values) for values in axes]
    for values in axes:
        if len(values) < 2:
            raise StudyError(f"axis {values} has fewer than 2 points")

    def halves(values):
        return [round((low + high) / 2, MIDPOINT_DIGITS) for low, high in zip(values, values[1:])]

    found = []
    for along in range(len(axes)):
        choices = [halves(values) if index == along else values for index, values in enumerate(axes)]
        found += [(along, values) for values in itertools.product(*choices)]
    found += [(None, values) for values in itertools.product(*(halves(values) for values in axes))]
    return found


def number(value, digits):
    """Value with at most the given decimals and no trailing zeros."""
    text = f"{value:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


@dataclass(frozen=True, order=True)
class Point:
    """Simulated point: GATE slew, D slew (ns) and load on Q (pF)."""
    gate: float
    data: float
    load: float

    @property
    def label(self):
        return (f"GATE{number(self.gate * PICOSECONDS, 1)}_D{number(self.data * PICOSECONDS, 1)}"
                f"_Q{number(self.load * FEMTOFARADS, 3)}")


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    quantity: Quantity
    where:    str
    library:  object
    timing:   object
    axes:     tuple


@dataclass(frozen=True)
class Check:
    """One quantity at one midpoint, with the value that the Liberty gives there (ns)."""
    quantity:     Quantity
    point:        Point
    along:        str
    interpolated: float


def one(groups, kind, name, where):
    found = [group for group in groups.get_groups(kind) if group.args and text(group.args[0]) == name]
    if len(found) != 1:
        raise StudyError(f"{where} holds {len(found)} {kind} groups {name}, not 1")
    return found[0]


def read_library(path):
    """Parsed Liberty file, whose units must be ns and pF."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"Liberty file {path} not found")
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyParserError, ValueError) as error:
        raise StudyError(f"Liberty file {path} cannot be read: {error}") from None
    if getattr(library, "group_name", None) != "library":
        raise StudyError(f"Liberty file {path} holds no library group")
    load_unit = [text(value).lower() for value in library.get("capacitive_load_unit") or []]
    if text(library.get("time_unit", "")) != "1ns" or load_unit not in (["1", "pf"], ["1.0", "pf"]):
        raise StudyError(f"Liberty file {path} is not in ns and pF")
    return library


def timing_of(library, cell, quantity, where):
    """The one timing group of a quantity in the cell group."""
    group = one(library, "cell", cell.name, where)
    if quantity.family == "constraint":
        item = cell.constraints[0]
        pin, wanted = item.pin, {"related_pin": item.related, "related_output_pin": item.output,
                                 "timing_type": f"{quantity.kind}_{item.edge}"}
    else:
        item = cell.widths[0]
        pin, wanted = item.pin, {"related_pin": item.pin, "related_output_pin": item.output,
                                 "timing_type": "min_pulse_width"}
    found = [timing for timing in one(group, "pin", pin, f"{where} cell {cell.name}").get_groups("timing")
             if all(text(timing.get(key, "")) == value for key, value in wanted.items())]
    if len(found) != 1:
        raise StudyError(f"{where} cell {cell.name} pin {pin} holds {len(found)} "
                         f"{wanted['timing_type']} timing groups, not 1")
    return found[0]


def table_axes(library, timing, quantity, where):
    """(variable, values) of each axis of a table, from the table or else its template."""
    try:
        axes = verilog.table_axes(library, verilog.table_of(timing, quantity.table, where), quantity.variables,
                                  where)
    except VerilogError as error:
        raise StudyError(str(error)) from None
    found = []
    for place, (variable, values) in enumerate(axes, 1):
        try:
            values = tuple(float(value) for value in values)
        except (ValueError, TypeError) as error:
            raise StudyError(f"{where} index_{place} is not a row of numbers: {error}") from None
        if len(values) < 2 or not all(map(math.isfinite, values)) \
                or any(low >= high for low, high in zip(values, values[1:])):
            raise StudyError(f"{where} index_{place} {list(values)} is not an increasing row of 2 or more values")
        found.append((variable, values))
    return tuple(found)


def read_tables(library, cell, path):
    """Table of every quantity of the cell in one Liberty file."""
    found = []
    for quantity in QUANTITIES:
        where = f"Liberty file {path} {quantity.name}"
        timing = timing_of(library, cell, quantity, f"Liberty file {path}")
        found.append(Table(quantity, where, library, timing, table_axes(library, timing, quantity, where)))
    return found


def interpolate(table, values):
    """Multilinear value of the table at {variable: value} (ns)."""
    try:
        value = table_value(table.library, table.timing, table.quantity.table, table.where, values)
    except (VerilogError, ValueError) as error:
        raise StudyError(str(error)) from None
    if not finite(value):
        raise StudyError(f"{table.where} gives {value!r} at {values}")
    return value


def checks_of(tables):
    """Every quantity at every midpoint of its own table."""
    found = []
    for current in tables:
        variables = [variable for variable, _ in current.axes]
        for along, values in midpoints([values for _, values in current.axes]):
            where = dict(zip(variables, values))
            point = Point(where[GATE_SLEW], where.get(DATA_SLEW, grid.NOMINAL_SLEW), where[LOAD])
            found.append(Check(current.quantity, point, "centre" if along is None else variables[along],
                               interpolate(current, where)))
    return found


# -----------------------------------------------------------------------------
# Sessions
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Checks and sessions of one corner."""
    corner:   corners.Corner
    liberty:  Path
    digest:   str
    checks:   tuple
    sessions: tuple


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def jobs_of(cell, checks):
    """One search job per family and point, with the searches of every quantity there."""
    grouped = {}
    for check in checks:
        grouped.setdefault((check.quantity.family, check.point), []).append(check)
    jobs = {family: [] for family in FAMILIES}
    labels = set()
    for (family, point), group in sorted(grouped.items(), key=lambda entry: (FAMILIES.index(entry[0][0]),
                                                                            entry[0][1])):
        if (family, point.label) in labels:
            raise StudyError(f"two {family} points are both named {point.label}")
        labels.add((family, point.label))
        item = cell.constraints[0] if family == "constraint" else cell.widths[0]
        centres = tuple((name, search_centre(check.quantity, check.interpolated))
                        for check in group for name in check.quantity.searches)
        jobs[family].append(constraint.Job(family=family, item=item, point=point.label, indices=(),
                                           gate_slew=point.gate, data_slew=point.data, load=point.load,
                                           centres=centres))
    return jobs


def portions(items, size=SESSION_POINTS):
    """Items in consecutive runs of at most size, of nearly equal length."""
    items = list(items)
    count = math.ceil(len(items) / size)
    return [items[index * len(items) // count:(index + 1) * len(items) // count] for index in range(count)]


def plan(cell, corner, liberty_dir, netlist):
    """Checks of one corner and its sessions, in a fixed order."""
    path = Path(liberty_dir) / f"sidelatch__{corner.name}.lib"
    checks = checks_of(read_tables(read_library(path), cell, path))
    jobs = jobs_of(cell, checks)

    sessions = []
    for family in FAMILIES:
        if family == "constraint":
            item = cell.constraints[0]
            pins, stem = constraint.latch_pins(cell, item.related, item.output), f"{item.pin}-{item.related}"
        else:
            item = cell.widths[0]
            pins, stem = constraint.latch_pins(cell, item.pin, item.output), f"{item.pin}.width"
        for index, portion in enumerate(portions(jobs[family])):
            group = f"{stem}.{index:02d}"
            sessions.append(constraint.ConstraintSession(
                cell.name, corner.name, group, constraint.deck(cell, corner, netlist, group, pins),
                corner.supply, cell.drive, pins, tuple(portion)))
    return Plan(corner, path, digest(path), tuple(checks), tuple(sessions))


def run_session(session, folder, stop):
    """Finished searches of each point of one session, in one ngspice process."""
    found, records = {}, []
    try:
        with ngspice.Interactive(session.deck, folder, session.cell,
                                 steps=constraint.TRANSIENTS_PER_POINT * len(session.jobs)) as simulator:
            for job in session.jobs:
                if stop.is_set():
                    return None
                names = ", ".join(name for name, _ in job.centres)
                try:
                    found[job.point] = constraint.search_point(session, job, simulator.step)
                except (ngspice.SimulationError, CharacterizationError) as error:
                    raise StudyError(f"{session.corner} {job.point} ({names}): {error}") from error
                records += [{"point": job.point, "search": current.name, "centre": current.centre,
                             "result": current.result, "steps": current.steps,
                             "history": [list(entry) for entry in current.history]}
                            for current in found[job.point]]
    except ngspice.SimulationError as error:
        raise StudyError(f"{session.corner} session {session.group}: {error}") from error
    (Path(folder) / "searches.json").write_text(json.dumps(records, indent=1) + "\n")
    return found


def run_sessions(sessions, folder, jobs, runner=run_session, progress=print):
    """Searches of every session in a thread pool, keyed by (corner, family, point).

    The first failure stops the sessions that have not begun.
    """
    stop = threading.Event()

    def work(session):
        if stop.is_set():
            return None, 0.0
        started = time.monotonic()
        try:
            return runner(session, Path(folder) / session.corner / session.group, stop), \
                time.monotonic() - started
        except BaseException:
            stop.set()
            raise

    outcomes, errors = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, session): index for index, session in enumerate(sessions)}
        for ended, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            session = sessions[index]
            line = f"{STUDY}: {session.corner} {session.group}  {ended}/{len(sessions)} sessions"
            try:
                outcomes[index], seconds = future.result()
            except Exception as error:
                errors[index] = error
                progress(f"{line}  failed", flush=True)
                continue
            progress(f"{line}  stopped" if outcomes[index] is None else f"{line}  {seconds:.1f} s", flush=True)

    if errors:
        first = errors[min(errors)]
        more = len(errors) - 1
        if not isinstance(first, (StudyError, CharacterizationError, ngspice.SimulationError, OSError)):
            raise first
        suffix = f" ({more} more session{'s' if more > 1 else ''} failed)" if more else ""
        raise StudyError(f"{first}{suffix}") from first

    found = {}
    for index, session in enumerate(sessions):
        if outcomes.get(index) is None:
            raise StudyError(f"{session.corner} session {session.group} did not run")
        for job in session.jobs:
            if job.point not in outcomes[index]:
                raise StudyError(f"{session.corner} {job.point}: session {session.group} gave no searches")
            found[(session.corner, job.family, job.point)] = outcomes[index][job.point]
    return found


# -----------------------------------------------------------------------------
# Comparison (ps)
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    corner:       str
    quantity:     str
    point:        Point
    simulated:    float
    interpolated: float

    @property
    def difference(self):
        return round(self.simulated - self.interpolated, DIFFERENCE_DIGITS)

    @property
    def bound(self):
        return bound(self.quantity, self.simulated)

    @property
    def sense(self):
        return sense(self.difference, self.bound)

    @property
    def pending(self):
        return (f"release:interpolation:{self.corner}:{self.quantity}@{self.point.label}  "
                f"optimistic by {self.difference:.1f} ps, bound {self.bound:.1f} ps")


def compare(corner, checks, found):
    """Simulated against interpolated value of every check of one corner."""
    comparisons = []
    for check in checks:
        where = f"{corner} {check.point.label} {check.quantity.name}"
        key = (corner, check.quantity.family, check.point.label)
        if key not in found:
            raise StudyError(f"{where}: the point has no simulated result")
        simulated = simulated_value(check.quantity, found[key], where)
        comparisons.append(Comparison(corner, check.quantity.name, check.point, simulated * PICOSECONDS,
                                      check.interpolated * PICOSECONDS))
    return comparisons


def extremes(comparisons):
    """Largest safe and largest optimistic comparison, None where there is none.

    Equal differences are settled by the point, so the order of the input does not matter.
    """
    safe = [item for item in comparisons if item.difference <= 0]
    optimistic = [item for item in comparisons if item.difference > 0]
    largest_safe = min(safe, key=lambda item: (item.difference, item.point)) if safe else None
    largest_optimistic = min(optimistic, key=lambda item: (-item.difference, item.point)) if optimistic else None
    return largest_safe, largest_optimistic


def misses(comparisons):
    """Misses in the order of the quantities, then of their points."""
    found = [item for item in comparisons if item.sense == "miss"]
    return sorted(found, key=lambda item: (QUANTITIES.index(BY_NAME[item.quantity]), item.point))


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def netlist_of(netlists, cell):
    path = Path(netlists) / f"{cell.name}.spice"
    if not path.is_file():
        raise StudyError(f"netlist {path} not found: run make extracted")
    return path


def run_study(names=None, liberty_dir=LIBERTY_DIR, netlists=NETLISTS, jobs=None, folder=RUN_FOLDER,
              runner=run_session, progress=print):
    started = time.monotonic()
    cell = cells.cell(CELL)
    names = list(corners.corners()) if not names else list(names)
    if len(set(names)) != len(names):
        raise StudyError(f"a corner is named twice in {', '.join(names)}")
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"jobs {jobs!r} is not a whole number of at least 1")
    netlist = netlist_of(netlists, cell)
    netlist_digest = digest(netlist)

    plans = [plan(cell, corners.corner(name), liberty_dir, netlist) for name in names]
    for current in plans:
        stale = Path(folder) / current.corner.name
        if stale.is_dir():
            shutil.rmtree(stale)
    found = run_sessions([session for current in plans for session in current.sessions], folder, jobs,
                         runner, progress)
    return {"cell": cell, "netlist": netlist, "digest": netlist_digest, "plans": plans, "jobs": jobs,
            "comparisons": {current.corner.name: compare(current.corner.name, current.checks, found)
                            for current in plans},
            "seconds": time.monotonic() - started}


def counts(current, family):
    """Edge midpoints and centres of one family, each point counted once."""
    points = {(check.point, check.along) for check in current.checks if check.quantity.family == family}
    centres = sum(along == "centre" for _, along in points)
    return len(points) - centres, centres


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def picoseconds(value):
    return number(value, 1)


def located(item):
    if item is None:
        return "none", ""
    return picoseconds(item.difference), item.point.label


SUMMARY_HEADER = ["quantity", "points", "largest safe (ps)", "at", "largest optimistic (ps)", "at", "misses"]
POINT_HEADER   = ["quantity", "GATE slew (ps)", "D slew (ps)", "load (fF)", "simulated (ps)",
                  "interpolated (ps)", "difference (ps)", "sense"]
MISS_HEADER    = ["corner", "quantity", "point", "simulated (ps)", "interpolated (ps)", "difference (ps)",
                  "bound (ps)"]


def summary_rows(comparisons):
    rows = []
    for quantity in QUANTITIES:
        chosen = [item for item in comparisons if item.quantity == quantity.name]
        safe, optimistic = extremes(chosen)
        rows.append([quantity.name, str(len(chosen)), *located(safe), *located(optimistic),
                     str(len(misses(chosen)))])
    return rows


def point_rows(comparisons):
    ordered = sorted(comparisons, key=lambda item: (QUANTITIES.index(BY_NAME[item.quantity]), item.point))
    return [[item.quantity, number(item.point.gate * PICOSECONDS, 1), number(item.point.data * PICOSECONDS, 1),
             number(item.point.load * FEMTOFARADS, 3), picoseconds(item.simulated),
             picoseconds(item.interpolated), picoseconds(item.difference), item.sense] for item in ordered]


def miss_rows(outcome):
    return [[item.corner, item.quantity, item.point.label, picoseconds(item.simulated),
             picoseconds(item.interpolated), picoseconds(item.difference), picoseconds(item.bound)]
            for items in outcome["comparisons"].values() for item in misses(items)]


def pending_rows(outcome):
    return [item.pending for items in outcome["comparisons"].values() for item in misses(items)]


def corner_text(corner):
    return f"{corner.process}, {corner.supply:.2f} V, {corner.temperature:g} C"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def count_text(current):
    edges, centres = counts(current, "constraint")
    width_edges, width_centres = counts(current, "width")
    compared = len(current.checks)
    return (f"{edges + centres} setup and hold points ({edges} edge midpoints, {centres} centres), "
            f"{width_edges + width_centres} width points ({width_edges} edge midpoints, {width_centres} centres), "
            f"{compared} comparisons")


def summary(outcome, commit):
    lines = []
    for current in outcome["plans"]:
        name = current.corner.name
        lines += [f"{name}: {count_text(current)}"]
        lines += table(SUMMARY_HEADER, summary_rows(outcome["comparisons"][name]))
    lines += [f"command   {COMMAND}",
              f"commit    {commit}",
              f"netlist   {relative(outcome['netlist'])}, sha256 {outcome['digest']}",
              f"run time  {outcome['seconds']:.1f} s", ""]
    pending = pending_rows(outcome)
    lines += [f"{len(pending)} misses" + (", pending rows:" if pending else "")] + pending
    return "\n".join(lines)


def report(outcome, commit):
    cell = outcome["cell"]
    item, width = cell.constraints[0], cell.widths[0]
    lines = banner(f"{STUDY}.rst", f"simulated {cell.name} constraints between grid points")
    lines += ["Constraint Interpolation Study", "==============================", ""]

    lines += section(1, "Design")
    lines += paragraph(
        f"Static timing takes the setup, hold and pulse width of {cell.name} from Liberty tables by "
        "interpolating linearly along each axis between grid points. This study simulates each of these "
        "constraints between the grid points and compares the result with the interpolated value of the table. "
        f"The setup_{item.edge} and hold_{item.edge} tables of {item.pin} against {item.related} have the "
        f"{item.related} slew, the {item.pin} slew and the load on {item.output} as axes, and the "
        f"min_pulse_width table of {width.pin} has the {width.pin} slew and the load on {width.output}. "
        "The axes are read from the Liberty file of each corner.")
    lines += paragraph(
        "A table is simulated at the midpoint of every cell edge along each axis, with the other axes on grid "
        "values, and at the centre of every cell, where every axis is halved at once. A midpoint is the "
        "arithmetic mean of the two axis values. Edge midpoints are taken as well as centres because errors "
        f"of opposite sense along two axes cancel at a centre. The width tables have no {item.pin} axis, and "
        f"their points are simulated with {item.pin} at the nominal slew of "
        f"{number(grid.NOMINAL_SLEW * PICOSECONDS, 1)} ps.")
    lines += paragraph(
        "Each point is searched with the stimulus, search code and pass criteria of the characteriser "
        "(sidelatch.characterize.constraint), bracketed around the interpolated value and bisected to "
        f"{number(grid.RESOLUTION * PICOSECONDS, 1)} ps. Setup passes by setup_passes, where Q crosses 50% "
        f"within {constraint.SETUP_FACTOR:g} times the long-offset D-to-Q delay and ends within "
        f"{constraint.FINAL_SHARE:.0%} of supply of the new rail. "
        f"Hold passes by hold_passes, where Q stays within {constraint.FINAL_SHARE:.0%} of supply of its old "
        f"rail. The simulated hold is the smallest passing offset plus the hold margin of "
        f"{picoseconds(constraint.HOLD_MARGIN * PICOSECONDS)} ps (hold_value), as the characteriser writes it. "
        "A high width passes by high_passes, where the pulse stores its value, and a low width by low_passes, "
        f"where Q follows the new {item.pin} no sooner than {picoseconds(constraint.LOW_MARGIN * PICOSECONDS)} ps "
        f"before the {width.pin}-to-Q delay of a long low pulse. A width passes when it passes storing 1 and "
        "storing 0, as in the width table.")
    lines += paragraph(
        "The difference is the simulated value less the interpolated value. A positive difference is "
        "optimistic, because the Liberty then accepts a case that the cell fails, and zero or a negative "
        "difference is safe. An optimistic difference beyond the bound of its quantity is a miss. The "
        "searches step from the interpolated value, so every difference is a whole number of picoseconds, "
        f"and the limit itself lies less than {number(grid.RESOLUTION * PICOSECONDS, 1)} ps below the "
        "simulated value. The quantities and their bounds are listed below.")
    lines += table(["quantity", "Liberty table", "simulated value", "bound on the optimistic side"], [
        ["setup_rise", f"setup_{item.edge} rise_constraint ({item.pin} rising)", "setup search result",
         f"{number(LEAST_BOUND, 1)} ps or {SHARE_BOUND:.0%}, the larger"],
        ["setup_fall", f"setup_{item.edge} fall_constraint ({item.pin} falling)", "setup search result",
         f"{number(LEAST_BOUND, 1)} ps or {SHARE_BOUND:.0%}, the larger"],
        ["hold_rise", f"hold_{item.edge} rise_constraint ({item.pin} rising)", "hold search result plus margin",
         f"{number(HOLD_BOUND, 1)} ps"],
        ["hold_fall", f"hold_{item.edge} fall_constraint ({item.pin} falling)", "hold search result plus margin",
         f"{number(HOLD_BOUND, 1)} ps"],
        ["width_high", "min_pulse_width rise_constraint (least high width)", "width search result",
         f"{number(LEAST_BOUND, 1)} ps or {SHARE_BOUND:.0%}, the larger"],
        ["width_low", "min_pulse_width fall_constraint (least low width)", "width search result",
         f"{number(LEAST_BOUND, 1)} ps or {SHARE_BOUND:.0%}, the larger"],
    ])
    lines += paragraph(
        f"The points of a corner are run in sessions of up to {SESSION_POINTS} points, one ngspice process "
        "each, in a thread pool. A failed search, an ngspice error or a missing table stops the study.")

    lines += section(2, "Run")
    lines += paragraph("Every figure in this file comes from the run identified below.")
    rows = [["generated by", f"``{COMMAND}``"], ["source revision", commit]]
    rows += [["corner", f"{current.corner.name} ({corner_text(current.corner)}), combined sky130 models"]
             for current in outcome["plans"]]
    rows += [["netlist", f"{relative(outcome['netlist'])} (sha256 prefix {outcome['digest']})"]]
    rows += [["Liberty", f"{relative(current.liberty)} (sha256 prefix {current.digest})"]
             for current in outcome["plans"]]
    for current in outcome["plans"]:
        edges, centres = counts(current, "constraint")
        width_edges, width_centres = counts(current, "width")
        name = current.corner.name
        rows += [[f"setup and hold points at {name}", f"{edges + centres} ({edges} edge midpoints, {centres} centres)"],
                 [f"width points at {name}", f"{width_edges + width_centres} ({width_edges} edge midpoints, "
                                             f"{width_centres} centres)"],
                 [f"comparisons at {name}", f"{len(current.checks)}"]]
    rows += [["run time", f"{outcome['seconds']:.0f} s with {outcome['jobs']} parallel sessions"]]
    lines += table(["item", "value"], rows)

    number_of = 3
    for current in outcome["plans"]:
        name = current.corner.name
        lines += section(number_of, f"Summary at {name}")
        lines += paragraph(f"The largest difference on each side and the count of misses at {name} are "
                           "listed below for each quantity, with the point of each difference.")
        lines += table(SUMMARY_HEADER, summary_rows(outcome["comparisons"][name]))
        number_of += 1

    lines += section(number_of, "Misses")
    found = miss_rows(outcome)
    if found:
        lines += paragraph(f"The {len(found)} checks below are optimistic beyond their bounds.")
        lines += table(MISS_HEADER, found)
        lines += paragraph("The same misses are written below as rows of the pending list.")
        lines += ["::", ""] + [f"    {row}" for row in pending_rows(outcome)] + [""]
    else:
        lines += paragraph("No point is optimistic beyond its bound.")
    number_of += 1

    for current in outcome["plans"]:
        name = current.corner.name
        lines += section(number_of, f"Points at {name}")
        lines += paragraph(f"Every simulated point at {name} is listed below.")
        lines += table(POINT_HEADER, point_rows(outcome["comparisons"][name]))
        number_of += 1
    return "\n".join(lines)


def main(arguments=None):
    parser = Parser(prog=COMMAND, description=f"Simulated {CELL} constraints between Liberty grid points")
    parser.add_argument("-o", "--output", type=Path, help=f"write the report (usually {DEFAULT_DOC.relative_to(ROOT)})")
    parser.add_argument("--corner", action="append", metavar="NAME", help="corner (default: every corner)")
    parser.add_argument("--liberty-dir", type=Path, default=LIBERTY_DIR, help="folder of the Liberty files")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of extracted netlists")
    parser.add_argument("--jobs", type=int, metavar="N", help="parallel sessions (default: usable cores)")
    options = parser.parse_args(arguments)

    commit = commit_name()
    try:
        outcome = run_study(options.corner, options.liberty_dir, options.netlists, options.jobs)
    except (StudyError, CharacterizationError, ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"{STUDY}: {error}", file=sys.stderr)
        return 1
    print(summary(outcome, commit))

    if options.output:
        write_report(options.output, report(outcome, commit))
        print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
