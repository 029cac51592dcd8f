# =============================================================================
# grid.py    table axes and measurement thresholds
# =============================================================================

# Input slews of every delay, slew and energy table (ns, 20% to 80%).
SLEWS = (0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5)

# Loads of a drive-1 output (pF), the first one the same for every drive.
LEAST_LOAD     = 0.0005
LOADS_PER_UNIT = (0.002, 0.005, 0.012, 0.03, 0.07, 0.15)

# Nominal point of datasheets, Verilog delays and the balance rule.
NOMINAL_SLEW          = 0.1
NOMINAL_LOAD_PER_UNIT = 0.005

# Thresholds as the hs Liberty (share of supply).
DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8

# Transient step (ns), and the edge time of the side inputs (ns).
STEP      = 0.005
SIDE_EDGE = 0.02


class GridError(ValueError):
    pass


def loads(drive):
    """Output loads of a cell of the given drive (pF)."""
    if not isinstance(drive, int) or drive < 1:
        raise GridError(f"drive {drive!r} is not a whole number of at least 1")
    return (LEAST_LOAD,) + tuple(round(load * drive, 6) for load in LOADS_PER_UNIT)


def nominal_load(drive):
    loads(drive)
    return round(NOMINAL_LOAD_PER_UNIT * drive, 6)


def ramp_time(slew):
    """Full 0% to 100% time of a straight ramp whose 20% to 80% time is slew (ns)."""
    return slew / (SLEW_HIGH - SLEW_LOW)

