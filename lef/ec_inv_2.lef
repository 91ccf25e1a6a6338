VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_inv_2 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 1.590 0.480 1.850 ;
        RECT 0.135 1.495 0.345 1.865 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.400 0.990 1.575 ;
        RECT 0.520 3.920 1.575 4.080 ;
        RECT 1.575 1.785 1.785 4.105 ;
        RECT 0.805 1.575 1.785 1.785 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 4.590 0.320 4.820 ;
        RECT 0.810 4.590 0.970 4.820 ;
        RECT 0.320 3.410 1.360 3.570 ;
        RECT 0.160 3.410 0.320 4.430 ;
        RECT 0.160 4.430 1.360 4.590 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.220 0.480 1.000 ;
        RECT 1.340 0.220 1.500 1.000 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END ec_inv_2

END LIBRARY
