# =============================================================================
# no_timed_cell.toml    library whose only cell has no description
# =============================================================================

[library]
cells = ["nokit_cell"]
