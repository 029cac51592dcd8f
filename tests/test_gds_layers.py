# =============================================================================
# test_gds_layers.py    row layers of the GDS that Magic writes
# =============================================================================

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sidelatch import magic

ROOT     = Path(__file__).parent.parent
TEMPLATE = ROOT / "template" / "hs_row.toml"
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}

BOUNDARY = (235, 4)                 # prBoundary as Magic writes it
NWELL    = (64, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
AREAID   = (81, 4)
RAILS    = {"met1": (68, 20), "li1": (67, 20)}
LABELS   = {"met1": [(68, 5), (68, 16)], "li1": [(67, 5), (67, 16)]}


@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


def signal_ports(cell):
    cdl = ROOT / "build" / "cdl" / f"{cell}.cdl"
    if not cdl.is_file():
        pytest.fail(f"{cdl.relative_to(ROOT)} not found: run make views", pytrace=False)
    for line in cdl.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [port for port in words[2:] if port not in SUPPLIES]
    pytest.fail(f"{cdl.relative_to(ROOT)} has no .subckt {cell}", pytrace=False)


# -----------------------------------------------------------------------------
# Layer check
# -----------------------------------------------------------------------------

def layer_name(pair):
    names = {NWELL: "nwell", NSDM: "nsdm", PSDM: "psdm", AREAID: "areaid.sc", BOUNDARY: "prBoundary",
             RAILS["met1"]: "met1", RAILS["li1"]: "li1"}
    return f"{names[pair]} {pair[0]}/{pair[1]}"


def compare(problems, name, found, expected, dbu):
    """Report a merged layer that is not exactly the expected box."""
    expected_region = db.Region(expected)
    drawn = found.bbox().to_dtype(dbu) if not found.is_empty() else "nothing"
    if not (expected_region - found).is_empty():
        problems.append(f"{name}: {expected.to_dtype(dbu)} is not covered, drawn {drawn}")
    if not (found - expected_region).is_empty():
        problems.append(f"{name}: {drawn} reaches outside {expected.to_dtype(dbu)}")


def span_at(region, x, centre, inside):
    """y span of region on a one-unit sliver at x, on the inside side, through centre."""
    sliver = db.Box(x, -10**7, x + 1, 10**7) if inside > 0 else db.Box(x - 1, -10**7, x, 10**7)
    for polygon in (region & sliver).merged().each():
        box = polygon.bbox()
        if box.bottom <= centre <= box.top:
            return box.bottom, box.top
    return None


def layer_problems(gds, template, ports):
    """Differences of the GDS row layers from the row template."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        return [f"{gds.name}: {len(top)} top cells"]
    top = top[0]
    dbu = layout.dbu

    def um(value):
        return round(value / dbu)

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    problems = []
    boundary = region(BOUNDARY)
    if boundary.count() != 1 or not boundary[0].is_box():
        return [f"{layer_name(BOUNDARY)}: {boundary.count()} shapes, not one cell box"]
    box = boundary.bbox()
    width, height = box.width(), box.height()
    site = um(template["row"]["site_width"])
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"cell box: lower left corner at {box.p1.to_dtype(dbu)}, not at the origin")
    if width % site:
        problems.append(f"cell box: width {width * dbu:.3f} um is not a whole number of sites")
    if height != um(template["row"]["height"]):
        problems.append(f"cell box: height {height * dbu:.3f} um is not the row height")

    nwell = template["nwell"]
    overhang = um(nwell["overhang"])
    compare(problems, layer_name(NWELL), region(NWELL),
            db.Box(box.left - overhang, um(nwell["bottom"]), box.right + overhang, um(nwell["top"])), dbu)
    for pair, key in ((NSDM, "nsdm"), (PSDM, "psdm")):
        implant = template[key]
        compare(problems, layer_name(pair), region(pair),
                db.Box(box.left, um(implant["bottom"]), box.right, um(implant["top"])), dbu)
    compare(problems, layer_name(AREAID), region(AREAID), box, dbu)

    # rails over the full width, no wider at either edge
    for layer, pair in RAILS.items():
        rail = template["rails"][layer]
        drawn = region(pair)
        for net in ("VGND", "VPWR"):
            centre = um(rail[f"{net.lower()}_centre"])
            half = um(rail["width"]) // 2
            expected = db.Box(box.left, centre - half, box.right, centre + half)
            if not (db.Region(expected) - drawn).is_empty():
                problems.append(f"{layer_name(pair)}: {net} rail does not cover {expected.to_dtype(dbu)}")
                continue
            for x, inside in ((box.left, 1), (box.right, -1)):
                span = span_at(drawn, x, centre, inside)
                if span != (centre - half, centre + half):
                    found = "nothing" if span is None else f"{span[0] * dbu:.3f} to {span[1] * dbu:.3f} um"
                    problems.append(f"{layer_name(pair)}: {net} rail at x = {x * dbu:.3f} um spans {found}, "
                                    f"not {(centre - half) * dbu:.3f} to {(centre + half) * dbu:.3f} um")
            if not (drawn & db.Box(box.right, centre - half, box.right + 1, centre + half)).is_empty() or \
                    not (drawn & db.Box(box.left - 1, centre - half, box.left, centre + half)).is_empty():
                problems.append(f"{layer_name(pair)}: {net} rail runs past the cell edge")

    # pin labels
    def labels(layer):
        found = {}
        for pair in LABELS[layer]:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
        return found

    def covered(point, area):
        return (db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)) - area).is_empty()

    li1_labels, met1_labels = labels("li1"), labels("met1")
    li1 = region(RAILS["li1"])
    for port in ports:
        if not any(covered(point, li1) for point in li1_labels.get(port, [])):
            problems.append(f"pin {port}: no label on li1 67/5 or 67/16 over li1 67/20")
    met1_rail = template["rails"]["met1"]
    half = um(met1_rail["width"]) // 2
    for net in ("VGND", "VPWR"):
        centre = um(met1_rail[f"{net.lower()}_centre"])
        rail = db.Region(db.Box(box.left, centre - half, box.right, centre + half))
        if not any(covered(point, rail) for point in met1_labels.get(net, [])):
            problems.append(f"pin {net}: no label on met1 68/5 or 68/16 over its rail")
    return problems


# -----------------------------------------------------------------------------
# Library cells
# -----------------------------------------------------------------------------

def test_row_layers_match_template(library_cell, built_gds, template):
    problems = layer_problems(built_gds(library_cell), template, signal_ports(library_cell))
    assert problems == [], f"{library_cell}:\n" + "\n".join(problems)


def test_layout_without_mask_hints_is_caught(tmp_path, template):
    layout_dir = tmp_path / "layout"
    layout_dir.mkdir()
    text = (ROOT / "layout" / "si_clkbuf_4.mag").read_text()
    stripped = "".join(line for line in text.splitlines(keepends=True) if "MASKHINTS_" not in line)
    assert stripped.count("\n") == text.count("\n") - 3
    (layout_dir / "si_clkbuf_4.mag").write_text(stripped)
    magic.write_views("si_clkbuf_4", layout_dir, tmp_path / "gds", tmp_path / "lef")

    problems = layer_problems(tmp_path / "gds" / "si_clkbuf_4.gds", template, signal_ports("si_clkbuf_4"))
    layers = sorted({problem.split(":")[0] for problem in problems})
    assert layers == ["areaid.sc 81/4", "nsdm 93/44", "psdm 94/20"], "\n".join(problems)
    assert "areaid.sc 81/4: (0,0;3.36,3.33) is not covered, drawn nothing" in problems
    for name in ("nsdm 93/44", "psdm 94/20"):
        assert any(problem.startswith(f"{name}: ") and "is not covered" in problem for problem in problems)
