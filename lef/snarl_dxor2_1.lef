VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_dxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_dxor2_1 0 0 ;
  SIZE 4.320 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.330 2.265 0.970 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.970 2.265 3.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.010 1.490 1.335 1.790 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.050 1.150 3.375 1.450 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.270 0.330 0.480 0.970 ;
        RECT 0.270 1.970 0.480 3.030 ;
        RECT 0.295 0.970 0.455 1.970 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.330 1.970 3.540 3.030 ;
        RECT 3.355 1.630 3.770 1.790 ;
        RECT 3.355 1.790 3.515 1.970 ;
        RECT 3.610 1.150 4.025 1.310 ;
        RECT 3.610 1.310 3.770 1.630 ;
        RECT 3.840 0.330 4.050 0.970 ;
        RECT 3.865 0.970 4.025 1.150 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 4.320 3.510 ;
        RECT 0.805 1.970 0.965 3.210 ;
        RECT 3.865 1.970 4.025 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.320 0.150 ;
        RECT 0.805 0.150 0.965 0.970 ;
        RECT 3.355 0.150 3.515 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 1.150 1.730 1.310 ;
      RECT 1.570 0.330 1.730 1.150 ;
      RECT 1.570 1.310 1.730 3.030 ;
      RECT 2.590 0.330 2.750 1.630 ;
      RECT 2.590 1.630 3.055 1.790 ;
      RECT 2.590 1.790 2.750 3.030 ;
  END
END snarl_dxor2_1

END LIBRARY
