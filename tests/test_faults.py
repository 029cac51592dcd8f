# =============================================================================
# test_faults.py    planted fault patches on the committed cell sources
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sidelatch import cdl, corners, ngspice
from sidelatch.layout.__main__ import build_cell, load_template
from sidelatch.layout.magwrite import mag_text

ROOT     = Path(__file__).parent.parent
CELL     = "si_dlxtp_1"
PATCH    = ROOT / "tests" / "faults" / "dlxtp_d_clk_swapped.patch"
SOURCES  = [f"layout/plans/{CELL}.py", f"xschem/{CELL}.sch"]
SYMBOL   = f"xschem/{CELL}.sym"
TEMPLATE = ROOT / "template" / "hs_row.toml"
EXCHANGE = {"D": "GATE", "GATE": "D"}
TYPICAL  = corners.corner()

# D toggles every 4 ns under GATE high, and Q is sampled late in each D level.
D_RISE   = 2.0
D_HALF   = 4.0
SAMPLES  = [D_RISE + 3.5 + D_HALF * index for index in range(4)]
EDGE     = 0.05
LOAD     = 5e-15
RAIL     = 0.1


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


def test_patch_applies_to_the_committed_sources(tmp_path):
    for command in (["git", "apply", "--check", "-v", str(PATCH)],
                    ["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(PATCH)]):
        done = run(command, copy_sources(tmp_path / command[0]))
        assert done.returncode == 0, done.stdout + done.stderr


def test_patch_refused_on_patched_sources(tmp_path):
    folder = apply_patch(copy_sources(tmp_path))
    done = run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(PATCH)], folder)
    assert done.returncode != 0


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


# -----------------------------------------------------------------------------
# Function at tt
# -----------------------------------------------------------------------------

def subcircuit(text, name):
    lines = [f".subckt {name} {' '.join(cdl.plan_ports(CELL))}"]
    for device in devices(text).values():
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
                     f" l={device.params['L']} w={device.params['W']} nf=1 m={device.params['m']}")
    return lines + [".ends"]


def toggle_deck(netlists):
    supply = TYPICAL.supply
    period = 2 * D_HALF
    lines = [f"* {CELL} with D toggled under GATE high",
             ngspice.model_line(TYPICAL.process),
             f".temp {TYPICAL.temperature:g}"]
    for name, text in netlists.items():
        lines += subcircuit(text, f"dut_{name}")
    lines += [f"vpwr vpwr 0 {supply:g}",
              "vgnd vgnd 0 0",
              f"vgate gate 0 {supply:g}",
              f"vd d 0 pulse(0 {supply:g} {D_RISE:g}n {EDGE:g}n {EDGE:g}n {D_HALF - EDGE:g}n {period:g}n)"]
    for name in netlists:
        lines += [f"x{name} d gate vgnd vgnd vpwr vpwr q_{name} dut_{name}",
                  f"c{name} q_{name} 0 {LOAD:g}"]
    lines += [".control", f"tran 10p {SAMPLES[-1] + 0.5:g}n"]
    for name in netlists:
        for index, moment in enumerate(SAMPLES):
            lines += [f"meas tran q_{name}_{index} find v(q_{name}) at={moment:g}n",
                      f"echo {ngspice.TAG} faults {name} {index} ok $&q_{name}_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def level(voltage):
    if voltage < RAIL * TYPICAL.supply:
        return 0
    if voltage > (1 - RAIL) * TYPICAL.supply:
        return 1
    pytest.fail(f"Q at {voltage:.3g} V is near neither rail", pytrace=False)


def test_q_follows_d_only_without_the_fault(built, tmp_path):
    netlists = {name: pair[0] for name, pair in built.items()}
    points = [(name, str(index)) for name in netlists for index in range(len(SAMPLES))]
    values = ngspice.run(toggle_deck(netlists), tmp_path, "faults", points, (-0.5, TYPICAL.supply + 0.5))
    q = {name: [level(values[(name, str(index))]) for index in range(len(SAMPLES))] for name in netlists}

    assert q["clean"] == [1, 0, 1, 0]
    assert q["patched"] == [1, 1, 1, 1]
