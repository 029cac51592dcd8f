# =============================================================================
# twice.toml    limits file that lists one corner twice
# =============================================================================

kind = "cells"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.75
temp    = 25
