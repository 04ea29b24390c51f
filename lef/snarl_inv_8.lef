VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO snarl_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN snarl_inv_8 0 0 ;
  SIZE 4.800 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SnarlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8928 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.125 0.385 1.150 ;
        RECT 0.095 1.150 2.785 1.310 ;
        RECT 0.095 1.310 0.385 1.335 ;
        RECT 0.575 1.125 0.865 1.150 ;
        RECT 0.575 1.310 0.865 1.335 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.7664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 0.380 1.000 0.540 ;
        RECT 0.740 0.720 4.060 0.880 ;
        RECT 0.740 2.140 4.060 2.300 ;
        RECT 0.740 2.480 1.000 2.640 ;
        RECT 0.740 2.820 1.000 2.980 ;
        RECT 0.790 0.540 0.950 0.720 ;
        RECT 0.790 2.300 0.950 2.480 ;
        RECT 0.790 2.640 0.950 2.820 ;
        RECT 1.760 0.380 2.020 0.540 ;
        RECT 1.760 2.480 2.020 2.640 ;
        RECT 1.760 2.820 2.020 2.980 ;
        RECT 1.810 0.540 1.970 0.720 ;
        RECT 1.810 2.300 1.970 2.480 ;
        RECT 1.810 2.640 1.970 2.820 ;
        RECT 2.780 0.380 3.040 0.540 ;
        RECT 2.780 2.480 3.040 2.640 ;
        RECT 2.780 2.820 3.040 2.980 ;
        RECT 2.830 0.540 2.990 0.720 ;
        RECT 2.830 1.630 3.245 1.790 ;
        RECT 2.830 1.790 2.990 2.140 ;
        RECT 2.830 2.300 2.990 2.480 ;
        RECT 2.830 2.640 2.990 2.820 ;
        RECT 2.975 1.125 3.265 1.150 ;
        RECT 2.975 1.150 3.745 1.310 ;
        RECT 2.975 1.310 3.265 1.335 ;
        RECT 3.085 0.880 3.245 1.125 ;
        RECT 3.085 1.335 3.245 1.630 ;
        RECT 3.455 1.125 3.745 1.150 ;
        RECT 3.455 1.310 3.745 1.335 ;
        RECT 3.800 0.380 4.060 0.540 ;
        RECT 3.800 2.480 4.060 2.640 ;
        RECT 3.800 2.820 4.060 2.980 ;
        RECT 3.850 0.540 4.010 0.720 ;
        RECT 3.850 2.300 4.010 2.480 ;
        RECT 3.850 2.640 4.010 2.820 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 4.800 3.510 ;
        RECT 0.230 2.140 0.490 2.300 ;
        RECT 0.230 2.480 0.490 2.640 ;
        RECT 0.230 2.820 0.490 2.980 ;
        RECT 0.280 2.300 0.440 2.480 ;
        RECT 0.280 2.640 0.440 2.820 ;
        RECT 0.280 2.980 0.440 3.210 ;
        RECT 1.250 2.480 1.510 2.640 ;
        RECT 1.250 2.820 1.510 2.980 ;
        RECT 1.300 2.640 1.460 2.820 ;
        RECT 1.300 2.980 1.460 3.210 ;
        RECT 2.270 2.480 2.530 2.640 ;
        RECT 2.270 2.820 2.530 2.980 ;
        RECT 2.320 2.640 2.480 2.820 ;
        RECT 2.320 2.980 2.480 3.210 ;
        RECT 3.290 2.480 3.550 2.640 ;
        RECT 3.290 2.820 3.550 2.980 ;
        RECT 3.340 2.640 3.500 2.820 ;
        RECT 3.340 2.980 3.500 3.210 ;
        RECT 4.310 2.140 4.570 2.300 ;
        RECT 4.310 2.480 4.570 2.640 ;
        RECT 4.310 2.820 4.570 2.980 ;
        RECT 4.360 2.300 4.520 2.480 ;
        RECT 4.360 2.640 4.520 2.820 ;
        RECT 4.360 2.980 4.520 3.210 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 4.800 0.150 ;
        RECT 0.230 0.380 0.490 0.540 ;
        RECT 0.230 0.720 0.490 0.880 ;
        RECT 0.280 0.150 0.440 0.380 ;
        RECT 0.280 0.540 0.440 0.720 ;
        RECT 1.250 0.380 1.510 0.540 ;
        RECT 1.300 0.150 1.460 0.380 ;
        RECT 2.270 0.380 2.530 0.540 ;
        RECT 2.320 0.150 2.480 0.380 ;
        RECT 3.290 0.380 3.550 0.540 ;
        RECT 3.340 0.150 3.500 0.380 ;
        RECT 4.310 0.380 4.570 0.540 ;
        RECT 4.310 0.720 4.570 0.880 ;
        RECT 4.360 0.150 4.520 0.380 ;
        RECT 4.360 0.540 4.520 0.720 ;
    END
  END VSS
END snarl_inv_8

END LIBRARY
