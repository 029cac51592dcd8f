# =============================================================================
# cells.py    logic, arcs and states of each characterised cell
# =============================================================================

from dataclasses import dataclass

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
)

CELLS = {cell.name: cell for cell in (CLKBUF_4, DLXTP_1)}


class DescriptionError(KeyError):
    pass


def cell(name):
    if name not in CELLS:
        raise DescriptionError(f"no characterisation description of cell {name}")
    return CELLS[name]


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
