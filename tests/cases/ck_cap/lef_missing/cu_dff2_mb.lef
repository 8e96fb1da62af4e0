VERSION 5.7 ;
MACRO cu_dff2_mb
  CLASS BLOCK ;
  SIZE 13.440 BY 3.780 ;
END cu_dff2_mb
END LIBRARY
