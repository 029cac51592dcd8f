# =============================================================================
# no_cells.toml    library table without a cell list
# =============================================================================

[library]
layout    = "layout/{cell}.mag"
schematic = "cdl/{cell}.cdl"
