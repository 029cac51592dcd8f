# =============================================================================
# repeated_ports.py    cell plan that lists one port twice
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "A"]


def build(template):
    return Cell("repeated_ports", 1, template, PORTS)
