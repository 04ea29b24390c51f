VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_trc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_trc_1 0 0 ;
  SIZE 5.760 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN X0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.860 1.630 4.670 1.790 ;
        RECT 2.015 1.605 2.305 1.630 ;
        RECT 2.015 1.790 2.305 1.815 ;
    END
  END X0
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.350 1.150 2.070 1.310 ;
        RECT 1.535 1.125 2.070 1.150 ;
        RECT 1.535 1.310 1.825 1.335 ;
        RECT 1.910 0.720 3.600 0.880 ;
        RECT 1.910 0.880 2.070 1.125 ;
        RECT 3.440 0.880 3.600 1.150 ;
        RECT 3.440 1.150 4.160 1.310 ;
    END
  END X1
  PIN Y0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.605 0.385 1.630 ;
        RECT 0.095 1.630 0.590 1.790 ;
        RECT 0.095 1.790 0.540 1.815 ;
        RECT 0.245 2.115 0.675 2.325 ;
        RECT 0.380 1.815 0.540 2.115 ;
        RECT 4.835 1.125 5.265 1.335 ;
    END
  END Y0
  PIN Y1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.125 2.950 1.335 ;
    END
  END Y1
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 2.115 3.990 2.325 ;
        RECT 3.645 2.325 3.905 2.640 ;
        RECT 3.935 0.355 4.755 0.565 ;
        RECT 4.155 0.565 4.415 0.880 ;
    END
  END Z0
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 1.125 0.930 1.335 ;
        RECT 0.635 0.720 1.180 0.880 ;
        RECT 0.635 0.880 0.795 1.125 ;
        RECT 0.885 1.605 1.315 1.815 ;
        RECT 0.970 2.140 1.230 2.300 ;
        RECT 0.970 2.480 1.230 2.640 ;
        RECT 1.020 0.380 1.865 0.540 ;
        RECT 1.020 0.540 1.345 0.565 ;
        RECT 1.020 0.565 1.180 0.720 ;
        RECT 1.020 1.815 1.180 2.140 ;
        RECT 1.020 2.300 1.180 2.480 ;
        RECT 1.055 0.355 1.345 0.380 ;
    END
  END Z1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 5.760 3.510 ;
        RECT 2.115 2.480 2.375 2.640 ;
        RECT 2.115 2.820 2.375 2.980 ;
        RECT 2.165 2.640 2.325 2.820 ;
        RECT 2.165 2.980 2.325 3.210 ;
        RECT 4.665 2.820 4.925 2.980 ;
        RECT 4.715 2.980 4.875 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 5.760 0.150 ;
        RECT 0.330 0.380 0.590 0.540 ;
        RECT 0.380 0.150 0.540 0.380 ;
        RECT 2.880 0.380 3.140 0.540 ;
        RECT 2.930 0.150 3.090 0.380 ;
        RECT 5.175 0.380 5.435 0.540 ;
        RECT 5.175 0.720 5.435 0.880 ;
        RECT 5.225 0.150 5.385 0.380 ;
        RECT 5.225 0.540 5.385 0.720 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.330 2.820 1.865 2.980 ;
      RECT 1.605 2.140 2.885 2.300 ;
      RECT 1.605 2.480 1.865 2.640 ;
      RECT 1.655 2.300 1.815 2.480 ;
      RECT 2.625 2.480 2.885 2.640 ;
      RECT 2.625 2.820 2.885 2.980 ;
      RECT 2.675 2.300 2.835 2.480 ;
      RECT 2.675 2.640 2.835 2.820 ;
      RECT 3.135 2.480 3.395 2.640 ;
      RECT 3.135 2.820 4.415 2.980 ;
      RECT 3.185 2.640 3.345 2.820 ;
      RECT 4.155 2.480 5.435 2.640 ;
      RECT 5.175 2.140 5.435 2.300 ;
      RECT 5.175 2.820 5.435 2.980 ;
      RECT 5.225 2.300 5.385 2.480 ;
      RECT 5.225 2.640 5.385 2.820 ;
    LAYER Metal2 ;
      RECT 0.315 2.120 3.155 2.320 ;
      RECT 0.570 1.130 1.245 1.330 ;
      RECT 0.955 1.610 1.245 1.810 ;
      RECT 1.000 1.330 1.200 1.610 ;
      RECT 2.865 2.800 5.195 3.000 ;
      RECT 2.910 2.320 3.110 2.800 ;
      RECT 3.630 2.120 4.685 2.320 ;
      RECT 4.395 0.360 4.685 0.560 ;
      RECT 4.395 1.130 4.685 1.330 ;
      RECT 4.395 1.610 4.685 1.810 ;
      RECT 4.440 0.560 4.640 1.130 ;
      RECT 4.440 1.330 4.640 1.610 ;
      RECT 4.440 1.810 4.640 2.120 ;
      RECT 4.905 1.130 5.195 1.330 ;
      RECT 4.905 1.610 5.195 1.810 ;
      RECT 4.905 2.120 5.195 2.320 ;
      RECT 4.950 1.330 5.150 1.610 ;
      RECT 4.950 1.810 5.150 2.120 ;
      RECT 4.950 2.320 5.150 2.800 ;
  END
END snarl_trc_1

END LIBRARY
