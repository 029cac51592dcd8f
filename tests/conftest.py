# =============================================================================
# conftest.py    library cells of the Makefile and their built views
# =============================================================================

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def library_cells():
    """Cells of the Makefile line CELLS, or of a CELLS given to make."""
    if os.environ.get("CELLS", "").split():
        return os.environ["CELLS"].split()
    match = re.search(r"^CELLS\s*:=(.*)$", (ROOT / "Makefile").read_text(), re.M)
    if match is None or not match.group(1).split():
        raise RuntimeError("Makefile has no CELLS := line")
    return match.group(1).split()


def pytest_generate_tests(metafunc):
    if "library_cell" in metafunc.fixturenames:
        metafunc.parametrize("library_cell", library_cells())


def gds_of(cell):
    """build/gds/CELL.gds, failing the calling test when it cannot be read."""
    plan = ROOT / "layout" / "plans" / f"{cell}.py"
    if not plan.is_file():
        pytest.fail(f"{cell} is in the Makefile CELLS but has no plan {plan.relative_to(ROOT)}", pytrace=False)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} not found: run make views", pytrace=False)
    return gds


@pytest.fixture
def built_gds():
    """Look-up of a built GDS, called inside the test so that a missing file fails it."""
    return gds_of
