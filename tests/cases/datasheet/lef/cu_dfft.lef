# ----------------------------------------------------------------------------
# cu_dfft.lef : abstract of the datasheet's test flip-flop
# ----------------------------------------------------------------------------

VERSION 5.7 ;
MACRO cu_dfft
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY 3.780 ;
  PIN LCK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.580 4.000 1.780 ;
    END
  END LCK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.000 0.460 1.200 3.780 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.000 0.460 2.200 3.780 ;
    END
  END D1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.500 0.460 0.700 3.780 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.000 0.460 3.200 3.780 ;
    END
  END Q1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.000 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.000 0.220 ;
    END
  END VSS
END cu_dfft

END LIBRARY
