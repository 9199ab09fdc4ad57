# Written by python3 -m quelm.lef build/gds/CML_BUF_X1.gds cells/CML_BUF_X1/CML_BUF_X1.cdl -o lef/CML_BUF_X1.lef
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
        RECT 0.620 0.400 0.820 7.160 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.400 1.300 7.160 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 0.400 2.740 7.160 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.400 2.260 7.160 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 0.400 6.100 7.160 ;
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
      RECT 0.000 0.220 7.680 0.300 ;
      RECT 0.000 0.300 0.300 3.510 ;
      RECT 0.000 3.510 7.680 3.810 ;
      RECT 0.520 3.990 2.305 4.290 ;
      RECT 0.555 0.520 0.885 0.810 ;
      RECT 1.035 2.650 1.365 2.940 ;
      RECT 1.570 0.520 5.010 0.680 ;
      RECT 1.570 0.680 1.730 2.360 ;
      RECT 2.055 1.465 2.265 1.755 ;
      RECT 2.080 0.860 2.240 1.465 ;
      RECT 2.080 1.755 2.240 2.360 ;
      RECT 2.495 2.945 3.260 3.155 ;
      RECT 2.495 3.990 4.560 4.290 ;
      RECT 2.535 2.905 2.745 2.945 ;
      RECT 2.535 3.155 2.745 3.195 ;
      RECT 2.590 0.680 2.750 2.360 ;
      RECT 3.100 0.860 3.260 2.945 ;
      RECT 3.240 6.665 3.700 7.340 ;
      RECT 3.610 0.680 3.770 2.360 ;
      RECT 4.210 0.860 4.370 3.510 ;
      RECT 4.850 0.680 5.010 2.860 ;
      RECT 4.850 3.055 5.010 3.080 ;
      RECT 4.850 3.080 6.105 3.290 ;
      RECT 4.850 3.290 5.010 3.315 ;
      RECT 5.490 0.300 5.650 2.860 ;
      RECT 5.895 3.040 6.105 3.080 ;
      RECT 5.895 3.290 6.105 3.330 ;
      RECT 6.820 6.665 7.280 7.340 ;
      RECT 7.380 0.300 7.680 3.510 ;
  END
END CML_BUF_X1

END LIBRARY
