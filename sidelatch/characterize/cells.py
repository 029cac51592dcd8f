# =============================================================================
# cells.py    logic, arcs and states of each characterised cell
# =============================================================================

import argparse
import re
import sys
from dataclasses import dataclass

from sidelatch.cells import CellsError, library_cells

from . import grid
from .session import CharacterizationError


@dataclass(frozen=True)
class Edge:
    """Input vectors applied in order, then one ramp of the related pin."""
    vectors:   tuple
    direction: str


@dataclass(frozen=True)
class Arc:
    related:     str
    output:      str
    timing_type: str
    sense:       str
    rise:        Edge
    fall:        Edge
    when:        str = ""


@dataclass(frozen=True)
class Hidden:
    """Energy of a pin that toggles while no output moves."""
    pin:     str
    vectors: tuple
    when:    str = ""


@dataclass(frozen=True)
class State:
    when:    str
    vectors: tuple


@dataclass(frozen=True)
class Latch:
    state:     str
    inverted:  str
    data_in:   str
    enable:    str


@dataclass(frozen=True)
class Constraint:
    """Setup and hold of pin against the closing edge of related, with the load on output as an axis."""
    pin:     str
    related: str
    edge:    str
    output:  str


@dataclass(frozen=True)
class Width:
    """Least high and low widths of pin, with the load on output as an axis."""
    pin:    str
    output: str


@dataclass(frozen=True)
class LoadRule:
    """The largest load on output at which a high width of pin still stores both values."""
    output: str
    pin:    str
    width:  float


@dataclass(frozen=True)
class Cell:
    name:        str
    drive:       int
    inputs:      tuple
    outputs:     dict
    clock:       dict
    arcs:        tuple
    leakage:     tuple
    capacitance: dict
    hidden:      tuple = ()
    latch:       Latch = None
    footprint:   str = ""
    constraints: tuple = ()
    widths:      tuple = ()
    load_rule:   LoadRule = None
    table_loads: tuple = ()


# -----------------------------------------------------------------------------
# Clock buffer
# -----------------------------------------------------------------------------

CLKBUF_4 = Cell(
    name        = "si_clkbuf_4",
    drive       = 4,
    inputs      = ("A",),
    outputs     = {"X": "A"},
    clock       = {"A": False},
    arcs        = (
        Arc("A", "X", "combinational", "positive_unate",
            rise = Edge(({"A": 0},), "rise"),
            fall = Edge(({"A": 1},), "fall")),
    ),
    leakage     = (
        State("!A", ({"A": 0},)),
        State("A",  ({"A": 1},)),
    ),
    capacitance = {"A": ({"A": 0},)},
    footprint   = "clkbuf",
)

# -----------------------------------------------------------------------------
# Positive latch
# -----------------------------------------------------------------------------

DLXTP_1 = Cell(
    name        = "si_dlxtp_1",
    drive       = 1,
    inputs      = ("D", "GATE"),
    outputs     = {"Q": "IQ"},
    clock       = {"D": False, "GATE": True},
    arcs        = (
        Arc("D", "Q", "combinational", "positive_unate",
            rise = Edge(({"GATE": 1, "D": 0},), "rise"),
            fall = Edge(({"GATE": 1, "D": 1},), "fall")),
        Arc("GATE", "Q", "rising_edge", "non_unate",
            rise = Edge(({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}, {"GATE": 0, "D": 1}), "rise"),
            fall = Edge(({"GATE": 1, "D": 1}, {"GATE": 0, "D": 1}, {"GATE": 0, "D": 0}), "rise")),
    ),
    hidden      = (
        Hidden("D",    ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}), "!GATE"),
        Hidden("GATE", ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}), "!D&!Q"),
        Hidden("GATE", ({"GATE": 1, "D": 1}, {"GATE": 0, "D": 1}), "D&Q"),
    ),
    leakage     = (
        State("!D&GATE",     ({"GATE": 1, "D": 0},)),
        State("D&GATE",      ({"GATE": 1, "D": 1},)),
        State("!D&!GATE&!Q", ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0})),
        State("D&!GATE&!Q",  ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}, {"GATE": 0, "D": 1})),
        State("!D&!GATE&Q",  ({"GATE": 1, "D": 1}, {"GATE": 0, "D": 1}, {"GATE": 0, "D": 0})),
        State("D&!GATE&Q",   ({"GATE": 1, "D": 1}, {"GATE": 0, "D": 1})),
    ),
    capacitance = {
        "D":    ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}),
        "GATE": ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}),
    },
    latch       = Latch("IQ", "IQ_N", "D", "GATE"),
    footprint   = "dlxtp",
    constraints = (Constraint("D", "GATE", "falling", "Q"),),
    widths      = (Width("GATE", "Q"),),
    load_rule   = LoadRule("Q", "GATE", grid.RULE_WIDTH),
)

CELLS = {cell.name: cell for cell in (CLKBUF_4, DLXTP_1)}


class DescriptionError(KeyError):
    pass


def table_loads(cell):
    """Loads of the output tables: those set by the load rule, else the grid of the drive (pF)."""
    if cell.table_loads:
        return tuple(cell.table_loads)
    if cell.load_rule is not None:
        raise CharacterizationError(f"{cell.name}: the loads of {cell.load_rule.output} wait for its load rule")
    return grid.loads(cell.drive)


def cell(name):
    if name not in CELLS:
        raise DescriptionError(f"no characterisation description of cell {name}")
    return CELLS[name]


def timed_cells(config=None):
    """Library cells with a characterisation description, in library order.

    A library cell without one has no timing views yet, and its liberty, logic
    and arcs items stand in signoff/pending.
    """
    timed = [name for name in library_cells(config) if name in CELLS]
    if not timed:
        raise DescriptionError("no library cell has a characterisation description")
    return timed


# -----------------------------------------------------------------------------
# Levels of the description
# -----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()])")


def input_steps(cell, vectors, owner):
    """Input levels after each vector, a pin keeping its level until it is set again."""
    if not vectors:
        raise CharacterizationError(f"{cell.name} {owner}: no input vector")
    levels, steps = {}, []
    for vector in vectors:
        for pin, level in vector.items():
            if pin not in cell.inputs:
                raise CharacterizationError(f"{cell.name} {owner}: {pin} is not an input")
            if level not in (0, 1):
                raise CharacterizationError(f"{cell.name} {owner}: {pin} is set to {level!r}")
        levels = {**levels, **vector}
        unset = [pin for pin in cell.inputs if pin not in levels]
        if unset:
            raise CharacterizationError(f"{cell.name} {owner}: {', '.join(unset)} left unset")
        steps.append(levels)
    return tuple(steps)


def tokens(expression):
    text, position, found = expression.strip(), 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise CharacterizationError(f"function {expression!r} cannot be read at {text[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def evaluate(expression, levels):
    """Value 0 or 1 of a function with !, &, ^, | and parentheses over named levels."""
    items = tokens(expression)
    if not items:
        raise CharacterizationError("empty function")
    position = 0

    def primary():
        nonlocal position
        if position >= len(items):
            raise CharacterizationError(f"function {expression!r} ends early")
        item = items[position]
        position += 1
        if item == "!":
            return 1 - primary()
        if item == "(":
            value = either()
            if position >= len(items) or items[position] != ")":
                raise CharacterizationError(f"function {expression!r} has an open parenthesis")
            position += 1
            return value
        if item in ("0", "1"):
            return int(item)
        if item in levels:
            return levels[item]
        raise CharacterizationError(f"function {expression!r} names {item}, whose level is not known")

    def both():
        nonlocal position
        value = primary()
        while position < len(items) and items[position] == "&":
            position += 1
            value &= primary()
        return value

    def differ():
        nonlocal position
        value = both()
        while position < len(items) and items[position] == "^":
            position += 1
            value ^= both()
        return value

    def either():
        nonlocal position
        value = differ()
        while position < len(items) and items[position] == "|":
            position += 1
            value |= differ()
        return value

    value = either()
    if position != len(items):
        raise CharacterizationError(f"function {expression!r} has {items[position]!r} left over")
    return value


def output_levels(cell, steps, owner):
    """Level of each output after the input steps, a latch keeping the data of its last open step."""
    levels = dict(steps[-1])
    latch = cell.latch
    if latch is not None:
        stored = None
        for step in steps:
            if evaluate(latch.enable, step):
                stored = evaluate(latch.data_in, step)
        if stored is None:
            raise CharacterizationError(f"{cell.name} {owner} does not open the latch, "
                                        "so its stored value is not known")
        levels[latch.state] = stored
        levels[latch.inverted] = 1 - stored
    return {pin: evaluate(function, levels) for pin, function in cell.outputs.items()}


def check_when(cell, when, inputs, outputs, owner):
    """Each literal of the condition must agree with the levels that the vectors reach."""
    known = {**inputs, **outputs}
    for literal in when.split("&"):
        name = literal.strip().lstrip("!")
        if name not in known:
            raise CharacterizationError(f"{cell.name} {owner} names {name!r}, "
                                        "which is neither an input nor an output")
        level = 0 if literal.strip().startswith("!") else 1
        if known[name] != level:
            raise CharacterizationError(f"{cell.name} {owner}: "
                                        f"its vectors leave {name} at {known[name]}")


def settled_levels(cell, vectors, when, owner):
    """Input steps and output levels of the vectors, which must meet the condition."""
    steps = input_steps(cell, vectors, owner)
    outputs = output_levels(cell, steps, owner)
    check_when(cell, when, steps[-1], outputs, owner)
    return steps, outputs


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.characterize.cells",
                                     description="Print the library cells that have timing views.")
    parser.parse_args(argv)
    try:
        names = timed_cells()
    except (CellsError, DescriptionError) as error:
        text = error.args[0] if isinstance(error, DescriptionError) else error
        print(f"sidelatch.characterize.cells: error: {text}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
