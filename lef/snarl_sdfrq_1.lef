VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_sdfrq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_sdfrq_1 0 0 ;
  SIZE 16.800 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.630 4.705 1.790 ;
        RECT 4.415 1.605 4.705 1.630 ;
        RECT 4.415 1.790 4.705 1.815 ;
    END
  END D
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.705 1.605 6.170 1.815 ;
    END
  END SI
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.605 2.305 1.630 ;
        RECT 2.015 1.630 2.650 1.790 ;
        RECT 2.015 1.790 2.305 1.815 ;
    END
  END SE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.125 0.385 1.150 ;
        RECT 0.095 1.150 0.610 1.310 ;
        RECT 0.095 1.310 0.385 1.335 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.26 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.510 1.630 9.620 1.790 ;
        RECT 8.735 1.605 9.620 1.630 ;
        RECT 8.735 1.790 9.620 1.815 ;
        RECT 15.395 1.630 16.280 1.790 ;
        RECT 15.850 1.605 16.280 1.630 ;
        RECT 15.850 1.790 16.280 1.815 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.310 1.125 15.740 1.335 ;
        RECT 15.445 0.720 16.450 0.880 ;
        RECT 15.445 0.880 15.605 1.125 ;
        RECT 15.595 2.115 16.025 2.140 ;
        RECT 15.595 2.140 16.450 2.300 ;
        RECT 15.595 2.300 16.025 2.325 ;
        RECT 15.730 2.325 16.025 2.480 ;
        RECT 15.730 2.480 16.450 2.640 ;
        RECT 16.190 0.380 16.705 0.540 ;
        RECT 16.190 2.820 16.450 2.980 ;
        RECT 16.240 0.540 16.705 0.565 ;
        RECT 16.240 0.565 16.450 0.720 ;
        RECT 16.240 2.300 16.400 2.480 ;
        RECT 16.240 2.640 16.400 2.820 ;
        RECT 16.415 0.355 16.705 0.380 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 16.800 3.510 ;
        RECT 0.860 2.480 1.120 2.640 ;
        RECT 0.860 2.820 1.120 2.980 ;
        RECT 0.910 2.640 1.070 2.820 ;
        RECT 0.910 2.980 1.070 3.210 ;
        RECT 2.390 2.820 2.650 2.980 ;
        RECT 2.440 2.980 2.600 3.210 ;
        RECT 5.070 2.820 5.330 2.980 ;
        RECT 5.120 2.980 5.280 3.210 ;
        RECT 8.510 2.820 8.770 2.980 ;
        RECT 8.560 2.980 8.720 3.210 ;
        RECT 12.335 2.820 12.595 2.980 ;
        RECT 12.385 2.980 12.545 3.210 ;
        RECT 14.630 2.820 14.890 2.980 ;
        RECT 14.680 2.980 14.840 3.210 ;
        RECT 15.680 2.820 15.940 2.980 ;
        RECT 15.730 2.980 15.890 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 16.800 0.150 ;
        RECT 0.860 0.380 1.120 0.540 ;
        RECT 0.910 0.150 1.070 0.380 ;
        RECT 1.880 0.380 2.140 0.540 ;
        RECT 1.930 0.150 2.090 0.380 ;
        RECT 3.410 0.380 3.670 0.540 ;
        RECT 3.460 0.150 3.620 0.380 ;
        RECT 7.745 0.380 8.005 0.540 ;
        RECT 7.795 0.150 7.955 0.380 ;
        RECT 12.335 0.380 12.595 0.540 ;
        RECT 12.385 0.150 12.545 0.380 ;
        RECT 15.680 0.380 15.940 0.540 ;
        RECT 15.730 0.150 15.890 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.380 0.610 0.540 ;
      RECT 0.350 2.480 0.610 2.640 ;
      RECT 0.350 2.820 0.610 2.980 ;
      RECT 0.400 0.540 0.560 0.720 ;
      RECT 0.400 0.720 1.070 0.880 ;
      RECT 0.400 1.630 1.070 1.790 ;
      RECT 0.400 1.790 0.560 2.480 ;
      RECT 0.400 2.640 0.560 2.820 ;
      RECT 0.910 0.880 1.070 1.125 ;
      RECT 0.910 1.125 1.460 1.335 ;
      RECT 0.910 1.335 1.070 1.630 ;
      RECT 1.370 0.380 1.630 0.540 ;
      RECT 1.370 2.480 1.630 2.640 ;
      RECT 1.370 2.820 1.630 2.980 ;
      RECT 1.420 0.540 1.580 0.720 ;
      RECT 1.420 0.720 1.835 0.880 ;
      RECT 1.420 2.140 1.835 2.300 ;
      RECT 1.420 2.300 1.580 2.480 ;
      RECT 1.420 2.640 1.580 2.820 ;
      RECT 1.675 0.880 1.835 1.125 ;
      RECT 1.675 1.125 2.225 1.335 ;
      RECT 1.675 1.335 1.835 2.140 ;
      RECT 1.880 2.820 2.140 2.980 ;
      RECT 1.930 2.480 2.345 2.640 ;
      RECT 1.930 2.640 2.090 2.820 ;
      RECT 2.185 2.140 3.110 2.300 ;
      RECT 2.185 2.300 2.345 2.480 ;
      RECT 2.390 0.380 2.650 0.540 ;
      RECT 2.440 0.540 2.600 1.150 ;
      RECT 2.440 1.150 3.110 1.310 ;
      RECT 2.900 0.380 3.160 0.540 ;
      RECT 2.900 2.480 3.160 2.640 ;
      RECT 2.900 2.820 4.690 2.980 ;
      RECT 2.950 0.540 3.110 0.720 ;
      RECT 2.950 0.720 3.620 0.880 ;
      RECT 2.950 1.310 3.110 1.630 ;
      RECT 2.950 1.630 3.925 1.790 ;
      RECT 2.950 1.790 3.110 2.140 ;
      RECT 2.950 2.640 3.110 2.820 ;
      RECT 3.410 2.480 3.670 2.640 ;
      RECT 3.460 0.880 3.620 1.150 ;
      RECT 3.460 1.150 5.915 1.310 ;
      RECT 3.460 2.140 6.935 2.300 ;
      RECT 3.460 2.300 3.620 2.480 ;
      RECT 3.920 2.480 5.965 2.640 ;
      RECT 4.985 0.355 5.415 0.565 ;
      RECT 4.985 1.605 5.415 1.815 ;
      RECT 5.120 1.815 5.280 2.140 ;
      RECT 5.705 0.380 5.965 0.540 ;
      RECT 5.705 2.820 5.965 2.980 ;
      RECT 5.755 0.540 5.915 1.150 ;
      RECT 5.755 2.640 5.915 2.820 ;
      RECT 6.215 0.380 6.475 0.540 ;
      RECT 6.215 2.480 6.475 2.640 ;
      RECT 6.215 2.820 7.445 2.980 ;
      RECT 6.265 0.540 6.425 0.720 ;
      RECT 6.265 0.720 6.680 0.880 ;
      RECT 6.265 2.640 6.425 2.820 ;
      RECT 6.520 0.880 6.680 2.140 ;
      RECT 6.725 0.380 7.190 0.540 ;
      RECT 6.725 2.480 6.985 2.640 ;
      RECT 6.775 2.300 6.935 2.480 ;
      RECT 6.895 1.125 7.325 1.335 ;
      RECT 7.030 0.540 7.190 0.720 ;
      RECT 7.030 0.720 8.465 0.880 ;
      RECT 7.285 2.480 7.700 2.640 ;
      RECT 7.285 2.640 7.445 2.820 ;
      RECT 7.405 1.605 7.835 1.815 ;
      RECT 7.540 2.140 10.130 2.300 ;
      RECT 7.540 2.300 7.700 2.480 ;
      RECT 7.745 2.820 8.210 2.980 ;
      RECT 8.050 0.880 8.210 2.140 ;
      RECT 8.050 2.480 9.230 2.640 ;
      RECT 8.050 2.640 8.210 2.820 ;
      RECT 8.305 0.380 10.045 0.540 ;
      RECT 8.305 0.540 8.465 0.720 ;
      RECT 8.510 1.150 8.975 1.310 ;
      RECT 8.815 0.720 10.250 0.880 ;
      RECT 8.815 0.880 8.975 1.150 ;
      RECT 9.070 2.640 9.230 2.820 ;
      RECT 9.070 2.820 9.535 2.980 ;
      RECT 9.190 1.125 9.620 1.150 ;
      RECT 9.190 1.150 9.790 1.310 ;
      RECT 9.190 1.310 9.620 1.335 ;
      RECT 9.580 2.300 10.130 2.325 ;
      RECT 9.580 2.325 9.995 2.640 ;
      RECT 9.700 2.115 10.130 2.140 ;
      RECT 9.785 2.820 10.045 2.980 ;
      RECT 9.835 2.640 9.995 2.820 ;
      RECT 10.090 0.880 10.250 1.125 ;
      RECT 10.090 1.125 10.640 1.310 ;
      RECT 10.210 1.310 10.640 1.335 ;
      RECT 10.345 1.335 10.505 2.820 ;
      RECT 10.345 2.820 11.830 2.980 ;
      RECT 10.805 0.380 11.065 0.540 ;
      RECT 10.805 2.480 11.065 2.640 ;
      RECT 10.855 0.540 11.015 2.140 ;
      RECT 10.855 2.140 12.290 2.300 ;
      RECT 10.855 2.300 11.015 2.480 ;
      RECT 11.230 1.605 11.660 1.815 ;
      RECT 11.485 0.355 11.915 0.565 ;
      RECT 11.570 1.150 12.290 1.310 ;
      RECT 11.570 2.480 11.830 2.640 ;
      RECT 11.620 2.640 11.780 2.820 ;
      RECT 12.080 1.630 12.680 1.790 ;
      RECT 12.130 0.720 13.085 0.880 ;
      RECT 12.130 0.880 12.290 1.150 ;
      RECT 12.130 2.300 12.290 2.480 ;
      RECT 12.130 2.480 13.340 2.640 ;
      RECT 12.250 1.605 12.680 1.630 ;
      RECT 12.250 1.790 12.680 1.815 ;
      RECT 12.505 1.125 12.935 1.150 ;
      RECT 12.505 1.150 14.125 1.310 ;
      RECT 12.505 1.310 12.935 1.335 ;
      RECT 12.875 1.630 13.135 1.790 ;
      RECT 12.925 0.380 13.475 0.565 ;
      RECT 12.925 0.565 13.085 0.720 ;
      RECT 12.925 1.790 13.085 2.140 ;
      RECT 12.925 2.140 13.955 2.300 ;
      RECT 13.045 0.355 13.475 0.380 ;
      RECT 13.180 2.640 13.340 2.820 ;
      RECT 13.180 2.820 14.330 2.980 ;
      RECT 13.525 1.605 13.955 1.815 ;
      RECT 13.525 2.115 13.955 2.140 ;
      RECT 13.525 2.300 13.955 2.325 ;
      RECT 13.780 0.355 14.210 0.565 ;
      RECT 14.170 2.140 14.585 2.300 ;
      RECT 14.170 2.300 14.330 2.820 ;
      RECT 14.290 1.605 14.720 1.815 ;
      RECT 14.425 1.815 14.585 2.140 ;
      RECT 14.630 0.380 15.230 0.540 ;
      RECT 14.800 0.355 15.230 0.380 ;
      RECT 14.800 0.540 15.230 0.565 ;
      RECT 14.800 2.115 15.230 2.325 ;
      RECT 14.935 0.565 15.095 2.115 ;
      RECT 14.935 2.325 15.230 2.480 ;
      RECT 14.935 2.480 15.350 2.640 ;
      RECT 15.140 2.820 15.400 2.980 ;
      RECT 15.190 2.640 15.350 2.820 ;
      RECT 16.105 1.125 16.535 1.335 ;
    LAYER Metal2 ;
      RECT 1.100 1.130 1.645 1.330 ;
      RECT 1.355 0.360 3.685 0.560 ;
      RECT 1.400 0.560 1.600 1.130 ;
      RECT 1.865 1.130 3.175 1.330 ;
      RECT 2.885 1.610 3.175 1.810 ;
      RECT 2.885 2.120 3.175 2.320 ;
      RECT 2.885 2.800 7.765 3.000 ;
      RECT 2.930 1.330 3.130 1.610 ;
      RECT 2.930 1.810 3.130 2.120 ;
      RECT 2.930 2.320 3.130 2.800 ;
      RECT 3.395 1.130 4.195 1.330 ;
      RECT 3.440 0.560 3.640 1.130 ;
      RECT 3.905 1.610 4.195 1.810 ;
      RECT 3.905 2.120 6.745 2.320 ;
      RECT 3.950 1.330 4.150 1.610 ;
      RECT 3.950 1.810 4.150 2.120 ;
      RECT 5.055 0.360 5.345 0.560 ;
      RECT 5.055 1.130 5.345 1.330 ;
      RECT 5.055 1.610 5.345 1.810 ;
      RECT 5.100 0.560 5.300 1.130 ;
      RECT 5.100 1.330 5.300 1.610 ;
      RECT 6.455 1.610 7.000 1.810 ;
      RECT 6.500 1.810 6.700 2.120 ;
      RECT 6.710 1.130 7.765 1.330 ;
      RECT 6.755 1.330 6.955 1.610 ;
      RECT 7.475 0.360 10.060 0.560 ;
      RECT 7.475 1.610 7.765 1.810 ;
      RECT 7.475 2.120 8.275 2.320 ;
      RECT 7.520 0.560 7.720 1.130 ;
      RECT 7.520 1.810 7.720 2.120 ;
      RECT 7.520 2.320 7.720 2.800 ;
      RECT 7.985 1.130 9.550 1.330 ;
      RECT 7.985 1.610 8.275 1.810 ;
      RECT 8.030 1.330 8.230 1.610 ;
      RECT 8.030 1.810 8.230 2.120 ;
      RECT 9.260 1.610 9.550 1.810 ;
      RECT 9.260 2.120 9.550 2.320 ;
      RECT 9.260 2.800 16.465 3.000 ;
      RECT 9.305 1.810 9.505 2.120 ;
      RECT 9.305 2.320 9.505 2.800 ;
      RECT 9.770 1.130 10.060 1.330 ;
      RECT 9.770 1.610 11.845 1.810 ;
      RECT 9.770 2.120 12.610 2.320 ;
      RECT 9.815 0.560 10.015 1.130 ;
      RECT 9.815 1.330 10.015 1.610 ;
      RECT 10.280 1.130 11.080 1.330 ;
      RECT 10.790 0.360 11.845 0.560 ;
      RECT 10.835 0.560 11.035 1.130 ;
      RECT 11.555 1.130 12.865 1.330 ;
      RECT 11.600 1.330 11.800 1.610 ;
      RECT 12.320 1.610 12.610 1.810 ;
      RECT 12.365 1.810 12.565 2.120 ;
      RECT 13.115 0.360 13.405 0.560 ;
      RECT 13.115 1.130 13.405 1.330 ;
      RECT 13.115 1.610 13.885 1.810 ;
      RECT 13.160 0.560 13.360 1.130 ;
      RECT 13.160 1.330 13.360 1.610 ;
      RECT 13.595 2.120 15.160 2.320 ;
      RECT 13.850 0.360 14.395 0.560 ;
      RECT 14.105 1.130 14.395 1.330 ;
      RECT 14.105 1.610 14.650 1.810 ;
      RECT 14.150 0.560 14.350 1.130 ;
      RECT 14.150 1.330 14.350 1.610 ;
      RECT 14.870 0.360 16.210 0.560 ;
      RECT 15.380 1.130 15.670 1.330 ;
      RECT 15.380 1.610 15.670 1.810 ;
      RECT 15.380 2.120 15.955 2.320 ;
      RECT 15.425 1.330 15.625 1.610 ;
      RECT 15.425 1.810 15.625 2.120 ;
      RECT 15.920 1.130 16.465 1.330 ;
      RECT 15.920 1.610 16.465 1.810 ;
      RECT 15.965 0.560 16.165 1.130 ;
      RECT 16.175 2.120 16.465 2.320 ;
      RECT 16.220 1.810 16.420 2.120 ;
      RECT 16.220 2.320 16.420 2.800 ;
  END
END snarl_sdfrq_1

END LIBRARY
