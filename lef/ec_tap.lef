VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ec_tap 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.640 4.310 0.800 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 0.220 0.800 0.730 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END ec_tap

END LIBRARY
