VERSION 5.7 ;
MACRO tapline_sdff_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.720 BY 3.780 ;
  SITE CoreSite ;
END tapline_sdff_1
END LIBRARY
