# =============================================================================
# pulse_width.py    least GATE high width that si_dlxtp_1 stores
# =============================================================================

import argparse
import hashlib
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from sidelatch import cdl, corners, ngspice
from sidelatch.studies.report import banner, commit_name, paragraph, section, table, write_report

STUDY       = "pulse_width"
COMMAND     = "python3 -m sidelatch.studies.pulse_width"
ROOT        = Path(__file__).resolve().parents[2]
RUN_FOLDER  = ROOT / "build" / "studies" / STUDY
DEFAULT_DOC = ROOT / "doc" / "studies" / f"{STUDY}.rst"
CELL        = "si_dlxtp_1"
NETLIST     = ROOT / "cdl" / f"{CELL}.cdl"

# -----------------------------------------------------------------------------
# Stimulus and search (times in ps)
# -----------------------------------------------------------------------------

LOADS         = (5, 150)
VALUES        = (1, 0)
EDGE          = 100
FIRST_FALL    = 500
DATA_LEAD     = 1000
GATE_RISE     = 2000
CHECK_DELAY   = 5000
STEP          = 5

LOW           = 16
HIGH          = 2064
RESOLUTION    = 1
PROBE_WIDTH   = 200
RAIL_SHARE    = 0.10


class BracketError(ValueError):
    pass


class UndecidedError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Bisection over whole picoseconds
# -----------------------------------------------------------------------------

def check_bracket(low, high, resolution):
    for number in (low, high, resolution):
        if int(number) != number:
            raise BracketError(f"{number} is not a whole number of picoseconds")
    if resolution < 1:
        raise BracketError(f"resolution {resolution} is below one picosecond")
    if low == high:
        raise BracketError(f"bracket {low} to {high} is empty")


def bisection_steps(low, high, resolution):
    """Midpoints needed to bring the bracket within the resolution."""
    check_bracket(low, high, resolution)
    span, steps = abs(high - low), 0
    while span > resolution:
        span = (span + 1) // 2
        steps += 1
    return steps


def bisect(stores, low, high, resolution, outcomes=("store the new value", "lose the new value")):
    """Return (lost, kept), the widest width that loses and the narrowest that stores."""
    check_bracket(low, high, resolution)
    low_stores, high_stores = bool(stores(low)), bool(stores(high))
    if low_stores == high_stores:
        state = outcomes[0] if low_stores else outcomes[1]
        raise BracketError(f"both bracket ends {low} and {high} {state}")
    lost, kept = (high, low) if low_stores else (low, high)
    while abs(kept - lost) > resolution:
        middle = (lost + kept) // 2
        if stores(middle):
            kept = middle
        else:
            lost = middle
    return lost, kept


# -----------------------------------------------------------------------------
# Storage judgement
# -----------------------------------------------------------------------------

def rail(value, supply):
    return supply if value else 0.0


def judge(voltage, value, supply):
    """True where Q shows value, False where it shows the other value."""
    margin = RAIL_SHARE * supply
    if abs(voltage - rail(value, supply)) <= margin:
        return True
    if abs(voltage - rail(1 - value, supply)) <= margin:
        return False
    raise UndecidedError(f"Q at {voltage:.4g} V is within {RAIL_SHARE:.0%} of neither rail")


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    value: int
    load: int

    @property
    def name(self):
        return f"store{self.value}_{self.load}f"

    @property
    def old(self):
        return 1 - self.value


CASES = [Case(value, load) for load in LOADS for value in VALUES]


def session_runs(low=LOW, high=HIGH, resolution=RESOLUTION):
    # The session runs a fixed number of steps, which every path takes only on such a bracket.
    steps = bisection_steps(low, high, resolution)
    if abs(high - low) != resolution * 2 ** steps:
        raise BracketError(f"bracket {low} to {high} is not {resolution} times a power of two")
    return ["low", "high", "probe"] + [str(index) for index in range(1, steps + 1)]


def session_points(cases=CASES):
    points = []
    for run in session_runs():
        quantities = ["width", "before", "after"] + (["storage", "output"] if run == "probe" else [])
        points += [(f"{quantity}_{case.name}", run) for case in cases for quantity in quantities]
    return points


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def transistor_lines(text, cell=CELL):
    """Subcircuit of the CDL with each M device written as a model instance."""
    subcircuit = cdl.check_netlist(text, cell, cdl.plan_ports(cell))
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for device in subcircuit.devices:
        width = float(device.params["W"])
        length = device.params["L"]
        multiplier = device.multiplier
        areas = " ".join(f"{name}={value:.4g}" for name, value in corners.diffusion(width).items())
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
            f" l={length} w={width:g} nf=1 {areas} mult={multiplier} m={multiplier}")
    lines.append(".ends")
    return lines


def gate_source(case, supply):
    # Pulses narrower than the edge are triangles, so the width stays the 50% to 50% time.
    width = f"width_{case.name}"
    peak_start = f"{GATE_RISE}+min({width},{EDGE})/2"
    peak_end = f"{peak_start}+max({width}-{EDGE},0.001)"
    level = f"{supply:g}*min(1,0.5+{width}/{2 * EDGE})"
    points = [
        ("0", f"{supply:g}"),
        (f"{FIRST_FALL - EDGE / 2:g}", f"{supply:g}"),
        (f"{FIRST_FALL + EDGE / 2:g}", "0"),
        (f"{GATE_RISE - EDGE / 2:g}", "0"),
        (f"{{({peak_start})*1e-12}}", f"{{{level}}}"),
        (f"{{({peak_end})*1e-12}}", f"{{{level}}}"),
        (f"{{({GATE_RISE}+{width}+{EDGE / 2:g})*1e-12}}", "0"),
    ]
    pairs = " ".join(f"{moment if moment.startswith('{') else moment + 'p'} {voltage}"
                     for moment, voltage in points)
    return f"vgate_{case.name} gate_{case.name} 0 pwl({pairs})"


def data_source(case, supply):
    change = GATE_RISE - DATA_LEAD
    old, new = rail(case.old, supply), rail(case.value, supply)
    return (f"vd_{case.name} d_{case.name} 0 pwl(0 {old:g} {change - EDGE / 2:g}p {old:g}"
            f" {change + EDGE / 2:g}p {new:g})")


def run_block(run, cases, widths):
    lines = [f"* run {run}"]
    lines += [f"alterparam width_{case.name} = {widths[case]}" for case in cases]
    lines += ["reset", f"tran {STEP}p {stop_time()}p"]
    for case in cases:
        name = case.name
        lines += [
            f"meas tran before_{name} find v(q_{name}) at={GATE_RISE - EDGE}p",
            f"let check_{name} = ({GATE_RISE} + {widths[case]} + {CHECK_DELAY}) * 1e-12",
            f"meas tran after_{name} find v(q_{name}) at=$&check_{name}",
            f"echo {ngspice.TAG} {STUDY} width_{name} {run} ok {widths[case]}",
            f"echo {ngspice.TAG} {STUDY} before_{name} {run} ok $&before_{name}",
            f"echo {ngspice.TAG} {STUDY} after_{name} {run} ok $&after_{name}",
        ]
        if run == "probe":
            fall = GATE_RISE + PROBE_WIDTH
            lines += [
                f"meas tran storage_{name} find v(x_{name}.x) at={fall}p",
                f"meas tran output_{name} find v(q_{name}) at={fall}p",
                f"echo {ngspice.TAG} {STUDY} storage_{name} {run} ok $&storage_{name}",
                f"echo {ngspice.TAG} {STUDY} output_{name} {run} ok $&output_{name}",
            ]
    return lines


def bisection_block(step, cases, supply):
    # The session bisects by itself, because ngspice cannot ask Python for the next width.
    lines = [f"* bisection step {step}"]
    for case in cases:
        name = case.name
        lines += [f"let middle_{name} = floor(($lost_{name} + $kept_{name}) / 2)",
                  f"set middle_{name} = \"$&middle_{name}\""]
    lines += run_block(str(step), cases, {case: f"$middle_{case.name}" for case in cases})
    for case in cases:
        name = case.name
        bound = (1 - RAIL_SHARE) * supply if case.value else RAIL_SHARE * supply
        test = "gt" if case.value else "lt"
        lines += [f"if after_{name} {test} {bound:.4g}",
                  f"  set kept_{name} = $middle_{name}",
                  "else",
                  f"  set lost_{name} = $middle_{name}",
                  "end"]
    return lines


def stop_time():
    return GATE_RISE + HIGH + EDGE + CHECK_DELAY


def deck(subcircuit, corner, cases=CASES):
    """Session deck over the subcircuit lines of the cell at one corner."""
    rule = "* " + "=" * 77
    lines = [
        f"* {CELL} least GATE high width",
        rule,
        f"* deck.sp    generated by {COMMAND}",
        rule,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        *(f".param width_{case.name}={HIGH}" for case in cases),
        "",
        *subcircuit,
        "",
        f"vpwr vpwr 0 {corner.supply:g}",
        "vgnd vgnd 0 0",
    ]
    for case in cases:
        name = case.name
        lines += [data_source(case, corner.supply), gate_source(case, corner.supply),
                  f"x_{name} d_{name} gate_{name} vgnd vgnd vpwr vpwr q_{name} {CELL}",
                  f"cload_{name} q_{name} 0 {case.load}f"]

    lines += ["", ".control", "set num_threads=1"]
    lines += run_block("low", cases, {case: LOW for case in cases})
    lines += run_block("high", cases, {case: HIGH for case in cases})
    lines += run_block("probe", cases, {case: PROBE_WIDTH for case in cases})
    for case in cases:
        lines += [f"set lost_{case.name} = {LOW}", f"set kept_{case.name} = {HIGH}"]
    for step in range(1, bisection_steps(LOW, HIGH, RESOLUTION) + 1):
        lines += bisection_block(step, cases, corner.supply)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Analysis
# -----------------------------------------------------------------------------

@dataclass
class Result:
    case: Case
    lost: int
    kept: int
    probe_stores: bool
    probe_storage: float
    probe_output: float


def analyse(values, case, runs, supply):
    """Replay the session's bisection and check each run of one case."""
    recorded = {}
    for run in runs:
        width = values[(f"width_{case.name}", run)]
        if width != int(width):
            raise ngspice.SimulationError(f"{case.name} run {run} simulated width {width:g} ps")
        before = values[(f"before_{case.name}", run)]
        after = values[(f"after_{case.name}", run)]
        try:
            held = judge(before, case.old, supply)
            stored = judge(after, case.value, supply)
        except UndecidedError as error:
            raise UndecidedError(f"{case.name} at {int(width)} ps: {error}") from None
        if not held:
            raise ngspice.SimulationError(f"{case.name} at {int(width)} ps did not hold the old value")
        recorded[run] = (int(width), stored)

    by_width = {}
    for run, (width, stored) in recorded.items():
        if by_width.setdefault(width, stored) != stored:
            raise UndecidedError(f"{case.name} at {width} ps was judged both ways")

    requested = []

    def stores(width):
        if width not in by_width:
            raise ngspice.SimulationError(f"{case.name}: the bisection asks for {width} ps, "
                                          "which the session did not simulate")
        requested.append(width)
        return by_width[width]

    try:
        lost, kept = bisect(stores, LOW, HIGH, RESOLUTION)
    except BracketError as error:
        raise BracketError(f"{case.name}: {error}") from None
    session_widths = {recorded[run][0] for run in runs if run != "probe"}
    if set(requested) != session_widths:
        raise ngspice.SimulationError(f"{case.name}: the session and the bisection simulated different widths")

    probe_stores = by_width[PROBE_WIDTH]
    if probe_stores != (PROBE_WIDTH >= kept):
        raise UndecidedError(f"{case.name}: {PROBE_WIDTH} ps disagrees with the boundary {lost} to {kept} ps")
    return Result(case, lost, kept, probe_stores, values[(f"storage_{case.name}", "probe")],
                  values[(f"output_{case.name}", "probe")])


def session(subcircuit, corner, folder=RUN_FOLDER, cases=CASES):
    """Run the deck in one ngspice session and return the result of each case."""
    points = session_points(cases)
    values = ngspice.run(deck(subcircuit, corner, cases), folder, STUDY, points, (-corner.supply, 2 * HIGH))
    return [analyse(values, case, session_runs(), corner.supply) for case in cases]


def run_study(netlist=NETLIST):
    started = time.monotonic()
    corner = corners.corner()
    text = Path(netlist).read_text()
    results = session(transistor_lines(text), corner)
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    return {"results": results, "corner": corner, "digest": digest, "seconds": time.monotonic() - started}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

RESULT_HEADER = ["Q load (fF)", "stored value", "widest lost (ps)", "least kept (ps)",
                 f"X at {PROBE_WIDTH} ps fall (V)", f"Q at {PROBE_WIDTH} ps fall (V)", f"Q after {PROBE_WIDTH} ps"]


def result_rows(outcome):
    return [[f"{result.case.load}", f"{result.case.value}", f"{result.lost}", f"{result.kept}",
             f"{result.probe_storage:.2f}", f"{result.probe_output:.2f}",
             "new value" if result.probe_stores else "old value"] for result in outcome["results"]]


def corner_text(corner):
    return f"{corner.process}, {corner.supply:.2f} V, {corner.temperature:g} C"


def summary(outcome, commit):
    lines = table(RESULT_HEADER, result_rows(outcome))
    lines += [f"command   {COMMAND}",
              f"commit    {commit}",
              f"netlist   cdl/{CELL}.cdl, sha256 {outcome['digest']}",
              f"corner    {corner_text(outcome['corner'])}",
              f"run time  {outcome['seconds']:.1f} s"]
    return "\n".join(lines)


def report(outcome, commit):
    corner = outcome["corner"]
    loads = " and with ".join(f"{load} fF" for load in LOADS)
    lines = banner(f"{STUDY}.rst", f"least GATE high width that {CELL} stores")
    lines += ["Pulse Width Study", "=================", ""]

    lines += section(1, "Design")
    lines += paragraph(
        f"The deck takes the devices of cdl/{CELL}.cdl as model instances with the single-finger "
        f"xschem diffusion defaults ({corners.DIFFUSION_LENGTH:.2f} um diffusion length). D is set to the "
        f"new value {DATA_LEAD / 1000:g} ns before GATE rises, and GATE stays high for a width w measured "
        f"between the 50% points of {EDGE} ps edges. A pulse narrower than its edges is a triangle with "
        f"the same 50% points. Q is loaded with {loads}, the largest load per unit of drive of the "
        f"table grid (architecture section 6). A value counts as stored when Q lies within {RAIL_SHARE:.0%} of its "
        f"rail {CHECK_DELAY / 1000:g} ns after the falling edge of GATE. Each run also requires that Q "
        "holds the old value just before GATE rises, and an undecided or missing point stops the study.")
    lines += paragraph(
        f"The cases are bisected together in one ngspice session to {RESOLUTION} ps between {LOW} ps "
        f"and {HIGH} ps with a {STEP} ps transient step, and the study replays the bisection of the "
        "session in Python and stops where the two disagree. One further run at "
        f"w = {PROBE_WIDTH} ps records X and Q at the falling edge of GATE (50%).")
    lines += paragraph("Every figure in this file comes from the run identified below.")
    lines += table(["item", "value"], [
        ["generated by", f"``{COMMAND}``"],
        ["source revision", commit],
        ["corner", f"{corner.name} ({corner_text(corner)}), combined sky130 models"],
        ["netlist", f"cdl/{CELL}.cdl (sha256 prefix {outcome['digest']})"],
        ["run time", f"{outcome['seconds']:.0f} s"],
    ])

    lines += section(2, "Least Widths")
    lines += paragraph("The least GATE high width for each load and stored value is listed below, "
                       f"with the state of the latch at the end of a {PROBE_WIDTH} ps pulse.")
    lines += table(RESULT_HEADER, result_rows(outcome))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Least GATE high width stored by {CELL}")
    parser.add_argument("-o", "--output", type=Path, help=f"write the report (usually {DEFAULT_DOC.relative_to(ROOT)})")
    options = parser.parse_args(arguments)

    commit = commit_name()
    try:
        outcome = run_study()
    except (ngspice.SimulationError, cdl.CdlError, OSError, ValueError) as error:
        print(f"{STUDY}: {error}", file=sys.stderr)
        return 1
    print(summary(outcome, commit))

    if options.output:
        write_report(options.output, report(outcome, commit))
        print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
