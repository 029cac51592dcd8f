# =============================================================================
# make_case.py    committed Liberty case of the constraint search tests
# =============================================================================
# Writes tests/cases/characterize/constraint/committed/sidelatch__tt_025C_1v80.lib
# on the axes of the grid; run from the project root as
# python3 tests/cases/characterize/constraint/make_case.py.

import sys
from pathlib import Path

# Put this checkout first on the path, because an installed sidelatch may be another copy.
ROOT = Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT))

from sidelatch.characterize import grid

OUT   = ROOT / "tests" / "cases" / "characterize" / "constraint" / "committed" / "sidelatch__tt_025C_1v80.lib"
LOADS = grid.loads(1, 0.0371)

# entry = base + 0.1 g + 0.01 d + 0.001 l (setup, hold), base + 0.01 g + 0.001 l (widths)
CONSTRAINT_BASES = {("setup_falling", "rise"): 0.1, ("setup_falling", "fall"): 0.2,
                    ("hold_falling", "rise"): -0.1, ("hold_falling", "fall"): -0.2}
WIDTH_BASES      = {"rise_constraint": 0.3, "fall_constraint": 0.05}


def row(values, digits=4):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def attribute(name, rows, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ( \\']
    lines += [f'{pad}  "{line}", \\' for line in rows[:-1]] + [f'{pad}  "{rows[-1]}" \\', f"{pad});"]
    return lines


def table(kind, axes, rows):
    lines = [f'        {kind} ("constraint_template") {{']
    for place, axis in enumerate(axes, 1):
        lines += attribute(f"index_{place}", [row(axis, 7)], 10)
    return lines + attribute("values", rows, 10) + ["        }"]


def constraint_rows(kind, base):
    related, constrained, loads = grid.table_shape(kind)
    return [row(base + 0.1 * g + 0.01 * d + 0.001 * l for l in range(loads))
            for g in range(related) for d in range(constrained)]


def width_rows(base):
    slews, loads = grid.table_shape("width")
    return [row(base + 0.01 * g + 0.001 * l for l in range(loads)) for g in range(slews)]


def library():
    width_axes = grid.table_axes("width", LOADS)
    lines = ["/* Committed constraint tables of si_dlxtp_1: entry = base + 0.1 g + 0.01 d + 0.001 l, written by",
             "   tests/cases/characterize/constraint/make_case.py */",
             'library ("sidelatch__tt_025C_1v80") {',
             '  time_unit : "1ns";',
             "  capacitive_load_unit ( \\", "    1, \\", '    "pf" \\', "  );",
             '  cell ("si_clkbuf_4") {', '    pin ("X") {', '      direction : "output";',
             "      max_capacitance : 0.6000000000;", "    }", "  }",
             '  cell ("si_dlxtp_1") {', '    pin ("D") {', '      direction : "input";']
    for timing_type in ("setup_falling", "hold_falling"):
        lines += ["      timing () {", '        related_pin : "GATE";', '        related_output_pin : "Q";',
                  f"        timing_type : {timing_type};"]
        for edge in ("rise", "fall"):
            kind = timing_type.partition("_")[0]
            lines += table(f"{edge}_constraint", grid.table_axes(kind, LOADS),
                           constraint_rows(kind, CONSTRAINT_BASES[timing_type, edge]))
        lines += ["      }"]
    lines += ["    }", '    pin ("GATE") {', '      direction : "input";', '      clock : "true";', "      timing () {",
              '        related_output_pin : "Q";', "        timing_type : min_pulse_width;"]
    for kind, base in WIDTH_BASES.items():
        lines += table(kind, width_axes, width_rows(base))
    lines += ["      }", "    }", '    pin ("Q") {', '      direction : "output";',
              "      max_capacitance : 0.0371000000;", "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUT.write_text(library())
    print(OUT.relative_to(ROOT))
