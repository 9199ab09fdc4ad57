# Written by python3 -m quelm.lef build/gds/CML_DFF.gds cells/CML_DFF/CML_DFF.cdl -o build/lef/CML_DFF.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML_DFF
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_DFF 0 0 ;
  SIZE 32.160 BY 7.560 ;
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
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.780 1.955 8.980 3.775 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 1.955 8.500 3.945 ;
    END
  END CLK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.500 1.320 27.700 5.825 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.980 3.230 28.180 5.825 ;
    END
  END Q_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.980 0.585 16.180 4.030 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 32.160 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 32.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 0.220 31.815 0.405 ;
      RECT 0.345 0.405 0.645 4.565 ;
      RECT 0.345 4.565 31.815 4.865 ;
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
      RECT 2.560 1.385 7.910 1.545 ;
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
      RECT 6.780 1.765 7.530 1.925 ;
      RECT 6.780 2.275 7.910 2.435 ;
      RECT 6.780 2.785 7.530 2.945 ;
      RECT 6.780 3.295 7.910 3.455 ;
      RECT 6.780 3.805 7.530 3.965 ;
      RECT 6.815 0.600 7.105 0.625 ;
      RECT 6.815 0.785 7.105 0.810 ;
      RECT 6.815 1.740 7.105 1.765 ;
      RECT 6.815 1.925 7.105 1.950 ;
      RECT 6.815 2.760 7.105 2.785 ;
      RECT 6.815 2.945 7.105 2.970 ;
      RECT 6.815 3.780 7.105 3.805 ;
      RECT 6.815 3.965 7.105 3.990 ;
      RECT 7.750 1.545 7.910 2.275 ;
      RECT 7.750 2.435 7.910 3.295 ;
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
      RECT 9.180 1.765 11.180 1.925 ;
      RECT 9.180 2.275 11.710 2.435 ;
      RECT 9.180 2.785 11.180 2.945 ;
      RECT 9.180 3.295 11.710 3.455 ;
      RECT 9.180 3.805 11.180 3.965 ;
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
      RECT 11.550 1.065 11.710 2.275 ;
      RECT 11.550 2.435 11.710 3.295 ;
      RECT 11.550 3.455 11.710 3.665 ;
      RECT 11.550 3.665 14.270 3.825 ;
      RECT 12.190 0.405 12.350 3.465 ;
      RECT 12.830 1.065 12.990 3.665 ;
      RECT 13.470 0.405 13.630 3.465 ;
      RECT 14.110 1.065 14.270 3.665 ;
      RECT 14.750 0.405 14.910 3.465 ;
      RECT 15.350 1.075 16.810 1.375 ;
      RECT 15.350 1.375 15.650 4.565 ;
      RECT 15.915 0.585 16.245 0.875 ;
      RECT 15.915 3.740 16.245 4.030 ;
      RECT 16.510 0.405 16.810 1.075 ;
      RECT 17.250 1.065 17.410 4.565 ;
      RECT 17.890 0.705 20.610 0.865 ;
      RECT 17.890 0.865 18.050 3.465 ;
      RECT 18.530 1.065 18.690 4.565 ;
      RECT 19.170 0.865 19.330 3.465 ;
      RECT 19.810 1.065 19.970 4.565 ;
      RECT 20.450 0.865 20.610 2.275 ;
      RECT 20.450 2.275 22.980 2.435 ;
      RECT 20.450 2.435 20.610 3.295 ;
      RECT 20.450 3.295 22.980 3.455 ;
      RECT 20.450 3.455 20.610 3.465 ;
      RECT 20.980 1.765 22.980 1.925 ;
      RECT 20.980 2.785 22.980 2.945 ;
      RECT 20.980 3.805 22.980 3.965 ;
      RECT 22.175 0.600 22.465 0.625 ;
      RECT 22.175 0.625 30.145 0.785 ;
      RECT 22.175 0.785 22.465 0.810 ;
      RECT 22.175 2.760 22.465 2.785 ;
      RECT 22.175 2.945 22.465 2.970 ;
      RECT 22.655 0.980 22.945 1.005 ;
      RECT 22.655 1.005 26.305 1.165 ;
      RECT 22.655 1.165 22.945 1.190 ;
      RECT 22.655 1.740 22.945 1.765 ;
      RECT 22.655 1.925 22.945 1.950 ;
      RECT 22.655 3.780 22.945 3.805 ;
      RECT 22.655 3.965 22.945 3.990 ;
      RECT 23.175 2.720 23.385 3.010 ;
      RECT 23.200 1.970 23.360 2.020 ;
      RECT 23.200 2.020 23.865 2.180 ;
      RECT 23.200 2.180 23.360 2.230 ;
      RECT 23.200 2.480 23.360 2.720 ;
      RECT 23.200 3.010 23.360 3.250 ;
      RECT 23.200 3.500 23.360 3.550 ;
      RECT 23.200 3.550 23.865 3.710 ;
      RECT 23.200 3.710 23.360 3.760 ;
      RECT 23.300 5.045 23.760 7.340 ;
      RECT 23.655 1.955 23.865 2.020 ;
      RECT 23.655 2.180 23.865 2.245 ;
      RECT 23.655 3.485 23.865 3.550 ;
      RECT 23.655 3.710 23.865 3.775 ;
      RECT 24.250 1.385 29.600 1.545 ;
      RECT 24.250 1.545 24.410 2.275 ;
      RECT 24.250 2.275 25.380 2.435 ;
      RECT 24.250 2.435 24.410 3.295 ;
      RECT 24.250 3.295 25.380 3.455 ;
      RECT 24.630 1.765 25.380 1.925 ;
      RECT 24.630 2.785 25.380 2.945 ;
      RECT 24.630 3.805 25.380 3.965 ;
      RECT 25.055 0.600 25.345 0.625 ;
      RECT 25.055 0.785 25.345 0.810 ;
      RECT 25.055 1.740 25.345 1.765 ;
      RECT 25.055 1.925 25.345 1.950 ;
      RECT 25.055 2.760 25.345 2.785 ;
      RECT 25.055 2.945 25.345 2.970 ;
      RECT 25.055 3.780 25.345 3.805 ;
      RECT 25.055 3.965 25.345 3.990 ;
      RECT 25.600 1.970 25.760 4.185 ;
      RECT 25.600 4.185 30.995 4.345 ;
      RECT 26.015 0.980 26.305 1.005 ;
      RECT 26.015 1.165 26.305 1.190 ;
      RECT 26.015 1.740 26.305 1.765 ;
      RECT 26.015 1.765 28.260 1.925 ;
      RECT 26.015 1.925 26.305 2.785 ;
      RECT 26.015 2.785 28.260 2.945 ;
      RECT 26.015 2.945 26.305 3.805 ;
      RECT 26.015 3.805 28.260 3.965 ;
      RECT 26.700 5.045 27.160 5.535 ;
      RECT 26.700 5.535 27.745 5.825 ;
      RECT 26.760 2.275 28.260 2.435 ;
      RECT 26.760 3.295 28.260 3.455 ;
      RECT 27.455 1.360 27.745 1.385 ;
      RECT 27.455 1.545 27.745 1.570 ;
      RECT 27.455 2.250 27.745 2.275 ;
      RECT 27.455 2.435 27.745 2.460 ;
      RECT 27.660 5.045 28.120 5.055 ;
      RECT 27.660 5.055 28.185 5.345 ;
      RECT 27.935 3.270 28.225 3.295 ;
      RECT 27.935 3.455 28.225 3.480 ;
      RECT 27.935 4.160 28.225 4.185 ;
      RECT 27.935 4.345 28.225 4.370 ;
      RECT 28.455 2.210 28.665 2.500 ;
      RECT 28.480 1.970 28.640 2.210 ;
      RECT 28.480 2.500 28.640 2.740 ;
      RECT 28.480 2.990 28.640 3.040 ;
      RECT 28.480 3.040 29.145 3.200 ;
      RECT 28.480 3.200 28.640 3.250 ;
      RECT 28.480 3.500 28.640 3.550 ;
      RECT 28.480 3.550 29.145 3.710 ;
      RECT 28.480 3.710 28.640 3.760 ;
      RECT 28.935 2.975 29.145 3.040 ;
      RECT 28.935 3.200 29.145 3.265 ;
      RECT 28.935 3.485 29.145 3.550 ;
      RECT 28.935 3.710 29.145 3.775 ;
      RECT 29.440 1.545 29.600 3.760 ;
      RECT 29.845 1.765 30.615 1.925 ;
      RECT 29.845 2.275 30.995 2.435 ;
      RECT 29.845 2.785 30.615 2.945 ;
      RECT 29.845 3.295 30.995 3.455 ;
      RECT 29.845 3.805 30.615 3.965 ;
      RECT 29.855 0.600 30.145 0.625 ;
      RECT 29.855 0.785 30.145 0.810 ;
      RECT 29.855 1.740 30.145 1.765 ;
      RECT 29.855 1.925 30.145 1.950 ;
      RECT 29.855 2.760 30.145 2.785 ;
      RECT 29.855 2.945 30.145 2.970 ;
      RECT 29.855 3.780 30.145 3.805 ;
      RECT 29.855 3.965 30.145 3.990 ;
      RECT 30.835 2.435 30.995 3.295 ;
      RECT 30.835 3.455 30.995 4.185 ;
      RECT 31.060 5.045 31.520 7.340 ;
      RECT 31.515 0.405 31.815 4.565 ;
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
      RECT 3.935 3.275 4.225 3.475 ;
      RECT 3.935 4.165 4.225 4.365 ;
      RECT 3.980 2.355 4.180 3.275 ;
      RECT 3.980 3.475 4.180 4.165 ;
      RECT 3.980 4.365 4.180 5.825 ;
      RECT 4.415 1.365 4.705 1.565 ;
      RECT 4.415 2.255 4.705 2.455 ;
      RECT 4.460 1.320 4.660 1.365 ;
      RECT 4.460 1.565 4.660 2.255 ;
      RECT 4.460 2.455 4.660 5.825 ;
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
      RECT 22.175 0.605 22.465 0.805 ;
      RECT 22.175 2.765 22.465 2.965 ;
      RECT 22.220 0.560 22.420 0.605 ;
      RECT 22.220 0.805 22.420 2.765 ;
      RECT 22.220 2.965 22.420 3.010 ;
      RECT 22.655 0.985 22.945 1.185 ;
      RECT 22.655 1.745 22.945 1.945 ;
      RECT 22.655 3.785 22.945 3.985 ;
      RECT 22.700 0.940 22.900 0.985 ;
      RECT 22.700 1.185 22.900 1.745 ;
      RECT 22.700 1.945 22.900 3.785 ;
      RECT 22.700 3.985 22.900 4.030 ;
      RECT 23.180 1.955 23.380 3.945 ;
      RECT 23.660 1.955 23.860 3.775 ;
      RECT 25.055 0.605 25.345 0.805 ;
      RECT 25.055 1.745 25.345 1.945 ;
      RECT 25.055 2.765 25.345 2.965 ;
      RECT 25.055 3.785 25.345 3.985 ;
      RECT 25.100 0.560 25.300 0.605 ;
      RECT 25.100 0.805 25.300 1.745 ;
      RECT 25.100 1.945 25.300 2.765 ;
      RECT 25.100 2.965 25.300 3.785 ;
      RECT 25.100 3.985 25.300 4.030 ;
      RECT 26.015 0.985 26.305 1.185 ;
      RECT 26.015 1.745 26.305 1.945 ;
      RECT 26.060 0.940 26.260 0.985 ;
      RECT 26.060 1.185 26.260 1.745 ;
      RECT 26.060 1.945 26.260 1.990 ;
      RECT 27.455 1.365 27.500 1.565 ;
      RECT 27.455 2.255 27.500 2.455 ;
      RECT 27.700 1.365 27.745 1.565 ;
      RECT 27.700 2.255 27.745 2.455 ;
      RECT 27.935 3.275 27.980 3.475 ;
      RECT 27.935 4.165 27.980 4.365 ;
      RECT 28.180 3.275 28.225 3.475 ;
      RECT 28.180 4.165 28.225 4.365 ;
      RECT 28.460 1.955 28.660 3.775 ;
      RECT 28.940 1.855 29.140 3.775 ;
      RECT 29.855 0.605 30.145 0.805 ;
      RECT 29.855 1.745 30.145 1.945 ;
      RECT 29.855 2.765 30.145 2.965 ;
      RECT 29.855 3.785 30.145 3.985 ;
      RECT 29.900 0.560 30.100 0.605 ;
      RECT 29.900 0.805 30.100 1.745 ;
      RECT 29.900 1.945 30.100 2.765 ;
      RECT 29.900 2.965 30.100 3.785 ;
      RECT 29.900 3.985 30.100 4.030 ;
    LAYER Metal3 ;
      RECT 3.935 2.400 28.705 2.600 ;
      RECT 3.980 2.355 4.180 2.400 ;
      RECT 3.980 2.600 4.180 2.645 ;
      RECT 4.415 1.900 29.185 2.100 ;
      RECT 4.460 1.855 4.660 1.900 ;
      RECT 4.460 2.100 4.660 2.145 ;
      RECT 8.255 3.700 23.425 3.900 ;
      RECT 8.300 3.655 8.500 3.700 ;
      RECT 8.300 3.900 8.500 3.945 ;
      RECT 8.735 3.200 23.905 3.400 ;
      RECT 8.780 3.155 8.980 3.200 ;
      RECT 8.780 3.400 8.980 3.445 ;
      RECT 23.180 3.655 23.380 3.700 ;
      RECT 23.180 3.900 23.380 3.945 ;
      RECT 23.660 3.155 23.860 3.200 ;
      RECT 23.660 3.400 23.860 3.445 ;
      RECT 28.460 2.355 28.660 2.400 ;
      RECT 28.460 2.600 28.660 2.645 ;
      RECT 28.940 1.855 29.140 1.900 ;
      RECT 28.940 2.100 29.140 2.145 ;
  END
END CML_DFF

END LIBRARY
