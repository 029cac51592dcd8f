# =============================================================================
# macros.lef    hs-style macros, each with one fault or none
# =============================================================================
VERSION 5.7 ;

MACRO nocell_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END nocell_1

MACRO garbled_size_1
  CLASS CORE ;
  SIZE  1.440000 BY ;
  PIN A
  END A
END garbled_size_1

MACRO no_size_1
  CLASS CORE ;
  PIN A
  END A
END no_size_1

MACRO zero_size_1
  CLASS CORE ;
  SIZE  0.000000 BY  3.330000 ;
  PIN A
  END A
END zero_size_1

MACRO least_size_1
  CLASS CORE ;
  SIZE  0.005 BY  3.330000 ;
  PIN A
  END A
END least_size_1

MACRO two_sizes_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  SIZE  2.880000 BY  3.330000 ;
  PIN A
  END A
END two_sizes_1

MACRO repeated_pin_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  PIN A
  END A
  PIN A
  END A
END repeated_pin_1

MACRO cut_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  PIN A
  END A

MACRO no_pin_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
END no_pin_1

MACRO no_end_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
  PIN A
  END A
