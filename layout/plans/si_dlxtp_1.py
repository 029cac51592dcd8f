# =============================================================================
# si_dlxtp_1.py    cell plan of the drive-1 transmission-gate latch
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]

# -----------------------------------------------------------------------------
# Columns: contacts (x, net[, lowest p contact]) and gates
# (x, n net, p net, n width, p width)
# -----------------------------------------------------------------------------

BUFFER = [(0.26, "gn"), (0.48, "GATE", "GATE", 0.42, 0.84), (0.72, "S"),
          (0.96, "gn", "gn", 0.42, 0.84), (1.18, "gp")]
LATCH = [(1.70, "S", 2.26), (1.94, "D", "D", 0.42, 1.12), (2.18, "db", 2.26),
         (2.59, "gp", "gn", 0.42, 0.72), (2.93, "x"), (3.27, "gn", "gp", 0.42, 0.42),
         (3.61, "fb"), (3.95, "Q", "Q", 0.42, 0.42), (4.17, "S")]
OUTPUT = [(4.69, "S"), (4.93, "x", "x", 0.48, 1.12), (5.15, "Q")]

# T1 sits 0.41 from db, so that its p pad clears the drain of the input
# inverter by the poly contact to p diffusion spacing.
T1, X, T2, FB, I5 = 2.59, 2.93, 3.27, 3.61, 3.95
I4, I4_PAD, Q = 4.93, 4.73, 5.15

# The input pads reach out to a spot where an mcon and its met1 clear the
# met1 jumpers beside them, so that a router can land on GATE and D.
GATE_ACCESS, D_ACCESS = 0.585, 1.80

# -----------------------------------------------------------------------------
# Mid-band levels (li1 and poly contact centres)
# -----------------------------------------------------------------------------

LOW   = 1.08                    # gp bus, GATE, transmission-gate n pads, Q bus
MID   = 1.42                    # D pad, x feed on met1
GPAD  = 1.56                    # gn pad of the GATE buffer
HIGH  = 1.92                    # gn bus and the p pad of T1
CROSS = (1.425, 1.575)          # poly crossing from the n gate of T1 to the p gate of T2


def _items(row, columns):
    supply = "VGND" if row == "n" else "VPWR"
    items = []
    for index, column in enumerate(columns):
        if index % 2 == 0:
            x, net, *limit = column
            net = supply if net == "S" else net
            items.append((x, net, *limit) if row == "p" else (x, net))
        else:
            x, n_net, p_net, n_width, p_width = column
            items.append((x, n_net, n_width) if row == "n" else (x, p_net, p_width))
    return items


def build(template):
    cell = Cell("si_dlxtp_1", 12, template, PORTS)
    for row in ("n", "p"):
        for columns in (BUFFER, LATCH, OUTPUT):
            cell.row(row, _items(row, columns))

    bottom, top = cell.n_gate_bottom(), cell.p_gate_top()

    # GATE buffer: GATE to gn, gn to gp, drains joined on met1
    cell.gate(0.48, bottom, top)
    cell.gate(0.96, bottom, top)
    cell.poly_contact(0.48, LOW)
    cell.rect("li", 0.48, LOW - 0.085, GATE_ACCESS + 0.085, LOW + 0.085)
    cell.pin("GATE", 0.395, LOW - 0.165, 0.565, LOW + 0.165, "input")
    cell.poly_contact(0.96, GPAD, li_along="x")
    cell.jumper(0.26)
    cell.jumper(1.18)
    cell.mcon(0.26, HIGH, m1_along="y")
    cell.li((0.26, HIGH), (T1, HIGH))
    cell.li((0.96, HIGH), (0.96, GPAD))
    cell.mcon(1.18, LOW, m1_along="y")
    cell.li((1.18, LOW), (T1, LOW))

    # input inverter
    cell.gate(1.94, bottom, top)
    cell.poly_contact(1.94, MID, li_along="x")
    cell.rect("li", D_ACCESS - 0.085, MID - 0.085, 1.94, MID + 0.085)
    cell.pin("D", 1.775, MID - 0.085, 2.105, MID + 0.085, "input")
    cell.jumper(2.18)

    # T1 and T2: split gates, gp crosses in poly and gn in li1
    cell.gate(T1, bottom, CROSS[1])
    cell.poly_contact(T1, LOW)
    cell.rect("poly", T1 - 0.135, LOW, T1 + 0.135, CROSS[1])
    cell.gate(T1, HIGH - 0.135, top)
    cell.poly_contact(T1, HIGH, poly_along="x")
    cell.rect("poly", T1 - 0.075, CROSS[0], T2 + 0.075, CROSS[1])
    cell.gate(T2, CROSS[0], top)
    cell.gate(T2, bottom, LOW + 0.135)
    cell.poly_contact(T2, LOW, poly_along="x")
    cell.li((T1, HIGH), (X, HIGH), (X, LOW), (T2, LOW))
    cell.jumper(X)

    # feedback inverter
    cell.li((FB, 0.5), (FB, 2.8))
    cell.gate(I5, bottom, top)
    cell.poly_contact(I5, LOW)
    cell.li((I5, LOW), (Q, LOW))

    # forward inverter, fed from x on met1
    cell.gate(I4, bottom, top)
    cell.poly_contact(I4_PAD, MID, poly_along="x", li_along="x")
    cell.m1((X, MID), (I4_PAD, MID))
    cell.mcon(I4_PAD, MID)
    cell.li((Q, 0.5), (Q, 2.8))
    cell.pin("Q", Q - 0.085, 1.6, Q + 0.085, 1.9, "output")
    return cell
