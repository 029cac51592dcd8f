# =============================================================================
# test_characterize_messages.py    points named by a failed measure
# =============================================================================

import dataclasses
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from sidelatch import corners
from sidelatch.characterize import cells, grid, leakage, liberty, run, transient
from sidelatch.characterize.liberty import LibertyError
from sidelatch.characterize.session import CharacterizationError

TESTS     = Path(__file__).parent
CASES     = TESTS / "cases" / "characterize" / "review"
LIBERTY   = TESTS / "cases" / "characterize" / "liberty"
NETLISTS  = TESTS / "cases" / "characterize" / "transient"
TYPICAL   = corners.Corner("tt_025C_1v80", "tt", 1.80, 25.0)
SLOW      = corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)
CLKBUF    = cells.cell("si_clkbuf_4")
LATCH     = cells.cell("si_dlxtp_1")

MEASURE = re.compile(r"^meas tran (\w+) ")
ECHO    = re.compile(r"^echo SLPOINT \S+ (\S+) (\S+) ok \$&(\w+)$")


# -----------------------------------------------------------------------------
# Messages of a failed measure
# -----------------------------------------------------------------------------

def printed_vector(name):
    return re.sub(r"_[ab]$", "", name)


def test_each_measure_is_echoed_before_the_next_one():
    # A failed measure is reported with the next tagged line, which must be its own.
    session = transient.session(CLKBUF, TYPICAL, NETLISTS / "si_clkbuf_4.spice", "A")
    lines = session.deck.splitlines()
    wrong = []
    for index, line in enumerate(lines):
        match = MEASURE.match(line)
        if match is None:
            continue
        echoed = next(ECHO.match(text) for text in lines[index + 1:] if ECHO.match(text))
        if echoed[3] != printed_vector(match[1]):
            wrong.append(f"{match[1]} reported as {echoed[1]} {echoed[2]}")
    assert not wrong, f"{len(wrong)} measures, first {wrong[:3]}"
