VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_inv_4 0 0 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9464 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.125 1.825 1.150 ;
        RECT 1.535 1.150 2.335 1.310 ;
        RECT 1.535 1.310 1.825 1.335 ;
        RECT 2.015 1.125 2.305 1.150 ;
        RECT 2.015 1.310 2.305 1.335 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.355 0.385 0.380 ;
        RECT 0.095 0.380 0.550 0.540 ;
        RECT 0.095 0.540 0.420 0.565 ;
        RECT 0.255 0.565 0.420 0.720 ;
        RECT 0.255 0.720 2.590 0.880 ;
        RECT 0.340 0.880 0.500 1.125 ;
        RECT 0.340 1.125 1.010 1.310 ;
        RECT 0.575 1.310 1.010 1.335 ;
        RECT 0.800 2.140 2.080 2.300 ;
        RECT 0.800 2.480 1.060 2.640 ;
        RECT 0.800 2.820 1.060 2.980 ;
        RECT 0.850 0.880 1.010 1.125 ;
        RECT 0.850 1.335 1.010 2.140 ;
        RECT 0.850 2.300 1.010 2.480 ;
        RECT 0.850 2.640 1.010 2.820 ;
        RECT 1.310 0.380 1.570 0.540 ;
        RECT 1.360 0.540 1.520 0.720 ;
        RECT 1.820 2.480 2.080 2.640 ;
        RECT 1.820 2.820 2.080 2.980 ;
        RECT 1.870 2.300 2.030 2.480 ;
        RECT 1.870 2.640 2.030 2.820 ;
        RECT 2.330 0.380 2.590 0.540 ;
        RECT 2.380 0.540 2.540 0.720 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.880 3.510 ;
        RECT 0.290 2.140 0.550 2.300 ;
        RECT 0.290 2.480 0.550 2.640 ;
        RECT 0.290 2.820 0.550 2.980 ;
        RECT 0.340 2.300 0.500 2.480 ;
        RECT 0.340 2.640 0.500 2.820 ;
        RECT 0.340 2.980 0.500 3.210 ;
        RECT 1.310 2.480 1.570 2.640 ;
        RECT 1.310 2.820 1.570 2.980 ;
        RECT 1.360 2.640 1.520 2.820 ;
        RECT 1.360 2.980 1.520 3.210 ;
        RECT 2.330 2.140 2.590 2.300 ;
        RECT 2.330 2.480 2.590 2.640 ;
        RECT 2.330 2.820 2.590 2.980 ;
        RECT 2.380 2.300 2.540 2.480 ;
        RECT 2.380 2.640 2.540 2.820 ;
        RECT 2.380 2.980 2.540 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.880 0.150 ;
        RECT 0.800 0.380 1.060 0.540 ;
        RECT 0.850 0.150 1.010 0.380 ;
        RECT 1.820 0.380 2.080 0.540 ;
        RECT 1.870 0.150 2.030 0.380 ;
    END
  END VSS
END snarl_inv_4

END LIBRARY
