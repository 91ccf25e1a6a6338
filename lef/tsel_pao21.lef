VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tsel_pao21
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tsel_pao21 0 0 ;
  SIZE 10.56 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 1.255 6.585 1.825 ;
        RECT 6.400 1.230 6.560 1.255 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.255 1.785 1.825 ;
        RECT 1.600 1.230 1.760 1.255 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.890 2.120 8.295 2.280 ;
        RECT 8.295 1.535 8.505 2.305 ;
        RECT 8.505 2.120 9.175 2.280 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 2.120 3.495 2.280 ;
        RECT 3.705 2.120 4.015 2.280 ;
        RECT 3.495 1.535 3.705 2.305 ;
    END
  END BN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.860 7.545 1.885 ;
        RECT 7.310 1.700 7.570 1.860 ;
        RECT 7.335 1.445 7.545 1.700 ;
    END
  END C
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.860 2.745 1.885 ;
        RECT 2.510 1.700 2.770 1.860 ;
        RECT 2.535 1.445 2.745 1.700 ;
    END
  END CN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.265 2.020 5.240 2.180 ;
        RECT 5.240 1.280 5.400 2.180 ;
        RECT 5.190 1.120 5.450 1.280 ;
        RECT 5.400 1.575 5.665 1.785 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 1.175 4.240 1.280 ;
        RECT 3.980 1.120 4.240 1.175 ;
        RECT 3.975 1.280 4.185 1.600 ;
        RECT 3.975 1.600 4.885 1.760 ;
        RECT 4.885 1.550 5.045 1.810 ;
        RECT 3.975 1.760 4.185 1.825 ;
    END
  END YN
  PIN PHI
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.675 2.195 0.885 2.675 ;
        RECT 4.600 2.625 4.760 3.110 ;
        RECT 4.525 2.415 4.835 2.625 ;
        RECT 9.465 2.195 9.675 2.675 ;
      LAYER Metal2 ;
        RECT 0.000 2.420 10.560 2.620 ;
    END
  END PHI
  PIN PREF
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 4.045 1.895 4.355 ;
        RECT 1.710 2.950 1.870 4.045 ;
        RECT 8.175 4.045 8.385 4.355 ;
        RECT 8.200 2.950 8.360 4.045 ;
      LAYER Metal2 ;
        RECT 0.000 4.100 10.560 4.300 ;
    END
  END PREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 10.560 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.600 0.220 4.760 1.330 ;
        RECT 0.000 -0.220 10.560 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.330 0.720 4.220 0.880 ;
        RECT 4.220 0.670 4.380 0.930 ;
        RECT 0.330 0.880 0.490 2.950 ;
        RECT 0.540 3.205 0.565 3.515 ;
        RECT 0.380 2.950 0.540 3.710 ;
        RECT 0.330 2.950 0.380 3.660 ;
        RECT 0.865 3.625 1.075 3.935 ;
        RECT 0.890 2.950 1.050 3.625 ;
        RECT 2.195 3.625 2.405 3.935 ;
        RECT 2.220 2.950 2.380 3.625 ;
        RECT 2.730 3.235 2.890 3.260 ;
        RECT 2.705 2.785 2.915 3.235 ;
        RECT 3.525 3.625 3.735 3.935 ;
        RECT 3.550 2.950 3.710 3.625 ;
        RECT 4.060 3.235 4.220 3.260 ;
        RECT 4.035 2.785 4.245 3.235 ;
        RECT 4.980 0.880 5.140 0.930 ;
        RECT 9.600 2.950 10.070 3.210 ;
        RECT 9.650 3.210 9.810 3.625 ;
        RECT 9.625 3.625 9.835 3.935 ;
        RECT 9.860 0.720 10.020 2.950 ;
        RECT 4.980 0.670 5.140 0.880 ;
        RECT 5.140 0.720 9.860 0.880 ;
        RECT 5.140 2.950 5.300 3.870 ;
        RECT 5.140 3.870 7.180 4.030 ;
        RECT 7.180 2.950 7.340 4.030 ;
        RECT 5.650 3.235 5.810 3.260 ;
        RECT 5.625 2.785 5.835 3.235 ;
        RECT 6.135 3.205 6.345 3.515 ;
        RECT 6.160 2.950 6.320 3.205 ;
        RECT 6.670 3.235 6.830 3.260 ;
        RECT 6.645 2.785 6.855 3.235 ;
        RECT 7.690 3.095 7.850 3.710 ;
        RECT 7.665 2.785 7.875 3.095 ;
        RECT 8.710 3.095 8.870 3.710 ;
        RECT 8.685 2.785 8.895 3.095 ;
      LAYER Metal2 ;
        RECT 0.310 3.260 6.390 3.460 ;
        RECT 0.820 3.680 2.450 3.880 ;
        RECT 2.660 2.840 4.290 3.040 ;
        RECT 3.480 3.680 9.880 3.880 ;
        RECT 5.580 2.840 6.900 3.040 ;
        RECT 7.620 2.840 8.940 3.040 ;
  END
END tsel_pao21

END LIBRARY
