VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_tielo 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.238 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.355 0.385 0.380 ;
        RECT 0.095 0.380 0.580 0.540 ;
        RECT 0.095 0.540 0.435 0.565 ;
        RECT 0.270 0.565 0.435 0.720 ;
        RECT 0.270 0.720 1.825 0.880 ;
        RECT 1.085 1.630 1.345 1.790 ;
        RECT 1.135 0.880 1.295 1.630 ;
        RECT 1.535 0.695 1.825 0.720 ;
        RECT 1.535 0.880 1.825 0.905 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
        RECT 0.830 2.820 1.090 2.980 ;
        RECT 0.880 2.980 1.040 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
        RECT 0.830 0.380 1.090 0.540 ;
        RECT 0.880 0.150 1.040 0.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.575 1.150 0.835 1.310 ;
      RECT 0.625 1.310 0.785 2.480 ;
      RECT 0.625 2.480 1.550 2.640 ;
      RECT 1.340 2.820 1.600 2.980 ;
      RECT 1.390 2.640 1.550 2.820 ;
  END
END snarl_tielo

END LIBRARY
