# =============================================================================
# unknown_cell.toml    library naming a cell with no description
# =============================================================================

[library]
cells = ["si_clkbuf_4", "nokit_cell"]
