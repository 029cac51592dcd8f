VERSION 5.7 ;
MACRO si_edff_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.120 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
END si_edff_1
END LIBRARY
