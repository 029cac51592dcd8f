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

BOUNDARY = (235, 4)                 # prBoundary as Magic writes it
NWELL    = (64, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
AREAID   = (81, 4)
RAILS    = {"met1": (68, 20), "li1": (67, 20)}


@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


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


def layer_problems(gds, template):
    """Differences of the GDS row layers from the row template, on the cell box."""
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
    return problems


# -----------------------------------------------------------------------------
# Library cells
# -----------------------------------------------------------------------------

def test_row_layers_match_template(library_cell, built_gds, template):
    problems = layer_problems(built_gds(library_cell), template)
    assert problems == [], f"{library_cell}:\n" + "\n".join(problems)


def test_layout_without_mask_hints_is_caught(tmp_path, template):
    layout_dir = tmp_path / "layout"
    layout_dir.mkdir()
    text = (ROOT / "layout" / "si_clkbuf_4.mag").read_text()
    stripped = "".join(line for line in text.splitlines(keepends=True) if "MASKHINTS_" not in line)
    assert stripped.count("\n") == text.count("\n") - 3
    (layout_dir / "si_clkbuf_4.mag").write_text(stripped)
    magic.write_views("si_clkbuf_4", layout_dir, tmp_path / "gds", tmp_path / "lef")

    problems = layer_problems(tmp_path / "gds" / "si_clkbuf_4.gds", template)
    layers = sorted({problem.split(":")[0] for problem in problems})
    assert layers == ["areaid.sc 81/4", "nsdm 93/44", "psdm 94/20"], "\n".join(problems)
    assert "areaid.sc 81/4: (0,0;3.36,3.33) is not covered, drawn nothing" in problems
    for name in ("nsdm 93/44", "psdm 94/20"):
        assert any(problem.startswith(f"{name}: ") and "is not covered" in problem for problem in problems)
