VERSION 5.7 ;
MACRO cu_a
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 25.440 BY ;
END cu_a
END LIBRARY
