# =============================================================================
# test_characterize_conditions.py    when conditions of the cell descriptions
# =============================================================================

import dataclasses
from pathlib import Path

import pytest

from sidelatch import corners
from sidelatch.characterize import cells, grid, transient
from sidelatch.characterize.session import CharacterizationError

TESTS     = Path(__file__).parent
NETLISTS  = TESTS / "cases" / "characterize" / "transient"
TYPICAL   = corners.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
LATCH     = dataclasses.replace(cells.cell("si_dlxtp_1"), table_loads=grid.loads(1, 0.0371))


# -----------------------------------------------------------------------------
# When conditions
# -----------------------------------------------------------------------------

def test_gate_hidden_energy_covers_both_stored_values():
    # GATE toggles with Q unmoved whenever D equals Q, so both stored values need an entry.
    conditions = [entry.when for entry in LATCH.hidden if entry.pin == "GATE"]
    for levels in ({"D": 0, "Q": 0}, {"D": 1, "Q": 1}):
        assert any(cells.evaluate(when, levels) for when in conditions), \
            f"no GATE internal_power condition holds at {levels}: {conditions}"


def contradicting_hidden():
    wrong = cells.Hidden("GATE", ({"GATE": 1, "D": 1}, {"GATE": 0, "D": 1}), "!D&!Q")
    return dataclasses.replace(LATCH, hidden=(wrong,)), "GATE"


def contradicting_arc():
    arc = LATCH.arcs[0]
    return dataclasses.replace(LATCH, arcs=(dataclasses.replace(arc, when="!GATE"), LATCH.arcs[1])), "D"


@pytest.mark.parametrize("make", [contradicting_hidden, contradicting_arc])
def test_when_that_its_vectors_contradict_fails(make):
    cell, pin = make()
    with pytest.raises(CharacterizationError):
        transient.session(cell, TYPICAL, NETLISTS / "si_dlxtp_1.spice", pin)


@pytest.mark.parametrize("make, message", [
    (contradicting_hidden, r"si_dlxtp_1 GATE\.hidden when !D&!Q: its vectors leave D at 1"),
    (contradicting_arc,    r"si_dlxtp_1 arc D-Q rise when !GATE: its vectors leave GATE at 1"),
])
def test_contradiction_names_cell_entry_and_condition(make, message):
    cell, pin = make()
    with pytest.raises(CharacterizationError, match=message):
        transient.group(cell, pin)


def test_condition_on_the_stored_value_is_checked():
    wrong = cells.Hidden("GATE", ({"GATE": 1, "D": 0}, {"GATE": 0, "D": 0}), "!D&Q")
    cell = dataclasses.replace(LATCH, hidden=(wrong,))
    with pytest.raises(CharacterizationError, match="leave Q at 0"):
        transient.group(cell, "GATE")


def test_condition_naming_an_unknown_pin_fails():
    arc = dataclasses.replace(LATCH.arcs[0], when="GATE&CLK")
    cell = dataclasses.replace(LATCH, arcs=(arc, LATCH.arcs[1]))
    with pytest.raises(CharacterizationError, match="names 'CLK', which is neither an input nor an output"):
        transient.group(cell, "D")


def test_condition_that_its_vectors_meet_is_accepted():
    arc = dataclasses.replace(LATCH.arcs[0], when="GATE")
    cell = dataclasses.replace(LATCH, arcs=(arc, LATCH.arcs[1]))
    assert transient.group(cell, "D").arcs[0].arc.when == "GATE"


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_condition_of_the_descriptions_meets_its_vectors(name):
    cell = LATCH if name == LATCH.name else cells.cell(name)
    for pin in cell.inputs:
        transient.group(cell, pin)
    assert all(entry.when for entry in cell.hidden)
