# =============================================================================
# run.py    parallel sessions and result files of the characteriser
# =============================================================================

import json
import math
import os
import re
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from sidelatch import corners as corner_table
from sidelatch import files, ngspice
from sidelatch.characterize import cells as descriptions
from sidelatch.characterize import constraint, grid, leakage, transient
from sidelatch.characterize.cells import table_loads
from sidelatch.characterize.session import CharacterizationError, Session

ROOT     = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "extracted"
OUT      = ROOT / "build" / "characterize"

FRAGMENT_KEYS = ("arcs", "hidden", "capacitance", "leakage", "constraint_points", "width_points")
ARC_TABLES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
HIDDEN_TABLES = ("rise_energy", "fall_energy")
SLEW_TABLES   = ("rise_transition", "fall_transition")
LIMIT_DIGITS  = 6
EDGES         = ("rise", "fall")
WIDTH_KINDS   = ("high", "low")
RULE_KEYS     = ("output", "pin", "width", "corner", "limit", "most")

# Failures of a session or its tables, as opposed to faults of the program.
FAILURES = (ngspice.SimulationError, CharacterizationError, ValueError, KeyError, OSError)


@dataclass(frozen=True)
class Job:
    cell:    descriptions.Cell
    corner:  corner_table.Corner
    netlist: Path
    session: Session
    tables:  object
    folder:  Path
    labels:  dict
    rule:    bool = False

    @property
    def group(self):
        return self.session.group

    @property
    def name(self):
        return f"{self.cell.name} {self.corner.name} {self.group}"


@dataclass(frozen=True)
class Outcome:
    job:      Job
    fragment: dict
    seconds:  float
    error:    BaseException = None


# -----------------------------------------------------------------------------
# Sessions of each cell and corner
# -----------------------------------------------------------------------------

def transient_pins(cell):
    """Inputs that an arc, a hidden entry or a capacitance names, in input order."""
    named = {arc.related for arc in cell.arcs} | {entry.pin for entry in cell.hidden} | set(cell.capacitance)
    strangers = sorted(named - set(cell.inputs))
    if strangers:
        raise CharacterizationError(f"{cell.name}: {', '.join(strangers)} named by arcs or capacitance "
                                    "is not an input")
    return [pin for pin in cell.inputs if pin in named]


def netlist_of(cell, netlists):
    path = Path(netlists) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharacterizationError(f"{cell.name}: netlist {path} not found: "
                                    f"run make build/extracted/{cell.name}.spice")
    return path


def constraint_groups(cell):
    """Names of the constraint sessions of a cell, known before their loads."""
    return constraint.group_names(cell)


def group_names(cell):
    return transient_pins(cell) + constraint_groups(cell) + [leakage.GROUP]


def waits_for_loads(cell, group):
    """Whether a group of the cell takes its table loads from the cell's load rule."""
    return cell.load_rule is not None and group != leakage.GROUP


def group_calls(cell, corner, netlist, chosen=None):
    """(group, session maker, tables maker) of the chosen sessions of one cell and corner.

    A constraint session runs its own search and gives its fragment, so it has no tables maker.
    """
    chosen = group_names(cell) if chosen is None else chosen
    calls = []
    for pin in transient_pins(cell):
        if pin in chosen:
            calls.append((pin,
                          lambda pin=pin: transient.session(cell, corner, netlist, pin),
                          lambda values, pin=pin: transient.tables(cell, corner, values, pin)))
    wanted = [group for group in constraint_groups(cell) if group in chosen]
    if wanted:
        try:
            found = constraint.sessions(cell, corner, netlist, table_loads(cell), committed_of(cell, corner))
        except FAILURES as error:
            raise CharacterizationError(f"{cell.name} {corner.name} constraints: {message_of(error)}") from error
        names = [item.group for item in found]
        if names != constraint_groups(cell):
            raise CharacterizationError(f"{cell.name} {corner.name}: constraint sessions {names}, "
                                        f"expected {constraint_groups(cell)}")
        calls += [(item.group, lambda item=item: item, None) for item in found if item.group in wanted]
    if leakage.GROUP in chosen:
        calls.append((leakage.GROUP,
                      lambda: leakage.session(cell, corner, netlist),
                      lambda values: leakage.tables(cell, corner, values)))
    return calls


def committed_of(cell, corner):
    """Committed tables that the searches of the cell start from."""
    return constraint.committed(cell, corner)


def make_job(cell, corner, netlist, group, make_session, make_tables, out, rule=False):
    try:
        session = make_session()
    except FAILURES as error:
        raise CharacterizationError(f"{cell.name} {corner.name} {group}: {message_of(error)}") from error
    if (session.cell, session.corner, session.group) != (cell.name, corner.name, group):
        raise CharacterizationError(
            f"{cell.name} {corner.name} {group}: the session is named "
            f"{session.cell} {session.corner} {session.group}")
    labels = leakage.point_labels(cell) if group == leakage.GROUP else {}
    folder = Path(out) / corner.name / cell.name / group
    return Job(cell, corner, netlist, session, make_tables, folder, labels, rule)


def plan(cells, corners, netlists, out, loaded=None):
    """Sessions by corner, cell and group, built before any of them is run.

    loaded picks the groups: True those that wait for a load rule, False the others, None all.
    """
    netlist = {cell.name: netlist_of(cell, netlists) for cell in cells}
    jobs = []
    for corner in corners:
        for cell in cells:
            chosen = [group for group in group_names(cell)
                      if loaded is None or waits_for_loads(cell, group) == loaded]
            for group, make_session, make_tables in group_calls(cell, corner, netlist[cell.name], chosen):
                jobs.append(make_job(cell, corner, netlist[cell.name], group, make_session, make_tables, out))
    return jobs


def rule_jobs(cells, netlists, out):
    """The load-rule session of each cell that has one, at the typical corner."""
    typical = corner_table.corner(corner_table.TYPICAL)
    jobs = []
    for cell in cells:
        if cell.load_rule is None:
            continue
        netlist = netlist_of(cell, netlists)
        try:
            session = constraint.rule_session(cell, typical, netlist, committed_of(cell, typical))
        except FAILURES as error:
            raise CharacterizationError(f"{cell.name} {typical.name} load rule: {message_of(error)}") from error
        jobs.append(make_job(cell, typical, netlist, session.group, lambda session=session: session, None, out,
                             rule=True))
    return jobs


# -----------------------------------------------------------------------------
# Messages
# -----------------------------------------------------------------------------

def message_of(error):
    if isinstance(error, KeyError) and error.args:
        return str(error.args[0])
    return str(error)


def failure(job, error):
    """Error naming the cell, corner and group, and the state of a leakage point."""
    text = message_of(error)
    notes = [f"{point} is state {label}" for point, label in job.labels.items()
             if re.search(rf"(?<![\w.]){re.escape(point)}(?![\w.])", text) and label not in text]
    suffix = f" ({'; '.join(notes)})" if notes else ""
    named = CharacterizationError(f"{job.name}: {text}{suffix}")
    named.__cause__ = error
    return named


def progress(job, ended, total, seconds, failed=False):
    line = f"characterize: {job.name}  {ended}/{total} sessions  {seconds:.1f} s"
    print(line + ("  failed" if failed else ""), flush=True)


# -----------------------------------------------------------------------------
# Result of one cell and corner
# -----------------------------------------------------------------------------

def check_table(where, table, rows, columns=None):
    shape = f"{rows} values" if columns is None else f"{rows} rows of {columns}"
    lines = table if columns is not None else [table]
    if not isinstance(table, list) or len(table) != rows:
        raise CharacterizationError(f"{where} is not a table of {shape}")
    for line in lines:
        if columns is not None and (not isinstance(line, list) or len(line) != columns):
            raise CharacterizationError(f"{where} is not a table of {shape}")
        for value in line:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharacterizationError(f"{where} holds {value!r}, not a finite number")


def ordered(cell, what, entries, items, fields):
    """Entries in the order of the description, each once."""
    wanted = [tuple(getattr(item, name) for name in fields) for item in items]
    found = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise CharacterizationError(f"{what} {entry!r} is not a mapping")
        key = tuple(entry.get(name) for name in fields)
        if key not in wanted:
            raise CharacterizationError(f"{what} {key} is not in the description")
        if key in found:
            raise CharacterizationError(f"{what} {key} is given twice")
        found[key] = entry
    missing = [key for key in wanted if key not in found]
    if missing:
        raise CharacterizationError(f"{what} {missing[0]} has no result")
    return [found[key] for key in wanted]


ARC_KEY    = ("related", "output", "timing_type", "sense", "when")
HIDDEN_KEY = ("pin", "when")


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# -----------------------------------------------------------------------------
# Output limits
# -----------------------------------------------------------------------------

def round_down(value, digits=LIMIT_DIGITS):
    """Positive value cut down to its leading digits."""
    # Round to 12 digits first, so that float noise of a crossing on a round load
    # (0.08399999999999999 for 0.084) does not take off a whole last digit.
    exact = Decimal(repr(value))
    exact = exact.quantize(Decimal(1).scaleb(exact.adjusted() - 11))
    return float(exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), rounding=ROUND_FLOOR))


def crossing(loads, values, limit):
    """Load at which the row, linear between loads, first rises above limit; None if it stays within."""
    for index in range(1, len(loads)):
        before, after = values[index - 1], values[index]
        if after > limit:
            share = (limit - before) / (after - before)
            return loads[index - 1] + share * (loads[index] - loads[index - 1])
    return None


def max_capacitance(arcs, loads, limit, pin):
    """Largest load at which every transition of the output stays within limit (pF)."""
    found = loads[-1]
    for arc in arcs:
        if arc["output"] != pin:
            continue
        for name in SLEW_TABLES:
            for row, values in enumerate(arc[name]):
                if values[0] > limit:
                    raise CharacterizationError(
                        f"output {pin}: {arc['related']}-{pin} {name} at slew {grid.SLEWS[row]:g} ns is "
                        f"{values[0]:g} ns at the first load {loads[0]:g} pF, over max_transition {limit:g} ns")
                load = crossing(loads, values, limit)
                if load is not None:
                    found = min(found, load)
    found = round_down(found)
    if found <= loads[0]:
        raise CharacterizationError(f"output {pin}: transitions reach max_transition {limit:g} ns at "
                                    f"{found:g} pF, not above the first load {loads[0]:g} pF")
    return found


def finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterizationError(f"{where} holds {value!r}, not a finite number")
    return value


def index_of(where, entry, key, count):
    found = entry.get(key)
    if isinstance(found, bool) or not isinstance(found, int) or not 0 <= found < count:
        raise CharacterizationError(f"{where}: {key} is {found!r}, not an index below {count}")
    return found


def constraint_tables(cell, points):
    """Setup and hold tables [related slew][constrained slew][load] of each rise and fall data edge,
    each on the axes of its kind."""
    wanted = {(item.pin, item.related, item.output, f"{kind}_{item.edge}")
              for item in cell.constraints for kind in grid.CONSTRAINT_KINDS}
    found = {}
    for entry in points:
        if not isinstance(entry, dict):
            raise CharacterizationError(f"constraint point {entry!r} is not a mapping")
        name = tuple(entry.get(key) for key in ("pin", "related", "output", "kind"))
        where = f"constraint {' '.join(map(str, name))} {entry.get('edge')}"
        if name not in wanted:
            raise CharacterizationError(f"{where} is not in the description")
        if entry.get("edge") not in EDGES:
            raise CharacterizationError(f"{where}: edge {entry.get('edge')!r}")
        shape = grid.table_shape(name[3].partition("_")[0])
        at = tuple(index_of(where, entry, key, count) for key, count in zip("gdl", shape))
        key = (name, entry["edge"], at)
        if key in found:
            raise CharacterizationError(f"{where} at g{at[0]}.d{at[1]}.l{at[2]} is given twice")
        found[key] = finite(f"{where} at g{at[0]}.d{at[1]}.l{at[2]}", entry.get("value"))
    tables = []
    for item in cell.constraints:
        for kind in grid.CONSTRAINT_KINDS:
            name = (item.pin, item.related, item.output, f"{kind}_{item.edge}")
            entry = {"pin": item.pin, "related": item.related, "output": item.output, "timing_type": name[3]}
            related, constrained, loads = grid.table_shape(kind)
            for edge in EDGES:
                table = []
                for g in range(related):
                    table.append([])
                    for d in range(constrained):
                        row = []
                        for l in range(loads):
                            if (name, edge, (g, d, l)) not in found:
                                raise CharacterizationError(f"constraint {' '.join(name)} {edge} has no value "
                                                            f"at g{g}.d{d}.l{l}")
                            row.append(found[(name, edge, (g, d, l))])
                        table[-1].append(row)
                entry[edge] = table
            tables.append(entry)
    return tables


def width_tables(cell, points):
    """High and low width tables [related slew][load], each the least width that stores both values."""
    slews, loads = grid.table_shape("width")
    wanted = {(item.pin, item.output) for item in cell.widths}
    found = {}
    for entry in points:
        if not isinstance(entry, dict):
            raise CharacterizationError(f"width point {entry!r} is not a mapping")
        name = (entry.get("pin"), entry.get("output"))
        where = f"width {entry.get('kind')} of {name[0]}"
        if name not in wanted:
            raise CharacterizationError(f"{where} is not in the description")
        if entry.get("kind") not in WIDTH_KINDS:
            raise CharacterizationError(f"{where}: kind unknown")
        at = (index_of(where, entry, "g", slews), index_of(where, entry, "l", loads))
        key = (name, entry["kind"], at)
        if key in found:
            raise CharacterizationError(f"{where} at g{at[0]}.l{at[1]} is given twice")
        value = finite(f"{where} at g{at[0]}.l{at[1]}", entry.get("value"))
        if value <= 0:
            raise CharacterizationError(f"{where} at g{at[0]}.l{at[1]} is {value:g} ns, not above zero")
        found[key] = value
    tables = []
    for pin, output in [(item.pin, item.output) for item in cell.widths]:
        entry = {"pin": pin, "output": output}
        for kind in WIDTH_KINDS:
            table = []
            for g in range(slews):
                row = []
                for l in range(loads):
                    if ((pin, output), kind, (g, l)) not in found:
                        raise CharacterizationError(f"width {kind} of {pin} has no value at g{g}.l{l}")
                    row.append(found[((pin, output), kind, (g, l))])
                table.append(row)
            entry[kind] = table
        tables.append(entry)
    return tables


def rule_result(cell, rule):
    """The load rule of the cell, as its session found it."""
    if cell.load_rule is None:
        if rule is not None:
            raise CharacterizationError("a load rule is given for a cell that has none")
        return None
    if not isinstance(rule, dict):
        raise CharacterizationError(f"the load rule of {cell.load_rule.output} has no result")
    missing = [key for key in RULE_KEYS if key not in rule]
    if missing:
        raise CharacterizationError(f"the load rule gives no {missing[0]}")
    described = (cell.load_rule.output, cell.load_rule.pin, cell.load_rule.width)
    if (rule["output"], rule["pin"], rule["width"]) != described:
        raise CharacterizationError(f"the load rule is of {rule['output']} {rule['pin']} {rule['width']!r}, "
                                    f"described as {' '.join(map(str, described))}")
    if rule["corner"] != corner_table.TYPICAL or rule["most"] != grid.rule_most(cell.drive):
        raise CharacterizationError(f"the load rule was found at {rule['corner']} up to {rule['most']!r} pF, "
                                    f"not at {corner_table.TYPICAL} up to {grid.rule_most(cell.drive):g} pF")
    limit = finite("the load rule limit", rule["limit"])
    if not grid.LEAST_LOAD < limit <= rule["most"]:
        raise CharacterizationError(f"the load rule limit {limit:g} pF is not above {grid.LEAST_LOAD:g} pF "
                                    f"and at most {rule['most']:g} pF")
    if tuple(table_loads(cell)) != grid.loads(cell.drive, limit):
        raise CharacterizationError(f"the table loads {list(table_loads(cell))} do not end at the rule limit {limit:g} pF")
    return {key: rule[key] for key in RULE_KEYS}


def merge(cell, corner, netlist, outcomes, rule=None):
    """Result of one cell and corner from the fragments of its groups, and the load rule of the cell."""
    loads = list(table_loads(cell))
    slews = list(grid.SLEWS)
    merged = {"arcs": [], "hidden": [], "capacitance": {}, "leakage": None,
              "constraint_points": [], "width_points": []}
    for outcome in outcomes:
        fragment = outcome.fragment
        if not isinstance(fragment, dict):
            raise CharacterizationError(f"tables of group {outcome.job.group} gave no mapping")
        for key, value in fragment.items():
            if key not in FRAGMENT_KEYS:
                raise CharacterizationError(f"tables of group {outcome.job.group} gave key {key!r}")
            if key in ("arcs", "hidden", "constraint_points", "width_points"):
                if not isinstance(value, list):
                    raise CharacterizationError(f"{key} of group {outcome.job.group} is not a list")
                merged[key] += value
            elif key == "capacitance":
                twice = sorted(set(value) & set(merged["capacitance"]))
                if twice:
                    raise CharacterizationError(f"capacitance of {twice[0]} is given twice")
                merged["capacitance"].update(value)
            elif merged["leakage"] is not None:
                raise CharacterizationError("leakage is given twice")
            else:
                merged["leakage"] = list(value)

    arcs = ordered(cell, "arc", merged["arcs"], cell.arcs, ARC_KEY)
    for arc in arcs:
        for name in ARC_TABLES:
            check_table(f"arc {arc['related']}-{arc['output']} {name}", arc.get(name),
                        len(slews), len(loads))
    hidden = ordered(cell, "hidden entry", merged["hidden"], cell.hidden, HIDDEN_KEY)
    for entry in hidden:
        for name in HIDDEN_TABLES:
            check_table(f"hidden {entry['pin']} {name}", entry.get(name), len(slews))

    capacitance = merged["capacitance"]
    if set(capacitance) != set(cell.capacitance):
        raise CharacterizationError(f"capacitance given for {sorted(capacitance)}, "
                                    f"described for {sorted(cell.capacitance)}")
    for pin in cell.capacitance:
        values = capacitance[pin] if isinstance(capacitance[pin], dict) else {}
        check_table(f"capacitance {pin}", [values.get("rise"), values.get("fall")], 2)

    states = [state if isinstance(state, dict) else {} for state in merged["leakage"] or []]
    if [state.get("when") for state in states] != [state.when for state in cell.leakage]:
        raise CharacterizationError(f"leakage states {[state.get('when') for state in states]} "
                                    "differ from the description")
    check_table("leakage", [state.get("power") for state in states], len(cell.leakage))

    transition = {pin: slews[-1] for pin in (*cell.inputs, *cell.outputs)}
    capacitance_limit = {pin: max_capacitance(arcs, loads, transition[pin], pin) for pin in cell.outputs}
    # The table loads of a load-rule output end at the rule's limit, which caps max_capacitance.
    rule = rule_result(cell, rule)

    timing = {}
    if rule is not None:
        timing["load_rule"] = rule
    if cell.constraints:
        timing["constraint_axes"] = {kind: dict(zip(("related_slews", "constrained_slews", "loads"),
                                                    map(list, grid.table_axes(kind, loads))))
                                     for kind in grid.CONSTRAINT_KINDS}
    if cell.widths:
        timing["width_axes"] = dict(zip(("related_slews", "loads"), map(list, grid.table_axes("width", loads))))
    for key, described in (("constraint_points", cell.constraints), ("width_points", cell.widths)):
        if merged[key] and not described:
            raise CharacterizationError(f"{key.replace('_', ' ')} are given for a cell that has none")
    if cell.constraints:
        timing["constraints"] = constraint_tables(cell, merged["constraint_points"])
    if cell.widths:
        timing["widths"] = width_tables(cell, merged["width_points"])

    return {
        "cell":            cell.name,
        "corner":          corner.name,
        "process":         corner.process,
        "vdd":             corner.supply,
        "temperature":     corner.temperature,
        "netlist":         display(netlist),
        "slews":           slews,
        "loads":           loads,
        "arcs":            arcs,
        "hidden":          hidden,
        "capacitance":     {pin: capacitance[pin] for pin in cell.capacitance},
        "leakage":         states,
        **timing,
        "max_capacitance": capacitance_limit,
        "max_transition":  transition,
        "sessions":        [{"group": outcome.job.group, "seconds": round(outcome.seconds, 1)}
                            for outcome in outcomes],
    }


def result_text(result):
    """JSON with each row of numbers on one line."""
    text = json.dumps(result, indent=2)
    row = re.compile(r"\[\s*((?:[-\d.eE+]+,\s*)*[-\d.eE+]+)\s*\]")
    return row.sub(lambda match: "[" + ", ".join(part.strip() for part in match.group(1).split(",")) + "]",
                   text) + "\n"


def result_path(out, cell, corner):
    return Path(out) / corner.name / f"{cell.name}.json"


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def run_job(job, stop):
    """One session and its tables; None when the run has stopped before it began."""
    if stop.is_set():
        return None
    started = time.monotonic()
    try:
        session = job.session
        if job.tables is None:
            fragment = session.run(job.folder)
        else:
            values = ngspice.run(session.deck, job.folder, session.cell, session.points, session.intervals)
            fragment = job.tables(values)
    except Exception as error:
        stop.set()
        return Outcome(job, None, time.monotonic() - started, error)
    return Outcome(job, fragment, time.monotonic() - started)


def lookup(items, table, kind):
    found = []
    for item in items:
        try:
            found.append(table(item) if isinstance(item, str) else item)
        except (KeyError, ValueError) as error:
            raise CharacterizationError(message_of(error)) from None
    if not found:
        raise CharacterizationError(f"no {kind} to characterise")
    names = [item.name for item in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CharacterizationError(f"{kind} {', '.join(twice)} is named twice")
    return found


class Runner:
    """Sessions in a thread pool: load rules first, then the groups that wait for them."""

    def __init__(self, cells, corners, netlists, out, jobs):
        self.cells, self.corners, self.netlists, self.out = cells, corners, netlists, out
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.stop = threading.Event()
        self.pending, self.order = set(), {}
        self.groups = {(cell.name, corner.name): group_names(cell) for corner in corners for cell in cells}
        self.total = sum(map(len, self.groups.values())) + sum(cell.load_rule is not None for cell in cells)
        self.finished = {pair: [] for pair in self.groups}
        self.described = {cell.name: cell for cell in cells}
        self.rules = {}
        self.written, self.errors, self.ended = [], [], 0

    def submit(self, jobs):
        for job in jobs:
            future = self.pool.submit(run_job, job, self.stop)
            self.order[future] = len(self.order)
            self.pending.add(future)

    def start(self):
        self.submit(rule_jobs(self.cells, self.netlists, self.out)
                    + plan(self.cells, self.corners, self.netlists, self.out, loaded=False))

    def ruled(self, outcome):
        """Table loads of a cell from its load rule, and its sessions that waited for them."""
        cell = outcome.job.cell
        rule = outcome.fragment.get("load_rule") if isinstance(outcome.fragment, dict) else None
        if set(outcome.fragment or {}) != {"load_rule"} or not isinstance(rule, dict):
            raise CharacterizationError(f"{cell.name} load rule: the session gave no load_rule alone")
        try:
            loads = grid.loads(cell.drive, rule.get("limit"))
        except grid.GridError as error:
            raise CharacterizationError(f"{cell.name} load rule: {error}") from None
        self.rules[cell.name] = rule
        self.described[cell.name] = replace(cell, table_loads=loads)
        self.submit(plan([self.described[cell.name]], self.corners, self.netlists, self.out, loaded=True))

    def ended_job(self, outcome):
        job = outcome.job
        self.ended += 1
        progress(job, self.ended, self.total, outcome.seconds, failed=outcome.error is not None)
        if outcome.error is not None:
            failed = outcome.error
            self.errors.append(failure(job, failed) if isinstance(failed, FAILURES) else failed)
            return
        if job.rule:
            # After a failure the stop flag keeps the planned sessions from running.
            self.ruled(outcome)
            return

        # merge once every group of the cell and corner has ended
        pair = (job.cell.name, job.corner.name)
        self.finished[pair].append(outcome)
        if len(self.finished[pair]) < len(self.groups[pair]) or self.errors:
            return
        order = self.groups[pair]
        outcomes = sorted(self.finished[pair], key=lambda item: order.index(item.job.group))
        cell = self.described[job.cell.name]
        try:
            result = merge(cell, job.corner, job.netlist, outcomes, self.rules.get(cell.name))
        except CharacterizationError as error:
            raise CharacterizationError(f"{cell.name} {job.corner.name} result: {error}") from error
        path = result_path(self.out, cell, job.corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        files.write_atomic(path, result_text(result))
        self.written.append(path)

    def run(self):
        with self.pool:
            try:
                self.start()
                while self.pending:
                    done, self.pending = wait(self.pending, return_when=FIRST_COMPLETED)
                    # in the order of submission, which is the order of ending on one worker
                    for future in sorted(done, key=self.order.get):
                        outcome = future.result()
                        if outcome is None:
                            continue
                        try:
                            self.ended_job(outcome)
                        except CharacterizationError as error:
                            self.stop.set()
                            self.errors.append(error)
            except BaseException:
                self.stop.set()
                raise
        return self.written


def characterize(cells, corners, netlists, out, jobs=None):
    """Run every session of the cells at the corners and write out/CORNER/CELL.json."""
    cells = lookup(cells, descriptions.cell, "cell")
    corners = lookup(corners, corner_table.corner, "corner")
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise CharacterizationError(f"jobs {jobs!r} is not a whole number of at least 1")
    for cell in cells:
        netlist_of(cell, netlists)

    # Remove earlier results first, so that a failed run leaves none of them behind.
    for cell in cells:
        for corner in corners:
            result_path(out, cell, corner).unlink(missing_ok=True)

    runner = Runner(cells, corners, netlists, out, jobs)
    written = runner.run()
    if runner.errors:
        first = runner.errors[0]
        if not isinstance(first, CharacterizationError):
            raise first
        if len(runner.errors) > 1:
            count = len(runner.errors) - 1
            raise CharacterizationError(f"{first} ({count} more session{'s' if count > 1 else ''} failed)") from first
        raise first
    return written
