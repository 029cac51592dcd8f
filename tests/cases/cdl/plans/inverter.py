# =============================================================================
# inverter.py    cell plan with its ports in Magic order
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def build(template):
    return Cell("inverter", 2, template, PORTS)
