VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_tiehi 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3808 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.115 0.385 2.140 ;
        RECT 0.095 2.140 1.295 2.300 ;
        RECT 0.095 2.300 0.865 2.325 ;
        RECT 0.320 2.325 0.580 2.640 ;
        RECT 0.320 2.820 0.580 2.980 ;
        RECT 0.370 2.640 0.530 2.820 ;
        RECT 0.575 2.115 0.865 2.140 ;
        RECT 1.085 1.150 1.345 1.310 ;
        RECT 1.135 1.310 1.295 2.140 ;
    END
  END HI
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
      RECT 0.575 1.630 0.835 1.790 ;
      RECT 0.625 0.720 1.550 0.880 ;
      RECT 0.625 0.880 0.785 1.630 ;
      RECT 1.340 0.380 1.600 0.540 ;
      RECT 1.390 0.540 1.550 0.720 ;
  END
END snarl_tiehi

END LIBRARY
