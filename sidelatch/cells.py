# =============================================================================
# cells.py    library cell list of the signoff configuration
# =============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sidelatch.toml"


class CellsError(Exception):
    pass


def library_cells(config=None):
    """Names in [library] cells of the signoff configuration, in their order."""
    path = Path(config) if config is not None else CONFIG
    if not path.is_file():
        raise CellsError(f"{path}: signoff configuration not found")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellsError(f"{path}: {error}") from None

    library = settings.get("library")
    if not isinstance(library, dict):
        raise CellsError(f"{path}: table [library] is missing")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells:
        raise CellsError(f"{path}: [library] cells is not a list of cell names")
    for name in cells:
        if not isinstance(name, str) or not name or name.split() != [name]:
            raise CellsError(f"{path}: [library] cells holds {name!r}, not a cell name")
    repeated = sorted({name for name in cells if cells.count(name) > 1})
    if repeated:
        raise CellsError(f"{path}: [library] cells names {', '.join(repeated)} twice")
    return list(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.cells",
                                     description="Print the library cells of the signoff configuration.")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration (default: signoff/sidelatch.toml)")
    args = parser.parse_args(argv)
    try:
        cells = library_cells(args.config)
    except CellsError as error:
        print(f"sidelatch.cells: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
