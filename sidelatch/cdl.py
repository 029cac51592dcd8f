# =============================================================================
# cdl.py    CDL netlists from the xschem schematics
# =============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from sidelatch import files
from sidelatch.cells import check_names
from sidelatch.layout.__main__ import load_plan
from sidelatch.layout.cell import PlanError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_DIR = ROOT / "xschem"
RCFILE = SCHEMATIC_DIR / "xschemrc"
PLAN_DIR = ROOT / "layout" / "plans"
DEFAULT_OUT = ROOT / "cdl"

KIT_ROOT = "/opt/pdk"
KIT_NAME = "sky130A"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TIMEOUT = 120

RULE = "* " + "=" * 77


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def multiplier(self):
        return int(self.params["m"])


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list


# -----------------------------------------------------------------------------
# Port order of the cell plan
# -----------------------------------------------------------------------------

def plan_ports(cell, plans=None):
    """PORTS of layout/plans/CELL.py, the order of the Magic port numbers."""
    path = Path(plans if plans is not None else PLAN_DIR) / f"{cell}.py"
    try:
        plan = load_plan(path)
    except PlanError as error:
        raise CdlError(f"port order of {cell}: {error}") from None
    ports = getattr(plan, "PORTS", None)
    if ports is None:
        raise CdlError(f"port order of {cell}: {path}: cell plan has no PORTS")
    try:
        check_names(ports, f"port order of {cell}: {path}: PORTS", "port")
    except ValueError as error:
        raise CdlError(str(error)) from None
    return tuple(ports)


# -----------------------------------------------------------------------------
# Netlist check
# -----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    tokens = line.split()
    if not tokens[0][:1].upper() == "M":
        raise CdlError(f"line {number}: element {tokens[0]} is not a MOS device")
    if len(tokens) < 6:
        raise CdlError(f"line {number}: device {tokens[0]} has too few fields")
    model = tokens[5]
    if model not in MODELS:
        raise CdlError(f"line {number}: device {tokens[0]} has model {model}, "
                       f"expected one of {', '.join(MODELS)}")

    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise CdlError(f"line {number}: device {tokens[0]} has a bad parameter {token}")
        params[key] = value

    for key in ("L", "W", "nf", "m"):
        if key not in params:
            raise CdlError(f"line {number}: device {tokens[0]} has no {key}")
    for key in ("L", "W"):
        try:
            size = float(params[key])
        except ValueError:
            size = 0.0
        if not size > 0.0:
            raise CdlError(f"line {number}: device {tokens[0]} has {key}={params[key]}")
    if params["nf"] != "1":
        raise CdlError(f"line {number}: device {tokens[0]} has nf={params['nf']}, "
                       "fingers are drawn with m and nf=1")
    if not params["m"].isdigit() or int(params["m"]) < 1:
        raise CdlError(f"line {number}: device {tokens[0]} has m={params['m']}")

    return Device(tokens[0], *tokens[1:5], model, params)


def check_netlist(text, cell, ports):
    expected = tuple(ports)
    found = []
    current = None
    closed = 0

    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise CdlError(f"line {number}: .subckt inside .subckt {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise CdlError(f"line {number}: .subckt without a name")
            current = Subcircuit(tokens[1], tuple(tokens[2:]), [])
            found.append(current)
        elif keyword == ".ends":
            if current is None:
                raise CdlError(f"line {number}: .ends without .subckt")
            current = None
            closed += 1
        elif keyword.startswith("."):
            raise CdlError(f"line {number}: unexpected control line {line.split()[0]}")
        elif current is None:
            raise CdlError(f"line {number}: element outside .subckt")
        else:
            current.devices.append(parse_device(number, line))

    if current is not None:
        raise CdlError(f".subckt {current.name} has no .ends")
    if len(found) != 1:
        raise CdlError(f"expected exactly one .subckt {cell}, found {len(found)}")
    subcircuit = found[0]
    if subcircuit.name != cell:
        raise CdlError(f"expected .subckt {cell}, found .subckt {subcircuit.name}")
    if subcircuit.ports != expected:
        raise CdlError(f".subckt {cell} has ports {' '.join(subcircuit.ports)}, "
                       f"expected {' '.join(expected)}")
    if not subcircuit.devices:
        raise CdlError(f".subckt {cell} has no devices")
    return subcircuit


# -----------------------------------------------------------------------------
# Netlister run
# -----------------------------------------------------------------------------

def kit_environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = env.get("PDK_ROOT") or KIT_ROOT
    env["PDK"] = env.get("PDK") or KIT_NAME
    rcfile = Path(env["PDK_ROOT"]) / env["PDK"] / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise CdlError(f"kit xschem setup not found: {rcfile} "
                       f"(PDK_ROOT={env['PDK_ROOT']}, PDK={env['PDK']})")
    return env


def prepare_home(env, workdir):
    # Some xschem runs exit 1 without a netlist where HOME has no .xschem folder.
    home = env.get("HOME")
    if home and Path(home).is_dir():
        try:
            (Path(home) / ".xschem").mkdir(exist_ok=True)
            return
        except OSError:
            pass
    private_home = workdir / "home"
    (private_home / ".xschem").mkdir(parents=True)
    env["HOME"] = str(private_home)


def xschem_command(xschem, cell, outdir):
    # Undo is kept in memory, because runs started in the same second share the disk undo folder.
    settings = "set lvs_netlist 1; set top_is_subckt 1; set spiceprefix 0; set undo_type memory"
    return [xschem, "-n", "-s", "-q", "-x",
            "--rcfile", str(RCFILE),
            "--tcl", settings,
            "-o", str(outdir),
            "-N", f"{cell}.cdl",
            str(SCHEMATIC_DIR / f"{cell}.sch")]


def run_xschem(cell, workdir):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise CdlError("xschem not found on PATH")
    env = kit_environment()
    prepare_home(env, workdir)

    outdir = workdir / "netlist"
    outdir.mkdir()
    command = xschem_command(xschem, cell, outdir)
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CdlError(f"xschem ran past {TIMEOUT} s on {cell}") from None
    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise CdlError(f"xschem exited with code {result.returncode} on {cell}"
                       + "".join(f"\n  {line}" for line in detail))

    netlist = outdir / f"{cell}.cdl"
    if not netlist.is_file():
        raise CdlError(f"xschem wrote no netlist for {cell}")
    return netlist.read_text()


# -----------------------------------------------------------------------------
# CDL text
# -----------------------------------------------------------------------------

def header(cell):
    return [f"* Generated by python3 -m sidelatch.cdl from xschem/{cell}.sch",
            RULE,
            f"* {cell}.cdl    LVS netlist of {cell}",
            RULE]


def normalise(text, cell, paths=()):
    body = [line.rstrip() for line in text.splitlines()
            if not line.startswith("** sch_path:")]
    while body and not body[0]:
        body.pop(0)
    while body and not body[-1]:
        body.pop()
    for line in body:
        for path in paths:
            if len(path) > 1 and path in line:
                raise CdlError(f"netlist of {cell} carries the path {path}: {line}")
    return "\n".join(header(cell) + body) + "\n"


def build(cell):
    schematic = SCHEMATIC_DIR / f"{cell}.sch"
    if not schematic.is_file():
        raise CdlError(f"schematic not found: {schematic.relative_to(ROOT)}")
    ports = plan_ports(cell)

    with tempfile.TemporaryDirectory(prefix="sidelatch-cdl-") as workdir:
        raw = run_xschem(cell, Path(workdir))
        text = normalise(raw, cell, paths=(str(ROOT), workdir, os.environ.get("HOME", "")))
    check_netlist(text, cell, ports)
    return text


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    files.write_atomic(path, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.cdl",
                                     description="Write CDL netlists from the xschem schematics.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="output folder (default: cdl/ of the project)")
    args = parser.parse_args(argv)

    # every cell is netlisted before any file is written
    try:
        texts = {cell: build(cell) for cell in args.cells}
    except CdlError as error:
        print(f"sidelatch.cdl: error: {error}", file=sys.stderr)
        return 1

    for cell, text in texts.items():
        path = args.out / f"{cell}.cdl"
        write_atomic(path, text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
