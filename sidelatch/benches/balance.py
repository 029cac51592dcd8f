# =============================================================================
# balance.py    rise and fall delay balance bench of the library
# =============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from sidelatch import cdl
from sidelatch import cells as library
from sidelatch import corners, ngspice
from sidelatch.characterize import cells, grid
from sidelatch.files import write_atomic

ROOT       = Path(__file__).resolve().parents[2]
DECK       = ROOT / "benches" / "balance.sp"
RESULTS    = ROOT / "build" / "characterize"
COMMAND    = "python3 -m sidelatch.benches.balance"

FIGURE = "skew_pct"
LIMIT  = 10.0

# Hold time of each input vector and run time after the last ramp (ns).
SETTLE = 2.0
TAIL   = 4.0

GROUND_PINS = ("VGND", "VNB")
POWER_PINS  = ("VPB", "VPWR")
EDGES       = ("rise", "fall")

DETAIL = re.compile(r"balance (\S+) (\S+) load (\S+) pF rise (\S+) ps fall (\S+) ps skew_pct (\S+)")
MISS   = re.compile(r"balance miss (\S+) (\S+) load (\S+) pF skew_pct (\S+) over (\S+)")
VALUE  = re.compile(rf"{FIGURE} = (\S*)")
FAILED = re.compile(r"^\s*(meas\w*\s.*\bfailed\b|error\b|warning from checkvalid)", re.IGNORECASE)


class BalanceError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Points of the bench
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    """Sources of one output edge of one arc, and the related ramp that starts it."""
    cell:      str
    related:   str
    output:    str
    edge:      str
    direction: str
    start:     float
    sources:   tuple

    @property
    def prefix(self):
        return f"{self.cell}_{self.related}_{self.output}_{self.edge}".lower()

    def node(self, pin):
        return f"{self.prefix}_{pin}".lower()

    def output_node(self, load_index):
        return f"{self.prefix}_{self.output}_l{load_index}".lower()


@dataclass(frozen=True)
class Point:
    cell:       str
    related:    str
    output:     str
    load:       float
    load_index: int
    rise:       Stimulus
    fall:       Stimulus

    @property
    def arc(self):
        return f"{self.related}-{self.output}"

    @property
    def name(self):
        return f"{self.cell}_{self.related}_{self.output}_l{self.load_index}".lower()

    @property
    def key(self):
        return (self.cell, self.arc, self.load)


def description(name, results=RESULTS):
    """Description of the cell, with the table loads that its load rule set where it has one."""
    try:
        cell = cells.cell(name)
    except cells.DescriptionError:
        raise BalanceError(f"library cell {name} has no characterisation description in "
                           f"sidelatch/characterize/cells.py, so its balance cannot be benched") from None
    if cell.load_rule is None:
        return cell
    path = Path(results) / corners.TYPICAL / f"{name}.json"
    if not path.is_file():
        raise BalanceError(f"{path}: result not found, and the table loads of {name} come from its load rule; "
                           "run make timing")
    try:
        result = json.loads(path.read_text())
        limit = result["load_rule"]["limit"]
        loads = grid.loads(cell.drive, limit)
    except (ValueError, KeyError, TypeError, grid.GridError) as error:
        raise BalanceError(f"{path}: no load rule limit can be read ({error})") from None
    if result.get("loads") != list(loads):
        raise BalanceError(f"{path}: loads {result.get('loads')} do not run to the load rule limit {limit!r} pF")
    return replace(cell, table_loads=loads)


def ports(name):
    """Port order of the cell, from its plan, as its CDL and extracted netlists have it."""
    try:
        return cdl.plan_ports(name)
    except cdl.CdlError as error:
        raise BalanceError(str(error)) from None


def level_of(vector, pin, cell, arc):
    if vector.get(pin) not in (0, 1):
        raise BalanceError(f"{cell.name} arc {arc.related}-{arc.output}: first vector gives no level 0 or 1 of {pin}")
    return vector[pin]


def stimulus(cell, arc, edge):
    """Vectors held SETTLE ns each with side edges of SIDE_EDGE, then the related ramp."""
    pattern = getattr(arc, edge)
    if not pattern.vectors:
        raise BalanceError(f"{cell.name} arc {arc.related}-{arc.output} {edge}: no input vectors")
    if pattern.direction not in EDGES:
        raise BalanceError(f"{cell.name} arc {arc.related}-{arc.output} {edge}: direction {pattern.direction!r}")

    start = len(pattern.vectors) * SETTLE
    ramp = grid.ramp_time(grid.NOMINAL_SLEW)
    sources = []
    for pin in cell.inputs:
        level = level_of(pattern.vectors[0], pin, cell, arc)
        breakpoints = [(0.0, level)]
        for index, vector in enumerate(pattern.vectors[1:], start=1):
            wanted = vector.get(pin, level)
            if wanted not in (0, 1):
                raise BalanceError(f"{cell.name} arc {arc.related}-{arc.output}: level {wanted!r} of {pin}")
            if wanted != level:
                breakpoints += [(index * SETTLE, level), (index * SETTLE + grid.SIDE_EDGE, wanted)]
                level = wanted
        if pin == arc.related:
            if level != (0 if pattern.direction == "rise" else 1):
                raise BalanceError(f"{cell.name} arc {arc.related}-{arc.output} {edge}: {pin} is at {level} "
                                   f"before its {pattern.direction} ramp")
            breakpoints += [(start, level), (start + ramp, 1 - level)]
        sources.append((pin, tuple(breakpoints)))
    return Stimulus(cell.name, arc.related, arc.output, edge, pattern.direction, start, tuple(sources))


def points(names):
    """One point per arc and table load of each named cell, in library order."""
    found = []
    for name in names:
        cell = description(name)
        if not cell.arcs:
            raise BalanceError(f"{name} has no arcs in its characterisation description")
        for arc in cell.arcs:
            rise, fall = stimulus(cell, arc, "rise"), stimulus(cell, arc, "fall")
            for index, load in enumerate(cells.table_loads(cell)):
                found.append(Point(name, arc.related, arc.output, load, index, rise, fall))
    return found


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def nanoseconds(value):
    return f"{value:.9g}n"


def level_text(level):
    return "{vdd}" if level else "0"


def source_line(stimulus, pin, breakpoints):
    pairs = " ".join(f"{nanoseconds(time)} {level_text(level)}" for time, level in breakpoints)
    return f"v{stimulus.node(pin)} {stimulus.node(pin)} 0 pwl({pairs})"


def instance_line(stimulus, load_index, cell_ports):
    cell = description(stimulus.cell)
    nodes = []
    for port in cell_ports:
        if port in GROUND_PINS:
            nodes.append("0")
        elif port in POWER_PINS:
            nodes.append("vpwr")
        elif port in cell.inputs:
            nodes.append(stimulus.node(port))
        elif port in cell.outputs:
            nodes.append(f"{stimulus.prefix}_{port}_l{load_index}".lower())
        else:
            raise BalanceError(f"{stimulus.cell}: port {port} is neither a supply, an input nor an output")
    return f"x{stimulus.prefix}_l{load_index} {' '.join(nodes)} {stimulus.cell}"


def circuit_lines(stimulus, loads, cell_ports):
    lines = [source_line(stimulus, pin, breakpoints) for pin, breakpoints in stimulus.sources]
    for index, load in enumerate(loads):
        lines.append(instance_line(stimulus, index, cell_ports))
        lines.append(f"c{stimulus.prefix}_l{index} {stimulus.output_node(index)} 0 {load * 1000:g}f")
    return lines


def measure_line(point, edge):
    stimulus = getattr(point, edge)
    start = nanoseconds(stimulus.start)
    return (f"meas tran {edge}_{point.name}"
            f" trig v({stimulus.node(stimulus.related)}) val=$&threshold {stimulus.direction}=1 td={start}"
            f" targ v({stimulus.output_node(point.load_index)}) val=$&threshold {edge}=1 td={start}")


def figure_lines(point):
    """Figure, detail line and miss line of one point from its rise_ and fall_ vectors."""
    name = point.name
    where = f"{point.cell} {point.arc} load {point.load:g} pF"
    return [
        f"let skew_{name} = 100 * abs(rise_{name} - fall_{name}) / ((rise_{name} + fall_{name}) / 2)",
        f"let rise_ps_{name} = rise_{name} * 1e12",
        f"let fall_ps_{name} = fall_{name} * 1e12",
        f"echo \"{FIGURE} = $&skew_{name}\"",
        f"echo \"balance {where} rise $&rise_ps_{name} ps fall $&fall_ps_{name} ps {FIGURE} $&skew_{name}\"",
        f"if skew_{name} > {LIMIT:g}",
        f"  echo \"balance miss {where} {FIGURE} $&skew_{name} over {LIMIT:g}\"",
        "end",
    ]


def deck(names):
    """Bench text for the named cells. signoff supplies models, temperature, vdd and cells."""
    chosen = points(names)
    stimuli = {}
    for point in chosen:
        stimuli.setdefault((point.cell, point.arc), (point.rise, point.fall))
    stop = max(stimulus.start for pair in stimuli.values() for stimulus in pair)
    stop += grid.ramp_time(grid.NOMINAL_SLEW) + TAIL
    rule = "* " + "=" * 77

    lines = [
        "* sidelatch rise and fall delay balance",
        rule,
        "* balance.sp    delay balance of every arc and table load",
        rule,
        f"* Generated by {COMMAND} from",
        "*   sidelatch/characterize/cells.py, sidelatch/characterize/grid.py, layout/plans/*.py and the",
        f"*   load rules in build/characterize/{corners.TYPICAL}/*.json",
        "* and not to be edited. Run the generator again after a change of any of them.",
        "",
        "vpwr vpwr 0 {vdd}",
    ]
    for (cell, arc), pair in stimuli.items():
        cell_ports = ports(cell)
        loads = cells.table_loads(description(cell))
        lines += ["", "* " + "-" * 77, f"* {cell} {arc}", "* " + "-" * 77]
        for stimulus in pair:
            lines += ["", f"* output {stimulus.edge}"] + circuit_lines(stimulus, loads, cell_ports)

    lines += [
        "",
        "* " + "-" * 77,
        "* Delays and figures",
        "* " + "-" * 77,
        "",
        ".control",
        f"tran {grid.STEP:g}n {nanoseconds(stop)} 0 {grid.STEP:g}n",
        f"let threshold = {grid.DELAY_THRESHOLD:g} * v(vpwr)[0]",
    ]
    for point in chosen:
        lines += ["", f"* {point.cell} {point.arc} {point.load:g} pF"]
        lines += [measure_line(point, edge) for edge in EDGES]
        lines += figure_lines(point)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    rise: float
    fall: float
    skew: float
    miss: bool


def skew_pct(rise, fall):
    """Difference of the two delays over their mean, in percent."""
    if not (math.isfinite(rise) and math.isfinite(fall)) or rise <= 0 or fall <= 0:
        raise BalanceError(f"delays {rise!r} and {fall!r} are not both positive")
    return 100 * abs(rise - fall) / ((rise + fall) / 2)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BalanceError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BalanceError(f"{what}: {text} is not finite")
    return value


def read(log, chosen):
    """{(cell, arc, load): Figure} of every point, refusing a failed, missing or garbled line."""
    wanted = {f"{point.cell} {point.arc} {point.load:g}": point.key for point in chosen}
    details, misses, printed = {}, {}, []
    for line in log.splitlines():
        text = line.strip()
        if FAILED.search(text):
            raise BalanceError(f"ngspice: {text}")
        if text.startswith(f"{FIGURE} ="):
            match = VALUE.fullmatch(text)
            printed.append(number(match[1] if match else text, f"figure line {text!r}"))
        elif text.startswith("balance miss"):
            match = MISS.fullmatch(text)
            if not match or f"{match[1]} {match[2]} {match[3]}" not in wanted:
                raise BalanceError(f"garbled miss line {text!r}")
            misses[f"{match[1]} {match[2]} {match[3]}"] = number(match[4], text)
        elif text.startswith("balance"):
            match = DETAIL.fullmatch(text)
            if not match:
                raise BalanceError(f"garbled balance line {text!r}")
            where = f"{match[1]} {match[2]} {match[3]}"
            if where not in wanted:
                raise BalanceError(f"balance line of a point not in the bench: {text!r}")
            if where in details:
                raise BalanceError(f"balance line repeated: {text!r}")
            details[where] = tuple(number(match[index], text) for index in (4, 5, 6))

    missing = [where for where in wanted if where not in details]
    if missing:
        raise BalanceError(f"{len(missing)} points have no balance line, first {missing[0]}")
    if len(printed) != len(wanted):
        raise BalanceError(f"{len(printed)} lines '{FIGURE} = number' for {len(wanted)} points")

    figures = {}
    for (where, (rise, fall, skew)), value in zip(details.items(), printed):
        if abs(skew_pct(rise, fall) - skew) > 1e-3 * max(skew, 1.0) or value != skew:
            raise BalanceError(f"{where}: figure {skew:g} does not follow from rise {rise:g} and fall {fall:g}")
        if (skew > LIMIT) != (where in misses) or where in misses and misses[where] != skew:
            raise BalanceError(f"{where}: figure {skew:g} and its miss line disagree")
        figures[wanted[where]] = Figure(rise, fall, skew, skew > LIMIT)
    return figures


# -----------------------------------------------------------------------------
# Run outside signoff
# -----------------------------------------------------------------------------

def runnable(text, corner, netlists, models=True):
    """The bench with the models, temperature, supply and cells that signoff would add."""
    body = text.split("\n", 1)[1]
    head = [
        "* sidelatch balance bench at one corner",
        *([ngspice.model_line(corner.process)] if models else []),
        f".temp {corner.temperature:g}",
        f".param vdd={corner.supply:g}",
        *(f".include {Path(path).resolve()}" for path in netlists),
    ]
    return "\n".join(head) + "\n" + body


def simulate(corner, netlists, folder, names=None, models=True):
    """Run the bench on the given netlists in folder and return its figures.

    models=False leaves out the kit's models, for behavioural stand-ins of the cells.
    """
    names = list(names or cells.timed_cells())
    for path in netlists:
        if not Path(path).is_file():
            raise BalanceError(f"{path}: extracted netlist not found; run make extracted")
    binary = shutil.which("ngspice")
    if binary is None:
        raise BalanceError("ngspice not found")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.SPICE_INIT)
    (folder / "balance.sp").write_text(runnable(deck(names), corner, netlists, models))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([binary, "-b", "balance.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "balance.log").write_text(log)
    if result.returncode != 0:
        raise BalanceError(f"ngspice exited with code {result.returncode}; see {folder / 'balance.log'}")
    return read(log, points(names))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the rise and fall delay balance bench.")
    parser.add_argument("-o", "--output", type=Path, default=DECK, help="deck written (default: benches/balance.sp)")
    parser.add_argument("--config", type=Path, default=library.CONFIG,
                        help="signoff configuration naming the cells (default: signoff/sidelatch.toml)")
    args = parser.parse_args(argv)
    try:
        text = deck(cells.timed_cells(args.config))
    except (BalanceError, library.CellsError, cells.DescriptionError, grid.GridError) as error:
        print(f"balance: error: {error.args[0] if isinstance(error, KeyError) else error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
