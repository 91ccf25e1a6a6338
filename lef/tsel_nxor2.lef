VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tsel_nxor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tsel_nxor2 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 3.215 2.745 3.650 ;
        RECT 0.420 3.650 4.990 3.810 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 3.280 1.740 3.440 ;
        RECT 1.740 3.255 2.305 3.465 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 3.280 0.920 3.440 ;
        RECT 0.920 3.255 1.365 3.465 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 3.280 4.440 3.440 ;
        RECT 3.935 3.255 4.415 3.465 ;
    END
  END BN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.920 0.900 3.080 1.130 ;
        RECT 3.295 1.290 3.455 1.340 ;
        RECT 4.880 1.130 5.040 2.370 ;
        RECT 2.920 1.130 4.880 1.290 ;
        RECT 3.295 1.080 3.455 1.130 ;
        RECT 6.385 2.530 6.545 2.580 ;
        RECT 7.115 3.465 7.275 3.830 ;
        RECT 6.815 3.255 7.300 3.465 ;
        RECT 7.115 2.370 7.275 3.255 ;
        RECT 4.880 2.370 7.115 2.530 ;
        RECT 6.385 2.320 6.545 2.370 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.780 0.540 2.830 ;
        RECT 2.020 1.780 2.180 2.830 ;
        RECT 5.415 2.805 5.625 2.830 ;
        RECT 0.380 2.830 6.770 2.990 ;
        RECT 6.770 2.780 6.930 3.040 ;
        RECT 5.415 2.990 5.625 3.505 ;
        RECT 5.915 2.990 6.075 3.830 ;
    END
  END YN
  PIN NREF
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.735 1.435 0.945 ;
        RECT 1.175 0.495 1.385 0.735 ;
        RECT 3.985 0.735 4.295 0.945 ;
        RECT 4.035 0.495 4.245 0.735 ;
        RECT 5.995 0.735 6.305 0.945 ;
        RECT 6.045 0.495 6.255 0.735 ;
      LAYER Metal2 ;
        RECT 0.000 0.740 7.680 0.940 ;
    END
  END NREF
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.365 2.415 2.825 2.625 ;
        RECT 3.525 2.015 3.735 2.205 ;
        RECT 3.475 1.805 3.785 2.015 ;
        RECT 3.525 1.695 3.735 1.805 ;
      LAYER Metal2 ;
        RECT 3.530 1.760 3.730 2.420 ;
        RECT 0.000 2.420 7.680 2.620 ;
    END
  END PHI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 7.680 5.260 ;
        RECT 6.485 3.570 6.645 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.380 0.900 0.540 1.130 ;
        RECT 0.380 1.130 2.020 1.290 ;
        RECT 2.020 0.900 2.180 1.290 ;
        RECT 1.175 2.015 1.385 2.165 ;
        RECT 1.125 1.805 1.435 2.015 ;
        RECT 1.175 1.655 1.385 1.805 ;
        RECT 1.305 3.990 4.440 4.150 ;
        RECT 2.530 1.505 2.690 2.040 ;
        RECT 2.505 1.195 2.715 1.505 ;
        RECT 3.015 2.015 3.225 2.165 ;
        RECT 2.965 1.805 3.275 2.015 ;
        RECT 3.015 1.655 3.225 1.805 ;
        RECT 4.035 2.015 4.245 2.165 ;
        RECT 3.985 1.805 4.295 2.015 ;
        RECT 4.035 1.655 4.245 1.805 ;
        RECT 5.225 1.195 5.435 1.505 ;
        RECT 5.250 0.900 5.410 1.195 ;
        RECT 6.045 2.015 6.255 2.165 ;
        RECT 5.995 1.805 6.305 2.015 ;
        RECT 6.045 1.655 6.255 1.805 ;
      LAYER Metal2 ;
        RECT 1.130 1.810 3.270 2.010 ;
        RECT 2.460 1.250 5.480 1.450 ;
        RECT 3.990 1.810 6.300 2.010 ;
  END
END tsel_nxor2

END LIBRARY
