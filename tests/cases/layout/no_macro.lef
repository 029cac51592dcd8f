# =============================================================================
# no_macro.lef    cell LEF with a header and no MACRO
# =============================================================================

VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
END LIBRARY
