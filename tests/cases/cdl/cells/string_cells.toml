# =============================================================================
# string_cells.toml    library cells in one string
# =============================================================================

[library]
cells  = "si_clkbuf_4 si_dlxtp_1"
layout = "layout/{cell}.mag"
