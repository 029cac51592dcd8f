# =============================================================================
# test_verilog.py    Verilog models timed from the typical Liberty
# =============================================================================

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sidelatch.cdl import plan_ports
from sidelatch.characterize import cells, grid, liberty, verilog
from sidelatch.characterize.verilog import VerilogError

CASES   = Path(__file__).parent / "cases" / "characterize" / "liberty"
TYPICAL = "tt_025C_1v80"
SLOW    = "ss_100C_1v60"
LATCH   = "si_dlxtp_1"
PATH    = re.compile(r"^\s*(\(.*\))\s*=\s*\(([-\d.]+), ([-\d.]+)\);$", re.M)
CHECK   = re.compile(r"^\s*\$(\w+)\((.*)\);$", re.M)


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


def result(corner, cell):
    return json.loads((CASES / corner / f"{cell}.json").read_text())


def between(axis, values, point):
    """Straight-line value between the two entries of axis around point."""
    for low in range(len(axis) - 1):
        if axis[low] <= point <= axis[low + 1]:
            share = (point - axis[low]) / (axis[low + 1] - axis[low])
            return values[low] + share * (values[low + 1] - values[low])
    raise AssertionError(f"{point} is off {axis}")


def nominal(cell, key, arc_index):
    """Value of the case result at the nominal slew, a grid point, and the nominal load."""
    data = result(TYPICAL, cell.name)
    row = grid.SLEWS.index(grid.NOMINAL_SLEW)
    return between(data["loads"], data["arcs"][arc_index][key][row], grid.nominal_load(cell.drive))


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


def test_latch_nominal_load_lies_between_table_loads():
    data = result(TYPICAL, LATCH)
    assert grid.nominal_load(1) not in data["loads"]
    assert data["loads"][0] < grid.nominal_load(1) < data["loads"][-1]


def test_liberty_delay_read_at_nominal_point(typical):
    library = parse_liberty(typical.read_text())
    cell = cells.cell("si_clkbuf_4")
    rise, fall = verilog.arc_delays(library, cell, cell.arcs[0])
    assert (rise, fall) == pytest.approx((nominal(cell, "cell_rise", 0), nominal(cell, "cell_fall", 0)), abs=1e-9)


# -----------------------------------------------------------------------------
# Timing checks
# -----------------------------------------------------------------------------

def checks_of(text):
    """[(task, [arguments])] of the timing checks."""
    return [(task, [word.strip() for word in words.split(",")]) for task, words in CHECK.findall(text)]


def at_nominal(corner, timing_type=None, width=None):
    """(rise, fall) of a constraint, or a width table, of the case result at the nominal point."""
    data = result(corner, LATCH)
    slew, load = grid.NOMINAL_SLEW, grid.nominal_load(1)

    def plane(slews, loads, rows):
        return between(slews, [between(loads, line, load) for line in rows], slew)

    if width is not None:
        axes = data["width_axes"]
        return plane(axes["related_slews"], axes["loads"], data["widths"][0][width])
    entry = next(item for item in data["constraints"] if item["timing_type"] == timing_type)
    axes = data["constraint_axes"][timing_type.partition("_")[0]]
    return tuple(between(axes["related_slews"],
                         [plane(axes["constrained_slews"], axes["loads"], rows) for rows in entry[edge]], slew)
                 for edge in ("rise", "fall"))


def test_timing_checks_at_nominal_point(models):
    setup, hold = at_nominal(TYPICAL, "setup_falling"), at_nominal(TYPICAL, "hold_falling")
    high, low = at_nominal(TYPICAL, width="high"), at_nominal(TYPICAL, width="low")
    # the cases hold a setup rise over its fall and a hold fall over its rise, and a negative hold
    assert setup[0] > setup[1] and hold[1] > hold[0] and max(hold) < 0
    for source in (models / f"{LATCH}.v", models / "sidelatch.v"):
        checks = checks_of(source.read_text())
        assert [task for task, _ in checks] == ["setuphold", "width", "width"]
        assert checks[0][1][:2] == ["negedge GATE", "D"]
        assert [float(value) for value in checks[0][1][2:]] == pytest.approx([max(setup), max(hold)], abs=1e-6)
        assert checks[1][1][0] == "posedge GATE" and float(checks[1][1][1]) == pytest.approx(high, abs=1e-6)
        assert checks[2][1][0] == "negedge GATE" and float(checks[2][1][1]) == pytest.approx(low, abs=1e-6)
    text = (models / f"{LATCH}.v").read_text()
    assert f"        {verilog.SETUPHOLD_NOTE}\n        $setuphold(" in text
    assert not checks_of((models / "si_clkbuf_4.v").read_text())


def test_limits_within_tables_of_both_corners(models):
    """Each limit lies inside the least and greatest entry of its tables at both corners."""
    checks = checks_of((models / f"{LATCH}.v").read_text())
    setup, hold = [float(value) for value in checks[0][1][2:]]
    high, low = float(checks[1][1][1]), float(checks[2][1][1])
    ranges = {}
    for corner in (TYPICAL, SLOW):
        data = result(corner, LATCH)
        for entry in data["constraints"]:
            values = [value for edge in ("rise", "fall") for plane in entry[edge] for line in plane for value in line]
            ranges.setdefault(entry["timing_type"], []).extend(values)
        for kind in ("high", "low"):
            ranges.setdefault(kind, []).extend(value for line in data["widths"][0][kind] for value in line)
    for name, value in (("setup_falling", setup), ("hold_falling", hold), ("high", high), ("low", low)):
        assert min(ranges[name]) <= value <= max(ranges[name]), name


def exchanged(typical, folder, timing_type):
    """Copy of the Liberty with the rise and fall tables of one constraint exchanged."""
    library = parse_liberty(typical.read_text())
    pin = library.get_group("cell", LATCH).get_group("pin", "D")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == timing_type)
    for group in timing.groups:
        other = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}
        group.group_name = other[group.group_name]
    path = folder / "exchanged.lib"
    path.write_text(str(library) + "\n")
    return parse_liberty(path.read_text())


@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_falling"])
def test_larger_of_rise_and_fall_in_both_orders(typical, tmp_path, timing_type):
    latch = cells.cell(LATCH)
    index = ("setup_falling", "hold_falling").index(timing_type) + 1
    point = verilog.constraint_point(latch)
    orders = []
    for library in (parse_liberty(typical.read_text()), exchanged(typical, tmp_path, timing_type)):
        timing = verilog.timing_group(library, latch, "D", "GATE", timing_type, "case", output="Q")
        rise, fall = (verilog.table_value(library, timing, f"{edge}_constraint", "case", point)
                      for edge in ("rise", "fall"))
        orders.append(rise > fall)
        assert verilog.constraint_limits(library, latch)[0][index] == pytest.approx(max(rise, fall), abs=1e-12)
        assert max(rise, fall) == pytest.approx(max(at_nominal(TYPICAL, timing_type)), abs=1e-9)
    assert sorted(orders) == [False, True]


def test_widths_high_and_low_are_not_exchanged(typical):
    latch = cells.cell(LATCH)
    [(width, high, low)] = verilog.width_limits(parse_liberty(typical.read_text()), latch)
    assert width.pin == "GATE"
    assert (high, low) == pytest.approx((at_nominal(TYPICAL, width="high"), at_nominal(TYPICAL, width="low")), abs=1e-9)
    assert high > low


LATCH_CELL = cells.cell(LATCH)
WIDTHS     = [(LATCH_CELL.widths[0], 0.142, 0.116)]


@pytest.mark.parametrize("setup, hold, tasks", [
    (0.117, -0.001,  ["setuphold"]),
    (0.117, 0.0,     ["setup", "hold"]),
    (0.117, 0.001,   ["setup", "hold"]),
    (-0.001, 0.030,  ["setuphold"]),
    (0.117, -4e-7,   ["setup", "hold"]),
])
def test_negative_limit_writes_setuphold(setup, hold, tasks):
    lines = verilog.timing_checks(LATCH_CELL, [(LATCH_CELL.constraints[0], setup, hold)], WIDTHS)
    checks = checks_of("\n".join(lines))
    assert [task for task, _ in checks] == tasks + ["width", "width"]
    if tasks == ["setuphold"]:
        assert lines[0] == verilog.SETUPHOLD_NOTE
        assert checks[0][1] == ["negedge GATE", "D", verilog.delay(setup), verilog.delay(hold)]
    else:
        assert verilog.SETUPHOLD_NOTE not in lines
        assert checks[0][1] == ["D", "negedge GATE", verilog.delay(setup)]
        assert checks[1][1] == ["negedge GATE", "D", verilog.delay(hold)]
        assert not checks[1][1][2].startswith("-")


@pytest.mark.parametrize("high, low", [(0.0, 0.116), (0.142, -0.001)])
def test_width_not_positive_fails(high, low):
    with pytest.raises(VerilogError, match="width of GATE is .* ns, not positive"):
        verilog.timing_checks(LATCH_CELL, [], [(LATCH_CELL.widths[0], high, low)])


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} not found on PATH", pytrace=False)
    return found


def test_icarus_reads_models_with_specify(models, tmp_path):
    done = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "models.vvp"), "sidelatch.v"],
                          capture_output=True, text=True, timeout=60, cwd=models)
    assert done.returncode == 0, done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stderr
    assert (tmp_path / "models.vvp").is_file()


# Each step sets the inputs, waits 5 ns, far past every delay, and prints Q and X.
FUNCTION_BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg d, gate;
    wire q, x;
    si_dlxtp_1 latch (.D(d), .GATE(gate), .Q(q));
    si_clkbuf_4 buffer (.A(d), .X(x));
    task step(input new_d, input new_gate);
        begin
            d = new_d; gate = new_gate;
            #5 $display("SLSTEP %b%b %b%b", d, gate, q, x);
        end
    endtask
    initial begin
{steps}
        $finish;
    end
endmodule
"""

# (D, GATE) of each step and the Q that the latch then holds: open, closed, open again, unknown
FUNCTION_STEPS = [
    ("1", "1", "1"), ("0", "1", "0"), ("0", "0", "0"), ("1", "0", "0"), ("0", "0", "0"),
    ("1", "1", "1"), ("1", "0", "1"), ("0", "0", "1"), ("1", "0", "1"),
    ("1", "x", "1"), ("0", "x", "x"),
]


def test_icarus_simulates_the_function_of_the_models(models, tmp_path):
    steps = "\n".join(f"        step(1'b{d}, 1'b{gate});" for d, gate, _ in FUNCTION_STEPS)
    (tmp_path / "bench.v").write_text(FUNCTION_BENCH.format(steps=steps))
    program = tmp_path / "bench.vvp"
    done = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(program), str(tmp_path / "bench.v"),
                           str(models / "sidelatch.v")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = re.findall(r"^SLSTEP (\S+) (\S+)$", done.stdout, re.M)
    expected = [(f"{d}{gate}", f"{q}{d}") for d, gate, q in FUNCTION_STEPS]
    assert printed == expected, done.stdout


def test_yosys_reads_models(models):
    done = subprocess.run([tool("yosys"), "-p", "read_verilog sidelatch.v; ls"],
                          capture_output=True, text=True, timeout=60, cwd=models)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert re.search(r"^\s+si_dlxtp_1$", output, re.M) and re.search(r"^\s+si_clkbuf_4$", output, re.M), output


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


# constraint table, value = 1 + 10 g + 100 d + 1000 l, with g, d, l the axis places
RELATED     = [0.01, 0.2, 1.5]
CONSTRAINED = [0.01, 0.2, 1.5]
LOADS_3     = [0.0005, 0.004307, 0.0371]
CUBE        = [[[1.0 + 10 * g + 100 * d + 1000 * l for l in range(3)] for d in range(3)] for g in range(3)]


def place(axis, point):
    return between(axis, list(range(len(axis))), point)


@pytest.mark.parametrize("related, constrained, load", [
    (0.01, 0.01, 0.0005),
    (1.5, 1.5, 0.0371),
    (0.1, 0.1, 0.005),
    (0.0100001, 0.7, 0.02),
    (1.4999999, 0.7, 0.02),
    (0.7, 0.0100001, 0.02),
    (0.7, 1.4999999, 0.02),
    (0.7, 0.7, 0.0005001),
    (0.7, 0.7, 0.0370999),
])
def test_trilinear_just_inside(related, constrained, load):
    expected = 1 + 10 * place(RELATED, related) + 100 * place(CONSTRAINED, constrained) + 1000 * place(LOADS_3, load)
    found = verilog.trilinear(RELATED, CONSTRAINED, LOADS_3, CUBE, related, constrained, load)
    assert found == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("related, constrained, load, message", [
    (0.0099999, 0.7, 0.02, "related slew 0.0099999 is outside 0.01 to 1.5"),
    (1.5000001, 0.7, 0.02, "related slew 1.5000001 is outside 0.01 to 1.5"),
    (0.7, 0.0099999, 0.02, "constrained slew 0.0099999 is outside 0.01 to 1.5"),
    (0.7, 1.5000001, 0.02, "constrained slew 1.5000001 is outside 0.01 to 1.5"),
    (0.7, 0.7, 0.0004999, "load 0.0004999 is outside 0.0005 to 0.0371"),
    (0.7, 0.7, 0.0371001, "load 0.0371001 is outside 0.0005 to 0.0371"),
])
def test_trilinear_just_outside_fails(related, constrained, load, message):
    with pytest.raises(VerilogError, match=re.escape(message)):
        verilog.trilinear(RELATED, CONSTRAINED, LOADS_3, CUBE, related, constrained, load)


def test_trilinear_table_of_wrong_shape_fails():
    with pytest.raises(VerilogError, match="table does not fit its axes of 3 by 3 by 3 points"):
        verilog.trilinear(RELATED, CONSTRAINED, LOADS_3, CUBE[:2], 0.1, 0.1, 0.005)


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
    ("D", "GATE", "Liberty cell si_dlxtp_1 setup_falling of D to GATE: 0 timing groups, not 1"),
    ("GATE", "GATE", "Liberty cell si_dlxtp_1 min_pulse_width of GATE: 0 timing groups, not 1"),
])
def test_liberty_missing_cell_or_arc_fails(typical, tmp_path, capsys, pin, related, message):
    path = without(typical, tmp_path, "si_dlxtp_1", pin, related)
    out = tmp_path / "verilog"
    assert verilog.main(["--liberty", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "cut.lib: " + message in error, error
    assert not out.exists() or list(out.iterdir()) == []


def test_constraint_template_of_other_variables_fails(typical, tmp_path):
    text = typical.read_text()
    variable = 'variable_3 : "related_out_total_output_net_capacitance";'
    assert text.count(variable) == 2
    path = tmp_path / "other.lib"
    path.write_text(text.replace(variable, 'variable_3 : "total_output_net_capacitance";', 1))
    with pytest.raises(VerilogError, match="setup_falling of D to GATE rise_constraint: template "
                                           "setup_template_si_dlxtp_1 variable_3 is total_output_net_capacitance"):
        verilog.models(path)


def test_missing_liberty_fails(tmp_path, capsys):
    out = tmp_path / "verilog"
    assert verilog.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(out)]) == 1
    assert "none.lib: Liberty not found" in capsys.readouterr().err
    assert not out.exists()
