# =============================================================================
# search.py    bracketed bisection of pass-fail limits
# =============================================================================

import math
from dataclasses import dataclass

from sidelatch.characterize.session import CharacterizationError

FACTOR     = 4
WIDENINGS  = 6
STEP_LIMIT = 50

# Share of the resolution by which bracket widths and lattice points may differ
# from their exact values, and the digits kept below the resolution, so that the
# same lattice point is the same float from any centre on the lattice.
TOLERANCE = 1e-6
DIGITS    = 9


class SearchError(CharacterizationError):
    pass


def outcome_word(passed):
    return "passes" if passed else "fails"


# -----------------------------------------------------------------------------
# One search
# -----------------------------------------------------------------------------

@dataclass
class Search:
    """Limit between passing and failing values, bracketed from a centre and bisected.

    With confirm, the first bracket is the centre and one resolution short of it, so a
    limit that is still true is settled in two trials.
    """
    name:         str
    centre:       float
    passes_above: bool
    resolution:   float
    half_width:   float
    least:        float = -math.inf
    most:         float = math.inf
    bounded:      bool  = False
    widenings:    int   = WIDENINGS
    confirm:      bool  = False

    def __post_init__(self):
        if not all(isinstance(flag, bool) for flag in (self.passes_above, self.bounded, self.confirm)):
            raise SearchError(f"search {self.name}: passes_above, bounded and confirm must be booleans")
        if not math.isfinite(self.centre):
            raise SearchError(f"search {self.name}: centre {self.centre} is not finite")
        for label, value in (("resolution", self.resolution), ("half_width", self.half_width)):
            if not (math.isfinite(value) and value > 0):
                raise SearchError(f"search {self.name}: {label} {value} is not above zero")
        if math.isnan(self.least) or math.isnan(self.most) or not self.least < self.most:
            raise SearchError(f"search {self.name}: least {self.least:g} is not below most {self.most:g}")
        if not isinstance(self.widenings, int) or self.widenings < 0:
            raise SearchError(f"search {self.name}: widenings {self.widenings!r} is not a count")

        self._digits   = DIGITS - math.floor(math.log10(self.resolution))
        self._margin   = self.resolution * TOLERANCE
        self._history  = []
        start          = min(max(self.centre, self.least), self.most)
        if self.confirm:
            short      = start - self.resolution if self.passes_above else start + self.resolution
            low, high  = min(start, short), max(start, short)
        else:
            low, high  = start - self.half_width, start + self.half_width
        self._low      = (max(self.least, self._round(low)), None)
        self._high     = (min(self.most, self._round(high)), None)
        if not self._low[0] < self._high[0]:
            raise SearchError(f"search {self.name}: first bracket {self._low[0]:g} to {self._high[0]:g} is empty")
        self._role     = "low"
        self._planned  = self._low[0]
        self._given    = None
        self._widened  = 0
        self._result   = None
        self._failure  = None

    @property
    def done(self):
        return self._result is not None

    @property
    def result(self):
        if self._result is None:
            raise SearchError(f"search {self.name} has no result after {self.steps} steps")
        return self._result

    @property
    def history(self):
        return list(self._history)

    @property
    def steps(self):
        return len(self._history)

    def next(self):
        """Value to try next, or None when the search is done."""
        if self._failure is not None:
            raise SearchError(self._failure)
        if self._result is not None:
            return None
        self._given = self._planned
        return self._planned

    def record(self, value, passed):
        """Outcome of the value that next() gave."""
        if self._failure is not None:
            raise SearchError(self._failure)
        if self._result is not None:
            raise SearchError(f"search {self.name}: {value!r} recorded after the result {self._result:g}")
        if self._given is None or value != self._given:
            raise SearchError(f"search {self.name}: {value!r} recorded, next() gave {self._given!r}")
        if not isinstance(passed, bool):
            raise SearchError(f"search {self.name}: outcome {passed!r} of {value:g} is not a boolean")
        self._history.append((value, passed))
        self._given = None

        if self._role == "low":
            self._low = (value, passed)
        elif self._role == "high":
            self._high = (value, passed)
        elif passed == self._high[1]:
            self._high = (value, passed)
        else:
            self._low = (value, passed)

        if self._high[1] is None:
            self._role    = "high"
            self._planned = self._high[0]
            return
        try:
            self._settle()
        except SearchError as error:
            self._failure = str(error)
            raise

    def _round(self, value):
        return round(value, self._digits)

    def _bracket(self):
        (low, low_passed), (high, high_passed) = self._low, self._high
        return (f"{low:g} ({outcome_word(low_passed)}) to "
                f"{high:g} ({outcome_word(high_passed)})")

    def _settle(self):
        (low, low_passed), (high, high_passed) = self._low, self._high

        # bisect a bracket that holds the limit
        if low_passed != high_passed:
            if low_passed == self.passes_above:
                raise SearchError(f"search {self.name}: the outcome is not one crossing, "
                                  f"bracket {self._bracket()}")
            if high - low <= self.resolution + 2 * self._margin:
                self._result  = high if high_passed else low
                self._planned = None
                return
            self._role    = "middle"
            self._planned = self._middle(low, high)
            return

        # Both ends pass or both fail: the limit lies below the low end when
        # passing agrees with passes_above, otherwise above the high end.
        downward = low_passed == self.passes_above
        end      = low if downward else high
        clamp    = self.least if downward else self.most
        if end == clamp:
            if self.bounded and low_passed:
                self._result  = clamp
                self._planned = None
                return
            which = "least" if downward else "most"
            raise SearchError(f"search {self.name} {outcome_word(low_passed)} at its {which} "
                              f"value {clamp:g}, bracket {self._bracket()}")
        if self._widened >= self.widenings:
            raise SearchError(f"search {self.name}: the bracket never holds the limit after "
                              f"{self._widened} widenings, last bracket {self._bracket()}")

        # widen towards the limit
        self._widened += 1
        width = high - low
        if downward:
            self._high    = self._low
            self._low     = (max(self.least, self._round(low - FACTOR * width)), None)
            self._role    = "low"
            self._planned = self._low[0]
        else:
            self._low     = self._high
            self._high    = (min(self.most, self._round(high + FACTOR * width)), None)
            self._role    = "high"
            self._planned = self._high[0]

    def _middle(self, low, high):
        """Lattice point centre + k * resolution nearest the middle, strictly inside."""
        first = math.ceil((low + self._margin - self.centre) / self.resolution)
        last  = math.floor((high - self._margin - self.centre) / self.resolution)
        value = self._round(self.centre + (first + last) // 2 * self.resolution)
        if not low < value < high:
            raise SearchError(f"search {self.name}: no lattice point inside {low:g} to {high:g}")
        return value


# -----------------------------------------------------------------------------
# Searches in lock step
# -----------------------------------------------------------------------------

def drive(searches, step, limit=STEP_LIMIT):
    """Run searches in rounds through step({name: value}) -> {name: passed}."""
    searches = list(searches)
    names = [search.name for search in searches]
    if len(set(names)) != len(names):
        raise SearchError(f"search names repeat: {', '.join(sorted(names))}")

    rounds = 0
    while True:
        asked = {search.name: search.next() for search in searches if not search.done}
        if not asked:
            break
        rounds += 1
        if rounds > limit:
            raise SearchError(f"searches {', '.join(asked)} are unfinished after {limit} rounds")

        outcomes = step(dict(asked))
        if not isinstance(outcomes, dict):
            raise SearchError(f"round {rounds}: step returned {type(outcomes).__name__}, not a dict")
        extra   = sorted(map(str, set(outcomes) - set(asked)))
        missing = sorted(set(asked) - set(outcomes))
        if extra:
            raise SearchError(f"round {rounds}: step returned searches not asked for: {', '.join(extra)}")
        if missing:
            raise SearchError(f"round {rounds}: step left out searches {', '.join(missing)}")
        for search in searches:
            if search.name in asked:
                search.record(asked[search.name], outcomes[search.name])

    return {search.name: search.result for search in searches}
