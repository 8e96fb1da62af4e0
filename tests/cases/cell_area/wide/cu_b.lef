VERSION 5.7 ;
MACRO cu_b
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 13.440 BY 3.780 ;
END cu_b
END LIBRARY
