VERSION 5.7 ;
MACRO tapline_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END tapline_inv_1
END LIBRARY
