VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_buf_2 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.605 0.385 1.630 ;
        RECT 0.095 1.630 0.865 1.790 ;
        RECT 0.095 1.790 0.385 1.815 ;
        RECT 0.575 1.605 0.865 1.630 ;
        RECT 0.575 1.790 0.865 1.815 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.340 0.380 1.600 0.540 ;
        RECT 1.340 0.720 2.060 0.880 ;
        RECT 1.340 2.480 1.805 2.640 ;
        RECT 1.340 2.820 1.600 2.980 ;
        RECT 1.390 0.540 1.550 0.720 ;
        RECT 1.390 2.640 1.550 2.820 ;
        RECT 1.535 1.125 2.305 1.335 ;
        RECT 1.645 1.630 2.060 1.790 ;
        RECT 1.645 1.790 1.805 2.480 ;
        RECT 1.900 0.880 2.060 1.125 ;
        RECT 1.900 1.335 2.060 1.630 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.400 3.510 ;
        RECT 0.830 2.480 1.090 2.640 ;
        RECT 0.830 2.820 1.090 2.980 ;
        RECT 0.880 2.640 1.040 2.820 ;
        RECT 0.880 2.980 1.040 3.210 ;
        RECT 1.850 2.820 2.110 2.980 ;
        RECT 1.900 2.980 2.060 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.400 0.150 ;
        RECT 0.830 0.380 1.090 0.540 ;
        RECT 0.830 0.720 1.090 0.880 ;
        RECT 0.880 0.150 1.040 0.380 ;
        RECT 0.880 0.540 1.040 0.720 ;
        RECT 1.850 0.380 2.110 0.540 ;
        RECT 1.900 0.150 2.060 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.290 0.380 0.550 0.540 ;
      RECT 0.290 0.720 0.550 0.880 ;
      RECT 0.290 2.140 1.295 2.300 ;
      RECT 0.290 2.480 0.550 2.640 ;
      RECT 0.290 2.820 0.550 2.980 ;
      RECT 0.340 0.540 0.500 0.720 ;
      RECT 0.340 0.880 0.500 1.150 ;
      RECT 0.340 1.150 1.345 1.310 ;
      RECT 0.340 2.300 0.500 2.480 ;
      RECT 0.340 2.640 0.500 2.820 ;
      RECT 1.085 1.630 1.345 1.790 ;
      RECT 1.135 1.790 1.295 2.140 ;
  END
END snarl_buf_2

END LIBRARY
