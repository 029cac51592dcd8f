# =============================================================================
# misnamed.py    cell plan that draws a cell of another name
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["VGND", "VNB", "VPB", "VPWR"]


def build(template):
    return Cell("si_other_1", 1, template, PORTS)
