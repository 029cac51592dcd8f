# =============================================================================
# string_ports.py    cell plan with ports in one string
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = "A VGND VNB VPB VPWR X"


def build(template):
    return Cell("string_ports", 1, template, PORTS.split())
