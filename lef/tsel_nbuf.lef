VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tsel_nbuf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tsel_nbuf 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.885 2.265 0.910 ;
        RECT 2.055 1.070 2.265 1.825 ;
        RECT 1.775 0.910 3.865 1.070 ;
        RECT 3.865 0.490 4.025 1.070 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 0.490 0.905 0.540 ;
        RECT 0.745 0.700 0.905 0.750 ;
        RECT 1.095 0.700 1.305 1.825 ;
        RECT 0.745 0.540 3.225 0.700 ;
        RECT 1.095 0.515 1.305 0.540 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.600 2.040 1.660 3.970 ;
        RECT 1.575 2.040 1.600 3.945 ;
        RECT 1.500 1.780 1.660 2.040 ;
        RECT 1.760 1.805 1.785 3.945 ;
        RECT 1.660 1.805 1.760 3.970 ;
        RECT 1.785 2.860 2.850 3.020 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 3.465 3.200 3.970 ;
        RECT 2.085 3.280 2.110 3.440 ;
        RECT 2.110 3.255 3.225 3.465 ;
        RECT 3.040 2.010 3.460 2.170 ;
        RECT 3.040 2.170 3.200 3.255 ;
        RECT 3.300 1.780 3.460 2.010 ;
    END
  END YN
  PIN NREF
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 0.995 0.540 2.040 ;
        RECT 0.355 0.685 0.565 0.995 ;
        RECT 4.280 0.685 4.415 0.995 ;
        RECT 4.280 0.995 4.390 1.990 ;
        RECT 4.120 1.780 4.280 2.040 ;
        RECT 4.230 0.995 4.280 1.780 ;
        RECT 4.205 0.685 4.280 0.995 ;
      LAYER Metal2 ;
        RECT 0.000 0.740 4.800 0.940 ;
    END
  END NREF
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 2.365 1.345 2.865 ;
        RECT 2.345 2.415 2.655 2.625 ;
        RECT 2.420 1.930 2.580 2.415 ;
        RECT 3.445 2.365 3.655 2.865 ;
      LAYER Metal2 ;
        RECT 0.000 2.420 4.800 2.620 ;
    END
  END PHI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
        RECT 2.420 3.710 2.580 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
END tsel_nbuf

END LIBRARY
