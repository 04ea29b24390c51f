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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.040 1.150 5.185 1.310 ;
        RECT 4.895 1.125 5.185 1.150 ;
        RECT 4.895 1.310 5.185 1.335 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.125 2.785 1.440 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.345 1.605 4.820 1.815 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.385 1.125 1.825 1.335 ;
    END
  END B_N
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.125 3.790 1.405 ;
    END
  END P
  PIN P_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.470 1.125 0.925 1.335 ;
    END
  END P_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.115 0.385 2.140 ;
        RECT 0.095 2.140 0.680 2.325 ;
        RECT 0.520 2.325 0.680 2.480 ;
        RECT 0.520 2.480 2.465 2.640 ;
        RECT 2.305 2.140 2.720 2.300 ;
        RECT 2.305 2.300 2.465 2.480 ;
        RECT 2.510 1.630 2.770 1.790 ;
        RECT 2.560 1.790 2.720 2.140 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.980 1.605 1.430 1.815 ;
    END
  END C_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 2.140 1.955 2.300 ;
        RECT 1.745 0.720 2.210 0.880 ;
        RECT 1.795 1.630 2.210 1.790 ;
        RECT 1.795 1.790 1.955 2.140 ;
        RECT 2.015 1.125 2.305 1.335 ;
        RECT 2.050 0.880 2.210 1.125 ;
        RECT 2.050 1.335 2.210 1.630 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.070 0.720 4.225 0.880 ;
        RECT 3.070 0.880 3.230 2.140 ;
        RECT 3.070 2.140 3.535 2.300 ;
        RECT 3.785 0.380 4.045 0.540 ;
        RECT 3.835 0.540 4.045 0.695 ;
        RECT 3.835 0.695 4.225 0.720 ;
        RECT 3.935 0.880 4.225 0.905 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 5.280 3.510 ;
        RECT 0.215 2.820 0.475 2.980 ;
        RECT 0.265 2.980 0.425 3.210 ;
        RECT 2.255 2.820 2.515 2.980 ;
        RECT 2.305 2.980 2.465 3.210 ;
        RECT 4.295 2.820 4.555 2.980 ;
        RECT 4.345 2.980 4.505 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 5.280 0.150 ;
        RECT 0.725 0.380 0.985 0.540 ;
        RECT 0.775 0.150 0.935 0.380 ;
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
      RECT 0.215 0.380 0.475 0.540 ;
      RECT 0.215 0.720 1.495 0.880 ;
      RECT 0.265 0.540 0.425 0.720 ;
      RECT 1.235 0.380 2.515 0.540 ;
      RECT 1.285 0.540 1.445 0.720 ;
      RECT 2.765 2.480 5.065 2.640 ;
      RECT 2.765 2.820 3.025 2.980 ;
      RECT 2.815 2.640 2.975 2.820 ;
      RECT 3.785 2.140 4.045 2.300 ;
      RECT 3.785 2.820 4.045 2.980 ;
      RECT 3.835 2.300 3.995 2.480 ;
      RECT 3.835 2.640 3.995 2.820 ;
      RECT 4.805 2.140 5.065 2.300 ;
      RECT 4.805 2.820 5.065 2.980 ;
      RECT 4.855 2.300 5.015 2.480 ;
      RECT 4.855 2.640 5.015 2.820 ;
  END
END snarl_dcarry_1

END LIBRARY
