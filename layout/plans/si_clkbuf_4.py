# =============================================================================
# si_clkbuf_4.py    cell plan of the drive-4 clock buffer
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]

# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------

STAGE1 = [(0.26, "n1"), (0.48, "A"), (0.70, "S")]
STAGE2 = [(1.22, "S"), (1.44, "n1"), (1.68, "X"), (1.92, "n1"), (2.16, "S"),
          (2.40, "n1"), (2.64, "X"), (2.88, "n1"), (3.10, "S")]
STAGE1_W = {"n": 0.44, "p": 1.12}
STAGE2_W = {"n": 0.42, "p": 1.12}

LOW  = 1.065                    # lower li1 level of the mid band
A_PAD = 1.095                   # input pad, clear of the n contacts
BAR  = 1.515                    # poly bar joining the output gates


def _items(row, columns, widths):
    supply = "VGND" if row == "n" else "VPWR"
    items = []
    for index, (x, net) in enumerate(columns):
        if index % 2 == 0:
            items.append((x, supply if net == "S" else net))
        else:
            items.append((x, net, widths[row]))
    return items


def build(template):
    cell = Cell("si_clkbuf_4", 7, template, PORTS)
    for row in ("n", "p"):
        cell.row(row, _items(row, STAGE1, STAGE1_W))
        cell.row(row, _items(row, STAGE2, STAGE2_W))

    # gates
    for x, net in STAGE1[1::2] + STAGE2[1::2]:
        cell.gate(x, cell.n_gate_bottom(), cell.p_gate_top())

    # input A, pad jogged away from the n1 strap and clear of the cell edge
    cell.poly_contact(0.60, A_PAD)
    cell.pin("A", 0.515, A_PAD - 0.165, 0.685, A_PAD + 0.165, "input")

    # n1 strap and the bar over the output gates
    cell.li((0.26, 0.5), (0.26, 2.5))
    cell.rect("poly", 0.945, BAR - 0.075, 2.955, BAR + 0.075)
    cell.rect("poly", 1.08, BAR - 0.165, 1.44, BAR + 0.165)
    cell.poly_contact(1.08, BAR, li_along="x")
    cell.li((0.26, BAR), (1.08, BAR))

    # output X straps joined in the mid band
    for x in (1.68, 2.64):
        cell.li((x, 0.5), (x, 2.5))
    cell.li((1.68, LOW), (2.64, LOW))
    cell.pin("X", 1.595, 0.98, 1.765, 1.15, "output")
    return cell
