# =============================================================================
# si_dlxtp_1.py    cell plan of the drive-1 transmission-gate latch
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]

# -----------------------------------------------------------------------------
# Columns: contacts (x, net) and gates (x, n net, p net, n width, p width)
# -----------------------------------------------------------------------------

BUFFER = [(0.26, "gn"), (0.48, "GATE", "GATE", 0.42, 0.84), (0.72, "S"),
          (0.96, "gn", "gn", 0.42, 0.84), (1.18, "gp")]
LATCH = [(1.70, "S"), (1.94, "D", "D", 0.42, 0.64), (2.18, "db"),
         (2.42, "gp", "gn", 0.42, 0.64), (2.76, "x"), (3.10, "gn", "gp", 0.42, 0.42),
         (3.44, "fb"), (3.78, "Q", "Q", 0.42, 0.42), (4.00, "S")]
OUTPUT = [(4.52, "S"), (4.76, "x", "x", 0.42, 1.12), (4.98, "Q")]

# -----------------------------------------------------------------------------
# Mid-band levels (li1 and poly contact centres)
# -----------------------------------------------------------------------------

LOW   = 1.08                    # gp bus, GATE, transmission-gate n pads, Q bus
MID   = 1.42                    # D pad, x feed on met1
GPAD  = 1.48                    # gn pad of the GATE buffer
HIGH  = 1.94                    # gn bus and the p pad of T1
CROSS = (1.44, 1.59)            # poly crossing from the n gate of T1 to the p gate of T2


def _items(row, columns):
    supply = "VGND" if row == "n" else "VPWR"
    items = []
    for index, column in enumerate(columns):
        if index % 2 == 0:
            x, net = column
            items.append((x, supply if net == "S" else net))
        else:
            x, n_net, p_net, n_width, p_width = column
            items.append((x, n_net, n_width) if row == "n" else (x, p_net, p_width))
    return items


def build(template):
    cell = Cell("si_dlxtp_1", 11, template, PORTS)
    for row in ("n", "p"):
        for columns in (BUFFER, LATCH, OUTPUT):
            cell.row(row, _items(row, columns))

    bottom, top = cell.n_gate_bottom(), cell.p_gate_top()

    # GATE buffer: GATE to gn, gn to gp, drains joined on met1
    cell.gate(0.48, bottom, top)
    cell.gate(0.96, bottom, top)
    cell.poly_contact(0.48, LOW)
    cell.pin("GATE", 0.395, LOW - 0.165, 0.565, LOW + 0.165, "input")
    cell.poly_contact(0.96, GPAD, li_along="x")
    cell.jumper(0.26)
    cell.jumper(1.18)
    cell.mcon(0.26, HIGH, m1_along="y")
    cell.li((0.26, HIGH), (2.42, HIGH))
    cell.li((0.96, HIGH), (0.96, GPAD))
    cell.mcon(1.18, LOW, m1_along="y")
    cell.li((1.18, LOW), (2.42, LOW))

    # input inverter
    cell.gate(1.94, bottom, top)
    cell.poly_contact(1.94, MID, li_along="x")
    cell.pin("D", 1.775, MID - 0.085, 2.105, MID + 0.085, "input")
    cell.jumper(2.18)

    # T1 and T2: split gates, gp crosses in poly and gn in li1
    cell.gate(2.42, bottom, CROSS[1])
    cell.poly_contact(2.42, LOW)
    cell.rect("poly", 2.285, LOW, 2.555, CROSS[1])
    cell.gate(2.42, HIGH - 0.135, top)
    cell.poly_contact(2.42, HIGH, poly_along="x")
    cell.rect("poly", 2.345, CROSS[0], 3.175, CROSS[1])
    cell.gate(3.10, CROSS[0], top)
    cell.gate(3.10, bottom, LOW + 0.135)
    cell.poly_contact(3.10, LOW, poly_along="x")
    cell.li((2.42, HIGH), (2.76, HIGH), (2.76, LOW), (3.10, LOW))
    cell.jumper(2.76)

    # feedback inverter
    cell.li((3.44, 0.5), (3.44, 2.8))
    cell.gate(3.78, bottom, top)
    cell.poly_contact(3.78, LOW)
    cell.li((3.78, LOW), (4.98, LOW))

    # forward inverter, fed from x on met1
    cell.gate(4.76, bottom, top)
    cell.poly_contact(4.56, MID, poly_along="x", li_along="x")
    cell.m1((2.76, MID), (4.56, MID))
    cell.mcon(4.56, MID)
    cell.li((4.98, 0.5), (4.98, 2.8))
    cell.pin("Q", 4.895, 1.6, 5.065, 1.9, "output")
    return cell
