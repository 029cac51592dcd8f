# =============================================================================
# garbled.toml    row template cut short inside a table
# =============================================================================

[row]
height     = 3.330
site       = "unit
