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
    ANTENNADIFFAREA 0.228 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 0.695 1.865 0.880 ;
        RECT 1.535 0.880 1.825 0.905 ;
        RECT 1.655 0.380 1.915 0.540 ;
        RECT 1.655 0.540 1.865 0.695 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.342 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.655 2.480 1.915 2.640 ;
        RECT 1.655 2.820 2.885 2.980 ;
        RECT 1.705 2.640 1.865 2.820 ;
        RECT 2.725 2.480 3.650 2.640 ;
        RECT 2.725 2.640 2.885 2.820 ;
        RECT 3.455 2.115 3.745 2.325 ;
        RECT 3.455 2.325 3.650 2.480 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.125 2.365 1.335 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.125 1.345 1.150 ;
        RECT 1.055 1.150 1.660 1.310 ;
        RECT 1.055 1.310 1.345 1.335 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.675 2.140 3.140 2.300 ;
        RECT 2.975 1.605 3.395 1.790 ;
        RECT 2.975 1.790 3.265 1.815 ;
        RECT 2.980 1.815 3.140 2.140 ;
        RECT 3.185 0.380 3.445 0.540 ;
        RECT 3.185 0.720 3.445 0.880 ;
        RECT 3.235 0.540 3.395 0.720 ;
        RECT 3.235 0.880 3.395 1.605 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.355 0.385 0.565 ;
        RECT 0.125 0.565 0.385 0.880 ;
        RECT 0.175 0.880 0.335 2.140 ;
        RECT 0.175 2.140 0.895 2.300 ;
        RECT 0.635 2.480 0.895 2.640 ;
        RECT 0.635 2.820 0.895 2.980 ;
        RECT 0.685 2.300 0.845 2.480 ;
        RECT 0.685 2.640 0.845 2.820 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
        RECT 0.125 2.480 0.385 2.640 ;
        RECT 0.125 2.820 0.385 2.980 ;
        RECT 0.175 2.640 0.335 2.820 ;
        RECT 0.175 2.980 0.335 3.210 ;
        RECT 3.185 2.820 3.445 2.980 ;
        RECT 3.235 2.980 3.395 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
        RECT 0.635 0.380 0.895 0.540 ;
        RECT 0.685 0.150 0.845 0.380 ;
        RECT 2.675 0.380 2.935 0.540 ;
        RECT 2.725 0.150 2.885 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.720 1.355 0.880 ;
      RECT 0.685 0.880 0.845 1.630 ;
      RECT 0.685 1.630 1.355 1.790 ;
      RECT 1.145 0.380 1.405 0.540 ;
      RECT 1.145 2.480 1.405 2.640 ;
      RECT 1.145 2.820 1.405 2.980 ;
      RECT 1.195 0.540 1.355 0.720 ;
      RECT 1.195 1.790 1.355 2.480 ;
      RECT 1.195 2.640 1.355 2.820 ;
      RECT 2.165 0.380 2.425 0.540 ;
      RECT 2.165 2.480 2.425 2.640 ;
      RECT 2.215 0.540 2.375 0.720 ;
      RECT 2.215 0.720 2.885 0.880 ;
      RECT 2.215 1.630 2.680 1.790 ;
      RECT 2.215 1.790 2.375 2.480 ;
      RECT 2.675 1.150 2.935 1.310 ;
      RECT 2.725 0.880 2.885 1.150 ;
  END
END snarl_dxor2_1

END LIBRARY
