# Outline of si_clkbuf_4 as lef/si_clkbuf_4.lef, the pins left out
VERSION 5.7 ;
MACRO si_clkbuf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SITE unit ;
END si_clkbuf_4
END LIBRARY
