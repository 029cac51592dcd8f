# =============================================================================
# no_row.lef    block macro only, no row cell
# =============================================================================

MACRO sky130_fd_sc_hs__block_1
  CLASS BLOCK ;
  SIZE  1.440000 BY  3.330000 ;
END sky130_fd_sc_hs__block_1
