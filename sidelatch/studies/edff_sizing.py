# =============================================================================
# edff_sizing.py    si_edff_1 window, delays and widths against dfxtp_1
# =============================================================================

import hashlib
import importlib
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sidelatch import cdl, corners, ngspice
from sidelatch.characterize import constraint, grid
from sidelatch.characterize.liberty import LibertyError, lef_area
from sidelatch.layout.__main__ import load_plan
from sidelatch.layout.cell import PlanError
from sidelatch.studies import pulse_width
from sidelatch.studies.pulse_width import BracketError, UndecidedError, rail, transistor_lines
from sidelatch.studies.report import Parser, banner, commit_name, paragraph, section, table, write_report

STUDY       = "edff_sizing"
COMMAND     = "python3 -m sidelatch.studies.edff_sizing"
ROOT        = Path(__file__).resolve().parents[2]
RUN_FOLDER  = ROOT / "build" / "studies" / STUDY
DEFAULT_DOC = ROOT / "doc" / "studies" / f"{STUDY}.rst"
CELL        = "si_edff_1"
REFERENCE   = "sky130_fd_sc_hs__dfxtp_1"
SCHEMATIC   = ROOT / "cdl" / f"{CELL}.cdl"
EXTRACTED   = ROOT / "build" / "extracted" / f"{CELL}.spice"
LEF         = ROOT / "lef" / f"{CELL}.lef"
PLAN        = ROOT / "layout" / "plans" / f"{CELL}.py"
SITE_WIDTH  = 0.48
ROW_HEIGHT  = 3.33
SUPPLIES    = ("VGND", "VNB", "VPB", "VPWR")
WIRED_NETS  = 8

# The fast corner is not yet a corner of the limits file, so it is defined here.
FAST    = corners.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
CORNERS = (corners.TYPICAL, "ss_100C_1v60", FAST.name)

# -----------------------------------------------------------------------------
# Stimulus (ps, fF)
# -----------------------------------------------------------------------------

SPAN        = grid.ramp_time(grid.NOMINAL_SLEW) * 1000
LOAD        = grid.nominal_load(1) * 1000
STEP        = grid.STEP * 1000
NUDGE       = 0.001
QUIET       = 300
PHASE       = 2000
DATA_GAP    = 1000
LONG_OFFSET = 1500
WAIT        = 3000

# -----------------------------------------------------------------------------
# Criteria and searches (ps, share of supply)
# -----------------------------------------------------------------------------

RAIL_SHARE     = 0.10
LEVEL_MARGIN   = 0.2
SETUP_FACTOR   = constraint.SETUP_FACTOR
HOLD_MARGIN    = constraint.HOLD_MARGIN * 1000
SKEW_LIMIT     = 0.10
WINDOW_TYPICAL = (200, 300)
WINDOW_LEAST   = 100
DELAY_TARGET   = 1.1
AREA_TARGET    = 2.0

RESOLUTION     = 1
SETUP_BRACKET  = (-64, 960)
CLOSE_BRACKET  = (0, 1024)
WIDTH_BRACKET  = (16, 1040)

# Legal captures for the ERR excursion: margins over the setup limit (D before
# CLK) and over the D-side close (D after CLK), the least being the hold margin.
SETUP_MARGINS = (0, 2, 5, 10, 20, 50, 100, 200, 500)
CLOSE_MARGINS = (HOLD_MARGIN, 5, 10, 20, 50, 100, 200, 500)

SESSION_STEPS = 400
WORKERS       = 3
EDGES         = ("rise", "fall")
VALUES        = (1, 0)
WIDTH_KINDS   = ("high", "low")
CRITERIA      = ("main", "shadow", "clean")

INSTANCE = "x1"
NODES    = {"CLK": "clk", "D": "d", "Q": "q", "ERR": "err",
            "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class StudyError(RuntimeError):
    """A measurement that cannot run, named by corner, netlist and group."""


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def corner_of(name):
    """Corner of the limits file, or the fast corner of this study."""
    table_of = corners.corners()
    if name in table_of:
        return table_of[name]
    if name == FAST.name:
        return FAST
    raise corners.CornerError(f"no corner {name} in the limits file or the study")


def corner_text(corner):
    return f"{corner.process}, {corner.supply:.2f} V, {corner.temperature:g} C"


# -----------------------------------------------------------------------------
# Bisection over whole picoseconds
# -----------------------------------------------------------------------------

def bisect(passes, low, high, resolution=RESOLUTION):
    """Return (failed, passed), the two values at most resolution apart where passes changes."""
    return pulse_width.bisect(passes, low, high, resolution, ("pass", "fail"))


# -----------------------------------------------------------------------------
# Judgement of levels (V)
# -----------------------------------------------------------------------------

def level_of(voltage, supply, what):
    """1 or 0 where the voltage lies within RAIL_SHARE of supply of that rail."""
    margin = RAIL_SHARE * supply
    for value in VALUES:
        if abs(voltage - rail(value, supply)) <= margin:
            return value
    raise UndecidedError(f"{what} at {voltage:.4g} V is within {RAIL_SHARE:.0%} of neither rail")


def excursion(maximum, minimum, value, supply):
    """Largest distance of a waveform from its rail, as a share of supply."""
    level = rail(value, supply)
    return max(abs(maximum - level), abs(minimum - level)) / supply


def within(share):
    return share <= RAIL_SHARE


def setup_passes(delay, long_delay, window, end, new, supply):
    """Q crossed 50% inside the window, no more than SETUP_FACTOR times the long-offset delay
    after CLK, and ended at the new rail."""
    crossed = delay < window - STEP
    return crossed and delay <= SETUP_FACTOR * long_delay and level_of(end, supply, "Q at the end") == new


def hold_passes(q_share, err_share, end, old, supply):
    """Q kept the old value and neither Q nor ERR left its rail by more than RAIL_SHARE."""
    return level_of(end, supply, "Q at the end") == old and within(q_share) and within(err_share)


def width_judgement(q_end, shadow_end, err_share, value, supply):
    """Storage of one value by the main flip-flop, by the shadow latch, and by both with ERR low."""
    main = level_of(q_end, supply, "Q at the end") == value
    shadow = level_of(shadow_end, supply, "hb at the end") == value
    return {"main": main, "shadow": shadow, "clean": main and shadow and within(err_share)}


def skew(rise, fall):
    """Rise and fall difference over their mean."""
    return abs(rise - fall) / ((rise + fall) / 2)


def later(closes):
    """Edge and value of the later of the D-side closes, from {edge: ps}."""
    edge = max(closes, key=lambda name: (closes[name], name))
    return edge, closes[edge]


def larger(first, second):
    return first if first >= second else second


# -----------------------------------------------------------------------------
# Netlists on the bench
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """A netlist of one cell: its subcircuit lines, ports and what it can show."""
    name:     str
    cell:     str
    source:   Path
    lines:    tuple
    ports:    tuple
    digest:   str
    internal: bool

    @property
    def has_error(self):
        return "ERR" in self.ports


def digest_of(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def element_digest(text):
    """Digest of a netlist whose elements Magic may write in another order and numbering."""
    lines = [" ".join(line.split()[1:]) if line[:1] in ("C", "X") else line for line in text.splitlines()]
    return digest_of("\n".join(sorted(lines)))


def subckt_ports(text, cell, source):
    """Ports of the .subckt of cell in a SPICE file, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt ")]
    matches = [fields for fields in found if len(fields) > 1 and fields[1] == cell]
    if len(matches) != 1:
        raise StudyError(f"{source}: {len(matches)} .subckt {cell} found, expected one")
    ports = tuple(matches[0][2:])
    unknown = [port for port in ports if port not in NODES]
    if unknown:
        raise StudyError(f"{source}: .subckt {cell} has ports {' '.join(unknown)} that the bench does not drive")
    for port in ("CLK", "D", "Q", "VPWR", "VGND"):
        if port not in ports:
            raise StudyError(f"{source}: .subckt {cell} has no port {port}")
    return ports


def schematic_bench(netlist, name="schematic"):
    """A CDL netlist as model instances, or a SPICE netlist taken as it is."""
    path = Path(netlist)
    text = path.read_text()
    if path.suffix.lower() == ".cdl":
        lines = tuple(transistor_lines(text, CELL))
        ports = tuple(lines[0].split()[2:])
    else:
        ports = subckt_ports(text, CELL, path)
        lines = (f".include {path.resolve()}",)
    return Bench(name, CELL, path, lines, ports, digest_of(text), True)


def reference_bench(path):
    path = Path(path)
    text = path.read_text()
    ports = subckt_ports(text, REFERENCE, path)
    return Bench("reference", REFERENCE, path, (f".include {path.resolve()}",), ports, element_digest(text), False)


def hs_reference():
    """The module that extracts and measures the hs reference cell."""
    try:
        return importlib.import_module("sidelatch.studies.hs_reference")
    except ModuleNotFoundError as error:
        raise StudyError(f"sidelatch.studies.hs_reference cannot be imported ({error})") from None


def schematic_netlist():
    return SCHEMATIC


def drawn_area(cell=CELL, lef=LEF):
    """Area of the drawn cell from the SIZE of its LEF (um^2), or None before it is drawn."""
    if not Path(lef).is_file():
        return None
    try:
        return lef_area(lef, cell)
    except LibertyError as error:
        raise StudyError(str(error)) from None


def site_rows(area, plan=PLAN):
    """Width, sites and transistors of each block of the cell plan, for a drawn area in um^2."""
    try:
        blocks = load_plan(plan).blocks(round(area / ROW_HEIGHT, 3))
    except (PlanError, AttributeError) as error:
        raise StudyError(f"{plan}: no block widths ({error})") from None
    rows = []
    for title, left, right, transistors in blocks:
        if right <= left:
            raise StudyError(f"{plan}: block {title} spans {left} to {right} um")
        rows.append([title, f"{right - left:.3f}", f"{(right - left) / SITE_WIDTH:.2f}", str(transistors)])
    return rows


def transistors(bench):
    """Transistors of a bench netlist, its included file read: instances of the kit's MOS models."""
    lines = []
    for line in bench.lines:
        if line.lower().startswith(".include "):
            included = Path(line.split(None, 1)[1])
            if not included.is_file():
                raise StudyError(f"{included}: netlist of {bench.cell} not found")
            lines += included.read_text().splitlines()
        else:
            lines.append(line)
    count = sum(1 for line in lines
                if line[:1].upper() in ("X", "M") and re.search(r"\bsky130_fd_pr__[np]fet_\w+", line))
    if count == 0:
        raise StudyError(f"{bench.source}: no transistor in {bench.cell}")
    return count


def chain_figures(plan=PLAN):
    """Gate columns, diffusion chains and the width that the gaps between chains take (um)."""
    try:
        placed = load_plan(plan).columns()
    except (PlanError, AttributeError) as error:
        raise StudyError(f"{plan}: no columns ({error})") from None
    entries = placed.entries
    starts = [index for index, entry in enumerate(entries) if entry["kind"] == "contact" and entry["start"]]
    gaps = sum(entries[index]["x"] - entries[index - 1]["x"] for index in starts[1:])
    return len(placed.gates()), len(starts), round(gaps, 3)


def density_rows(outcome):
    """Transistors, sites and transistors per site of each cell."""
    rows = []
    for bench, area in ((outcome["schematic"], outcome["areas"]["edff"]),
                        (outcome["reference"], outcome["areas"]["reference"])):
        if bench is None or area is None:
            continue
        sites = area / (SITE_WIDTH * ROW_HEIGHT)
        count = transistors(bench)
        rows.append([bench.cell, str(count), f"{sites:.1f}", f"{count / sites:.2f}"])
    return rows


def wiring(path=EXTRACTED, count=WIRED_NETS):
    """The signal nets with the most wiring capacitance in an extracted netlist, largest first (fF)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: extracted netlist not found")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise StudyError(f"{path}:{number}: capacitor line not read: {line!r}") from None
        for net in fields[1:3]:
            if net not in SUPPLIES:
                totals[net] = totals.get(net, 0.0) + value * 1e15
    if not totals:
        raise StudyError(f"{path}: no wiring capacitance on a signal net")
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return ranked[:count]


# -----------------------------------------------------------------------------
# Segments (ps, levels 0 and 1)
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """One transient from time zero: the CLK and D waveforms and the times that it is read at."""
    kind:   str
    label:  str
    clk:    tuple
    data:   tuple
    marks:  dict
    old:    int
    new:    int
    end:    float


def ramp(middle, old, new):
    return constraint.ramp(middle, SPAN, old, new)


def capture_segment(edge, offset):
    """D moves offset before the rising CLK edge (after it where negative); Q and the shadow
    held the other value since an earlier edge."""
    if not -PHASE < offset <= PHASE - SPAN:
        raise StudyError(f"capture offset {offset} ps lies outside the clock low phase")
    old = 0 if edge == "rise" else 1
    first = QUIET
    fall = first + PHASE
    rise = fall + PHASE
    data = rise - offset
    end = max(rise, data) + SPAN / 2 + WAIT
    clk = ((0.0, 0),) + ramp(first, 0, 1) + ramp(fall, 1, 0) + ramp(rise, 0, 1)
    return Segment("capture", f"capture {edge} {offset:g}", clk, ((0.0, old),) + ramp(data, old, 1 - old),
                   {"edge": rise, "data": data, "start": min(rise, data) - SPAN / 2}, old, 1 - old, end)


def hold_segment(edge, offset):
    """D and Q hold one value through the rising CLK edge, then D moves offset after it."""
    if not -SPAN / 2 < offset:
        raise StudyError(f"hold offset {offset} ps moves D before the clock edge")
    old = 0 if edge == "rise" else 1
    first = QUIET
    fall = first + PHASE
    rise = fall + PHASE
    data = rise + offset
    end = data + SPAN / 2 + WAIT
    clk = ((0.0, 0),) + ramp(first, 0, 1) + ramp(fall, 1, 0) + ramp(rise, 0, 1)
    return Segment("hold", f"hold {edge} {offset:g}", clk, ((0.0, old),) + ramp(data, old, 1 - old),
                   {"edge": rise, "data": data, "start": rise - SPAN / 2}, old, old, end)


def steady_segment(value):
    """D holds one value through the rising CLK edge, so that the shadow latch does not switch."""
    first = QUIET
    fall = first + PHASE
    rise = fall + PHASE
    end = rise + SPAN / 2 + WAIT
    clk = ((0.0, 0),) + ramp(first, 0, 1) + ramp(fall, 1, 0) + ramp(rise, 0, 1)
    return Segment("steady", f"steady {value}", clk, ((0.0, value), (end, value)),
                   {"edge": rise, "start": rise - SPAN / 2}, value, value, end)


def width_segment(kind, value, width):
    """A CLK high or low pulse of the width that must store value, D settled DATA_GAP before it."""
    if width <= 0:
        raise StudyError(f"{kind} width {width} ps is not positive")
    old = 1 - value
    first = QUIET
    if kind == "high":
        fall = first + PHASE
        rise = fall + PHASE
        data = rise - DATA_GAP
        clk = ((0.0, 0),) + ramp(first, 0, 1) + ramp(fall, 1, 0) + constraint.pulse(rise, width, SPAN, 0)
        start = rise - SPAN / 2
    elif kind == "low":
        fall = first + PHASE
        data = fall - DATA_GAP
        clk = ((0.0, 0),) + ramp(first, 0, 1) + constraint.pulse(fall, width, SPAN, 1)
        start = fall - SPAN / 2
    else:
        raise StudyError(f"width kind {kind!r}")
    end = clk[-1][0] + WAIT
    return Segment(kind, f"{kind} {value} {width:g}", clk, ((0.0, old),) + ramp(data, old, value),
                   {"start": start, "data": data}, old, value, end)


def quantities(bench, segment, window=False):
    """Printed quantities of a segment on a bench: levels (V) and times (ps)."""
    names = ["q_start", "q_end"]
    if bench.has_error:
        names += ["err_start", "err_max", "err_min"]
    if bench.internal:
        names += ["hb_start", "hb_end"]
    if segment.kind == "capture":
        names.append("q_delay")
    if segment.kind in ("capture", "steady") and window and bench.internal:
        names += ["p_open", "p_close"]
    if segment.kind == "hold":
        names += ["q_max", "q_min"]
    return names


# -----------------------------------------------------------------------------
# Deck and step commands
# -----------------------------------------------------------------------------

def seconds(picoseconds):
    return f"{picoseconds * 1e-12:.9e}"


def deck(bench, corner, group):
    rule = "* " + "=" * 77
    ports = " ".join(NODES[port] for port in bench.ports)
    lines = [
        f"* {bench.cell} {group} session at {corner.name}",
        rule,
        f"* deck.sp    generated by {COMMAND}",
        rule,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        "",
        *bench.lines,
        "",
        f"vpwr vpwr 0 {corner.supply:g}",
        f"vclk clk 0 pwl(0 0 {seconds(1000)} 0)",
        f"vd d 0 pwl(0 0 {seconds(1000)} 0)",
        f"cq q 0 {LOAD:g}f",
    ]
    if bench.has_error:
        lines.append(f"cerr err 0 {LOAD:g}f")
    lines += [f"{INSTANCE} {ports} {bench.cell}", ".end", ""]
    return "\n".join(lines)


def pwl(pairs, supply, shift):
    for before, after in zip(pairs, pairs[1:]):
        if not after[0] > before[0]:
            raise StudyError(f"waveform goes back in time at {after[0]:g} ps")
    return " ".join(f"{seconds(moment + shift if moment else 0.0)} {level * supply:.9g}" for moment, level in pairs)


def measure_lines(bench, segment, supply, point, shift=0.0, window=False):
    """Measures and tagged lines of one segment."""
    start = seconds(segment.marks["start"] + shift)
    end = seconds(segment.end + shift)
    middle = f"{supply / 2:.6g}"
    inner = f"{INSTANCE}.hb"
    lines = []
    for name in quantities(bench, segment, window):
        if name.endswith("_start") or name.endswith("_end"):
            node = {"q": "v(q)", "err": "v(err)", "hb": f"v({inner})"}[name.partition("_")[0]]
            lines.append(f"meas tran {name} find {node} at={start if name.endswith('_start') else end}")
        elif name in ("err_max", "err_min", "q_max", "q_min"):
            node = "v(err)" if name.startswith("err") else "v(q)"
            lines.append(f"meas tran {name} {name[-3:]} {node} from={start} to={end}")
        elif name == "q_delay":
            # Q is pushed past 50% at the end of the run, so a missing crossing reads as the end.
            sign, direction = ("+", "rise") if segment.new else ("-", "fall")
            lines += [f"let q_pushed = v(q) {sign} {supply:g} * (time ge {end})",
                      f"meas tran q_cross when q_pushed={middle} {direction}=1 td={start}",
                      f"let q_delay = (q_cross - {seconds(segment.marks['edge'] + shift)}) * 1e12"]
        elif name in ("p_open", "p_close"):
            direction = "rise" if name == "p_open" else "fall"
            td = seconds(segment.marks["edge"] - SPAN / 2 + shift)
            lines += [f"meas tran {name}_at when v({INSTANCE}.p)={middle} {direction}=1 td={td}",
                      f"let {name} = ({name}_at - {seconds(segment.marks['edge'] + shift)}) * 1e12"]
        lines.append(f"echo {ngspice.TAG} {STUDY} {name} {point} ok $&{name}")
    return lines


def step_lines(bench, segment, supply, point, shift=0.0, window=False):
    lines = [f"alter @vclk[pwl] = [ {pwl(segment.clk, supply, shift)} ]",
             f"alter @vd[pwl] = [ {pwl(segment.data, supply, shift)} ]",
             f"tran {seconds(STEP)} {seconds(segment.end + shift + STEP)} 0 {seconds(STEP)}"]
    lines += measure_lines(bench, segment, supply, point, shift, window)
    lines.append("destroy all")
    return lines


def points_and_intervals(bench, segment, supply, point, window=False):
    levels = (-LEVEL_MARGIN * supply, (1 + LEVEL_MARGIN) * supply)
    names = quantities(bench, segment, window)
    intervals = {name: ((-segment.end, segment.end) if name in ("q_delay", "p_open", "p_close") else levels)
                 for name in names}
    return [(name, point) for name in names], intervals


# -----------------------------------------------------------------------------
# Runs of one session
# -----------------------------------------------------------------------------

class Runner:
    """Segments of one bench and corner, each in a transient of its own from time zero.

    step(commands, points, intervals) is the step of an ngspice.Interactive session.
    """

    def __init__(self, step, bench, corner):
        self.step   = step
        self.bench  = bench
        self.corner = corner
        self.count  = 0
        self.record = []

    def run(self, segment, window=False):
        supply = self.corner.supply
        self.count += 1
        point = f"t{self.count}"
        points, intervals = points_and_intervals(self.bench, segment, supply, point, window)
        for shift in (0.0, NUDGE):
            try:
                printed = self.step(step_lines(self.bench, segment, supply, point, shift, window),
                                    points, intervals)
                break
            except ngspice.TimestepError:
                # ngspice can stop at a PWL corner a hair after one of its time points; the
                # same transient shifted by a femtosecond runs through.
                if shift:
                    raise
        values = {name: printed[(name, point)] for name, _ in points}
        self.check_start(segment, values)
        self.record.append((segment.label, values))
        return values

    def check_start(self, segment, values):
        supply = self.corner.supply
        starts = [("q_start", "Q", segment.old)]
        if self.bench.has_error:
            starts.append(("err_start", "ERR", 0))
        if self.bench.internal:
            starts.append(("hb_start", "hb", segment.old))
        for name, what, value in starts:
            try:
                found = level_of(values[name], supply, what)
            except UndecidedError as error:
                raise ngspice.SimulationError(f"{segment.label}: before the tested edge {error}") from None
            if found != value:
                raise ngspice.SimulationError(f"{segment.label}: {what} did not hold {value} before the tested edge")

    def error_share(self, values):
        if not self.bench.has_error:
            return 0.0
        return excursion(values["err_max"], values["err_min"], 0, self.corner.supply)


# -----------------------------------------------------------------------------
# Window group: Tw, CLK to Q, setup, D-side close, ERR in legal captures
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Excursion:
    share:  float
    edge:   str
    side:   str
    offset: int

    def where(self):
        return f"D {self.edge} {self.offset} ps {self.side} CLK"


def largest(excursions):
    """Excursion of the largest share; the first of equal shares."""
    found = None
    for entry in excursions:
        if found is None or entry.share > found.share:
            found = entry
    if found is None:
        raise StudyError("no legal capture was simulated")
    return found


@dataclass
class Window:
    delays:     dict
    tw:         float = None
    open:       float = None
    close:      float = None
    switching:  dict = field(default_factory=dict)
    setups:     dict = field(default_factory=dict)
    closes:     dict = field(default_factory=dict)
    excursions: list = field(default_factory=list)


def pulse_of(values, segment):
    pulse = (values["p_open"], values["p_close"])
    if not 0 < pulse[0] < pulse[1]:
        raise ngspice.SimulationError(f"{segment.label}: pulse opens at {pulse[0]:g} ps "
                                      f"and closes at {pulse[1]:g} ps")
    return pulse


def steady_pulse(runner, value=0):
    """Opening and closing of the pulse p (ps) with D held, so that the shadow latch does not switch."""
    segment = steady_segment(value)
    values = runner.run(segment, window=True)
    if level_of(values["q_end"], runner.corner.supply, "Q at the end") != value:
        raise ngspice.SimulationError(f"{segment.label}: Q lost the held value")
    return pulse_of(values, segment)


def reference_capture(runner, edge):
    """Long-offset capture of one D edge: CLK to Q, and the pulse where the bench shows it."""
    segment = capture_segment(edge, LONG_OFFSET)
    values = runner.run(segment, window=True)
    window = segment.end - segment.marks["edge"]
    delay = values["q_delay"]
    followed = level_of(values["q_end"], runner.corner.supply, "Q at the end") == segment.new
    if not (0 < delay < window - STEP and followed):
        raise ngspice.SimulationError(f"{segment.label}: Q did not follow the D {edge} "
                                      f"(delay {delay:g} ps of a {window:g} ps window)")
    pulse = pulse_of(values, segment) if runner.bench.internal else None
    return delay, pulse, runner.error_share(values)


def setup_search(runner, edge, long_delay):
    cache = {}

    def passes(offset):
        if offset not in cache:
            segment = capture_segment(edge, offset)
            values = runner.run(segment)
            window = segment.end - segment.marks["edge"]
            cache[offset] = setup_passes(values["q_delay"], long_delay, window, values["q_end"],
                                         segment.new, runner.corner.supply)
        return cache[offset]

    return search(f"setup of D {edge}", passes, SETUP_BRACKET)


def close_search(runner, edge):
    cache = {}

    def passes(offset):
        if offset not in cache:
            segment = hold_segment(edge, offset)
            values = runner.run(segment)
            supply = runner.corner.supply
            level_of(values["hb_end"], supply, "hb at the end")
            q_share = excursion(values["q_max"], values["q_min"], segment.old, supply)
            cache[offset] = hold_passes(q_share, runner.error_share(values), values["q_end"], segment.old, supply)
        return cache[offset]

    return search(f"D-side close of D {edge}", passes, CLOSE_BRACKET)


def search(name, passes, bracket):
    try:
        failed, passed = bisect(passes, *bracket)
    except BracketError as error:
        raise BracketError(f"{name}: {error}") from None
    except UndecidedError as error:
        raise UndecidedError(f"{name}: {error}") from None
    return passed


def window_group(runner, full=True):
    """Measurements of the window group; full adds the setup limits and the legal captures."""
    pulse = steady_pulse(runner) if runner.bench.internal else None
    references = {edge: reference_capture(runner, edge) for edge in EDGES}
    found = Window({edge: references[edge][0] for edge in EDGES})
    if pulse is not None:
        found.open, found.close = pulse
        found.tw = found.close - found.open
        found.switching = {edge: references[edge][1][1] - references[edge][1][0] for edge in EDGES}
    if not runner.bench.has_error:
        return found

    found.closes = {edge: close_search(runner, edge) for edge in EDGES}
    if not full:
        return found
    found.excursions = [Excursion(references[edge][2], edge, "before", LONG_OFFSET) for edge in EDGES]
    for edge in EDGES:
        found.setups[edge] = setup_search(runner, edge, found.delays[edge])
        for margin in SETUP_MARGINS:
            offset = found.setups[edge] + margin
            found.excursions.append(Excursion(runner.error_share(runner.run(capture_segment(edge, offset))),
                                              edge, "before", offset))
        for margin in CLOSE_MARGINS:
            offset = int(found.closes[edge] + margin)
            found.excursions.append(Excursion(runner.error_share(runner.run(hold_segment(edge, offset))),
                                              edge, "after", offset))
    return found


def measure_tw(netlist, corner_name, folder):
    """Width of the pulse p of si_edff_1 after a rising CLK edge with D held low (ps), in a
    session of its own."""
    bench = schematic_bench(netlist)
    corner = corner_of(corner_name)
    with ngspice.Interactive(deck(bench, corner, "tw"), folder, STUDY, steps=2) as simulator:
        opened, closed = steady_pulse(Runner(simulator.step, bench, corner))
    return closed - opened


# -----------------------------------------------------------------------------
# Widths group: least CLK high and low widths
# -----------------------------------------------------------------------------

@dataclass
class Widths:
    least: dict

    def combined(self, kind):
        """Least width with both parts storing and ERR low, and the part that sets it."""
        main, shadow, clean = (self.least[(kind, criterion)] for criterion in CRITERIA)
        part = "main" if main > shadow else "shadow"
        bigger = larger(main, shadow)
        if clean < bigger:
            raise UndecidedError(f"CLK {kind}: {clean} ps stores with ERR low, but the {part} part needs {bigger} ps")
        return clean, (part if clean == bigger else "ERR")


def width_criteria(bench):
    return CRITERIA if bench.internal and bench.has_error else ("main",)


def widths_group(runner):
    least = {}
    supply = runner.corner.supply
    for kind in WIDTH_KINDS:
        cache = {}

        def judged(width):
            if width not in cache:
                outcome = {criterion: True for criterion in CRITERIA}
                for value in VALUES:
                    values = runner.run(width_segment(kind, value, width))
                    if runner.bench.internal:
                        single = width_judgement(values["q_end"], values["hb_end"], runner.error_share(values),
                                                 value, supply)
                    else:
                        single = {"main": level_of(values["q_end"], supply, "Q at the end") == value}
                    outcome = {name: outcome[name] and single.get(name, True) for name in outcome}
                cache[width] = outcome
            return cache[width]

        for criterion in width_criteria(runner.bench):
            least[(kind, criterion)] = search(f"CLK {kind} width, {criterion}",
                                              lambda width: judged(width)[criterion], WIDTH_BRACKET)
    return Widths(least)


# -----------------------------------------------------------------------------
# Sessions and corners
# -----------------------------------------------------------------------------

def run_group(bench, corner, group, folder, full=True):
    where = f"{corner.name} {bench.name} {group}"
    try:
        with ngspice.Interactive(deck(bench, corner, group), folder, STUDY, steps=SESSION_STEPS) as simulator:
            runner = Runner(simulator.step, bench, corner)
            found = window_group(runner, full) if group == "window" else widths_group(runner)
    except (ngspice.SimulationError, BracketError, UndecidedError, StudyError) as error:
        raise StudyError(f"{where}: {error}") from error
    runs = [{"segment": label, "values": values} for label, values in runner.record]
    (Path(folder) / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    return found


def corner_plan(corner, schematic, reference, extracted):
    """Sessions of one corner in order: (bench, group, full)."""
    plan = [(schematic, "window", True), (schematic, "widths", True)]
    if reference is not None:
        plan += [(reference, "window", True), (reference, "widths", True)]
    if extracted is not None and corner.name == corners.TYPICAL:
        plan.append((extracted, "window", False))
    return plan


def run_corner(corner, plan, folder):
    started = time.monotonic()
    results = {}
    for bench, group, full in plan:
        where = Path(folder) / corner.name / f"{bench.name}.{group}"
        results[(bench.name, group)] = run_group(bench, corner, group, where, full)
    return results, time.monotonic() - started


def run_study(names=CORNERS, netlist=None, folder=RUN_FOLDER, reference=True):
    started = time.monotonic()
    selected = [corner_of(name) for name in names]
    if len({corner.name for corner in selected}) != len(selected):
        raise corners.CornerError(f"a corner is named twice in {', '.join(names)}")
    netlist = Path(netlist) if netlist is not None else schematic_netlist()
    schematic = schematic_bench(netlist)
    extracted = schematic_bench(EXTRACTED, "extracted") if EXTRACTED.is_file() else None

    reference_cell, areas = None, {"edff": drawn_area(), "reference": None}
    if reference:
        module = hs_reference()
        reference_cell = reference_bench(module.extract(REFERENCE, Path(folder) / "hs_reference"))
        areas["reference"] = float(module.area_um2(REFERENCE))

    outcomes, seconds_of = {}, {}
    with ThreadPoolExecutor(max_workers=min(len(selected), WORKERS)) as pool:
        futures = {corner.name: pool.submit(run_corner, corner, corner_plan(corner, schematic, reference_cell,
                                                                            extracted), folder)
                   for corner in selected}
        errors = []
        for name, future in futures.items():
            try:
                outcomes[name], seconds_of[name] = future.result()
            except Exception as error:
                errors.append(error)
    if errors:
        first = errors[0]
        if not isinstance(first, (StudyError, ngspice.SimulationError, OSError)):
            raise first
        raise StudyError(f"{first}" + (f" ({len(errors) - 1} more corners failed)" if len(errors) > 1 else ""))

    return {"corners": selected, "results": outcomes, "schematic": schematic, "extracted": extracted,
            "reference": reference_cell, "areas": areas, "corner_seconds": seconds_of,
            "seconds": time.monotonic() - started}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def verdict(passed):
    return "meets" if passed else "misses"


def skew_meets(value):
    return value <= SKEW_LIMIT


def skew_verdict(value):
    """The skew is taken at LOAD alone, so a skew within the rule meets it at that load only."""
    return f"meets at {LOAD:g} fF" if skew_meets(value) else "misses"


def excursion_meets(share_of_supply):
    return share_of_supply < RAIL_SHARE


def delay_meets(ratio):
    return ratio <= DELAY_TARGET


def area_meets(mine, theirs):
    return mine <= AREA_TARGET * theirs


def window_limit(corner, tw):
    """Tw at least WINDOW_LEAST at every corner, and inside WINDOW_TYPICAL at the typical corner."""
    if corner.name == corners.TYPICAL:
        return WINDOW_TYPICAL[0] <= tw <= WINDOW_TYPICAL[1]
    return tw > WINDOW_LEAST


def window_rule(corner):
    if corner.name == corners.TYPICAL:
        return f"{WINDOW_TYPICAL[0]} to {WINDOW_TYPICAL[1]} ps"
    return f"above {WINDOW_LEAST} ps"


def ratio_rows(edff, reference):
    """CLK-to-Q ratios of si_edff_1 over dfxtp_1: each edge, and the larger edge of each."""
    rows = [(f"Q {edge}", edff[edge], reference[edge]) for edge in EDGES]
    rows.append(("larger edge", larger(edff["rise"], edff["fall"]), larger(reference["rise"], reference["fall"])))
    return [(name, mine, theirs, mine / theirs) for name, mine, theirs in rows]


def ps(value):
    return f"{value:.1f}"


def share(value):
    return f"{100 * value:.1f}%"


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def netlist_name(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def window_rows(outcome):
    rows = []
    for corner in outcome["corners"]:
        window = outcome["results"][corner.name][("schematic", "window")]
        edge, close = later(window.closes)
        rows.append([corner.name, ps(window.tw), ps(window.open), ps(window.close),
                     " / ".join(ps(window.switching[edge]) for edge in EDGES),
                     f"{window.closes['rise']}", f"{window.closes['fall']}", f"{close} (D {edge})",
                     f"{verdict(window_limit(corner, window.tw))} ({window_rule(corner)})"])
    return rows


def delay_rows(outcome):
    rows = []
    for corner in outcome["corners"]:
        for name in ("schematic", "reference"):
            key = (name, "window")
            if key not in outcome["results"][corner.name]:
                continue
            delays = outcome["results"][corner.name][key].delays
            value = skew(delays["rise"], delays["fall"])
            cell = CELL if name == "schematic" else REFERENCE
            rows.append([corner.name, cell, ps(delays["rise"]), ps(delays["fall"]), share(value),
                         skew_verdict(value)])
    return rows


def legal_rows(outcome):
    rows = []
    for corner in outcome["corners"]:
        window = outcome["results"][corner.name][("schematic", "window")]
        worst = largest(window.excursions)
        rows.append([corner.name, f"{window.setups['rise']}", f"{window.setups['fall']}",
                     f"{len(window.excursions)}", share(worst.share), worst.where(),
                     verdict(excursion_meets(worst.share))])
    return rows


def width_rows(outcome):
    rows = []
    for corner in outcome["corners"]:
        widths = outcome["results"][corner.name][("schematic", "widths")]
        reference = outcome["results"][corner.name].get(("reference", "widths"))
        for kind in WIDTH_KINDS:
            combined, part = widths.combined(kind)
            rows.append([corner.name, kind, f"{widths.least[(kind, 'main')]}", f"{widths.least[(kind, 'shadow')]}",
                         f"{combined}", {"main": "main flip-flop", "shadow": "shadow latch", "ERR": "ERR"}[part],
                         f"{reference.least[(kind, 'main')]}" if reference else "not run"])
    return rows


def target_rows(outcome):
    rows = []
    for corner in outcome["corners"]:
        results = outcome["results"][corner.name]
        if ("reference", "window") not in results:
            continue
        for name, mine, theirs, ratio in ratio_rows(results[("schematic", "window")].delays,
                                                    results[("reference", "window")].delays):
            rows.append([corner.name, name, ps(mine), ps(theirs), f"{ratio:.2f}", verdict(delay_meets(ratio))])
    return rows


def area_row(outcome):
    mine, theirs = outcome["areas"]["edff"], outcome["areas"]["reference"]
    if theirs is None:
        return None
    if mine is None:
        return ["not drawn yet", f"{theirs:.2f}", "", f"{AREA_TARGET * theirs:.2f} um2 or less"]
    return [f"{mine:.2f}", f"{theirs:.2f}", f"{mine / theirs:.2f}",
            verdict(area_meets(mine, theirs))]


def extracted_rows(outcome):
    typical = next((corner for corner in outcome["corners"] if corner.name == corners.TYPICAL), None)
    if typical is None or outcome["extracted"] is None:
        return None
    results = outcome["results"][typical.name]
    schematic, extracted = results[("schematic", "window")], results[("extracted", "window")]
    rows = [["Tw", ps(schematic.tw), ps(extracted.tw)],
            ["pulse close", ps(schematic.close), ps(extracted.close)]]
    rows += [[f"D-side close, D {edge}", f"{schematic.closes[edge]}", f"{extracted.closes[edge]}"] for edge in EDGES]
    rows += [[f"CLK to Q {edge}", ps(schematic.delays[edge]), ps(extracted.delays[edge])] for edge in EDGES]
    return rows


def identity_rows(outcome, commit):
    schematic = outcome["schematic"]
    rows = [["generated by", f"``{COMMAND}``"],
            ["source revision", commit],
            *(["corner", f"{corner.name} ({corner_text(corner)})"
               + (", defined in the study" if corner == FAST else "")] for corner in outcome["corners"]),
            ["models", "combined sky130 models of the kit, section of each process"],
            [CELL, f"{netlist_name(schematic.source)} (sha256 prefix {schematic.digest})"]]
    if outcome["reference"] is not None:
        rows.append([REFERENCE, f"Magic extraction of the kit GDS (sha256 prefix {outcome['reference'].digest})"])
    if outcome["extracted"] is not None:
        rows.append([f"{CELL} extracted", f"{netlist_name(outcome['extracted'].source)} "
                                          f"(sha256 prefix {outcome['extracted'].digest})"])
    rows.append(["run time", f"{outcome['seconds']:.0f} s"])
    return rows


WINDOW_HEADER = ["corner", "Tw (ps)", "pulse open (ps)", "pulse close (ps)", "Tw switching (ps)", "close D rise (ps)",
                 "close D fall (ps)", "later close (ps)", "Tw rule"]
DELAY_HEADER  = ["corner", "cell", "CLK to Q rise (ps)", "CLK to Q fall (ps)", "skew", f"{SKEW_LIMIT:.0%} rule"]
LEGAL_HEADER  = ["corner", "setup D rise (ps)", "setup D fall (ps)", "captures", "largest ERR excursion",
                 "seen at", f"under {RAIL_SHARE:.0%}"]
WIDTH_HEADER  = ["corner", "CLK phase", "main flip-flop (ps)", "shadow latch (ps)", "combined (ps)", "set by",
                 f"{REFERENCE} (ps)"]
TARGET_HEADER = ["corner", "edge", f"{CELL} (ps)", f"{REFERENCE} (ps)", "ratio", f"{DELAY_TARGET:g} times target"]
AREA_HEADER   = [f"{CELL} (um2)", f"{REFERENCE} (um2)", "ratio", f"{AREA_TARGET:g} times target"]
EXTRACTED_HEADER = [f"quantity at {corners.TYPICAL}", "schematic (ps)", "extracted (ps)"]
SITE_HEADER   = ["block", "width (um)", "sites", "transistors"]
DENSITY_HEADER = ["cell", "transistors", "sites", "transistors per site"]
WIRING_HEADER = ["net", "wiring capacitance (fF)"]


def summary(outcome, commit):
    lines = table(WINDOW_HEADER, window_rows(outcome))
    lines += table(DELAY_HEADER, delay_rows(outcome))
    lines += table(LEGAL_HEADER, legal_rows(outcome))
    lines += table(WIDTH_HEADER, width_rows(outcome))
    targets = target_rows(outcome)
    if targets:
        lines += table(TARGET_HEADER, targets)
    area = area_row(outcome)
    if area:
        lines += table(AREA_HEADER, [area])
    extracted = extracted_rows(outcome)
    if extracted:
        lines += table(EXTRACTED_HEADER, extracted)
    lines += [f"command   {COMMAND}",
              f"commit    {commit}",
              f"netlist   {netlist_name(outcome['schematic'].source)}, sha256 {outcome['schematic'].digest}",
              "corners   " + ", ".join(corner.name for corner in outcome["corners"]),
              "run time  " + ", ".join(f"{name} {value:.0f} s" for name, value in outcome["corner_seconds"].items())
              + f", total {outcome['seconds']:.0f} s"]
    return "\n".join(lines)


def report(outcome, commit):
    schematic = netlist_name(outcome["schematic"].source)
    lines = banner(f"{STUDY}.rst", f"{CELL} window, delays and widths against dfxtp_1")
    lines += ["Flip-Flop Sizing Study", "======================", ""]

    lines += section(1, "Design")
    lines += paragraph(
        f"The study measures the schematic of {CELL} ({schematic}) at three corners and runs the same bench "
        f"on {REFERENCE} as Magic extracts it from the kit GDS. The devices of the schematic become model "
        "instances with the single-finger xschem diffusion defaults, a diffusion length of "
        f"{corners.DIFFUSION_LENGTH:.2f} um. CLK and D are straight ramps with a 20% to 80% slew of "
        f"{grid.NOMINAL_SLEW * 1000:g} ps, which is {SPAN:.1f} ps from rail to rail, and Q and ERR are each "
        f"loaded with {LOAD:g} fF. Times are given from the 50% point of the rising CLK edge, and delays are "
        "taken at 50% of supply.")
    lines += paragraph(
        "Each measurement is a transient of its own from time zero. An earlier CLK edge stores the old "
        "value in the main flip-flop and in the shadow latch, and the tested edge follows after CLK phases "
        f"of {PHASE / 1000:g} ns. Q, ERR and the shadow node hb must show the old value just before the "
        f"tested edge, and every level that is judged must lie within {RAIL_SHARE:.0%} of supply of a rail, "
        f"or the study stops. Searches bisect to {RESOLUTION} ps after both ends of the bracket have been "
        f"simulated and found to disagree, at the characteriser's transient step of {STEP:g} ps. One ngspice "
        "session runs each group of measurements for one netlist and corner, and the corners run in parallel.")
    lines += paragraph("Every figure in this file comes from the run identified below.")
    lines += table(["item", "value"], identity_rows(outcome, commit))

    lines += section(2, "Detection Window")
    lines += paragraph(
        "Tw is the width of the pulse p between its 50% points after a rising CLK edge. D is held low "
        "for this figure, so that the shadow latch does not switch. The opening and the close of the pulse "
        "are given from CLK. The switching shadow latch loads p, so Tw is also given for a D rise and for "
        f"a D fall {LONG_OFFSET / 1000:g} ns before the edge, in that order.")
    lines += paragraph(
        "The D-side close is the smallest offset of a D change after the CLK edge at which Q keeps the "
        f"stored value and neither Q nor ERR moves by more than {RAIL_SHARE:.0%} of supply from its rail "
        f"until {WAIT / 1000:g} ns after the change. This is the hold criterion of the characteriser "
        f"without its margin of {HOLD_MARGIN:g} ps. The shadow node hb must have settled at a rail by the "
        "end of the run. The figures are listed below.")
    lines += table(WINDOW_HEADER, window_rows(outcome))

    lines += section(3, "Clock to Q")
    lines += paragraph(
        f"CLK to Q is measured for both Q edges with D settled {LONG_OFFSET / 1000:g} ns before the edge. "
        f"The skew is the difference of the two over their mean, taken with {LOAD:g} fF on Q and held "
        f"against the {SKEW_LIMIT:.0%} balance rule. The rule is set at every load of the delay tables, so "
        f"a skew within it here meets the rule at {LOAD:g} fF only.")
    lines += paragraph(
        f"CLK to Q of the drawn {CELL} misses the {SKEW_LIMIT:.0%} balance rule at {corners.TYPICAL} at the "
        "heavier loads of its delay tables, 70 fF and 150 fF. This was found by a measurement of the "
        "extracted cell that is not part of this study's run, so no figure of it is given here; the "
        f"balance bench will print the figures once {CELL} has delay tables.")
    lines += table(DELAY_HEADER, delay_rows(outcome))

    lines += section(4, "Setup and ERR in Legal Captures")
    lines += paragraph(
        "The setup limit of each D edge is the offset before CLK at which CLK to Q has grown by "
        f"{SETUP_FACTOR - 1:.0%} over its long-offset value, with Q ending at the new rail.")
    lines += paragraph(
        f"ERR is watched in legal captures from the first ramp of the test until {WAIT / 1000:g} ns after "
        f"the last. D moves {LONG_OFFSET / 1000:g} ns before CLK, at the setup limit plus "
        f"{', '.join(str(margin) for margin in SETUP_MARGINS)} ps, and after CLK at the D-side close plus "
        f"{', '.join(f'{margin:g}' for margin in CLOSE_MARGINS)} ps. The table gives the number of "
        "captures and the largest distance of ERR from ground, with the capture where it was seen.")
    lines += table(LEGAL_HEADER, legal_rows(outcome))

    lines += section(5, "Least CLK Widths")
    lines += paragraph(
        f"A high width is a CLK pulse from low, with D at the new value {DATA_GAP / 1000:g} ns before the "
        f"pulse. A low width is a CLK pulse from high, with D at the new value {DATA_GAP / 1000:g} ns before "
        "the pulse, and the rising edge at its end stores the value. The main flip-flop has stored the value "
        "where Q ends at the new rail. The shadow latch has stored it where its node hb, which follows D, "
        f"ends at the new rail {WAIT / 1000:g} ns after the last CLK edge, long after the window has closed.")
    lines += paragraph(
        "The combined figure is the least width at which both parts store both values and ERR stays "
        f"within {RAIL_SHARE:.0%} of supply of ground from the tested pulse to the end of the run. It is "
        "never less than the larger of the two parts, and the table names the part that sets it, or ERR "
        f"where ERR needs a longer pulse than either part. {REFERENCE} is judged by Q alone.")
    lines += table(WIDTH_HEADER, width_rows(outcome))

    lines += section(6, f"Targets against {REFERENCE}")
    targets = target_rows(outcome)
    if targets:
        lines += paragraph(
            f"CLK to Q should be at most {DELAY_TARGET:g} times that of {REFERENCE}, for each Q edge and for "
            "the larger edge of each cell. The target is reported and not gated. The n-devices of the kit "
            "cell carry lvtn, and those of the sidelatch cells do not.")
        lines += table(TARGET_HEADER, targets)
    else:
        lines += paragraph(f"{REFERENCE} was not simulated in this run.")
    area = area_row(outcome)
    if area is not None:
        lines += paragraph(
            f"The area should be at most {AREA_TARGET:g} times that of {REFERENCE}. The area of {CELL} is "
            f"read from the SIZE of {netlist_name(LEF)}, and that of {REFERENCE} from the LEF of the hs "
            "platform.")
        lines += table(AREA_HEADER, [area])
    if outcome["areas"]["edff"] is not None:
        gates, chains, gaps = chain_figures()
        lines += paragraph(
            "The transistors of each cell and the transistors that each site holds are listed below.")
        lines += table(DENSITY_HEADER, density_rows(outcome))
        lines += paragraph(
            f"The cell plan {netlist_name(PLAN)} places {gates} gate columns, each an n and a p transistor, on {chains} "
            f"diffusion chains, and the {chains - 1} gaps between chains take {gaps:.2f} um "
            f"({gaps / SITE_WIDTH:.1f} sites). The blocks of the cell plan and their widths are listed below. A "
            "block runs from the middle of the diffusion gap before it to the middle of the gap after it, so "
            "each gap is split between its neighbours, and the first and last blocks take the cell edges.")
        lines += table(SITE_HEADER, site_rows(outcome["areas"]["edff"]))

    lines += section(7, "Extracted against Schematic")
    rows = extracted_rows(outcome)
    if rows is None:
        lines += paragraph(f"{netlist_name(EXTRACTED)} did not exist when the study ran, so no extracted "
                           "figures are given.")
    else:
        lines += paragraph(
            f"The window group without the setup search runs on {netlist_name(EXTRACTED)} at "
            f"{corners.TYPICAL}. Its figures are listed beside those of the schematic.")
        lines += table(EXTRACTED_HEADER, rows)
        lines += paragraph(
            f"The signal nets with the most wiring capacitance in {netlist_name(EXTRACTED)}, each capacitor "
            "counted on both of its nets, are listed below.")
        lines += table(WIRING_HEADER, [[net, f"{value:.2f}"] for net, value in wiring()])
    return "\n".join(lines)


def main(arguments=None):
    parser = Parser(prog=COMMAND, description=f"Window, delays and widths of {CELL} against {REFERENCE}")
    parser.add_argument("-o", "--output", type=Path,
                        help=f"write the report (usually {DEFAULT_DOC.relative_to(ROOT)})")
    parser.add_argument("--corner", action="append", metavar="NAME", help="corner (default: all three)")
    parser.add_argument("--netlist", type=Path, help=f"schematic netlist (default: {netlist_name(SCHEMATIC)})")
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER, help="run folder")
    options = parser.parse_args(arguments)

    commit = commit_name()
    try:
        outcome = run_study(options.corner or CORNERS, options.netlist, options.folder)
        text = summary(outcome, commit)
        document = report(outcome, commit) if options.output else None
    except (StudyError, ngspice.SimulationError, cdl.CdlError, BracketError, UndecidedError,
            corners.CornerError, OSError) as error:
        print(f"{STUDY}: {error}", file=sys.stderr)
        return 1
    print(text)

    if options.output:
        write_report(options.output, document)
        print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
