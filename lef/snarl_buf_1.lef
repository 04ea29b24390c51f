VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_buf_1 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.169 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.125 0.385 1.150 ;
        RECT 0.095 1.150 0.640 1.310 ;
        RECT 0.095 1.310 0.385 1.335 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.380 1.825 0.540 ;
        RECT 1.175 2.140 1.640 2.300 ;
        RECT 1.175 2.480 1.435 2.640 ;
        RECT 1.175 2.820 1.435 2.980 ;
        RECT 1.225 2.300 1.385 2.480 ;
        RECT 1.225 2.640 1.385 2.820 ;
        RECT 1.480 0.540 1.825 0.565 ;
        RECT 1.480 0.565 1.640 2.140 ;
        RECT 1.535 0.355 1.825 0.380 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
        RECT 0.665 2.140 0.925 2.300 ;
        RECT 0.665 2.480 0.925 2.640 ;
        RECT 0.665 2.820 0.925 2.980 ;
        RECT 0.715 2.300 0.875 2.480 ;
        RECT 0.715 2.640 0.875 2.820 ;
        RECT 0.715 2.980 0.875 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
        RECT 0.665 0.380 0.925 0.540 ;
        RECT 0.715 0.150 0.875 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.380 0.385 0.540 ;
      RECT 0.125 2.480 0.385 2.640 ;
      RECT 0.125 2.820 0.385 2.980 ;
      RECT 0.175 0.540 0.335 0.720 ;
      RECT 0.175 0.720 1.130 0.880 ;
      RECT 0.175 1.630 1.180 1.790 ;
      RECT 0.175 1.790 0.335 2.480 ;
      RECT 0.175 2.640 0.335 2.820 ;
      RECT 0.920 1.150 1.180 1.310 ;
      RECT 0.970 0.880 1.130 1.150 ;
  END
END snarl_buf_1

END LIBRARY
