# =============================================================================
# test_faults.py    planted fault patches on the committed cell sources
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sidelatch import cdl
from sidelatch.layout.__main__ import build_cell, load_template
from sidelatch.layout.magwrite import mag_text

ROOT     = Path(__file__).parent.parent
CELL     = "si_dlxtp_1"
PATCH    = ROOT / "tests" / "faults" / "dlxtp_d_clk_swapped.patch"
SOURCES  = [f"layout/plans/{CELL}.py", f"xschem/{CELL}.sch"]
SYMBOL   = f"xschem/{CELL}.sym"
TEMPLATE = ROOT / "template" / "hs_row.toml"
EXCHANGE = {"D": "GATE", "GATE": "D"}


def run(command, folder):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} not found on PATH", pytrace=False)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)


def copy_sources(folder):
    for name in [*SOURCES, SYMBOL]:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def apply_patch(folder):
    done = run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def views(folder):
    """CDL text and .mag text of CELL from the cell plan and schematic under folder."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cdl, "SCHEMATIC_DIR", folder / "xschem")
        patch.setattr(cdl, "PLAN_DIR", folder / "layout" / "plans")
        netlist = cdl.build(CELL)
    layout = mag_text(build_cell(folder / SOURCES[0], load_template(TEMPLATE)))
    return netlist, layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    clean = copy_sources(tmp_path_factory.mktemp("clean"))
    patched = apply_patch(copy_sources(tmp_path_factory.mktemp("patched")))
    return {"clean": views(clean), "patched": views(patched)}


def devices(text):
    return {device.name: device for device in cdl.check_netlist(text, CELL, cdl.plan_ports(CELL)).devices}


def exchanged(device):
    nets = [EXCHANGE.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
    return (*nets, device.model, device.params)


def terminals(device):
    return (device.drain, device.gate, device.source, device.bulk, device.model, device.params)


def labels(text):
    return {line.split()[-1]: line.split()[3:7] for line in text.splitlines() if line.startswith("flabel ")}


# -----------------------------------------------------------------------------
# Patch text
# -----------------------------------------------------------------------------

def test_patch_says_it_is_a_deliberate_test_bug():
    lines = PATCH.read_text().splitlines()
    first_diff = next(index for index, line in enumerate(lines) if line.startswith(("diff ", "--- ")))
    assert any("deliberate test bug" in line.lower() for line in lines[:min(first_diff, 10)])


def test_patch_touches_only_the_cell_sources():
    targets = re.findall(r"^\+\+\+ b/(\S+)", PATCH.read_text(), re.M)
    assert sorted(targets) == sorted(SOURCES)


# -----------------------------------------------------------------------------
# Rebuilt views
# -----------------------------------------------------------------------------

def test_cdl_exchanges_d_and_gate(built):
    before, after = devices(built["clean"][0]), devices(built["patched"][0])
    assert {device.gate for device in before.values()} >= {"D", "GATE"}
    assert sorted(before) == sorted(after)
    for name, device in before.items():
        assert terminals(after[name]) == exchanged(device), name


def test_unpatched_cdl_is_not_taken_for_exchanged(built):
    before = devices(built["clean"][0])
    assert any(terminals(device) != exchanged(device) for device in before.values())


def test_cdl_keeps_the_port_order(built):
    first = [line for line in built["patched"][0].splitlines() if line.startswith(".subckt")]
    assert first == [f".subckt {CELL} {' '.join(cdl.plan_ports(CELL))}"]


def test_layout_labels_trade_rectangles(built):
    before, after = built["clean"][1], built["patched"][1]
    assert labels(after)["D"] == labels(before)["GATE"]
    assert labels(after)["GATE"] == labels(before)["D"]
    assert labels(after)["D"] != labels(after)["GATE"]

    shapes = [[line for line in text.splitlines() if not line.startswith("flabel ")] for text in (before, after)]
    assert shapes[0] == shapes[1]
