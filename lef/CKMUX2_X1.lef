# Abstract of CKMUX2_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CKMUX2_X1
  CLASS CORE ;
  FOREIGN CKMUX2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.560 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.513500 ;
    PORT
      LAYER Metal1 ;
        RECT 7.975 2.270 8.265 2.295 ;
        RECT 7.975 2.110 9.015 2.270 ;
        RECT 7.975 2.085 8.265 2.110 ;
        RECT 5.825 1.100 6.845 1.130 ;
        RECT 7.975 1.100 8.265 1.125 ;
        RECT 0.595 0.940 8.265 1.100 ;
        RECT 5.825 0.910 6.845 0.940 ;
        RECT 7.975 0.915 8.265 0.940 ;
      LAYER Metal2 ;
        RECT 8.020 0.875 8.220 2.335 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.513500 ;
    PORT
      LAYER Metal1 ;
        RECT 14.295 2.270 14.585 2.295 ;
        RECT 13.545 2.110 14.585 2.270 ;
        RECT 14.295 2.085 14.585 2.110 ;
        RECT 14.295 1.100 14.585 1.125 ;
        RECT 15.715 1.100 16.735 1.130 ;
        RECT 14.295 0.940 21.965 1.100 ;
        RECT 14.295 0.915 14.585 0.940 ;
        RECT 15.715 0.910 16.735 0.940 ;
      LAYER Metal2 ;
        RECT 14.340 0.875 14.540 2.335 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.182000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.650 1.490 11.690 1.520 ;
        RECT 1.105 1.330 12.585 1.490 ;
        RECT 9.650 1.300 11.690 1.330 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.041200 ;
    PORT
      LAYER Metal1 ;
        RECT 10.015 3.045 10.305 3.380 ;
        RECT 11.035 3.045 11.325 3.380 ;
        RECT 9.960 0.520 11.380 0.740 ;
      LAYER Metal2 ;
        RECT 10.015 3.050 10.305 3.250 ;
        RECT 11.035 3.050 11.325 3.250 ;
        RECT 10.060 0.730 10.260 3.050 ;
        RECT 11.080 0.730 11.280 3.050 ;
        RECT 10.015 0.530 10.305 0.730 ;
        RECT 11.035 0.530 11.325 0.730 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 22.560 4.000 ;
        RECT 0.850 3.070 1.110 3.560 ;
        RECT 3.910 3.070 4.170 3.560 ;
        RECT 6.460 3.070 6.720 3.560 ;
        RECT 7.990 3.070 8.250 3.560 ;
        RECT 9.010 3.070 9.270 3.560 ;
        RECT 9.520 3.070 9.780 3.560 ;
        RECT 10.540 3.070 10.800 3.560 ;
        RECT 11.560 3.070 11.820 3.560 ;
        RECT 12.070 3.070 12.330 3.560 ;
        RECT 13.290 3.070 13.550 3.560 ;
        RECT 14.310 3.070 14.570 3.560 ;
        RECT 15.840 3.070 16.100 3.560 ;
        RECT 18.390 3.070 18.650 3.560 ;
        RECT 21.450 3.070 21.710 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.220 1.620 0.710 ;
        RECT 3.910 0.220 4.170 0.710 ;
        RECT 6.460 0.220 6.720 0.710 ;
        RECT 7.990 0.220 8.250 0.710 ;
        RECT 9.520 0.220 9.780 0.710 ;
        RECT 11.560 0.220 11.820 0.710 ;
        RECT 12.070 0.220 12.330 0.710 ;
        RECT 14.310 0.220 14.570 0.710 ;
        RECT 15.840 0.220 16.100 0.710 ;
        RECT 18.390 0.220 18.650 0.710 ;
        RECT 20.940 0.220 21.200 0.710 ;
        RECT 0.000 -0.220 22.560 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.365 3.045 2.655 3.380 ;
        RECT 4.405 3.045 4.695 3.380 ;
        RECT 5.425 3.045 5.715 3.380 ;
        RECT 6.955 3.045 7.245 3.380 ;
        RECT 7.465 3.045 7.755 3.380 ;
        RECT 8.485 3.045 8.775 3.380 ;
        RECT 12.765 3.045 13.055 3.380 ;
        RECT 13.785 3.045 14.075 3.380 ;
        RECT 14.805 3.045 15.095 3.380 ;
        RECT 15.315 3.045 15.605 3.380 ;
        RECT 16.845 3.045 17.135 3.380 ;
        RECT 17.865 3.045 18.155 3.380 ;
        RECT 19.905 3.045 20.195 3.380 ;
        RECT 7.465 2.660 7.755 2.685 ;
        RECT 2.125 2.500 7.755 2.660 ;
        RECT 7.465 2.475 7.755 2.500 ;
        RECT 8.485 2.660 8.775 2.685 ;
        RECT 8.995 2.660 9.285 2.685 ;
        RECT 8.485 2.500 9.285 2.660 ;
        RECT 8.485 2.475 8.775 2.500 ;
        RECT 8.995 2.475 9.285 2.500 ;
        RECT 13.275 2.660 13.565 2.685 ;
        RECT 13.785 2.660 14.075 2.685 ;
        RECT 13.275 2.500 14.075 2.660 ;
        RECT 13.275 2.475 13.565 2.500 ;
        RECT 13.785 2.475 14.075 2.500 ;
        RECT 14.805 2.660 15.095 2.685 ;
        RECT 14.805 2.500 20.435 2.660 ;
        RECT 14.805 2.475 15.095 2.500 ;
        RECT 0.325 2.270 0.615 2.295 ;
        RECT 2.365 2.270 2.655 2.295 ;
        RECT 5.425 2.270 5.715 2.295 ;
        RECT 11.595 2.270 11.885 2.295 ;
        RECT 16.845 2.270 17.135 2.295 ;
        RECT 19.905 2.270 20.195 2.295 ;
        RECT 21.945 2.270 22.235 2.295 ;
        RECT 0.325 2.110 4.425 2.270 ;
        RECT 5.425 2.110 6.975 2.270 ;
        RECT 9.775 2.110 11.885 2.270 ;
        RECT 15.585 2.110 17.135 2.270 ;
        RECT 18.135 2.110 22.235 2.270 ;
        RECT 0.325 2.085 0.615 2.110 ;
        RECT 2.365 2.085 2.655 2.110 ;
        RECT 5.425 2.085 5.715 2.110 ;
        RECT 11.595 2.085 11.885 2.110 ;
        RECT 16.845 2.085 17.135 2.110 ;
        RECT 19.905 2.085 20.195 2.110 ;
        RECT 21.945 2.085 22.235 2.110 ;
        RECT 1.600 1.880 1.890 1.905 ;
        RECT 4.405 1.880 4.695 1.905 ;
        RECT 6.955 1.880 7.245 1.905 ;
        RECT 8.995 1.880 9.285 1.905 ;
        RECT 12.005 1.880 12.295 1.905 ;
        RECT 13.275 1.880 13.565 1.905 ;
        RECT 15.315 1.880 15.605 1.905 ;
        RECT 17.865 1.880 18.155 1.905 ;
        RECT 20.670 1.880 20.960 1.905 ;
        RECT 1.460 1.720 2.030 1.880 ;
        RECT 3.655 1.720 4.695 1.880 ;
        RECT 6.205 1.720 8.505 1.880 ;
        RECT 8.995 1.720 11.565 1.880 ;
        RECT 12.005 1.720 13.565 1.880 ;
        RECT 14.055 1.720 16.355 1.880 ;
        RECT 17.865 1.720 18.905 1.880 ;
        RECT 20.530 1.720 21.100 1.880 ;
        RECT 1.600 1.695 1.890 1.720 ;
        RECT 4.405 1.695 4.695 1.720 ;
        RECT 6.955 1.695 7.245 1.720 ;
        RECT 8.995 1.695 9.285 1.720 ;
        RECT 12.005 1.695 12.295 1.720 ;
        RECT 13.275 1.695 13.565 1.720 ;
        RECT 15.315 1.695 15.605 1.720 ;
        RECT 17.865 1.695 18.155 1.720 ;
        RECT 20.670 1.695 20.960 1.720 ;
        RECT 12.765 1.490 13.055 1.515 ;
        RECT 12.765 1.330 21.455 1.490 ;
        RECT 12.765 1.305 13.055 1.330 ;
        RECT 0.325 0.400 0.615 0.735 ;
        RECT 2.365 0.400 2.655 0.735 ;
        RECT 4.405 0.400 4.695 0.735 ;
        RECT 5.425 0.400 5.715 0.735 ;
        RECT 6.955 0.400 7.245 0.735 ;
        RECT 7.465 0.400 7.755 0.735 ;
        RECT 8.995 0.400 9.285 0.735 ;
        RECT 12.765 0.400 13.055 0.735 ;
        RECT 13.275 0.400 13.565 0.735 ;
        RECT 14.805 0.400 15.095 0.735 ;
        RECT 15.315 0.400 15.605 0.735 ;
        RECT 16.845 0.400 17.135 0.735 ;
        RECT 17.865 0.400 18.155 0.735 ;
        RECT 19.905 0.400 20.195 0.735 ;
        RECT 21.945 0.400 22.235 0.735 ;
      LAYER Metal2 ;
        RECT 2.365 3.050 2.655 3.250 ;
        RECT 4.405 3.050 4.695 3.250 ;
        RECT 5.425 3.050 5.715 3.250 ;
        RECT 6.955 3.050 7.245 3.250 ;
        RECT 7.465 3.050 7.755 3.250 ;
        RECT 8.485 3.050 8.775 3.250 ;
        RECT 12.765 3.050 13.055 3.250 ;
        RECT 13.785 3.050 14.075 3.250 ;
        RECT 14.805 3.050 15.095 3.250 ;
        RECT 15.315 3.050 15.605 3.250 ;
        RECT 16.845 3.050 17.135 3.250 ;
        RECT 17.865 3.050 18.155 3.250 ;
        RECT 19.905 3.050 20.195 3.250 ;
        RECT 0.370 0.730 0.570 2.335 ;
        RECT 1.645 1.225 1.845 1.945 ;
        RECT 2.410 0.730 2.610 3.050 ;
        RECT 4.450 0.730 4.650 3.050 ;
        RECT 5.470 0.730 5.670 3.050 ;
        RECT 7.000 0.730 7.200 3.050 ;
        RECT 7.510 0.730 7.710 3.050 ;
        RECT 8.530 2.435 8.730 3.050 ;
        RECT 9.040 0.730 9.240 2.725 ;
        RECT 11.640 1.655 12.250 2.335 ;
        RECT 12.810 0.730 13.010 3.050 ;
        RECT 13.320 0.730 13.520 2.725 ;
        RECT 13.830 2.435 14.030 3.050 ;
        RECT 14.850 0.730 15.050 3.050 ;
        RECT 15.360 0.730 15.560 3.050 ;
        RECT 16.890 0.730 17.090 3.050 ;
        RECT 17.910 0.730 18.110 3.050 ;
        RECT 19.950 0.730 20.150 3.050 ;
        RECT 20.715 1.655 20.915 2.375 ;
        RECT 21.990 0.730 22.190 2.335 ;
        RECT 0.325 0.530 0.615 0.730 ;
        RECT 2.365 0.530 2.655 0.730 ;
        RECT 4.405 0.530 4.695 0.730 ;
        RECT 5.425 0.530 5.715 0.730 ;
        RECT 6.955 0.530 7.245 0.730 ;
        RECT 7.465 0.530 7.755 0.730 ;
        RECT 8.995 0.530 9.285 0.730 ;
        RECT 12.765 0.530 13.055 0.730 ;
        RECT 13.275 0.530 13.565 0.730 ;
        RECT 14.805 0.530 15.095 0.730 ;
        RECT 15.315 0.530 15.605 0.730 ;
        RECT 16.845 0.530 17.135 0.730 ;
        RECT 17.865 0.530 18.155 0.730 ;
        RECT 19.905 0.530 20.195 0.730 ;
        RECT 21.945 0.530 22.235 0.730 ;
      LAYER Metal3 ;
        RECT 6.955 2.090 20.960 2.290 ;
        RECT 1.600 1.310 15.605 1.510 ;
      LAYER Via1 ;
        RECT 0.375 0.535 0.565 0.725 ;
        RECT 0.375 2.095 0.565 2.285 ;
        RECT 1.650 1.705 1.840 1.895 ;
        RECT 2.415 0.535 2.605 0.725 ;
        RECT 2.415 2.095 2.605 2.285 ;
        RECT 2.415 3.055 2.605 3.245 ;
        RECT 4.455 0.535 4.645 0.725 ;
        RECT 4.455 1.705 4.645 1.895 ;
        RECT 4.455 3.055 4.645 3.245 ;
        RECT 5.475 0.535 5.665 0.725 ;
        RECT 5.475 2.095 5.665 2.285 ;
        RECT 5.475 3.055 5.665 3.245 ;
        RECT 7.005 0.535 7.195 0.725 ;
        RECT 7.005 1.705 7.195 1.895 ;
        RECT 7.005 3.055 7.195 3.245 ;
        RECT 7.515 0.535 7.705 0.725 ;
        RECT 7.515 2.485 7.705 2.675 ;
        RECT 7.515 3.055 7.705 3.245 ;
        RECT 8.025 0.925 8.215 1.115 ;
        RECT 8.025 2.095 8.215 2.285 ;
        RECT 8.535 2.485 8.725 2.675 ;
        RECT 8.535 3.055 8.725 3.245 ;
        RECT 9.045 0.535 9.235 0.725 ;
        RECT 9.045 1.705 9.235 1.895 ;
        RECT 9.045 2.485 9.235 2.675 ;
        RECT 10.065 0.535 10.255 0.725 ;
        RECT 10.065 3.055 10.255 3.245 ;
        RECT 11.085 0.535 11.275 0.725 ;
        RECT 11.085 3.055 11.275 3.245 ;
        RECT 11.645 2.095 11.835 2.285 ;
        RECT 12.055 1.705 12.245 1.895 ;
        RECT 12.815 0.535 13.005 0.725 ;
        RECT 12.815 1.315 13.005 1.505 ;
        RECT 12.815 3.055 13.005 3.245 ;
        RECT 13.325 0.535 13.515 0.725 ;
        RECT 13.325 1.705 13.515 1.895 ;
        RECT 13.325 2.485 13.515 2.675 ;
        RECT 13.835 2.485 14.025 2.675 ;
        RECT 13.835 3.055 14.025 3.245 ;
        RECT 14.345 0.925 14.535 1.115 ;
        RECT 14.345 2.095 14.535 2.285 ;
        RECT 14.855 0.535 15.045 0.725 ;
        RECT 14.855 2.485 15.045 2.675 ;
        RECT 14.855 3.055 15.045 3.245 ;
        RECT 15.365 0.535 15.555 0.725 ;
        RECT 15.365 1.705 15.555 1.895 ;
        RECT 15.365 3.055 15.555 3.245 ;
        RECT 16.895 0.535 17.085 0.725 ;
        RECT 16.895 2.095 17.085 2.285 ;
        RECT 16.895 3.055 17.085 3.245 ;
        RECT 17.915 0.535 18.105 0.725 ;
        RECT 17.915 1.705 18.105 1.895 ;
        RECT 17.915 3.055 18.105 3.245 ;
        RECT 19.955 0.535 20.145 0.725 ;
        RECT 19.955 2.095 20.145 2.285 ;
        RECT 19.955 3.055 20.145 3.245 ;
        RECT 20.720 1.705 20.910 1.895 ;
        RECT 21.995 0.535 22.185 0.725 ;
        RECT 21.995 2.095 22.185 2.285 ;
      LAYER Via2 ;
        RECT 1.650 1.315 1.840 1.505 ;
        RECT 7.005 2.095 7.195 2.285 ;
        RECT 15.365 1.315 15.555 1.505 ;
        RECT 20.720 2.095 20.910 2.285 ;
  END
END CKMUX2_X1
END LIBRARY
