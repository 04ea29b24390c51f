VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_sdfrq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_sdfrq_1 0 0 ;
  SIZE 15.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.575 1.605 5.005 1.815 ;
    END
  END D
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.340 1.605 5.770 1.815 ;
    END
  END SI
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.045 1.605 3.475 1.815 ;
    END
  END SE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.125 0.530 1.335 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.565 1.125 7.995 1.335 ;
        RECT 14.450 1.125 14.880 1.335 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.245 1.125 15.675 1.335 ;
        RECT 15.245 2.115 15.675 2.325 ;
        RECT 15.315 0.355 15.605 0.565 ;
        RECT 15.330 0.565 15.590 0.880 ;
        RECT 15.330 2.325 15.590 2.640 ;
        RECT 15.330 2.820 15.590 2.980 ;
        RECT 15.380 0.880 15.540 1.125 ;
        RECT 15.380 2.640 15.540 2.820 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 15.840 3.510 ;
        RECT 0.765 2.820 1.025 2.980 ;
        RECT 0.815 2.980 0.975 3.210 ;
        RECT 2.295 2.820 2.555 2.980 ;
        RECT 2.345 2.980 2.505 3.210 ;
        RECT 4.975 2.820 5.235 2.980 ;
        RECT 5.025 2.980 5.185 3.210 ;
        RECT 8.160 2.820 8.420 2.980 ;
        RECT 8.210 2.980 8.370 3.210 ;
        RECT 11.475 2.820 11.735 2.980 ;
        RECT 11.525 2.980 11.685 3.210 ;
        RECT 13.770 2.820 14.030 2.980 ;
        RECT 13.820 2.980 13.980 3.210 ;
        RECT 14.820 2.820 15.080 2.980 ;
        RECT 14.870 2.980 15.030 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 15.840 0.150 ;
        RECT 0.765 0.380 1.025 0.540 ;
        RECT 0.815 0.150 0.975 0.380 ;
        RECT 1.785 0.380 2.045 0.540 ;
        RECT 1.835 0.150 1.995 0.380 ;
        RECT 3.315 0.380 3.575 0.540 ;
        RECT 3.365 0.150 3.525 0.380 ;
        RECT 7.650 0.380 7.910 0.540 ;
        RECT 7.700 0.150 7.860 0.380 ;
        RECT 11.475 0.380 11.735 0.540 ;
        RECT 11.525 0.150 11.685 0.380 ;
        RECT 14.820 0.380 15.080 0.540 ;
        RECT 14.820 0.720 15.080 0.880 ;
        RECT 14.870 0.150 15.030 0.380 ;
        RECT 14.870 0.540 15.030 0.720 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.380 0.515 0.540 ;
      RECT 0.255 2.480 0.515 2.640 ;
      RECT 0.255 2.820 0.515 2.980 ;
      RECT 0.305 0.540 0.465 0.720 ;
      RECT 0.305 0.720 0.975 0.880 ;
      RECT 0.305 1.630 0.975 1.790 ;
      RECT 0.305 1.790 0.465 2.480 ;
      RECT 0.305 2.640 0.465 2.820 ;
      RECT 0.680 2.115 1.110 2.325 ;
      RECT 0.815 0.880 0.975 1.150 ;
      RECT 0.815 1.150 1.280 1.310 ;
      RECT 0.815 1.310 0.975 1.630 ;
      RECT 0.815 1.790 0.975 2.115 ;
      RECT 1.275 0.380 1.535 0.540 ;
      RECT 1.275 2.480 1.535 2.640 ;
      RECT 1.275 2.820 1.535 2.980 ;
      RECT 1.325 0.540 1.485 0.720 ;
      RECT 1.325 0.720 1.995 0.880 ;
      RECT 1.325 2.140 1.740 2.300 ;
      RECT 1.325 2.300 1.485 2.480 ;
      RECT 1.325 2.640 1.485 2.820 ;
      RECT 1.580 1.630 1.995 1.790 ;
      RECT 1.580 1.790 1.740 2.140 ;
      RECT 1.700 1.125 2.130 1.335 ;
      RECT 1.785 2.820 2.045 2.980 ;
      RECT 1.835 0.880 1.995 1.125 ;
      RECT 1.835 1.335 1.995 1.630 ;
      RECT 1.835 2.480 2.250 2.640 ;
      RECT 1.835 2.640 1.995 2.820 ;
      RECT 2.090 2.140 2.505 2.300 ;
      RECT 2.090 2.300 2.250 2.480 ;
      RECT 2.295 0.380 2.555 0.540 ;
      RECT 2.345 0.540 2.505 1.150 ;
      RECT 2.345 1.150 3.830 1.310 ;
      RECT 2.345 1.310 2.505 2.140 ;
      RECT 2.805 0.380 3.065 0.540 ;
      RECT 2.805 2.480 3.065 2.640 ;
      RECT 2.805 2.820 4.595 2.980 ;
      RECT 2.855 0.540 3.015 0.720 ;
      RECT 2.855 0.720 4.290 0.880 ;
      RECT 2.855 2.640 3.015 2.820 ;
      RECT 3.315 2.480 3.575 2.640 ;
      RECT 3.365 2.140 6.585 2.300 ;
      RECT 3.365 2.300 3.525 2.480 ;
      RECT 3.740 1.605 4.170 1.815 ;
      RECT 3.825 2.480 5.870 2.640 ;
      RECT 3.875 1.815 4.035 2.140 ;
      RECT 4.130 0.880 4.290 1.150 ;
      RECT 4.130 1.150 5.565 1.310 ;
      RECT 4.505 0.355 4.935 0.380 ;
      RECT 4.505 0.380 5.235 0.540 ;
      RECT 4.505 0.540 4.935 0.565 ;
      RECT 5.405 0.720 5.820 0.880 ;
      RECT 5.405 0.880 5.565 1.150 ;
      RECT 5.610 0.380 5.870 0.540 ;
      RECT 5.610 2.820 5.870 2.980 ;
      RECT 5.660 0.540 5.820 0.720 ;
      RECT 5.660 2.640 5.820 2.820 ;
      RECT 5.780 1.125 6.210 1.335 ;
      RECT 6.120 0.380 6.380 0.540 ;
      RECT 6.120 2.820 7.350 2.980 ;
      RECT 6.170 0.540 6.330 0.720 ;
      RECT 6.170 0.720 6.585 0.880 ;
      RECT 6.170 2.300 6.585 2.480 ;
      RECT 6.170 2.480 6.890 2.640 ;
      RECT 6.425 0.880 6.585 2.140 ;
      RECT 6.630 0.380 7.350 0.540 ;
      RECT 6.935 0.540 7.350 0.720 ;
      RECT 6.935 0.720 8.370 0.880 ;
      RECT 6.935 0.880 7.095 2.140 ;
      RECT 6.935 2.140 9.525 2.300 ;
      RECT 7.190 2.300 7.350 2.820 ;
      RECT 7.310 1.605 7.740 1.630 ;
      RECT 7.310 1.630 9.185 1.790 ;
      RECT 7.310 1.790 7.740 1.815 ;
      RECT 7.650 2.820 7.910 2.980 ;
      RECT 7.700 2.480 8.880 2.640 ;
      RECT 7.700 2.640 7.860 2.820 ;
      RECT 8.210 0.380 9.440 0.540 ;
      RECT 8.210 0.540 8.370 0.720 ;
      RECT 8.415 1.150 8.880 1.310 ;
      RECT 8.670 2.820 8.930 2.980 ;
      RECT 8.720 0.720 9.900 0.880 ;
      RECT 8.720 0.880 8.880 1.150 ;
      RECT 8.720 2.640 8.880 2.820 ;
      RECT 9.095 1.125 9.525 1.335 ;
      RECT 9.095 2.115 9.525 2.140 ;
      RECT 9.095 2.300 9.525 2.325 ;
      RECT 9.180 2.820 9.440 2.980 ;
      RECT 9.230 2.325 9.390 2.820 ;
      RECT 9.740 0.880 9.900 1.125 ;
      RECT 9.740 1.125 10.290 1.335 ;
      RECT 9.740 1.335 9.900 2.820 ;
      RECT 9.740 2.820 11.100 2.980 ;
      RECT 10.115 0.355 10.545 0.565 ;
      RECT 10.200 1.630 10.460 1.790 ;
      RECT 10.200 2.480 13.980 2.640 ;
      RECT 10.250 1.790 10.410 2.140 ;
      RECT 10.250 2.140 13.470 2.300 ;
      RECT 10.755 1.125 11.185 1.335 ;
      RECT 10.840 0.380 11.100 0.540 ;
      RECT 10.890 0.540 11.050 1.125 ;
      RECT 11.135 1.605 11.565 1.630 ;
      RECT 11.135 1.630 13.010 1.790 ;
      RECT 11.135 1.790 11.565 1.815 ;
      RECT 11.390 1.125 11.820 1.335 ;
      RECT 11.930 0.355 12.360 0.380 ;
      RECT 11.930 0.380 13.265 0.540 ;
      RECT 11.930 0.540 12.360 0.565 ;
      RECT 12.185 1.125 12.615 1.335 ;
      RECT 13.005 2.820 13.265 2.980 ;
      RECT 13.055 0.540 13.215 1.150 ;
      RECT 13.055 1.150 14.030 1.310 ;
      RECT 13.055 2.640 13.215 2.820 ;
      RECT 13.260 1.630 13.520 1.790 ;
      RECT 13.310 1.790 13.470 2.140 ;
      RECT 13.685 0.355 14.115 0.565 ;
      RECT 13.820 1.630 14.285 1.790 ;
      RECT 13.820 1.790 13.980 2.480 ;
      RECT 14.195 2.115 14.625 2.325 ;
      RECT 14.280 2.820 14.540 2.980 ;
      RECT 14.330 2.325 14.625 2.480 ;
      RECT 14.330 2.480 15.030 2.640 ;
      RECT 14.330 2.640 14.490 2.820 ;
      RECT 14.870 1.630 15.335 1.790 ;
      RECT 14.870 1.790 15.030 2.480 ;
    LAYER Metal2 ;
      RECT 0.750 2.120 7.670 2.320 ;
      RECT 1.260 0.360 4.865 0.560 ;
      RECT 1.260 1.130 1.550 1.330 ;
      RECT 1.260 1.610 4.100 1.810 ;
      RECT 1.305 0.560 1.505 1.130 ;
      RECT 1.305 1.330 1.505 1.610 ;
      RECT 1.770 1.130 7.415 1.330 ;
      RECT 7.125 0.360 9.455 0.560 ;
      RECT 7.170 0.560 7.370 1.130 ;
      RECT 7.380 1.610 7.670 1.810 ;
      RECT 7.425 1.810 7.625 2.120 ;
      RECT 7.635 1.130 8.435 1.330 ;
      RECT 8.145 1.610 8.435 1.810 ;
      RECT 8.145 2.120 8.945 2.320 ;
      RECT 8.190 1.330 8.390 1.610 ;
      RECT 8.190 1.810 8.390 2.120 ;
      RECT 8.655 2.800 15.095 3.000 ;
      RECT 8.700 2.320 8.900 2.800 ;
      RECT 9.165 1.130 9.710 1.330 ;
      RECT 9.165 2.120 12.005 2.320 ;
      RECT 9.210 0.560 9.410 1.130 ;
      RECT 9.420 1.610 11.495 1.810 ;
      RECT 9.465 1.330 9.665 1.610 ;
      RECT 9.930 1.130 11.115 1.330 ;
      RECT 10.185 0.360 12.290 0.560 ;
      RECT 11.460 1.130 12.005 1.330 ;
      RECT 11.715 1.610 12.005 1.810 ;
      RECT 11.760 1.330 11.960 1.610 ;
      RECT 11.760 1.810 11.960 2.120 ;
      RECT 12.255 1.130 13.025 1.330 ;
      RECT 12.735 0.360 14.300 0.560 ;
      RECT 12.780 0.560 12.980 1.130 ;
      RECT 14.010 1.130 14.300 1.330 ;
      RECT 14.010 1.610 14.300 1.810 ;
      RECT 14.010 2.120 14.555 2.320 ;
      RECT 14.055 0.560 14.255 1.130 ;
      RECT 14.055 1.330 14.255 1.610 ;
      RECT 14.055 1.810 14.255 2.120 ;
      RECT 14.520 1.130 14.810 1.330 ;
      RECT 14.520 1.610 15.095 1.810 ;
      RECT 14.565 1.330 14.765 1.610 ;
      RECT 14.805 2.120 15.095 2.320 ;
      RECT 14.850 1.810 15.050 2.120 ;
      RECT 14.850 2.320 15.050 2.800 ;
      RECT 15.315 1.130 15.605 1.330 ;
      RECT 15.315 1.610 15.605 1.810 ;
      RECT 15.315 2.120 15.605 2.320 ;
      RECT 15.360 1.330 15.560 1.610 ;
      RECT 15.360 1.810 15.560 2.120 ;
  END
END snarl_sdfrq_1

END LIBRARY
