# =============================================================================
# garbled.lef    row cell with a garbled rail rectangle
# =============================================================================

MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  SITE unit ;
  PIN VGND
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 1.44O000 0.245000 ;
    END
  END VGND
END sky130_fd_sc_hs__inv_1
