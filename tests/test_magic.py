# =============================================================================
# test_magic.py    GDS and LEF views written by Magic
# =============================================================================

from pathlib import Path

import pytest

from sidelatch import magic
from sidelatch.magic import MagicError

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "layout"
LAYOUT = ROOT / "layout"

HEADER = "VERSION 5.7 ;"


def view_dirs(tmp_path):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    gds_dir.mkdir()
    lef_dir.mkdir()
    return gds_dir, lef_dir


def assert_failed(code, capsys, text, *dirs):
    message = capsys.readouterr().err.strip()
    assert code == 1
    assert message.startswith("error: ") and text in message, message
    for folder in dirs:
        assert list(folder.iterdir()) == []


# -----------------------------------------------------------------------------
# Views of a cell
# -----------------------------------------------------------------------------

def test_views_of_committed_layout(tmp_path):
    gds_dir, lef_dir = view_dirs(tmp_path)
    magic.write_views("si_clkbuf_4", LAYOUT, gds_dir, lef_dir)
    assert [path.name for path in gds_dir.iterdir()] == ["si_clkbuf_4.gds"]
    assert [path.name for path in lef_dir.iterdir()] == ["si_clkbuf_4.lef"]
    assert (lef_dir / "si_clkbuf_4.lef").read_text() == (ROOT / "lef" / "si_clkbuf_4.lef").read_text()


def test_magic_not_on_path_fails(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    gds_dir, lef_dir = view_dirs(tmp_path)
    with pytest.raises(MagicError, match="magic is not on PATH"):
        magic.write_views("si_clkbuf_4", LAYOUT, gds_dir, lef_dir)
    code = magic.main(["si_clkbuf_4", "--layout", str(LAYOUT), "--gds", str(gds_dir), "--lef", str(lef_dir)])
    assert_failed(code, capsys, "magic is not on PATH", gds_dir, lef_dir)


def test_missing_layout_fails(tmp_path, capsys):
    layout_dir = tmp_path / "layout"
    layout_dir.mkdir()
    gds_dir, lef_dir = view_dirs(tmp_path)
    code = magic.main(["si_clkbuf_4", "--layout", str(layout_dir), "--gds", str(gds_dir), "--lef", str(lef_dir)])
    assert_failed(code, capsys, "si_clkbuf_4.mag: layout not found", gds_dir, lef_dir)


def test_wrong_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    gds_dir, lef_dir = view_dirs(tmp_path)
    code = magic.main(["si_clkbuf_4", "--layout", str(LAYOUT), "--gds", str(gds_dir), "--lef", str(lef_dir)])
    assert_failed(code, capsys, "/nonexistent/nokit/sky130A/libs.tech/magic/sky130A.magicrc: "
                  "Magic set-up file of the kit not found", gds_dir, lef_dir)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    gds_dir, lef_dir = view_dirs(tmp_path)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.write_views("si_clkbuf_4", LAYOUT, gds_dir, lef_dir)
    assert list(gds_dir.iterdir()) == list(lef_dir.iterdir()) == []


# Magic reports these on loading, writes the views of an empty or partial
# cell and exits 0, so only its log tells.
GARBLED = {
    "not_magic":    "this is not a Magic layout\n",
    "cut_short":    "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< locali >>\nrect 27 74\n<< end >>\n",
    "no_such_type": "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< nolayer >>\nrect 27 74 61 200\n<< end >>\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_layout_fails(tmp_path, name):
    layout_dir = tmp_path / "layout"
    layout_dir.mkdir()
    (layout_dir / f"{name}.mag").write_text(GARBLED[name])
    gds_dir, lef_dir = view_dirs(tmp_path)
    with pytest.raises(MagicError, match=name):
        magic.write_views(name, layout_dir, gds_dir, lef_dir)
    assert list(gds_dir.iterdir()) == list(lef_dir.iterdir()) == []


# -----------------------------------------------------------------------------
# Library LEF
# -----------------------------------------------------------------------------

def cell_lef(name):
    return (CASES / f"{name}.lef").read_text()


@pytest.mark.parametrize("order", [("cell_a", "cell_b"), ("cell_b", "cell_a")])
def test_library_lef_keeps_each_macro_once_in_order(order):
    text = magic.library_lef([cell_lef(name) for name in order])
    macros = [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")]
    assert macros == [name.replace("cell_", "si_") + "_1" for name in order]
    assert text.count(HEADER) == 1 and text.index(HEADER) < text.index("MACRO ")
    assert text.count("END LIBRARY") == 1 and text.endswith("END LIBRARY\n")
    for macro in macros:
        assert text.count(f"END {macro}\n") == 1


@pytest.mark.parametrize("name", ["no_macro", "no_end", "end_first"])
def test_library_lef_of_garbled_cell_lef_fails(name):
    with pytest.raises(MagicError, match="no MACRO or no END LIBRARY"):
        magic.library_lef([cell_lef("cell_a"), cell_lef(name)])
    with pytest.raises(MagicError, match="no MACRO or no END LIBRARY"):
        magic.library_lef([cell_lef(name), cell_lef("cell_a")])


def test_library_command_joins_cell_lefs(tmp_path):
    out = tmp_path / "sidelatch.lef"
    inputs = [str(CASES / "cell_a.lef"), str(CASES / "cell_b.lef")]
    assert magic.main(["--library", str(out), *inputs]) == 0
    assert out.read_text() == magic.library_lef([cell_lef("cell_a"), cell_lef("cell_b")])


@pytest.mark.parametrize("inputs, text", [
    (["cell_a.lef", "missing.lef"], "missing.lef: cell LEF not found"),
    (["cell_a.lef", "no_end.lef"], "no MACRO or no END LIBRARY"),
    ([], "--library needs the cell LEFs to join"),
], ids=["missing", "garbled", "none"])
def test_library_command_failure_writes_nothing(tmp_path, capsys, inputs, text):
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    code = magic.main(["--library", str(out_dir / "sidelatch.lef"), *(str(CASES / name) for name in inputs)])
    assert_failed(code, capsys, text, out_dir)
