# =============================================================================
# empty_cells.toml    library table with an empty cell list
# =============================================================================

[library]
cells  = []
layout = "layout/{cell}.mag"
