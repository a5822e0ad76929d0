VERSION 5.7 ;
MACRO tapline_rx_1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 7.560 ;
  SITE CoreSite ;
END tapline_rx_1
END LIBRARY
