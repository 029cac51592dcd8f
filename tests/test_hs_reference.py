# =============================================================================
# test_hs_reference.py    hs reference cell extraction and LEF size
# =============================================================================

import os
import re
import shutil
from pathlib import Path

import pytest

from sidelatch.studies import hs_reference
from sidelatch.studies.hs_reference import ReferenceCellError

CASES = Path(__file__).parent / "cases" / "hs_reference"
CELL  = "sky130_fd_sc_hs__dfxtp_1"

# PIN order of the dfxtp_1 macro in $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
PORTS = ["D", "Q", "CLK", "VGND", "VNB", "VPB", "VPWR"]


def platform(tmp_path, gds=True):
    """Platform folder holding the case LEF and, if asked, the hs GDS."""
    folder = tmp_path / "platform"
    (folder / "lef").mkdir(parents=True)
    shutil.copy(CASES / "macros.lef", folder / hs_reference.LEF)
    if gds:
        (folder / "gds").mkdir()
        (folder / hs_reference.GDS).symlink_to(hs_reference.platform_folder() / hs_reference.GDS)
    return folder


def fake_magic(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return hs_reference.extract(CELL, tmp_path_factory.mktemp("extracted"))


def test_extraction_of_dfxtp_1(extracted):
    lines = extracted.read_text().splitlines()
    heads = [line for line in lines if line.startswith(".subckt")]
    transistors = [line.split() for line in lines if line.startswith("X")]
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert heads == [f".subckt {CELL} {' '.join(PORTS)}"]
    assert len(transistors) > 10
    assert {fields[5] for fields in transistors} <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                                                     "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert len(capacitors) > 10


def test_ports_follow_the_lef():
    assert hs_reference.ports(CELL) == PORTS


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(ReferenceCellError, match="nokit/libs.tech/magic/nokit.magicrc"):
        hs_reference.extract(CELL, tmp_path, kit="nokit")


def test_cell_not_in_the_gds_fails(tmp_path):
    library = platform(tmp_path)
    with pytest.raises(ReferenceCellError, match=re.escape(f"{library / hs_reference.GDS}: no cell nocell_1")):
        hs_reference.extract("nocell_1", tmp_path / "run", platform=library)


def test_cell_not_in_the_lef_fails(tmp_path):
    library = platform(tmp_path)
    with pytest.raises(ReferenceCellError, match="MACRO othercell_1 not found"):
        hs_reference.extract("othercell_1", tmp_path / "run", platform=library)


def test_missing_gds_fails(tmp_path):
    library = platform(tmp_path, gds=False)
    with pytest.raises(ReferenceCellError, match=re.escape(f"{library / hs_reference.GDS}: hs GDS not found")):
        hs_reference.extract("nocell_1", tmp_path / "run", platform=library)


def test_magic_failure_fails_over_an_old_netlist(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "echo broken\nexit 3")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "ordered.spice", run / "nocell_1.spice")
    with pytest.raises(ReferenceCellError, match=r"Magic stopped extracting nocell_1 \(exit 3\)"):
        hs_reference.extract("nocell_1", run, platform=platform(tmp_path))
    assert not (run / "nocell_1.spice").exists()


def test_magic_past_the_time_out_fails(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exec sleep 2")
    with pytest.raises(ReferenceCellError, match="Magic ran past 1 s extracting nocell_1"):
        hs_reference.extract("nocell_1", tmp_path / "run", platform=platform(tmp_path), timeout=1)


def test_unset_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ReferenceCellError, match="FLOW_HOME is not set"):
        hs_reference.extract(CELL, tmp_path)


# -----------------------------------------------------------------------------
# Netlist check
# -----------------------------------------------------------------------------

def test_ports_are_written_in_lef_order(tmp_path):
    netlist = shutil.copy(CASES / "ordered.spice", tmp_path / "nocell_1.spice")
    hs_reference.order_ports(netlist, "nocell_1", ["A", "Y", "VGND", "VPWR"])
    lines = Path(netlist).read_text().splitlines()
    assert ".subckt nocell_1 A Y VGND VPWR" in lines
    assert sum(line.startswith("X") for line in lines) == 2


@pytest.mark.parametrize("case, problem", [
    ("wrong_name", ".subckt othercell_1, expected nocell_1"),
    ("missing_port", ".subckt nocell_1 has ports A VGND VPWR, expected A VGND VPWR Y"),
    ("no_transistor", ".subckt nocell_1 has no transistors"),
    ("no_ends", "1 .subckt and 0 .ends lines"),
    ("absent", "cannot be read"),
])
def test_faulty_netlist_fails(tmp_path, case, problem):
    netlist = tmp_path / f"{case}.spice"
    if case != "absent":
        shutil.copy(CASES / f"{case}.spice", netlist)
    with pytest.raises(ReferenceCellError) as raised:
        hs_reference.order_ports(netlist, "nocell_1", ["A", "VGND", "VPWR", "Y"])
    assert str(raised.value).startswith(f"{netlist}: ") and problem in str(raised.value)


# -----------------------------------------------------------------------------
# LEF size
# -----------------------------------------------------------------------------

def test_area_of_dfxtp_1():
    assert hs_reference.area_um2(CELL) == pytest.approx(8.16 * 3.33)
    assert round(hs_reference.area_um2(CELL), 2) == 27.17


def test_least_size_is_read():
    assert hs_reference.macro("least_size_1", CASES / "macros.lef") == ((0.005, 3.33), ["A"])


@pytest.mark.parametrize("cell, problem", [
    ("garbled_size_1", "unexpected SIZE line 'SIZE  1.440000 BY ;'"),
    ("two_sizes_1", "unexpected SIZE line 'SIZE  2.880000 BY  3.330000 ;'"),
    ("no_size_1", "MACRO no_size_1 has no positive SIZE"),
    ("zero_size_1", "MACRO zero_size_1 has no positive SIZE"),
    ("repeated_pin_1", "unexpected PIN line 'PIN A'"),
    ("no_pin_1", "MACRO no_pin_1 has no PIN"),
    ("cut_1", "MACRO cut_1 has no END before 'MACRO no_pin_1'"),
    ("no_end_1", "MACRO no_end_1 has no END"),
    ("othercell_1", "MACRO othercell_1 not found"),
])
def test_faulty_macro_fails(cell, problem):
    with pytest.raises(ReferenceCellError) as raised:
        hs_reference.macro(cell, CASES / "macros.lef")
    assert str(raised.value).startswith(str(CASES / "macros.lef")) and problem in str(raised.value)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ReferenceCellError, match=re.escape(f"{tmp_path / hs_reference.LEF}: cannot be read")):
        hs_reference.area_um2(CELL, platform=tmp_path)
