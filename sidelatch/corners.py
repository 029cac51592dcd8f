# =============================================================================
# corners.py    corner and device table of every simulation
# =============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "sidelatch.limits.toml"
TYPICAL = "tt_025C_1v80"

# Source and drain length of a single finger, as in the ad, as, pd, ps, nrd and
# nrs defaults of the kit's xschem symbols nfet_01v8 and pfet_01v8 (um).
DIFFUSION_LENGTH = 0.29


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temperature: float


def corners(limits=LIMITS):
    """Corners of the specification, in the order of its limits file."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    table = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: corner {entry.get('name', '?')} needs name, process, vdd and temp") from None
        if corner.name in table:
            raise CornerError(f"{path}: corner {corner.name} is listed twice")
        table[corner.name] = corner
    if not table:
        raise CornerError(f"{path}: no [[corner]] is listed")
    return table


def corner(name=TYPICAL, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise CornerError(f"{limits}: no corner {name}")
    return table[name]


def diffusion(width, length=DIFFUSION_LENGTH):
    """Area, perimeter and square parameters of one finger of the given width (um)."""
    return {"ad": length * width, "as": length * width,
            "pd": 2 * (width + length), "ps": 2 * (width + length),
            "nrd": length / width, "nrs": length / width}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.corners",
                                     description="Print the corner names of the limits file.")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help="limits file (default: signoff/sidelatch.limits.toml)")
    args = parser.parse_args(argv)
    try:
        names = list(corners(args.limits))
    except CornerError as error:
        print(f"sidelatch.corners: error: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
