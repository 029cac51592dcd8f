# =============================================================================
# test_layout.py    cell plan primitives and the .mag writer
# =============================================================================

import tomllib
from itertools import combinations
from pathlib import Path

import pytest

from sidelatch.layout import rules
from sidelatch.layout.__main__ import build_cell, main
from sidelatch.layout.cell import Cell, PlanError
from sidelatch.layout.magwrite import magic_types
from sidelatch.layout.rules import units

ROOT     = Path(__file__).parent.parent
CASES    = Path(__file__).parent / "cases" / "layout"
PLANS    = ROOT / "layout" / "plans"
TEMPLATE = ROOT / "template" / "hs_row.toml"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]

# Magic planes of the types written, after the types section of sky130A.tech.
# mcon is stackable on the diffusion and poly contacts, so viali is checked
# against locali alone.
PLANES = [
    ("well",   ["nwell", "pwell"]),
    ("active", ["nmos", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont"]),
    ("locali", ["locali", "ndiffc", "pdiffc", "polycont"]),
    ("locali", ["locali", "viali"]),
    ("metal1", ["metal1", "viali"]),
]


@pytest.fixture(scope="module")
def template():
    return tomllib.loads(TEMPLATE.read_text())


@pytest.fixture
def cell(template):
    return Cell("si_test_1", 6, template, ["A", "B", *SUPPLIES, "Y"])


def run(argv, out_dir):
    out_dir.mkdir(exist_ok=True)
    return main([*argv, "--out", str(out_dir)])


def assert_failed(code, capsys, out_dir, text):
    message = capsys.readouterr().err.strip()
    assert code == 1
    assert message.startswith("error: ") and len(message.splitlines()) == 1, message
    assert text in message
    assert list(out_dir.iterdir()) == []


# -----------------------------------------------------------------------------
# Committed layout
# -----------------------------------------------------------------------------

def test_rebuilt_mag_equals_committed_twice(tmp_path, library_cell):
    committed = ROOT / "layout" / f"{library_cell}.mag"
    assert committed.is_file(), f"{committed.relative_to(ROOT)} is not committed: run make update"
    for attempt in ("first", "second"):
        out_dir = tmp_path / attempt
        argv = [library_cell, "--plans", str(PLANS), "--template", str(TEMPLATE)]
        assert run(argv, out_dir) == 0
        assert [path.name for path in out_dir.iterdir()] == [f"{library_cell}.mag"]
        assert (out_dir / f"{library_cell}.mag").read_bytes() == committed.read_bytes()
    assert b"\ntimestamp 0\n" in committed.read_bytes()


def test_magic_types_are_disjoint_on_each_plane(template, library_cell):
    types = magic_types(build_cell(PLANS / f"{library_cell}.py", template))
    for plane, names in PLANES:
        for first, second in combinations(names, 2):
            overlap = types[first] & types[second]
            assert overlap.is_empty(), f"{first} and {second} overlap on {plane} at {overlap.bbox()}"


# -----------------------------------------------------------------------------
# Finger limits
# -----------------------------------------------------------------------------

def single_gate(width):
    return [(0.24, "VGND"), (0.48, "A", width), (0.72, "Y")]


@pytest.mark.parametrize("row, width", [
    ("n", 0.42), ("n", 0.74), ("p", 0.42), ("p", 1.12),
])
def test_finger_at_limit_is_drawn(cell, row, width):
    cell.row(row, single_gate(width))
    assert cell.devices == [{"row": row, "x": 0.48, "gate": "A", "w": width,
                             "source": "VGND", "drain": "Y"}]


@pytest.mark.parametrize("row, width", [
    ("n", 0.41), ("n", 0.415), ("n", 0.745), ("n", 0.75),
    ("p", 0.41), ("p", 0.415), ("p", 1.125), ("p", 1.13),
])
def test_finger_past_limit_is_refused(cell, row, width):
    with pytest.raises(PlanError, match=f"{row} finger of {width} um on A is outside"):
        cell.row(row, single_gate(width))
    assert cell.shapes == {} and cell.devices == []


# -----------------------------------------------------------------------------
# Contacts held away from the mid band
# -----------------------------------------------------------------------------

def test_p_contacts_stay_above_their_limit(cell):
    cell.row("p", [(0.24, "VPWR", 2.26), (0.48, "A", 1.12), (0.72, "Y")])
    assert cell.strip("p", 0.24)[0] >= 2.26
    assert cell.strip("p", 0.72)[0] < 2.26


def test_n_contacts_stay_below_their_limit(cell):
    cell.row("n", [(0.24, "VGND", 0.80), (0.48, "A", 0.74), (0.72, "Y")])
    assert cell.strip("n", 0.24)[1] <= 0.80
    assert cell.strip("n", 0.72)[1] > 0.80


def test_limit_that_leaves_no_room_is_refused(cell):
    with pytest.raises(PlanError, match="no room for a contact"):
        cell.row("p", [(0.24, "VPWR", 2.80), (0.48, "A", 1.12), (0.72, "Y")])


def test_contact_entry_of_four_values_is_refused(cell):
    with pytest.raises(PlanError, match="is not \\(x, net\\) or \\(x, net, limit\\)"):
        cell.row("p", [(0.24, "VPWR", 2.26, 0), (0.48, "A", 1.12), (0.72, "Y")])


# -----------------------------------------------------------------------------
# Contacts and diffusion around a gate
# -----------------------------------------------------------------------------

def test_least_contact_distance_follows_the_rules():
    least = rules.CONTACT / 2 + rules.LICON_TO_GATE + rules.GATE_LENGTH / 2
    assert least == pytest.approx(0.215)


@pytest.mark.parametrize("left, right", [(0.215, 0.24), (0.24, 0.215), (0.215, 0.215)])
def test_contact_at_least_distance_is_drawn(cell, left, right):
    gate = round(1.0 + left, 3)
    cell.row("n", [(1.0, "VGND"), (gate, "A", 0.42), (round(gate + right, 3), "Y")])
    assert len(cell.devices) == 1


@pytest.mark.parametrize("left, right, near", [(0.21, 0.24, 1.0), (0.24, 0.21, 1.45)])
def test_contact_too_close_to_gate_is_refused(cell, left, right, near):
    gate = round(1.0 + left, 3)
    with pytest.raises(PlanError, match=f"contact at x = {near} is too close to the gate"):
        cell.row("n", [(1.0, "VGND"), (gate, "A", 0.42), (round(gate + right, 3), "Y")])


def shared_chain(before, after):
    """Two gates on a diffusion without contact, before and after it."""
    first = 1.24
    shared = round(first + before, 3)
    second = round(shared + after, 3)
    return [(1.0, "VGND"), (first, "A", 0.42), (shared, None), (second, "B", 0.42),
            (round(second + 0.24, 3), "Y")]


def test_diffusion_at_least_extension_is_drawn(cell):
    cell.row("n", shared_chain(0.24, 0.24))
    assert [device["x"] for device in cell.devices] == [1.24, 1.72]
    assert len(cell.shapes["licon"]) == 2


@pytest.mark.parametrize("before, after, gate", [(0.235, 0.3, 1.24), (0.3, 0.235, 1.775)])
def test_diffusion_short_of_extension_is_refused(cell, before, after, gate):
    with pytest.raises(PlanError, match=f"diffusion ends too close to the gate at x = {gate}"):
        cell.row("p", shared_chain(before, after))


# -----------------------------------------------------------------------------
# Chain shape
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row, items, message", [
    ("n", [(0.24, None), (0.48, "A", 0.42), (0.72, "Y")], "must end on contacts"),
    ("n", [(0.24, "VGND"), (0.48, "A", 0.42), (0.72, None)], "must end on contacts"),
    ("n", [(0.24, "VGND"), (0.48, "A", 0.42)], "alternates contacts and gates"),
    ("n", [(0.24, "VGND")], "alternates contacts and gates"),
    ("n", [(0.24, "VGND"), (0.48, "A"), (0.72, "Y")], "is not (x, net, width)"),
    ("n", [(0.72, "VGND"), (0.48, "A", 0.42), (0.24, "Y")], "is not between its contacts"),
    ("x", single_gate(0.42), "neither n nor p"),
])
def test_malformed_chain_is_refused(cell, row, items, message):
    with pytest.raises(PlanError, match=message.replace("(", r"\(").replace(")", r"\)")):
        cell.row(row, items)


# -----------------------------------------------------------------------------
# Grid and paths
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, count", [
    (0.0, 0), (0.005, 1), (-0.19, -38), (3.33, 666), (1.66 + 1e-9, 332), (0.005 + 5e-7, 1),
])
def test_units_on_the_grid(value, count):
    assert units(value) == count


@pytest.mark.parametrize("value", [0.006, 0.004, 0.0025, -0.191, 0.005 + 1.5e-6, 0.005 - 1.5e-6])
def test_units_just_off_the_grid_are_refused(value):
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        units(value)


@pytest.mark.parametrize("box", [
    (0.001, 0.0, 0.17, 0.17), (0.0, 0.001, 0.17, 0.17),
    (0.0, 0.0, 0.171, 0.17), (0.0, 0.0, 0.17, 0.169),
])
def test_rect_off_the_grid_is_refused(cell, box):
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        cell.rect("li", *box)
    assert cell.shapes == {}


@pytest.mark.parametrize("box", [(0.17, 0.0, 0.17, 0.17), (0.0, 0.17, 0.17, 0.0)])
def test_empty_rect_is_refused(cell, box):
    with pytest.raises(PlanError, match="empty li rectangle"):
        cell.rect("li", *box)


def test_orthogonal_path_is_drawn(cell):
    cell.li((0.24, 0.5), (0.24, 1.0), (0.72, 1.0))
    assert cell.shapes["li"] == [(31, 83, 65, 217), (31, 183, 161, 217)]


@pytest.mark.parametrize("points", [
    [(0.24, 0.5), (0.29, 1.0)],
    [(0.24, 0.5), (0.24, 1.0), (0.72, 1.005)],
])
def test_path_off_orthogonal_is_refused(cell, points):
    with pytest.raises(PlanError, match="is not orthogonal"):
        cell.m1(*points)


def test_path_of_one_point_is_refused(cell):
    with pytest.raises(PlanError, match="needs two points"):
        cell.li((0.24, 0.5))


# -----------------------------------------------------------------------------
# Magic types
# -----------------------------------------------------------------------------

def draw_licon_off_diffusion(cell):
    cell.centred("licon", 1.0, 1.5, 0.17, 0.17)
    cell.centred("li", 1.0, 1.5, 0.17, 0.33)


def draw_licon_on_gate(cell):
    cell.rect("ndiff", 0.5, 0.37, 1.5, 0.79)
    cell.rect("poly", 0.925, 0.24, 1.075, 0.92)
    cell.centred("licon", 1.0, 0.58, 0.17, 0.17)
    cell.centred("li", 1.0, 0.58, 0.17, 0.33)


def draw_licon_without_li(cell):
    cell.rect("ndiff", 0.5, 0.37, 1.5, 0.79)
    cell.centred("licon", 0.7, 0.58, 0.17, 0.17)


def draw_mcon_without_li(cell):
    cell.centred("mcon", 1.0, 1.5, 0.17, 0.17)
    cell.centred("met1", 1.0, 1.5, 0.23, 0.29)


def draw_mcon_without_met1(cell):
    cell.centred("mcon", 1.0, 1.5, 0.17, 0.17)
    cell.centred("li", 1.0, 1.5, 0.17, 0.33)


def draw_overlapping_diffusion(cell):
    cell.rect("ndiff", 0.5, 0.37, 1.5, 1.2)
    cell.rect("pdiff", 0.5, 1.195, 1.5, 2.96)


@pytest.mark.parametrize("draw, message", [
    (draw_licon_off_diffusion, "licon off diffusion and poly"),
    (draw_licon_on_gate, "licon on a gate"),
    (draw_licon_without_li, "licon without li1"),
    (draw_mcon_without_li, "mcon without li1"),
    (draw_mcon_without_met1, "mcon without met1"),
    (draw_overlapping_diffusion, "n and p diffusion overlap"),
])
def test_misplaced_shape_is_refused(cell, draw, message):
    draw(cell)
    with pytest.raises(PlanError, match=f"si_test_1: {message}"):
        magic_types(cell)


def test_touching_n_and_p_diffusion_are_accepted(cell):
    cell.rect("ndiff", 0.5, 0.37, 1.5, 1.2)
    cell.rect("pdiff", 0.5, 1.2, 1.5, 2.96)
    assert magic_types(cell)["ndiff"].area() == 200 * 166


# -----------------------------------------------------------------------------
# Ports and labels
# -----------------------------------------------------------------------------

def test_finish_labels_every_port(template):
    cell = Cell("si_test_1", 2, template, ["A", *SUPPLIES])
    cell.pin("A", 0.155, 1.0, 0.325, 1.5, "input")
    assert sorted(label.net for label in cell.finish().labels) == ["A", *SUPPLIES]


def test_port_without_label_is_refused(template):
    cell = Cell("si_test_1", 2, template, ["A", *SUPPLIES, "Y"])
    cell.pin("A", 0.155, 1.0, 0.325, 1.5, "input")
    with pytest.raises(PlanError, match="port Y has no label"):
        cell.finish()


@pytest.mark.parametrize("ports, stray", [
    (["A", *SUPPLIES], "Z"),
    (["A", "VGND", "VPB", "VPWR"], "VNB"),
])
def test_label_that_is_not_a_port_is_refused(template, ports, stray):
    cell = Cell("si_test_1", 2, template, ports)
    cell.pin("A", 0.155, 1.0, 0.325, 1.5, "input")
    if stray == "Z":
        cell.pin("Z", 0.635, 1.0, 0.805, 1.5, "output")
    with pytest.raises(PlanError, match=f"label {stray} is not a port"):
        cell.finish()


# -----------------------------------------------------------------------------
# Command line failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, text", [
    ("si_nothing_1", "si_nothing_1.py: cell plan not found"),
    ("no_build", "no_build.py: cell plan has no build(template)"),
    ("misnamed", "misnamed.py: plan draws si_other_1, not misnamed"),
    ("wide_finger", "wide_finger: n finger of 0.75 um on A is outside 0.42 to 0.74 um"),
    ("off_grid", "0.156 um is not on the 0.005 um grid"),
])
def test_bad_plan_fails(tmp_path, capsys, name, text):
    out_dir = tmp_path / "out"
    code = run([name, "--plans", str(CASES), "--template", str(TEMPLATE)], out_dir)
    assert_failed(code, capsys, out_dir, text)


@pytest.mark.parametrize("template_path, text", [
    (CASES / "missing.toml", "missing.toml: row template not found"),
    (CASES / "garbled.toml", "garbled.toml: "),
    (CASES / "no_rails.toml", "no_rails.toml: "),
], ids=["missing", "garbled", "no_rails"])
def test_bad_template_fails(tmp_path, capsys, template_path, text):
    out_dir = tmp_path / "out"
    code = run(["si_clkbuf_4", "--plans", str(PLANS), "--template", str(template_path)], out_dir)
    assert_failed(code, capsys, out_dir, text)


def test_one_bad_plan_writes_no_cell(tmp_path, capsys):
    plans = tmp_path / "plans"
    plans.mkdir()
    for source in (PLANS / "si_clkbuf_4.py", CASES / "wide_finger.py"):
        (plans / source.name).write_text(source.read_text())
    out_dir = tmp_path / "out"
    code = run(["si_clkbuf_4", "wide_finger", "--plans", str(plans), "--template", str(TEMPLATE)], out_dir)
    assert_failed(code, capsys, out_dir, "wide_finger: n finger of 0.75 um")
