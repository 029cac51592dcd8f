# =============================================================================
# no_size.lef    row cell without a SIZE statement
# =============================================================================

MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SITE unit ;
END sky130_fd_sc_hs__inv_1
