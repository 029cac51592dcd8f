# =============================================================================
# columns.py    gate and contact columns placed along both rows
# =============================================================================

import math

from sidelatch.layout import rules
from sidelatch.layout.cell import PlanError

SUPPLY = {"n": "VGND", "p": "VPWR"}


def _up(value):
    """Round up to the manufacturing grid."""
    return round(math.ceil(round(value / rules.GRID, 6)) * rules.GRID, 4)


def contact_to_gate(length=rules.GATE_LENGTH):
    return _up(rules.CONTACT / 2 + rules.LICON_TO_GATE + length / 2)


def gate_to_gate(left=rules.GATE_LENGTH, right=rules.GATE_LENGTH):
    return _up(left / 2 + rules.POLY_SPACE + right / 2)


def contact_to_contact():
    """Contacts on two diffusions with the least gap between them."""
    return _up(rules.CONTACT + 2 * rules.DIFF_ENC + rules.DIFF_SPACE)


class Columns:
    """Columns from left to right, each a contact or a gate on both rows.

    A contact names its n and p nets ("S" for the row's supply, None for a
    shared diffusion without contact). A gate names its n and p gate nets and
    widths. gap() ends both diffusions, so the next contact starts new ones.
    Each column lies at the least legal distance from the one before, or at
    space from it where that is given.
    """

    def __init__(self, start):
        self.start = start
        self.entries = []
        self.names = {}
        self._gap = False

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def _place(self, entry, least, space):
        if space is not None and space < least - 1e-9:
            raise PlanError(f"column {entry['name']}: {space} um from the column before is "
                            f"under the least {least} um")
        if entry["name"] in self.names:
            raise PlanError(f"column {entry['name']} is placed twice")
        if not self.entries:
            x = self.start
        else:
            x = round(self.entries[-1]["x"] + (least if space is None else space), 4)
        entry["x"] = x
        self.names[entry["name"]] = entry
        self.entries.append(entry)
        return x

    def contact(self, name, n, p, space=None, n_limit=None, p_limit=None):
        previous = self.entries[-1] if self.entries else None
        if previous is None:
            least = 0
        elif previous["kind"] == "gate":
            if self._gap:
                raise PlanError(f"column {name}: a gap must follow a contact")
            # a shared diffusion with no contact on either row only has to lie between its gates
            least = rules.GRID if n is None and p is None else contact_to_gate(previous["length"])
        elif self._gap:
            least = contact_to_contact()
        else:
            raise PlanError(f"column {name}: two contacts in a row need a gap between them")
        if previous is None and (n is None or p is None):
            raise PlanError(f"column {name}: a row must start on a contact")
        if self._gap and (n is None or p is None):
            raise PlanError(f"column {name}: a diffusion must start on a contact")
        entry = {"kind": "contact", "name": name, "n": n, "p": p,
                 "limit": {"n": n_limit, "p": p_limit}, "start": self._gap or previous is None}
        self._gap = False
        return self._place(entry, least, space)

    def gate(self, name, n, p, wn, wp, length=rules.GATE_LENGTH, space=None):
        if not self.entries:
            raise PlanError(f"column {name}: a row must start on a contact")
        if self._gap:
            raise PlanError(f"column {name}: a gap must be followed by a contact")
        previous = self.entries[-1]
        if previous["kind"] == "gate":
            least = gate_to_gate(previous["length"], length)
        elif previous["n"] is None and previous["p"] is None:
            before = self.entries[-2]
            least = max(rules.GRID, round(before["x"] + gate_to_gate(before["length"], length) - previous["x"], 4))
        else:
            least = contact_to_gate(length)
        entry = {"kind": "gate", "name": name, "n": n, "p": p,
                 "w": {"n": wn, "p": wp}, "length": length}
        x = self._place(entry, least, space)
        if previous["kind"] == "contact" and previous["n"] is None and previous["p"] is None:
            previous["x"] = round(round((self.entries[-3]["x"] + x) / 2 / rules.GRID) * rules.GRID, 4)
        return x

    def gap(self):
        if not self.entries or self.entries[-1]["kind"] != "contact":
            raise PlanError("a gap must follow a contact")
        if self.entries[-1]["n"] is None or self.entries[-1]["p"] is None:
            raise PlanError(f"a gap must follow a contact on both rows, not {self.entries[-1]['name']}")
        self._gap = True

    # -------------------------------------------------------------------------
    # Read-back
    # -------------------------------------------------------------------------

    def x(self, name):
        if name not in self.names:
            raise PlanError(f"no column {name}")
        return self.names[name]["x"]

    @property
    def last(self):
        return self.entries[-1]["x"]

    def chains(self, row):
        """Diffusion chains of one row as items for Cell.row."""
        if row not in SUPPLY:
            raise PlanError(f"row {row!r} is neither n nor p")
        if self._gap or not self.entries or self.entries[-1]["kind"] != "contact":
            raise PlanError("the columns must end on a contact")
        chains = []
        for entry in self.entries:
            if entry["kind"] == "contact":
                net = SUPPLY[row] if entry[row] == "S" else entry[row]
                if entry["start"]:
                    chains.append([])
                limit = entry["limit"][row]
                chains[-1].append((entry["x"], net) if limit is None else (entry["x"], net, limit))
            else:
                item = (entry["x"], entry[row], entry["w"][row])
                if entry["length"] != rules.GATE_LENGTH:
                    item += (entry["length"],)
                chains[-1].append(item)
        return chains

    def gates(self):
        return [entry for entry in self.entries if entry["kind"] == "gate"]
