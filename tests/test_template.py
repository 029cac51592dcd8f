# =============================================================================
# test_template.py    row template generator on small kits
# =============================================================================

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sidelatch.template import kit, lef
from sidelatch.template.__main__ import main

CASES     = Path(__file__).parent / "cases" / "template"
FIXTURES  = Path(__file__).parent / "fixtures" / "template"
COMMITTED = Path(__file__).parent.parent / "template" / "hs_row.toml"
OPENROAD  = shutil.which("openroad")

TECH  = (FIXTURES / "tech.tlef").read_text()
CELLS = (FIXTURES / "two_cells.lef").read_text()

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
    box((236, 0), 0, 0, shapes.get("boundary_width", width), height)


def make_kit(folder, lef_text, cells, shapes=SHAPES, tech_text=TECH, dbu=0.001):
    (folder / "lef").mkdir(parents=True)
    (folder / "gds").mkdir()
    (folder / kit.TECH_LEF).write_text(tech_text)
    (folder / kit.CELL_LEF).write_text(lef_text)
    layout = db.Layout()
    layout.dbu = dbu
    for name in cells:
        draw_cell(layout, name, shapes[name])
    layout.write(str(folder / kit.CELL_GDS))
    return folder


def run(tmp_path, platform):
    output = tmp_path / "out" / "hs_row.toml"
    output.parent.mkdir(exist_ok=True)
    code = main(["--platform", str(platform), "-o", str(output)])
    return code, output


def generated(tmp_path, name="two_cells", cells=(INV, BUF), shapes=SHAPES):
    code, output = run(tmp_path, clean_kit(tmp_path / "sky130hs", name, cells, shapes))
    assert code == 0
    return tomllib.loads(output.read_text())


def swapped(lef_text):
    blocks = re.findall(r"MACRO (\S+)\n.*?END \1\n", lef_text, re.S)
    bodies = [re.search(rf"MACRO {name}\n.*?END {name}\n", lef_text, re.S).group(0) for name in blocks]
    return "".join(reversed(bodies))


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


OTHER_INV = "sky130_fd_sc_hs__inv_2"
OFF_GRID  = "RECT 1.085000 1.550000 1.795000"
NO_GRID   = edited(edited(TECH, "MANUFACTURINGGRID 0.005 ;\n", ""), "DATABASE MICRONS 1000", "DATABASE MICRONS 2000")

# Tech and cell LEF of each kit below that OpenROAD reads without an error.
CLEAN_KITS = {
    "two_cells":          (TECH, CELLS),
    "swapped":            (TECH, swapped(CELLS)),
    "other_inv":          (TECH, CELLS.replace(INV, OTHER_INV)),
    "misfits":            (TECH, CELLS.replace("END LIBRARY", "") + (CASES / "misfits.lef").read_text()),
    "met1_off_rail":      (TECH, edited(CELLS, "RECT 0.000000 -0.245000 1.920000 0.245000",
                                        "RECT 0.000000 -0.240000 1.920000 0.245000")),
    "no_size":            (TECH, edited(CELLS, "SIZE  1.440000 BY  3.330000 ;\n", "")),
    "no_row":             (TECH, (CASES / "no_row.lef").read_text()),
    "no_site":            (re.sub(r"SITE unit\n.*?END unit\n", "", TECH, flags=re.S), CELLS),
    "no_pitch":           (edited(TECH, "PITCH 0.37 ;\n", ""), CELLS),
    "manufacturing_grid": (TECH, edited(CELLS, OFF_GRID, "RECT 1.085000 1.550000 1.797000")),
    "nanometre_grid":     (NO_GRID, edited(CELLS, OFF_GRID, "RECT 1.085000 1.550000 1.7955")),
}

# Cell LEFs with a syntax error, which ends openroad, so each is read by an openroad of its own.
BROKEN_CELLS = {
    "garbled": edited(CELLS, "-0.245000 1.440000", "-0.245000 1.44O000"),
    "no_end":  edited(CELLS, f"END {INV}\n", ""),
}


# -----------------------------------------------------------------------------
# One openroad run for the clean kits
# -----------------------------------------------------------------------------

# Exports every clean kit in one openroad, with a marked log for each.
BATCH_SCRIPT = """\
import json, sys
sys.path.insert(0, {folder!r})
import odb_export
for name, output, paths in json.load(open(sys.argv[1])):
    print("SLKIT " + name, flush=True)
    odb_export.export(output, paths)
"""

# Stand-in openroad, called as openroad -python -no_splash -exit SCRIPT JSON LEF...:
# writes the export and log of the batch kit with the same LEF text, moved to the
# asked folder, and fails on a kit that the batch did not read.
REPLAY_SCRIPT = """\
#!{python}
import hashlib, json, sys
from pathlib import Path
output, paths = sys.argv[5], sys.argv[6:]
key = hashlib.sha256("\\0".join(Path(path).read_text() for path in paths).encode()).hexdigest()
kits = json.loads(Path({index!r}).read_text())
if key not in kits:
    print("[ERROR TST-0002] LEF files not read by the batch openroad run")
    sys.exit(1)
kit = kits[key]
folder = str(Path(paths[0]).parent.parent)
print(kit["log"].replace(kit["folder"], folder), end="")
Path(output).write_text(Path(kit["json"]).read_text().replace(kit["folder"], folder))
"""


def kit_key(texts):
    return hashlib.sha256("\0".join(texts).encode()).hexdigest()


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    """Folder of the stand-in openroad that replays one real openroad run of every clean kit."""
    assert OPENROAD is not None, "openroad is not on PATH"
    folder = tmp_path_factory.mktemp("batch")
    jobs, kits = [], {}
    for name, texts in CLEAN_KITS.items():
        kit_folder = folder / name
        paths = [kit_folder / kit.TECH_LEF, kit_folder / kit.CELL_LEF]
        for path, text in zip(paths, texts):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        jobs.append([name, str(kit_folder / "export.json"), [str(path) for path in paths]])
        kits[name] = {"key": kit_key(texts), "folder": str(kit_folder), "json": jobs[-1][1]}
    (folder / "jobs.json").write_text(json.dumps(jobs))
    (folder / "batch.py").write_text(BATCH_SCRIPT.format(folder=str(lef.EXPORT_SCRIPT.parent)))
    done = subprocess.run([OPENROAD, "-python", "-no_splash", "-exit", str(folder / "batch.py"),
                           str(folder / "jobs.json")], capture_output=True, text=True, timeout=120)
    logs = re.split(r"^SLKIT (\S+)\n", done.stdout, flags=re.M)
    found = dict(zip(logs[1::2], logs[2::2]))
    assert done.returncode == 0 and list(found) == list(CLEAN_KITS) and "ERROR" not in done.stdout, \
        done.stdout[-2000:] + done.stderr[-2000:]

    index = {entry["key"]: {**entry, "log": found[name]} for name, entry in kits.items()}
    (folder / "index.json").write_text(json.dumps(index))
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    replay = bin_folder / "openroad"
    replay.write_text(REPLAY_SCRIPT.format(python=sys.executable, index=str(folder / "index.json")))
    replay.chmod(0o755)
    return bin_folder


@pytest.fixture
def replayed(batch, monkeypatch):
    """openroad on PATH replays the batch run."""
    monkeypatch.setenv("PATH", f"{batch}{os.pathsep}{os.environ['PATH']}")
    return batch / "openroad"


def clean_kit(folder, name, cells=(INV, BUF), shapes=SHAPES, dbu=0.001):
    tech_text, cell_text = CLEAN_KITS[name]
    return make_kit(folder, cell_text, cells, shapes, tech_text, dbu)


def assert_failed(code, output, capsys, *words):
    message = capsys.readouterr().err.strip()
    assert code != 0
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message
    assert list(output.parent.iterdir()) == []


# -----------------------------------------------------------------------------
# Normal operation
# -----------------------------------------------------------------------------

def test_two_cells(tmp_path, replayed):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells")
    code, output = run(tmp_path, kit_folder)
    assert code == 0
    text = output.read_text()
    assert text.startswith("# " + "=" * 77 + "\n# hs_row.toml")
    assert "python3 -m sidelatch.template" in text
    values = tomllib.loads(text)

    assert values["row"] == dict(height=3.33, site="unit", site_width=0.48, cells=2,
                                 macros=2, misfits=0)
    assert values["tracks"] == dict(li1_pitch=0.48, li1_offset=0.24,
                                    met1_pitch=0.37, met1_offset=0.185)
    met1 = values["rails"]["met1"]
    assert (met1["width"], met1["width_range"]) == (0.49, [0.49, 0.49])
    assert (met1["vgnd_centre"], met1["vpwr_centre"], met1["lef_differs"]) == (0.0, 3.33, 0)
    assert (met1["cells"], met1["absent"]) == (2, 0)
    li1 = values["rails"]["li1"]
    assert (li1["width"], li1["vgnd_centre"], li1["vpwr_centre"]) == (0.17, 0.0, 3.33)

    nwell = values["nwell"]
    assert (nwell["bottom"], nwell["bottom_range"]) == (1.66, [1.505, 1.66])
    assert (nwell["bottom_low"], nwell["bottom_low_cell"]) == (1, BUF)
    assert "bottom_high" not in nwell
    assert (nwell["top"], nwell["overhang"], nwell["overhang_range"]) == (3.52, 0.19, [0.19, 0.19])
    assert (values["nsdm"]["bottom"], values["nsdm"]["top_range"]) == (-0.19, [1.655, 1.66])
    assert (values["psdm"]["bottom"], values["psdm"]["bottom_low_cell"]) == (1.66, BUF)

    clearance = values["clearance"]
    assert (clearance["diff_to_edge"], clearance["diff_closest"], clearance["diff_closest_cell"]) == (0.135, 1, BUF)
    assert (clearance["poly_to_edge"], clearance["poly_closest_cell"]) == (0.225, INV)
    assert values["pins"] == dict(layer="li1", cells=2, signal_pins=4, on_other_layers=1,
                                  other_layers=["met1"])
    assert (values["boundary"]["cells"], values["boundary"]["uncovered"]) == ([2, 2], 0)


def test_cell_order(tmp_path, replayed):
    forward = clean_kit(tmp_path / "a" / "sky130hs", "two_cells")
    backward = clean_kit(tmp_path / "b" / "sky130hs", "swapped", [BUF, INV])
    results = []
    for kit_folder in (forward, backward):
        code, output = run(tmp_path, kit_folder)
        assert code == 0
        results.append(tomllib.loads(output.read_text()))
    assert results[0] == results[1]
    assert results[0]["nwell"]["bottom_range"] == [1.505, 1.66]


@pytest.mark.parametrize("inv_bottom, buf_bottom", [(1660, 1505), (1505, 1660)])
def test_tie_goes_to_inv_1(tmp_path, replayed, inv_bottom, buf_bottom):
    shapes = {INV: {**SHAPES[INV], "nwell": [(-190, inv_bottom, 1630, 3520)]},
              BUF: {**SHAPES[BUF], "nwell": [(-190, buf_bottom, 2110, 3520)]}}
    nwell = generated(tmp_path, shapes=shapes)["nwell"]
    assert nwell["bottom"] == inv_bottom / 1000
    assert nwell["bottom_range"] == [1.505, 1.66]


def test_tie_without_reference(tmp_path, capsys, replayed):
    kit_folder = clean_kit(tmp_path / "sky130hs", "other_inv", [OTHER_INV, BUF], {**SHAPES, OTHER_INV: SHAPES[INV]})
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "equally common", INV)


def test_misfits_left_out(tmp_path, capsys, replayed):
    cells = [INV, BUF, "sky130_fd_sc_hs__tall_1", "sky130_fd_sc_hs__wide_1", "sky130_fd_sc_hs__double_1"]
    values = generated(tmp_path, "misfits", cells)
    assert capsys.readouterr().err.count("warning") == 2
    assert values["row"]["cells"] == 2
    assert (values["row"]["misfits"], values["row"]["misfits_cell"]) == (2, "sky130_fd_sc_hs__tall_1")
    assert values["nwell"]["bottom_range"] == [1.505, 1.66]
    assert values["clearance"]["diff_to_edge"] == 0.135


def test_met1_pin_off_the_rail(tmp_path, replayed):
    met1 = generated(tmp_path, "met1_off_rail")["rails"]["met1"]
    assert (met1["lef_differs"], met1["lef_differs_cell"]) == (1, BUF)
    assert met1["width_range"] == [0.49, 0.49]


def test_boundary_short_of_the_cell(tmp_path, replayed):
    shapes = {**SHAPES, BUF: {**SHAPES[BUF], "boundary_width": 1915}}
    boundary = generated(tmp_path, shapes=shapes)["boundary"]
    assert (boundary["cells"], boundary["uncovered"], boundary["uncovered_cell"]) == ([1, 2], 1, BUF)


# -----------------------------------------------------------------------------
# Refused kits
# -----------------------------------------------------------------------------

def test_wrong_platform(tmp_path, capsys):
    code, output = run(tmp_path, "/nonexistent/nokit")
    assert_failed(code, output, capsys, "/nonexistent/nokit", "not found")


def test_missing_file(tmp_path, capsys):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells")
    (kit_folder / kit.CELL_GDS).unlink()
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", "not found")


@pytest.mark.parametrize("case", ["garbled", "no_end"])
def test_syntax_error_in_cell_lef(tmp_path, capsys, case):
    problem = {"garbled": "LEF syntax error at '1.44O000'", "no_end": "LEF syntax error at 'MACRO'"}[case]
    kit_folder = make_kit(tmp_path / "sky130hs", BROKEN_CELLS[case], [INV, BUF])
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs_merged.lef", problem)


@pytest.mark.parametrize("case", ["no_size", "no_row"])
def test_bad_cell_lef(tmp_path, capsys, replayed, case):
    problem = {"no_size": f"MACRO {INV} has no SIZE", "no_row": "no CLASS CORE macro on SITE unit"}[case]
    kit_folder = clean_kit(tmp_path / "sky130hs", case)
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, str(kit_folder / kit.CELL_LEF), problem)


@pytest.mark.parametrize("case", ["no_site", "no_pitch"])
def test_bad_tech_lef(tmp_path, capsys, replayed, case):
    problem = {"no_site": "no SITE unit", "no_pitch": "no PITCH for LAYER met1"}[case]
    kit_folder = clean_kit(tmp_path / "sky130hs", case)
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, str(kit_folder / kit.TECH_LEF), problem)


@pytest.mark.parametrize("case", ["manufacturing_grid", "nanometre_grid"])
def test_lef_number_off_the_grid(tmp_path, capsys, replayed, case):
    problem = {"manufacturing_grid": "1.797 um, off the 0.005 um manufacturing grid",
               "nanometre_grid":     "1.7955 um, off the 0.001 um grid"}[case]
    kit_folder = clean_kit(tmp_path / "sky130hs", case)
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, str(kit_folder / kit.CELL_LEF), f"PIN X of MACRO {BUF}", problem)


def test_gds_database_unit(tmp_path, capsys, replayed):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells", dbu=0.0005)
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", "database unit is 0.0005 um")


@pytest.mark.parametrize("case", ["text", "truncated"])
def test_not_gds(tmp_path, capsys, replayed, case):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells")
    gds = kit_folder / kit.CELL_GDS
    if case == "text":
        gds.write_text(CELLS)
        problem = "not a GDS stream"
    else:
        gds.write_bytes(gds.read_bytes()[:40])
        problem = "cannot be read as GDS"
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", problem)


def test_gds_missing_cell(tmp_path, capsys, replayed):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells", [INV])
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs.gds", f"no cell {BUF}")


# -----------------------------------------------------------------------------
# OpenROAD failures
# -----------------------------------------------------------------------------

# Stand-ins for openroad, called as openroad -python -no_splash -exit SCRIPT JSON LEF...;
# {openroad} is the replay of the batch run.
DROP = f"{sys.executable} -c 'import json, sys; path = sys.argv[1]; data = json.load(open(path)); " \
       "{drop}; json.dump(data, open(path, \"w\"))' \"$5\""
STAND_INS = {
    "exit":    ('{openroad} "$@"\nexit 3\n', "openroad stopped with exit status 3"),
    "signal":  ("kill -KILL $$\n", "openroad stopped with signal 9"),
    "error":   ('{openroad} "$@"\necho "[ERROR TST-0001] reader stopped"\n',
                "openroad: [ERROR TST-0001] reader stopped"),
    "no_json": ('{openroad} "$@"\nrm "$5"\n', "openroad wrote no LEF data"),
    "sites":   ('{openroad} "$@"\n' + DROP.format(drop='del data["sites"]') + "\n",
                "LEF data from openroad has no sites"),
    "size":    ('{openroad} "$@"\n' + DROP.format(drop='data["macros"][0]["size"].pop()') + "\n",
                f"LEF data from openroad has no MACRO {INV} size"),
    "units":   ('{openroad} "$@"\n' + DROP.format(drop='data["units"] = 0') + "\n",
                "DATABASE MICRONS 0 is not a positive count"),
    "timeout": ("sleep 60\n", "openroad did not finish reading the LEF in 1 s"),
}


@pytest.mark.parametrize("case", ["missing", "unstartable", *STAND_INS])
def test_openroad_failure(tmp_path, capsys, monkeypatch, replayed, case):
    kit_folder = clean_kit(tmp_path / "sky130hs", "two_cells")
    folder = tmp_path / "bin"
    folder.mkdir()
    if case == "missing":
        monkeypatch.setenv("PATH", str(folder))
        problem = "openroad is not on PATH"
    else:
        body, problem = STAND_INS.get(case, ("", "openroad cannot be started"))
        stand_in = folder / "openroad"
        stand_in.write_text(("#!/nonexistent/sh\n" if case == "unstartable" else "#!/bin/sh\n")
                            + body.replace("{openroad}", str(replayed)))
        stand_in.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
        if case == "timeout":
            monkeypatch.setattr(lef, "OPENROAD_TIMEOUT", 1)
    code, output = run(tmp_path, kit_folder)
    assert_failed(code, output, capsys, "sky130_fd_sc_hs", problem)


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
