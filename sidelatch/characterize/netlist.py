# =============================================================================
# netlist.py    port order of an extracted cell netlist
# =============================================================================

import re
from pathlib import Path

from .session import CharacterizationError

SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
SUBCKT_LINE  = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)


def ports(cell, netlist):
    """Ports of the cell's .subckt line, in order, which must be its pins and supplies."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacterizationError(f"{cell.name}: netlist {path} not found: "
                                    f"run make build/extracted/{cell.name}.spice")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        match = SUBCKT_LINE.match(line)
        if match is None or match.group(1).lower() != cell.name.lower():
            continue
        found = match.group(2).split()
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            found += following[1:].split()
        break
    else:
        raise CharacterizationError(f"{cell.name}: netlist {path} has no .subckt {cell.name}")

    expected = set(cell.inputs) | set(cell.outputs) | set(SUPPLY_PORTS) | set(GROUND_PORTS)
    missing = sorted(expected - set(found))
    unknown = sorted(set(found) - expected)
    if missing or unknown or len(set(found)) != len(found):
        raise CharacterizationError(f"{cell.name}: ports of {path} ({' '.join(found)}) do not match the "
                                    f"description, missing {' '.join(missing) or 'none'}, "
                                    f"unknown {' '.join(unknown) or 'none'}")
    return found
