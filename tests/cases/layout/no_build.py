# =============================================================================
# no_build.py    cell plan without a build function
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["VGND", "VNB", "VPB", "VPWR"]


def draw(template):
    return Cell("no_build", 1, template, PORTS)
