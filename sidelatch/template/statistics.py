# =============================================================================
# statistics.py    most common value, range and least of samples
# =============================================================================

from collections import Counter
from dataclasses import dataclass
from decimal import Decimal

from sidelatch.template.kit import REFERENCE_CELL, TemplateError


@dataclass
class End:
    value: Decimal
    cells: list

    @property
    def count(self):
        return len(self.cells)

    @property
    def first(self):
        return self.cells[0]


@dataclass
class Summary:
    value: Decimal
    low: End
    high: End


def end(samples, value):
    return End(value, sorted({cell for sample, cell in samples.values if sample == value}))


def summarise(key, samples):
    counts = Counter(value for value, _ in samples.values)
    most = max(counts.values())
    tied = sorted(value for value, count in counts.items() if count == most)
    if len(tied) == 1:
        value = tied[0]
    else:
        reference = sorted(value for value, cell in samples.values
                           if cell == REFERENCE_CELL and value in tied)
        if not reference:
            shown = ", ".join(f"{tie:.3f}" for tie in tied)
            raise TemplateError(f"{key}: values {shown} are equally common and "
                                f"{REFERENCE_CELL} does not settle the tie")
        value = reference[0]
    return Summary(value, end(samples, min(counts)), end(samples, max(counts)))


def least(samples):
    return end(samples, min(value for value, _ in samples.values))
