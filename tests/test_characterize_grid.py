# =============================================================================
# test_characterize_grid.py    table axes and cell descriptions
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import cells as library
from sidelatch.characterize import cells, grid

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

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

def test_timed_cells_are_the_described_library_cells_in_order():
    names = library.library_cells()
    timed = cells.timed_cells()
    assert timed == [name for name in names if name in cells.CELLS]
    assert [cells.cell(name).name for name in timed] == timed


def test_library_cell_without_timing_views_is_pending():
    rows = [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    untimed = [name for name in library.library_cells() if name not in cells.CELLS]
    for name in untimed:
        for check in ("liberty", "logic", "arcs"):
            assert any(row.startswith(f"sidelatch:{check}:") and name in row for row in rows), \
                f"{name} has no timing views and no sidelatch:{check} row in signoff/pending"


def test_timed_cells_of_a_library_with_none_described_fail(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[library]\ncells = ["nokit_inv_1"]\n')
    with pytest.raises(cells.DescriptionError, match="no library cell has a characterisation description"):
        cells.timed_cells(config)


def test_timed_cells_command_prints_the_list(capsys):
    assert cells.main([]) == 0
    assert capsys.readouterr().out.split() == cells.timed_cells()


def test_timed_cells_command_fails_on_a_missing_configuration(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr("sidelatch.cells.CONFIG", tmp_path / "missing.toml")
    assert cells.main([]) == 1
    assert "signoff configuration not found" in capsys.readouterr().err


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
