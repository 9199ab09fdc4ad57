# Written by python3 -m quelm.lef build/gds/CML_BUF_X1.gds cells/CML_BUF_X1/CML_BUF_X1.cdl -o build/lef/CML_BUF_X1.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_BUF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BUF_X1 0 0 ;
  SIZE 8.160 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.110 1.300 3.440 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 1.915 1.780 2.635 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.855 3.220 5.270 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.855 2.740 5.270 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 0.370 6.580 1.090 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 8.160 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.105 0.220 8.055 0.405 ;
      RECT 0.105 0.405 0.405 4.000 ;
      RECT 0.105 4.000 8.055 4.300 ;
      RECT 0.370 4.500 0.830 7.340 ;
      RECT 1.095 1.110 1.305 1.175 ;
      RECT 1.095 1.175 1.760 1.335 ;
      RECT 1.095 1.335 1.305 1.400 ;
      RECT 1.095 3.150 1.305 3.215 ;
      RECT 1.095 3.215 1.760 3.375 ;
      RECT 1.095 3.375 1.305 3.440 ;
      RECT 1.575 2.130 1.785 2.420 ;
      RECT 1.600 1.125 1.760 1.175 ;
      RECT 1.600 1.335 1.760 1.385 ;
      RECT 1.600 1.635 1.760 2.130 ;
      RECT 1.600 2.420 1.760 2.915 ;
      RECT 1.600 3.165 1.760 3.215 ;
      RECT 1.600 3.375 1.760 3.425 ;
      RECT 1.980 0.920 3.480 1.080 ;
      RECT 1.980 1.430 4.010 1.590 ;
      RECT 1.980 1.940 3.670 2.100 ;
      RECT 1.980 2.450 3.670 2.610 ;
      RECT 1.980 2.960 4.010 3.120 ;
      RECT 1.980 3.470 3.480 3.630 ;
      RECT 2.410 4.480 2.870 4.780 ;
      RECT 2.495 0.895 2.785 0.920 ;
      RECT 2.495 1.080 2.785 1.105 ;
      RECT 2.495 3.445 2.785 3.470 ;
      RECT 2.495 3.630 2.785 3.655 ;
      RECT 2.975 2.100 3.265 2.450 ;
      RECT 2.975 4.980 3.830 5.270 ;
      RECT 3.370 4.500 3.830 4.980 ;
      RECT 3.850 1.060 4.010 1.430 ;
      RECT 3.850 1.590 4.010 2.960 ;
      RECT 3.850 3.120 4.010 3.660 ;
      RECT 3.850 3.660 6.570 3.820 ;
      RECT 4.490 0.405 4.650 3.460 ;
      RECT 5.130 1.060 5.290 3.660 ;
      RECT 5.410 4.480 5.870 7.340 ;
      RECT 5.770 0.405 5.930 3.460 ;
      RECT 6.315 0.585 6.645 0.875 ;
      RECT 6.410 1.060 6.570 3.660 ;
      RECT 7.050 0.405 7.210 3.460 ;
      RECT 7.755 0.405 8.055 4.000 ;
    LAYER Metal2 ;
      RECT 2.495 0.900 2.540 1.100 ;
      RECT 2.495 3.450 2.540 3.650 ;
      RECT 2.740 0.900 2.785 1.100 ;
      RECT 2.740 3.450 2.785 3.650 ;
  END
END CML_BUF_X1

END LIBRARY
