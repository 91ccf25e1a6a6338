VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ec_sdfrq_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ec_sdfrq_dr 0 0 ;
  SIZE 20.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EcSite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.305 1.550 1.310 1.810 ;
        RECT 1.095 1.445 1.305 1.955 ;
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
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.725 2.220 17.885 2.270 ;
        RECT 17.725 2.430 17.885 2.480 ;
        RECT 18.375 3.185 18.525 3.535 ;
        RECT 18.525 0.550 18.685 4.215 ;
        RECT 17.725 2.270 18.525 2.430 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.385 0.550 17.545 2.770 ;
        RECT 17.385 2.770 18.185 2.930 ;
        RECT 18.185 2.720 18.345 2.980 ;
        RECT 17.545 3.185 17.625 3.535 ;
        RECT 17.385 2.930 17.545 4.215 ;
    END
  END QN
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.120 1.600 8.145 1.760 ;
        RECT 8.145 1.575 10.085 1.785 ;
        RECT 14.360 1.525 14.570 1.835 ;
        RECT 14.390 1.120 14.550 1.525 ;
        RECT 19.245 1.835 19.405 2.280 ;
        RECT 19.220 1.525 19.430 1.835 ;
      LAYER Metal2 ;
        RECT 9.780 1.580 19.475 1.780 ;
    END
  END RN
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.185 2.820 5.530 2.980 ;
        RECT 3.955 2.820 3.975 2.980 ;
        RECT 3.975 1.495 4.185 3.005 ;
    END
  END SE
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.785 2.170 4.935 2.330 ;
        RECT 4.935 1.495 5.145 2.355 ;
    END
  END SI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.970 4.305 1.130 4.820 ;
        RECT 2.000 3.515 2.160 4.820 ;
        RECT 1.975 3.205 2.185 3.515 ;
        RECT 3.830 4.380 3.990 4.820 ;
        RECT 5.490 4.380 5.650 4.820 ;
        RECT 7.400 4.590 7.560 4.820 ;
        RECT 7.350 4.430 7.610 4.590 ;
        RECT 8.940 4.590 9.100 4.820 ;
        RECT 8.890 4.430 9.150 4.590 ;
        RECT 9.970 4.380 10.130 4.820 ;
        RECT 11.000 4.230 11.160 4.820 ;
        RECT 13.200 4.590 13.360 4.820 ;
        RECT 13.150 4.430 13.410 4.590 ;
        RECT 15.810 4.230 15.970 4.820 ;
        RECT 16.865 3.120 17.025 4.820 ;
        RECT 16.705 3.070 16.865 3.330 ;
        RECT 17.955 4.430 18.115 4.820 ;
        RECT 0.000 4.820 20.160 5.260 ;
        RECT 19.070 4.330 19.230 4.820 ;
      LAYER Metal2 ;
        RECT 1.200 3.260 9.375 3.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 13.150 0.450 13.410 0.610 ;
        RECT 13.200 0.220 13.360 0.450 ;
        RECT 0.970 0.220 1.130 0.660 ;
        RECT 3.830 0.220 3.990 0.660 ;
        RECT 7.400 0.220 7.560 0.660 ;
        RECT 17.955 0.220 18.115 0.660 ;
        RECT 9.970 0.220 10.130 0.710 ;
        RECT 5.490 0.220 5.650 0.810 ;
        RECT 8.940 0.220 9.100 0.810 ;
        RECT 11.000 0.220 11.160 0.810 ;
        RECT 15.810 0.220 15.970 0.810 ;
        RECT 16.865 0.220 17.025 0.810 ;
        RECT 19.070 0.220 19.230 0.810 ;
        RECT 0.000 -0.220 20.160 0.220 ;
        RECT 0.410 0.220 0.570 0.960 ;
        RECT 2.000 0.220 2.160 1.010 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.645 2.775 0.855 3.085 ;
        RECT 0.670 2.470 0.830 2.775 ;
        RECT 1.490 0.400 1.650 2.280 ;
        RECT 1.490 2.280 2.180 2.440 ;
        RECT 2.180 2.230 2.340 2.490 ;
        RECT 1.490 3.945 1.650 4.565 ;
        RECT 1.465 3.635 1.675 3.945 ;
        RECT 1.490 2.440 1.650 3.635 ;
        RECT 2.520 3.085 2.680 4.415 ;
        RECT 2.495 2.775 2.705 3.085 ;
        RECT 2.520 0.750 2.680 2.775 ;
        RECT 3.420 1.140 4.210 1.300 ;
        RECT 3.260 0.400 3.420 4.640 ;
        RECT 3.420 3.420 5.530 3.580 ;
        RECT 4.660 0.550 4.820 1.040 ;
        RECT 4.660 1.040 6.000 1.200 ;
        RECT 6.000 0.550 6.160 1.200 ;
        RECT 4.660 4.030 4.820 4.490 ;
        RECT 6.000 3.870 6.160 4.490 ;
        RECT 4.660 3.870 6.000 4.030 ;
        RECT 6.075 2.775 6.285 3.085 ;
        RECT 6.100 2.370 6.260 2.775 ;
        RECT 6.530 1.580 6.690 3.255 ;
        RECT 6.455 3.460 6.945 3.545 ;
        RECT 6.465 3.255 6.945 3.460 ;
        RECT 6.455 3.545 6.765 3.895 ;
        RECT 6.210 1.420 6.690 1.580 ;
        RECT 6.520 0.550 6.680 1.040 ;
        RECT 6.520 1.040 7.910 1.200 ;
        RECT 7.910 0.550 8.070 1.200 ;
        RECT 6.520 4.245 6.680 4.490 ;
        RECT 8.430 4.245 8.590 4.590 ;
        RECT 6.520 4.085 9.120 4.245 ;
        RECT 9.120 3.270 9.280 4.245 ;
        RECT 7.150 2.020 10.360 2.180 ;
        RECT 8.430 0.550 8.590 1.170 ;
        RECT 8.430 1.170 9.120 1.330 ;
        RECT 9.120 1.120 9.280 1.380 ;
        RECT 9.460 0.550 9.620 1.170 ;
        RECT 9.460 1.170 10.150 1.330 ;
        RECT 10.150 1.120 10.310 1.380 ;
        RECT 9.625 3.255 9.935 3.320 ;
        RECT 9.460 3.320 10.150 3.480 ;
        RECT 10.150 3.270 10.310 3.530 ;
        RECT 9.460 3.480 9.620 4.340 ;
        RECT 10.490 0.450 10.650 1.170 ;
        RECT 10.490 1.170 11.175 1.330 ;
        RECT 11.175 1.120 11.335 1.380 ;
        RECT 10.490 3.560 11.175 3.720 ;
        RECT 11.175 3.510 11.335 3.770 ;
        RECT 10.490 3.720 10.650 4.490 ;
        RECT 11.570 2.825 11.880 3.035 ;
        RECT 11.655 2.420 11.815 2.825 ;
        RECT 11.570 3.685 11.880 3.895 ;
        RECT 11.655 3.510 11.815 3.685 ;
        RECT 12.060 1.425 12.220 4.390 ;
        RECT 12.035 1.115 12.245 1.425 ;
        RECT 12.060 0.550 12.220 1.115 ;
        RECT 12.400 2.120 12.560 2.170 ;
        RECT 12.400 2.330 12.560 2.380 ;
        RECT 14.910 1.945 14.935 2.255 ;
        RECT 14.750 0.550 14.910 4.390 ;
        RECT 12.400 2.170 14.725 2.330 ;
        RECT 14.725 1.945 14.750 2.330 ;
        RECT 12.630 0.400 12.790 0.800 ;
        RECT 12.630 0.800 13.710 0.960 ;
        RECT 13.710 0.400 13.870 0.960 ;
        RECT 12.630 4.245 12.790 4.640 ;
        RECT 13.710 4.085 13.870 4.640 ;
        RECT 12.630 4.085 13.710 4.245 ;
        RECT 12.840 3.685 13.150 3.895 ;
        RECT 12.915 2.570 13.075 3.685 ;
        RECT 13.370 3.085 13.530 3.430 ;
        RECT 13.345 2.775 13.555 3.085 ;
        RECT 13.900 1.375 14.060 1.630 ;
        RECT 13.875 1.165 14.185 1.375 ;
        RECT 15.155 2.420 15.315 2.825 ;
        RECT 15.090 2.825 15.400 3.035 ;
        RECT 15.090 3.685 15.400 3.895 ;
        RECT 15.155 3.510 15.315 3.685 ;
        RECT 15.610 3.205 15.820 3.515 ;
        RECT 15.635 2.930 15.795 3.205 ;
        RECT 16.425 1.115 16.635 1.130 ;
        RECT 16.320 1.130 17.045 1.290 ;
        RECT 17.045 1.080 17.205 1.340 ;
        RECT 16.320 1.290 16.635 1.425 ;
        RECT 16.320 1.425 16.480 4.590 ;
        RECT 18.865 1.290 19.025 1.340 ;
        RECT 19.615 2.255 19.775 4.590 ;
        RECT 19.590 1.945 19.800 2.255 ;
        RECT 19.615 1.290 19.775 1.945 ;
        RECT 18.865 1.080 19.025 1.290 ;
        RECT 19.025 1.130 19.775 1.290 ;
      LAYER Metal2 ;
        RECT 0.600 2.830 15.395 3.030 ;
        RECT 1.420 3.690 15.395 3.890 ;
        RECT 9.630 3.260 15.865 3.460 ;
        RECT 10.850 1.170 16.680 1.370 ;
        RECT 14.680 2.000 19.845 2.200 ;
  END
END ec_sdfrq_dr

END LIBRARY
