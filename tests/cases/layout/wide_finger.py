# =============================================================================
# wide_finger.py    cell plan with an n finger past the row limit
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def build(template):
    cell = Cell("wide_finger", 2, template, PORTS)
    cell.row("n", [(0.24, "VGND"), (0.48, "A", 0.75), (0.72, "Y")])
    return cell
