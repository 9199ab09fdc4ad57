# Written by python3 -m quelm.lef build/gds/CML_BUF_X1.gds cells/CML_BUF_X1/CML_BUF_X1.cdl -o build/lef/CML_BUF_X1.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_BUF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BUF_X1 0 0 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.345 0.820 1.065 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 2.475 1.300 3.195 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 2.945 2.740 4.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 1.505 2.260 4.325 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 2.865 6.100 3.585 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 7.680 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.220 7.680 0.340 ;
      RECT 0.000 0.340 0.300 3.550 ;
      RECT 0.000 3.550 7.680 3.850 ;
      RECT 0.520 4.030 2.305 4.330 ;
      RECT 0.555 0.560 0.885 0.850 ;
      RECT 1.035 2.690 1.365 2.980 ;
      RECT 1.570 0.560 5.010 0.720 ;
      RECT 1.570 0.720 1.730 2.400 ;
      RECT 2.055 1.505 2.265 1.795 ;
      RECT 2.080 0.900 2.240 1.505 ;
      RECT 2.080 1.795 2.240 2.400 ;
      RECT 2.495 2.985 3.260 3.195 ;
      RECT 2.495 4.030 4.530 4.330 ;
      RECT 2.535 2.945 2.745 2.985 ;
      RECT 2.535 3.195 2.745 3.235 ;
      RECT 2.590 0.720 2.750 2.400 ;
      RECT 3.100 0.900 3.260 2.985 ;
      RECT 3.240 6.705 3.700 7.340 ;
      RECT 3.610 0.720 3.770 2.400 ;
      RECT 4.210 0.900 4.370 3.550 ;
      RECT 4.850 0.720 5.010 2.900 ;
      RECT 4.850 3.095 5.010 3.120 ;
      RECT 4.850 3.120 6.105 3.330 ;
      RECT 4.850 3.330 5.010 3.355 ;
      RECT 5.490 0.340 5.650 2.900 ;
      RECT 5.895 3.080 6.105 3.120 ;
      RECT 5.895 3.330 6.105 3.370 ;
      RECT 6.790 6.705 7.250 7.340 ;
      RECT 7.380 0.340 7.680 3.550 ;
  END
END CML_BUF_X1

END LIBRARY
