VERSION 5.7 ;
MACRO tapline_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SITE CoreSite ;
END tapline_tap_1
END LIBRARY
