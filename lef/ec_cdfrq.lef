VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_cdfrq
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_cdfrq 0 0 ;
  SIZE 15.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.420 0.825 1.850 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.295 1.575 7.785 1.785 ;
        RECT 7.600 0.825 7.760 1.575 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.380 0.825 10.540 1.575 ;
        RECT 10.355 1.575 10.945 1.785 ;
    END
  END DN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 3.255 5.445 3.465 ;
        RECT 5.210 0.610 5.370 3.255 ;
        RECT 5.160 0.450 5.420 0.610 ;
        RECT 12.640 1.845 12.800 2.070 ;
        RECT 12.615 1.515 12.825 1.845 ;
        RECT 12.640 0.610 12.800 1.515 ;
        RECT 12.590 0.450 12.850 0.610 ;
        RECT 12.640 2.070 13.550 2.230 ;
        RECT 13.550 2.020 13.710 2.280 ;
        RECT 12.590 4.430 12.850 4.590 ;
        RECT 12.640 3.515 12.800 4.430 ;
        RECT 12.615 3.205 12.825 3.515 ;
        RECT 12.640 2.230 12.800 3.205 ;
      LAYER Metal2 ;
        RECT 5.140 3.260 12.870 3.460 ;
    END
  END Q
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.420 2.265 1.850 ;
    END
  END RN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 4.380 0.545 4.820 ;
        RECT 1.825 4.380 1.985 4.820 ;
        RECT 3.760 4.380 3.920 4.820 ;
        RECT 5.720 4.380 5.880 4.820 ;
        RECT 7.550 4.380 7.710 4.820 ;
        RECT 8.990 4.010 9.150 4.820 ;
        RECT 10.430 4.380 10.590 4.820 ;
        RECT 11.980 4.380 12.140 4.820 ;
        RECT 13.265 4.380 13.425 4.820 ;
        RECT 0.000 4.820 15.840 5.260 ;
        RECT 14.550 4.380 14.710 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 8.490 0.220 8.650 0.400 ;
        RECT 8.990 0.220 9.150 0.400 ;
        RECT 9.490 0.220 9.650 0.400 ;
        RECT 0.385 0.220 0.545 0.660 ;
        RECT 2.935 0.220 3.095 0.660 ;
        RECT 4.015 0.220 4.175 0.660 ;
        RECT 5.720 0.220 5.880 0.660 ;
        RECT 6.895 0.220 7.055 0.660 ;
        RECT 11.980 0.220 12.140 0.660 ;
        RECT 13.265 0.220 13.425 0.660 ;
        RECT 14.550 0.220 14.710 0.660 ;
        RECT 0.000 -0.220 15.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.200 2.370 2.860 2.530 ;
        RECT 0.990 4.430 1.250 4.590 ;
        RECT 1.040 3.085 1.200 4.430 ;
        RECT 1.015 2.775 1.225 3.085 ;
        RECT 1.040 0.610 1.200 2.775 ;
        RECT 0.990 0.450 1.250 0.610 ;
        RECT 1.680 0.610 1.840 2.190 ;
        RECT 1.630 0.450 1.890 0.610 ;
        RECT 3.520 2.030 3.680 2.520 ;
        RECT 1.840 2.030 3.520 2.190 ;
        RECT 3.520 2.520 4.300 2.680 ;
        RECT 4.300 2.470 4.460 2.730 ;
        RECT 2.365 3.770 3.495 3.930 ;
        RECT 3.495 3.635 3.705 3.945 ;
        RECT 3.520 2.680 3.680 3.635 ;
        RECT 2.315 4.430 2.575 4.590 ;
        RECT 2.365 3.930 2.525 4.430 ;
        RECT 2.365 0.610 2.525 0.840 ;
        RECT 2.315 0.450 2.575 0.610 ;
        RECT 2.365 0.840 3.505 1.000 ;
        RECT 3.505 0.610 3.665 1.000 ;
        RECT 3.455 0.450 3.715 0.610 ;
        RECT 3.170 1.180 4.700 1.340 ;
        RECT 4.650 4.430 4.910 4.590 ;
        RECT 4.700 0.610 4.860 4.430 ;
        RECT 4.650 0.450 4.910 0.610 ;
        RECT 5.950 3.635 6.160 3.945 ;
        RECT 5.975 3.230 6.135 3.635 ;
        RECT 7.200 3.280 7.530 3.440 ;
        RECT 6.990 4.430 7.250 4.590 ;
        RECT 7.040 2.320 7.200 4.430 ;
        RECT 6.230 0.610 6.390 2.320 ;
        RECT 6.180 0.450 6.440 0.610 ;
        RECT 6.230 2.320 7.040 2.480 ;
        RECT 6.615 2.705 6.825 3.155 ;
        RECT 8.035 2.775 8.245 2.870 ;
        RECT 8.060 1.930 8.220 2.775 ;
        RECT 8.035 2.870 9.440 3.030 ;
        RECT 9.440 2.820 9.600 3.080 ;
        RECT 8.010 4.430 8.270 4.590 ;
        RECT 8.060 3.085 8.220 4.430 ;
        RECT 8.035 3.030 8.245 3.085 ;
        RECT 8.540 2.420 8.700 2.470 ;
        RECT 8.540 2.630 8.700 2.680 ;
        RECT 9.870 4.430 10.130 4.590 ;
        RECT 9.920 3.945 10.080 4.430 ;
        RECT 9.895 3.635 10.105 3.945 ;
        RECT 9.920 1.930 10.080 3.635 ;
        RECT 8.540 2.470 9.920 2.630 ;
        RECT 8.570 1.080 8.730 2.190 ;
        RECT 9.410 1.080 9.570 2.190 ;
        RECT 11.320 0.610 11.480 1.270 ;
        RECT 11.270 0.450 11.530 0.610 ;
        RECT 11.320 1.270 12.235 1.430 ;
        RECT 12.235 1.220 12.395 1.480 ;
        RECT 11.270 4.430 11.530 4.590 ;
        RECT 11.320 1.430 11.480 4.430 ;
        RECT 11.700 3.635 11.910 3.945 ;
        RECT 11.725 3.230 11.885 3.635 ;
        RECT 12.210 2.515 12.420 3.155 ;
        RECT 12.980 2.470 13.140 2.520 ;
        RECT 12.980 2.680 13.140 2.730 ;
        RECT 12.980 2.520 13.890 2.680 ;
        RECT 13.840 4.430 14.100 4.590 ;
        RECT 13.890 0.610 14.050 4.430 ;
        RECT 13.840 0.450 14.100 0.610 ;
        RECT 14.270 3.635 14.480 3.945 ;
        RECT 14.295 3.230 14.455 3.635 ;
        RECT 14.295 1.220 14.455 1.270 ;
        RECT 14.295 1.430 14.455 1.480 ;
        RECT 14.295 1.270 15.210 1.430 ;
        RECT 15.160 4.430 15.420 4.590 ;
        RECT 15.210 0.610 15.370 4.430 ;
        RECT 15.160 0.450 15.420 0.610 ;
        RECT 14.780 2.515 14.990 3.155 ;
      LAYER Metal2 ;
        RECT 0.970 2.830 6.870 3.030 ;
        RECT 3.450 3.690 6.205 3.890 ;
        RECT 7.990 2.830 15.035 3.030 ;
        RECT 8.040 3.690 14.985 3.890 ;
  END
END ec_cdfrq

END LIBRARY
