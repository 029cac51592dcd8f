# =============================================================================
# session.py    one ngspice session of a cell, corner and group
# =============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class Session:
    """Deck of one group and the points that it must print."""
    cell:      str
    corner:    str
    group:     str
    deck:      str
    points:    tuple
    intervals: dict


class CharacterizationError(RuntimeError):
    """A session or table that cannot be trusted, named by cell, arc and point."""
