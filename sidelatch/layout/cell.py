# =============================================================================
# cell.py    cell plan primitives drawn on the hs row template
# =============================================================================

from dataclasses import dataclass, field

from sidelatch.layout import rules
from sidelatch.layout.rules import units

# Diffusion edges of sky130_fd_sc_hs__inv_1, diff 65/20 in
# $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
N_DIFF_BOTTOM   = 0.37      # lower edge of the n diffusion
P_DIFF_TOP      = 2.96      # upper edge of the p diffusion


class PlanError(ValueError):
    """A cell plan that cannot be drawn."""


@dataclass
class Label:
    net: str
    layer: str
    box: tuple
    use: str
    direction: str


@dataclass
class Cell:
    name: str
    sites: int
    template: dict
    ports: list
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    strips: dict = field(default_factory=dict)

    # -------------------------------------------------------------------------
    # Template figures
    # -------------------------------------------------------------------------

    @property
    def width(self):
        return round(self.sites * self.template["row"]["site_width"], 3)

    @property
    def height(self):
        return self.template["row"]["height"]

    @property
    def n_bottom(self):
        """Lower edge of every n diffusion."""
        return N_DIFF_BOTTOM

    @property
    def p_top(self):
        """Upper edge of every p diffusion."""
        return P_DIFF_TOP

    # -------------------------------------------------------------------------
    # Raw shapes
    # -------------------------------------------------------------------------

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise PlanError(f"{self.name}: empty {layer} rectangle {x1} {y1} {x2} {y2}")
        box = (units(round(x1, 4)), units(round(y1, 4)), units(round(x2, 4)), units(round(y2, 4)))
        self.shapes.setdefault(layer, []).append(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def path(self, layer, points, width):
        """Orthogonal wire through points, with square ends half a width past them."""
        half = width / 2
        if len(points) < 2:
            raise PlanError(f"{self.name}: a {layer} path needs two points")
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise PlanError(f"{self.name}: {layer} segment {xa},{ya} to {xb},{yb} is not orthogonal")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    def li(self, *points, width=rules.LI_WIDTH):
        self.path("li", points, width)

    def m1(self, *points, width=rules.M1_WIDTH):
        self.path("met1", points, width)

    # -------------------------------------------------------------------------
    # Contacts
    # -------------------------------------------------------------------------

    def mcon(self, x, y, m1_along="x"):
        """li1 to met1 via, with the met1 end enclosure along one axis."""
        size = rules.CONTACT
        self.centred("mcon", x, y, size, size)
        self.centred("li", x, y, size, size)
        long_side = size + 2 * rules.M1_ENC_END
        short_side = size + 2 * rules.M1_ENC
        if m1_along == "x":
            self.centred("met1", x, y, long_side, short_side)
        else:
            self.centred("met1", x, y, short_side, long_side)

    def poly_contact(self, x, y, poly_along="y", li_along="y"):
        """Poly to li1 contact; the longer poly and li1 ends lie along an axis each."""
        size = rules.CONTACT
        long_poly = size + 2 * rules.POLY_ENC_END
        short_poly = size + 2 * rules.POLY_ENC
        long_li = size + 2 * rules.LI_ENC_END
        self.centred("licon", x, y, size, size)
        if poly_along == "y":
            self.centred("poly", x, y, short_poly, long_poly)
        else:
            self.centred("poly", x, y, long_poly, short_poly)
        if li_along == "y":
            self.centred("li", x, y, size, long_li)
        else:
            self.centred("li", x, y, long_li, size)

    def strip(self, row, x):
        """Lowest and highest edge of the contacts in a diffusion column."""
        return self.strips[(row, round(x, 3))]

    def jumper(self, x):
        """met1 from the upper n contact to the lower p contact of one column."""
        n_low, n_high = self.strip("n", x)
        p_low, p_high = self.strip("p", x)
        y_n = n_high - rules.CONTACT / 2
        y_p = p_low + rules.CONTACT / 2
        self.mcon(x, y_n)
        self.mcon(x, y_p)
        self.m1((x, y_n), (x, y_p))

    # -------------------------------------------------------------------------
    # Transistor rows
    # -------------------------------------------------------------------------

    def row(self, row, items):
        """Diffusion chain along the n or p row.

        items alternate contacts and gates, starting and ending on a contact.
        A contact is (x, net), with net None for a shared diffusion without
        contact, or (x, net, limit) to keep its contacts on the far side of
        y = limit from the mid band; a gate is (x, net, width) or (x, net, width, length)
        for a longer channel. Diffusion reaches past each gate to the far edge of its
        contacts, and past the end contacts by the contact enclosure.
        """
        if row not in ("n", "p"):
            raise PlanError(f"{self.name}: row {row!r} is neither n nor p")
        if len(items) < 3 or len(items) % 2 == 0:
            raise PlanError(f"{self.name}: a row chain alternates contacts and gates, starting and ending on a contact")
        contacts = items[0::2]
        gates = items[1::2]
        for contact in contacts:
            if len(contact) not in (2, 3):
                raise PlanError(f"{self.name}: contact entry {contact!r} is not (x, net) or (x, net, limit)")
        if contacts[0][1] is None or contacts[-1][1] is None:
            raise PlanError(f"{self.name}: a row chain must end on contacts")
        low, high = (rules.NFET_MIN_W, rules.NFET_MAX_W) if row == "n" else (rules.PFET_MIN_W, rules.PFET_MAX_W)
        half_contact = rules.CONTACT / 2

        spans = []
        for index, gate in enumerate(gates):
            if len(gate) not in (3, 4):
                raise PlanError(f"{self.name}: gate entry {gate!r} is not (x, net, width) or (x, net, width, length)")
            x_gate, net, width = gate[:3]
            length = gate[3] if len(gate) == 4 else rules.GATE_LENGTH
            if not (low - 1e-9 <= width <= high + 1e-9):
                raise PlanError(f"{self.name}: {row} finger of {width} um on {net} is outside {low} to {high} um")
            if not (rules.GATE_LENGTH - 1e-9 <= length <= rules.LONG_GATE_MAX + 1e-9):
                raise PlanError(f"{self.name}: gate length of {length} um on {net} is outside "
                                f"{rules.GATE_LENGTH} to {rules.LONG_GATE_MAX} um")
            half_gate = length / 2
            least_gap = half_contact + rules.LICON_TO_GATE + half_gate
            (x_left, left_net), (x_right, right_net) = contacts[index][:2], contacts[index + 1][:2]
            for x_contact, contact_net in ((x_left, left_net), (x_right, right_net)):
                if contact_net is not None and abs(x_gate - x_contact) < least_gap - 1e-9:
                    raise PlanError(f"{self.name}: contact at x = {x_contact} is too close to the gate at x = {x_gate}")
            if not x_left < x_gate < x_right:
                raise PlanError(f"{self.name}: gate at x = {x_gate} is not between its contacts")
            if right_net is None:
                x_next, length_next = gates[index + 1][0], (gates[index + 1][3] if len(gates[index + 1]) == 4
                                                            else rules.GATE_LENGTH)
                if x_next - length_next / 2 - (x_gate + half_gate) < rules.POLY_SPACE - 1e-9:
                    raise PlanError(f"{self.name}: gates at x = {x_gate} and {x_next} on a shared diffusion "
                                    f"are closer than the poly spacing")
            if row == "n":
                y1, y2 = self.n_bottom, self.n_bottom + width
            else:
                y1, y2 = self.p_top - width, self.p_top
            # a shared diffusion without contact runs on to the next gate
            left = x_left if left_net is None else x_left - half_contact - (rules.DIFF_ENC if index == 0 else 0)
            right = x_right if right_net is None else x_right + half_contact + (
                rules.DIFF_ENC if index == len(gates) - 1 else 0)
            # The diffusion ends past a contact at the ends of the chain, and where the next gate
            # beyond the contact is narrower than this one.
            ends = [x_gate - left] if left_net is not None and (
                index == 0 or gates[index - 1][2] < width - 1e-9) else []
            ends += [right - x_gate] if right_net is not None and (
                index == len(gates) - 1 or gates[index + 1][2] < width - 1e-9) else []
            if ends and min(ends) - half_gate < rules.DIFF_PAST_GATE - 1e-9:
                raise PlanError(f"{self.name}: diffusion ends too close to the gate at x = {x_gate}")
            self.rect(row + "diff", left, y1, right, y2)
            spans.append((y1, y2))
            self.devices.append({"row": row, "x": x_gate, "gate": net, "w": width, "l": length,
                                 "source": contacts[index][1], "drain": contacts[index + 1][1]})

        for index, contact in enumerate(contacts):
            x, net = contact[0], contact[1]
            if net is None:
                continue
            neighbours = [spans[i] for i in (index - 1, index) if 0 <= i < len(spans)]
            bottom = max(s[0] for s in neighbours) + rules.DIFF_ENC_END
            top = min(s[1] for s in neighbours) - rules.DIFF_ENC_END
            if len(contact) == 3:
                if row == "p":
                    bottom = max(bottom, contact[2])
                else:
                    top = min(top, contact[2])
            self._diff_contacts(row, net, x, bottom, top)

    def _diff_contacts(self, row, net, x, bottom, top):
        size = rules.CONTACT
        count = int((top - bottom - size) / (size + rules.LICON_SPACE) + 1e-9) + 1
        if top - bottom < size - 1e-9:
            raise PlanError(f"{self.name}: no room for a contact at x = {x} on {net}")
        stack = count * size + (count - 1) * rules.LICON_SPACE
        start = bottom + (top - bottom - stack) / 2
        start = round(round(start / rules.GRID) * rules.GRID, 4)
        for k in range(count):
            y = start + k * (size + rules.LICON_SPACE)
            self.rect("licon", x - size / 2, y, x + size / 2, y + size)
        li_bottom = start - rules.LI_ENC_END
        li_top = start + stack + rules.LI_ENC_END
        rail = self.template["rails"]["li1"]
        if (row, net) == ("n", "VGND"):
            li_bottom = rail["vgnd_centre"]
        elif (row, net) == ("p", "VPWR"):
            li_top = rail["vpwr_centre"]
        self.rect("li", x - size / 2, li_bottom, x + size / 2, li_top)
        self.strips[(row, round(x, 3))] = (start, start + stack)

    def join(self, x):
        """li1 from the n contacts to the p contacts of one column."""
        self.li((x, self.strip("n", x)[0] + rules.CONTACT / 2), (x, self.strip("p", x)[1] - rules.CONTACT / 2))

    def drop(self, x, y_from, track):
        """li1 spine at x from y_from to a met1 track, and the via onto the track."""
        if abs(y_from - track) > 1e-9:
            self.li((x, y_from), (x, track))
        self.mcon(x, track)

    def track(self, y, x1, x2):
        """met1 run along a track between two vias."""
        self.m1((x1, y), (x2, y))

    def crossed_gates(self, x_left, x_right, rising, low, high, cross):
        """Split gates of two columns whose nets cross in poly at y = cross.

        The n stubs take their poly contacts at y = low and the p stubs at
        y = high. rising joins the n stub of the left gate to the p stub of the
        right gate; otherwise the p stub of the left gate falls to the n stub
        of the right gate. Returns the poly contact of the crossing net and
        those of the other net.
        """
        half = rules.GATE_LENGTH / 2
        pad_half = rules.CONTACT / 2 + rules.POLY_ENC_END
        if low + pad_half + rules.POLY_SPACE > cross - half + 1e-9:
            raise PlanError(f"{self.name}: poly crossing at y = {cross} is too near the n contacts at y = {low}")
        if cross + half + rules.POLY_SPACE > high - pad_half + 1e-9:
            raise PlanError(f"{self.name}: poly crossing at y = {cross} is too near the p contacts at y = {high}")
        if x_right - x_left < 2 * (rules.CONTACT / 2 + rules.POLY_ENC) + rules.POLY_SPACE - 1e-9:
            raise PlanError(f"{self.name}: split gates at x = {x_left} and {x_right} are too close to cross")
        bottom, top = self.n_gate_bottom(), self.p_gate_top()
        falling_x, rising_x = (x_right, x_left) if rising else (x_left, x_right)
        self.gate(rising_x, bottom, cross + half)
        self.gate(falling_x, cross - half, top)
        self.rect("poly", x_left - half, cross - half, x_right + half, cross + half)
        self.gate(falling_x, bottom, low + pad_half)
        self.gate(rising_x, high - pad_half, top)
        self.poly_contact(falling_x, high)
        self.poly_contact(rising_x, high)
        self.poly_contact(falling_x, low)
        return (falling_x, high), [(rising_x, high), (falling_x, low)]

    def gate(self, x, y1, y2, length=rules.GATE_LENGTH):
        """Poly gate strip of the given length centred on x."""
        half = length / 2
        self.rect("poly", x - half, y1, x + half, y2)

    def n_gate_bottom(self):
        return self.n_bottom - rules.POLY_ENDCAP

    def p_gate_top(self):
        return self.p_top + rules.POLY_ENDCAP

    # -------------------------------------------------------------------------
    # Labels
    # -------------------------------------------------------------------------

    def pin(self, net, x1, y1, x2, y2, direction):
        self.labels.append(Label(net, "locali", (units(x1), units(y1), units(x2), units(y2)), "signal", direction))

    # -------------------------------------------------------------------------
    # Rails, wells and boundary
    # -------------------------------------------------------------------------

    def finish(self):
        """Add the rails, wells and supply labels that every cell has."""
        template = self.template
        width = self.width
        met1 = template["rails"]["met1"]
        li1 = template["rails"]["li1"]
        for centre in (met1["vgnd_centre"], met1["vpwr_centre"]):
            self.rect("met1", 0, centre - met1["width"] / 2, width, centre + met1["width"] / 2)
        for centre in (li1["vgnd_centre"], li1["vpwr_centre"]):
            self.rect("li", 0, centre - li1["width"] / 2, width, centre + li1["width"] / 2)
            for site in range(self.sites):
                x = template["row"]["site_width"] * (site + 0.5)
                self.centred("mcon", x, centre, rules.CONTACT, rules.CONTACT)
        nwell = template["nwell"]
        self.rect("nwell", -nwell["overhang"], nwell["bottom"], width + nwell["overhang"], nwell["top"])
        self.rect("pwell", 0, 0, width, nwell["bottom"])

        site = template["row"]["site_width"]
        rail_half = met1["width"] / 2
        self.labels.append(Label("VGND", "metal1", (0, units(met1["vgnd_centre"] - rail_half),
                                 units(width), units(met1["vgnd_centre"] + rail_half)), "ground", "bidirectional"))
        self.labels.append(Label("VPWR", "metal1", (0, units(met1["vpwr_centre"] - rail_half),
                                 units(width), units(met1["vpwr_centre"] + rail_half)), "power", "bidirectional"))
        self.labels.append(Label("VPB", "nwell", (0, units(nwell["bottom"]), units(site), units(nwell["top"])),
                                 "power", "bidirectional"))
        self.labels.append(Label("VNB", "pwell", (0, 0, units(site), units(nwell["bottom"])),
                                 "ground", "bidirectional"))
        for net in self.ports:
            if not any(label.net == net for label in self.labels):
                raise PlanError(f"{self.name}: port {net} has no label")
        for label in self.labels:
            if label.net not in self.ports:
                raise PlanError(f"{self.name}: label {label.net} is not a port")
        return self
