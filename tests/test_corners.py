# =============================================================================
# test_corners.py    corner and device table read from the limits file
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import corners

CASES = Path(__file__).parent / "cases" / "corners"


def test_locked_corners_in_order():
    table = corners.corners()
    assert list(table) == ["tt_025C_1v80", "ss_100C_1v60"]
    assert table["ss_100C_1v60"] == corners.Corner("ss_100C_1v60", "ss", 1.60, 100.0)


def test_typical_corner():
    typical = corners.corner()
    assert (typical.process, typical.supply, typical.temperature) == ("tt", 1.80, 25.0)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="no corner ff_nokit"):
        corners.corner("ff_nokit")


@pytest.mark.parametrize("case, message", [
    ("no_vdd.toml", "needs name, process, vdd and temp"),
    ("twice.toml", "listed twice"),
    ("absent.toml", "cannot be read"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.corners(CASES / case)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = 1\n")
    with pytest.raises(corners.CornerError):
        corners.corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        corners.corners(path)


def test_diffusion_of_one_finger():
    # 0.42 um finger with the 0.29 um source and drain of the kit symbols
    values = corners.diffusion(0.42)
    assert values["ad"] == pytest.approx(0.1218) and values["as"] == pytest.approx(0.1218)
    assert values["pd"] == pytest.approx(1.42) and values["ps"] == pytest.approx(1.42)
    assert values["nrd"] == pytest.approx(0.29 / 0.42) and values["nrs"] == pytest.approx(0.29 / 0.42)


def test_command_prints_corner_names(capsys):
    assert corners.main([]) == 0
    assert capsys.readouterr().out.split() == ["tt_025C_1v80", "ss_100C_1v60"]


def test_command_fails_on_missing_limits(capsys, tmp_path):
    assert corners.main(["--limits", str(tmp_path / "none.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err
