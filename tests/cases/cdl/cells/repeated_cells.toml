# =============================================================================
# repeated_cells.toml    library cell list naming one cell twice
# =============================================================================

[library]
cells  = ["si_clkbuf_4", "si_dlxtp_1", "si_clkbuf_4"]
layout = "layout/{cell}.mag"
