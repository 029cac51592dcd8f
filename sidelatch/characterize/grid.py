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

# Axes of the setup, hold and width tables, each placed where its curve bends:
# slews of the related pin and of the constrained pin (ns, none for a width) and
# the indices of the table loads taken for the load axis; and the search step (ns).
CONSTRAINT_KINDS = ("setup", "hold")
AXES = {
    "setup": ((0.01, 0.3, 1.5), (0.01, 0.06, 0.15, 0.3, 0.45, 0.6, 0.8, 1.1, 1.5), (0, 4, 5, 6)),
    "hold":  ((0.01, 0.06, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.1, 1.5), (0.01, 0.45, 1.5), (0, 6)),
    "width": ((0.01, 0.2, 0.45, 0.8, 1.5), (), (0, 6)),
}
RESOLUTION = 0.001

# Load rule of an output driven from inside a storage loop: the high width of the
# enable that must still store both values at the typical corner (ns), the
# largest load per unit of drive (pF) and the search step of the load (pF).
RULE_WIDTH         = 0.25
RULE_MOST_PER_UNIT = 0.15
RULE_RESOLUTION    = 0.0001
LOAD_DIGITS        = 7

# Transient step (ns), and the edge time of the side inputs (ns).
STEP      = 0.005
SIDE_EDGE = 0.02


class GridError(ValueError):
    pass


def loads(drive, limit=None):
    """Output loads of a cell of the given drive (pF).

    With a limit, the seven loads run from the least load to the limit in equal ratios.
    """
    if not isinstance(drive, int) or drive < 1:
        raise GridError(f"drive {drive!r} is not a whole number of at least 1")
    if limit is None:
        return (LEAST_LOAD,) + tuple(round(load * drive, 6) for load in LOADS_PER_UNIT)
    most = rule_most(drive)
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not LEAST_LOAD < limit <= most:
        raise GridError(f"load limit {limit!r} pF is not above {LEAST_LOAD:g} pF and at most {most:g} pF")
    count = len(LOADS_PER_UNIT)
    ratio = (limit / LEAST_LOAD) ** (1 / count)
    inner = tuple(round(LEAST_LOAD * ratio ** index, LOAD_DIGITS) for index in range(1, count))
    return (LEAST_LOAD,) + inner + (limit,)


def rule_most(drive):
    """Largest load that the load rule may set (pF)."""
    return round(RULE_MOST_PER_UNIT * drive, 6)


def table_axes(kind, table_loads):
    """Index values of the setup, hold or width tables at the table loads: related slews,
    constrained slews (not for a width) and loads."""
    if kind not in AXES:
        raise GridError(f"no axes of {kind!r} tables")
    if len(table_loads) != len(LOADS_PER_UNIT) + 1:
        raise GridError(f"{len(table_loads)} table loads, not {len(LOADS_PER_UNIT) + 1}")
    related, constrained, indices = AXES[kind]
    loads = tuple(table_loads[index] for index in indices)
    return (related, constrained, loads) if constrained else (related, loads)


def table_shape(kind):
    """Number of points on each axis of the setup, hold or width tables."""
    related, constrained, indices = AXES[kind]
    return tuple(len(axis) for axis in (related, constrained, indices) if axis)


def nominal_load(drive):
    loads(drive)
    return round(NOMINAL_LOAD_PER_UNIT * drive, 6)


def ramp_time(slew):
    """Full 0% to 100% time of a straight ramp whose 20% to 80% time is slew (ns)."""
    return slew / (SLEW_HIGH - SLEW_LOW)

