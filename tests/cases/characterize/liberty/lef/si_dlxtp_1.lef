# Outline of si_dlxtp_1 as lef/si_dlxtp_1.lef, the pins left out
VERSION 5.7 ;
MACRO si_dlxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SITE unit ;
END si_dlxtp_1
END LIBRARY
