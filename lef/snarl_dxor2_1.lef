VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_dxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_dxor2_1 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 0.355 2.065 0.670 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.455 2.065 2.665 ;
        RECT 1.790 2.665 2.050 2.980 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.605 2.065 1.630 ;
        RECT 1.775 1.630 2.305 1.790 ;
        RECT 1.775 1.790 2.065 1.815 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.150 2.065 1.310 ;
        RECT 1.775 1.125 2.065 1.150 ;
        RECT 1.775 1.310 2.065 1.335 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.305 0.355 3.595 0.565 ;
        RECT 3.320 0.565 3.580 0.880 ;
        RECT 3.320 2.140 3.580 2.300 ;
        RECT 3.320 2.480 3.580 2.640 ;
        RECT 3.320 2.820 3.580 2.980 ;
        RECT 3.370 0.880 3.530 2.140 ;
        RECT 3.370 2.300 3.530 2.480 ;
        RECT 3.370 2.640 3.530 2.820 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 0.355 0.535 0.565 ;
        RECT 0.260 0.565 0.520 0.880 ;
        RECT 0.260 2.140 0.520 2.300 ;
        RECT 0.260 2.480 0.520 2.640 ;
        RECT 0.260 2.820 0.520 2.980 ;
        RECT 0.310 0.880 0.470 2.140 ;
        RECT 0.310 2.300 0.470 2.480 ;
        RECT 0.310 2.640 0.470 2.820 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
        RECT 0.770 2.140 1.030 2.300 ;
        RECT 0.770 2.480 1.030 2.640 ;
        RECT 0.770 2.820 1.030 2.980 ;
        RECT 0.820 2.300 0.980 2.480 ;
        RECT 0.820 2.640 0.980 2.820 ;
        RECT 0.820 2.980 0.980 3.210 ;
        RECT 2.810 2.480 3.070 2.640 ;
        RECT 2.810 2.820 3.070 2.980 ;
        RECT 2.860 2.640 3.020 2.820 ;
        RECT 2.860 2.980 3.020 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
        RECT 0.770 0.380 1.030 0.540 ;
        RECT 0.820 0.150 0.980 0.380 ;
        RECT 2.810 0.380 3.070 0.540 ;
        RECT 2.860 0.150 3.020 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.770 1.150 1.235 1.310 ;
      RECT 0.820 0.720 1.490 0.880 ;
      RECT 0.820 0.880 0.980 1.150 ;
      RECT 1.075 1.310 1.235 1.630 ;
      RECT 1.075 1.630 1.490 1.790 ;
      RECT 1.280 0.380 1.540 0.540 ;
      RECT 1.280 2.480 1.540 2.640 ;
      RECT 1.280 2.820 1.540 2.980 ;
      RECT 1.330 0.540 1.490 0.720 ;
      RECT 1.330 1.790 1.490 2.480 ;
      RECT 1.330 2.640 1.490 2.820 ;
      RECT 2.300 0.380 2.560 0.540 ;
      RECT 2.300 2.480 2.560 2.640 ;
      RECT 2.300 2.820 2.560 2.980 ;
      RECT 2.350 0.540 2.510 0.720 ;
      RECT 2.350 0.720 3.020 0.880 ;
      RECT 2.350 2.140 2.765 2.300 ;
      RECT 2.350 2.300 2.510 2.480 ;
      RECT 2.350 2.640 2.510 2.820 ;
      RECT 2.605 1.150 3.070 1.310 ;
      RECT 2.605 1.310 2.765 2.140 ;
      RECT 2.860 0.880 3.020 1.150 ;
  END
END snarl_dxor2_1

END LIBRARY
