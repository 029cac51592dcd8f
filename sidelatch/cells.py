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


def check_names(values, what, kind):
    """Refuse anything but a list of distinct one-word names."""
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{what} is not a list of {kind} names")
    for name in values:
        if not isinstance(name, str) or not name or name.split() != [name]:
            raise ValueError(f"{what} holds {name!r}, not a {kind} name")
    repeated = sorted({name for name in values if values.count(name) > 1})
    if repeated:
        raise ValueError(f"{what} names {', '.join(repeated)} twice")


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
    try:
        check_names(cells, f"{path}: [library] cells", "cell")
    except ValueError as error:
        raise CellsError(str(error)) from None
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
