# Written by python3 -m quelm.lef build/gds/CML_DLAT.gds cells/CML_DLAT/CML_DLAT.cdl -o build/lef/CML_DLAT.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_DLAT
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_DLAT 0 0 ;
  SIZE 18.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 1.955 3.220 3.775 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 1.955 3.700 3.775 ;
    END
  END D_N
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 1.955 8.500 3.775 ;
    END
  END GATE
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.780 1.955 8.980 3.775 ;
    END
  END GATE_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.460 1.320 4.660 5.825 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 3.230 4.180 5.825 ;
    END
  END Q_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.980 0.370 16.180 1.090 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 18.240 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 0.220 17.895 0.405 ;
      RECT 0.345 0.405 0.645 4.565 ;
      RECT 0.345 4.565 17.895 4.865 ;
      RECT 0.640 5.045 1.100 7.340 ;
      RECT 1.165 2.275 2.315 2.435 ;
      RECT 1.165 2.435 1.325 3.295 ;
      RECT 1.165 3.295 2.315 3.455 ;
      RECT 1.165 3.455 1.325 4.185 ;
      RECT 1.165 4.185 6.560 4.345 ;
      RECT 1.545 1.765 2.315 1.925 ;
      RECT 1.545 2.785 2.315 2.945 ;
      RECT 1.545 3.805 2.315 3.965 ;
      RECT 2.015 0.600 2.305 0.625 ;
      RECT 2.015 0.625 9.985 0.785 ;
      RECT 2.015 0.785 2.305 0.810 ;
      RECT 2.015 1.740 2.305 1.765 ;
      RECT 2.015 1.925 2.305 1.950 ;
      RECT 2.015 2.760 2.305 2.785 ;
      RECT 2.015 2.945 2.305 2.970 ;
      RECT 2.015 3.780 2.305 3.805 ;
      RECT 2.015 3.965 2.305 3.990 ;
      RECT 2.560 1.385 7.785 1.545 ;
      RECT 2.560 1.545 2.720 3.760 ;
      RECT 3.015 2.975 3.225 3.040 ;
      RECT 3.015 3.040 3.680 3.200 ;
      RECT 3.015 3.200 3.225 3.265 ;
      RECT 3.015 3.485 3.225 3.550 ;
      RECT 3.015 3.550 3.680 3.710 ;
      RECT 3.015 3.710 3.225 3.775 ;
      RECT 3.495 2.210 3.705 2.500 ;
      RECT 3.520 1.970 3.680 2.210 ;
      RECT 3.520 2.500 3.680 2.740 ;
      RECT 3.520 2.990 3.680 3.040 ;
      RECT 3.520 3.200 3.680 3.250 ;
      RECT 3.520 3.500 3.680 3.550 ;
      RECT 3.520 3.710 3.680 3.760 ;
      RECT 3.900 1.765 6.145 1.925 ;
      RECT 3.900 2.275 5.400 2.435 ;
      RECT 3.900 2.785 6.145 2.945 ;
      RECT 3.900 3.295 5.400 3.455 ;
      RECT 3.900 3.805 6.145 3.965 ;
      RECT 3.935 3.270 4.225 3.295 ;
      RECT 3.935 3.455 4.225 3.480 ;
      RECT 3.935 4.160 4.225 4.185 ;
      RECT 3.935 4.345 4.225 4.370 ;
      RECT 3.975 5.055 4.500 5.345 ;
      RECT 4.040 5.045 4.500 5.055 ;
      RECT 4.415 1.360 4.705 1.385 ;
      RECT 4.415 1.545 4.705 1.570 ;
      RECT 4.415 2.250 4.705 2.275 ;
      RECT 4.415 2.435 4.705 2.460 ;
      RECT 4.415 5.535 5.460 5.825 ;
      RECT 5.000 5.045 5.460 5.535 ;
      RECT 5.855 0.980 6.145 1.005 ;
      RECT 5.855 1.005 9.505 1.165 ;
      RECT 5.855 1.165 6.145 1.190 ;
      RECT 5.855 1.740 6.145 1.765 ;
      RECT 5.855 1.925 6.145 2.785 ;
      RECT 5.855 2.945 6.145 3.805 ;
      RECT 6.400 1.970 6.560 4.185 ;
      RECT 6.780 1.765 7.405 1.925 ;
      RECT 6.780 2.275 7.785 2.435 ;
      RECT 6.780 2.785 7.405 2.945 ;
      RECT 6.780 3.295 7.785 3.455 ;
      RECT 6.780 3.805 7.405 3.965 ;
      RECT 6.815 0.600 7.105 0.625 ;
      RECT 6.815 0.785 7.105 0.810 ;
      RECT 6.815 1.740 7.105 1.765 ;
      RECT 6.815 1.925 7.105 1.950 ;
      RECT 6.815 2.760 7.105 2.785 ;
      RECT 6.815 2.945 7.105 2.970 ;
      RECT 6.815 3.780 7.105 3.805 ;
      RECT 6.815 3.965 7.105 3.990 ;
      RECT 7.625 1.545 7.785 2.275 ;
      RECT 7.625 2.435 7.785 3.295 ;
      RECT 8.295 1.955 8.505 2.020 ;
      RECT 8.295 2.020 8.960 2.180 ;
      RECT 8.295 2.180 8.505 2.245 ;
      RECT 8.295 3.485 8.505 3.550 ;
      RECT 8.295 3.550 8.960 3.710 ;
      RECT 8.295 3.710 8.505 3.775 ;
      RECT 8.400 5.045 8.860 7.340 ;
      RECT 8.775 2.720 8.985 3.010 ;
      RECT 8.800 1.970 8.960 2.020 ;
      RECT 8.800 2.180 8.960 2.230 ;
      RECT 8.800 2.480 8.960 2.720 ;
      RECT 8.800 3.010 8.960 3.250 ;
      RECT 8.800 3.500 8.960 3.550 ;
      RECT 8.800 3.710 8.960 3.760 ;
      RECT 9.180 1.765 13.180 1.925 ;
      RECT 9.180 2.275 13.710 2.435 ;
      RECT 9.180 2.785 13.180 2.945 ;
      RECT 9.180 3.295 13.710 3.455 ;
      RECT 9.180 3.805 13.180 3.965 ;
      RECT 9.215 0.980 9.505 1.005 ;
      RECT 9.215 1.165 9.505 1.190 ;
      RECT 9.215 1.740 9.505 1.765 ;
      RECT 9.215 1.925 9.505 1.950 ;
      RECT 9.215 3.780 9.505 3.805 ;
      RECT 9.215 3.965 9.505 3.990 ;
      RECT 9.695 0.600 9.985 0.625 ;
      RECT 9.695 0.785 9.985 0.810 ;
      RECT 9.695 2.760 9.985 2.785 ;
      RECT 9.695 2.945 9.985 2.970 ;
      RECT 13.550 1.065 13.710 2.275 ;
      RECT 13.550 2.435 13.710 3.295 ;
      RECT 13.550 3.455 13.710 3.665 ;
      RECT 13.550 3.665 16.270 3.825 ;
      RECT 14.190 0.405 14.350 3.465 ;
      RECT 14.830 1.065 14.990 3.665 ;
      RECT 15.470 0.405 15.630 3.465 ;
      RECT 15.915 0.585 16.245 0.875 ;
      RECT 16.110 1.065 16.270 3.665 ;
      RECT 16.750 0.405 16.910 3.465 ;
      RECT 17.595 0.405 17.895 4.565 ;
    LAYER Metal2 ;
      RECT 2.015 0.605 2.305 0.805 ;
      RECT 2.015 1.745 2.305 1.945 ;
      RECT 2.015 2.765 2.305 2.965 ;
      RECT 2.015 3.785 2.305 3.985 ;
      RECT 2.060 0.560 2.260 0.605 ;
      RECT 2.060 0.805 2.260 1.745 ;
      RECT 2.060 1.945 2.260 2.765 ;
      RECT 2.060 2.965 2.260 3.785 ;
      RECT 2.060 3.985 2.260 4.030 ;
      RECT 3.935 3.275 3.980 3.475 ;
      RECT 3.935 4.165 3.980 4.365 ;
      RECT 4.180 3.275 4.225 3.475 ;
      RECT 4.180 4.165 4.225 4.365 ;
      RECT 4.415 1.365 4.460 1.565 ;
      RECT 4.415 2.255 4.460 2.455 ;
      RECT 4.660 1.365 4.705 1.565 ;
      RECT 4.660 2.255 4.705 2.455 ;
      RECT 5.855 0.985 6.145 1.185 ;
      RECT 5.855 1.745 6.145 1.945 ;
      RECT 5.900 0.940 6.100 0.985 ;
      RECT 5.900 1.185 6.100 1.745 ;
      RECT 5.900 1.945 6.100 1.990 ;
      RECT 6.815 0.605 7.105 0.805 ;
      RECT 6.815 1.745 7.105 1.945 ;
      RECT 6.815 2.765 7.105 2.965 ;
      RECT 6.815 3.785 7.105 3.985 ;
      RECT 6.860 0.560 7.060 0.605 ;
      RECT 6.860 0.805 7.060 1.745 ;
      RECT 6.860 1.945 7.060 2.765 ;
      RECT 6.860 2.965 7.060 3.785 ;
      RECT 6.860 3.985 7.060 4.030 ;
      RECT 9.215 0.985 9.505 1.185 ;
      RECT 9.215 1.745 9.505 1.945 ;
      RECT 9.215 3.785 9.505 3.985 ;
      RECT 9.260 0.940 9.460 0.985 ;
      RECT 9.260 1.185 9.460 1.745 ;
      RECT 9.260 1.945 9.460 3.785 ;
      RECT 9.260 3.985 9.460 4.030 ;
      RECT 9.695 0.605 9.985 0.805 ;
      RECT 9.695 2.765 9.985 2.965 ;
      RECT 9.740 0.560 9.940 0.605 ;
      RECT 9.740 0.805 9.940 2.765 ;
      RECT 9.740 2.965 9.940 3.010 ;
  END
END CML_DLAT

END LIBRARY
