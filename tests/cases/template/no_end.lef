# =============================================================================
# no_end.lef    first macro without its END line
# =============================================================================

MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  SITE unit ;
MACRO sky130_fd_sc_hs__buf_1
  CLASS CORE ;
  SIZE  1.920000 BY  3.330000 ;
  SITE unit ;
END sky130_fd_sc_hs__buf_1
