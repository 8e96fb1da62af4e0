VERSION 5.7 ;
MACRO cu_a
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 25.440 BY 3.780 ;
END cu_a
END LIBRARY
