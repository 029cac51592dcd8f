# =============================================================================
# conftest.py    library cells, built views and shared runs
# =============================================================================

import contextlib
import io
import os
from pathlib import Path

import pytest

from sidelatch import cells
from sidelatch.characterize import run

ROOT    = Path(__file__).parent.parent
TYPICAL = "tt_025C_1v80"
BUFFER  = "si_clkbuf_4"

# Session fixtures of shared ngspice runs, each kept on one pytest-xdist worker.
SHARED_RUNS = {"buffer_at_typical"}


def library_cells():
    """Cells of [library] cells in signoff/sidelatch.toml, or of a CELLS given to make."""
    if os.environ.get("CELLS", "").split():
        return os.environ["CELLS"].split()
    return cells.library_cells()


def pytest_generate_tests(metafunc):
    if "library_cell" in metafunc.fixturenames:
        metafunc.parametrize("library_cell", library_cells())


# -----------------------------------------------------------------------------
# Parallel workers
# -----------------------------------------------------------------------------

def pytest_collection_modifyitems(config, items):
    """Under pytest-xdist --dist loadgroup, send the tests that share a fixture wider than
    one test to one worker, so that the fixture is made once: a session fixture groups
    its users across modules, a module fixture the tests of its module."""
    for item in items:
        definitions = getattr(item, "_fixtureinfo", None)
        if definitions is None:
            continue
        scopes = {name: found[-1].scope for name, found in definitions.name2fixturedefs.items() if found}
        shared = sorted(name for name, scope in scopes.items() if scope == "session" and name in SHARED_RUNS)
        if shared:
            item.add_marker(pytest.mark.xdist_group(shared[0]))
        elif "module" in scopes.values():
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))


# -----------------------------------------------------------------------------
# Built views
# -----------------------------------------------------------------------------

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


def extracted_netlist(cell):
    """build/extracted/CELL.spice, failing the calling test when it is missing."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} not found: run make build/extracted/{cell}.spice",
                    pytrace=False)
    return netlist


# -----------------------------------------------------------------------------
# Shared ngspice runs
# -----------------------------------------------------------------------------

class BufferRun:
    """si_clkbuf_4 characterised at the typical corner from its extracted netlist, in one
    run for the tests that read its sessions. A failure is kept and raised again in each
    test that asks."""

    def __init__(self, folder):
        self.folder = folder
        self.found  = None

    def result(self):
        if self.found is None:
            printed = io.StringIO()
            try:
                netlist = extracted_netlist(BUFFER)
                with contextlib.redirect_stdout(printed):
                    written = run.characterize([BUFFER], [TYPICAL], netlist.parent, self.folder)
                self.found = ((written, printed.getvalue()), None)
            except Exception as error:
                self.found = (None, error)
        result, error = self.found
        if error is not None:
            raise error
        return result

    def session(self, group):
        """Deck, ngspice output and error output of one session of the run."""
        self.result()
        folder = self.folder / TYPICAL / BUFFER / group
        return tuple((folder / name).read_text() for name in ("deck.sp", "output.txt", "errors.txt"))


@pytest.fixture(scope="session")
def buffer_at_typical(tmp_path_factory):
    return BufferRun(tmp_path_factory.mktemp("buffer_at_typical"))
