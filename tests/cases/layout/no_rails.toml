# =============================================================================
# no_rails.toml    row template without its rail tables
# =============================================================================

[row]
height     = 3.330
site       = "unit"
site_width = 0.480
