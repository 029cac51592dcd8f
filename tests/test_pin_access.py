# =============================================================================
# test_pin_access.py    room for a router's mcon on every signal pin
# =============================================================================

import klayout.db as db
import pytest

from sidelatch.layout import rules

LI     = (67, 20)
MET1   = (68, 20)
LABEL  = (67, 5)
SUPPLY = {"VPWR", "VGND", "VPB", "VNB"}
TOLERANCE = 0.002


def access_area(layout, cell, pin):
    """Area of mcon centres on the pin's li1 whose met1 pad clears other met1.

    Edges lie on the 5 nm grid, so the areas are drawn 2 nm inside their
    exact bounds: a centre exactly on a bound stays in, one a grid step past
    it drops out, and a strip of exact fits keeps a width.
    """
    dbu = layout.dbu
    li = db.Region(cell.begin_shapes_rec(layout.layer(*LI))).merged()
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
    points = [shape.text.trans.disp for shape in cell.each_shape(layout.layer(*LABEL))
              if shape.is_text() and shape.text.string == pin]
    if not points:
        raise AssertionError(f"{cell.name}: no li1 label {pin}")
    pieces = db.Region()
    for polygon in li.each():
        if any(polygon.inside(db.Point(point.x, point.y)) for point in points):
            pieces.insert(polygon)
    if pieces.is_empty():
        raise AssertionError(f"{cell.name}: label {pin} lies on no li1")

    slack = round(TOLERANCE / dbu)
    half = round(rules.CONTACT / 2 / dbu)
    centres = pieces.sized(-(half - slack))
    space = round(rules.M1_SPACE / dbu)
    long_half = round((rules.CONTACT / 2 + rules.M1_ENC_END) / dbu)
    short_half = round((rules.CONTACT / 2 + rules.M1_ENC) / dbu)
    area = db.Region()
    for width, height in ((long_half, short_half), (short_half, long_half)):
        blocked = met1.sized(space + width - slack, space + height - slack)
        area += centres - blocked
    return area.merged()


def signal_pins(layout, cell):
    names = {shape.text.string for shape in cell.each_shape(layout.layer(*LABEL)) if shape.is_text()}
    return sorted(names - SUPPLY)


def test_every_signal_pin_has_an_access_spot(library_cell, built_gds):
    layout = db.Layout()
    layout.read(str(built_gds(library_cell)))
    cell = layout.top_cell()
    pins = signal_pins(layout, cell)
    assert pins, f"{library_cell}: no signal pin labels"
    crowded = [pin for pin in pins if access_area(layout, cell, pin).is_empty()]
    assert not crowded, f"{library_cell}: no room for an mcon with its met1 on {crowded}"


# -----------------------------------------------------------------------------
# Synthetic pins
# -----------------------------------------------------------------------------

def synthetic(met1_left):
    """A 0.17 by 0.33 li1 pin with a met1 line met1_left um to its right."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pin_case")
    cell.shapes(layout.layer(*LI)).insert(db.Box(0, 0, 170, 330))
    cell.shapes(layout.layer(*LABEL)).insert(db.Text("A", db.Trans(db.Vector(85, 165))))
    left = round(met1_left * 1000)
    cell.shapes(layout.layer(*MET1)).insert(db.Box(left, -500, left + 140, 900))
    return layout, cell


def test_pin_with_met1_just_far_enough_has_a_spot():
    # mcon at 0.085, met1 pad reaching 0.085 + 0.115 = 0.2, spacing 0.14
    layout, cell = synthetic(0.34)
    assert not access_area(layout, cell, "A").is_empty()


def test_pin_with_met1_just_too_near_has_no_spot():
    layout, cell = synthetic(0.335)
    assert access_area(layout, cell, "A").is_empty()


def test_label_off_li1_fails():
    layout, cell = synthetic(1.0)
    cell.shapes(layout.layer(*LABEL)).clear()
    cell.shapes(layout.layer(*LABEL)).insert(db.Text("A", db.Trans(db.Vector(2000, 2000))))
    with pytest.raises(AssertionError, match="lies on no li1"):
        access_area(layout, cell, "A")


def test_missing_label_fails():
    layout, cell = synthetic(1.0)
    with pytest.raises(AssertionError, match="no li1 label B"):
        access_area(layout, cell, "B")
