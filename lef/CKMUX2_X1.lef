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
    ANTENNAGATEAREA 0.408200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 1.255 3.195 1.475 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.408200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.975 1.675 2.245 1.895 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.334100 ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 1.895 4.675 1.915 ;
        RECT 2.425 1.675 4.675 1.895 ;
        RECT 4.515 1.655 4.675 1.675 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.707200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 0.660 0.455 3.210 ;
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
        RECT 3.835 3.020 3.995 3.560 ;
        RECT 4.345 3.020 4.505 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 0.550 0.985 0.710 ;
        RECT 2.765 0.550 3.025 0.710 ;
        RECT 4.295 0.550 4.555 0.710 ;
        RECT 0.775 0.220 0.935 0.550 ;
        RECT 2.815 0.220 2.975 0.550 ;
        RECT 4.345 0.220 4.505 0.550 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.745 3.070 3.025 3.230 ;
        RECT 1.235 2.730 3.535 2.890 ;
        RECT 2.255 2.390 2.515 2.550 ;
        RECT 2.280 2.075 2.490 2.390 ;
        RECT 0.635 1.050 0.795 1.790 ;
        RECT 4.855 1.475 5.015 3.130 ;
        RECT 3.615 1.255 5.015 1.475 ;
        RECT 2.240 1.050 2.530 1.075 ;
        RECT 0.635 0.890 4.045 1.050 ;
        RECT 1.795 0.770 1.955 0.890 ;
        RECT 2.240 0.865 2.530 0.890 ;
        RECT 3.835 0.770 3.995 0.890 ;
        RECT 4.855 0.550 5.015 1.255 ;
      LAYER Metal2 ;
        RECT 2.285 0.825 2.485 2.365 ;
  END
END CKMUX2_X1
END LIBRARY
