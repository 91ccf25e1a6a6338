VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_buf_4 0 0 ;
  SIZE 3.84 BY 5.04 ;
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
        RECT 1.700 0.400 1.960 1.550 ;
        RECT 1.700 3.490 1.960 4.640 ;
        RECT 1.700 1.550 2.720 1.810 ;
        RECT 1.700 3.230 2.720 3.490 ;
        RECT 2.720 0.400 2.980 4.640 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 3.700 1.400 4.820 ;
        RECT 2.260 3.700 2.420 4.820 ;
        RECT 0.000 4.820 3.840 5.260 ;
        RECT 3.280 3.700 3.440 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 0.220 1.400 1.000 ;
        RECT 2.260 0.220 2.420 1.000 ;
        RECT 3.280 0.220 3.440 1.000 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.890 2.440 2.470 2.600 ;
        RECT 0.730 0.400 0.890 4.640 ;
  END
END ec_buf_4

END LIBRARY
