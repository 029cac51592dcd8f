# =============================================================================
# build.py    template sections from the kit LEF and GDS
# =============================================================================

import sys
from collections import Counter
from decimal import Decimal

from sidelatch.template.gds import Survey, micrometres
from sidelatch.template.kit import (NSDM, NWELL, PSDM, SITE_NAME, SUPPLY_USES, TemplateError,
                                    platform_files)
from sidelatch.template.lef import read_lef, row_cells
from sidelatch.template.statistics import least, summarise
from sidelatch.template.writer import Section, number_text, render

RAIL_KEYS = ("width", "vgnd_centre", "vpwr_centre")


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
    survey.check_cells(library)
    for macro in cells:
        survey.measure(macro)

    names = {macro.name for macro in cells}
    sections = []

    def require(key):
        if key not in survey.samples:
            raise TemplateError(f"{gds_path}: no row cell has the shapes for {key}")
        return survey.samples[key]

    def presence(section, present_key):
        present = survey.present.get(present_key, set())
        section.count("cells", len(present))
        section.cells("absent", names - present)

    # row
    row = Section("row")
    row.number("height", micrometres(site_height))
    row.string("site", SITE_NAME)
    row.number("site_width", micrometres(site_width))
    row.count("cells", len(cells))
    row.count("macros", len(library.macros), "all macros in the cell LEF")
    row.cells("misfits", misfits, "CORE on the site, size off the site grid")
    sections.append(row)

    # tracks
    li1, met1 = library.layers["li1"], library.layers["met1"]
    defaulted = [layer.name for layer in (li1, met1) if layer.offset is None]
    comment = f"li1 {li1.direction.lower()}, met1 {met1.direction.lower()}"
    if defaulted:
        comment += ", no OFFSET so half the PITCH"
    tracks = Section("tracks", comment)
    for layer in (li1, met1):
        offset = layer.offset if layer.offset is not None else Decimal(layer.pitch) / 2
        tracks.number(f"{layer.name}_pitch", micrometres(layer.pitch))
        tracks.number(f"{layer.name}_offset", micrometres(offset))
    sections.append(tracks)

    # rails
    met1_rails = Section("rails.met1", "GDS 68/20 checked against LEF VGND and VPWR")
    presence(met1_rails, "met1")
    for key in RAIL_KEYS:
        met1_rails.summary(key, summarise(f"rails.met1.{key}", require(f"met1.{key}")))
    met1_rails.cells("lef_differs", survey.notes["met1_lef_differs"])
    sections.append(met1_rails)

    li1_rails = Section("rails.li1", "GDS 67/20 bands over the full cell width")
    presence(li1_rails, "li1")
    for key in RAIL_KEYS:
        li1_rails.summary(key, summarise(f"rails.li1.{key}", require(f"li1.{key}")))
    sections.append(li1_rails)

    # wells and implants
    for name, layer, keys, comment in (
            ("nwell", NWELL, ("bottom", "top", "overhang"), "GDS 64/20, overhang beyond each side edge"),
            ("nsdm", NSDM, ("bottom", "top"), "GDS 93/44, lowest and highest edge"),
            ("psdm", PSDM, ("bottom", "top"), "GDS 94/20, lowest and highest edge")):
        section = Section(name, comment)
        presence(section, name)
        for key in keys:
            section.summary(key, summarise(f"{name}.{key}", require(f"{name}.{key}")))
        sections.append(section)

    # clearance
    clearance = Section("clearance", "least distance to the left or right cell edge")
    for name, comment in (("diff", "GDS 65/20"), ("poly", "GDS 66/20")):
        closest = least(require(f"clearance.{name}_to_edge"))
        clearance.number(f"{name}_to_edge", closest.value, comment)
        clearance.cells(f"{name}_closest", closest.cells, "cells at the least distance")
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
    boundary.cells("uncovered", survey.notes["boundary_uncovered"])
    sections.append(boundary)

    return render(sections, [tech_path, cell_path, gds_path])
