# Written by python3 -m quelm.lef build/gds/CML_BIAS.gds cells/CML_BIAS/CML_BIAS.cdl -o build/lef/CML_BIAS.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_BIAS
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BIAS 0 0 ;
  SIZE 8.640 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 1.795 4.180 4.435 ;
    END
  END IREF
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 2.920 6.580 7.055 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 8.640 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.105 0.220 8.535 0.405 ;
      RECT 0.105 0.405 0.405 3.660 ;
      RECT 0.105 3.660 8.535 3.960 ;
      RECT 0.800 0.405 0.960 3.140 ;
      RECT 1.440 0.740 1.600 3.320 ;
      RECT 1.440 3.320 4.160 3.480 ;
      RECT 2.080 0.405 2.240 3.140 ;
      RECT 2.720 0.740 2.880 3.320 ;
      RECT 3.360 0.405 3.520 3.140 ;
      RECT 3.530 4.140 4.225 4.440 ;
      RECT 3.975 1.795 4.185 2.085 ;
      RECT 4.000 0.740 4.160 1.795 ;
      RECT 4.000 2.085 4.160 2.810 ;
      RECT 4.000 2.810 4.550 2.970 ;
      RECT 4.000 2.970 4.160 3.320 ;
      RECT 4.390 2.760 4.550 2.810 ;
      RECT 4.390 2.970 4.550 3.020 ;
      RECT 5.210 0.405 5.370 2.740 ;
      RECT 6.250 6.760 6.710 7.060 ;
      RECT 6.315 2.920 6.645 3.210 ;
      RECT 7.590 0.405 7.750 2.740 ;
      RECT 8.235 0.405 8.535 3.660 ;
    LAYER Metal2 ;
      RECT 6.335 6.810 6.380 7.010 ;
      RECT 6.580 6.810 6.625 7.010 ;
  END
END CML_BIAS

END LIBRARY
