# =============================================================================
# test_layout_columns.py    column placement along both rows
# =============================================================================

import pytest

from sidelatch.layout import columns
from sidelatch.layout.cell import PlanError
from sidelatch.layout.columns import Columns


def inverter_pair(start=0.26):
    placed = Columns(start)
    placed.contact("a", "A", "A")
    placed.gate("g1", "X", "X", 0.42, 0.84)
    placed.contact("s", "S", "S")
    placed.gate("g2", "Y", "Y", 0.42, 0.84, length=0.35)
    placed.contact("b", "B", "B")
    return placed


# -----------------------------------------------------------------------------
# Least distances
# -----------------------------------------------------------------------------

def test_least_distances_follow_the_rules():
    assert columns.contact_to_gate() == 0.215
    assert columns.contact_to_gate(0.35) == 0.315
    assert columns.gate_to_gate() == 0.36
    assert columns.gate_to_gate(0.15, 0.35) == 0.46
    assert columns.contact_to_contact() == 0.52


def test_columns_lie_at_their_least_distance():
    placed = inverter_pair()
    assert [entry["x"] for entry in placed.entries] == [0.26, 0.475, 0.69, 1.005, 1.32]
    assert placed.last == 1.32


@pytest.mark.parametrize("space", [0.215, 0.34])
def test_space_at_or_over_the_least_is_kept(space):
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    assert placed.gate("g", "X", "X", 0.42, 0.42, space=space) == round(0.26 + space, 4)


@pytest.mark.parametrize("space", [0.21, 0.0])
def test_space_under_the_least_is_refused(space):
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    with pytest.raises(PlanError, match="under the least 0.215 um"):
        placed.gate("g", "X", "X", 0.42, 0.42, space=space)


def test_gap_puts_the_next_contact_past_the_diffusion_spacing():
    placed = inverter_pair()
    placed.gap()
    assert placed.contact("c", "C", "C") == round(1.32 + 0.52, 4)


def test_contact_nearer_than_the_diffusion_spacing_is_refused():
    placed = inverter_pair()
    placed.gap()
    with pytest.raises(PlanError, match="under the least 0.52 um"):
        placed.contact("c", "C", "C", space=0.515)


def test_shared_diffusion_lies_midway_and_keeps_the_poly_spacing():
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    placed.gate("g1", "X", "X", 0.42, 0.42)
    placed.contact("x", None, None)
    placed.gate("g2", "Y", "Y", 0.42, 0.42)
    placed.contact("s", "S", "S")
    assert placed.x("g2") - placed.x("g1") == pytest.approx(0.36)
    assert placed.x("x") == pytest.approx((placed.x("g1") + placed.x("g2")) / 2)


# -----------------------------------------------------------------------------
# Chains
# -----------------------------------------------------------------------------

def test_chains_split_at_gaps_and_name_the_supplies():
    placed = inverter_pair()
    placed.gap()
    placed.contact("c", "C", "C")
    placed.gate("g3", "Z", "W", 0.42, 0.60)
    placed.contact("d", None, "S")
    placed.gate("g4", "V", "V", 0.42, 0.42)
    placed.contact("e", "E", "E")
    n_chains, p_chains = placed.chains("n"), placed.chains("p")
    assert len(n_chains) == len(p_chains) == 2
    assert n_chains[0] == [(0.26, "A"), (0.475, "X", 0.42), (0.69, "VGND"), (1.005, "Y", 0.42, 0.35), (1.32, "B")]
    assert p_chains[0][2] == (0.69, "VPWR")
    assert [item[1] for item in n_chains[1]] == ["C", "Z", None, "V", "E"]
    assert [item[1] for item in p_chains[1]] == ["C", "W", "VPWR", "V", "E"]
    assert p_chains[1][1][2] == 0.60


def test_gates_and_lookup():
    placed = inverter_pair()
    assert [gate["name"] for gate in placed.gates()] == ["g1", "g2"]
    with pytest.raises(PlanError, match="no column nokit"):
        placed.x("nokit")


# -----------------------------------------------------------------------------
# Refused orders
# -----------------------------------------------------------------------------

def test_two_contacts_without_a_gap_are_refused():
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    with pytest.raises(PlanError, match="need a gap"):
        placed.contact("b", "B", "B")


@pytest.mark.parametrize("n, p", [(None, "A"), ("A", None)])
def test_row_starting_without_a_contact_is_refused(n, p):
    with pytest.raises(PlanError, match="must start on a contact"):
        Columns(0.26).contact("a", n, p)


def test_gate_first_is_refused():
    with pytest.raises(PlanError, match="must start on a contact"):
        Columns(0.26).gate("g", "X", "X", 0.42, 0.42)


def test_gap_after_a_gate_is_refused():
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    placed.gate("g", "X", "X", 0.42, 0.42)
    with pytest.raises(PlanError, match="a gap must follow a contact"):
        placed.gap()


def test_gap_after_a_contact_on_one_row_is_refused():
    placed = Columns(0.26)
    placed.contact("a", "A", "A")
    placed.gate("g", "X", "X", 0.42, 0.42)
    placed.contact("b", None, "B")
    with pytest.raises(PlanError, match="on both rows"):
        placed.gap()


def test_gate_after_a_gap_is_refused():
    placed = inverter_pair()
    placed.gap()
    with pytest.raises(PlanError, match="followed by a contact"):
        placed.gate("g3", "Z", "Z", 0.42, 0.42)


def test_name_placed_twice_is_refused():
    placed = inverter_pair()
    placed.gap()
    with pytest.raises(PlanError, match="placed twice"):
        placed.contact("a", "A", "A")


@pytest.mark.parametrize("finish", ["gate", "gap"])
def test_chains_must_end_on_a_contact(finish):
    placed = inverter_pair()
    if finish == "gap":
        placed.gap()
    else:
        placed.entries.append({"kind": "gate", "name": "g3", "n": "Z", "p": "Z",
                               "w": {"n": 0.42, "p": 0.42}, "length": 0.15, "x": 2.0})
    with pytest.raises(PlanError, match="must end on a contact"):
        placed.chains("n")


def test_unknown_row_is_refused():
    with pytest.raises(PlanError, match="neither n nor p"):
        inverter_pair().chains("x")
