# =============================================================================
# hs_reference.py    hs reference cells extracted by Magic
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from sidelatch import ngspice

PLATFORM = Path("platforms") / "sky130hs"
GDS      = Path("gds") / "sky130_fd_sc_hs.gds"
LEF      = Path("lef") / "sky130_fd_sc_hs_merged.lef"
TIMEOUT  = 120
LOG      = "magic.log"
DONE     = "SIDELATCH_DONE"
NO_CELL  = "SIDELATCH_NO_CELL"

SIZE_LINE = re.compile(r"SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*;")

# Magic reads the whole library, about 3 s of each extraction.
SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts "{no_cell}"
    quit -noprompt
}}
load {cell}
extract do local
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {netlist}
puts "{done} {cell}"
quit -noprompt
"""


class ReferenceCellError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Library views
# -----------------------------------------------------------------------------

def platform_folder(platform=None):
    """The sky130hs platform folder, by default under $FLOW_HOME."""
    if platform is not None:
        return Path(platform)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReferenceCellError("FLOW_HOME is not set and no platform folder is given")
    return Path(flow_home) / PLATFORM


def macro(cell, lef):
    """SIZE (width, height) in um and PIN names in file order of one LEF macro."""
    path = Path(lef)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReferenceCellError(f"{path}: cannot be read ({error.strerror})") from None

    size, pins, inside = None, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == ["END", cell]:
            break
        elif words[:1] == ["MACRO"]:
            raise ReferenceCellError(f"{path} line {number}: MACRO {cell} has no END before {line.strip()!r}")
        elif words[:1] == ["SIZE"]:
            match = SIZE_LINE.fullmatch(line.strip())
            if match is None or size is not None:
                raise ReferenceCellError(f"{path} line {number}: unexpected SIZE line {line.strip()!r}")
            size = (float(match[1]), float(match[2]))
        elif words[:1] == ["PIN"]:
            if len(words) != 2 or words[1] in pins:
                raise ReferenceCellError(f"{path} line {number}: unexpected PIN line {line.strip()!r}")
            pins.append(words[1])
    else:
        state = "has no END" if inside else "not found"
        raise ReferenceCellError(f"{path}: MACRO {cell} {state}")

    if size is None or not min(size) > 0:
        raise ReferenceCellError(f"{path}: MACRO {cell} has no positive SIZE")
    if not pins:
        raise ReferenceCellError(f"{path}: MACRO {cell} has no PIN")
    return size, pins


def area_um2(cell, platform=None):
    width, height = macro(cell, platform_folder(platform) / LEF)[0]
    return width * height


def ports(cell, platform=None):
    """Port order of an hs cell, the PIN order of its LEF macro."""
    return macro(cell, platform_folder(platform) / LEF)[1]


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def order_ports(netlist, cell, order):
    """Check the one .subckt CELL of a Magic netlist and write its ports in the given order."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReferenceCellError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.replace("\n+", " ").splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ReferenceCellError(f"{path}: {len(heads)} .subckt and {len(ends)} .ends lines, "
                                 "expected one of each in order")
    words = lines[heads[0]].split()
    if words[1:2] != [cell]:
        raise ReferenceCellError(f"{path}: .subckt {' '.join(words[1:2])}, expected {cell}")
    if sorted(words[2:]) != sorted(order):
        raise ReferenceCellError(f"{path}: .subckt {cell} has ports {' '.join(words[2:])}, "
                                 f"expected {' '.join(order)}")
    if not any(line[:1].upper() == "X" for line in lines[heads[0]:ends[0]]):
        raise ReferenceCellError(f"{path}: .subckt {cell} has no transistors")

    lines[heads[0]] = " ".join([".subckt", cell, *order])
    path.write_text("\n".join(lines) + "\n")
    return path


def extract(cell, folder, pdk_root=None, platform=None, kit=ngspice.DEFAULT_KIT, timeout=TIMEOUT):
    """Path of FOLDER/CELL.spice, the flat netlist of an hs cell with its parasitic capacitance."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or ngspice.DEFAULT_PDK_ROOT)
    rc = root / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise ReferenceCellError(f"{rc}: Magic set-up file of the kit not found")
    library = platform_folder(platform)
    gds = library / GDS
    if not gds.is_file():
        raise ReferenceCellError(f"{gds}: hs GDS not found")
    order = ports(cell, library)
    binary = shutil.which("magic")
    if binary is None:
        raise ReferenceCellError("magic is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, netlist=netlist.name,
                                    no_cell=NO_CELL, done=DONE))

    environment = dict(os.environ, PDK_ROOT=str(root))
    try:
        result = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                                cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ReferenceCellError(f"{gds}: Magic ran past {timeout} s extracting {cell}") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    said = {line.strip() for line in log.splitlines()}
    if NO_CELL in said:
        raise ReferenceCellError(f"{gds}: no cell {cell}")
    if result.returncode != 0 or f"{DONE} {cell}" not in said:
        raise ReferenceCellError(f"{gds}: Magic stopped extracting {cell} (exit {result.returncode}), "
                                 f"see {folder / LOG}")
    return order_ports(netlist, cell, order)
