# =============================================================================
# gds.py    row cell measures from the kit GDS
# =============================================================================

from dataclasses import dataclass, field
from decimal import Decimal

import klayout.db as db

from sidelatch.template.kit import (AREAID_SC, DIFF, LI1, MET1, NSDM, NWELL, POLY, PRBOUNDARY,
                                    PSDM, TemplateError)

GDS_HEADER = b"\x00\x06\x00\x02"


# -----------------------------------------------------------------------------
# Bands and units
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


# -----------------------------------------------------------------------------
# Survey
# -----------------------------------------------------------------------------

@dataclass
class Samples:
    values: list = field(default_factory=list)

    def add(self, value, cell):
        self.values.append((value, cell))


class Survey:

    def __init__(self, gds_path):
        self.gds_path = gds_path
        try:
            with open(gds_path, "rb") as stream:
                header = stream.read(len(GDS_HEADER))
        except OSError as error:
            raise TemplateError(f"{gds_path}: cannot be read ({error.strerror})")
        if header != GDS_HEADER:
            raise TemplateError(f"{gds_path}: not a GDS stream (no HEADER record at the start)")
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
        self.notes = {"met1_lef_differs": set(), "boundary_uncovered": set()}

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

    def check_cells(self, library):
        for macro in library.macros:
            if not self.layout.has_cell(macro.name):
                raise TemplateError(f"{self.gds_path}: no cell {macro.name}, which the LEF defines")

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
                    lef_region = db.Region([db.Box(*corners) for layer, corners in pin.rects if layer == "met1"])
                    lef_region.merge()
                    lef_band = band_at(lef_region, box, rails[net])
                if lef_band != band:
                    self.notes["met1_lef_differs"].add(name)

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
                self.notes["boundary_uncovered"].add(name)
