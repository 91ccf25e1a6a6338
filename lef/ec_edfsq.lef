VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_edfsq
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_edfsq 0 0 ;
  SIZE 17.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.150 1.445 1.305 1.920 ;
        RECT 1.150 1.920 1.310 2.180 ;
        RECT 1.095 1.445 1.150 2.155 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.365 1.600 4.455 1.760 ;
        RECT 4.455 1.495 4.665 1.865 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.620 1.590 3.780 1.640 ;
        RECT 3.620 1.800 3.780 1.850 ;
        RECT 3.620 1.640 3.975 1.800 ;
        RECT 3.975 1.495 4.185 1.865 ;
    END
  END DE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.470 3.205 15.705 3.515 ;
        RECT 15.310 0.550 15.470 4.030 ;
    END
  END Q
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.345 1.575 7.895 1.785 ;
        RECT 7.530 1.540 7.790 1.575 ;
        RECT 11.380 1.550 11.405 1.810 ;
        RECT 11.405 1.525 11.615 1.835 ;
        RECT 11.430 1.220 11.590 1.525 ;
        RECT 16.130 1.600 16.455 1.760 ;
        RECT 16.455 1.495 16.665 1.865 ;
      LAYER Metal2 ;
        RECT 7.590 1.580 16.710 1.780 ;
    END
  END SN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.970 4.380 1.130 4.820 ;
        RECT 2.000 3.515 2.160 4.820 ;
        RECT 1.975 3.205 2.185 3.515 ;
        RECT 3.830 4.380 3.990 4.820 ;
        RECT 5.490 4.380 5.650 4.820 ;
        RECT 7.400 4.590 7.560 4.820 ;
        RECT 7.350 4.430 7.610 4.590 ;
        RECT 8.440 4.380 8.600 4.820 ;
        RECT 8.950 4.380 9.110 4.820 ;
        RECT 9.980 4.230 10.140 4.820 ;
        RECT 12.630 4.590 12.790 4.820 ;
        RECT 12.580 4.430 12.840 4.590 ;
        RECT 14.790 3.950 14.950 4.820 ;
        RECT 0.000 4.820 17.280 5.260 ;
        RECT 16.440 4.380 16.600 4.820 ;
      LAYER Metal2 ;
        RECT 1.200 3.260 7.640 3.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.580 0.450 12.840 0.610 ;
        RECT 12.630 0.220 12.790 0.450 ;
        RECT 0.970 0.220 1.130 0.660 ;
        RECT 3.830 0.220 3.990 0.660 ;
        RECT 7.400 0.220 7.560 0.660 ;
        RECT 8.950 0.220 9.110 0.710 ;
        RECT 5.490 0.220 5.650 0.810 ;
        RECT 9.980 0.220 10.140 0.810 ;
        RECT 14.790 0.220 14.950 0.810 ;
        RECT 0.000 -0.220 17.280 0.220 ;
        RECT 2.000 0.220 2.160 1.010 ;
        RECT 0.380 0.220 0.540 1.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.645 2.775 0.855 3.085 ;
        RECT 0.670 2.470 0.830 2.775 ;
        RECT 1.490 0.400 1.650 2.280 ;
        RECT 1.490 2.280 2.180 2.440 ;
        RECT 2.180 2.230 2.340 2.490 ;
        RECT 1.490 3.945 1.650 4.640 ;
        RECT 1.465 3.635 1.675 3.945 ;
        RECT 1.490 2.440 1.650 3.635 ;
        RECT 2.520 3.085 2.680 4.415 ;
        RECT 2.495 2.775 2.705 3.085 ;
        RECT 2.520 0.750 2.680 2.775 ;
        RECT 3.260 0.400 3.420 4.640 ;
        RECT 3.420 2.520 5.530 2.680 ;
        RECT 3.620 2.970 5.045 3.130 ;
        RECT 3.780 3.420 5.530 3.580 ;
        RECT 3.620 3.370 3.780 3.630 ;
        RECT 4.660 0.550 4.820 1.040 ;
        RECT 4.660 1.040 6.000 1.200 ;
        RECT 6.000 0.550 6.160 1.200 ;
        RECT 4.660 4.030 4.820 4.490 ;
        RECT 6.000 3.870 6.160 4.490 ;
        RECT 4.660 3.870 6.000 4.030 ;
        RECT 4.785 2.070 4.865 2.230 ;
        RECT 4.865 1.995 5.020 2.230 ;
        RECT 5.045 1.720 5.180 2.180 ;
        RECT 5.045 2.180 5.175 2.205 ;
        RECT 5.020 1.720 5.045 2.230 ;
        RECT 6.075 2.775 6.285 3.085 ;
        RECT 6.100 2.370 6.260 2.775 ;
        RECT 6.530 1.580 6.690 3.255 ;
        RECT 6.455 3.460 6.945 3.545 ;
        RECT 6.465 3.255 6.945 3.460 ;
        RECT 6.455 3.545 6.765 3.895 ;
        RECT 6.210 1.420 6.690 1.580 ;
        RECT 6.520 0.550 6.680 1.200 ;
        RECT 8.100 1.040 8.260 1.550 ;
        RECT 6.680 1.040 8.100 1.200 ;
        RECT 7.270 2.770 8.100 2.930 ;
        RECT 8.100 2.720 8.260 2.980 ;
        RECT 6.680 4.085 7.430 4.245 ;
        RECT 6.520 4.085 6.680 4.490 ;
        RECT 7.270 2.930 7.430 4.085 ;
        RECT 7.895 3.205 8.105 3.320 ;
        RECT 8.105 3.320 8.600 3.480 ;
        RECT 8.440 2.180 8.600 3.320 ;
        RECT 7.150 2.020 9.340 2.180 ;
        RECT 8.440 0.550 8.600 2.020 ;
        RECT 7.920 3.515 8.080 4.590 ;
        RECT 7.895 3.320 8.105 3.515 ;
        RECT 9.470 0.450 9.630 1.170 ;
        RECT 9.470 1.170 10.155 1.330 ;
        RECT 10.155 1.120 10.315 1.380 ;
        RECT 9.470 3.560 10.155 3.720 ;
        RECT 10.155 3.510 10.315 3.770 ;
        RECT 9.470 3.720 9.630 4.490 ;
        RECT 10.550 2.825 10.860 3.035 ;
        RECT 10.635 2.420 10.795 2.825 ;
        RECT 10.550 3.685 10.860 3.895 ;
        RECT 10.635 3.510 10.795 3.685 ;
        RECT 11.040 2.255 11.200 4.390 ;
        RECT 11.015 1.945 11.225 2.255 ;
        RECT 11.040 0.550 11.200 1.945 ;
        RECT 11.860 1.170 12.020 1.220 ;
        RECT 11.860 1.380 12.020 1.430 ;
        RECT 11.860 1.220 13.705 1.380 ;
        RECT 13.730 1.425 13.890 4.390 ;
        RECT 13.705 1.115 13.915 1.425 ;
        RECT 13.730 0.550 13.890 1.115 ;
        RECT 12.060 0.400 12.220 0.800 ;
        RECT 12.060 0.800 13.140 0.960 ;
        RECT 13.140 0.400 13.300 0.960 ;
        RECT 12.060 4.245 12.220 4.640 ;
        RECT 13.140 4.085 13.300 4.640 ;
        RECT 12.060 4.085 13.140 4.245 ;
        RECT 12.270 3.685 12.580 3.895 ;
        RECT 12.345 2.570 12.505 3.685 ;
        RECT 12.800 3.085 12.960 3.430 ;
        RECT 12.775 2.775 12.985 3.085 ;
        RECT 13.340 2.255 13.500 2.480 ;
        RECT 13.315 1.945 13.525 2.255 ;
        RECT 13.340 1.720 13.500 1.945 ;
        RECT 14.135 2.420 14.295 2.825 ;
        RECT 14.070 2.825 14.380 3.035 ;
        RECT 14.070 3.685 14.380 3.895 ;
        RECT 14.135 3.510 14.295 3.685 ;
        RECT 14.590 3.205 14.800 3.515 ;
        RECT 14.615 2.770 14.775 3.205 ;
        RECT 14.970 1.425 15.130 1.830 ;
        RECT 14.915 1.115 15.125 1.220 ;
        RECT 14.915 1.220 15.130 1.425 ;
        RECT 15.920 2.255 16.080 4.590 ;
        RECT 15.895 1.945 16.105 2.255 ;
      LAYER Metal2 ;
        RECT 0.600 2.830 14.375 3.030 ;
        RECT 1.420 3.690 14.375 3.890 ;
        RECT 4.870 2.000 16.150 2.200 ;
        RECT 7.850 3.260 14.845 3.460 ;
        RECT 13.660 1.170 15.170 1.370 ;
  END
END ec_edfsq

END LIBRARY
