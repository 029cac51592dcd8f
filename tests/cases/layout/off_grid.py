# =============================================================================
# off_grid.py    cell plan with a rectangle off the manufacturing grid
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["VGND", "VNB", "VPB", "VPWR"]


def build(template):
    cell = Cell("off_grid", 1, template, PORTS)
    cell.rect("li", 0.156, 1.0, 0.325, 1.5)
    return cell
