VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ec_tap 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
        RECT 0.400 4.310 0.560 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.220 0.560 0.730 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END ec_tap

END LIBRARY
