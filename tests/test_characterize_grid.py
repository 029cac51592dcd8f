# =============================================================================
# test_characterize_grid.py    table axes and cell descriptions
# =============================================================================

import pytest

from sidelatch import cells as library
from sidelatch.characterize import cells, grid

# -----------------------------------------------------------------------------
# Axes
# -----------------------------------------------------------------------------

def test_slews_span_and_hold_the_nominal_slew():
    assert len(grid.SLEWS) == 7
    assert (grid.SLEWS[0], grid.SLEWS[-1]) == (0.01, 1.5)
    assert grid.NOMINAL_SLEW in grid.SLEWS
    assert list(grid.SLEWS) == sorted(set(grid.SLEWS))


@pytest.mark.parametrize("drive, largest", [(1, 0.15), (4, 0.6)])
def test_loads_scale_with_drive(drive, largest):
    loads = grid.loads(drive)
    assert len(loads) == 7
    assert loads[0] == 0.0005
    assert loads[-1] == pytest.approx(largest)
    assert grid.nominal_load(drive) in loads
    assert list(loads) == sorted(set(loads))


@pytest.mark.parametrize("drive", [0, -1, 1.5, "4"])
def test_bad_drive_fails(drive):
    with pytest.raises(grid.GridError, match="drive"):
        grid.loads(drive)


def test_ramp_time_is_the_full_straight_ramp():
    assert grid.ramp_time(0.1) == pytest.approx(0.1 / 0.6)


# -----------------------------------------------------------------------------
# Descriptions
# -----------------------------------------------------------------------------

def test_every_library_cell_is_described():
    for name in library.library_cells():
        assert cells.cell(name).name == name


def test_unknown_cell_fails():
    with pytest.raises(cells.DescriptionError, match="nokit_inv_1"):
        cells.cell("nokit_inv_1")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_arcs_and_states_use_the_cell_pins(name):
    cell = cells.cell(name)
    pins = set(cell.inputs)
    for arc in cell.arcs:
        assert arc.related in pins and arc.output in cell.outputs
        for edge in (arc.rise, arc.fall):
            assert edge.direction in ("rise", "fall")
            assert all(set(vector) <= pins for vector in edge.vectors)
    for state in cell.leakage:
        assert all(set(vector) == pins for vector in state.vectors)
    assert set(cell.capacitance) == pins
    assert set(cell.clock) == pins
