# =============================================================================
# make_cases.py    synthetic result files of the Liberty tests
# =============================================================================
# Writes tests/cases/characterize/liberty/CORNER/CELL.json; run from the
# project root as python3 tests/cases/characterize/liberty/make_cases.py.

import re
import json
import sys
from pathlib import Path

# Put this checkout first on the path, because an installed sidelatch may be another copy.
ROOT = Path(__file__).resolve().parents[4]
sys.path.insert(0, str(ROOT))

from sidelatch.characterize import cells, constraint, grid
from sidelatch import corners

OUT = ROOT / "tests" / "cases" / "characterize" / "liberty"

# delay = intrinsic + slew share * slew + resistance * load, with a small bend in slew
ARCS = {
    ("si_clkbuf_4", "A"):    dict(cell_rise=(0.062, 0.21, 1.45), cell_fall=(0.055, 0.17, 1.18),
                                  rise_transition=(0.021, 0.06, 3.1), fall_transition=(0.017, 0.05, 2.4),
                                  rise_energy=(0.0185, 0.0031, -0.0021), fall_energy=(0.0152, 0.0027, 0.0012)),
    ("si_dlxtp_1", "D"):     dict(cell_rise=(0.171, 0.18, 4.9), cell_fall=(0.198, 0.22, 3.7),
                                  rise_transition=(0.031, 0.04, 7.2), fall_transition=(0.024, 0.03, 5.1),
                                  rise_energy=(0.0061, 0.0012, -0.0011), fall_energy=(0.0072, 0.0015, 0.0006)),
    ("si_dlxtp_1", "GATE"):  dict(cell_rise=(0.236, 0.14, 4.8), cell_fall=(0.214, 0.12, 3.6),
                                  rise_transition=(0.030, 0.03, 7.1), fall_transition=(0.025, 0.02, 5.2),
                                  rise_energy=(0.0083, 0.0017, -0.0012), fall_energy=(0.0079, 0.0014, 0.0005)),
}
HIDDEN = {("si_dlxtp_1", "D", "!GATE"):   (0.00142, 0.00118),
          ("si_dlxtp_1", "GATE", "!D&!Q"): (0.00318, 0.00287),
          ("si_dlxtp_1", "GATE", "D&Q"):   (0.00341, 0.00302)}
CAPACITANCE = {"A": (0.00652, 0.00631), "D": (0.00187, 0.00179), "GATE": (0.00243, 0.00236)}
LEAKAGE = {"si_clkbuf_4": (0.6214, 0.3528),
           "si_dlxtp_1": (0.3871, 0.6402, 0.2955, 0.9127, 0.5316, 0.4483)}
# corner scale of delay, energy and leakage
SCALE = {"tt_025C_1v80": (1.0, 1.0, 1.0), "ss_100C_1v60": (1.72, 0.81, 6.4)}

# load rule of si_dlxtp_1 (pF), the same at both corners
LIMIT = 0.0371

# Constraint = intrinsic + g * GATE slew + d * D slew + l * load + gl * GATE slew * load,
# linear in each axis, so that interpolation between points gives the formula again.
# Setup rise is over setup fall, hold fall over hold rise, both holds negative.
CONSTRAINTS = {
    ("setup_falling", "rise"): (0.052, 0.21, 0.34, 1.9, 0.4),
    ("setup_falling", "fall"): (0.047, 0.18, 0.29, 1.6, 0.3),
    ("hold_falling", "rise"):  (-0.024, 0.05, -0.13, -1.3, -0.2),
    ("hold_falling", "fall"):  (-0.018, 0.06, -0.11, -1.1, -0.1),
}
# widths = intrinsic + g * GATE slew + l * load + gl * GATE slew * load
WIDTHS = {"high": (0.121, 0.09, 2.4, 0.6),
          "low":  (0.104, 0.07, 0.9, 0.2)}


def figure(coefficients, slew, load, scale):
    intrinsic, share, resistance = coefficients
    return round(scale * (intrinsic + share * slew + 0.05 * slew * slew + resistance * load), 7)


def figure_of(coefficients, related, constrained, load, scale):
    intrinsic, g, d, l, gl = coefficients
    return round(scale * (intrinsic + g * related + d * constrained + l * load + gl * related * load), 7)


def width(coefficients, related, load, scale):
    intrinsic, g, l, gl = coefficients
    return round(scale * (intrinsic + g * related + l * load + gl * related * load), 7)


def constraint_keys(description, loads, scale):
    """load_rule, constraint and width axes, constraints and widths of a cell with a load rule."""
    axes = {kind: grid.table_axes(kind, loads) for kind in grid.CONSTRAINT_KINDS}
    slews, width_axis = grid.table_axes("width", loads)
    constraints = []
    for item in description.constraints:
        for kind in grid.CONSTRAINT_KINDS:
            related, constrained, axis = axes[kind]
            timing_type = f"{kind}_{item.edge}"
            entry = {"pin": item.pin, "related": item.related, "output": item.output, "timing_type": timing_type}
            for edge in ("rise", "fall"):
                model = CONSTRAINTS[timing_type, edge]
                entry[edge] = [[[figure_of(model, g, d, l, scale) for l in axis] for d in constrained] for g in related]
            constraints.append(entry)
    widths = []
    for item in description.widths:
        entry = {"pin": item.pin, "output": item.output}
        for kind, model in WIDTHS.items():
            entry[kind] = [[width(model, g, l, scale) for l in width_axis] for g in slews]
        widths.append(entry)
    rule = description.load_rule
    return {
        "load_rule": {"output": rule.output, "pin": rule.pin, "width": rule.width, "corner": corners.TYPICAL,
                      "limit": LIMIT, "most": grid.rule_most(description.drive)},
        "constraint_axes": {kind: {"related_slews": list(related), "constrained_slews": list(constrained),
                                   "loads": list(axis)} for kind, (related, constrained, axis) in axes.items()},
        "width_axes": {"related_slews": list(slews), "loads": list(width_axis)},
        "constraints": constraints,
        "widths": widths,
    }


for corner in corners.corners().values():
    delay_scale, energy_scale, leakage_scale = SCALE[corner.name]
    for description in cells.CELLS.values():
        ruled = description.load_rule is not None
        loads = grid.loads(description.drive, LIMIT if ruled else None)
        arcs = []
        for arc in description.arcs:
            model = ARCS[description.name, arc.related]
            entry = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                     "sense": arc.sense, "when": arc.when}
            for key, coefficients in model.items():
                scale = energy_scale if key.endswith("energy") else delay_scale
                entry[key] = [[figure(coefficients, slew, load, scale) for load in loads] for slew in grid.SLEWS]
            arcs.append(entry)
        hidden = []
        for item in description.hidden:
            rise, fall = HIDDEN[description.name, item.pin, item.when]
            hidden.append({"pin": item.pin, "when": item.when,
                           "rise_energy": [round(energy_scale * (rise + 0.0004 * slew), 7) for slew in grid.SLEWS],
                           "fall_energy": [round(energy_scale * (fall + 0.0003 * slew), 7) for slew in grid.SLEWS]})
        capacitance = {pin: {"rise": CAPACITANCE[pin][0] * (0.97 if corner.process == "ss" else 1.0),
                             "fall": CAPACITANCE[pin][1] * (0.97 if corner.process == "ss" else 1.0)}
                       for pin in description.inputs}
        capacitance = {pin: {edge: round(value, 7) for edge, value in entry.items()} for pin, entry in capacitance.items()}
        leakage = [{"when": state.when, "power": round(leakage_scale * power, 6)}
                   for state, power in zip(description.leakage, LEAKAGE[description.name])]
        result = {
            "cell": description.name, "corner": corner.name, "process": corner.process,
            "vdd": corner.supply, "temperature": corner.temperature,
            "netlist": f"build/extracted/{description.name}.spice",
            "slews": list(grid.SLEWS), "loads": list(loads),
            "arcs": arcs, "hidden": hidden, "capacitance": capacitance, "leakage": leakage,
            "max_capacitance": {pin: loads[-1] for pin in description.outputs},
            "max_transition": {pin: grid.SLEWS[-1] for pin in (*description.inputs, *description.outputs)},
            "sessions": [{"group": group, "seconds": 20.0} for group in (*description.inputs, "leakage")],
        }
        if ruled:
            result.update(constraint_keys(description, loads, delay_scale))
            groups = tuple(constraint.group_names(description))
            if corner.name == corners.TYPICAL:
                groups = ("Q.load_rule",) + groups
            result["sessions"] += [{"group": group, "seconds": 40.0} for group in groups]
        path = OUT / corner.name / f"{description.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps(result, indent=1)
        text = re.sub(r"\[\s*([-\d.e, \n]+?)\s*\]", lambda m: "[" + " ".join(m[1].split()) + "]", text)
        path.write_text(text + "\n")
        print(path.relative_to(ROOT))
