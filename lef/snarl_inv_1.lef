VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_inv_1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2366 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 1.150 1.345 1.310 ;
        RECT 1.055 1.125 1.345 1.150 ;
        RECT 1.055 1.310 1.345 1.335 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6188 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.355 0.385 0.380 ;
        RECT 0.095 0.380 0.595 0.540 ;
        RECT 0.095 0.540 0.440 0.565 ;
        RECT 0.280 0.565 0.440 0.720 ;
        RECT 0.280 0.720 0.595 0.880 ;
        RECT 0.335 2.140 0.595 2.300 ;
        RECT 0.335 2.480 0.595 2.640 ;
        RECT 0.335 2.820 0.595 2.980 ;
        RECT 0.385 0.880 0.545 2.140 ;
        RECT 0.385 2.300 0.545 2.480 ;
        RECT 0.385 2.640 0.545 2.820 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
        RECT 0.845 2.140 1.105 2.300 ;
        RECT 0.845 2.480 1.105 2.640 ;
        RECT 0.845 2.820 1.105 2.980 ;
        RECT 0.895 2.300 1.055 2.480 ;
        RECT 0.895 2.640 1.055 2.820 ;
        RECT 0.895 2.980 1.055 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
        RECT 0.845 0.380 1.105 0.540 ;
        RECT 0.845 0.720 1.105 0.880 ;
        RECT 0.895 0.150 1.055 0.380 ;
        RECT 0.895 0.540 1.055 0.720 ;
    END
  END VSS
END snarl_inv_1

END LIBRARY
