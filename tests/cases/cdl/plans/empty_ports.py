# =============================================================================
# empty_ports.py    cell plan with an empty port list
# =============================================================================

from sidelatch.layout.cell import Cell

PORTS = []


def build(template):
    return Cell("empty_ports", 1, template, PORTS)
