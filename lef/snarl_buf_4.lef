VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_buf_4 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.125 3.265 1.150 ;
        RECT 2.975 1.150 3.745 1.310 ;
        RECT 2.975 1.310 3.265 1.335 ;
        RECT 3.455 1.125 3.745 1.150 ;
        RECT 3.455 1.310 3.745 1.335 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.125 1.345 1.335 ;
        RECT 0.755 0.380 1.015 0.540 ;
        RECT 0.755 0.720 2.035 0.880 ;
        RECT 0.755 2.140 2.035 2.300 ;
        RECT 0.755 2.480 1.015 2.640 ;
        RECT 0.755 2.820 1.015 2.980 ;
        RECT 0.805 0.540 0.965 0.720 ;
        RECT 0.805 0.880 0.965 1.125 ;
        RECT 0.805 1.335 0.965 2.140 ;
        RECT 0.805 2.300 0.965 2.480 ;
        RECT 0.805 2.640 0.965 2.820 ;
        RECT 1.775 0.380 2.035 0.540 ;
        RECT 1.775 2.480 2.035 2.640 ;
        RECT 1.775 2.820 2.035 2.980 ;
        RECT 1.825 0.540 1.985 0.720 ;
        RECT 1.825 2.300 1.985 2.480 ;
        RECT 1.825 2.640 1.985 2.820 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
        RECT 0.245 2.140 0.505 2.300 ;
        RECT 0.245 2.480 0.505 2.640 ;
        RECT 0.245 2.820 0.505 2.980 ;
        RECT 0.295 2.300 0.455 2.480 ;
        RECT 0.295 2.640 0.455 2.820 ;
        RECT 0.295 2.980 0.455 3.210 ;
        RECT 1.265 2.480 1.525 2.640 ;
        RECT 1.265 2.820 1.525 2.980 ;
        RECT 1.315 2.640 1.475 2.820 ;
        RECT 1.315 2.980 1.475 3.210 ;
        RECT 2.285 2.140 2.545 2.300 ;
        RECT 2.285 2.480 2.545 2.640 ;
        RECT 2.285 2.820 2.545 2.980 ;
        RECT 2.335 2.300 2.495 2.480 ;
        RECT 2.335 2.640 2.495 2.820 ;
        RECT 2.335 2.980 2.495 3.210 ;
        RECT 3.335 2.480 3.595 2.640 ;
        RECT 3.335 2.820 3.595 2.980 ;
        RECT 3.385 2.640 3.545 2.820 ;
        RECT 3.385 2.980 3.545 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
        RECT 0.245 0.380 0.505 0.540 ;
        RECT 0.245 0.720 0.505 0.880 ;
        RECT 0.295 0.150 0.455 0.380 ;
        RECT 0.295 0.540 0.455 0.720 ;
        RECT 1.265 0.380 1.525 0.540 ;
        RECT 1.315 0.150 1.475 0.380 ;
        RECT 2.285 0.380 2.545 0.540 ;
        RECT 2.335 0.150 2.495 0.380 ;
        RECT 3.335 0.380 3.595 0.540 ;
        RECT 3.385 0.150 3.545 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.030 1.150 2.780 1.310 ;
      RECT 2.335 0.720 3.035 0.880 ;
      RECT 2.335 0.880 2.495 1.150 ;
      RECT 2.620 1.310 2.780 1.630 ;
      RECT 2.620 1.630 3.035 1.790 ;
      RECT 2.825 0.380 3.085 0.540 ;
      RECT 2.825 2.480 3.085 2.640 ;
      RECT 2.825 2.820 3.085 2.980 ;
      RECT 2.875 0.540 3.035 0.720 ;
      RECT 2.875 1.790 3.035 2.480 ;
      RECT 2.875 2.640 3.035 2.820 ;
  END
END snarl_buf_4

END LIBRARY
