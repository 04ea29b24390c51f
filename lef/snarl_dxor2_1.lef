VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_dxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_dxor2_1 0 0 ;
  SIZE 4.800 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.420 0.330 2.630 0.970 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.420 1.970 2.630 3.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.140 1.150 2.400 1.500 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.650 1.150 2.910 1.500 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 0.330 1.100 0.970 ;
        RECT 0.890 1.970 1.100 3.030 ;
        RECT 0.915 0.970 1.075 1.970 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.970 3.905 3.030 ;
        RECT 3.720 1.630 4.390 1.790 ;
        RECT 3.720 1.790 3.880 1.970 ;
        RECT 4.205 0.330 4.415 0.970 ;
        RECT 4.230 0.970 4.390 1.630 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 4.800 3.510 ;
        RECT 0.405 1.970 0.565 3.210 ;
        RECT 4.230 1.970 4.390 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.800 0.150 ;
        RECT 0.405 0.150 0.565 0.970 ;
        RECT 3.720 0.150 3.880 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.375 1.150 1.840 1.310 ;
      RECT 1.680 0.330 1.840 1.150 ;
      RECT 1.680 1.310 1.840 3.030 ;
      RECT 3.210 0.330 3.370 1.150 ;
      RECT 3.210 1.150 3.930 1.310 ;
      RECT 3.210 1.310 3.370 3.030 ;
  END
END snarl_dxor2_1

END LIBRARY
