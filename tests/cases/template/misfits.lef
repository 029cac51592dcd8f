# =============================================================================
# misfits.lef    core cells just off the row grid
# =============================================================================

MACRO sky130_fd_sc_hs__tall_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.340000 ;
  SITE unit ;
END sky130_fd_sc_hs__tall_1
MACRO sky130_fd_sc_hs__wide_1
  CLASS CORE ;
  SIZE  1.445000 BY  3.330000 ;
  SITE unit ;
END sky130_fd_sc_hs__wide_1
MACRO sky130_fd_sc_hs__double_1
  CLASS CORE ;
  SIZE  1.440000 BY  6.660000 ;
  SITE unitdbl ;
END sky130_fd_sc_hs__double_1
