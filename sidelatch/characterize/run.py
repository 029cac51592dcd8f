# =============================================================================
# run.py    parallel sessions and result files of the characteriser
# =============================================================================

import json
import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from sidelatch import corners as corner_table
from sidelatch import files, ngspice
from sidelatch.characterize import cells as descriptions
from sidelatch.characterize import grid, leakage, transient
from sidelatch.characterize.session import CharacterizationError, Session

ROOT     = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "extracted"
OUT      = ROOT / "build" / "characterize"

FRAGMENT_KEYS = ("arcs", "hidden", "capacitance", "leakage")
ARC_TABLES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
HIDDEN_TABLES = ("rise_energy", "fall_energy")
SLEW_TABLES   = ("rise_transition", "fall_transition")
LIMIT_DIGITS  = 6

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


def group_calls(cell, corner, netlist):
    """(group, session maker, tables maker) of every session of one cell and corner."""
    calls = []
    for pin in transient_pins(cell):
        calls.append((pin,
                      lambda pin=pin: transient.session(cell, corner, netlist, pin),
                      lambda values, pin=pin: transient.tables(cell, corner, values, pin)))
    calls.append((leakage.GROUP,
                  lambda: leakage.session(cell, corner, netlist),
                  lambda values: leakage.tables(cell, corner, values)))
    return calls


def plan(cells, corners, netlists, out):
    """Every session, by corner, cell and group, built before any is run."""
    netlist = {cell.name: netlist_of(cell, netlists) for cell in cells}
    jobs = []
    for corner in corners:
        for cell in cells:
            for group, make_session, make_tables in group_calls(cell, corner, netlist[cell.name]):
                try:
                    session = make_session()
                except FAILURES as error:
                    raise CharacterizationError(f"{cell.name} {corner.name} {group}: "
                                                f"{message_of(error)}") from error
                if (session.cell, session.corner, session.group) != (cell.name, corner.name, group):
                    raise CharacterizationError(
                        f"{cell.name} {corner.name} {group}: the session is named "
                        f"{session.cell} {session.corner} {session.group}")
                labels = leakage.point_labels(cell) if group == leakage.GROUP else {}
                folder = Path(out) / corner.name / cell.name / group
                jobs.append(Job(cell, corner, netlist[cell.name], session, make_tables, folder, labels))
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


def merge(cell, corner, netlist, outcomes):
    """Result of one cell and corner from the fragments of its groups."""
    loads = list(grid.loads(cell.drive))
    slews = list(grid.SLEWS)
    merged = {"arcs": [], "hidden": [], "capacitance": {}, "leakage": None}
    for outcome in outcomes:
        fragment = outcome.fragment
        if not isinstance(fragment, dict):
            raise CharacterizationError(f"tables of group {outcome.job.group} gave no mapping")
        for key, value in fragment.items():
            if key not in FRAGMENT_KEYS:
                raise CharacterizationError(f"tables of group {outcome.job.group} gave key {key!r}")
            if key in ("arcs", "hidden"):
                merged[key] += list(value)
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


def characterize(cells, corners, netlists, out, jobs=None):
    """Run every session of the cells at the corners and write out/CORNER/CELL.json."""
    cells = lookup(cells, descriptions.cell, "cell")
    corners = lookup(corners, corner_table.corner, "corner")
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise CharacterizationError(f"jobs {jobs!r} is not a whole number of at least 1")

    planned = plan(cells, corners, netlists, out)
    pairs = {}
    for job in planned:
        pairs.setdefault((job.cell.name, job.corner.name), []).append(job)

    # Remove earlier results first, so that a failed run leaves none of them behind.
    for cell in cells:
        for corner in corners:
            result_path(out, cell, corner).unlink(missing_ok=True)

    stop = threading.Event()
    finished = {pair: [] for pair in pairs}
    written, errors, ended = [], [], 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            futures = [pool.submit(run_job, job, stop) for job in planned]
            for future in as_completed(futures):
                outcome = future.result()
                if outcome is None:
                    continue
                ended += 1
                job = outcome.job
                progress(job, ended, len(planned), outcome.seconds, failed=outcome.error is not None)
                if outcome.error is not None:
                    failed = outcome.error
                    errors.append(failure(job, failed) if isinstance(failed, FAILURES) else failed)
                    continue

                # merge once every group of the cell and corner has ended
                pair = (job.cell.name, job.corner.name)
                finished[pair].append(outcome)
                if len(finished[pair]) < len(pairs[pair]) or errors:
                    continue
                order = [item.group for item in pairs[pair]]
                outcomes = sorted(finished[pair], key=lambda item: order.index(item.job.group))
                try:
                    result = merge(job.cell, job.corner, job.netlist, outcomes)
                except CharacterizationError as error:
                    stop.set()
                    errors.append(CharacterizationError(f"{job.cell.name} {job.corner.name} result: {error}"))
                    continue
                path = result_path(out, job.cell, job.corner)
                path.parent.mkdir(parents=True, exist_ok=True)
                files.write_atomic(path, result_text(result))
                written.append(path)
        except BaseException:
            stop.set()
            raise

    if errors:
        first = errors[0]
        if not isinstance(first, CharacterizationError):
            raise first
        if len(errors) > 1:
            more = f"{len(errors) - 1} more session{'s' if len(errors) > 2 else ''}"
            raise CharacterizationError(f"{first} ({more} failed)") from first
        raise first
    return written
