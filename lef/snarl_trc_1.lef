VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_trc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_trc_1 0 0 ;
  SIZE 5.280 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN X0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 1.125 1.955 1.310 ;
        RECT 1.475 1.310 1.765 1.335 ;
        RECT 1.795 0.720 3.740 0.880 ;
        RECT 1.795 0.880 1.955 1.125 ;
        RECT 3.530 1.150 3.790 1.310 ;
        RECT 3.580 0.880 3.740 1.150 ;
    END
  END X0
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.605 1.325 1.815 ;
        RECT 3.190 1.605 3.620 1.630 ;
        RECT 3.190 1.630 4.300 1.790 ;
        RECT 3.190 1.790 3.620 1.815 ;
    END
  END X1
  PIN Y0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.170 1.125 2.600 1.335 ;
        RECT 4.210 1.125 4.640 1.150 ;
        RECT 4.210 1.150 4.810 1.310 ;
        RECT 4.210 1.310 4.640 1.335 ;
    END
  END Y0
  PIN Y1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.125 1.070 1.335 ;
        RECT 2.425 1.605 2.855 1.815 ;
    END
  END Y1
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 1.605 0.560 1.630 ;
        RECT 0.130 1.630 0.680 1.815 ;
        RECT 0.520 1.815 0.680 2.140 ;
        RECT 0.520 2.140 0.985 2.300 ;
        RECT 0.895 0.355 1.325 0.380 ;
        RECT 0.895 0.380 1.495 0.565 ;
        RECT 1.220 0.565 1.495 0.695 ;
        RECT 1.220 0.695 1.510 0.905 ;
    END
  END Z0
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.785 0.380 4.385 0.540 ;
        RECT 3.955 0.355 4.385 0.380 ;
        RECT 3.955 0.540 4.385 0.565 ;
        RECT 4.295 2.140 4.760 2.300 ;
        RECT 4.295 2.480 4.760 2.640 ;
        RECT 4.345 2.300 4.760 2.480 ;
        RECT 4.600 1.630 5.150 1.815 ;
        RECT 4.600 1.815 4.760 2.140 ;
        RECT 4.720 1.605 5.150 1.630 ;
    END
  END Z1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 5.280 3.510 ;
        RECT 1.745 2.820 2.005 2.980 ;
        RECT 1.795 2.980 1.955 3.210 ;
        RECT 3.275 2.820 3.535 2.980 ;
        RECT 3.325 2.980 3.485 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 5.280 0.150 ;
        RECT 0.215 0.380 0.475 0.540 ;
        RECT 0.215 0.720 0.475 0.880 ;
        RECT 0.265 0.150 0.425 0.380 ;
        RECT 0.265 0.540 0.425 0.720 ;
        RECT 2.510 0.380 2.770 0.540 ;
        RECT 2.560 0.150 2.720 0.380 ;
        RECT 4.805 0.380 5.065 0.540 ;
        RECT 4.805 0.720 5.065 0.880 ;
        RECT 4.855 0.150 5.015 0.380 ;
        RECT 4.855 0.540 5.015 0.720 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 2.480 2.515 2.640 ;
      RECT 0.215 2.820 0.475 2.980 ;
      RECT 0.265 2.640 0.425 2.820 ;
      RECT 1.235 2.140 1.495 2.300 ;
      RECT 1.235 2.820 1.495 2.980 ;
      RECT 1.285 2.300 1.445 2.480 ;
      RECT 1.285 2.640 1.445 2.820 ;
      RECT 2.255 2.140 2.515 2.300 ;
      RECT 2.255 2.820 2.515 2.980 ;
      RECT 2.305 2.300 2.465 2.480 ;
      RECT 2.305 2.640 2.465 2.820 ;
      RECT 2.765 2.140 3.025 2.300 ;
      RECT 2.765 2.480 4.045 2.640 ;
      RECT 2.765 2.820 3.025 2.980 ;
      RECT 2.815 2.300 2.975 2.480 ;
      RECT 2.815 2.640 2.975 2.820 ;
      RECT 3.785 2.140 4.045 2.300 ;
      RECT 3.785 2.820 5.065 2.980 ;
      RECT 3.835 2.300 3.995 2.480 ;
    LAYER Metal2 ;
      RECT 0.200 0.360 1.255 0.560 ;
      RECT 0.200 1.130 0.490 1.330 ;
      RECT 0.200 1.610 0.490 1.810 ;
      RECT 0.245 0.560 0.445 1.130 ;
      RECT 0.245 1.330 0.445 1.610 ;
      RECT 0.710 1.130 2.020 1.330 ;
      RECT 0.965 1.610 1.510 1.810 ;
      RECT 1.220 2.120 3.550 2.320 ;
      RECT 1.265 1.810 1.465 2.120 ;
      RECT 1.730 1.610 2.785 1.810 ;
      RECT 1.775 1.330 1.975 1.610 ;
      RECT 2.240 1.130 4.570 1.330 ;
      RECT 3.260 1.610 3.550 1.810 ;
      RECT 3.305 1.810 3.505 2.120 ;
      RECT 4.025 0.360 5.080 0.560 ;
      RECT 4.790 1.130 5.080 1.330 ;
      RECT 4.790 1.610 5.080 1.810 ;
      RECT 4.835 0.560 5.035 1.130 ;
      RECT 4.835 1.330 5.035 1.610 ;
  END
END snarl_trc_1

END LIBRARY
