# =============================================================================
# conftest.py    library cells and their built views
# =============================================================================

import os
from pathlib import Path

import pytest

from sidelatch import cells

ROOT = Path(__file__).parent.parent


def library_cells():
    """Cells of [library] cells in signoff/sidelatch.toml, or of a CELLS given to make."""
    if os.environ.get("CELLS", "").split():
        return os.environ["CELLS"].split()
    return cells.library_cells()


def pytest_generate_tests(metafunc):
    if "library_cell" in metafunc.fixturenames:
        metafunc.parametrize("library_cell", library_cells())


def gds_of(cell):
    """build/gds/CELL.gds, failing the calling test when it cannot be read."""
    plan = ROOT / "layout" / "plans" / f"{cell}.py"
    if not plan.is_file():
        pytest.fail(f"{cell} is a library cell but has no plan {plan.relative_to(ROOT)}", pytrace=False)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} not found: run make views", pytrace=False)
    return gds


@pytest.fixture
def built_gds():
    """Look-up of a built GDS, called inside the test so that a missing file fails it."""
    return gds_of
