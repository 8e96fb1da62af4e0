VERSION 5.7 ;
MACRO cu_clkdrv_x4
  CLASS BLOCK ;
  SIZE 2.400 BY 3.780 ;
END cu_clkdrv_x4
END LIBRARY
