# =============================================================================
# no_library.toml    signoff configuration without a library table
# =============================================================================

[[corner]]
name = "tt_025C_1v80"
lib  = ["lib/sidelatch__tt_025C_1v80.lib"]
