VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_buf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_buf_8 0 0 ;
  SIZE 6.240 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7098 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.285 1.150 6.145 1.310 ;
        RECT 5.375 1.125 5.665 1.150 ;
        RECT 5.375 1.310 5.665 1.335 ;
        RECT 5.855 1.125 6.145 1.150 ;
        RECT 5.855 1.310 6.145 1.335 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.7664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.125 0.650 1.335 ;
        RECT 0.490 0.720 4.015 0.880 ;
        RECT 0.490 0.880 0.865 0.905 ;
        RECT 0.490 0.905 0.650 1.125 ;
        RECT 0.490 1.335 0.650 1.630 ;
        RECT 0.490 1.630 0.905 1.790 ;
        RECT 0.575 0.695 0.905 0.720 ;
        RECT 0.695 0.380 0.955 0.540 ;
        RECT 0.695 0.540 0.905 0.695 ;
        RECT 0.695 2.140 4.015 2.300 ;
        RECT 0.695 2.480 0.955 2.640 ;
        RECT 0.695 2.820 0.955 2.980 ;
        RECT 0.745 1.790 0.905 2.140 ;
        RECT 0.745 2.300 0.905 2.480 ;
        RECT 0.745 2.640 0.905 2.820 ;
        RECT 1.715 0.380 1.975 0.540 ;
        RECT 1.715 2.480 1.975 2.640 ;
        RECT 1.715 2.820 1.975 2.980 ;
        RECT 1.765 0.540 1.925 0.720 ;
        RECT 1.765 2.300 1.925 2.480 ;
        RECT 1.765 2.640 1.925 2.820 ;
        RECT 2.735 0.380 2.995 0.540 ;
        RECT 2.735 2.480 2.995 2.640 ;
        RECT 2.735 2.820 2.995 2.980 ;
        RECT 2.785 0.540 2.945 0.720 ;
        RECT 2.785 2.300 2.945 2.480 ;
        RECT 2.785 2.640 2.945 2.820 ;
        RECT 3.755 0.380 4.015 0.540 ;
        RECT 3.755 2.480 4.015 2.640 ;
        RECT 3.755 2.820 4.015 2.980 ;
        RECT 3.805 0.540 3.965 0.720 ;
        RECT 3.805 2.300 3.965 2.480 ;
        RECT 3.805 2.640 3.965 2.820 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 6.240 3.510 ;
        RECT 0.185 2.140 0.445 2.300 ;
        RECT 0.185 2.480 0.445 2.640 ;
        RECT 0.185 2.820 0.445 2.980 ;
        RECT 0.235 2.300 0.395 2.480 ;
        RECT 0.235 2.640 0.395 2.820 ;
        RECT 0.235 2.980 0.395 3.210 ;
        RECT 1.205 2.480 1.465 2.640 ;
        RECT 1.205 2.820 1.465 2.980 ;
        RECT 1.255 2.640 1.415 2.820 ;
        RECT 1.255 2.980 1.415 3.210 ;
        RECT 2.225 2.480 2.485 2.640 ;
        RECT 2.225 2.820 2.485 2.980 ;
        RECT 2.275 2.640 2.435 2.820 ;
        RECT 2.275 2.980 2.435 3.210 ;
        RECT 3.245 2.480 3.505 2.640 ;
        RECT 3.245 2.820 3.505 2.980 ;
        RECT 3.295 2.640 3.455 2.820 ;
        RECT 3.295 2.980 3.455 3.210 ;
        RECT 4.265 2.140 4.525 2.300 ;
        RECT 4.265 2.480 4.525 2.640 ;
        RECT 4.265 2.820 4.525 2.980 ;
        RECT 4.315 2.300 4.475 2.480 ;
        RECT 4.315 2.640 4.475 2.820 ;
        RECT 4.315 2.980 4.475 3.210 ;
        RECT 5.285 2.480 5.545 2.640 ;
        RECT 5.285 2.820 5.545 2.980 ;
        RECT 5.335 2.640 5.495 2.820 ;
        RECT 5.335 2.980 5.495 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 6.240 0.150 ;
        RECT 0.185 0.380 0.445 0.540 ;
        RECT 0.235 0.150 0.395 0.380 ;
        RECT 1.205 0.380 1.465 0.540 ;
        RECT 1.255 0.150 1.415 0.380 ;
        RECT 2.225 0.380 2.485 0.540 ;
        RECT 2.275 0.150 2.435 0.380 ;
        RECT 3.245 0.380 3.505 0.540 ;
        RECT 3.295 0.150 3.455 0.380 ;
        RECT 4.265 0.380 4.525 0.540 ;
        RECT 4.315 0.150 4.475 0.380 ;
        RECT 5.285 0.380 5.545 0.540 ;
        RECT 5.335 0.150 5.495 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.950 1.150 4.475 1.310 ;
      RECT 4.315 0.720 6.055 0.880 ;
      RECT 4.315 0.880 4.475 1.150 ;
      RECT 4.775 0.380 5.035 0.540 ;
      RECT 4.775 2.140 6.055 2.300 ;
      RECT 4.775 2.480 5.035 2.640 ;
      RECT 4.775 2.820 5.035 2.980 ;
      RECT 4.825 0.540 4.985 0.720 ;
      RECT 4.825 0.880 4.985 2.140 ;
      RECT 4.825 2.300 4.985 2.480 ;
      RECT 4.825 2.640 4.985 2.820 ;
      RECT 5.795 0.380 6.055 0.540 ;
      RECT 5.795 2.480 6.055 2.640 ;
      RECT 5.795 2.820 6.055 2.980 ;
      RECT 5.845 0.540 6.005 0.720 ;
      RECT 5.845 2.300 6.005 2.480 ;
      RECT 5.845 2.640 6.005 2.820 ;
  END
END snarl_buf_8

END LIBRARY
