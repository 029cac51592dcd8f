# =============================================================================
# lef.py    kit LEF read through OpenROAD's database
# =============================================================================

import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from sidelatch.template.kit import SITE_NAME, TemplateError

EXPORT_SCRIPT    = Path(__file__).with_name("odb_export.py")
OPENROAD_TIMEOUT = 120
MARK             = "sidelatch.template: reading "       # as in odb_export.py

ERROR_LINE  = re.compile(r"\bERROR\b")
PARSE_ERROR = re.compile(r"error in file (\S+) at line (\d+), on token (.*?)\.?$")


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

@dataclass
class Pin:
    name: str
    use: str
    rects: list = field(default_factory=list)
    layers: set = field(default_factory=set)


@dataclass
class Macro:
    name: str
    class_name: str
    site: str | None
    size: tuple
    origin: tuple
    pins: dict = field(default_factory=dict)


@dataclass
class Layer:
    name: str
    direction: str
    pitch: int | None
    offset: int | None


@dataclass
class Library:
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    macros: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# OpenROAD run
# -----------------------------------------------------------------------------

def run_openroad(paths, output):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise TemplateError(f"{paths[0]}: openroad is not on PATH, so the LEF cannot be read")
    command = [openroad, "-python", "-no_splash", "-exit", str(EXPORT_SCRIPT), str(output), *map(str, paths)]

    # A process group of its own, so that a time-out ends openroad and its children.
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
    except OSError as error:
        raise TemplateError(f"{paths[0]}: openroad cannot be started ({error.strerror})") from None
    try:
        log, _ = process.communicate(timeout=OPENROAD_TIMEOUT)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        log, _ = process.communicate()
        raise TemplateError(f"{file_in_progress(log, paths)}: openroad did not finish reading "
                            f"the LEF in {OPENROAD_TIMEOUT} s") from None

    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise TemplateError(error_message(line, log, paths))
    if process.returncode != 0:
        ending = (f"signal {-process.returncode}" if process.returncode < 0
                  else f"exit status {process.returncode}")
        raise TemplateError(f"{file_in_progress(log, paths)}: openroad stopped with {ending} "
                            f"while reading the LEF")


def file_in_progress(log, paths):
    reading = [line[len(MARK):] for line in (log or "").splitlines() if line.startswith(MARK)]
    return reading[-1] if reading else paths[0]


def error_message(line, log, paths):
    line = line.strip()
    parse_error = PARSE_ERROR.search(line)
    if parse_error:
        path, number, token = parse_error.groups()
        return f"{path}:{number}: LEF syntax error at '{token}'"
    head = log[:log.index(line)]
    return f"{file_in_progress(head, paths)}: openroad: {line}"


# -----------------------------------------------------------------------------
# Exported data
# -----------------------------------------------------------------------------

class Record:

    def __init__(self, data, path, where=""):
        self.data = data
        self.path = path
        self.where = where

    def get(self, key, kind):
        value = self.data.get(key) if isinstance(self.data, dict) else None
        if not isinstance(value, kind) or isinstance(value, bool):
            raise TemplateError(f"{self.path}: LEF data from openroad has no {self.where}{key}")
        return value

    def numbers(self, key, count):
        values = self.get(key, list)
        if len(values) != count or not all(isinstance(value, int) for value in values):
            raise TemplateError(f"{self.path}: LEF data from openroad has no {self.where}{key}")
        return values

    def records(self, key, naming):
        return [Record(item, self.path, naming(item)) for item in self.get(key, list)]


def named(kind):
    def naming(item):
        name = item.get("name") if isinstance(item, dict) else None
        return f"{kind} {name} " if isinstance(name, str) else f"{kind} "
    return naming


class Grid:

    def __init__(self, units, manufacturing_grid, path):
        if units <= 0:
            raise TemplateError(f"{path}: DATABASE MICRONS {units} is not a positive count")
        self.units = units
        self.step = manufacturing_grid if manufacturing_grid > 0 else 1

    def micrometres(self, value):
        return format((Decimal(value) / self.units).normalize(), "f")

    def nanometres(self, value, path, what):
        # odb rounds each LEF number to database units, so the manufacturing grid
        # is the grid that a LEF number is held to here.
        if value % self.step:
            raise TemplateError(f"{path}: {what} has {self.micrometres(value)} um, off the "
                                f"{self.micrometres(self.step)} um manufacturing grid")
        if value * 1000 % self.units:
            raise TemplateError(f"{path}: {what} has {self.micrometres(value)} um, off the 0.001 um grid")
        return value * 1000 // self.units


def library_from(data, paths):
    tech_path, cell_path = paths[0], paths[-1]
    top = Record(data, tech_path)
    grid = Grid(top.get("units", int), top.get("manufacturing_grid", int), tech_path)
    library = Library()

    for site in top.records("sites", named("SITE")):
        path, name = site.get("file", str), site.get("name", str)
        library.sites[name] = tuple(grid.nanometres(value, path, f"SIZE of SITE {name}")
                                    for value in site.numbers("size", 2))

    for layer in top.records("layers", named("LAYER")):
        name, direction = layer.get("name", str), layer.get("direction", str)

        # two values are x and y, and the preferred direction picks one
        index = 1 if direction == "HORIZONTAL" else 0
        pitch = layer.numbers("pitch", 2)[index]
        offset = layer.numbers("offset", 2)[index]

        # odb gives 0 both for OFFSET 0 and for no OFFSET, so 0 is read as absent and
        # the tracks take half the pitch, as make_tracks.tcl of the platform does.
        library.layers[name] = Layer(
            name, direction,
            grid.nanometres(pitch, tech_path, f"PITCH of LAYER {name}") if pitch else None,
            grid.nanometres(offset, tech_path, f"OFFSET of LAYER {name}") if offset else None)

    for record in Record(data, cell_path).records("macros", named("MACRO")):
        library.macros.append(macro_from(record, grid))
    return library


def macro_from(record, grid):
    path = record.get("file", str)
    name = record.get("name", str)
    site = record.data.get("site")
    if site is not None and not isinstance(site, str):
        raise TemplateError(f"{path}: LEF data from openroad has no {record.where}site")
    width, height = record.numbers("size", 2)
    if width <= 0 or height <= 0:
        raise TemplateError(f"{path}: MACRO {name} has no SIZE")
    context = f"MACRO {name}"
    macro = Macro(name, record.get("class", str), site,
                  tuple(grid.nanometres(value, path, f"SIZE of {context}") for value in (width, height)),
                  tuple(grid.nanometres(value, path, f"ORIGIN of {context}")
                        for value in record.numbers("origin", 2)))

    for pin_record in record.records("pins", named(f"{context} PIN")):
        pin = Pin(pin_record.get("name", str), pin_record.get("use", str))
        for rect in pin_record.get("rects", list):
            if (not isinstance(rect, list) or len(rect) != 5 or not isinstance(rect[0], str)
                    or not all(isinstance(value, int) for value in rect[1:])):
                raise TemplateError(f"{path}: LEF data from openroad has no {pin_record.where}rects")
            layer = rect[0]
            corners = tuple(grid.nanometres(value, path, f"RECT of PIN {pin.name} of {context}")
                            for value in rect[1:])
            pin.rects.append((layer, corners))
            pin.layers.add(layer)
        macro.pins[pin.name] = pin
    return macro


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_lef(paths):
    with tempfile.TemporaryDirectory(prefix="sidelatch-template-") as folder:
        output = Path(folder) / "lef.json"
        run_openroad(paths, output)
        try:
            data = json.loads(output.read_text())
        except FileNotFoundError:
            raise TemplateError(f"{paths[-1]}: openroad wrote no LEF data") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TemplateError(f"{paths[-1]}: LEF data from openroad is not JSON ({error})") from None
    return library_from(data, paths)


def row_cells(library, tech_path):
    if SITE_NAME not in library.sites:
        raise TemplateError(f"{tech_path}: no SITE {SITE_NAME}")
    site_width, site_height = library.sites[SITE_NAME]
    cells, misfits = [], []
    for macro in library.macros:
        if macro.class_name.split("_")[0] != "CORE" or macro.site != SITE_NAME:
            continue
        width, height = macro.size
        if height != site_height or width % site_width:
            misfits.append(macro.name)
        else:
            cells.append(macro)
    return cells, sorted(misfits), site_width, site_height
