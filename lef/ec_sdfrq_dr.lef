VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_sdfrq_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_sdfrq_dr 0 0 ;
  SIZE 19.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.825 1.550 0.830 1.810 ;
        RECT 0.615 1.445 0.825 1.955 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.885 1.600 3.975 1.760 ;
        RECT 3.975 1.495 4.185 1.865 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.245 2.220 17.405 2.270 ;
        RECT 17.245 2.430 17.405 2.480 ;
        RECT 17.895 3.185 18.045 3.535 ;
        RECT 18.045 0.550 18.205 4.265 ;
        RECT 17.245 2.270 18.045 2.430 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.905 0.550 17.065 2.770 ;
        RECT 16.905 2.770 17.705 2.930 ;
        RECT 17.705 2.720 17.865 2.980 ;
        RECT 17.065 3.185 17.145 3.535 ;
        RECT 16.905 2.930 17.065 4.265 ;
    END
  END QN
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.640 1.600 7.665 1.760 ;
        RECT 7.665 1.575 9.605 1.785 ;
        RECT 13.880 1.525 14.090 1.835 ;
        RECT 13.910 1.120 14.070 1.525 ;
        RECT 18.765 1.835 18.925 2.280 ;
        RECT 18.740 1.525 18.950 1.835 ;
      LAYER Metal2 ;
        RECT 9.300 1.580 18.995 1.780 ;
    END
  END RN
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.705 2.820 5.050 2.980 ;
        RECT 3.475 2.820 3.495 2.980 ;
        RECT 3.495 1.495 3.705 3.005 ;
    END
  END SE
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.305 2.170 4.455 2.330 ;
        RECT 4.455 1.495 4.665 2.355 ;
    END
  END SI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.490 4.305 0.650 4.820 ;
        RECT 1.520 4.155 1.680 4.820 ;
        RECT 3.350 4.380 3.510 4.820 ;
        RECT 5.010 4.380 5.170 4.820 ;
        RECT 6.920 4.380 7.080 4.820 ;
        RECT 8.460 4.380 8.620 4.820 ;
        RECT 9.490 4.380 9.650 4.820 ;
        RECT 10.520 4.230 10.680 4.820 ;
        RECT 12.720 4.380 12.880 4.820 ;
        RECT 15.330 4.230 15.490 4.820 ;
        RECT 16.385 3.310 16.545 4.820 ;
        RECT 16.225 3.260 16.385 3.520 ;
        RECT 17.475 4.430 17.635 4.820 ;
        RECT 0.000 4.820 19.680 5.260 ;
        RECT 18.590 4.330 18.750 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.490 0.220 0.650 0.660 ;
        RECT 3.350 0.220 3.510 0.660 ;
        RECT 6.920 0.220 7.080 0.660 ;
        RECT 12.720 0.220 12.880 0.660 ;
        RECT 17.475 0.220 17.635 0.660 ;
        RECT 9.490 0.220 9.650 0.710 ;
        RECT 1.520 0.220 1.680 0.760 ;
        RECT 5.010 0.220 5.170 0.810 ;
        RECT 8.460 0.220 8.620 0.810 ;
        RECT 10.520 0.220 10.680 0.810 ;
        RECT 15.330 0.220 15.490 0.810 ;
        RECT 16.385 0.220 16.545 0.810 ;
        RECT 18.590 0.220 18.750 0.810 ;
        RECT 0.000 -0.220 19.680 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.010 0.400 1.170 2.280 ;
        RECT 1.010 2.280 1.700 2.440 ;
        RECT 1.700 2.230 1.860 2.490 ;
        RECT 1.010 3.555 1.170 4.565 ;
        RECT 0.985 3.245 1.195 3.555 ;
        RECT 1.010 2.440 1.170 3.245 ;
        RECT 2.040 3.105 2.200 4.415 ;
        RECT 2.015 2.795 2.225 3.105 ;
        RECT 2.040 0.500 2.200 2.795 ;
        RECT 2.940 1.140 3.730 1.300 ;
        RECT 2.780 0.400 2.940 4.640 ;
        RECT 2.940 3.420 5.050 3.580 ;
        RECT 4.180 0.550 4.340 1.040 ;
        RECT 4.180 1.040 5.520 1.200 ;
        RECT 5.520 0.550 5.680 1.200 ;
        RECT 4.180 4.030 4.340 4.490 ;
        RECT 5.520 3.870 5.680 4.490 ;
        RECT 4.180 3.870 5.520 4.030 ;
        RECT 5.595 2.795 5.805 3.105 ;
        RECT 5.620 2.370 5.780 2.795 ;
        RECT 6.235 3.255 6.465 3.545 ;
        RECT 5.985 3.255 6.025 3.545 ;
        RECT 6.025 3.245 6.235 3.555 ;
        RECT 6.050 1.580 6.210 3.245 ;
        RECT 5.730 1.420 6.210 1.580 ;
        RECT 6.040 0.550 6.200 1.040 ;
        RECT 6.040 1.040 7.430 1.200 ;
        RECT 7.430 0.550 7.590 1.200 ;
        RECT 6.040 4.030 6.200 4.490 ;
        RECT 7.950 4.030 8.110 4.590 ;
        RECT 6.040 3.870 8.640 4.030 ;
        RECT 8.640 3.270 8.800 4.030 ;
        RECT 6.670 2.020 9.145 2.180 ;
        RECT 9.455 2.020 9.880 2.180 ;
        RECT 9.145 1.995 9.455 2.205 ;
        RECT 7.950 0.550 8.110 1.170 ;
        RECT 7.950 1.170 8.640 1.330 ;
        RECT 8.640 1.120 8.800 1.380 ;
        RECT 8.980 0.550 9.140 1.170 ;
        RECT 8.980 1.170 9.670 1.330 ;
        RECT 9.670 1.120 9.830 1.380 ;
        RECT 8.980 3.320 9.670 3.480 ;
        RECT 9.670 3.270 9.830 3.530 ;
        RECT 8.980 3.480 9.140 4.340 ;
        RECT 10.010 0.450 10.170 1.170 ;
        RECT 10.010 1.170 10.695 1.330 ;
        RECT 10.695 1.120 10.855 1.380 ;
        RECT 10.010 3.560 10.695 3.720 ;
        RECT 10.695 3.510 10.855 3.770 ;
        RECT 10.010 3.720 10.170 4.490 ;
        RECT 11.090 2.845 11.400 3.055 ;
        RECT 11.175 2.420 11.335 2.845 ;
        RECT 11.175 3.505 11.335 3.770 ;
        RECT 11.090 3.295 11.400 3.505 ;
        RECT 11.580 1.425 11.740 1.720 ;
        RECT 11.555 1.115 11.765 1.425 ;
        RECT 11.580 0.550 11.740 1.115 ;
        RECT 11.580 1.720 13.420 1.880 ;
        RECT 13.420 1.670 13.580 1.930 ;
        RECT 11.580 1.880 11.740 4.390 ;
        RECT 11.920 2.120 12.080 2.170 ;
        RECT 15.450 1.945 15.660 2.255 ;
        RECT 15.495 0.990 15.655 1.945 ;
        RECT 14.270 0.550 14.430 1.150 ;
        RECT 14.430 0.990 15.495 1.150 ;
        RECT 11.920 2.330 12.080 2.380 ;
        RECT 14.270 1.150 14.430 4.390 ;
        RECT 11.920 2.170 14.270 2.330 ;
        RECT 12.150 0.400 12.310 0.870 ;
        RECT 12.150 0.870 13.230 1.030 ;
        RECT 13.230 0.400 13.390 1.030 ;
        RECT 12.150 4.130 12.310 4.640 ;
        RECT 13.230 3.970 13.390 4.640 ;
        RECT 12.150 3.970 13.230 4.130 ;
        RECT 12.410 3.245 12.620 3.555 ;
        RECT 12.435 2.570 12.595 3.245 ;
        RECT 12.890 3.105 13.050 3.430 ;
        RECT 12.865 2.795 13.075 3.105 ;
        RECT 14.675 2.420 14.835 2.845 ;
        RECT 14.610 2.845 14.920 3.055 ;
        RECT 14.675 3.505 14.835 3.770 ;
        RECT 14.610 3.295 14.920 3.505 ;
        RECT 14.870 1.730 15.030 1.995 ;
        RECT 14.820 1.470 15.315 1.730 ;
        RECT 14.795 1.995 15.105 2.205 ;
        RECT 15.945 1.115 16.155 1.130 ;
        RECT 15.840 1.130 16.565 1.290 ;
        RECT 16.565 1.080 16.725 1.340 ;
        RECT 15.840 1.290 16.155 1.425 ;
        RECT 15.840 1.425 16.000 4.590 ;
        RECT 18.385 1.290 18.545 1.340 ;
        RECT 19.135 2.255 19.295 4.590 ;
        RECT 19.110 1.945 19.320 2.255 ;
        RECT 19.135 1.290 19.295 1.945 ;
        RECT 18.385 1.080 18.545 1.290 ;
        RECT 18.545 1.130 19.295 1.290 ;
      LAYER Metal2 ;
        RECT 0.940 3.300 14.915 3.500 ;
        RECT 1.970 2.850 14.915 3.050 ;
        RECT 9.150 2.000 15.100 2.200 ;
        RECT 11.510 1.170 16.200 1.370 ;
        RECT 15.405 2.000 19.365 2.200 ;
  END
END ec_sdfrq_dr

END LIBRARY
