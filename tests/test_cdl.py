# =============================================================================
# test_cdl.py    CDL netlister wrapper and netlist checker
# =============================================================================

import shutil
from collections import Counter

import pytest

from sidelatch import cdl

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CELLS = ("si_clkbuf_4", "si_dlxtp_1")


GOOD = """\
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
MP_I1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.12 nf=1 m=1
MN_I1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""


def test_xschem_is_installed():
    assert shutil.which("xschem"), "xschem is not on PATH; the CDL cannot be written"


def multiplier_totals(subcircuit):
    totals = Counter()
    for device in subcircuit.devices:
        totals[device.model] += device.multiplier
    return totals


def assert_failed(code, capsys, out_dir, text):
    assert code == 1
    assert text in capsys.readouterr().err
    assert list(out_dir.iterdir()) == []


# -----------------------------------------------------------------------------
# Cells from their schematics
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    return {cell: cdl.build(cell) for cell in CELLS}


def test_clkbuf_4_ports_and_devices(built):
    subcircuit = cdl.check_netlist(built["si_clkbuf_4"], "si_clkbuf_4")
    assert subcircuit.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert len(subcircuit.devices) == 4
    assert multiplier_totals(subcircuit) == {NFET: 5, PFET: 5}
    assert all(device.params["L"] == "0.15" for device in subcircuit.devices)


def test_dlxtp_1_ports_and_devices(built):
    subcircuit = cdl.check_netlist(built["si_dlxtp_1"], "si_dlxtp_1")
    assert subcircuit.ports == ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(subcircuit.devices) == 14
    assert Counter(device.model for device in subcircuit.devices) == {NFET: 7, PFET: 7}
    bulks = {(device.model, device.bulk) for device in subcircuit.devices}
    assert bulks == {(NFET, "VNB"), (PFET, "VPB")}


def test_regenerated_cdl_equals_committed(tmp_path, capsys):
    assert cdl.main([*CELLS, "--out", str(tmp_path)]) == 0
    for cell in CELLS:
        committed = (cdl.ROOT / "cdl" / f"{cell}.cdl").read_bytes()
        assert (tmp_path / f"{cell}.cdl").read_bytes() == committed


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_schematic_fails(tmp_path, capsys):
    code = cdl.main(["si_nothing_1", "--out", str(tmp_path)])
    assert_failed(code, capsys, tmp_path, "schematic not found: xschem/si_nothing_1.sch")


def test_xschem_not_on_path_fails(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    code = cdl.main(["si_clkbuf_4", "--out", str(out_dir)])
    assert_failed(code, capsys, out_dir, "xschem not found on PATH")


def test_wrong_kit_name_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    code = cdl.main(["si_clkbuf_4", "--out", str(tmp_path)])
    assert_failed(code, capsys, tmp_path, "kit xschem setup not found")


@pytest.mark.parametrize("script, message", [
    ("exit 3", "xschem exited with code 3"),
    ("exit 0", "xschem wrote no netlist"),
])
def test_xschem_failure_fails(tmp_path, capsys, monkeypatch, script, message):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "xschem").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "xschem").chmod(0o755)
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    code = cdl.main(["si_clkbuf_4", "--out", str(out_dir)])
    assert_failed(code, capsys, out_dir, message)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("A VGND VNB VPB VPWR X", "VGND A VNB VPB VPWR X"), "has ports VGND A VNB"),
    (GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"), "model sky130_fd_pr__nfet_01v8_lvt"),
    (GOOD.replace("MN_I1", "XN_I1"), "not a MOS device"),
    (GOOD.replace("W=0.42 nf=1 m=1", "W=0.84 nf=2 m=1"), "nf=2"),
    (GOOD.replace("si_clkbuf_4", "si_clkbuf_2"), "expected .subckt si_clkbuf_4"),
    (GOOD + GOOD, "found 2"),
    (GOOD.replace(".ends\n", ""), "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, capsys, monkeypatch, text, message):
    with pytest.raises(cdl.CdlError, match=message.replace(".", r"\.")):
        cdl.check_netlist(text, "si_clkbuf_4")

    monkeypatch.setattr(cdl, "run_xschem", lambda cell, workdir: text)
    code = cdl.main(["si_clkbuf_4", "--out", str(tmp_path)])
    assert_failed(code, capsys, tmp_path, message)


def test_good_netlist_passes():
    subcircuit = cdl.check_netlist(GOOD, "si_clkbuf_4")
    assert [device.name for device in subcircuit.devices] == ["MP_I1", "MN_I1"]
