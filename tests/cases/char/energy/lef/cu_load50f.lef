# ----------------------------------------------------------------------------
# cu_load50f.lef : size of the energy test cell, for its area
# ----------------------------------------------------------------------------

VERSION 5.7 ;
MACRO cu_load50f
  CLASS CORE ;
  SIZE 1.440 BY 3.780 ;
END cu_load50f
END LIBRARY
