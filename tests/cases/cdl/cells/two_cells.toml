# =============================================================================
# two_cells.toml    library table with two cells in order
# =============================================================================

[library]
cells  = ["si_dlxtp_1", "si_clkbuf_4"]
layout = "layout/{cell}.mag"
