# =============================================================================
# __main__.py    command line of the characteriser
# =============================================================================

import argparse
import sys
import time
from pathlib import Path

from sidelatch import cells, corners
from sidelatch.characterize import cells as descriptions
from sidelatch.characterize import run
from sidelatch.characterize.session import CharacterizationError

PROGRAM = "sidelatch.characterize"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(arguments=None):
    parser = Parser(prog=PROGRAM, description="Characterise library cells at their corners")
    parser.add_argument("--corner", action="append", metavar="NAME", help="corner (default: all corners)")
    parser.add_argument("--cell", action="append", metavar="NAME", help="cell (default: all library cells)")
    parser.add_argument("--netlists", type=Path, default=run.NETLISTS, help="folder of extracted netlists")
    parser.add_argument("--out", type=Path, default=run.OUT, help="folder of results and run folders")
    parser.add_argument("--jobs", type=int, metavar="N", help="parallel sessions (default: usable cores)")
    options = parser.parse_args(arguments)

    started = time.monotonic()
    try:
        names = options.cell or descriptions.timed_cells()
        chosen = options.corner or list(corners.corners())
        written = run.characterize(names, chosen, options.netlists, options.out, options.jobs)
    except (CharacterizationError, cells.CellsError, descriptions.DescriptionError, corners.CornerError) as error:
        print(f"{PROGRAM}: error: {run.message_of(error)}", file=sys.stderr)
        return 1
    print(f"characterize: {len(written)} results written in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
