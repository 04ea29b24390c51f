VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_inv_2 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.125 0.385 1.150 ;
        RECT 0.095 1.150 0.865 1.310 ;
        RECT 0.095 1.310 0.385 1.335 ;
        RECT 0.575 1.125 0.865 1.150 ;
        RECT 0.575 1.310 0.865 1.335 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 0.380 1.090 0.540 ;
        RECT 0.830 0.720 1.550 0.880 ;
        RECT 0.830 2.140 1.090 2.300 ;
        RECT 0.830 2.480 1.090 2.640 ;
        RECT 0.830 2.820 1.090 2.980 ;
        RECT 0.880 0.540 1.040 0.720 ;
        RECT 0.880 1.630 1.550 1.790 ;
        RECT 0.880 1.790 1.040 2.140 ;
        RECT 0.880 2.300 1.040 2.480 ;
        RECT 0.880 2.640 1.040 2.820 ;
        RECT 1.055 1.125 1.825 1.335 ;
        RECT 1.390 0.880 1.550 1.125 ;
        RECT 1.390 1.335 1.550 1.630 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
        RECT 0.320 2.140 0.580 2.300 ;
        RECT 0.320 2.480 0.580 2.640 ;
        RECT 0.320 2.820 0.580 2.980 ;
        RECT 0.370 2.300 0.530 2.480 ;
        RECT 0.370 2.640 0.530 2.820 ;
        RECT 0.370 2.980 0.530 3.210 ;
        RECT 1.340 2.140 1.600 2.300 ;
        RECT 1.340 2.480 1.600 2.640 ;
        RECT 1.340 2.820 1.600 2.980 ;
        RECT 1.390 2.300 1.550 2.480 ;
        RECT 1.390 2.640 1.550 2.820 ;
        RECT 1.390 2.980 1.550 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
        RECT 0.320 0.380 0.580 0.540 ;
        RECT 0.320 0.720 0.580 0.880 ;
        RECT 0.370 0.150 0.530 0.380 ;
        RECT 0.370 0.540 0.530 0.720 ;
        RECT 1.340 0.380 1.600 0.540 ;
        RECT 1.390 0.150 1.550 0.380 ;
    END
  END VSS
END snarl_inv_2

END LIBRARY
