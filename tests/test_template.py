# =============================================================================
# test_template.py    row template generator on small and real kits
# =============================================================================

import os
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sidelatch import template

CASES = Path(__file__).parent / "cases" / "template"
COMMITTED = Path(__file__).parent.parent / "template" / "hs_row.toml"

INV = "sky130_fd_sc_hs__inv_1"
BUF = "sky130_fd_sc_hs__buf_1"

# -----------------------------------------------------------------------------
# Small kit builders
# -----------------------------------------------------------------------------

# width, nwell shapes, implant split, diffusion and poly boxes, in nm
SHAPES = {
    INV: dict(width=1440, nwell=[(-190, 1660, 1630, 3520)], split=1660,
              diff=[(505, 370, 1295, 1110), (505, 1840, 1295, 2960)],
              poly=[(225, 240, 1000, 3090)]),
    BUF: dict(width=1920, nwell=[(-190, 1660, 2110, 3520), (700, 1505, 1100, 1700)], split=1655,
              diff=[(135, 370, 1785, 1110)],
              poly=[(300, 240, 1500, 3090)]),
    "sky130_fd_sc_hs__tall_1": dict(width=1440, height=3340, nwell=[(-190, 1000, 1630, 3520)],
                                    split=1000, diff=[(5, 370, 1295, 1110)], poly=[]),
    "sky130_fd_sc_hs__wide_1": dict(width=1445, nwell=[(-190, 1000, 1635, 3520)],
                                    split=1000, diff=[(5, 370, 1295, 1110)], poly=[]),
    "sky130_fd_sc_hs__double_1": dict(width=1440, height=6660, nwell=[], split=1660,
                                      diff=[], poly=[]),
}


def draw_cell(layout, name, shapes):
    cell = layout.create_cell(name)
    width, height = shapes["width"], shapes.get("height", 3330)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    for rect in shapes["nwell"]:
        box((64, 20), *rect)
    box((93, 44), 0, -190, width, shapes["split"])
    box((94, 20), 0, shapes["split"], width, height + 190)
    for rect in shapes["diff"]:
        box((65, 20), *rect)
    for rect in shapes["poly"]:
        box((66, 20), *rect)
    box((67, 20), 0, -85, width, 85)
    box((67, 20), 0, height - 85, width, height + 85)
    box((67, 20), 485, 85, 815, 1130)
    box((68, 20), 0, -245, width, 245)
    box((68, 20), 0, height - 245, width, height + 245)
    box((81, 4), 0, 0, width, height)
    box((236, 0), 0, 0, width, height)


def make_kit(folder, lef_text, cells, shapes=SHAPES):
    (folder / "lef").mkdir(parents=True)
    (folder / "gds").mkdir()
    shutil.copy(CASES / "tech.tlef", folder / template.TECH_LEF)
    (folder / template.CELL_LEF).write_text(lef_text)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        draw_cell(layout, name, shapes[name])
    layout.write(str(folder / template.CELL_GDS))
    return folder


def run(tmp_path, platform):
    output = tmp_path / "out" / "hs_row.toml"
    output.parent.mkdir(exist_ok=True)
    code = template.main(["--platform", str(platform), "-o", str(output)])
    return code, output


def swapped(lef_text):
    blocks = re.findall(r"MACRO (\S+)\n.*?END \1\n", lef_text, re.S)
    bodies = [re.search(rf"MACRO {name}\n.*?END {name}\n", lef_text, re.S).group(0) for name in blocks]
    return "".join(reversed(bodies))


def assert_failed(code, output, capsys, *words):
    message = capsys.readouterr().err.strip()
    assert code != 0
    assert len(message.splitlines()) == 1
    for word in words:
        assert word in message
    assert list(output.parent.iterdir()) == []


# -----------------------------------------------------------------------------
# Normal operation
# -----------------------------------------------------------------------------

def test_two_cells(tmp_path):
    kit = make_kit(tmp_path / "sky130hs", (CASES / "two_cells.lef").read_text(), [INV, BUF])
    code, output = run(tmp_path, kit)
    assert code == 0
    text = output.read_text()
    assert text.startswith("# " + "=" * 77 + "\n# hs_row.toml")
    assert "python3 -m sidelatch.template" in text
    values = tomllib.loads(text)

    assert values["row"] == dict(height=3.33, site="unit", site_width=0.48, cells=2,
                                 macros=2, misfits=[])
    assert values["tracks"] == dict(li1_pitch=0.48, li1_offset=0.24,
                                    met1_pitch=0.37, met1_offset=0.185)
    met1 = values["rails"]["met1"]
    assert (met1["width"], met1["width_range"]) == (0.49, [0.49, 0.49])
    assert (met1["vgnd_centre"], met1["vpwr_centre"], met1["lef_differs"]) == (0.0, 3.33, [])
    li1 = values["rails"]["li1"]
    assert (li1["width"], li1["vgnd_centre"], li1["vpwr_centre"]) == (0.17, 0.0, 3.33)

    nwell = values["nwell"]
    assert (nwell["bottom"], nwell["bottom_range"], nwell["bottom_low"]) == (1.66, [1.505, 1.66], [BUF])
    assert "bottom_high" not in nwell
    assert (nwell["top"], nwell["overhang"], nwell["overhang_range"]) == (3.52, 0.19, [0.19, 0.19])
    assert (values["nsdm"]["bottom"], values["nsdm"]["top_range"]) == (-0.19, [1.655, 1.66])
    assert (values["psdm"]["bottom"], values["psdm"]["bottom_low"]) == (1.66, [BUF])

    clearance = values["clearance"]
    assert (clearance["diff_to_edge"], clearance["diff_to_edge_cells"]) == (0.135, [BUF])
    assert (clearance["poly_to_edge"], clearance["poly_to_edge_cells"]) == (0.225, [INV])
    assert values["pins"] == dict(layer="li1", cells=2, signal_pins=4, on_other_layers=1,
                                  other_layers=["met1"])
    assert values["boundary"]["cells"] == [2, 2]


def test_cell_order(tmp_path):
    text = (CASES / "two_cells.lef").read_text()
    forward = make_kit(tmp_path / "a" / "sky130hs", text, [INV, BUF])
    backward = make_kit(tmp_path / "b" / "sky130hs", swapped(text), [BUF, INV])
    results = []
    for kit in (forward, backward):
        code, output = run(tmp_path, kit)
        assert code == 0
        results.append(tomllib.loads(output.read_text()))
    assert results[0] == results[1]
    assert results[0]["nwell"]["bottom_range"] == [1.505, 1.66]


def test_tie_without_reference(tmp_path, capsys):
    other = "sky130_fd_sc_hs__inv_2"
    text = (CASES / "two_cells.lef").read_text().replace(INV, other)
    kit = make_kit(tmp_path / "sky130hs", text, [other, BUF], {**SHAPES, other: SHAPES[INV]})
    code, output = run(tmp_path, kit)
    assert_failed(code, output, capsys, "equally common", INV)


def test_misfits_left_out(tmp_path, capsys):
    text = (CASES / "two_cells.lef").read_text().replace("END LIBRARY", "")
    text += (CASES / "misfits.lef").read_text()
    cells = [INV, BUF, "sky130_fd_sc_hs__tall_1", "sky130_fd_sc_hs__wide_1", "sky130_fd_sc_hs__double_1"]
    kit = make_kit(tmp_path / "sky130hs", text, cells)
    code, output = run(tmp_path, kit)
    assert code == 0
    assert capsys.readouterr().err.count("warning") == 2
    values = tomllib.loads(output.read_text())
    assert values["row"]["cells"] == 2
    assert values["row"]["misfits"] == ["sky130_fd_sc_hs__tall_1", "sky130_fd_sc_hs__wide_1"]
    assert values["nwell"]["bottom_range"] == [1.505, 1.66]
    assert values["clearance"]["diff_to_edge"] == 0.135


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_wrong_platform(tmp_path, capsys):
    code, output = run(tmp_path, "/nonexistent/nokit")
    assert_failed(code, output, capsys, "/nonexistent/nokit", "not found")


def test_missing_file(tmp_path, capsys):
    kit = make_kit(tmp_path / "sky130hs", (CASES / "two_cells.lef").read_text(), [INV, BUF])
    (kit / template.CELL_GDS).unlink()
    code, output = run(tmp_path, kit)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", "not found")


@pytest.mark.parametrize("case, problem", [
    ("garbled.lef", ":13: '1.44O000' where a number is expected"),
    ("no_size.lef", ":5: MACRO sky130_fd_sc_hs__inv_1 has no SIZE"),
    ("no_end.lef", ":9: MACRO sky130_fd_sc_hs__buf_1 starts before the END"),
    ("no_row.lef", "no CLASS CORE macro on SITE unit"),
])
def test_bad_lef(tmp_path, capsys, case, problem):
    kit = make_kit(tmp_path / "sky130hs", (CASES / case).read_text(), [])
    code, output = run(tmp_path, kit)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs_merged.lef", problem)


def test_gds_missing_cell(tmp_path, capsys):
    kit = make_kit(tmp_path / "sky130hs", (CASES / "two_cells.lef").read_text(), [INV])
    code, output = run(tmp_path, kit)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", f"no cell {BUF}")


# -----------------------------------------------------------------------------
# Installed kit
# -----------------------------------------------------------------------------

def test_committed_template(tmp_path):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the installed sky130hs platform cannot be read")
    output = tmp_path / "hs_row.toml"
    assert template.main(["-o", str(output)]) == 0
    assert output.read_bytes() == COMMITTED.read_bytes()


# -----------------------------------------------------------------------------
# Committed template against the figures read from sky130_fd_sc_hs__inv_1
# -----------------------------------------------------------------------------

# Read from the LEF and GDS of sky130_fd_sc_hs__inv_1 (architecture section 4),
# a second source for the values that the generator takes from all cells.
INV_1 = {
    ("row", "height"): 3.33, ("row", "site_width"): 0.48,
    ("tracks", "met1_pitch"): 0.37, ("tracks", "met1_offset"): 0.185,
    ("tracks", "li1_pitch"): 0.48, ("tracks", "li1_offset"): 0.24,
    ("nwell", "bottom"): 1.66, ("nwell", "top"): 3.52, ("nwell", "overhang"): 0.19,
    ("nsdm", "bottom"): -0.19, ("nsdm", "top"): 1.66,
    ("psdm", "bottom"): 1.66, ("psdm", "top"): 3.52,
}


def test_template_agrees_with_inv_1():
    data = tomllib.loads(COMMITTED.read_text())
    for (table, key), value in INV_1.items():
        assert data[table][key] == pytest.approx(value, abs=1e-9), f"[{table}] {key}"
    for layer, width in (("met1", 0.49), ("li1", 0.17)):
        rail = data["rails"][layer]
        assert (rail["width"], rail["vgnd_centre"], rail["vpwr_centre"]) == pytest.approx((width, 0.0, 3.33))
    assert data["row"]["site"] == "unit" and data["pins"]["layer"] == "li1"
