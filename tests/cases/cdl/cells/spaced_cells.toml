# =============================================================================
# spaced_cells.toml    library cell name holding a space
# =============================================================================

[library]
cells  = ["si_clkbuf_4", "si dlxtp_1"]
layout = "layout/{cell}.mag"
