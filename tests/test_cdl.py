# =============================================================================
# test_cdl.py    CDL writer, netlist checker and library cell list
# =============================================================================

from collections import Counter
from functools import cache
from pathlib import Path

import pytest

from sidelatch import cdl, cells

CASES      = Path(__file__).parent / "cases" / "cdl"
NFET       = "sky130_fd_pr__nfet_01v8"
PFET       = "sky130_fd_pr__pfet_01v8"
GOOD_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")

GOOD = """\
.subckt si_clkbuf_4 A VGND VNB VPB VPWR X
MP_I1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.12 nf=1 m=1
MN_I1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""


@cache
def built(cell):
    return cdl.build(cell)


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
# Library cell list
# -----------------------------------------------------------------------------

def test_cells_in_configuration_order(capsys):
    assert cells.library_cells(CASES / "cells" / "two_cells.toml") == ["si_dlxtp_1", "si_clkbuf_4"]
    assert cells.main(["--config", str(CASES / "cells" / "two_cells.toml")]) == 0
    assert capsys.readouterr().out == "si_dlxtp_1 si_clkbuf_4\n"


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "signoff configuration not found"),
    ("garbled.toml", "garbled.toml: "),
    ("no_library.toml", "table [library] is missing"),
    ("no_cells.toml", "[library] cells is not a list"),
    ("empty_cells.toml", "[library] cells is not a list"),
    ("string_cells.toml", "[library] cells is not a list"),
    ("spaced_cells.toml", "holds 'si dlxtp_1', not a cell name"),
    ("repeated_cells.toml", "names si_clkbuf_4 twice"),
])
def test_bad_cell_list_fails(capsys, case, message):
    config = CASES / "cells" / case
    with pytest.raises(cells.CellsError) as caught:
        cells.library_cells(config)
    assert message in str(caught.value)

    assert cells.main(["--config", str(config)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# -----------------------------------------------------------------------------
# Port order of the cell plans
# -----------------------------------------------------------------------------

def test_port_order_from_plan():
    assert cdl.plan_ports("inverter", CASES / "plans") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


@pytest.mark.parametrize("case, message", [
    ("absent", "cell plan not found"),
    ("no_ports", "cell plan has no PORTS"),
    ("empty_ports", "PORTS is not a list of port names"),
    ("string_ports", "PORTS is not a list of port names"),
    ("repeated_ports", "PORTS names A twice"),
])
def test_bad_plan_ports_fail(case, message):
    with pytest.raises(cdl.CdlError, match=f"port order of {case}: .*{message}"):
        cdl.plan_ports(case, CASES / "plans")


def test_cell_without_plan_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cdl, "PLAN_DIR", tmp_path / "plans")
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    code = cdl.main(["si_clkbuf_4", "--out", str(out_dir)])
    assert_failed(code, capsys, out_dir, "cell plan not found")


# -----------------------------------------------------------------------------
# Cells from their schematics
# -----------------------------------------------------------------------------

def test_library_cell_builds(library_cell):
    subcircuit = cdl.check_netlist(built(library_cell), library_cell, cdl.plan_ports(library_cell))
    assert subcircuit.name == library_cell


def test_clkbuf_4_devices():
    ports = cdl.plan_ports("si_clkbuf_4")
    subcircuit = cdl.check_netlist(built("si_clkbuf_4"), "si_clkbuf_4", ports)
    assert len(subcircuit.devices) == 4
    assert multiplier_totals(subcircuit) == {NFET: 5, PFET: 5}
    assert all(device.params["L"] == "0.15" for device in subcircuit.devices)


def test_dlxtp_1_devices():
    ports = cdl.plan_ports("si_dlxtp_1")
    subcircuit = cdl.check_netlist(built("si_dlxtp_1"), "si_dlxtp_1", ports)
    assert len(subcircuit.devices) == 14
    assert Counter(device.model for device in subcircuit.devices) == {NFET: 7, PFET: 7}
    bulks = {(device.model, device.bulk) for device in subcircuit.devices}
    assert bulks == {(NFET, "VNB"), (PFET, "VPB")}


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
    (GOOD.replace("W=0.42", "W=0"), "MN_I1 has W=0"),
    (GOOD.replace("W=0.42", "W=-0.42"), "MN_I1 has W=-0.42"),
    (GOOD.replace("W=0.42", "W=wide"), "MN_I1 has W=wide"),
    (GOOD.replace("L=0.15 W=0.42", "L=0 W=0.42"), "MN_I1 has L=0"),
    (GOOD.replace("L=0.15 W=0.42", "L=-0.15 W=0.42"), "MN_I1 has L=-0.15"),
    (GOOD.replace("L=0.15 W=0.42", "L=long W=0.42"), "MN_I1 has L=long"),
    (GOOD.replace("si_clkbuf_4", "si_clkbuf_2"), "expected .subckt si_clkbuf_4"),
    (GOOD + GOOD, "found 2"),
    (GOOD.replace(".ends\n", ""), "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, capsys, monkeypatch, text, message):
    with pytest.raises(cdl.CdlError, match=message.replace(".", r"\.")):
        cdl.check_netlist(text, "si_clkbuf_4", GOOD_PORTS)

    monkeypatch.setattr(cdl, "run_xschem", lambda cell, workdir: text)
    code = cdl.main(["si_clkbuf_4", "--out", str(tmp_path)])
    assert_failed(code, capsys, tmp_path, message)


@pytest.mark.parametrize("place", ["project", "scratch", "home"])
def test_netlist_carrying_a_path_fails(tmp_path, capsys, monkeypatch, place):
    home = tmp_path / "home"
    monkeypatch.setenv("HOME", str(home))

    def netlist_with_path(cell, workdir):
        folder = {"project": cdl.ROOT, "scratch": workdir, "home": home}[place]
        leaked[place] = str(folder)
        return f"* {cell} drawn in {folder}/xschem\n" + GOOD

    leaked = {}
    monkeypatch.setattr(cdl, "run_xschem", netlist_with_path)
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    code = cdl.main(["si_clkbuf_4", "--out", str(out_dir)])
    assert_failed(code, capsys, out_dir, f"netlist of si_clkbuf_4 carries the path {leaked[place]}")


def test_good_netlist_passes(monkeypatch, tmp_path):
    subcircuit = cdl.check_netlist(GOOD, "si_clkbuf_4", GOOD_PORTS)
    assert [device.name for device in subcircuit.devices] == ["MP_I1", "MN_I1"]

    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setattr(cdl, "run_xschem", lambda cell, workdir: GOOD)
    assert cdl.main(["si_clkbuf_4", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "si_clkbuf_4.cdl").read_text().endswith(GOOD)
