# =============================================================================
# garbled.toml    signoff configuration cut short inside a list
# =============================================================================

[library]
cells  = ["si_clkbuf_4",
