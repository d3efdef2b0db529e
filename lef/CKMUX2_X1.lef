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
    ANTENNAGATEAREA 0.509600 ;
    PORT
      LAYER Metal1 ;
        RECT 7.940 2.270 8.230 2.295 ;
        RECT 7.940 2.110 8.980 2.270 ;
        RECT 7.940 2.085 8.230 2.110 ;
        RECT 5.790 1.100 6.810 1.130 ;
        RECT 7.940 1.100 8.230 1.125 ;
        RECT 0.560 0.940 8.230 1.100 ;
        RECT 5.790 0.910 6.810 0.940 ;
        RECT 7.940 0.915 8.230 0.940 ;
      LAYER Metal2 ;
        RECT 7.985 0.875 8.185 2.335 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.509600 ;
    PORT
      LAYER Metal1 ;
        RECT 14.325 2.270 14.615 2.295 ;
        RECT 13.575 2.110 14.615 2.270 ;
        RECT 14.325 2.085 14.615 2.110 ;
        RECT 14.325 1.100 14.615 1.125 ;
        RECT 15.745 1.100 16.765 1.130 ;
        RECT 14.325 0.940 21.995 1.100 ;
        RECT 14.325 0.915 14.615 0.940 ;
        RECT 15.745 0.910 16.765 0.940 ;
      LAYER Metal2 ;
        RECT 14.370 0.875 14.570 2.335 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.182000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.615 1.490 11.655 1.520 ;
        RECT 1.070 1.330 12.550 1.490 ;
        RECT 9.615 1.300 11.655 1.330 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.018400 ;
    PORT
      LAYER Metal1 ;
        RECT 9.980 3.045 10.270 3.380 ;
        RECT 11.000 3.045 11.290 3.380 ;
        RECT 9.925 0.520 11.345 0.740 ;
      LAYER Metal2 ;
        RECT 10.025 0.485 10.225 3.295 ;
        RECT 11.045 0.485 11.245 3.295 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 22.560 4.000 ;
        RECT 0.815 3.070 1.075 3.560 ;
        RECT 3.875 3.070 4.135 3.560 ;
        RECT 6.425 3.070 6.685 3.560 ;
        RECT 7.955 3.070 8.215 3.560 ;
        RECT 8.975 3.070 9.235 3.560 ;
        RECT 9.485 3.070 9.745 3.560 ;
        RECT 10.505 3.070 10.765 3.560 ;
        RECT 11.525 3.070 11.785 3.560 ;
        RECT 12.035 3.070 12.295 3.560 ;
        RECT 13.320 3.070 13.580 3.560 ;
        RECT 14.340 3.070 14.600 3.560 ;
        RECT 15.870 3.070 16.130 3.560 ;
        RECT 18.420 3.070 18.680 3.560 ;
        RECT 21.480 3.070 21.740 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 0.220 1.585 0.710 ;
        RECT 3.875 0.220 4.135 0.710 ;
        RECT 6.425 0.220 6.685 0.710 ;
        RECT 7.955 0.220 8.215 0.710 ;
        RECT 9.485 0.220 9.745 0.710 ;
        RECT 11.525 0.220 11.785 0.710 ;
        RECT 12.035 0.220 12.295 0.710 ;
        RECT 14.340 0.220 14.600 0.710 ;
        RECT 15.870 0.220 16.130 0.710 ;
        RECT 18.420 0.220 18.680 0.710 ;
        RECT 20.970 0.220 21.230 0.710 ;
        RECT 0.000 -0.220 22.560 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.330 3.045 2.620 3.380 ;
        RECT 4.370 3.045 4.660 3.380 ;
        RECT 5.390 3.045 5.680 3.380 ;
        RECT 6.920 3.045 7.210 3.380 ;
        RECT 7.430 3.045 7.720 3.380 ;
        RECT 8.450 3.045 8.740 3.380 ;
        RECT 12.730 3.045 13.020 3.380 ;
        RECT 13.815 3.045 14.105 3.380 ;
        RECT 14.835 3.045 15.125 3.380 ;
        RECT 15.345 3.045 15.635 3.380 ;
        RECT 16.875 3.045 17.165 3.380 ;
        RECT 17.895 3.045 18.185 3.380 ;
        RECT 19.935 3.045 20.225 3.380 ;
        RECT 7.430 2.660 7.720 2.685 ;
        RECT 2.090 2.500 7.720 2.660 ;
        RECT 7.430 2.475 7.720 2.500 ;
        RECT 8.450 2.660 8.740 2.685 ;
        RECT 8.960 2.660 9.250 2.685 ;
        RECT 8.450 2.500 9.250 2.660 ;
        RECT 8.450 2.475 8.740 2.500 ;
        RECT 8.960 2.475 9.250 2.500 ;
        RECT 13.305 2.660 13.595 2.685 ;
        RECT 13.815 2.660 14.105 2.685 ;
        RECT 13.305 2.500 14.105 2.660 ;
        RECT 13.305 2.475 13.595 2.500 ;
        RECT 13.815 2.475 14.105 2.500 ;
        RECT 14.835 2.660 15.125 2.685 ;
        RECT 14.835 2.500 20.465 2.660 ;
        RECT 14.835 2.475 15.125 2.500 ;
        RECT 0.290 2.270 0.580 2.295 ;
        RECT 2.330 2.270 2.620 2.295 ;
        RECT 5.390 2.270 5.680 2.295 ;
        RECT 11.560 2.270 11.850 2.295 ;
        RECT 16.875 2.270 17.165 2.295 ;
        RECT 19.935 2.270 20.225 2.295 ;
        RECT 21.975 2.270 22.265 2.295 ;
        RECT 0.290 2.110 4.390 2.270 ;
        RECT 5.390 2.110 6.940 2.270 ;
        RECT 9.740 2.110 11.850 2.270 ;
        RECT 15.615 2.110 17.165 2.270 ;
        RECT 18.165 2.110 22.265 2.270 ;
        RECT 0.290 2.085 0.580 2.110 ;
        RECT 2.330 2.085 2.620 2.110 ;
        RECT 5.390 2.085 5.680 2.110 ;
        RECT 11.560 2.085 11.850 2.110 ;
        RECT 16.875 2.085 17.165 2.110 ;
        RECT 19.935 2.085 20.225 2.110 ;
        RECT 21.975 2.085 22.265 2.110 ;
        RECT 1.565 1.880 1.855 1.905 ;
        RECT 4.370 1.880 4.660 1.905 ;
        RECT 6.920 1.880 7.210 1.905 ;
        RECT 8.960 1.880 9.250 1.905 ;
        RECT 11.970 1.880 12.260 1.905 ;
        RECT 13.305 1.880 13.595 1.905 ;
        RECT 15.345 1.880 15.635 1.905 ;
        RECT 17.895 1.880 18.185 1.905 ;
        RECT 20.700 1.880 20.990 1.905 ;
        RECT 1.425 1.720 1.995 1.880 ;
        RECT 3.620 1.720 4.660 1.880 ;
        RECT 6.170 1.720 8.470 1.880 ;
        RECT 8.960 1.720 11.530 1.880 ;
        RECT 11.970 1.720 13.595 1.880 ;
        RECT 14.085 1.720 16.385 1.880 ;
        RECT 17.895 1.720 18.935 1.880 ;
        RECT 20.560 1.720 21.130 1.880 ;
        RECT 1.565 1.695 1.855 1.720 ;
        RECT 4.370 1.695 4.660 1.720 ;
        RECT 6.920 1.695 7.210 1.720 ;
        RECT 8.960 1.695 9.250 1.720 ;
        RECT 11.970 1.695 12.260 1.720 ;
        RECT 13.305 1.695 13.595 1.720 ;
        RECT 15.345 1.695 15.635 1.720 ;
        RECT 17.895 1.695 18.185 1.720 ;
        RECT 20.700 1.695 20.990 1.720 ;
        RECT 12.730 1.490 13.020 1.515 ;
        RECT 12.730 1.330 21.485 1.490 ;
        RECT 12.730 1.305 13.020 1.330 ;
        RECT 0.290 0.400 0.580 0.735 ;
        RECT 2.330 0.400 2.620 0.735 ;
        RECT 4.370 0.400 4.660 0.735 ;
        RECT 5.390 0.400 5.680 0.735 ;
        RECT 6.920 0.400 7.210 0.735 ;
        RECT 7.430 0.400 7.720 0.735 ;
        RECT 8.960 0.400 9.250 0.735 ;
        RECT 12.730 0.400 13.020 0.735 ;
        RECT 13.305 0.400 13.595 0.735 ;
        RECT 14.835 0.400 15.125 0.735 ;
        RECT 15.345 0.400 15.635 0.735 ;
        RECT 16.875 0.400 17.165 0.735 ;
        RECT 17.895 0.400 18.185 0.735 ;
        RECT 19.935 0.400 20.225 0.735 ;
        RECT 21.975 0.400 22.265 0.735 ;
      LAYER Metal2 ;
        RECT 6.965 3.705 7.165 3.750 ;
        RECT 20.745 3.705 20.945 3.750 ;
        RECT 6.965 3.505 20.945 3.705 ;
        RECT 0.335 0.485 0.535 2.335 ;
        RECT 1.610 0.275 1.810 1.945 ;
        RECT 2.375 0.485 2.575 3.295 ;
        RECT 4.415 0.485 4.615 3.295 ;
        RECT 5.435 0.485 5.635 3.295 ;
        RECT 6.965 0.485 7.165 3.505 ;
        RECT 7.475 0.485 7.675 3.295 ;
        RECT 8.495 2.435 8.695 3.295 ;
        RECT 9.005 0.485 9.205 2.725 ;
        RECT 11.605 1.655 12.215 2.335 ;
        RECT 12.775 0.485 12.975 3.295 ;
        RECT 13.350 0.485 13.550 2.725 ;
        RECT 13.860 2.435 14.060 3.295 ;
        RECT 14.880 0.485 15.080 3.295 ;
        RECT 15.390 0.275 15.590 3.295 ;
        RECT 16.920 0.485 17.120 3.295 ;
        RECT 17.940 0.485 18.140 3.295 ;
        RECT 19.980 0.485 20.180 3.295 ;
        RECT 20.745 1.655 20.945 3.505 ;
        RECT 22.020 0.485 22.220 2.335 ;
        RECT 1.610 0.075 15.590 0.275 ;
        RECT 1.610 0.030 1.810 0.075 ;
        RECT 15.390 0.030 15.590 0.075 ;
      LAYER Via1 ;
        RECT 0.340 0.535 0.530 0.725 ;
        RECT 0.340 2.095 0.530 2.285 ;
        RECT 1.615 1.705 1.805 1.895 ;
        RECT 2.380 0.535 2.570 0.725 ;
        RECT 2.380 2.095 2.570 2.285 ;
        RECT 2.380 3.055 2.570 3.245 ;
        RECT 4.420 0.535 4.610 0.725 ;
        RECT 4.420 1.705 4.610 1.895 ;
        RECT 4.420 3.055 4.610 3.245 ;
        RECT 5.440 0.535 5.630 0.725 ;
        RECT 5.440 2.095 5.630 2.285 ;
        RECT 5.440 3.055 5.630 3.245 ;
        RECT 6.970 0.535 7.160 0.725 ;
        RECT 6.970 1.705 7.160 1.895 ;
        RECT 6.970 3.055 7.160 3.245 ;
        RECT 7.480 0.535 7.670 0.725 ;
        RECT 7.480 2.485 7.670 2.675 ;
        RECT 7.480 3.055 7.670 3.245 ;
        RECT 7.990 0.925 8.180 1.115 ;
        RECT 7.990 2.095 8.180 2.285 ;
        RECT 8.500 2.485 8.690 2.675 ;
        RECT 8.500 3.055 8.690 3.245 ;
        RECT 9.010 0.535 9.200 0.725 ;
        RECT 9.010 1.705 9.200 1.895 ;
        RECT 9.010 2.485 9.200 2.675 ;
        RECT 10.030 0.535 10.220 0.725 ;
        RECT 10.030 3.055 10.220 3.245 ;
        RECT 11.050 0.535 11.240 0.725 ;
        RECT 11.050 3.055 11.240 3.245 ;
        RECT 11.610 2.095 11.800 2.285 ;
        RECT 12.020 1.705 12.210 1.895 ;
        RECT 12.780 0.535 12.970 0.725 ;
        RECT 12.780 1.315 12.970 1.505 ;
        RECT 12.780 3.055 12.970 3.245 ;
        RECT 13.355 0.535 13.545 0.725 ;
        RECT 13.355 1.705 13.545 1.895 ;
        RECT 13.355 2.485 13.545 2.675 ;
        RECT 13.865 2.485 14.055 2.675 ;
        RECT 13.865 3.055 14.055 3.245 ;
        RECT 14.375 0.925 14.565 1.115 ;
        RECT 14.375 2.095 14.565 2.285 ;
        RECT 14.885 0.535 15.075 0.725 ;
        RECT 14.885 2.485 15.075 2.675 ;
        RECT 14.885 3.055 15.075 3.245 ;
        RECT 15.395 0.535 15.585 0.725 ;
        RECT 15.395 1.705 15.585 1.895 ;
        RECT 15.395 3.055 15.585 3.245 ;
        RECT 16.925 0.535 17.115 0.725 ;
        RECT 16.925 2.095 17.115 2.285 ;
        RECT 16.925 3.055 17.115 3.245 ;
        RECT 17.945 0.535 18.135 0.725 ;
        RECT 17.945 1.705 18.135 1.895 ;
        RECT 17.945 3.055 18.135 3.245 ;
        RECT 19.985 0.535 20.175 0.725 ;
        RECT 19.985 2.095 20.175 2.285 ;
        RECT 19.985 3.055 20.175 3.245 ;
        RECT 20.750 1.705 20.940 1.895 ;
        RECT 22.025 0.535 22.215 0.725 ;
        RECT 22.025 2.095 22.215 2.285 ;
  END
END CKMUX2_X1
END LIBRARY
