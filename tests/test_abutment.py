# =============================================================================
# test_abutment.py    row geometry of cells placed beside hs cells
# =============================================================================

import os
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT     = Path(__file__).parent.parent
TEMPLATE = ROOT / "template" / "hs_row.toml"
HS_GDS   = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"

NEIGHBOURS = ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__dfxtp_1", "sky130_fd_sc_hs__tapvpwrvgnd_1"]
LAYERS = {
    "nwell":     (64, 20),
    "li1":       (67, 20),
    "met1":      (68, 20),
    "areaid.sc": (81, 4),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
}
FAR = 10**7


@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


@pytest.fixture(scope="module")
def hs_library():
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set", pytrace=False)
    path = Path(os.environ["FLOW_HOME"]) / HS_GDS
    if not path.is_file():
        pytest.fail(f"{path}: hs GDS not found", pytrace=False)
    library = db.Layout()
    library.read(str(path))
    return library


# -----------------------------------------------------------------------------
# Row in memory
# -----------------------------------------------------------------------------

def place(members, shift=(0, 0)):
    """Abut cells left to right on their areaid.sc boxes.

    members are (source layout, cell name, flipped); shift moves the last
    cell off its place, in nm. Returns the placed cells, each with its name,
    box and layer regions in row coordinates.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("row")
    placed, x = [], 0
    for index, (source, name, flipped) in enumerate(members):
        cell = layout.cell(name)
        if cell is None:
            if source.cell(name) is None:
                pytest.fail(f"{name} not found in its GDS", pytrace=False)
            cell = layout.create_cell(name)
            cell.copy_tree(source.cell(name))
        box = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["areaid.sc"]))).bbox()
        if box.empty():
            pytest.fail(f"{name} has no areaid.sc 81/4", pytrace=False)
        dx, dy = shift if index == len(members) - 1 else (0, 0)
        if flipped:
            trans = db.Trans(db.Trans.M90, db.Vector(x + box.right + dx, -box.bottom + dy))
        else:
            trans = db.Trans(db.Trans.R0, db.Vector(x - box.left + dx, -box.bottom + dy))
        row.insert(db.CellInstArray(cell.cell_index(), trans))
        regions = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).transformed(trans).merged()
                   for layer, pair in LAYERS.items()}
        label = name.replace("sky130_fd_sc_hs__", "") + (" flipped" if flipped else "")
        placed.append({"name": label, "box": box.transformed(trans), "regions": regions})
        x += box.width()
    return placed


# -----------------------------------------------------------------------------
# Abutment check
# -----------------------------------------------------------------------------

def strip(edge, depth):
    """Full-height strip from edge, depth units to the right (or left when negative)."""
    return db.Box(min(edge, edge + depth), -FAR, max(edge, edge + depth), FAR)


def spans(region, edge, inside):
    """y spans of region on the one-unit sliver at edge, on the inside side."""
    cut = (region & strip(edge, inside)).merged()
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in cut.each())


def um(span):
    return f"{span[0] / 1000:.3f} to {span[1] / 1000:.3f} um"


def abutment_problems(left, right, template):
    """Row geometry faults at the edge shared by two placed cells."""
    edge = left["box"].right
    sides = ((left, -1), (right, 1))
    problems = []
    if right["box"].left != edge:
        problems.append(f"boxes: {right['name']} starts {(right['box'].left - edge) / 1000:.3f} um "
                        f"from the end of {left['name']}")

    # rails edge to edge
    for layer in ("met1", "li1"):
        rail = template["rails"][layer]
        for net in ("VGND", "VPWR"):
            centre = round(rail[f"{net.lower()}_centre"] * 1000)
            found = []
            for cell, inside in sides:
                through = [span for span in spans(cell["regions"][layer], edge, inside)
                           if span[0] <= centre <= span[1]]
                if not through:
                    problems.append(f"{layer} {net} rail: {cell['name']} does not reach the shared edge")
                found.append(through)
            if all(found) and found[0] != found[1]:
                problems.append(f"{layer} {net} rail steps at the shared edge: {left['name']} "
                                f"{um(found[0][0])}, {right['name']} {um(found[1][0])}")

    # nwell on the same span from both sides
    found = [spans(cell["regions"]["nwell"], edge, inside) for cell, inside in sides]
    for (cell, inside), cell_spans in zip(sides, found):
        if not cell_spans:
            problems.append(f"nwell: {cell['name']} does not reach the shared edge")
    if all(found) and found[0] != found[1]:
        problems.append(f"nwell steps at the shared edge: {left['name']} {', '.join(map(um, found[0]))}, "
                        f"{right['name']} {', '.join(map(um, found[1]))}")

    # implants up to the edge and not past it
    outer = []
    for cell, inside in sides:
        implants = []
        for layer in ("nsdm", "psdm"):
            region = cell["regions"][layer]
            beyond = region & strip(edge, -inside * FAR)
            if not beyond.is_empty():
                problems.append(f"{layer}: {cell['name']} runs past the shared edge "
                                f"at {beyond.bbox().to_dtype(0.001)}")
            implants.extend(spans(region, edge, inside))
        outer.append((min(span[0] for span in implants), max(span[1] for span in implants)) if implants else None)
    if outer[0] != outer[1]:
        problems.append(f"implants at the shared edge: {left['name']} {um(outer[0]) if outer[0] else 'none'}, "
                        f"{right['name']} {um(outer[1]) if outer[1] else 'none'}")
    return problems


def arrangement_problems(source, cell, neighbour, library, template):
    """Faults of a cell on either side of a neighbour, as placed and flipped."""
    problems = []
    for flipped in (False, True):
        for members in ([(library, neighbour, False), (source, cell, flipped)],
                        [(source, cell, flipped), (library, neighbour, False)]):
            left, right = place(members)
            problems += [f"{left['name']} | {right['name']}: {problem}"
                         for problem in abutment_problems(left, right, template)]
    return problems


# -----------------------------------------------------------------------------
# Library cells beside hs cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("neighbour", NEIGHBOURS, ids=lambda name: name.replace("sky130_fd_sc_hs__", ""))
def test_cell_abuts_hs_cell(library_cell, built_gds, neighbour, hs_library, template):
    source = db.Layout()
    source.read(str(built_gds(library_cell)))
    problems = arrangement_problems(source, library_cell, neighbour, hs_library, template)
    assert problems == [], "\n".join(problems)


def test_hs_cells_abut_each_other(hs_library, template):
    problems = []
    for first in NEIGHBOURS:
        for second in NEIGHBOURS:
            left, right = place([(hs_library, first, False), (hs_library, second, False)])
            problems += abutment_problems(left, right, template)
    assert problems == [], "\n".join(problems)


# -----------------------------------------------------------------------------
# Synthetic cells
# -----------------------------------------------------------------------------

def synthetic(template, rail_offset=0, implant_short=0, content_shift=(0, 0)):
    """Two-site cell drawn on the row template, with one fault set in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("si_synthetic_1")
    width = round(2 * template["row"]["site_width"] * 1000)
    height = round(template["row"]["height"] * 1000)

    def nm(value):
        return round(value * 1000)

    def draw(layer, left, bottom, right, top, shifted=True):
        dx, dy = content_shift if shifted else (0, 0)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left + dx, bottom + dy, right + dx, top + dy))

    draw("areaid.sc", 0, 0, width, height, shifted=False)
    nwell = template["nwell"]
    draw("nwell", -nm(nwell["overhang"]), nm(nwell["bottom"]), width + nm(nwell["overhang"]), nm(nwell["top"]))
    for layer in ("nsdm", "psdm"):
        draw(layer, implant_short, nm(template[layer]["bottom"]), width - implant_short, nm(template[layer]["top"]))
    for layer in ("met1", "li1"):
        rail = template["rails"][layer]
        half = nm(rail["width"]) // 2
        for net in ("VGND", "VPWR"):
            centre = nm(rail[f"{net.lower()}_centre"]) + (rail_offset if (layer, net) == ("met1", "VGND") else 0)
            draw(layer, 0, centre - half, width, centre + half)
    return layout


@pytest.mark.parametrize("neighbour", NEIGHBOURS, ids=lambda name: name.replace("sky130_fd_sc_hs__", ""))
def test_synthetic_cell_abuts(neighbour, hs_library, template):
    problems = arrangement_problems(synthetic(template), "si_synthetic_1", neighbour, hs_library, template)
    assert problems == [], "\n".join(problems)


GAP   = "met1 VGND rail: si_synthetic_1 does not reach the shared edge"
PAST  = "nsdm: si_synthetic_1 runs past the shared edge"
STEP  = "met1 VGND rail steps at the shared edge"
SHORT = "implants at the shared edge: "

# fault options in nm, and the problem expected with the synthetic cell on
# the left and on the right of inv_1
FAULTS = {
    "rail_up":       (dict(rail_offset=10), STEP, STEP),
    "rail_down":     (dict(rail_offset=-10), STEP, STEP),
    "content_right": (dict(content_shift=(5, 0)), PAST, GAP),
    "content_left":  (dict(content_shift=(-5, 0)), GAP, PAST),
    "content_up":    (dict(content_shift=(0, 5)), STEP, STEP),
    "implant_short": (dict(implant_short=10), SHORT + "si_synthetic_1 none, inv_1 -0.190 to 3.520 um",
                      SHORT + "inv_1 -0.190 to 3.520 um, si_synthetic_1 none"),
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_synthetic_fault_is_caught(fault, side, hs_library, template):
    options, on_left, on_right = FAULTS[fault]
    synthetic_cell = (synthetic(template, **options), "si_synthetic_1", False)
    inv = (hs_library, NEIGHBOURS[0], False)
    left, right = place([synthetic_cell, inv] if side == "left" else [inv, synthetic_cell])
    problems = abutment_problems(left, right, template)
    text = on_left if side == "left" else on_right
    assert any(text in problem for problem in problems), "\n".join(problems) or "no problem found"


@pytest.mark.parametrize("shift, text", [
    ((5, 0), GAP),
    ((-5, 0), PAST),
    ((0, 5), "li1 VPWR rail steps at the shared edge"),
    ((0, -5), "nwell steps at the shared edge"),
])
def test_shifted_placement_is_caught(shift, text, hs_library, template):
    source = synthetic(template)
    left, right = place([(hs_library, NEIGHBOURS[0], False), (source, "si_synthetic_1", False)], shift=shift)
    problems = abutment_problems(left, right, template)
    assert any(text in problem for problem in problems), "\n".join(problems) or "no problem found"
