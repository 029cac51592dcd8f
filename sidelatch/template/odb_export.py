# =============================================================================
# odb_export.py    LEF contents as JSON from OpenROAD's database
# =============================================================================

import json
import sys

import odb

MARK = "sidelatch.template: reading "


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def layer_record(layer):
    return {"name":      layer.getName(),
            "direction": layer.getDirection(),
            "pitch":     [layer.getPitchX(), layer.getPitchY()],
            "offset":    [layer.getOffsetX(), layer.getOffsetY()]}


def site_record(site, path):
    return {"name": site.getName(), "file": path, "size": [site.getWidth(), site.getHeight()]}


def pin_record(terminal):
    rects = []
    for pin in terminal.getMPins():
        for box in pin.getGeometry():
            if box.isVia():
                continue
            rects.append([box.getTechLayer().getName(), box.xMin(), box.yMin(), box.xMax(), box.yMax()])
    return {"name": terminal.getName(), "use": terminal.getSigType(), "rects": rects}


def macro_record(master, path):
    site = master.getSite()
    return {"name":   master.getName(),
            "file":   path,
            "class":  master.getType(),
            "site":   site.getName() if site is not None else None,
            "size":   [master.getWidth(), master.getHeight()],
            "origin": list(master.getOrigin()),
            "pins":   [pin_record(terminal) for terminal in master.getMTerms()]}


# -----------------------------------------------------------------------------
# Export
# -----------------------------------------------------------------------------

def export(output, paths):
    database = odb.dbDatabase.create()
    libraries = []
    for path in paths:
        print(MARK + path, flush=True)
        libraries.append((path, odb.read_lef(database, path)))

    tech = database.getTech()
    data = {"units":              tech.getDbUnitsPerMicron(),
            "manufacturing_grid": tech.getManufacturingGrid() if tech.hasManufacturingGrid() else 0,
            "layers":             [layer_record(layer) for layer in tech.getLayers()
                                   if layer.getType() == "ROUTING"],
            "sites":              [],
            "macros":             []}
    for path, library in libraries:
        data["sites"] += [site_record(site, path) for site in library.getSites()]
        data["macros"] += [macro_record(master, path) for master in library.getMasters()]

    with open(output, "w") as stream:
        json.dump(data, stream)


if __name__ == "__main__":
    export(sys.argv[1], sys.argv[2:])
