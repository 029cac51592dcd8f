# =============================================================================
# template.py    hs row template from the kit LEF and GDS
# =============================================================================

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from sidelatch import files

# -----------------------------------------------------------------------------
# Kit files and layers
# -----------------------------------------------------------------------------

TECH_LEF = "lef/sky130_fd_sc_hs.tlef"
CELL_LEF = "lef/sky130_fd_sc_hs_merged.lef"
CELL_GDS = "gds/sky130_fd_sc_hs.gds"

SITE_NAME      = "unit"
REFERENCE_CELL = "sky130_fd_sc_hs__inv_1"
DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "template" / "hs_row.toml"

NWELL      = (64, 20)
DIFF       = (65, 20)
POLY       = (66, 20)
LI1        = (67, 20)
MET1       = (68, 20)
AREAID_SC  = (81, 4)
NSDM       = (93, 44)
PSDM       = (94, 20)
PRBOUNDARY = (236, 0)

SUPPLY_USES = {"POWER", "GROUND"}


class TemplateError(Exception):
    pass


# -----------------------------------------------------------------------------
# LEF reading
# -----------------------------------------------------------------------------

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)
    layers: set = field(default_factory=set)


@dataclass
class Macro:
    name: str
    line: int
    class_words: list = field(default_factory=list)
    site: str | None = None
    origin: tuple = (0, 0)
    size: tuple | None = None
    pins: dict = field(default_factory=dict)


@dataclass
class Layer:
    name: str
    direction: str | None = None
    pitch: int | None = None
    offset: int | None = None


@dataclass
class Library:
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    macros: list = field(default_factory=list)


TOKEN = re.compile(r'"[^"\n]*"|#[^\n]*|;|[^\s;"#]+')

# openers of blocks that close with "END <name>"
NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "MACRO"}

# openers of blocks that close with "END <keyword>"
KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


class LefReader:

    def __init__(self, path, library):
        self.path = path
        self.library = library
        try:
            text = Path(path).read_text()
        except UnicodeDecodeError:
            raise TemplateError(f"{path}: not a text file")
        except OSError as error:
            raise TemplateError(f"{path}: cannot be read ({error.strerror})")
        self.tokens = []
        for number, line in enumerate(text.splitlines(), start=1):
            for token in TOKEN.findall(line):
                if not token.startswith("#"):
                    self.tokens.append((token, number))
        self.position = 0

    # -------------------------------------------------------------------------
    # Token access
    # -------------------------------------------------------------------------

    def fail(self, line, problem):
        raise TemplateError(f"{self.path}:{line}: {problem}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None, None

    def take(self, inside):
        if self.position >= len(self.tokens):
            last_line = self.tokens[-1][1] if self.tokens else 0
            self.fail(last_line, f"file ends inside {inside}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def statement(self, inside):
        words = []
        while True:
            token, line = self.take(inside)
            if token == ";":
                return words, line
            words.append(token)

    def number(self, token, line, context):
        try:
            value = float(token)
        except ValueError:
            self.fail(line, f"'{token}' where a number is expected in {context}")
        nanometres = round(value * 1000)
        if abs(value * 1000 - nanometres) > 1e-6:
            self.fail(line, f"{token} in {context} is off the 0.001 um grid")
        return nanometres

    def end(self, kind, name):
        token, line = self.take(f"{kind} {name}")
        if name is None:
            following, following_line = self.peek()
            if following is not None and following_line == line:
                self.fail(line, f"END of {kind} is followed by '{following}' on the same line, an END is missing")
            return
        closing, closing_line = self.take(f"{kind} {name}")
        if closing != name:
            self.fail(closing_line, f"END {closing} where END {name} is expected")

    # -------------------------------------------------------------------------
    # Blocks
    # -------------------------------------------------------------------------

    def read(self):
        while self.position < len(self.tokens):
            token, line = self.peek()
            if token == "END":
                self.position += 1
                closing, closing_line = self.take("END LIBRARY")
                if closing != "LIBRARY":
                    self.fail(closing_line, f"END {closing} outside any block")
                following, following_line = self.peek()
                if following is not None:
                    self.fail(following_line, f"'{following}' after END LIBRARY")
                return
            if token == "MACRO":
                self.macro()
            elif token == "SITE":
                self.site()
            elif token == "LAYER":
                self.layer()
            elif token in NAMED_BLOCKS:
                self.skip_named(token)
            elif token in KEYWORD_BLOCKS:
                self.skip_keyword(token)
            elif token == "BEGINEXT":
                self.skip_extension()
            else:
                self.statement(f"statement {token}")

    def opener(self, kind):
        self.position += 1
        name, line = self.take(kind)
        return name, line

    def guard(self, token, line, kind, name, openers):
        if token in openers:
            following = self.tokens[self.position + 1][0] if self.position + 1 < len(self.tokens) else ""
            self.fail(line, f"{token} {following} starts before the END of {kind} {name}")

    def skip_named(self, kind):
        name, _ = self.opener(kind)
        while True:
            token, line = self.peek()
            if token == "END":
                self.end(kind, name)
                return
            if kind == "NONDEFAULTRULE" and token in {"LAYER", "VIA"}:
                self.skip_named(token)
                continue
            self.guard(token, line, kind, name, {"MACRO"})
            self.statement(f"{kind} {name}")

    def skip_keyword(self, kind):
        self.position += 1
        while True:
            token, _ = self.peek()
            if token == "END":
                self.end(kind, kind)
                return
            self.statement(kind)

    def skip_extension(self):
        while True:
            token, _ = self.take("BEGINEXT")
            if token == "ENDEXT":
                return

    def site(self):
        name, line = self.opener("SITE")
        size = None
        while True:
            token, token_line = self.peek()
            if token == "END":
                self.end("SITE", name)
                break
            words, statement_line = self.statement(f"SITE {name}")
            if words[0] == "SIZE":
                size = self.size(words, statement_line, f"SITE {name}")
        if size is None:
            self.fail(line, f"SITE {name} has no SIZE")
        self.library.sites[name] = size

    def layer(self):
        name, _ = self.opener("LAYER")
        layer = Layer(name)
        while True:
            token, line = self.peek()
            if token == "END":
                self.end("LAYER", name)
                break
            self.guard(token, line, "LAYER", name, {"MACRO", "LAYER"})
            words, statement_line = self.statement(f"LAYER {name}")
            context = f"{words[0]} of LAYER {name}"
            if words[0] == "DIRECTION" and len(words) == 2:
                layer.direction = words[1]
            elif words[0] in {"PITCH", "OFFSET"}:
                if len(words) not in (2, 3):
                    self.fail(statement_line, f"{context} needs one or two numbers")
                values = [self.number(word, statement_line, context) for word in words[1:]]
                # two values are x and y, and the preferred direction picks one
                chosen = values[0] if len(values) == 1 or layer.direction != "HORIZONTAL" else values[1]
                setattr(layer, words[0].lower(), chosen)
        self.library.layers[name] = layer

    def size(self, words, line, context):
        if len(words) != 4 or words[2] != "BY":
            self.fail(line, f"SIZE of {context} is not 'SIZE width BY height'")
        return (self.number(words[1], line, f"SIZE of {context}"),
                self.number(words[3], line, f"SIZE of {context}"))

    def macro(self):
        name, line = self.opener("MACRO")
        macro = Macro(name, line)
        while True:
            token, token_line = self.peek()
            if token == "END":
                self.end("MACRO", name)
                break
            self.guard(token, token_line, "MACRO", name, {"MACRO"})
            if token == "PIN":
                pin = self.pin(name)
                macro.pins[pin.name] = pin
                continue
            if token in {"OBS", "DENSITY"}:
                self.position += 1
                self.geometry(token, name, None)
                continue
            words, statement_line = self.statement(f"MACRO {name}")
            context = f"MACRO {name}"
            if words[0] == "CLASS":
                macro.class_words = words[1:]
            elif words[0] == "SITE" and len(words) >= 2:
                macro.site = words[1]
            elif words[0] == "SIZE":
                macro.size = self.size(words, statement_line, context)
            elif words[0] == "ORIGIN":
                if len(words) != 3:
                    self.fail(statement_line, f"ORIGIN of {context} needs two numbers")
                macro.origin = tuple(self.number(word, statement_line, f"ORIGIN of {context}")
                                     for word in words[1:])
        if macro.size is None:
            self.fail(line, f"MACRO {name} has no SIZE")
        self.library.macros.append(macro)

    def pin(self, macro_name):
        name, _ = self.opener("PIN")
        pin = Pin(name)
        while True:
            token, line = self.peek()
            if token == "END":
                self.end("PIN", name)
                return pin
            self.guard(token, line, "PIN", name, {"MACRO", "PIN", "OBS"})
            if token == "PORT":
                self.position += 1
                self.geometry("PORT", f"{macro_name}/{name}", pin)
                continue
            words, _ = self.statement(f"PIN {name} of MACRO {macro_name}")
            if words[0] == "USE" and len(words) == 2:
                pin.use = words[1]

    def geometry(self, kind, owner, pin):
        layer = None
        while True:
            token, line = self.peek()
            if token == "END":
                self.end(kind, None)
                return
            self.guard(token, line, kind, owner, {"MACRO", "PIN", "PORT", "OBS"})
            words, statement_line = self.statement(f"{kind} of {owner}")
            context = f"{words[0]} in {kind} of {owner}"
            if words[0] == "LAYER":
                layer = words[1] if len(words) > 1 else None
                if pin is not None and layer is not None:
                    pin.layers.add(layer)
            elif words[0] == "RECT":
                values = words[3:] if len(words) > 1 and words[1] == "MASK" else words[1:]
                if len(values) != 4:
                    self.fail(statement_line, f"{context} needs four numbers")
                x1, y1, x2, y2 = (self.number(value, statement_line, context) for value in values)
                if pin is not None:
                    pin.rects.append((layer, db.Box(x1, y1, x2, y2)))
            elif words[0] == "POLYGON":
                values = words[3:] if len(words) > 1 and words[1] == "MASK" else words[1:]
                if len(values) < 6 or len(values) % 2:
                    self.fail(statement_line, f"{context} needs an even count of numbers")
                for value in values:
                    self.number(value, statement_line, context)


def read_lef(paths):
    library = Library()
    for path in paths:
        LefReader(path, library).read()
    return library


# -----------------------------------------------------------------------------
# Row cells
# -----------------------------------------------------------------------------

def row_cells(library, tech_path):
    if SITE_NAME not in library.sites:
        raise TemplateError(f"{tech_path}: no SITE {SITE_NAME}")
    site_width, site_height = library.sites[SITE_NAME]
    cells, misfits = [], []
    for macro in library.macros:
        if macro.class_words[:1] != ["CORE"] or macro.site != SITE_NAME:
            continue
        width, height = macro.size
        if height != site_height or width <= 0 or width % site_width:
            misfits.append(macro.name)
        else:
            cells.append(macro)
    return cells, sorted(misfits), site_width, site_height


# -----------------------------------------------------------------------------
# GDS measures
# -----------------------------------------------------------------------------

def full_width_bands(region, left, right):
    if region.is_empty():
        return []
    extent = region.bbox()

    # a band lies between the y extents of the uncovered pieces of the strip
    strip = db.Region(db.Box(left, extent.bottom - 10, right, extent.top + 10))
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (strip - region).each())
    bands, covered_to = [], None
    for bottom, top in gaps:
        if covered_to is not None and bottom > covered_to:
            bands.append((covered_to, bottom))
        covered_to = top if covered_to is None else max(covered_to, top)
    return bands


def band_at(region, box, y):
    for bottom, top in full_width_bands(region, box.left, box.right):
        if bottom <= y <= top:
            return bottom, top
    return None


def micrometres(nanometres):
    return Decimal(nanometres) / 1000


def centre(band, base):
    return Decimal(band[0] + band[1] - 2 * base) / 2000


@dataclass
class Samples:
    values: list = field(default_factory=list)

    def add(self, value, cell):
        self.values.append((value, cell))


class Survey:

    def __init__(self, gds_path):
        self.gds_path = gds_path
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds_path))
        except RuntimeError as error:
            first_line = str(error).splitlines()[0] if str(error) else "unknown reason"
            raise TemplateError(f"{gds_path}: cannot be read as GDS ({first_line})")
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise TemplateError(f"{gds_path}: database unit is {self.layout.dbu} um, 0.001 expected")
        self.samples = {}
        self.present = {}
        self.notes = {"met1_lef_differs": [], "boundary_uncovered": {}}

    def region(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        return region

    def add(self, key, value, name):
        self.samples.setdefault(key, Samples()).add(value, name)

    def mark(self, section, name):
        self.present.setdefault(section, set()).add(name)

    def measure(self, macro):
        name = macro.name
        cell = self.layout.cell(name)
        width, height = macro.size
        box = db.Box(-macro.origin[0], -macro.origin[1], width - macro.origin[0], height - macro.origin[1])
        rails = {"VGND": box.bottom, "VPWR": box.top}

        # met1 rails and their LEF pins
        met1 = self.region(cell, MET1)
        met1_bands = {net: band_at(met1, box, y) for net, y in rails.items()}
        if all(met1_bands.values()):
            self.mark("met1", name)
            for net, band in met1_bands.items():
                self.add("met1.width", micrometres(band[1] - band[0]), name)
                self.add(f"met1.{net.lower()}_centre", centre(band, box.bottom), name)
                pin = macro.pins.get(net)
                lef_band = None
                if pin is not None:
                    lef_region = db.Region([rect for layer, rect in pin.rects if layer == "met1"])
                    lef_region.merge()
                    lef_band = band_at(lef_region, box, rails[net])
                if lef_band != band and name not in self.notes["met1_lef_differs"]:
                    self.notes["met1_lef_differs"].append(name)

        # li1 rails
        li1 = self.region(cell, LI1)
        li1_bands = {net: band_at(li1, box, y) for net, y in rails.items()}
        if all(li1_bands.values()):
            self.mark("li1", name)
            for net, band in li1_bands.items():
                self.add("li1.width", micrometres(band[1] - band[0]), name)
                self.add(f"li1.{net.lower()}_centre", centre(band, box.bottom), name)

        # nwell
        nwell = self.region(cell, NWELL)
        if not nwell.is_empty():
            extent = nwell.bbox()
            self.mark("nwell", name)
            self.add("nwell.bottom", micrometres(extent.bottom - box.bottom), name)
            self.add("nwell.top", micrometres(extent.top - box.bottom), name)
            self.add("nwell.overhang", micrometres(box.left - extent.left), name)
            self.add("nwell.overhang", micrometres(extent.right - box.right), name)

        # implants
        for section, layer in (("nsdm", NSDM), ("psdm", PSDM)):
            implant = self.region(cell, layer)
            if not implant.is_empty():
                extent = implant.bbox()
                self.mark(section, name)
                self.add(f"{section}.bottom", micrometres(extent.bottom - box.bottom), name)
                self.add(f"{section}.top", micrometres(extent.top - box.bottom), name)

        # diffusion and poly to the cell edges
        for section, layer in (("diff", DIFF), ("poly", POLY)):
            shapes = self.region(cell, layer)
            if not shapes.is_empty():
                extent = shapes.bbox()
                self.mark(section, name)
                nearest = min(extent.left - box.left, box.right - extent.right)
                self.add(f"clearance.{section}_to_edge", micrometres(nearest), name)

        # boundary layers
        for label, layer in (("prBoundary", PRBOUNDARY), ("areaid.sc", AREAID_SC)):
            if (db.Region(box) - self.region(cell, layer)).is_empty():
                self.mark(label, name)
            else:
                self.notes["boundary_uncovered"].setdefault(label, []).append(name)


def check_gds_cells(survey, library):
    for macro in library.macros:
        if not survey.layout.has_cell(macro.name):
            raise TemplateError(f"{survey.gds_path}: no cell {macro.name}, which the LEF defines")


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

@dataclass
class Summary:
    value: Decimal
    low: Decimal
    high: Decimal
    low_cells: list
    high_cells: list


def summarise(key, samples):
    counts = Counter(value for value, _ in samples.values)
    most = max(counts.values())
    tied = sorted(value for value, count in counts.items() if count == most)
    if len(tied) == 1:
        value = tied[0]
    else:
        reference = sorted(value for value, cell in samples.values
                           if cell == REFERENCE_CELL and value in tied)
        if not reference:
            shown = ", ".join(f"{tie:.3f}" for tie in tied)
            raise TemplateError(f"{key}: values {shown} are equally common and "
                                f"{REFERENCE_CELL} does not settle the tie")
        value = reference[0]
    low = min(counts)
    high = max(counts)
    low_cells = sorted({cell for sample, cell in samples.values if sample == low})
    high_cells = sorted({cell for sample, cell in samples.values if sample == high})
    return Summary(value, low, high, low_cells, high_cells)


def least(samples):
    low = min(value for value, _ in samples.values)
    return low, sorted({cell for value, cell in samples.values if value == low})


# -----------------------------------------------------------------------------
# TOML output
# -----------------------------------------------------------------------------

def number_text(value):
    value = Decimal(value)
    text = f"{value:.3f}"
    if Decimal(text) != value:
        text = format(value.normalize(), "f")
    return text


def string_text(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


class Section:

    def __init__(self, name, comment=None):
        self.name = name
        self.comment = comment
        self.rows = []

    def put(self, key, text, comment=None):
        self.rows.append((key, text, comment))

    def number(self, key, value, comment=None):
        self.put(key, number_text(value), comment)

    def count(self, key, value, comment=None):
        self.put(key, str(value), comment)

    def string(self, key, value, comment=None):
        self.put(key, string_text(value), comment)

    def names(self, key, values, comment=None):
        self.put(key, [string_text(value) for value in values], comment)

    def summary(self, key, summary):
        self.number(key, summary.value)
        self.put(f"{key}_range", f"[{number_text(summary.low)}, {number_text(summary.high)}]")
        if summary.low != summary.value:
            self.names(f"{key}_low", summary.low_cells)
        if summary.high != summary.value:
            self.names(f"{key}_high", summary.high_cells)

    def lines(self):
        heading = f"[{self.name}]"
        text = [heading if self.comment is None else f"{heading:<20}# {self.comment}"]
        column = max(len(key) for key, _, _ in self.rows)
        for key, value, comment in self.rows:
            lead = f"{key:<{column}} = "
            if isinstance(value, list):
                inline = "[" + ", ".join(value) + "]"
                if len(lead) + len(inline) <= 100:
                    value = inline
                else:
                    value = "[\n" + "".join(f"    {item},\n" for item in value) + "]"
            line = lead + value
            if comment is not None:
                line = f"{line:<44}# {comment}"
            text.append(line)
        return text


# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

def shown_path(path):
    flow_home = os.environ.get("FLOW_HOME")
    resolved = os.path.realpath(path)
    if flow_home:
        root = os.path.realpath(flow_home)
        if resolved.startswith(root + os.sep):
            return "$FLOW_HOME" + resolved[len(root):]
    return resolved


def platform_files(platform):
    platform = Path(platform)
    if not platform.is_dir():
        raise TemplateError(f"{platform}: platform folder not found")
    files = [platform / TECH_LEF, platform / CELL_LEF, platform / CELL_GDS]
    for path in files:
        if not path.is_file():
            raise TemplateError(f"{path}: file not found")
    return files


def build(platform):
    tech_path, cell_path, gds_path = platform_files(platform)
    library = read_lef([tech_path, cell_path])
    cells, misfits, site_width, site_height = row_cells(library, tech_path)
    if not cells:
        raise TemplateError(f"{cell_path}: no CLASS CORE macro on SITE {SITE_NAME} "
                            f"fits {number_text(micrometres(site_height))} um rows")
    for layer in ("li1", "met1"):
        if layer not in library.layers or library.layers[layer].pitch is None:
            raise TemplateError(f"{tech_path}: no PITCH for LAYER {layer}")

    for name in misfits:
        print(f"sidelatch.template: warning: {cell_path}: {name} is CLASS CORE on SITE "
              f"{SITE_NAME} but its SIZE is not whole sites of the row height, so it is "
              f"left out", file=sys.stderr)

    survey = Survey(gds_path)
    check_gds_cells(survey, library)
    for macro in cells:
        survey.measure(macro)

    names = sorted(macro.name for macro in cells)
    sections = []

    def require(key):
        if key not in survey.samples:
            raise TemplateError(f"{gds_path}: no row cell has the shapes for {key}")
        return survey.samples[key]

    def absent(section, present_key):
        missing = sorted(set(names) - survey.present.get(present_key, set()))
        section.count("cells", len(survey.present.get(present_key, set())))
        if missing:
            section.names("absent", missing)

    # row
    row = Section("row")
    row.number("height", micrometres(site_height))
    row.string("site", SITE_NAME)
    row.number("site_width", micrometres(site_width))
    row.count("cells", len(cells))
    row.count("macros", len(library.macros), "all macros in the cell LEF")
    row.names("misfits", misfits, "CORE on the site, size off the site grid")
    sections.append(row)

    # tracks
    li1, met1 = library.layers["li1"], library.layers["met1"]
    defaulted = [layer.name for layer in (li1, met1) if layer.offset is None]
    direction = f"li1 {(li1.direction or 'no direction').lower()}, met1 {(met1.direction or 'no direction').lower()}"
    if defaulted:
        direction += ", no OFFSET so half the PITCH (LEF default)"
    tracks = Section("tracks", direction)
    for layer in (li1, met1):
        offset = layer.offset if layer.offset is not None else layer.pitch / 2
        tracks.number(f"{layer.name}_pitch", micrometres(layer.pitch))
        tracks.number(f"{layer.name}_offset", Decimal(offset) / 1000)
    sections.append(tracks)

    # rails
    met1_rails = Section("rails.met1", "GDS 68/20 checked against LEF VGND and VPWR")
    absent(met1_rails, "met1")
    for key in ("width", "vgnd_centre", "vpwr_centre"):
        met1_rails.summary(key, summarise(f"rails.met1.{key}", require(f"met1.{key}")))
    met1_rails.names("lef_differs", sorted(survey.notes["met1_lef_differs"]))
    sections.append(met1_rails)

    li1_rails = Section("rails.li1", "GDS 67/20 bands over the full cell width")
    absent(li1_rails, "li1")
    for key in ("width", "vgnd_centre", "vpwr_centre"):
        li1_rails.summary(key, summarise(f"rails.li1.{key}", require(f"li1.{key}")))
    sections.append(li1_rails)

    # wells and implants
    for name, layer, keys, comment in (
            ("nwell", NWELL, ("bottom", "top", "overhang"), "GDS 64/20, overhang beyond each side edge"),
            ("nsdm", NSDM, ("bottom", "top"), "GDS 93/44, lowest and highest edge"),
            ("psdm", PSDM, ("bottom", "top"), "GDS 94/20, lowest and highest edge")):
        section = Section(name, comment)
        absent(section, name)
        for key in keys:
            section.summary(key, summarise(f"{name}.{key}", require(f"{name}.{key}")))
        sections.append(section)

    # clearance
    clearance = Section("clearance", "least distance to the left or right cell edge")
    for name, comment in (("diff", "GDS 65/20"), ("poly", "GDS 66/20")):
        distance, closest = least(require(f"clearance.{name}_to_edge"))
        clearance.number(f"{name}_to_edge", distance, comment)
        clearance.names(f"{name}_to_edge_cells", closest)
        clearance.count(f"{name}_cells", len(survey.present.get(name, set())))
    sections.append(clearance)

    # pins
    layer_counts = Counter()
    pin_cells = set()
    for macro in cells:
        for pin in macro.pins.values():
            if pin.use in SUPPLY_USES:
                continue
            pin_cells.add(macro.name)
            layer_counts[" ".join(sorted(pin.layers)) or "none"] += 1
    if not layer_counts:
        raise TemplateError(f"{cell_path}: no signal pin in any row cell")
    pin_layer = sorted(layer_counts.items(), key=lambda item: (-item[1], item[0]))[0][0]
    others = sorted(name for name in layer_counts if name != pin_layer)
    pins = Section("pins", "LEF PIN shapes, USE other than POWER and GROUND")
    pins.string("layer", pin_layer)
    pins.count("cells", len(pin_cells))
    pins.count("signal_pins", sum(layer_counts.values()))
    pins.count("on_other_layers", sum(layer_counts[name] for name in others))
    pins.names("other_layers", others)
    sections.append(pins)

    # boundary
    boundary = Section("boundary", "layers that cover the cell box")
    boundary.names("layers", ["prBoundary", "areaid.sc"])
    boundary.names("gds", ["236/0", "81/4"], "the platform layer map gives prBoundary as 235/4")
    boundary.put("cells", f"[{len(survey.present.get('prBoundary', ()))}, "
                          f"{len(survey.present.get('areaid.sc', ()))}]")
    uncovered = sorted({name for group in survey.notes["boundary_uncovered"].values() for name in group})
    boundary.names("uncovered", uncovered)
    sections.append(boundary)

    return render(sections, [tech_path, cell_path, gds_path])


def render(sections, sources):
    rule = "# " + "=" * 77
    text = [
        rule,
        "# hs_row.toml    hs row template for the layout generator",
        rule,
        "# Generated by python3 -m sidelatch.template from",
    ]
    text += [f"#   {shown_path(path)}" for path in sources]
    text += [
        "# and not to be edited. Run the generator again after a kit change.",
        "#",
        "# Lengths are in um and y is measured from the cell bottom edge.",
        "# Each value is the most common over the row cells, and a tie goes to",
        f"# {REFERENCE_CELL}. The key_range gives the least and greatest value",
        "# over every row cell, and key_low and key_high name the cells at an",
        "# end of the range that differs from the value. Rail widths and the",
        "# nwell overhang take both rails or both edges of a cell. cells counts",
        "# the row cells that have the layer, and absent names the rest.",
    ]
    for section in sections:
        text.append("")
        text += section.lines()
    return "\n".join(text) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def write_atomic(path, text):
    path = Path(path)
    if not path.parent.is_dir():
        raise TemplateError(f"{path.parent}: output folder not found")
    files.write_atomic(path, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.template",
                                     description="Write the hs row template from the kit LEF and GDS.")
    parser.add_argument("--platform", help="sky130hs platform folder (default $FLOW_HOME/platforms/sky130hs)")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT), help="template file to write")
    options = parser.parse_args(argv)

    try:
        platform = options.platform
        if platform is None:
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home:
                raise TemplateError("FLOW_HOME is not set and --platform is not given")
            platform = os.path.join(flow_home, "platforms", "sky130hs")
        text = build(platform)
        write_atomic(options.output, text)
    except TemplateError as error:
        print(f"sidelatch.template: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
