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
        RECT 1.775 0.330 2.205 0.540 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 2.480 2.050 2.640 ;
        RECT 1.790 2.820 2.050 2.980 ;
        RECT 1.815 2.640 2.025 2.820 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.680 1.565 3.015 1.855 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.150 1.085 1.485 1.375 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 0.380 3.195 0.540 ;
        RECT 2.935 0.720 3.655 0.880 ;
        RECT 2.985 0.540 3.145 0.720 ;
        RECT 3.290 1.535 3.655 1.825 ;
        RECT 3.445 2.140 3.705 2.300 ;
        RECT 3.445 2.480 3.705 2.640 ;
        RECT 3.445 2.820 3.705 2.980 ;
        RECT 3.495 0.880 3.655 1.535 ;
        RECT 3.495 1.825 3.655 2.140 ;
        RECT 3.495 2.300 3.655 2.480 ;
        RECT 3.495 2.640 3.655 2.820 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.150 0.850 1.310 ;
        RECT 0.180 1.310 0.340 2.140 ;
        RECT 0.180 2.140 0.900 2.300 ;
        RECT 0.640 0.340 0.900 0.880 ;
        RECT 0.640 2.480 0.900 2.640 ;
        RECT 0.640 2.820 0.900 2.980 ;
        RECT 0.690 0.880 0.850 1.150 ;
        RECT 0.690 2.300 0.850 2.480 ;
        RECT 0.690 2.640 0.850 2.820 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
        RECT 0.130 2.480 0.390 2.640 ;
        RECT 0.130 2.820 0.390 2.980 ;
        RECT 0.180 2.640 0.340 2.820 ;
        RECT 0.180 2.980 0.340 3.210 ;
        RECT 2.935 2.140 3.195 2.300 ;
        RECT 2.935 2.480 3.195 2.640 ;
        RECT 2.935 2.820 3.195 2.980 ;
        RECT 2.985 2.300 3.145 2.480 ;
        RECT 2.985 2.640 3.145 2.820 ;
        RECT 2.985 2.980 3.145 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
        RECT 0.130 0.380 0.390 0.540 ;
        RECT 0.130 0.720 0.390 0.880 ;
        RECT 0.180 0.150 0.340 0.380 ;
        RECT 0.180 0.540 0.340 0.720 ;
        RECT 3.445 0.380 3.705 0.540 ;
        RECT 3.495 0.150 3.655 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.630 2.000 1.790 ;
      RECT 1.150 0.380 1.410 0.540 ;
      RECT 1.150 2.480 1.410 2.640 ;
      RECT 1.150 2.820 1.410 2.980 ;
      RECT 1.200 0.540 1.360 0.720 ;
      RECT 1.200 0.720 2.000 0.880 ;
      RECT 1.200 1.790 1.360 2.480 ;
      RECT 1.200 2.640 1.360 2.820 ;
      RECT 1.840 0.880 2.000 1.630 ;
      RECT 2.220 1.150 3.195 1.310 ;
      RECT 2.220 1.310 2.380 2.140 ;
      RECT 2.220 2.140 2.635 2.300 ;
      RECT 2.425 0.380 2.685 0.540 ;
      RECT 2.425 2.480 2.685 2.640 ;
      RECT 2.425 2.820 2.685 2.980 ;
      RECT 2.475 0.540 2.635 1.150 ;
      RECT 2.475 2.300 2.635 2.480 ;
      RECT 2.475 2.640 2.635 2.820 ;
  END
END snarl_dxor2_1

END LIBRARY
