# Abstract of CKMUX2_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CKMUX2_X1
  CLASS CORE ;
  FOREIGN CKMUX2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.595 2.170 2.855 2.200 ;
        RECT 0.385 2.010 2.855 2.170 ;
        RECT 1.595 1.980 2.855 2.010 ;
        RECT 2.135 1.780 2.295 1.980 ;
        RECT 2.085 1.620 2.345 1.780 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.620 1.835 1.780 ;
        RECT 2.595 1.620 2.855 1.780 ;
        RECT 1.625 1.440 1.785 1.620 ;
        RECT 2.645 1.440 2.805 1.620 ;
        RECT 0.385 1.280 2.805 1.440 ;
        RECT 1.630 1.220 2.805 1.280 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.499200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.035 1.580 4.305 1.800 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.748000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.825 0.660 5.045 3.150 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.775 3.020 0.935 3.560 ;
        RECT 3.325 3.020 3.485 3.560 ;
        RECT 4.345 3.020 4.505 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 0.220 0.935 0.760 ;
        RECT 3.325 0.220 3.485 0.760 ;
        RECT 4.345 0.220 4.505 0.760 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.265 2.510 0.425 3.280 ;
        RECT 1.115 3.230 1.405 3.255 ;
        RECT 1.115 3.070 2.975 3.230 ;
        RECT 1.115 3.045 1.405 3.070 ;
        RECT 1.730 2.655 2.020 2.865 ;
        RECT 2.815 2.840 2.975 3.070 ;
        RECT 3.770 2.840 4.060 2.865 ;
        RECT 2.815 2.680 4.060 2.840 ;
        RECT 3.770 2.655 4.060 2.680 ;
        RECT 0.265 2.350 1.495 2.510 ;
        RECT 1.745 2.380 2.005 2.655 ;
        RECT 0.905 1.620 1.340 1.830 ;
        RECT 4.485 1.100 4.645 1.820 ;
        RECT 0.265 0.940 1.495 1.100 ;
        RECT 2.990 1.040 4.645 1.100 ;
        RECT 1.730 0.940 4.645 1.040 ;
        RECT 0.265 0.500 0.425 0.940 ;
        RECT 1.730 0.880 3.150 0.940 ;
        RECT 1.730 0.830 2.020 0.880 ;
        RECT 3.770 0.415 4.060 0.735 ;
      LAYER Metal2 ;
        RECT 1.095 1.580 1.360 3.295 ;
        RECT 1.775 0.790 1.975 2.905 ;
        RECT 3.815 0.485 4.015 2.905 ;
      LAYER Via1 ;
        RECT 1.100 1.630 1.290 1.820 ;
        RECT 1.165 3.055 1.355 3.245 ;
        RECT 1.780 0.840 1.970 1.030 ;
        RECT 1.780 2.665 1.970 2.855 ;
        RECT 3.820 0.535 4.010 0.725 ;
        RECT 3.820 2.665 4.010 2.855 ;
  END
END CKMUX2_X1
END LIBRARY
