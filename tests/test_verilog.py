# =============================================================================
# test_verilog.py    Verilog models timed from the typical Liberty
# =============================================================================

import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sidelatch.cdl import plan_ports
from sidelatch.characterize import cells, grid, liberty, verilog
from sidelatch.characterize.verilog import VerilogError

CASES   = Path(__file__).parent / "cases" / "characterize" / "liberty"
TYPICAL = "tt_025C_1v80"
PATH    = re.compile(r"^\s*(\(.*\))\s*=\s*\(([-\d.]+), ([-\d.]+)\);$", re.M)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    path = folder / f"sidelatch__{TYPICAL}.lib"
    liberty.write_library(TYPICAL, CASES, CASES / "lef", path)
    return path


@pytest.fixture(scope="module")
def models(typical, tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    assert verilog.main(["--liberty", str(typical), "--out", str(out)]) == 0
    return out


def nominal(cell, key, arc_index):
    """Value of the case result at the nominal slew and load, both grid points."""
    data = json.loads((CASES / TYPICAL / f"{cell.name}.json").read_text())
    row = grid.SLEWS.index(grid.NOMINAL_SLEW)
    column = grid.loads(cell.drive).index(grid.nominal_load(cell.drive))
    return data["arcs"][arc_index][key][row][column]


def paths_of(text):
    return {path: (float(rise), float(fall)) for path, rise, fall in PATH.findall(text)}


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

SPECIFY = [
    ("si_clkbuf_4", 0, "(A => X)"),
    ("si_dlxtp_1",  0, "(D => Q)"),
    ("si_dlxtp_1",  1, "(posedge GATE => (Q +: D))"),
]


@pytest.mark.parametrize("name, arc_index, path", SPECIFY)
def test_delays_at_nominal_point(models, name, arc_index, path):
    cell = cells.cell(name)
    rise, fall = nominal(cell, "cell_rise", arc_index), nominal(cell, "cell_fall", arc_index)
    for source in (models / f"{name}.v", models / "sidelatch.v"):
        found = paths_of(source.read_text())
        assert found[path] == pytest.approx((rise, fall), abs=1e-6)


def test_rise_and_fall_in_both_orders(models):
    """The cases hold a rise over its fall and a rise under its fall."""
    buffer, latch = cells.cell("si_clkbuf_4"), cells.cell("si_dlxtp_1")
    assert nominal(buffer, "cell_rise", 0) > nominal(buffer, "cell_fall", 0)
    assert nominal(latch, "cell_rise", 0) < nominal(latch, "cell_fall", 0)
    rise, fall = paths_of((models / "si_clkbuf_4.v").read_text())["(A => X)"]
    assert rise > fall
    rise, fall = paths_of((models / "si_dlxtp_1.v").read_text())["(D => Q)"]
    assert rise < fall


def test_liberty_delay_read_at_nominal_point(typical):
    library = parse_liberty(typical.read_text())
    cell = cells.cell("si_clkbuf_4")
    rise, fall = verilog.arc_delays(library, cell, cell.arcs[0])
    assert (rise, fall) == pytest.approx((nominal(cell, "cell_rise", 0), nominal(cell, "cell_fall", 0)), abs=1e-9)


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

SLEWS  = [0.01, 0.1, 0.4]
LOADS  = [0.001, 0.005, 0.021]
VALUES = [[1.0, 2.0, 6.0],
          [3.0, 5.0, 13.0],
          [7.0, 9.0, 29.0]]


def test_interpolation_at_grid_point():
    assert verilog.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.005) == 5.0
    assert verilog.interpolate(SLEWS, LOADS, VALUES, 0.4, 0.021) == 29.0


def test_interpolation_between_loads():
    # a quarter of the way from 5 fF to 21 fF
    assert verilog.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.009) == pytest.approx(5.0 + 0.25 * 8.0)


def test_interpolation_between_slews_and_loads():
    # a third of the way from 0.1 to 0.4 ns, a quarter of the way from 1 fF to 5 fF
    near = 3.0 + 0.25 * 2.0
    far = 7.0 + 0.25 * 2.0
    assert verilog.interpolate(SLEWS, LOADS, VALUES, 0.2, 0.002) == pytest.approx(near + (far - near) / 3)


@pytest.mark.parametrize("slew, load, message", [
    (0.5, 0.005, "input slew 0.5 is outside 0.01 to 0.4"),
    (0.1, 0.0005, "load 0.0005 is outside 0.001 to 0.021"),
    (0.4001, 0.005, "input slew 0.4001 is outside 0.01 to 0.4"),
    (0.0099, 0.005, "input slew 0.0099 is outside 0.01 to 0.4"),
    (0.1, 0.02101, "load 0.02101 is outside 0.001 to 0.021"),
    (0.1, 0.00099, "load 0.00099 is outside 0.001 to 0.021"),
])
def test_interpolation_outside_table_fails(slew, load, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        verilog.interpolate(SLEWS, LOADS, VALUES, slew, load)


def test_interpolation_at_the_table_corners():
    assert verilog.interpolate(SLEWS, LOADS, VALUES, SLEWS[0], LOADS[0]) == VALUES[0][0]
    assert verilog.interpolate(SLEWS, LOADS, VALUES, SLEWS[-1], LOADS[-1]) == VALUES[-1][-1]


# -----------------------------------------------------------------------------
# Ports and text
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_ports_in_schematic_order(models, name):
    text = (models / f"{name}.v").read_text()
    header = re.search(r"module (\w+) \(\n`ifdef USE_POWER_PINS\n(.*)\n`else\n(.*)\n`endif\n\);", text)
    ports = plan_ports(name)
    assert header[1] == name
    assert header[2].strip().split(", ") == list(ports)
    assert header[3].strip().split(", ") == [port for port in ports if port not in verilog.SUPPLIES]


def test_generator_line_and_timescale(models):
    for path in sorted(models.iterdir()):
        lines = path.read_text().splitlines()
        assert lines[0] == f"// Generated by python3 -m sidelatch.characterize.verilog from sidelatch__{TYPICAL}.lib"
        assert "`timescale 1ns / 1ps" in lines
    assert sorted(path.name for path in models.iterdir()) == ["si_clkbuf_4.v", "si_dlxtp_1.v", "sidelatch.v"]


# -----------------------------------------------------------------------------
# Faults of the Liberty
# -----------------------------------------------------------------------------

def without(typical, folder, cell, pin=None, related=None):
    """Copy of the Liberty with one cell or one timing group removed."""
    library = parse_liberty(typical.read_text())
    group = library.get_group("cell", cell)
    if pin is None:
        library.groups.remove(group)
    else:
        output = group.get_group("pin", pin)
        output.groups = [item for item in output.groups
                         if not (item.group_name == "timing" and item["related_pin"] == related)]
    path = folder / "cut.lib"
    path.write_text(str(library) + "\n")
    return path


@pytest.mark.parametrize("pin, related, message", [
    (None, None, "Liberty has 0 cells si_dlxtp_1, not 1"),
    ("Q", "GATE", "Liberty cell si_dlxtp_1 arc GATE-Q rising_edge: 0 timing groups, not 1"),
])
def test_liberty_missing_cell_or_arc_fails(typical, tmp_path, capsys, pin, related, message):
    path = without(typical, tmp_path, "si_dlxtp_1", pin, related)
    out = tmp_path / "verilog"
    assert verilog.main(["--liberty", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "cut.lib: " + message in error, error
    assert not out.exists() or list(out.iterdir()) == []


def test_missing_liberty_fails(tmp_path, capsys):
    out = tmp_path / "verilog"
    assert verilog.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(out)]) == 1
    assert "none.lib: Liberty not found" in capsys.readouterr().err
    assert not out.exists()
