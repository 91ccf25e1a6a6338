VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_tiehl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_tiehl 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.070 1.055 1.535 ;
        RECT 0.830 1.535 1.335 1.825 ;
        RECT 0.895 1.825 1.055 3.215 ;
        RECT 0.830 3.215 1.335 3.505 ;
        RECT 0.895 3.505 1.055 4.550 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.105 3.215 0.610 3.505 ;
        RECT 0.385 1.825 0.545 3.215 ;
        RECT 0.105 1.535 0.610 1.825 ;
        RECT 0.385 0.400 0.545 1.535 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.385 4.290 0.545 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.220 1.055 0.660 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END ec_tiehl

END LIBRARY
