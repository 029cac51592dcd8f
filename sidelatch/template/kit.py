# =============================================================================
# kit.py    kit files, GDS layers and the template error
# =============================================================================

import os
from pathlib import Path

# -----------------------------------------------------------------------------
# Kit files and layers
# -----------------------------------------------------------------------------

TECH_LEF = "lef/sky130_fd_sc_hs.tlef"
CELL_LEF = "lef/sky130_fd_sc_hs_merged.lef"
CELL_GDS = "gds/sky130_fd_sc_hs.gds"

SITE_NAME      = "unit"
REFERENCE_CELL = "sky130_fd_sc_hs__inv_1"

NWELL      = (64, 20)
DIFF       = (65, 20)
POLY       = (66, 20)
LI1        = (67, 20)
MET1       = (68, 20)
AREAID_SC  = (81, 4)
NSDM       = (93, 44)
PSDM       = (94, 20)
PRBOUNDARY = (236, 0)

SUPPLY_USES = {"POWER", "GROUND"}


class TemplateError(Exception):
    pass


# -----------------------------------------------------------------------------
# Platform folder
# -----------------------------------------------------------------------------

def platform_files(platform):
    platform = Path(platform)
    if not platform.is_dir():
        raise TemplateError(f"{platform}: platform folder not found")
    files = [platform / TECH_LEF, platform / CELL_LEF, platform / CELL_GDS]
    for path in files:
        if not path.is_file():
            raise TemplateError(f"{path}: file not found")
    return files


def shown_path(path):
    flow_home = os.environ.get("FLOW_HOME")
    resolved = os.path.realpath(path)
    if flow_home:
        root = os.path.realpath(flow_home)
        if resolved.startswith(root + os.sep):
            return "$FLOW_HOME" + resolved[len(root):]
    return resolved
