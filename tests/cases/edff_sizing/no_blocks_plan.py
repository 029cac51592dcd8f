# =============================================================================
# no_blocks_plan.py    cell plan stand-in without block widths
# =============================================================================

PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]


def build(template):
    raise NotImplementedError("the study reads only the blocks of a plan")
