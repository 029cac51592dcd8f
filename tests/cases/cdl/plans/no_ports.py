# =============================================================================
# no_ports.py    cell plan without a port list
# =============================================================================

from sidelatch.layout.cell import Cell


def build(template):
    return Cell("no_ports", 1, template, ["VGND", "VNB", "VPB", "VPWR"])
