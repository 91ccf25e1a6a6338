VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tsel_pbuf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tsel_pbuf 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 4.130 2.265 4.155 ;
        RECT 3.865 3.970 4.025 4.550 ;
        RECT 1.775 3.970 3.865 4.130 ;
        RECT 2.055 3.215 2.265 3.970 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 4.290 0.905 4.340 ;
        RECT 1.095 4.500 1.305 4.525 ;
        RECT 0.745 4.340 3.225 4.500 ;
        RECT 1.095 3.215 1.305 4.340 ;
        RECT 0.745 4.500 0.905 4.550 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 2.020 2.850 2.180 ;
        RECT 1.660 1.070 1.760 3.185 ;
        RECT 1.760 1.095 1.785 3.185 ;
        RECT 1.500 2.950 1.660 3.710 ;
        RECT 1.575 1.095 1.600 2.950 ;
        RECT 1.600 1.070 1.660 2.950 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.085 1.600 2.110 1.760 ;
        RECT 2.110 1.575 3.040 1.785 ;
        RECT 3.300 2.870 3.460 3.710 ;
        RECT 3.200 1.575 3.225 1.785 ;
        RECT 3.040 1.070 3.200 2.870 ;
        RECT 3.040 2.870 3.300 3.030 ;
    END
  END YN
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 2.175 1.345 2.675 ;
        RECT 2.420 2.625 2.580 3.110 ;
        RECT 2.345 2.415 2.655 2.625 ;
        RECT 3.445 2.175 3.655 2.675 ;
      LAYER Metal2 ;
        RECT 0.000 2.420 4.800 2.620 ;
    END
  END PHI
  PIN PREF
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 4.045 0.565 4.355 ;
        RECT 0.380 2.950 0.540 4.045 ;
        RECT 4.205 4.045 4.280 4.355 ;
        RECT 4.230 2.950 4.280 4.045 ;
        RECT 4.120 2.950 4.230 3.710 ;
        RECT 4.280 3.500 4.390 4.045 ;
        RECT 4.280 4.045 4.415 4.355 ;
      LAYER Metal2 ;
        RECT 0.000 4.100 4.800 4.300 ;
    END
  END PREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.420 0.220 2.580 1.330 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
END tsel_pbuf

END LIBRARY
