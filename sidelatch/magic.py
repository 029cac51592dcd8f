# =============================================================================
# magic.py    GDS and LEF views written by Magic from the .mag
# =============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"

SCRIPT = """\
load {cell}
select top cell
gds write {gds}
lef write {lef}
puts "SIDELATCH_DONE {cell}"
quit -noprompt
"""


# Magic reports a damaged .mag in its log and still exits 0.
READ_ERRORS = ("format error", "Unrecognized layer", "couldn't be read", "Creating new cell")


class MagicError(RuntimeError):
    """Magic could not write a view."""


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / MAGIC_RC
    if not rc.is_file():
        raise MagicError(f"{rc}: Magic set-up file of the kit not found")
    return rc


def write_views(cell, layout_dir, gds_dir, lef_dir):
    """Write build GDS and LEF of one cell, through a scratch folder."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    mag = Path(layout_dir) / f"{cell}.mag"
    if not mag.is_file():
        raise MagicError(f"{mag}: layout not found")
    rc = magic_rc()
    with tempfile.TemporaryDirectory(prefix=f"magic_{cell}_") as scratch:
        shutil.copy(mag, scratch)
        gds = Path(scratch) / f"{cell}.gds"
        lef = Path(scratch) / f"{cell}.lef"
        script = Path(scratch) / "views.tcl"
        script.write_text(SCRIPT.format(cell=cell, gds=gds, lef=lef))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
            cwd=scratch, capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        if result.returncode != 0 or f"SIDELATCH_DONE {cell}" not in log:
            raise MagicError(f"{cell}: Magic failed (exit {result.returncode})\n{log[-2000:]}")
        for complaint in READ_ERRORS:
            if complaint in log:
                raise MagicError(f"{cell}: Magic could not read {mag}: {complaint}")
        for path in (gds, lef):
            if not path.is_file() or path.stat().st_size == 0:
                raise MagicError(f"{cell}: Magic wrote no {path.suffix} file")
        Path(gds_dir).mkdir(parents=True, exist_ok=True)
        Path(lef_dir).mkdir(parents=True, exist_ok=True)
        shutil.copy(gds, Path(gds_dir) / gds.name)
        shutil.copy(lef, Path(lef_dir) / lef.name)


def library_lef(cell_lefs):
    """One LEF holding the macros of every cell, in the given order."""
    header, macros = None, []
    for text in cell_lefs:
        start = text.find("MACRO ")
        end = text.rfind("END LIBRARY")
        if start < 0 or end < start:
            raise MagicError("a cell LEF has no MACRO or no END LIBRARY after it")
        header = header or text[:start]
        macros.append(text[start:end])
    return header + "".join(macros) + "END LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.magic")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--layout", default="layout")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--library", nargs="+", metavar=("OUT", "CELL_LEF"),
                        help="join cell LEFs into one library LEF")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            write_views(cell, args.layout, args.gds, args.lef)
        if args.library:
            out, inputs = args.library[0], args.library[1:]
            if not inputs:
                raise MagicError("--library needs the cell LEFs to join")
            texts = []
            for path in inputs:
                if not Path(path).is_file():
                    raise MagicError(f"{path}: cell LEF not found")
                texts.append(Path(path).read_text())
            Path(out).write_text(library_lef(texts))
    except (MagicError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
