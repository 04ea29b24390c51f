VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_dcarry_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_dcarry_1 0 0 ;
  SIZE 5.280 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.515 1.125 3.805 1.440 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.605 0.490 1.920 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.605 2.785 1.920 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 1.605 1.000 1.630 ;
        RECT 0.710 1.630 1.240 1.790 ;
        RECT 0.710 1.790 1.000 1.815 ;
    END
  END B_N
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.025 1.125 4.455 1.335 ;
    END
  END P
  PIN P_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.420 1.125 2.860 1.335 ;
    END
  END P_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.790 1.605 5.080 1.920 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.475 1.605 1.765 1.920 ;
    END
  END C_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.125 0.745 1.150 ;
        RECT 0.455 1.150 2.210 1.310 ;
        RECT 0.455 1.310 0.745 1.335 ;
        RECT 0.520 0.720 0.985 0.880 ;
        RECT 0.520 0.880 0.680 1.125 ;
        RECT 1.235 2.140 2.210 2.300 ;
        RECT 1.235 2.480 1.495 2.640 ;
        RECT 1.235 2.820 1.495 2.980 ;
        RECT 1.285 2.300 1.445 2.480 ;
        RECT 1.285 2.640 1.445 2.820 ;
        RECT 2.050 1.310 2.210 2.140 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.070 0.720 4.045 0.880 ;
        RECT 3.070 0.880 3.230 1.630 ;
        RECT 3.070 1.630 4.505 1.790 ;
        RECT 3.770 0.355 4.060 0.565 ;
        RECT 3.770 0.565 4.045 0.720 ;
        RECT 4.295 2.140 4.555 2.300 ;
        RECT 4.345 1.790 4.505 2.140 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 5.280 3.510 ;
        RECT 0.215 2.140 0.475 2.300 ;
        RECT 0.215 2.480 0.475 2.640 ;
        RECT 0.215 2.820 0.475 2.980 ;
        RECT 0.265 2.300 0.425 2.480 ;
        RECT 0.265 2.640 0.425 2.820 ;
        RECT 0.265 2.980 0.425 3.210 ;
        RECT 2.255 2.480 2.515 2.640 ;
        RECT 2.255 2.820 2.515 2.980 ;
        RECT 2.305 2.640 2.465 2.820 ;
        RECT 2.305 2.980 2.465 3.210 ;
        RECT 3.275 2.480 3.535 2.640 ;
        RECT 3.275 2.820 3.535 2.980 ;
        RECT 3.325 2.640 3.485 2.820 ;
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
        RECT 1.745 0.380 2.005 0.540 ;
        RECT 1.795 0.150 1.955 0.380 ;
        RECT 2.765 0.380 3.025 0.540 ;
        RECT 2.815 0.150 2.975 0.380 ;
        RECT 4.805 0.380 5.065 0.540 ;
        RECT 4.805 0.720 5.065 0.880 ;
        RECT 4.855 0.150 5.015 0.380 ;
        RECT 4.855 0.540 5.015 0.720 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 0.380 1.495 0.540 ;
      RECT 1.235 0.720 2.515 0.880 ;
      RECT 2.255 0.380 2.515 0.540 ;
      RECT 2.305 0.540 2.465 0.720 ;
      RECT 2.765 2.140 4.045 2.300 ;
      RECT 2.765 2.480 3.025 2.640 ;
      RECT 2.765 2.820 3.025 2.980 ;
      RECT 2.815 2.300 2.975 2.480 ;
      RECT 2.815 2.640 2.975 2.820 ;
      RECT 3.785 2.480 5.065 2.640 ;
      RECT 3.785 2.820 4.045 2.980 ;
      RECT 3.835 2.640 3.995 2.820 ;
      RECT 4.805 2.140 5.065 2.300 ;
      RECT 4.805 2.820 5.065 2.980 ;
      RECT 4.855 2.300 5.015 2.480 ;
      RECT 4.855 2.640 5.015 2.820 ;
  END
END snarl_dcarry_1

END LIBRARY
