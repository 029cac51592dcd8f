# =============================================================================
# magwrite.py    drawn layers to a Magic .mag file
# =============================================================================

import klayout.db as kdb

from sidelatch.layout.cell import PlanError
from sidelatch.layout.rules import units

# Magic types in the order they are written.
TYPE_ORDER = ["nwell", "pwell", "nmos", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc",
              "poly", "polycont", "locali", "viali", "metal1"]


def _region(cell, layer):
    region = kdb.Region()
    for box in cell.shapes.get(layer, []):
        region.insert(kdb.Box(*box))
    region.merge()
    return region


def magic_types(cell):
    """Split the drawn layers into Magic's disjoint paint types."""
    ndiff = _region(cell, "ndiff")
    pdiff = _region(cell, "pdiff")
    poly = _region(cell, "poly")
    licon = _region(cell, "licon")
    li = _region(cell, "li")
    mcon = _region(cell, "mcon")
    met1 = _region(cell, "met1")

    if not (ndiff & pdiff).is_empty():
        raise PlanError(f"{cell.name}: n and p diffusion overlap")
    diff = ndiff + pdiff
    diff.merge()
    stray = licon - diff - poly
    if not stray.is_empty():
        raise PlanError(f"{cell.name}: licon off diffusion and poly at {stray.bbox()}")
    if not (licon & diff & poly).is_empty():
        raise PlanError(f"{cell.name}: licon on a gate at {(licon & diff & poly).bbox()}")
    if not (licon - li).is_empty():
        raise PlanError(f"{cell.name}: licon without li1 at {(licon - li).bbox()}")
    for layer, region in (("li1", li), ("met1", met1)):
        if not (mcon - region).is_empty():
            raise PlanError(f"{cell.name}: mcon without {layer} at {(mcon - region).bbox()}")

    return {
        "nwell": _region(cell, "nwell"),
        "pwell": _region(cell, "pwell"),
        "nmos": poly & ndiff,
        "pmos": poly & pdiff,
        "ndiff": ndiff - poly - licon,
        "pdiff": pdiff - poly - licon,
        "ndiffc": licon & ndiff,
        "pdiffc": licon & pdiff,
        "poly": poly - diff - licon,
        "polycont": (licon & poly) - diff,
        "locali": li - licon - mcon,
        "viali": mcon,
        "metal1": met1 - mcon,
    }


def _rectangles(region):
    """Deterministic rectangles covering a Manhattan region."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.num_points() != 4 or piece.area() != box.area():
                raise PlanError(f"region piece {piece} is not a rectangle")
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes, key=lambda b: (b[1], b[0], b[3], b[2]))


def mag_text(cell):
    """The .mag file text of a finished cell."""
    types = magic_types(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name in TYPE_ORDER:
        boxes = _rectangles(types[name])
        if not boxes:
            continue
        lines.append(f"<< {name} >>")
        lines.extend("rect %d %d %d %d" % box for box in boxes)

    lines.append("<< labels >>")
    order = {net: index + 1 for index, net in enumerate(cell.ports)}
    for label in sorted(cell.labels, key=lambda l: (order[l.net], l.box)):
        x1, y1, x2, y2 = label.box
        lines.append(f"flabel {label.layer} s {x1} {y1} {x2} {y2} 0 FreeSans 200 0 0 0 {label.net}")
        shape = " abutment" if label.use in ("power", "ground") and label.layer == "metal1" else ""
        lines.append(f"port {order[label.net]} nsew {label.use} {label.direction}{shape}")

    width = units(cell.width)
    height = units(cell.height)
    template = cell.template
    nsdm = template["nsdm"]
    psdm = template["psdm"]
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {width} {height}")
    lines.append("string LEFclass CORE")
    lines.append(f"string LEFsite {template['row']['site']}")
    lines.append("string LEFsymmetry X Y")
    lines.append(f"string MASKHINTS_NSDM 0 {units(nsdm['bottom'])} {width} {units(nsdm['top'])}")
    lines.append(f"string MASKHINTS_PSDM 0 {units(psdm['bottom'])} {width} {units(psdm['top'])}")
    lines.append(f"string MASKHINTS_STDCELL 0 0 {width} {height}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
