# =============================================================================
# empty_block_plan.py    cell plan stand-in with a block of no width
# =============================================================================

PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "ERR", "Q"]


def blocks(width):
    return [("first", 0.0, 2.0, 4), ("second", 2.0, 2.0, 2), ("third", 2.0, width, 6)]


def build(template):
    raise NotImplementedError("the study reads only the blocks of a plan")
