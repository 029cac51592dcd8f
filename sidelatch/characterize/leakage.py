# =============================================================================
# leakage.py    supply power of every static state
# =============================================================================

from pathlib import Path

from sidelatch import ngspice
from sidelatch.characterize import grid
from sidelatch.characterize.cells import input_steps, settled_levels
from sidelatch.characterize.netlist import GROUND_PORTS, SUPPLY_PORTS
from sidelatch.characterize.netlist import ports as netlist_ports
from sidelatch.characterize.session import CharacterizationError, Session

GROUP    = "leakage"
QUANTITY = "leakage"

# Stimulus and window (ns).
HOLD   = 2.0
SETTLE = 5.0
WINDOW = 5.0

# Largest leakage accepted (nW). More than this is a conducting path, not leakage.
POWER_LIMIT = 1000.0

# An output holds its level within this share of the supply over the window.
RAIL_SHARE = 0.1

# Settled: the mean current of the second half of the window over that of the first.
DRIFT       = "drift"
DRIFT_LIMIT = 0.01


# -----------------------------------------------------------------------------
# Levels of each state
# -----------------------------------------------------------------------------

def owner(state):
    return f"state {state.when}"


def input_levels(cell, state):
    """Input levels after each vector of the state."""
    return input_steps(cell, state.vectors, owner(state))


def output_levels(cell, state):
    """Level of each output at the end of the state's vectors, which must meet its condition."""
    return settled_levels(cell, state.vectors, state.when, owner(state))[1]


# -----------------------------------------------------------------------------
# Points and intervals
# -----------------------------------------------------------------------------

def point_name(index):
    return f"s{index}"


def point_labels(cell):
    """State condition of each point name, for messages."""
    return {point_name(index): state.when for index, state in enumerate(cell.leakage)}


def level_arc(pin, level):
    return f"{pin}.{'high' if level else 'low'}"


def current_interval(corner):
    """Open interval of the supply current (A)."""
    return (0.0, POWER_LIMIT * 1e-9 / corner.supply)


def level_interval(corner, level):
    """Open interval of an output voltage over the window (V)."""
    margin = RAIL_SHARE * corner.supply
    rail = corner.supply if level else 0.0
    return (rail - margin, rail + margin)


def drift_interval():
    return (1.0 - DRIFT_LIMIT, 1.0 + DRIFT_LIMIT)


def expected(cell):
    """Output levels of every state, in the order of cell.leakage."""
    if not cell.leakage:
        raise CharacterizationError(f"{cell.name} has no leakage state")
    return [output_levels(cell, state) for state in cell.leakage]


def points_and_intervals(cell, corner):
    points, intervals = [], {QUANTITY: current_interval(corner), DRIFT: drift_interval()}
    for index, outputs in enumerate(expected(cell)):
        points += [(QUANTITY, point_name(index)), (DRIFT, point_name(index))]
        for pin, level in outputs.items():
            arc = level_arc(pin, level)
            points.append((arc, point_name(index)))
            intervals[arc] = level_interval(corner, level)
    return tuple(points), intervals


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def node(pin, index):
    return f"{pin.lower()}_s{index}"


def source(pin, index, steps, supply):
    """Piecewise-linear source of one input over the state's vectors."""
    levels = [step[pin] * supply for step in steps]
    name = node(pin, index)
    pairs = [f"0 {levels[0]:g}"]
    for number in range(1, len(levels)):
        if levels[number] != levels[number - 1]:
            start = number * HOLD
            pairs.append(f"{start:g}n {levels[number - 1]:g}")
            pairs.append(f"{start + grid.SIDE_EDGE:g}n {levels[number]:g}")
    if len(pairs) == 1:
        return f"v{name} {name} 0 {levels[0]:g}"
    return f"v{name} {name} 0 pwl({' '.join(pairs)})"


def stop_time(cell):
    return max(len(state.vectors) for state in cell.leakage) * HOLD + SETTLE + WINDOW


def instance(cell, index, names):
    connections = []
    for name in names:
        if name in SUPPLY_PORTS:
            connections.append(f"vpwr_s{index}")
        elif name in GROUND_PORTS:
            connections.append("0")
        else:
            connections.append(node(name, index))
    return f"x_s{index} {' '.join(connections)} {cell.name}"


def deck(cell, corner, netlist):
    names = netlist_ports(cell, netlist)
    levels = expected(cell)
    stop = stop_time(cell)
    start = stop - WINDOW
    middle = stop - WINDOW / 2
    rule = "* " + "=" * 77
    lines = [
        f"* {cell.name} leakage at {corner.name}",
        rule,
        f"* deck.sp    leakage of every static state of {cell.name}",
        rule,
        ngspice.model_line(corner.process),
        f".temp {corner.temperature:g}",
        f".include {Path(netlist).resolve()}",
    ]
    for index, state in enumerate(cell.leakage):
        steps = input_levels(cell, state)
        # VPWR and VPB of an instance share its own source, so the well current is counted.
        lines += ["", f"* state {point_name(index)}: {state.when}",
                  f"vpwr_s{index} vpwr_s{index} 0 {corner.supply:g}"]
        lines += [source(pin, index, steps, corner.supply) for pin in cell.inputs]
        lines.append(instance(cell, index, names))

    lines += ["", ".control", "set num_threads=1", f"tran {grid.STEP:g}n {stop:g}n"]
    for index, outputs in enumerate(levels):
        point = point_name(index)
        lines += [f"* {point}: {cell.leakage[index].when}",
                  f"let supply_{point} = -i(vpwr_{point})",
                  f"meas tran leakage_{point} avg supply_{point} from={start:g}n to={stop:g}n",
                  f"echo {ngspice.TAG} {cell.name} {QUANTITY} {point} ok $&leakage_{point}",
                  f"meas tran early_{point} avg supply_{point} from={start:g}n to={middle:g}n",
                  f"meas tran late_{point} avg supply_{point} from={middle:g}n to={stop:g}n",
                  f"let drift_{point} = late_{point} / early_{point}",
                  f"echo {ngspice.TAG} {cell.name} {DRIFT} {point} ok $&drift_{point}"]
        for pin, level in outputs.items():
            # The least high or the greatest low level over the window, so a glitch also fails.
            measure = f"level_{pin.lower()}_{point}"
            kind = "min" if level else "max"
            lines += [f"meas tran {measure} {kind} v({node(pin, index)}) from={start:g}n to={stop:g}n",
                      f"echo {ngspice.TAG} {cell.name} {level_arc(pin, level)} {point} ok $&{measure}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def session(cell, corner, netlist):
    points, intervals = points_and_intervals(cell, corner)
    return Session(cell.name, corner.name, GROUP, deck(cell, corner, netlist), points, intervals)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def tables(cell, corner, values):
    """Leakage power of each state (nW), in the order of cell.leakage."""
    points, intervals = points_and_intervals(cell, corner)
    extra = sorted(set(values) - set(points))
    if extra:
        arc, point = extra[0]
        raise CharacterizationError(f"point {arc} {point} was not asked for")

    for arc, point in points:
        label = f"point {arc} {point} (state {point_labels(cell)[point]})"
        if (arc, point) not in values:
            raise CharacterizationError(f"no value for {label}")
        low, high = intervals[arc]
        value = values[(arc, point)]
        if not low < value < high:
            raise CharacterizationError(f"value {value:g} at {label} is outside ({low:g}, {high:g})")

    leakage = []
    for index, state in enumerate(cell.leakage):
        current = values[(QUANTITY, point_name(index))]
        power = current * corner.supply * 1e9
        leakage.append({"when": state.when, "power": float(f"{power:.6g}")})
    return {"leakage": leakage}
