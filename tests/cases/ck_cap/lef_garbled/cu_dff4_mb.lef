VERSION 5.7 ;
MACRO cu_dff4_mb
  CLASS BLOCK ;
  SIZE 25.440 BY 3.780 ;
END cu_dff4_mb
END LIBRARY
